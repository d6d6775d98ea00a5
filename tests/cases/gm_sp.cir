Transconductor with weak feedback between two 50 ohm ports, S-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rin in 0 50
G1 out 0 in 0 0.3
Rout out 0 100
Rf in out 10k
.control
set num_threads=1
sp dec 100 2e6 20e9
let Rbase = 50
wrs2p gm.s2p
unlet Rbase
.endc
.end
