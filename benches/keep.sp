* schwake keeper start-up: cold power-up with the enable low
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Ven_b en_b 0 0
Ven_s1 en_s1 0 0
Ven_s2 en_s2 0 0
Vstep step 0 0
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake
Rsource rfin 0 50
Rload rfout 0 50

.control
set num_threads=1
save v(xdut.g) v(xdut.x) v(xdut.g2) v(xdut.xstage1.xcore.xkeep_br) v(vdd)
tran 5n 20u uic
let hold = v(xdut.g) / v(vdd)
meas tran hold_frac find hold at=20u
meas tran hold_x find v(xdut.x) at=20u
meas tran g_final find v(xdut.g) at=20u
meas tran g2_final find v(xdut.g2) at=20u
meas tran br_final find v(xdut.xstage1.xcore.xkeep_br) at=20u

* start-up: the last time each held node was 20 mV away from its final level
let g_low = g_final - 0.02
let g2_low = g2_final - 0.02
meas tran t_start when v(xdut.g)=$&g_low cross=last
meas tran t_start_g2 when v(xdut.g2)=$&g2_low cross=last
let start_up_us = t_start * 1e6
let start_up_g2_us = t_start_g2 * 1e6
let g2_replica_mv = (g2_final - br_final) * 1000
print start_up_us start_up_g2_us g2_replica_mv
.endc
.end
