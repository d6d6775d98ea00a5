* lna_bias alone: release of gn and g2 into M1's and M3's gates behind their coupling capacitors
.include $ROOT/benches/fixture.spice

.param t_en = 100n
.param t_release = {t_en + 48n}
.param low = 0


Vsupply source 0 {vdd}
Xsupply source vdd supply
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference

* enables as the sequencer drives them: en_b at once, both stages at the second clock edge at the
* worst phase, 200 ps edges through 1 kohm
Ven_b en_b_source 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vdd})
Ren_b en_b_source en_b 1k
Ven_s en_s_source 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
Ren_s1 en_s_source en_s1 1k
Ren_s2 en_s_source en_s2 1k

* step as the sequencer holds it through the wake: high gain unless low = 1
Vstep step_source 0 {low * vdd}
Rstep step_source step 1k

Xdut iref en_b en_s1 en_s2 gn g2 vdd 0 step lna_bias

* gn behind Cgn into M1's gate, g2 behind Cc2 into M3's gate; the far plates and the drains sit
* near their active levels
Vx x 0 {0.4 * vdd}
Vm3 m3 0 {0.5 * vdd}
XCgn x gn cap_cmim w=44.7u l=44.7u m=1
XCpgn gn 0 cparasitic c=20f
XM1 x gn 0 0 sg13_lv_nmos w=120u l=0.13u ng=120 m=1 as=18.3p ad=18p ps=158.6u pd=156u
XCc2 x g2 cap_cmim w=36.5u l=36.5u m=1
XM3 m3 g2 0 0 sg13_lv_nmos w=100u l=0.13u ng=100 m=1 as=15.3p ad=15p ps=132.6u pd=130u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(gn) v(g2) v(en_s1) v(xdut.vb)
tran 0.1n 298n

* settled levels over the last 10 ns; settling is the last time each gate is 5 mV off them.
* g2 starts cold here, since the keeper that holds it in sleep is not in this bench.
let t_last = time[length(time) - 1]
let t_tail = t_last - 10n
meas tran gn_final avg v(gn) from=$&t_tail to=$&t_last
meas tran g2_final avg v(g2) from=$&t_tail to=$&t_last
meas tran vb_final avg v(xdut.vb) from=$&t_tail to=$&t_last
let half = 0.5 * v(en_s1)[length(v(en_s1)) - 1]
meas tran t_rel when v(en_s1)=$&half rise=1
let gn_off = abs(v(gn) - gn_final)
let g2_off = abs(v(g2) - g2_final)
meas tran t_gn when gn_off=5m cross=last
meas tran t_g2 when g2_off=5m cross=last
let gn_settle_ns = (t_gn - t_rel) * 1e9
let g2_settle_ns = (t_g2 - t_rel) * 1e9
print gn_final g2_final vb_final gn_settle_ns g2_settle_ns
.endc
.end
