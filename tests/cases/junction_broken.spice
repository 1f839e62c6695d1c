* three transistors that follow the junction rule and one whose drain perimeter leaves out the gate-side edge
.subckt junction_case a b vss
xone a b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfour a b vss vss sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 $ continued on a second line
xodd a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=3 ad=4.833 as=4.833 pd=34.493 ps=34.493
xshort a b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=17.16
xres a vss vss sky130_fd_pr__res_high_po w=1 l=5
.ends
