.subckt titra_bias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref vdd vdd_pa vss

* reference input
* The system sinks 50 uA from iref through an nMOS mirror, which holds its current within 1% only
* while its output sits near its own diode, about 0.9 V. An amplifier therefore holds the pin at
* the level of a copy of that diode and drives the bank's gate, so the whole pin current flows
* through xmpref and no pMOS diode sets the pin.
xmpref iref mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/50 of the main feed copy
* level, a copy of a w = 4, l = 1 sink diode fed from vdd so that it needs no bank current to start
xrlevel vdd input_level vss sky130_fd_pr__res_high_po w=1 l=36 $ about 14 kohm, 40 to 80 uA
xmq input_level input_level vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier, nMOS pair on a tail copied from the level, lvt loads for headroom at 1.62 V
xmtail amplifier_tail input_level vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 3 uA, so the loop stays well below the bank gate's pole
xmsense amplifier_load iref amplifier_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlevel mirror_gate input_level amplifier_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload amplifier_load amplifier_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrive mirror_gate amplifier_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller capacitor across xmpref, 7 pF, keeps the loop near 1 MHz by hand estimate, below the pole
* that the bank gate makes with xmpref
xcc mirror_gate iref sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* pMOS bank, lvt at l = 1 and 5 uA/um so that the gate holds 0.5 to 1.0 V of headroom below vdd
* The copies' drains sit about 0.4 V below the pin, which lifts their current 3.8% over xmpref's.
* xmpr is narrowed by that much, so the reference sense reads five times the pin current.
xmpm vb_main mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 $ 2.5 mA
xmpd vb_drv mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=700 l=1 nf=140 ad=101.5 as=102.95 pd=740.6 ps=751.18 $ 3.5 mA
xmpa vb_aux mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 uA
xmpt vb_det mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 250 uA
xmpf vb_feed mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 250 uA
xmpr vs_ref mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08 $ 250 uA into the reference sense resistor

* bias diodes, ten fingers each at the density of the device they bias
* main: 1/7.2 of a main device, 250 uA a finger
xmdm vb_main vb_main vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* driver: half a driver device, 350 uA a finger
xmdd vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* auxiliary: 1/9.6 of an auxiliary device, 10 uA a finger, about 300 ohm
xmda vb_aux vb_aux vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcva vb_aux vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* detector sinks, 25 uA a 2 um finger at l = 1
xmdt vb_det vb_det vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* cascode bias feed, l = 1 so that its current hardly follows its drain
xmdf vb_feed vb_feed vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* main replica, ten main fingers under a cascode at the main cascodes' density, mirrored down by 10
xmrm rm vb_main vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmcm rmc vb_cas rm vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xmhm rmc rmc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xmhm1 main_sense rmc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmhm2 vs_main sense_cascode main_sense main_sense sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* auxiliary replica, twenty auxiliary fingers, because below threshold a millivolt of offset
* moves its current 3%, mirrored one to one
xmra ra vb_aux vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmca rac vb_cas ra vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmha rac rac vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmha1 aux_sense rac vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmha2 vs_aux sense_cascode aux_sense aux_sense sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* driver replica, ten driver fingers under a cascode at the driver cascodes' density, mirrored down by 10
xmrd rd vb_drv vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmcd rdc vb_cas rd vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xmhd rdc rdc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xmhd1 drv_sense rdc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmhd2 vs_drv sense_cascode drv_sense drv_sense sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* thick pMOS mirrors at W/L of 80 for each 250 to 350 uA keep 1.3 V of gate drive, so the replica
* cascodes stay saturated at ff, 85 C and vdd_pa 3.0 V
* Each mirror output has a cascode whose gate sits two gate drops below vdd_pa, so the output
* device sees its diode's drain voltage. Without it the l = 1 outputs read 6 to 8% high. The
* cascodes sit in their own wells, tied to their sources, because with body effect the stack
* does not fit in 3.0 V at ss and -40 C.
xmhb1 sense_upper sense_upper vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhb2 sense_cascode sense_cascode sense_upper sense_upper sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrb sense_cascode vb_feed vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA

* sense resistors, about 1.8 kohm each, drawn alike so their spread cancels in V/V(ref), at
* 4 x 20.8 um so that their mismatch is a quarter of what 1 um wide ones would give
xrsm vs_main vss vss sky130_fd_pr__res_high_po w=4 l=20.8
xrsa vs_aux vss vss sky130_fd_pr__res_high_po w=4 l=20.8
xrsd vs_drv vss vss sky130_fd_pr__res_high_po w=4 l=20.8
xrsr vs_ref vss vss sky130_fd_pr__res_high_po w=4 l=20.8
* sense bypass, 1.8 pF on 1.8 kohm (3.2 ns) keeps the replicas' ripple from vb_cas off the
* test bus, where it coupled into the decoder outputs through the gates' overlap
xcsm vs_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsa vs_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsd vs_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsr vs_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode bias, the thick-oxide diode fed from vdd_pa through a resistor
* The feed makes vb_cas follow vdd_pa by about 0.5 V/V and rise at ff, where the low resistor
* corner gives more current, and the resistor's rise with temperature takes back part of the
* diode's. vb_cas then sits about 0.33 V higher at ff and -40 C than on a constant feed current,
* and where it was at ss and -40 C, where the drains reach within 0.8 V of vss at compression
* and a higher gate held the cascodes in triode over the troughs.
xrcas vdd_pa vb_cas vss sky130_fd_pr__res_high_po w=2 l=22 $ about 3.8 kohm, 270 uA at tt
xmcb vb_cas vb_cas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2.03 V at ss and -40 C

.ends titra_bias
