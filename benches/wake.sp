* schwake wake-up: the sequencer in cosimulation, a -40 dBm tone at 4 GHz
.include $ROOT/spice/schwake.spice
.include $ROOT/spice/wake_seq_cosim.spice
.include $ROOT/benches/fixture.spice

* timeline: power-up and a long sleep for the keeper, then en 2 ns after a clock edge
.param t_clock = 23u
.param t_reset = 24u
.param t_en = {25u + 2n}
.param t_tone = {t_en - 20n}

Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Vsupplyd vddd 0 pwl(0 0 1u {vddd})

* clock and controls through 50 ohm with 200 ps edges
Vclock clock_source 0 pulse(0 {vddd} {t_clock} 200p 200p 12.3n 25n)
Rclock clock_source clk 50
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset + 200p} {vddd})
Rreset reset_source rst_n 50
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vddd})
Ren en_source en 50

Xseq clk rst_n en en_b en_s1 en_s2 ready vddd 0 wake_seq_cosim
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Xdut rfin rfout iref en_b en_s1 en_s2 vdd 0 schwake

* -40 dBm available at 4 GHz from 50 ohm
Vtone tone 0 dc 0 sin(0 6.3246m 4e9 {t_tone})
Rsource tone rfin 50
Rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(rfout) v(en) v(ready) v(en_b) v(en_s1) v(en_s2) v(xdut.gn) v(xdut.g2) v(xdut.xbias.vb) v(xdut.xstage1.g) v(xdut.x) v(xdut.xstage1.vdd1)
* to 400 ns after en, keeping only the last half microsecond
tran 10n 25.402u 24.9u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(rfout) v(en) v(ready)

* bias at release, and the held nodes just before the header closes
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran t_en when v(en)=$&half rise=1
meas tran t_s1 when v(en_s1)=$&half rise=1
meas tran t_s2 when v(en_s2)=$&half rise=1
let t_before = t_s1 - 1n
meas tran gn_s1 find v(xdut.gn) at=$&t_s1
meas tran vb_s1 find v(xdut.xbias.vb) at=$&t_s1
meas tran gn_s2 find v(xdut.gn) at=$&t_s2
meas tran g2_s2 find v(xdut.g2) at=$&t_s2
meas tran vb_s2 find v(xdut.xbias.vb) at=$&t_s2
meas tran g_held find v(xdut.xstage1.g) at=$&t_en
meas tran g_before find v(xdut.xstage1.g) at=$&t_before
meas tran x_held find v(xdut.x) at=$&t_en
meas tran x_before find v(xdut.x) at=$&t_before
meas tran vdd1_held find v(xdut.xstage1.vdd1) at=$&t_en
meas tran vdd1_before find v(xdut.xstage1.vdd1) at=$&t_before
let gn_bias_s1_mv = (gn_s1 - vb_s1) * 1e3
let gn_bias_s2_mv = (gn_s2 - vb_s2) * 1e3
let g2_bias_s2_mv = (g2_s2 - vb_s2) * 1e3
let g_drift_mv = (g_before - g_held) * 1e3
let x_drift_mv = (x_before - x_held) * 1e3
let vdd1_drift_mv = (vdd1_before - vdd1_held) * 1e3
print gn_bias_s1_mv gn_bias_s2_mv g2_bias_s2_mv g_drift_mv x_drift_mv vdd1_drift_mv
.endc
.end
