TITRA supply pushing, a 10 MHz tone on vdd at 10 dB below the typical input compression point
.include benches/amplifier.inc

* fixed drive of -12.7 dBm available at every corner, 10 dB below the typical input compression point,
* which the tt sweep puts at about -2.7 dBm available
bsource s0 0 v = sqrt(0.4*pow(10, -12.7/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0

.save v(load) v(vdd)
.control
* The tone is put on vvdd here rather than in amplifier.inc, so that no other deck changes.
* It is 10 mV peak at 10 MHz from 100 ns, once the bias networks have settled, on the corner's own vdd.
let supply = @vvdd[dc]
alter @vvdd[sin] = [ $&supply 10m 10meg 100n ]
tran 5p 400n 0 5p
linearize v(load) v(vdd)
set filetype=ascii
write pushing.raw v(load) v(vdd)
.endc
.end
