.subckt titra rf_in_p rf_in_n drv_p drv_n pa_out_p pa_out_n iref tm_sel0 tm_sel1 tm_sel2 test vdd vdd_pa vss

xdriver rf_in_p rf_in_n drv_p drv_n vb_drv vb_cas vdd vss titra_driver
xoutput g_p g_n vb_main vb_aux vb_cas pa_out_p pa_out_n vss titra_output_stage
xbias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref vdd vdd_pa vss titra_bias
xdetector tap_p tap_n vb_det det_out det_ref vdd vss titra_detector
xdecoder tm_sel0 tm_sel1 tm_sel2 en0 en1 en2 en3 en4 en5 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 vdd vss titra_test_decoder
xmux vs_main vs_aux vs_drv det_out det_ref vs_ref en0 en1 en2 en3 en4 en5 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 test vdd vss titra_test_mux

* estimated wire loads
* Wires are parasitics, not drawn devices, so they are plain elements.
* driver pads to output-stage level shift, about 150 um of 4 um metal 4
rwgp drv_p g_p 0.1
rwgn drv_n g_n 0.1
cwgp g_p vss 30f
cwgn g_n vss 30f
* the output drains' bus is drawn and extracted with the output stage
* detector taps, about 100 um of 1 um metal 3 from the drains
rwtp pa_out_p tap_p 1
rwtn pa_out_n tap_n 1
cwtp tap_p vss 15f
cwtn tap_n vss 15f
* bias lines to the gate feeds and cascode gates, about 300 um
cwvm vb_main vss 40f
cwva vb_aux vss 40f
cwvc vb_cas vss 60f
cwvd vb_drv vss 40f
* test-pin line through the mux, about 400 um to the pad
cwts test vss 80f

.ends titra
