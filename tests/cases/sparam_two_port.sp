* generates sparam_two_port.raw, a 150 ohm input and a 0.1 S transconductance into 50 ohm
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 150
gm out 0 in 0 0.1
rout out 0 50
.control
set num_threads=1
sp dec 1 100meg 10g
set filetype=ascii
write sparam_two_port.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
