* generates readout_mux.raw, a behavioural test-pin multiplexer stepping through its codes every 20 ns
vmain s_main 0 dc 0.6
vaux s_aux 0 dc 0.4
vdrv s_drv 0 dc 0.3
vdet s_det 0 dc 1.1
vdetref s_det_ref 0 dc 1.0
vref s_ref 0 dc 0.5
imain 0 nmain dc 1.2m
vsense_main nmain 0 dc 0
bpin tp_drive 0 v = time < 20n ? 0 : time < 40n ? v(s_main) : time < 60n ? v(s_aux) : time < 80n ? v(s_drv) : time < 100n ? v(s_det) : time < 120n ? v(s_det_ref) : v(s_ref)
rpin tp_drive tp 100
cpin tp 0 1p
* the det code of this pin carries a 2 % error, a known-bad readout
bbad tp_bad 0 v = (time >= 80n && time < 100n) ? 0.98 * v(tp) : v(tp)
.control
set num_threads=1
tran 2n 140n 0 0.1n
linearize
set filetype=ascii
write readout_mux.raw v(tp) v(tp_bad) v(s_main) v(s_aux) v(s_drv) v(s_det) v(s_det_ref) v(s_ref) i(vsense_main)
.endc
.end
