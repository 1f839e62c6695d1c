* generates detector_levels.raw, four 10 ns levels of a 2.45 GHz carrier on a 50 ohm load at -10, -4, 2 and 8 dBm
* and a detector reading of 10, 40, 90 and 160 mV over a 0.2 V reference, with a 0.1 V bump early in each level
.subckt detector_stub ground
vref det_ref ground dc 0.2
vstep step det_ref pwl(0 0.01 1n 0.01 1.2n 0.11 2n 0.11 2.2n 0.01 10n 0.01
+ 10.01n 0.04 11n 0.04 11.2n 0.14 12n 0.14 12.2n 0.04 20n 0.04
+ 20.01n 0.09 21n 0.09 21.2n 0.19 22n 0.19 22.2n 0.09 30n 0.09
+ 30.01n 0.16 31n 0.16 31.2n 0.26 32n 0.26 32.2n 0.16 40n 0.16)
rfilter step det_out 1k
cfilter det_out ground 0.2p
.ends
vlevel level 0 pwl(0 -10 10n -10 10.01n -4 20n -4 20.01n 2 30n 2 30.01n 8 40n 8)
* peak amplitude for that power into 50 ohm, 50% higher at the start of each level and settling in 0.5 ns
bload load 0 v = sqrt(0.1*pow(10, v(level)/10)) * sin(2*pi*2.45e9*time) * (1 + 0.5*exp(-(time - 10n*floor(time/10n))/0.5n))
rload load 0 50
xdut 0 detector_stub
.control
set num_threads=1
tran 5p 40n 0 5p
linearize v(load) v(xdut.det_out) v(xdut.det_ref)
set filetype=ascii
write detector_levels.raw v(load) v(xdut.det_out) v(xdut.det_ref)
.endc
.end
