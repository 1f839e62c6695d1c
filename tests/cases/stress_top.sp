* generates stress_top.raw, run from tests/cases so that .spiceinit is read
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.lib stress_stdcell.lib cells
.include stress_cells/stress_stage.spice
.include stress_cells/stress_inner.spice
.global vnw vlogic
vhi hi 0 dc 3.3
vnw vnw 0 dc 1.8
vlogic vlogic 0 dc 2.2
vin in 0 pulse(0 1.8 0.5n 0.2n 0.2n 1n 4n)
xdut in hi stress_stage
.control
set num_threads=1
tran 0.1n 3n
set filetype=ascii
write stress_top.raw v(in) v(hi) v(vnw) v(vlogic) v(xdut.x1.half) v(xdut.nout1) v(xdut.nout2)
.endc
.end
