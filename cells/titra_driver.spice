.subckt titra_driver in_p in_n out_p out_n vb_drv vb_cas vdd vss

* input termination, 100 ohm differential in two halves
* The midpoint sits on vss so that the common mode is terminated too, which keeps the
* common-mode two-port lossy at its input and the driver's common-mode resonance damped.
xrtp in_p vss sky130_fd_pr__res_generic_po w=5 l=5.19
xrtn in_n vss sky130_fd_pr__res_generic_po w=5 l=5.19

* input coupling, 2 pF in two 25 x 20 um units is 32 ohm at 2.45 GHz
xcinp in_p g_p sky130_fd_pr__cap_mim_m3_1 w=25 l=20 m=2
xcinn in_n g_n sky130_fd_pr__cap_mim_m3_1 w=25 l=20 m=2
* gate feeds, about 3 kohm for a 7 ns bias time constant
xrgp vb_drv g_p vss sky130_fd_pr__res_high_po w=1 l=8
xrgn vb_drv g_n vss sky130_fd_pr__res_high_po w=1 l=8

* common-source pair, 7 mA each at about 70 uA/um, for the gate swing that ff needs at 85 C
* and 1.62 V
xmdp cd_p g_p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmdn cd_n g_n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* thick-oxide cascodes take the swing above vdd, sized near the output cascode density
xmcp out_p cas cd_p vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xmcn out_n cas cd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* local cascode gate filter, 1 kohm and 3.6 pF (3.6 ns), so that the output drains' common
* mode coupled onto vb_cas does not reach the driver cascodes
xrcas vb_cas cas vss sky130_fd_pr__res_high_po w=1 l=2.1
xccas cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* The output stage's gate feeds load the tank and damp the coil's common-mode resonance near
* 6.5 GHz through the level shift, so the driver has no damping of its own. vdd stays a port,
* with nothing on it, for the level above.

.ends titra_driver
