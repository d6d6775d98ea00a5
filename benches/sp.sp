* schwake S-parameters, 10 MHz to 20 GHz, in the gain mode that low selects
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* step as the sequencer drives it, high in low gain
.param low = 0
.csparam step_high = {vddd}
.csparam step_mode = {low * vddd}
Vstep step 0 {low * vddd}

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* the gain step at 4 GHz, both modes in this run
alter vstep dc = 0
sp lin 1 4g 4g
let s21_high = db(S_2_1)
alter vstep dc = $&step_high
sp lin 1 4g 4g
let s21_low = db(S_2_1)
let step_db = sp1.s21_high - s21_low
print step_db

* the sweep in the bench's mode
alter vstep dc = $&step_mode
sp dec 100 2meg 20g
let Rbase = 50
wrs2p sp.s2p
let s21 = db(S_2_1)
meas sp s21_at_4g find s21 at=4e9
.endc
.end
