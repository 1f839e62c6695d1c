* stage with an overstressed thin-oxide transistor and an overstressed standard cell
.SUBCKT stress_stage VIN VHI
* thin-oxide drain sits on the 3.3 V rail on purpose
XM1 VHI VIN 0 0 sky130_fd_pr__nfet_01v8
+ W=1 L=0.15 nf=1 $ planted overstress
XM2 vhi 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w = 1 l = 0.5 ; thick oxide, gate to drain 3.3 V
XC1 vhi 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
X1 vin vhi stress_inner
XINV1 vin 0 0 vnw vnw nout1 sky130_fd_sc_hd__inv_1
XINV2 nout1 0 0 vlogic vlogic nout2 sky130_fd_sc_hd__inv_1 $ a 2.2 V rail overstresses the second inverter
.ENDS stress_stage
