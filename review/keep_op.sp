* keeper replica alone: trip point and supply current
Vsupply vdd 0 {vdd}
Xkeep vm_g vm_x vdd 0 lna_keep

.control
set num_threads=1
op
let i_keep_ua = -i(Vsupply) * 1e6
let v_trip = v(vm_g)
print i_keep_ua v_trip
.endc
.end
