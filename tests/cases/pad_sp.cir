6.02 dB T pad between two 50 ohm ports, S-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 16.666667
R2 mid out 16.666667
R3 mid 0 66.666667
.control
set num_threads=1
sp dec 100 2e6 20e9
* wrs2p needs the reference resistance as a vector; drop it again afterwards
let Rbase = 50
wrs2p pad.s2p
unlet Rbase
.endc
.end
