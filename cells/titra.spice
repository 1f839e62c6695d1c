.subckt titra rf_in_p rf_in_n drv_p drv_n pa_out_p pa_out_n iref pa_en tm_sel0 tm_sel1 tm_sel2 test vdd vdd_pa vss

xdriver rf_in_p rf_in_n drv_p drv_n vb_drv vb_cas vdd vss titra_driver
xoutput g_p g_n vb_main vb_aux cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p cas_return_n
+ pa_out_p pa_out_n vss titra_output_stage
xcascode vb_cas cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p cas_return_n vss
+ titra_cascode_gate
xbias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref replica0 replica1 replica2
+ replica3 replica_b0 replica_b1 replica_b2 replica_b3 power_on power_off boost boost_b on_delayed vdd vdd_pa
+ vss titra_bias
xdetector tap_p tap_n vb_det det_out det_ref vdd vss titra_detector
xdecoder tm_sel0 tm_sel1 tm_sel2 pa_en on_delayed en0 en1 en2 en3 en4 en5 en_b0 en_b1 en_b2 en_b3 en_b4
+ en_b5 replica0 replica1 replica2 replica3 replica_b0 replica_b1 replica_b2 replica_b3 power_on power_off
+ boost boost_b vdd vss titra_test_decoder
xmux vs_main vs_aux vs_drv det_out det_ref vs_ref en0 en1 en2 en3 en4 en5 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 test vdd vss titra_test_mux

* estimated wire loads
* Wires are parasitics, not drawn devices, so they are plain elements.
* driver drains to output-stage level shift, about 150 um of 4 um metal 4, 37.5 sq at 0.047
rwgp drv_p wgp 1.8
lwgp wgp g_p 0.15n
rwgn drv_n wgn 1.8
lwgn wgn g_n 0.15n
cwgp g_p vss 30f
cwgn g_n vss 30f
* the output drains' bus is drawn and extracted with the output stage
* detector taps, about 100 um of 1 um metal 3 from the drains, 100 sq at 0.047
rwtp pa_out_p tap_p 4.7
rwtn pa_out_n tap_n 4.7
cwtp tap_p vss 15f
cwtn tap_n vss 15f
* bias lines to the gate feeds, about 300 um
cwvm vb_main vss 40f
cwva vb_aux vss 40f
cwvd vb_drv vss 40f
* test-pin line through the mux, about 400 um to the pad
cwts test vss 80f

.ends titra

* cascode gate wiring of the output stage
* The stage's extraction is capacitance only, so the straps that join its cascode gate and
* decoupling ports come into every bench here. Resistances use Magic's sheet values, with
* stacked layers in parallel, and inductances about 1 nH per mm.
.subckt titra_cascode_gate vb_cas cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p
+ cas_return_n vss
* strap between groups, the 44 um group pitch on 2 um metal 4 alone, 22 sq at 0.047
rwcp12 cas_p1 wcp12 1.03
lwcp12 wcp12 cas_p2 44p
rwcp23 cas_p2 wcp23 1.03
lwcp23 wcp23 cas_p3 44p
rwcp34 cas_p3 wcp34 1.03
lwcp34 wcp34 cas_p4 44p
rwcn12 cas_n1 wcn12 1.03
lwcn12 wcn12 cas_n2 44p
rwcn23 cas_n2 wcn23 1.03
lwcn23 wcn23 cas_n3 44p
rwcn34 cas_n3 wcn34 1.03
lwcn34 wcn34 cas_n4 44p
* joint of the two sides beyond the load column, 48 um along the last gate plate and 47 um
* down to the centre line a side, 5 um of metal 3 and metal 4, 19 sq at 0.0235
rwcjp cas_p4 wcjp 0.45
lwcjp wcjp cas_joint_p 95p
rwcjn cas_n4 wcjn 0.45
lwcjn wcjn cas_joint_n 95p
* joint resistors, about 290 ohm a side at the centre line
* A metal joint held the two sides' gates together, so they stayed still while the drains
* swung. Through these resistors each side's gates follow about 9% of their own drain swing,
* which takes that much off the cascodes' gate-drain peak into a mismatched load.
xrcjp cas_joint_p cas_joint vss sky130_fd_pr__res_high_po w=3 l=1.4
xrcjn cas_joint_n cas_joint vss sky130_fd_pr__res_high_po w=3 l=1.4
* feed from the bias, 300 um of 1 um metal 3
rwcf vb_cas wcf 14.1
lwcf wcf cas_joint 0.3n
cwcf vb_cas vss 60f
* decoupling return to the main sources a side, five links in the gaps between the gate plates
* from the units' bar to pads above the cascode source strap, then 8 um of metal 4 down to the
* vss band over the main sources: each middle link 29 um of 12 um metal 3 and 8 um of 12 um
* metal 4, 3.1 sq at 0.047 and 37 pH, the end links 6 and 3.7 um wide, about 0.04 ohm in
* parallel, and 20 pH for three middle links with a coupling of 0.3 between neighbours
rwcrp cas_return_p wcrp 0.05
lwcrp wcrp vss 20p
rwcrn cas_return_n wcrn 0.05
lwcrn wcrn vss 20p
.ends titra_cascode_gate
