.subckt titra_test_mux in_main in_aux in_drv in_det in_det_ref in_ref en0 en1 en2 en3 en4 en5 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 test vdd vss
xn0 in_main en0 test vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt closes the mid-rail gap of a standard pair at ss 1.62 V, 20 um keeps ron under 310 ohm
xp0 in_main en_b0 test vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ five times the nfet width at the lvt minimum length 0.35 keeps ron flat up to 1.4 V
xn1 in_aux en1 test vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the main gate
xp1 in_aux en_b1 test vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ as the main gate
xn2 in_drv en2 test vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the main gate
xp2 in_drv en_b2 test vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ as the main gate
xn3 in_det en3 test vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the main gate
xp3 in_det en_b3 test vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ as the main gate
xn4 in_det_ref en4 test vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the main gate
xp4 in_det_ref en_b4 test vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ as the main gate
xn5 in_ref en5 test vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the main gate
xp5 in_ref en_b5 test vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ as the main gate
.ends titra_test_mux
