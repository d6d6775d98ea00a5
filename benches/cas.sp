* lna_cas alone: gain from stage 1's output at x to rfout at 4.8 GHz
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/lna_bias.spice

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Vstep step 0 0
Xbias iref en_b en_s1 en_s2 gn g2 vdd 0 step lna_bias
XCvdd vdd 0 cap_cmim w=100u l=100u m=1

* Stage 1 as seen from x: 55.8 - j30.8 ohm at 4.8 GHz and tt, which is 72.8 ohm in parallel with
* 251 fF (review bench zx, stage 1 alone with its input port terminated). The source's EMF is
* stage 1's open-circuit voltage, so the gain below moves with the amplifier's S21.
Vin emf 0 dc 0 ac 1
XRx emf x 0 rppd w=10u l=2.54u b=0 m=1
XCx emf x cap_cmim w=12.9u l=12.9u m=1

* vcas from lna_hdr's driver, awake (its input cn low), with stage 1's vcas decap
XMPC2 vcas 0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u
XMNC2 vcas 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.6p ad=0.3p ps=5.2u pd=2.6u
XCvcas vcas 0 cap_cmim w=36.5u l=36.5u m=1

* shunt_n high is the high gain: MO is off, and Ro and MO load o with their capacitance alone.
* Run with --at shunt=0 for the low gain.
.param shunt = {vdd}
Vshunt shunt_n 0 {shunt}

* Cc2, lna_cas, Lload to vdd and Cout into the 50 ohm load
Xstage2 x g2 vcas shunt_n rfout vdd 0 lna_stage2
Rload rfout 0 50

.control
set num_threads=1
ac lin 1 4.8g 4.8g
let gain_db = db(v(rfout))
print gain_db
.endc
.end
