* keeper replicas alone: held levels and supply current
* lna_keep is drawn inside lna_core, so its schematic comes in here by name
.include $ROOT/build/xschem/lna_keep.spice

Vsupply vdd 0 {vdd}
Xkeep held_g held_x held_g2 vdd 0 lna_keep

.control
set num_threads=1
op
let i_keep_ua = -i(Vsupply) * 1e6
let v_x_replica = v(held_x)
let v_vb_replica = v(held_g2)
print i_keep_ua v_x_replica v_vb_replica
.endc
.end
