* schwake model: each stage with its bias node moved by voffset, for the gain's slope
Voffset_gn gn gn_moved dc 0
Cblock1 p1 g 10n
Xstage1 g x gn_moved g2_hold vcas en en step shunt_n vdd 0 lna_stage1
Cblock2 x p2 10n
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

Voffset_g2 g2 g2_moved dc 0
Xstage2 p3 g2_moved vcas shunt_n p4 vdd 0 lna_stage2
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
V4 p4 0 dc 0 ac 0 portnum 4 z0 50
