* schwake compression in low gain: one tone at 4 GHz at -40, -20 and -15 dBm, each into an amplifier of its own
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* the amplifier in low gain on a supply and reference of its own, driven by one tone from 50 ohm
.subckt tone_amplifier out en_b en_s1 en_s2 step refsupply emf=1m
Vsupply source 0 {vdd}
Xsupply source vdd supply
Xref en_b iref refsupply reference
Xdut in out iref en_b en_s1 en_s2 step vdd 0 schwake
Btone tone 0 v = {emf} * sin(2 * pi * 4e9 * time)
Rsource tone in 50
Rload out 0 50
.ends tone_amplifier

* enables, and step as the sequencer drives it in low gain
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vstep step 0 {vddd}
Vreference refsupply 0 {vdd}

* each tone's EMF for its available power from 50 ohm
Xamp40 out40 en_b en_s1 en_s2 step refsupply tone_amplifier emf=6.3246m
Xamp20 out20 en_b en_s1 en_s2 step refsupply tone_amplifier emf=63.246m
Xamp15 out15 en_b en_s1 en_s2 step refsupply tone_amplifier emf=112.47m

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
