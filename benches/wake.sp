* schwake wake-up after power-up and after a 500 ns sleep, with a -40 dBm tone at 4 GHz

* timeline: power-up and a long sleep for the keeper, the first wake, an active period, a sleep
* entry and a 500 ns sleep, then the second wake; every en edge lands 2 ns after a clock edge
.param t_clock = 23u
.param t_reset = 24u
.param t_en1 = {25u + 2n}
.param t_off = {t_en1 + 250n}
.param t_en2 = {t_off + 500n}

* the tone is on from 10 ns before each wake until en falls
Ven en_source 0 pwl(0 0 {t_en1} 0 {t_en1 + 200p} {vddd} {t_off} {vddd} {t_off + 200p} 0 {t_en2} 0 {t_en2 + 200p} {vddd})
Vgate gate 0 pwl(0 0 {t_en1 - 10n} 0 {t_en1 - 9.9n} 1 {t_off} 1 {t_off + 0.1n} 0 {t_en2 - 10n} 0 {t_en2 - 9.9n} 1)
Vgain gain_source 0 0

.include $ROOT/benches/wake_circuit.spice
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(rfout) v(en) v(ready) v(en_s2) v(xdut.gn) v(xdut.g2) v(xdut.xbias.vb) v(xdut.g) v(xdut.x)
* to 250 ns after the second edge, keeping only the last 1.1 us
tran 10n 26.002u 24.9u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(rfout) v(en) v(ready)

* held nodes 1 ns before each release (en_s2), against their active level just before en falls or
* at the end
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran t_release_first when v(en_s2)=$&half rise=1
meas tran t_release_second when v(en_s2)=$&half rise=2
meas tran t_active_first when v(en)=$&half fall=1
let t_before_first = t_release_first - 1n
let t_before_second = t_release_second - 1n
let t_from_first = t_active_first - 20n
let t_last = time[length(time) - 1]
let t_from_second = t_last - 20n
meas tran g_before_first find v(xdut.g) at=$&t_before_first
meas tran g_before_second find v(xdut.g) at=$&t_before_second
meas tran g_active_first avg v(xdut.g) from=$&t_from_first to=$&t_active_first
meas tran g_active_second avg v(xdut.g) from=$&t_from_second to=$&t_last
meas tran x_before_first find v(xdut.x) at=$&t_before_first
meas tran x_before_second find v(xdut.x) at=$&t_before_second
meas tran x_active_first avg v(xdut.x) from=$&t_from_first to=$&t_active_first
meas tran x_active_second avg v(xdut.x) from=$&t_from_second to=$&t_last
meas tran g2_before_first find v(xdut.g2) at=$&t_before_first
meas tran g2_before_second find v(xdut.g2) at=$&t_before_second
meas tran g2_active_first avg v(xdut.g2) from=$&t_from_first to=$&t_active_first
meas tran g2_active_second avg v(xdut.g2) from=$&t_from_second to=$&t_last
let g_held_first_mv = (g_before_first - g_active_first) * 1e3
let g_held_second_mv = (g_before_second - g_active_second) * 1e3
let x_held_first_mv = (x_before_first - x_active_first) * 1e3
let x_held_second_mv = (x_before_second - x_active_second) * 1e3
let g2_held_first_mv = (g2_before_first - g2_active_first) * 1e3
let g2_held_second_mv = (g2_before_second - g2_active_second) * 1e3

* the wake further off its active level gives each figure
let g_held_mv = abs(g_held_first_mv) >= abs(g_held_second_mv) ? g_held_first_mv : g_held_second_mv
let x_held_mv = abs(x_held_first_mv) >= abs(x_held_second_mv) ? x_held_first_mv : x_held_second_mv
let g2_held_mv = abs(g2_held_first_mv) >= abs(g2_held_second_mv) ? g2_held_first_mv : g2_held_second_mv
print g_held_first_mv g_held_second_mv x_held_first_mv x_held_second_mv g2_held_first_mv g2_held_second_mv
print g_held_mv x_held_mv g2_held_mv
.endc
.end
