TITRA quiescent supply power, transient with no RF
.include benches/amplifier.inc
vsource s0 0 0
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0

.tran 10p 40n
.meas tran ivdd avg i(vvdd) from=30n to=40n
.meas tran ipa avg i(vpa) from=30n to=40n
.meas tran ipabias avg i(vpabias) from=30n to=40n
.meas tran vdd_volts avg v(vdd_source) from=30n to=40n
.meas tran vpa_volts avg v(vpa_source) from=30n to=40n
.meas tran power_mw param='-1e3*(vdd_volts*ivdd + vpa_volts*(ipa + ipabias))'
.meas tran output_stage_ma param='-1e3*ipa'
.meas tran vdd_ma param='-1e3*ivdd'
.end
