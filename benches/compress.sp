* schwake compression in low gain: one tone at 4 GHz at -40, -20 and -15 dBm, each into an amplifier of its own
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* each tone's EMF for its available power from 50 ohm
.param emf40 = 6.3246m
.param emf20 = 63.246m
.param emf15 = 112.47m

* step as the sequencer drives it in low gain; each amplifier has a supply and reference of its own
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vstep step 0 {vddd}
Vreference refsupply 0 {vdd}

* the reference tone
Vsupply40 source40 0 {vdd}
Xsupply40 source40 vdd40 supply
Xref40 en_b iref40 refsupply reference
Xdut40 in40 out40 iref40 en_b en_s1 en_s2 step vdd40 0 schwake
Btone40 tone40 0 v = {emf40} * sin(2 * pi * 4e9 * time)
Rsource40 tone40 in40 50
Rload40 out40 0 50

* -20 dBm
Vsupply20 source20 0 {vdd}
Xsupply20 source20 vdd20 supply
Xref20 en_b iref20 refsupply reference
Xdut20 in20 out20 iref20 en_b en_s1 en_s2 step vdd20 0 schwake
Btone20 tone20 0 v = {emf20} * sin(2 * pi * 4e9 * time)
Rsource20 tone20 in20 50
Rload20 out20 0 50

* -15 dBm
Vsupply15 source15 0 {vdd}
Xsupply15 source15 vdd15 supply
Xref15 en_b iref15 refsupply reference
Xdut15 in15 out15 iref15 en_b en_s1 en_s2 step vdd15 0 schwake
Btone15 tone15 0 v = {emf15} * sin(2 * pi * 4e9 * time)
Rsource15 tone15 in15 50
Rload15 out15 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out40) v(out20) v(out15)
tran 1p 11n 0 1p
linearize v(out40) v(out20) v(out15)
wrdata compress.dat v(out40) v(out20) v(out15)
.endc
.end
