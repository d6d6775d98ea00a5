* schwake wake-up with the chip's reference at its start-up limit, en 1 ns before a clock edge

* The stages are released 26 ns after en_b at this phase, the least time the bias ever gets. The
* reference's filter is sized so that iref comes within 5% of its final current about 32 ns after
* en_b, a little past the 30 ns that the datasheet allows the chip's reference.
.param t_clock = 23u
.param t_reset = 24u
.param t_en = {25u + 24n}

Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vddd})
Vgate gate 0 pwl(0 0 {t_en - 10n} 0 {t_en - 9.9n} 1)

.include $ROOT/benches/wake_circuit.spice
Vreference refsupply 0 {vdd}
Xref en_b iref_source refsupply reference filter=28u
Viref iref_source iref 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(rfout) v(en) v(ready) v(en_b) i(Viref)
tran 10n 25.274u 24.9u
set wr_singlescale
set wr_vecnames
wrdata wake_reference.dat v(rfout) v(en) v(ready)

* the reference's start-up: en_b's edge to iref within 5% of its current at the end
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran t_request when v(en_b)=$&half rise=1
meas tran i_final avg i(Viref) from=25.2u to=25.274u
let i_near = 0.95 * i_final
meas tran t_near when i(Viref)=$&i_near rise=last
let reference_start_ns = (t_near - t_request) * 1e9
let iref_final_ua = i_final * 1e6
print reference_start_ns iref_final_ua
.endc
.end
