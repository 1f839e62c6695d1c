.subckt titra_detector tap_p tap_n vb_det det_out det_ref vdd vss
* tap dividers, c1 (met3 bottom plate) toward the drain
xcap_outer_p tap_p middle_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, two in series keep each MIM under 3 V at full swing
xcap_inner_p middle_p gate_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ second half of the 75 fF series tap
xcap_shunt_p gate_p vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF plus the follower gate give about 1:4.6, which keeps the gate under 1.98 V at ff with high capacitors
xcap_outer_n tap_n middle_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ mirror of the p side
xcap_inner_n middle_n gate_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ mirror of the p side
xcap_shunt_n gate_n vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ mirror of the p side
xres_middle_p middle_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm pins the midpoint at vdd, far above the 0.2 kohm node reactance
xres_middle_n middle_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=24 $ mirror of the p side
xres_gate_p gate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm on about 350 fF recovers the gate level in 6 ns
xres_gate_n gate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=15 $ mirror of the p side

* gate bias one follower drop above a 0.36 V level
xmirror_sense mirror vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ exact copy of the 25 uA bias diode
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ wide so the sense copy keeps 0.45 V at 1.62 V and ss
xmirror_out bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ 4x the diode for 100 uA with 0.1 V saturation voltage
xlevel_diode bias bias level vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ follower copy at the follower current density
xres_level level vss vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6 kohm, 0.36 V keeps the sinks saturated at every corner
xcap_bias bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF on about 4 kohm, 4 ns

* detector followers on one shared source
xfollower_p vdd gate_p peak vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ gm/Id 22 at 27 C with 110 uA each
xfollower_n vdd gate_n peak vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ mirror of the p side
xsink peak vb_det vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 8.5x the bias diode, at least 210 uA at every corner
xres_filter peak det_out sky130_fd_pr__res_generic_po w=2 l=13 $ 320 ohm, 5.2 ns with 16 pF
xcap_filter det_out vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7 m=9 $ 16 pF in nine units of the largest size the layout generator draws

* replica without rf
xreplica_p vdd bias replica vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ same as the detector follower
xreplica_n vdd bias replica vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ same as the detector follower
xsink_replica replica vb_det vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ equal to the detector sink
xres_replica replica det_ref sky130_fd_pr__res_generic_po w=2 l=13 $ same filter as det_out
xcap_replica det_ref vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7 m=9 $ same as the detector filter
.ends titra_detector
