* schwake wake-up: the sequencer in cosimulation, a -40 dBm tone at 4 GHz, two wakes
.include $ROOT/spice/schwake.spice
.include $ROOT/spice/wake_seq_cosim.spice
.include $ROOT/benches/fixture.spice

* timeline: power-up and a long sleep for the keeper, the first wake, an active period, a sleep
* entry and a short sleep, then the second wake; every en edge lands 2 ns after a clock edge
.param t_clock = 23u
.param t_reset = 24u
.param t_en1 = {25u + 2n}
.param t_off = {t_en1 + 250n}
.param t_en2 = {t_off + 500n}
.param t_end = {t_en2 + 250n}

Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Vsupplyd vddd 0 pwl(0 0 1u {vddd})

* clock and controls through 50 ohm with 200 ps edges
Vclock clock_source 0 pulse(0 {vddd} {t_clock} 200p 200p 12.3n 25n)
Rclock clock_source clk 50
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset + 200p} {vddd})
Rreset reset_source rst_n 50
Ven en_source 0 pwl(0 0 {t_en1} 0 {t_en1 + 200p} {vddd} {t_off} {vddd} {t_off + 200p} 0 {t_en2} 0 {t_en2 + 200p} {vddd})
Ren en_source en 50

Xseq clk rst_n en en_b en_s1 en_s2 ready vddd 0 wake_seq_cosim
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 vdd 0 schwake

* -40 dBm available at 4 GHz from 50 ohm, on from 10 ns before each wake until en falls
Vgate gate 0 pwl(0 0 {t_en1 - 10n} 0 {t_en1 - 9.9n} 1 {t_off} 1 {t_off + 0.1n} 0 {t_en2 - 10n} 0 {t_en2 - 9.9n} 1)
Btone tone 0 v = 6.3246m * v(gate) * sin(2 * pi * 4e9 * (time - {t_en1 - 10n}))
Rsource tone rfin 50
Rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(rfout) v(en) v(ready) v(en_s1) v(xdut.gn) v(xdut.g2) v(xdut.xbias.vb) v(xdut.g) v(xdut.x)
* to 250 ns after the second edge (t_end), keeping only the last 1.1 us
tran 10n 26.002u 24.9u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(rfout) v(en) v(ready)

* held nodes 1 ns before each release, against their active level just before en falls or the end
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran t_s1_first when v(en_s1)=$&half rise=1
meas tran t_s1_second when v(en_s1)=$&half rise=2
meas tran t_active_first when v(en)=$&half fall=1
let t_before_first = t_s1_first - 1n
let t_before_second = t_s1_second - 1n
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
