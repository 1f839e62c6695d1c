TITRA test-pin readout at DC, each code's operating point through the multiplexer into the tester channel
.include benches/amplifier.inc

vsource s0 0 0
rsource s0 src 50
rload load 0 50

* the tester's select drivers, stepped through codes 000 to 111 by one sweep of vcode
vcode code 0 0
bsel0 sel0_drive 0 v = 1.8*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bsel1 sel1_drive 0 v = 1.8*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bsel2 sel2_drive 0 v = 1.8*floor((v(code)+0.5)/4)

.save v(test) v(code) v(xdut.vs_main) v(xdut.vs_aux) v(xdut.vs_drv) v(xdut.vs_ref) v(xdut.det_out) v(xdut.det_ref)
.save @m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xmmn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xoutput.xmap.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xman.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xdriver.xmdp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdriver.xmdn.msky130_fd_pr__nfet_01v8[id]
.save i(v.xsink.vmeter)
.control
dc vcode 0 7 1
set filetype=ascii
write readout_dc.raw
.endc
.end
