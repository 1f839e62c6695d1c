TITRA terminal voltages at saturation drive into a 3:1 load mismatch
.include benches/amplifier.inc

* saturation drive, as on the stress bench, 5.3 dBm available
bsource s0 0 v = sqrt(0.4*pow(10, 5.3/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

* load reflection of 0.5 on 50 ohm, a 3:1 VSWR, at the angle load_phase in degrees
* A row sets load_phase, and the value here serves a run by hand.
.param load_phase=90
.param reflection=0.5
* numparam knows no pi here, so omega and the degree are given as numbers
.param omega=1.5393804e10
.param angle={load_phase/57.29577951}
* Z = 50 (1 + G) / (1 - G) for G = reflection at angle, in real and imaginary parts
.param denominator={1 - 2*reflection*cos(angle) + reflection*reflection}
.param load_r={50*(1 - reflection*reflection)/denominator}
.param load_x={100*reflection*sin(angle)/denominator}
* The reactance is a series inductor or capacitor that is exact at 2.45 GHz, and the unused
* one is 1 fH or 1 uF, which neither the fundamental nor its harmonics see.
rload load load_series {load_r}
lload load_series load_return {load_x > 0.01 ? load_x/omega : 1e-15}
cload load_return 0 {load_x < -0.01 ? -1/(omega*load_x) : 1e-6}

.control
tran 5p 40n 20n 5p
set filetype=ascii
write stress.raw
.endc
.end
