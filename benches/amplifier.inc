* whole amplifier with its bench passives, supplies and reference current
.include ../cells/titra.spice
.include passives.spice

* supplies through their bench wiring
vvdd vdd_source ripple1 {vdd}
* four tones in series with vdd, zero except on the pushing bench, which sets them
vtone1 ripple1 ripple2 0
vtone2 ripple2 ripple3 0
vtone3 ripple3 ripple4 0
vtone4 ripple4 0 0
rvdd vdd_source vdd 0.05
vpabias vpabias_source 0 {vdd_pa}
rpabias vpabias_source vpabias 0.05
* the output transformer's centre-tap feed has its own source, so i(vpa) is the output-stage current
vpa vpa_source 0 {vdd_pa}
rpa vpa_source vpa 0.05

* reference current, sunk from the iref pin by the system's kit nMOS mirror
xsink iref titra_reference_sink

* test-mode select lines through the tester's 50 ohm drivers
rsel0 sel0_drive sel0 50
rsel1 sel1_drive sel1 50
rsel2 sel2_drive sel2 50

* pa_en through the logic driver's 50 ohm, from each deck's vpa_en
rpa_en pa_en_drive pa_en 50

xdut inp inn drvp drvn outp outn iref pa_en sel0 sel1 sel2 test vdd vpabias 0 titra

xbalun src inp inn titra_balun_in
xcoil drvp drvn coil_tap vdd titra_driver_coil
xtransformer outp outn transformer_tap vpa load titra_transformer_out

* tester channel on the test pin
ctester test 0 10p
rtester test 0 1meg
