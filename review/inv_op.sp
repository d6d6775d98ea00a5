* input stage operating point with its bias: current and gm of M1 and M2
.include $ROOT/spice/lna_core.spice

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Iref 0 iref 50u
Vstep step 0 0
Xbias iref en en en gn g2 vdd 0 step lna_bias
Xcore g gn x g2 vdd1 vcas en en step shunt_n vdd 0 lna_core
Cg2 g2 0 2p

.control
set num_threads=1
op
let i_m1_ma = @n.xcore.xinv.xm1.nsg13_lv_nmos[ids] * 1e3
let gm_m1_ms = @n.xcore.xinv.xm1.nsg13_lv_nmos[gm] * 1e3
let gm_m2_ms = @n.xcore.xinv.xm2.nsg13_lv_pmos[gm] * 1e3
let v_x = v(x)
let v_gn = v(gn)
let v_vdd1 = v(vdd1)
print i_m1_ma gm_m1_ms gm_m2_ms v_x v_gn v_vdd1
.endc
.end
