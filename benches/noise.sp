* schwake noise figure, 3.1 to 4.8 GHz, in the gain mode that low selects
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
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake

* both resistors are silent: the script adds the 290 K source noise itself, because an
* instance temperature does not set a resistor's noise temperature in ngspice
Vsource src 0 dc 0 ac 1
Rsource src rfin 50 noisy=0
Rload rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) Vsource lin 35 3.1g 4.8g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
