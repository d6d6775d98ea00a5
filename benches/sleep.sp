* schwake power-down current in the gain mode that low selects, with the sequencer on kit cells and its clock running
.include $ROOT/spice/schwake.spice
.include $ROOT/build/syn/wake_seq.spice
.include $ROOT/benches/fixture.spice

Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Vsupplyd vddd 0 pwl(0 0 1u {vddd})
Vreference refsupply 0 {vdd}

* reset released and clock started at 6.5 us, once the keeper holds. In high gain en stays low. In
* low gain gain_low is high and a 150 ns wake at 6.6 us leaves step high, as a low-gain active period
* does, and the current is taken 1 us later, once the keeper has taken the nodes back.
.param low = 0
.csparam t_stop = {7.5u + low * 1u}
.csparam t_from = {7u + low * 1u}
Vclock clock_source 0 pulse(0 {vddd} 6.5u 200p 200p 12.3n 25n)
Rclock clock_source clk 50
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 6.5u 0 6.5002u {vddd})
Rreset reset_source rst_n 50
Ven en_source 0 pwl(0 0 6.6u 0 6.6002u {low * vddd} 6.75u {low * vddd} 6.7502u 0)
Ren en_source en 50
Vgain gain_source 0 {low * vddd}
Rgain gain_source gain_low 50

Xseq clk rst_n en gain_low en_b en_s1 en_s2 step ready vddd 0 wake_seq
Xref en_b iref_source refsupply reference
Viref iref_source iref 0
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake
Rsource rfin 0 50
Rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(Vsupply) i(Vsupplyd) i(Viref) v(step) v(xdut.x) v(xdut.g) v(xdut.g2) v(xdut.xstage1.vdd1) v(xdut.xstage1.xcore.xkeep_xr) v(xdut.xstage1.xcore.xkeep_br)
tran 2n $&t_stop
meas tran i_vdd avg i(Vsupply) from=$&t_from to=$&t_stop
meas tran i_vddd avg i(Vsupplyd) from=$&t_from to=$&t_stop
meas tran i_ref avg i(Viref) from=$&t_from to=$&t_stop
meas tran x_sleep find v(xdut.x) at=$&t_stop
meas tran g_sleep find v(xdut.g) at=$&t_stop
meas tran g2_sleep find v(xdut.g2) at=$&t_stop
* the keeper's replica nodes by their names in the extracted core (xkeep/xr becomes xkeep_xr)
meas tran xr_sleep find v(xdut.xstage1.xcore.xkeep_xr) at=$&t_stop
meas tran br_sleep find v(xdut.xstage1.xcore.xkeep_br) at=$&t_stop
meas tran vdd1_sleep find v(xdut.xstage1.vdd1) at=$&t_stop
meas tran step_sleep find v(step) at=$&t_stop
* the keeper's output currents through its 20 kohm hold resistors, into g and x, and into g2
let i_hold_ua = ((xr_sleep - g_sleep) + (xr_sleep - x_sleep)) / 20e3 * 1e6
let i_hold_g2_ua = (br_sleep - g2_sleep) / 20e3 * 1e6
let i_vdd_ua = -i_vdd * 1e6
let i_vddd_ua = -i_vddd * 1e6
let i_iref_ua = i_ref * 1e6
let i_sleep_ua = i_vdd_ua + i_vddd_ua + i_iref_ua
print i_vdd_ua i_iref_ua i_vddd_ua i_sleep_ua i_hold_ua i_hold_g2_ua step_sleep
.endc
.end
