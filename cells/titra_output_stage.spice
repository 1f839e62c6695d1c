.subckt titra_output_stage g_p g_n vb_main vb_aux cas_p1 cas_p2 cas_p3 cas_p4 cas_n1 cas_n2 cas_n3 cas_n4 cas_return_p cas_return_n out_p out_n vss

* level shift, positive side
* 3 pF in two 30 x 25 um units against about 0.7 pF of main gate keeps 80% of the driver swing
xcmp g_p gm_p sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
* 3 pF in two units against about 0.4 pF of auxiliary gate, so the auxiliary gate swings
* slightly more than the main one and its rising gm arrives before the main pair compresses
xcap g_p ga_p sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
* about 270 ohm gate feeds into the decoupled vb_main and vb_aux hold the common mode that the
* driver drains carry from vdd to about 0.27 V/V on the gates at 40 MHz, where 0.8 kohm let
* through 0.6 to 0.7 V/V, and set the bias time constants near 1 ns
* They load the driver's tank as its damping halves did, which they replace.
xrmp vb_main gm_p vss sky130_fd_pr__res_high_po w=3 l=1.4
xrap vb_aux ga_p vss sky130_fd_pr__res_high_po w=3 l=1.4

* level shift, negative side
xcmn g_n gm_n sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
xcan g_n ga_n sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
xrmn vb_main gm_n vss sky130_fd_pr__res_high_po w=3 l=1.4
xran vb_aux ga_n vss sky130_fd_pr__res_high_po w=3 l=1.4

* main pair, 18 mA each at about 50 uA/um, 94 mA peaks at 1.4 V gate
xmmp cs_p gm_p vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
xmmn cs_n gm_n vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46

* auxiliary pair, below threshold at rest, 96 fingers of the main pair's 5 um so that at 85 C
* and ff its gm still rises as fast as the main pair's falls
xmap cs_p ga_p vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42
xman cs_n ga_n vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42

* cross-coupled neutralization of the main and auxiliary gate-drain capacitance
* Without it the gate network, inductive below the driver's resonance, fed back through
* that capacitance and made the output conductance negative near 2 GHz at ss.
* The cascode gates follow part of the drain swing, so the cascode sources swing more than
* under a fixed gate, and 11 um units in place of 7 um bring the driver's peak back by 60 MHz.
xcnp cs_p gm_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcnn cs_n gm_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* thick-oxide cascodes in four groups a side, about 80 uA/um at peak so cs stays near 0.6 V
xmcp1 out_p cas_p1 cs_p vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcp2 out_p cas_p2 cs_p vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcp3 out_p cas_p3 cs_p vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcp4 out_p cas_p4 cs_p vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcn1 out_n cas_n1 cs_n vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcn2 out_n cas_n2 cs_n vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcn3 out_n cas_n3 cs_n vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmcn4 out_n cas_n4 cs_n vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* cascode gate decoupling, one 29 um unit beside each group, about 1.7 pF against 0.4 pF of gate
* The returns are ports, since the level above joins them to the main sources' vss band.
xccp1 cas_p1 cas_return_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp2 cas_p2 cas_return_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp3 cas_p3 cas_return_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccp4 cas_p4 cas_return_p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn1 cas_n1 cas_return_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn2 cas_n2 cas_return_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn3 cas_n3 cas_return_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn4 cas_n4 cas_return_n sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* stabilizing load, 1 kohm differential in two halves
* The cascodes' drain-source capacitance over a capacitive source node makes the output
* conductance negative near 1.8 GHz, and this load takes about 8% of the output power to hold
* the differential mu above one. Each half carries 5 mA rms at saturation on 4 um of poly.
xrop out_p stabilize sky130_fd_pr__res_generic_po w=4 l=41.6
xron stabilize out_n sky130_fd_pr__res_generic_po w=4 l=41.6
* midpoint bypass, 1.3 pF in one 25 um unit, so that the halves also damp the common mode
* With every cascode gate decoupled to vss the common-mode mu fell to 0.97 near 4 GHz, and
* 250 ohm of common-mode load there brings it back while the fundamental, being differential,
* never sees it.
xcmid stabilize vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* damping halves, 100 ohm and 0.2 pF from each drain to the midpoint
* Every cascode gate sees some inductance to its decoupling, which leaves the cascodes' output
* conductance negative near 10 GHz. These halves take the output 4% of the load's conductance
* at 2.45 GHz and about five times that at 10 GHz, in both modes.
xrsp out_p snubber_p sky130_fd_pr__res_generic_po w=4 l=8.32
xcsp stabilize snubber_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrsn out_n snubber_n sky130_fd_pr__res_generic_po w=4 l=8.32
xcsn stabilize snubber_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends titra_output_stage
