* bench passives: input balun, driver coil and output transformer, Q = 10 at 2.45 GHz, k = 0.75
* Each split winding is two halves coupled at 0.75, and each half couples to the other winding
* at 0.70 so that the whole winding sees 0.75. Series resistances give Q = 10 at 2.45 GHz.

.subckt titra_balun_in se p n
* 50 ohm single-ended side, 1.57 nH with 1.7 pF across it
lse se 1 1.57n
rse 1 0 2.42
cse se 0 1.7p
* 100 ohm differential side, 3.2 nH in two halves with the centre tap grounded
lp p 2 0.914n
rp 2 ct 1.41
ln ct 3 0.914n
rn 3 n 1.41
rct ct 0 0.1
cdiff p n 0.45p
k1 lp ln 0.75
k2 lp lse 0.70
k3 ln lse 0.70
.ends titra_balun_in

.subckt titra_driver_coil p n ct supply lcoil=1.63n
* two 1.63 nH halves, centre tap fed from the supply and bypassed
lp p 1 {lcoil}
rp 1 ct {lcoil*1.539e9}
ln ct 2 {lcoil}
rn 2 n {lcoil*1.539e9}
k1 lp ln 0.75
rfeed supply ct 0.2
cbyp ct 0 200p
rbyp ct 4 0.05
cbyp2 4 0 1n
.ends titra_driver_coil

.subckt titra_transformer_out p n ct supply se lprim=0.714n lsec=1.6n cprim=0.7p csec=1.7p
* primary 2.5 nH differential in two halves, centre tap fed from vdd_pa and bypassed
lp p 1 {lprim}
rp 1 ct {lprim*1.539e9}
ln ct 2 {lprim}
rn 2 n {lprim*1.539e9}
cprim p n {cprim}
* secondary 1.6 nH into the 50 ohm load with 1.7 pF across it
lse se 3 {lsec}
rse 3 0 {lsec*1.539e9}
csec se 0 {csec}
k1 lp ln 0.75
k2 lp lse 0.70
k3 ln lse 0.70
rfeed supply ct 0.2
cbyp ct 0 200p
rbyp ct 4 0.05
cbyp2 4 0 1n
.ends titra_transformer_out

.subckt titra_reference_sink pin
* The system's reference, a kit nMOS mirror on its own supply whose diode the bench feeds with
* 50 uA. It sinks from the iref pin through a 0 V meter, so i(v.xNAME.vmeter) is the delivered current.
vsupply supply 0 1.8
ifeed supply diode 50u
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink drain diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter pin drain 0
.ends titra_reference_sink
