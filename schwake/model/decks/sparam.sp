* schwake model: S-parameters of the match, each stage and the whole amplifier

* match, rfin to g
Xmatch p1 p2 0 lna_match
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

* stage 1, g to x, through bench DC blocks
* The keeper's hold on g2 goes to its own node, so the stages stay apart.
Cblock3 p3 g 10n
Xstage1 g x gn g2_hold vcas en en step shunt_n vdd 0 lna_stage1
Cblock4 x p4 10n
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
V4 p4 0 dc 0 ac 0 portnum 4 z0 50

* stage 2, x to rfout, its shunt at o switched by stage 1's gate
Xstage2 p5 g2 vcas shunt_n p6 vdd 0 lna_stage2
V5 p5 0 dc 0 ac 0 portnum 5 z0 50
V6 p6 0 dc 0 ac 0 portnum 6 z0 50

* the whole amplifier on a supply and reference of its own
Vsupply_amp source_amp 0 {vdd}
Xsupply_amp source_amp vdd_amp supply
Vreference_amp refsupply_amp 0 {vdd}
Xref_amp en iref_amp refsupply_amp reference
Xamp p7 p8 iref_amp en en en step vdd_amp 0 schwake
V7 p7 0 dc 0 ac 0 portnum 7 z0 50
V8 p8 0 dc 0 ac 0 portnum 8 z0 50
