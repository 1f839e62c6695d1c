TITRA driver alone, small-signal gain from the input balun to its drains on the output stage's input
.include benches/passives.spice
* the bias generator is a bench part here, since it has no layout
.include cells/titra_bias.spice
* the cascode gate wiring of the level above, with the top level that holds it
.include cells/titra.spice

* supplies through their bench wiring
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.05
vpabias vpabias_source 0 {vdd_pa}
rpabias vpabias_source vpabias 0.05
vpa vpa_source 0 {vdd_pa}
rpa vpa_source vpa 0.05

* reference current, sunk from the iref pin by the system's kit nMOS mirror
xsink iref titra_reference_sink

* replicas off and pa_en high, as in mission mode
xbias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref 0 0 0 0 vdd vdd vdd vdd vdd 0 0 vdd
+ on_delayed vdd vpabias 0 titra_bias
xdut inp inn drvp drvn vb_drv vb_cas vdd 0 titra_driver
xcoil drvp drvn coil_tap vdd titra_driver_coil

* drive from 50 ohm through the input balun
vsource s0 0 dc 0 ac 1
rsource s0 src 50
xbalun src inp inn titra_balun_in

* load: the top level's wire to the level shift, then the output stage as drawn and
* extracted, into its output transformer and 50 ohm
rwgp drvp wgp 1.8
lwgp wgp gp 0.15n
rwgn drvn wgn 1.8
lwgn wgn gn 0.15n
cwgp gp 0 30f
cwgn gn 0 30f
* These two instances are the only lines that name the output stage's ports.
xload gp gn vb_main vb_aux cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p
+ cas_return_n outp outn 0 titra_output_stage
xcascode vb_cas cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p cas_return_n 0
+ titra_cascode_gate
xtransformer outp outn transformer_tap vpa load titra_transformer_out
rload load 0 50

.control
* 10 MHz steps, wide enough that the tank's peak lies inside the sweep at every corner
ac lin 301 1g 4g
set filetype=ascii
write driver.raw v(inp) v(inn) v(drvp) v(drvn)
.endc
.end
