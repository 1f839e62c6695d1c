.subckt titra_bias iref vb_drv vb_main vb_aux vb_det vb_cas vs_main vs_aux vs_drv vs_ref vdd vdd_pa vss

* reference diode, the bench sinks 50 uA from iref
xmpref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* pmos copies of iref, l = 4 so that drain voltage moves a copy by well under 1%
xmpm vb_main iref vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xmpd vb_drv iref vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=4 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
xmpa vb_aux iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpt vb_det iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpr vs_ref iref vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* bias diodes, each one finger of the device it biases
* main: 250 uA in one 5 um finger, 1/72 of a main device
xmdm vb_main vb_main vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* driver: 350 uA in one 5 um finger, 1/20 of a driver device
xmdd vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* auxiliary: 10 uA in one 5 um finger, 1/96 of an auxiliary device
xmda vb_aux vb_aux vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1 pF on the diode's 3 kohm holds the second harmonic that the gate feeds bring back, 3 ns
xcva vb_aux vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* detector sink reference, 25 uA
xmdt vb_det vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main replica, one finger under a cascode sized so that its drain sits where the main drains sit
xmrm rm vb_main vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcm rmc vb_cas rm vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=3 ad=4.833 as=4.833 pd=34.493 ps=34.493
xmhm rmc rmc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmhm1 vs_main rmc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* auxiliary replica, ten fingers (1/9.6 of an auxiliary device), mirrored up twice
xmra ra vb_aux vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmca rac vb_cas ra vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmha rac rac vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmha1 vs_aux rac vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* driver replica, one finger under a 1/20 cascode
xmrd rd vb_drv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcd rdc vb_cas rd vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmhd rdc rdc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmhd1 vs_drv rdc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* sense resistors, about 2 kohm each, drawn alike so their spread cancels in V/V(ref)
xrsm vs_main vss vss sky130_fd_pr__res_high_po w=1 l=5.2
xrsa vs_aux vss vss sky130_fd_pr__res_high_po w=1 l=5.2
xrsd vs_drv vss vss sky130_fd_pr__res_high_po w=1 l=5.2
xrsr vs_ref vss vss sky130_fd_pr__res_high_po w=1 l=5.2
* sense bypass, 1.8 pF on 2 kohm (3.6 ns) keeps the replicas' ripple from vb_cas off the
* test bus, where it coupled into the decoder outputs through the gates' overlap
xcsm vs_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsa vs_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsd vs_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsr vs_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode bias feed, a main-density finger under a wide cascode gated from vdd rather than vb_cas,
* because a feed that depended on vb_cas would have a stable state with no current at all
xmrc rc vb_main vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcc rcc vdd rc vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xmhc rcc rcc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmhc1 vb_cas rcc vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* cascode bias diode, 6 x 2 um for about 1 V of overdrive on the feed current
* The overdrive falls with the higher mobility at cold, so vb_cas sits lowest at ss and -40 C,
* where the drains reach within 0.8 V of vss at compression and a higher gate held the cascodes
* in triode over the troughs, and higher at fast and hot, where the main pair needs the
* cascode source headroom at low supplies.
xmcb vb_cas vb_cas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends titra_bias
