* generates sparam_four_port.raw, a resistive four-port with pins in p, in n, out p, out n
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
rin inp inn 200
rinp inp 0 120
rinn inn 0 80
rpp inp outp 30
rnn inn outn 40
rout outp outn 100
routp outp mid 60
routn outn mid 60
rmid mid 0 20
.control
set num_threads=1
sp dec 1 100meg 10g
set filetype=ascii
write sparam_four_port.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
