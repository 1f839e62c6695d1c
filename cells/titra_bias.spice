.subckt titra_bias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref replica0 replica1
+ replica2 replica3 replica_b0 replica_b1 replica_b2 replica_b3 power_on power_off boost boost_b on_delayed vdd
+ vdd_pa vss

* reference input
* The system sinks 50 uA from iref through an nMOS mirror, which holds its current within 1% only
* while its output sits near its own diode, about 0.9 V. An amplifier therefore holds the pin at
* the level of a copy of that diode and drives the bank's gate, so the whole pin current flows
* through xmpref and no pMOS diode sets the pin.
xmpref iref mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=2 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ l = 2 for a quarter of the offset of an l = 1 pair, w = 22 for the l = 1 bank's currents at ss_cold
* level, a copy of a w = 4, l = 1 sink diode fed from vdd through its header so that it needs no
* bank current to start
xrlevel level_supply input_level vss sky130_fd_pr__res_high_po w=1 l=24 $ about 9.3 kohm, 60 to 120 uA, a third of it to xmcl
xmq input_level input_level vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier, nMOS pair on a resistor tail, lvt loads for headroom at 1.62 V
* The tail is a resistor, because the pair leaves it only 0.22 to 0.37 V above vss and a copy of
* the level needs about as much to saturate.
xrtail amplifier_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, 2.1 to 4.0 uA
xmsense amplifier_load iref amplifier_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlevel mirror_gate input_level amplifier_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload amplifier_load amplifier_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrive mirror_gate amplifier_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller capacitor across xmpref through the plate switches below, 8.7 pF, keeps the loop 0.3 to
* 0.6 MHz wide, below the pole that the bank gate makes with xmpref, with at least 57 degrees of
* phase margin beside 10 pF on the pin
xcc mirror_gate miller_plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5

* pMOS bank, lvt at l = 1 and 5 uA/um so that the gate holds 0.5 to 1.0 V of headroom below vdd
xmpm vb_main mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 $ 2.5 mA
xmpd vb_drv mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=700 l=1 nf=140 ad=101.5 as=102.95 pd=740.6 ps=751.18 $ 3.5 mA
xmpa vb_aux mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 uA
xmpt vb_det mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 250 uA
xmpf vb_feed mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 250 uA

* reference sense, five times xmpref
* Its drain is held at the pin's voltage by a cascode whose gate sits one gate-source voltage
* below the level node, taken by xmcl near the cascode's density with both sources on their own
* wells, so that xmpr copies exactly five times the pin current whatever the sense voltage.
* xmcl's current is a copy of the level diode's and no bank copy's, because a bank current
* into the level node closes a second loop through xmlevel, which is positive.
xmpr reference_sense_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=2 nf=20 ad=15.95 as=17.545 pd=115.8 ps=127.38 $ 250 uA
xmcr vs_ref reference_switched reference_sense_drain reference_sense_drain sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xmcl reference_cascode reference_cascode input_level input_level sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 20 to 40 uA
xmcs reference_cascode input_level vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmq's current
* the reference sense draws current only under its codes, its cascode gate otherwise on vdd
xmsrn reference_cascode replica3 reference_switched vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrp reference_cascode replica_b3 reference_switched vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsru reference_switched replica3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diodes, ten fingers each at the density of the device they bias
* main: 1/7.2 of a main device, 250 uA a finger
xmdm vb_main vb_main vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* driver: half a driver device, 350 uA a finger
xmdd vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* auxiliary: 1/9.6 of an auxiliary device, 10 uA a finger, about 300 ohm
xmda vb_aux vb_aux vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* 100 pF on vb_aux and on vb_main, 40 ohm at 40 MHz, take the common-mode current that the
* level shift carries from the driver drains through the gate feeds, which on the 300 ohm
* auxiliary diode alone moved vb_aux by 0.33 V/V of the vdd tone
xcva vb_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
xcvm vb_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
* detector sinks, 25 uA a 2 um finger at l = 1
xmdt vb_det vb_det vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* cascode bias feed, l = 1 so that its current hardly follows its drain
xmdf vb_feed vb_feed vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* replicas
* Each replica draws current only under its own code and code 111, its gate switched between
* its bias line and vss, so that its size costs no quiescent power. The switches carry no DC,
* so the replica sees its bias line exactly. They are transmission gates, because vb_main and
* vb_drv reach 1.0 V at ss and -40 C, where an nMOS alone left 3 mV across it.
* An off replica's cascode carries no current, so its source rose to 2.0 V at ff_hot under
* saturation drive, over the thin replica's rating. A small nMOS on each replica's drain, on
* only while the replica is off, keeps about 30 uA in the cascode, which holds the drain
* about 0.25 V lower.
* That current returns through about 2 kohm, and each off replica's gate is pulled to the same
* node, about 60 mV, rather than to vss. At ff_hot vdd peaks within 0.2 mV of the 1.98 V rating
* under saturation drive, and the drain's ripple through the gate overlap took an off gate
* below vss, which put the switches over their rating against vdd.
* Each replica's switches take their inverted enable through 10 kohm and 0.2 pF, so that the
* ripple on their drains does not lift the decoder's output above vdd through the gate overlap.
* Each replica is sized for about 1% of current offset against the devices it copies, and
* each thick pMOS mirror at l = 2 for about 0.5%, against the readout's 5% tolerance.

* main replica, twenty main fingers, mirrored down by 20
* Its cascode is wider than the main cascodes' density gives, because their drains sit 1.5 V
* higher, and at this width its source follows the main cascodes' within 15 mV from ss to ff.
xmsmn vb_main replica0 rm_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsmp vb_main rm_hold rm_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsmd rm_gate rm_hold rm_off vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrm rm rm_gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xrhm replica_b0 rm_hold vss sky130_fd_pr__res_high_po w=1 l=5
xchm rm_hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmkm rm rm_hold rm_off vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 uA when off
xrkm rm_off vss vss sky130_fd_pr__res_high_po w=1 l=1 $ about 2 kohm
xmcm rmc vb_cas rm vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=44 ad=63.8 as=66.7 pd=452.76 ps=473.34
xmhm main_top rmc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=3200 l=2 nf=160 ad=464 as=469.8 pd=3246.4 ps=3286.98
xmhmc rmc sense_cascode main_top main_top sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
xmhm1 main_sense rmc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xmhm2 vs_main sense_cascode main_sense main_sense sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* auxiliary replica, two hundred auxiliary fingers, because below threshold a millivolt of
* offset moves its current 3%, mirrored down by 8
xmsan vb_aux replica1 ra_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsap vb_aux ra_hold ra_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsad ra_gate ra_hold ra_off vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmra ra ra_gate vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
xrha replica_b1 ra_hold vss sky130_fd_pr__res_high_po w=1 l=5
xcha ra_hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmka ra ra_hold ra_off vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 uA when off
xrka ra_off vss vss sky130_fd_pr__res_high_po w=1 l=1 $ about 2 kohm
xmca rac vb_cas ra vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xmha aux_top rac vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=1280 l=2 nf=64 ad=185.6 as=191.4 pd=1298.56 ps=1339.14
xmhac rac sense_cascode aux_top aux_top sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xmha1 aux_sense rac vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xmha2 vs_aux sense_cascode aux_sense aux_sense sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* driver replica, twenty driver fingers under a cascode at the driver cascodes' density, mirrored down by 20
xmsdn vb_drv replica2 rd_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdp vb_drv rd_hold rd_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdd rd_gate rd_hold rd_off vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrd rd rd_gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xrhd replica_b2 rd_hold vss sky130_fd_pr__res_high_po w=1 l=5
xchd rd_hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmkd rd rd_hold rd_off vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 uA when off
xrkd rd_off vss vss sky130_fd_pr__res_high_po w=1 l=1 $ about 2 kohm
xmcd rdc vb_cas rd vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38
xmhd drv_top rdc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=3200 l=2 nf=160 ad=464 as=469.8 pd=3246.4 ps=3286.98
xmhdc rdc sense_cascode drv_top drv_top sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
xmhd1 drv_sense rdc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xmhd2 vs_drv sense_cascode drv_sense drv_sense sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* thick pMOS mirrors at W/L of 80 for each 250 to 350 uA keep 1.3 V of gate drive, so the replica
* cascodes stay saturated at ff, 85 C and vdd_pa 3.0 V
* Both sides of each mirror are cascoded from sense_cascode at one density, so the input and the
* output devices see the same drain voltage. The cascodes sit in their own wells, tied to their
* sources, so that the stack fits in 3.0 V at ss and -40 C.
* sense_cascode sits one long diode below vdd_pa, about 2.3 V at ss_cold, which puts the mirror
* drains between the input cascode's and the mirror's saturation edges and leaves xmrb saturated.
xmhb sense_cascode sense_cascode vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrbc sense_cascode vdd sense_feed vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps xmrb's drain below vdd in power-down, when sense_cascode rises toward vdd_pa
xmrb sense_feed vb_feed vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA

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

* cascode bias feed under a cascode gated from vdd rather than vb_cas, because a feed that
* depended on vb_cas would have a stable state with no current at all
xmrc rc vb_feed vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmcc rcc vdd rc vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xmhc rcc rcc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmhc1 vb_cas rcc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* cascode bias diode, 6 x 2 um for about 1 V of overdrive on the feed current
* The overdrive falls with the higher mobility at cold, so vb_cas sits lowest at ss and -40 C,
* where the drains reach within 0.8 V of vss at compression and a higher gate held the cascodes
* in triode over the troughs, and higher at fast and hot, where the main pair needs the
* cascode source headroom at low supplies.
xmcb vb_cas vb_cas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58


* power-down switches
* Each switch gate takes the logic's drive through a kit resistor, so that RF on a bias line
* does not reach the standard cells through the gate overlap.
xron power_on on_gate vss sky130_fd_pr__res_high_po w=1 l=5
xroff power_off off_gate vss sky130_fd_pr__res_high_po w=1 l=5
xmlevel_header level_supply off_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ opens the level branch, which also stops the amplifier's tail
* bank gate to vdd and the output stage's lines to vss about 15 ns after the driver's line, so
* that the output stage never sees drive on a gate whose bias has gone
* The bank gate's pull-up is weak, because a fast rise dumps the channel charge of xmpr into its
* drain and lifted that drain above vdd.
xmbank_off mirror_gate bank_off_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, so that the bank gate takes about 30 ns to rise
xrbank_off power_on bank_off_gate vss sky130_fd_pr__res_high_po w=1 l=25
xcbank_off bank_off_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdriver_off vb_drv off_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmmain_off vb_main stage_off_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmaux_off vb_aux stage_off_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmdetector_off vb_det stage_off_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstage_off power_off stage_off_gate vss sky130_fd_pr__res_high_po w=1 l=50
xcstage_off stage_off_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmcascode_off vb_cas stage_off_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick, since vb_cas rests at 2.0 to 2.4 V, and weak, so that the replica
* cascodes' sources follow vb_cas down rather than being pulled below vss through their gates
xmpin_off iref off_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pin at vss, so a sink left on draws nothing
* The bank gate's rise at power-down lifts floating pMOS drains above vdd through their overlap,
* so those drains are held in power-down, the reference copy's at vdd, where it rests when its
* cascode is off, and the vb_aux copy's feed at vss.
xmsense_drain_hold reference_sense_drain on_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide enough to sink xmpr's channel charge
xmaux_boost_off aux_boost off_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-on pulse
* The logic raises boost with pa_en and drops it when on_delayed crosses its threshold, about
* 200 ns at ff_hot to 320 ns at ss_hot. For that time the reference loop runs on a boosted tail,
* the pin is clamped through 5 kohm to a stiff copy of the level, and xcc's free plate sits
* on that copy, so that the bank gate lands where the pin current is met and xcc already holds
* its operating charge when it returns across xmpref. vb_aux and vb_cas get fast paths of their own.
xrdelay power_on on_delayed vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm into 1.9 pF
xcdelay on_delayed vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrboost boost boost_gate vss sky130_fd_pr__res_high_po w=1 l=5
xrboost_b boost_b boost_b_gate vss sky130_fd_pr__res_high_po w=1 l=5
* level copy, eight times the level branch, on only with the pulse and opened a few ns after
* the clamp, so that its fall does not drag the pin
xmhold_switch hold_supply hold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrhold hold_supply plate_hold vss sky130_fd_pr__res_high_po w=8 l=24
xrhold_switch boost_b hold_gate vss sky130_fd_pr__res_high_po w=1 l=25
xchold_switch hold_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmhold plate_hold plate_hold vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ twelve xmq, since xmcl takes a third of the level current
* pin clamp
xrclamp iref clamp vss sky130_fd_pr__res_high_po w=1 l=12 $ 5 kohm, where 1 mV of amplifier offset costs 0.4% of the bank current
xmclamp_n clamp boost_gate plate_hold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmclamp_p clamp boost_b_gate plate_hold vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Miller plate on iref in operation, on the level copy during the pulse and on the bank gate in
* power-down, so that the plate falls with the gate at turn-on. The switches are lvt, because
* they pass about 0.93 V at ss and -40 C, except the pMOS that stands off in power-down.
xmplate_n miller_plate boost_b_gate plate_series vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_p miller_plate boost_gate plate_series vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_on_n plate_series on_gate iref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_on_p plate_series off_gate iref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_short_n miller_plate off_gate mirror_gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_short_p miller_plate on_gate mirror_gate vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_hold_n miller_plate boost_gate plate_hold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmplate_hold_p miller_plate boost_b_gate plate_hold vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmtail_boost amplifier_tail boost_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ slew current at the bank gate
* vb_aux copy, nine times xmpa into nine times xmda, switched onto vb_aux
* The copy settles in a few ns at the density of vb_aux, so the switch carries the charge of
* the 100 pF while vb_aux is off its level and almost nothing when the pulse ends.
xmpa_boost aux_boost mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
xmaux_feed_switch aux_boost boost_gate aux_replica vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmda_boost aux_replica aux_replica vss vss sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.68
xmaux_switch aux_replica boost_gate vb_aux vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* vb_cas feed at four times its current into four times its diode
xmrc_boost rc vb_feed feed_boost vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xmfeed_switch feed_boost boost_gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmcb_boost vb_cas vb_cas cascode_boost vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmcascode_switch cascode_boost cascode_boost_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrcascode_boost boost cascode_boost_gate vss sky130_fd_pr__res_high_po w=1 l=2
xccascode_boost cascode_boost_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends titra_bias
