* schwake stability of each stage alone between 50 ohm ports, 10 MHz to 20 GHz, in the gain mode that low selects
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* step as the sequencer drives it, high in low gain
.param low = 0
Vstep step 0 {low * vddd}

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xbias iref en_b en_s1 en_s2 gn g2 vdd 0 step lna_bias
XCvdd vdd 0 cap_cmim w=100u l=100u m=1

* stage 1: rfin to x, x loaded by the port through a bench DC block
* The keeper's hold on g2 (20 kohm) goes to its own node, so the two stages stay apart.
Xmatch in1 g 0 lna_match
Xstage1 g x gn g2_hold vcas en_s1 en_s2 step shunt_n vdd 0 lna_stage1
Cblock x out1 10n
V11 in1 0 dc 0 ac 1 portnum 1 z0 50
V12 out1 0 dc 0 ac 0 portnum 2 z0 50

* stage 2: from the x side of Cc2 to rfout, its shunt at o switched from stage 1's gate
Xstage2 in2 g2 vcas shunt_n out2 vdd 0 lna_stage2
V21 in2 0 dc 0 ac 1 portnum 3 z0 50
V22 out2 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
sp dec 100 2meg 20g
let Rbase = 50
wrs2p stage1.s2p
let S_1_1 = S_3_3
let S_2_1 = S_4_3
let S_1_2 = S_3_4
let S_2_2 = S_4_4
wrs2p stage2.s2p
.endc
.end
