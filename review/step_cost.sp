* schwake in high gain, S-parameters for the step's cost, on the netlist that review/step_cost.py includes
Vstep step 0 0
Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp dec 100 2meg 20g
let Rbase = 50
wrs2p sp.s2p
.endc
.end
