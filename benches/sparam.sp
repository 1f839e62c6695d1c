TITRA small-signal S-parameters, through the bench baluns and at the chip pins
.include benches/amplifier.inc
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vsel2 sel2_drive 0 0
vpa_en pa_en_drive 0 {vdd}

* two-port through the input balun and the output transformer, 50 ohm each side
vport1 src 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

* a second amplifier with its own supplies, measured as a four-port at its chip pins
vvdd2 vdd2 0 {vdd}
vpa2 vpa2 0 {vdd_pa}
xsink2 iref2 titra_reference_sink
xdut2 pin_p pin_n drv2_p drv2_n pout_p pout_n iref2 vdd2 0 0 0 test2 vdd2 vpa2 0 titra
xcoil2 drv2_p drv2_n coil2_tap vdd2 titra_driver_coil
ctester2 test2 0 10p
* bench bias tees feed the drains, which the transformer centre tap feeds in use
lfeedp pout_p vpa2 1u
lfeedn pout_n vpa2 1u
cblock3 pout_p port3 1n
cblock4 pout_n port4 1n
vport3 pin_p 0 dc 0 ac 0 portnum 3 z0 50
vport4 pin_n 0 dc 0 ac 0 portnum 4 z0 50
vport5 port3 0 dc 0 ac 0 portnum 5 z0 50
vport6 port4 0 dc 0 ac 0 portnum 6 z0 50

.control
sp dec 40 100meg 10g
set filetype=ascii
write sparam.raw S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_3 S_4_4 S_4_5 S_4_6 S_5_3 S_5_4 S_5_5 S_5_6 S_6_3 S_6_4 S_6_5 S_6_6
* 10 MHz steps around the carrier for the gain peak and the in-band ripple
sp lin 201 1.5g 3.5g
write band.raw S_2_1
.endc
.end
