* lna_core alone: gain from g to x at 4.8 GHz, from 50 ohm through the input match, into stage 2
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/lna_bias.spice
.include $ROOT/build/xschem/lna_cas.spice

* supply, enables and the bench reference
Vsupply source 0 {vdd}
Xsupply source vdd supply
XCvdd vdd 0 cap_cmim w=100u l=100u m=1
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
.param low=0
Vstep step 0 {low * vddd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xbias iref en_b en_s1 en_s2 gn g2 vdd 0 step lna_bias

* source, match, Lg and Cgn, the core and its vcas decap
Vin in 0 dc 0 ac 1
Rsource in rfin 50
Xmatch rfin g 0 lna_match
Xstage1 g x gn g2 vcas en_s1 en_s2 step shunt_n vdd 0 lna_stage1

* stage 2 as the load on x, into 50 ohm
Xstage2 x g2 vcas shunt_n rfout vdd 0 lna_stage2
Rload rfout 0 50

.control
set num_threads=1
ac lin 1 4.8g 4.8g
let gain_db = db(v(x) / v(g))
print gain_db
op
let x_active = v(x)
print x_active
.endc
.end
