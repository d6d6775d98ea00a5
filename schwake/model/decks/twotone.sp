* schwake model: two tones through the whole chain, and into stage 2 at x

* stage 1 from a 50 ohm source, loaded by stage 2 as in the amplifier
Btone1 s1 0 v = {amplitude1} * (sin(2 * pi * {f1} * time) + sin(2 * pi * {f2} * time))
Rsource1 s1 rfin1 50
Xmatch rfin1 g 0 lna_match
Xstage1 g x1 gn g2_hold vcas en en step shunt_n vdd 0 lna_stage1
Xstage2a x1 g2 vcas shunt_n o1 vdd 0 lna_stage2
Rload1 o1 0 50

* stage 2 driven at x from a 50 ohm source, beside a quiet stage 1 on a supply and bias of its own
Vsupply_b source_b 0 {vdd}
Xsupply_b source_b vdd_b supply
Vreference_b refsupply_b 0 {vdd}
Xref_b en iref_b refsupply_b reference
Xbias_b iref_b en en en gn_b g2_b vdd_b 0 step lna_bias
XCvdd_b vdd_b 0 cap_cmim w=100u l=100u m=1
Rquiet rfin_b 0 50
Xmatch_b rfin_b g_b 0 lna_match
Xstage1_b g_b x2 gn_b g2_hold_b vcas_b en en step shunt_n_b vdd_b 0 lna_stage1
Btone2 s2 0 v = {amplitude2} * (sin(2 * pi * {f1} * time) + sin(2 * pi * {f2} * time))
Rsource2 s2 x2 50
Xstage2_b x2 g2_b vcas_b shunt_n_b o2 vdd_b 0 lna_stage2
Rload2 o2 0 50
