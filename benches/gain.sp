* schwake low-gain wake-up and both gain changes, with a -40 dBm tone at 4 GHz

* timeline: power-up and a long sleep for the keeper with gain_low high, the wake in low gain, then
* gain_low falls and rises again while awake; every edge lands 2 ns after a clock edge, the worst
* phase, so step follows at the second edge after it
.param t_clock = 23u
.param t_reset = 24u
.param t_en = {25u + 2n}
.param t_high = {t_en + 200n}
.param t_low = {t_high + 170n}

* the tone is on from 10 ns before the wake to the end
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vddd})
Vgate gate 0 pwl(0 0 {t_en - 10n} 0 {t_en - 9.9n} 1)
Vgain gain_source 0 pwl(0 {vddd} {t_high} {vddd} {t_high + 200p} 0 {t_low} 0 {t_low + 200p} {vddd})

.include $ROOT/benches/wake_circuit.spice
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rfout) v(en) v(ready) v(gain_low) v(step)
* to 170 ns after the last change, keeping only the last 600 ns
tran 10n 25.542u 24.95u
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(rfout) v(en) v(ready) v(gain_low) v(step)
.endc
.end
