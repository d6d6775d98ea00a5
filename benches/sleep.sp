* schwake power-down current, with the sequencer on kit cells and its clock running
.include $ROOT/spice/schwake.spice
.include $ROOT/build/syn/wake_seq.spice
.include $ROOT/benches/fixture.spice

Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Vsupplyd vddd 0 pwl(0 0 1u {vddd})
Vreference refsupply 0 {vdd}

* reset released and clock started at 6.5 us, once the keeper holds; en stays low
Vclock clock_source 0 pulse(0 {vddd} 6.5u 200p 200p 12.3n 25n)
Rclock clock_source clk 50
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 6.5u 0 6.5002u {vddd})
Rreset reset_source rst_n 50
Ren en 0 50
Rgain gain_low 0 50

Xseq clk rst_n en gain_low en_b en_s1 en_s2 step ready vddd 0 wake_seq
Xref en_b iref_source refsupply reference
Viref iref_source iref 0
Xdut rfin rfout iref en_b en_s1 en_s2 vdd 0 schwake
Rsource rfin 0 50
Rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(Vsupply) i(Vsupplyd) i(Viref) v(xdut.x) v(xdut.g) v(xdut.g2) v(xdut.xstage1.vdd1) v(xdut.xstage1.xcore.xkeep_xr) v(xdut.xstage1.xcore.xkeep_br)
tran 2n 7.5u
meas tran i_vdd avg i(Vsupply) from=7u to=7.5u
meas tran i_vddd avg i(Vsupplyd) from=7u to=7.5u
meas tran i_ref avg i(Viref) from=7u to=7.5u
meas tran x_sleep find v(xdut.x) at=7.5u
meas tran g_sleep find v(xdut.g) at=7.5u
meas tran g2_sleep find v(xdut.g2) at=7.5u
* the keeper's replica nodes by their names in the extracted core (xkeep/xr becomes xkeep_xr)
meas tran xr_sleep find v(xdut.xstage1.xcore.xkeep_xr) at=7.5u
meas tran br_sleep find v(xdut.xstage1.xcore.xkeep_br) at=7.5u
meas tran vdd1_sleep find v(xdut.xstage1.vdd1) at=7.5u
* the keeper's output currents through its 20 kohm hold resistors, into g and x, and into g2
let i_hold_ua = ((xr_sleep - g_sleep) + (xr_sleep - x_sleep)) / 20e3 * 1e6
let i_hold_g2_ua = (br_sleep - g2_sleep) / 20e3 * 1e6
let i_vdd_ua = -i_vdd * 1e6
let i_vddd_ua = -i_vddd * 1e6
let i_iref_ua = i_ref * 1e6
let i_sleep_ua = i_vdd_ua + i_vddd_ua + i_iref_ua
print i_vdd_ua i_iref_ua i_vddd_ua i_sleep_ua i_hold_ua i_hold_g2_ua
.endc
.end
