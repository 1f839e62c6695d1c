TITRA power sweep, 16 input steps of 50 ns at 2.45 GHz
.include benches/amplifier.inc

* available source power in dBm, one level each 50 ns
* 6 and 4 dB apart far below compression for the reference gain, 1 dB apart near it
vlevel level 0 pwl(0 -34 50n -34 50.01n -28 100n -28 100.01n -22 150n -22 150.01n -18 200n -18
+ 200.01n -14 250n -14 250.01n -11 300n -11 300.01n -9 350n -9 350.01n -7.5 400n -7.5 400.01n -6.5
+ 450n -6.5 450.01n -5.5 500n -5.5 500.01n -4.5 550n -4.5 550.01n -3.5 600n -3.5 600.01n -2.5
+ 650n -2.5 650.01n -1.5 700n -1.5 700.01n -0.5 750n -0.5 750.01n 1 800n 1)
* open-circuit amplitude for that available power into 50 ohm
bsource s0 0 v = sqrt(0.4*pow(10, v(level)/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

.save v(s0) v(load) i(vpa) v(xdut.xoutput.cs_p) v(xdut.xoutput.cs_n) v(drvp) v(drvn)
.control
tran 5p 800n 0 5p
linearize v(s0) v(load) i(vpa) v(xdut.xoutput.cs_p) v(xdut.xoutput.cs_n) v(drvp) v(drvn)
set filetype=ascii
write sweep.raw v(s0) v(load) i(vpa) v(xdut.xoutput.cs_p) v(xdut.xoutput.cs_n) v(drvp) v(drvn)
.endc
.end
