TITRA test-pin readout of every code with the amplifier at compression
.include benches/amplifier.inc

* RF at the typical input compression point (-0.7 dBm available) from 100 ns
vlevel level 0 pwl(0 0 100n 0 100.1n 1)
bsource s0 0 v = v(level) * sqrt(0.4*pow(10, -0.7/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50
rload load 0 50

* code 111 from 20 ns, which powers every replica with the pin isolated, so that each source is
* read unloaded, then code 000 from 250 ns, and codes 001 to 110 from 300 ns, with 1 ns tester
* edges. Every replica turns on at the start of its own code.
* The 10 pF tester channel pulls each source down at its code's start, and the source and pin
* are back within 0.03% of each other 100 ns later, so 150 ns dwells leave margin. The
* auxiliary code dwells 250 ns, because its replica's gate draws its charge from vb_aux, whose
* 100 pF recovers through the subthreshold diode with a time constant of about 40 ns.
vsel0 sel0_drive 0 pwl(0 0 20n 0 21n 1.8 250n 1.8 251n 0 300n 0 301n 1.8 450n 1.8 451n 0 700n 0
+ 701n 1.8 850n 1.8 851n 0 1000n 0 1001n 1.8 1150n 1.8 1151n 0)
vsel1 sel1_drive 0 pwl(0 0 20n 0 21n 1.8 250n 1.8 251n 0 450n 0 451n 1.8 850n 1.8 851n 0 1150n 0
+ 1151n 1.8)
vsel2 sel2_drive 0 pwl(0 0 20n 0 21n 1.8 250n 1.8 251n 0 850n 0 851n 1.8)
vpa_en pa_en_drive 0 {vdd}

.save v(test) v(xdut.vs_main) v(xdut.vs_aux) v(xdut.vs_drv) v(xdut.vs_ref) v(xdut.det_out) v(xdut.det_ref)
.save @m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xmmn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xoutput.xmap.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xman.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xdriver.xmdp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdriver.xmdn.msky130_fd_pr__nfet_01v8[id]
* the tester reads the currents with the reference current that it sinks
.save i(v.xsink.vmeter)
.control
tran 10p 1300n 0 10p
set filetype=ascii
write readout.raw
.endc
.end
