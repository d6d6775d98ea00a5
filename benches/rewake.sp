* schwake wake-up after an active period and a one-cycle sleep, and after a 16 us sleep, with a -40 dBm tone at 4 GHz

* timeline: power-up and a long sleep for the keeper, a first wake without the tone, a one-cycle
* sleep, the second wake, a 16 us sleep (past the keeper's settling at every corner), then the third
* wake; every en edge lands 2 ns after a clock edge
.param t_clock = 23u
.param t_reset = 24u
.param t_en1 = {25u + 2n}
.param t_off1 = {t_en1 + 250n}
.param t_en2 = {t_off1 + 25n}
.param t_off2 = {t_en2 + 250n}
.param t_en3 = {t_off2 + 16u}

* the tone is on from 10 ns before the second and third wakes until en falls
Ven en_source 0 pwl(0 0 {t_en1} 0 {t_en1 + 200p} {vddd} {t_off1} {vddd} {t_off1 + 200p} 0 {t_en2} 0 {t_en2 + 200p} {vddd} {t_off2} {vddd} {t_off2 + 200p} 0 {t_en3} 0 {t_en3 + 200p} {vddd})
Vgate gate 0 pwl(0 0 {t_en2 - 10n} 0 {t_en2 - 9.9n} 1 {t_off2} 1 {t_off2 + 0.1n} 0 {t_en3 - 10n} 0 {t_en3 - 9.9n} 1)
Vgain gain_source 0 0

.include $ROOT/benches/wake_circuit.spice
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(rfout) v(en) v(ready) v(en_s2) v(xdut.g2) v(xdut.g) v(xdut.x)
* to 250 ns after the third edge, keeping the record from before the first
tran 10n 41.777u 24.9u
set wr_singlescale
set wr_vecnames
wrdata rewake.dat v(rfout) v(en) v(ready)

* held nodes 1 ns before the second and third releases (en_s2), against their active level just
* before en falls or at the end
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran t_release_cycle when v(en_s2)=$&half rise=2
meas tran t_release_long when v(en_s2)=$&half rise=3
meas tran t_active_cycle when v(en)=$&half fall=2
let t_before_cycle = t_release_cycle - 1n
let t_before_long = t_release_long - 1n
let t_from_cycle = t_active_cycle - 20n
let t_last = time[length(time) - 1]
let t_from_long = t_last - 20n
meas tran g_before_cycle find v(xdut.g) at=$&t_before_cycle
meas tran g_before_long find v(xdut.g) at=$&t_before_long
meas tran g_active_cycle avg v(xdut.g) from=$&t_from_cycle to=$&t_active_cycle
meas tran g_active_long avg v(xdut.g) from=$&t_from_long to=$&t_last
meas tran x_before_cycle find v(xdut.x) at=$&t_before_cycle
meas tran x_before_long find v(xdut.x) at=$&t_before_long
meas tran x_active_cycle avg v(xdut.x) from=$&t_from_cycle to=$&t_active_cycle
meas tran x_active_long avg v(xdut.x) from=$&t_from_long to=$&t_last
meas tran g2_before_cycle find v(xdut.g2) at=$&t_before_cycle
meas tran g2_before_long find v(xdut.g2) at=$&t_before_long
meas tran g2_active_cycle avg v(xdut.g2) from=$&t_from_cycle to=$&t_active_cycle
meas tran g2_active_long avg v(xdut.g2) from=$&t_from_long to=$&t_last
let g_held_cycle_mv = (g_before_cycle - g_active_cycle) * 1e3
let g_held_long_mv = (g_before_long - g_active_long) * 1e3
let x_held_cycle_mv = (x_before_cycle - x_active_cycle) * 1e3
let x_held_long_mv = (x_before_long - x_active_long) * 1e3
let g2_held_cycle_mv = (g2_before_cycle - g2_active_cycle) * 1e3
let g2_held_long_mv = (g2_before_long - g2_active_long) * 1e3

* the wake further off its active level gives each figure
let g_held_mv = abs(g_held_cycle_mv) >= abs(g_held_long_mv) ? g_held_cycle_mv : g_held_long_mv
let x_held_mv = abs(x_held_cycle_mv) >= abs(x_held_long_mv) ? x_held_cycle_mv : x_held_long_mv
let g2_held_mv = abs(g2_held_cycle_mv) >= abs(g2_held_long_mv) ? g2_held_cycle_mv : g2_held_long_mv
print g_held_cycle_mv g_held_long_mv x_held_cycle_mv x_held_long_mv g2_held_cycle_mv g2_held_long_mv
print g_held_mv x_held_mv g2_held_mv
.endc
.end
