* schwake model: input-referred noise of the match and each stage from four source impedances

* Each block is driven from a silent source resistor and series coil, which the control section
* steps through four impedances, and loaded by a silent 50 ohm.
Vsource1 s1 0 dc 0 ac 1
Rsource1 s1 t1 50 noisy=0
Lsource1 t1 p1 1f
Xmatch p1 o1 0 lna_match
Rload1 o1 0 50 noisy=0

Vsource2 s2 0 dc 0 ac 1
Rsource2 s2 t2 50 noisy=0
Lsource2 t2 u2 1f
Cblock2 u2 g 10n
Xstage1 g x gn g2_hold vcas en en step shunt_n vdd 0 lna_stage1
Cblock2o x o2 10n
Rload2 o2 0 50 noisy=0

Vsource3 s3 0 dc 0 ac 1
Rsource3 s3 t3 50 noisy=0
Lsource3 t3 p3 1f
Xstage2 p3 g2 vcas shunt_n o3 vdd 0 lna_stage2
Rload3 o3 0 50 noisy=0
