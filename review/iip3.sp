* schwake two-tone intercept: -30 dBm tones at 3.9 and 4.1 GHz, whole amplifier on transistors
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* each tone's EMF for -30 dBm available from 50 ohm
.param tone_emf = 20m

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 vdd 0 schwake

Btone tone 0 v = {tone_emf} * (sin(2 * pi * 3.9e9 * time) + sin(2 * pi * 4.1e9 * time))
Rsource tone rfin 50
Rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
tran 1p 25n 0 1p
linearize v(rfout)
wrdata iip3.dat v(rfout)
.endc
.end
