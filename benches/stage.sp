TITRA output stage alone, power sweep from the driver's tank, 16 input steps of 50 ns at 2.45 GHz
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
* the output transformer's centre-tap feed has its own source, so i(vpa) is the output-stage current
vpa vpa_source 0 {vdd_pa}
rpa vpa_source vpa 0.05

* reference current, sunk from the iref pin by the system's kit nMOS mirror
xsink iref titra_reference_sink

* replicas off and pa_en high, as in mission mode
xbias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref 0 0 0 0 vdd vdd vdd vdd vdd 0 0 vdd
+ on_delayed vdd vpabias 0 titra_bias
xdut drvp drvn vb_main vb_aux cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p cas_return_n
+ outp outn 0 titra_output_stage
xcascode vb_cas cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p cas_return_n 0
+ titra_cascode_gate

* the driver's output as the stage's source impedance: its coil and its damping halves
xcoil drvp drvn coil_tap vdd titra_driver_coil
xrdp drvp damp sky130_fd_pr__res_generic_po w=2 l=9.4
xrdn damp drvn sky130_fd_pr__res_generic_po w=2 l=9.4
xcdamp damp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drive through the input balun and 2 kohm a side
* The driver is a cascoded transconductor, so the signal enters the tank as a current, through
* resistors about twelve times the tank's impedance that lower it by less than a tenth.
xbalun src inp inn titra_balun_in
rinjp inp drvp 2k
rinjn inn drvn 2k

xtransformer outp outn transformer_tap vpa load titra_transformer_out
rload load 0 50

* available source power in dBm, one level each 50 ns
* 4 dB apart far below compression for the reference gain, 1 dB apart near it
vlevel level 0 pwl(0 2 50n 2 50.01n 6 100n 6 100.01n 10 150n 10 150.01n 14 200n 14 200.01n 18
+ 250n 18 250.01n 21 300n 21 300.01n 23 350n 23 350.01n 24.5 400n 24.5 400.01n 25.5 450n 25.5
+ 450.01n 26.5 500n 26.5 500.01n 27.5 550n 27.5 550.01n 28.5 600n 28.5 600.01n 29.5 650n 29.5
+ 650.01n 30.5 700n 30.5 700.01n 31.5 750n 31.5 750.01n 33 800n 33)
* open-circuit amplitude for that available power into 50 ohm
bsource s0 0 v = sqrt(0.4*pow(10, v(level)/10)) * sin(2*pi*2.45e9*time)
rsource s0 src 50

.save v(s0) v(load) i(vpa)
.control
tran 5p 800n 0 5p
linearize v(s0) v(load) i(vpa)
set filetype=ascii
write stage.raw v(s0) v(load) i(vpa)
.endc
.end
