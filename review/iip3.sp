* schwake two-tone intercept at 3.9 and 4.1 GHz in both gain modes, whole amplifier on transistors
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* each tone's EMF: -30 dBm available from 50 ohm in high gain, -20 dBm in low gain
.param tone_emf = 20m
.param tone_emf_low = 63.246m

* high gain
Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vstep step 0 0
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake
Btone tone 0 v = {tone_emf} * (sin(2 * pi * 3.9e9 * time) + sin(2 * pi * 4.1e9 * time))
Rsource tone rfin 50
Rload rfout 0 50

* low gain, with step as the sequencer drives it, on a supply and reference of its own
Vsupply_low source_low 0 {vdd}
Xsupply_low source_low vdd_low supply
Vstep_low step_low 0 {vddd}
Vreference_low refsupply_low 0 {vdd}
Xref_low en_b iref_low refsupply_low reference
Xdut_low rfin_low rfout_low iref_low en_b en_s1 en_s2 step_low vdd_low 0 schwake
Btone_low tone_low 0 v = {tone_emf_low} * (sin(2 * pi * 3.9e9 * time) + sin(2 * pi * 4.1e9 * time))
Rsource_low tone_low rfin_low 50
Rload_low rfout_low 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(rfout_low)
tran 1p 25n 0 1p
linearize v(rfout) v(rfout_low)
wrdata iip3.dat v(rfout) v(rfout_low)
.endc
.end
