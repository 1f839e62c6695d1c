.subckt titra_output_stage g_p g_n vb_main vb_aux vb_cas out_p out_n vss

* level shift, positive side
* 3 pF in two 30 x 25 um units against about 0.7 pF of main gate keeps 80% of the driver swing
xcmp g_p gm_p sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
* 3 pF in two units against about 0.4 pF of auxiliary gate, so the auxiliary gate swings
* slightly more than the main one and its rising gm arrives before the main pair compresses
xcap g_p ga_p sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
* about 2.3 kohm gate feeds keep both bias time constants near 8 ns
xrmp vb_main gm_p vss sky130_fd_pr__res_high_po w=1 l=6
xrap vb_aux ga_p vss sky130_fd_pr__res_high_po w=1 l=6

* level shift, negative side
xcmn g_n gm_n sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
xcan g_n ga_n sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
xrmn vb_main gm_n vss sky130_fd_pr__res_high_po w=1 l=6
xran vb_aux ga_n vss sky130_fd_pr__res_high_po w=1 l=6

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
xcnp cs_p gm_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcnn cs_n gm_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* thick-oxide cascodes, about 80 uA/um at peak so cs stays near 0.6 V
xmcp out_p vb_cas cs_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=0.5 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38
xmcn out_n vb_cas cs_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=0.5 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38

* cascode gate decoupling, 5 pF in three 29 um units against about 1 kohm of bias keeps 5 ns
xccas vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=3

* stabilizing load, 1 kohm differential in two halves with a floating midpoint
* The cascodes' drain-source capacitance over a capacitive source node makes the output
* conductance negative near 1.8 GHz, and this load takes about 8% of the output power to hold
* the differential mu above one. Each half carries 5 mA rms at saturation on 4 um of poly.
xrop out_p stabilize sky130_fd_pr__res_generic_po w=4 l=41.6
xron stabilize out_n sky130_fd_pr__res_generic_po w=4 l=41.6
.ends titra_output_stage
