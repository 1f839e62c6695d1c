TITRA terminal voltages at saturation drive
.include benches/amplifier.inc

* saturation drive, 5.3 dBm available
bsource s0 0 v = sqrt(0.4*pow(10, 5.3/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

.control
tran 5p 40n 20n 5p
set filetype=ascii
write stress.raw
.endc
.end
