TITRA quiescent supply power, transient with no RF
.include benches/amplifier.inc
vsource s0 0 0
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

* device currents of the p side and the reference sink
.save i(vvdd) i(vpa) i(vpabias) v(vdd_source) v(vpa_source) v(iref) i(v.xsink.vmeter)
.save @m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutput.xmap.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xdriver.xmdp.msky130_fd_pr__nfet_01v8[id]

.tran 10p 40n
.meas tran ivdd avg i(vvdd) from=30n to=40n
.meas tran ipa avg i(vpa) from=30n to=40n
.meas tran ipabias avg i(vpabias) from=30n to=40n
.meas tran vdd_volts avg v(vdd_source) from=30n to=40n
.meas tran vpa_volts avg v(vpa_source) from=30n to=40n
.meas tran power_mw param='-1e3*(vdd_volts*ivdd + vpa_volts*(ipa + ipabias))'
.meas tran output_stage_ma param='-1e3*ipa'
.meas tran vdd_ma param='-1e3*ivdd'
.meas tran iref_pin_v avg v(iref) from=30n to=40n
.meas tran iref_a avg i(v.xsink.vmeter) from=30n to=40n
.meas tran iref_ua param='1e6*iref_a'
.meas tran main_a avg @m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id] from=30n to=40n
.meas tran aux_a avg @m.xdut.xoutput.xmap.msky130_fd_pr__nfet_01v8[id] from=30n to=40n
.meas tran driver_a avg @m.xdut.xdriver.xmdp.msky130_fd_pr__nfet_01v8[id] from=30n to=40n
.meas tran main_ma param='1e3*main_a'
.meas tran aux_ma param='1e3*aux_a'
.meas tran driver_ma param='1e3*driver_a'
.end
