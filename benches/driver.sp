TITRA driver alone, small-signal gain from the input balun to its drains on the output stage's input
.include benches/passives.spice
* the bias generator is a bench part here, since it has no layout
.include cells/titra_bias.spice

* supplies through their bench wiring
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.05
vpabias vpabias_source 0 {vdd_pa}
rpabias vpabias_source vpabias 0.05
vpa vpa_source 0 {vdd_pa}
rpa vpa_source vpa 0.05

* reference current, sunk from the iref pin by the bench
iref iref 0 50u
riref iref 0 10meg

xbias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref vdd vpabias 0 titra_bias
xdut inp inn drvp drvn vb_drv vb_cas vdd 0 titra_driver
xcoil drvp drvn coil_tap vdd titra_driver_coil

* drive from 50 ohm through the input balun
vsource s0 0 dc 0 ac 1
rsource s0 src 50
xbalun src inp inn titra_balun_in

* load: the output stage as drawn and extracted, into its output transformer and 50 ohm
* This instance is the only line that names the output stage's ports.
xload drvp drvn vb_main vb_aux vb_cas outp outn 0 titra_output_stage
xtransformer outp outn transformer_tap vpa load titra_transformer_out
rload load 0 50

.control
* 10 MHz steps, wide enough that the tank's peak lies inside the sweep at every corner
ac lin 301 1g 4g
set filetype=ascii
write driver.raw v(inp) v(inn) v(drvp) v(drvn)
.endc
.end
