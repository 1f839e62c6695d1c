TITRA supply pushing, four tones from 11 to 82 MHz on vdd at 10 dB below the typical input compression point
.include benches/amplifier.inc

* fixed drive of -12.7 dBm available at every corner, 10 dB below the typical input compression point,
* which the tt sweep puts at about -2.7 dBm available
bsource s0 0 v = sqrt(0.4*pow(10, -12.7/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

.save v(load) v(vdd)
.control
* Each tone is 10 mV peak from 100 ns, once the bias networks have settled. The tones stand
* near 10, 20, 40 and 80 MHz but off the round values, so that no tone's harmonic or its sum or
* difference with another falls within 2 MHz of a tone. benches/post.py names the same four.
alter @vtone1[sin] = [ 0 10m 11meg 100n ]
alter @vtone2[sin] = [ 0 10m 20meg 100n ]
alter @vtone3[sin] = [ 0 10m 42.5meg 100n ]
alter @vtone4[sin] = [ 0 10m 82meg 100n ]
tran 5p 400n 0 5p
linearize v(load) v(vdd)
set filetype=ascii
write pushing.raw v(load) v(vdd)
.endc
.end
