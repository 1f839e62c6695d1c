* pair, extracted
.subckt pair a b out vss
X0 drain a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 vss a drain vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=5 l=0.15
X2 drain b out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=2.5 as=3.5 ps=4.5 w=10 l=0.5
X3 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 drain vss 1.5e-15
.ends pair
