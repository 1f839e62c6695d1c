TITRA drain kick ring-down, differential then common mode, no RF
.include benches/amplifier.inc
vsource s0 0 0
rsource s0 src 50
rload load 0 50
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

* 1 ns kicks of 10 mA, opposite at 20 ns and alike at 150 ns
ikickp 0 outp pulse(0 10m 20n 100p 100p 1n 1)
ikickn outn 0 pulse(0 10m 20n 100p 100p 1n 1)
icommonp 0 outp pulse(0 10m 150n 100p 100p 1n 1)
icommonn 0 outn pulse(0 10m 150n 100p 100p 1n 1)

.save v(outp) v(outn)
.control
tran 10p 260n 0 10p
linearize v(outp) v(outn)
set filetype=ascii
write kick.raw v(outp) v(outn)
.endc
.end
