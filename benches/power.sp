* schwake active supply power, in the gain mode that low selects and against high gain
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

* step as the sequencer drives it, high in low gain
.param low = 0
.csparam step_mode = {low * vddd}
Vstep step 0 0

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref_source refsupply reference
Viref iref_source iref 0
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake
Rsource rfin 0 50
Rload rfout 0 50

* taken from transients, not operating points, so a failed .op can't hide
.control
set num_threads=1
save i(Vsupply) i(Viref) v(source) v(iref)

* high gain first, for the low gain's comparison
tran 0.5n 300n
meas tran i_supply avg i(Vsupply) from=200n to=300n
meas tran i_reference avg i(Viref) from=200n to=300n
meas tran v_supply avg v(source) from=200n to=300n
let p_high_mw = (i_reference - i_supply) * v_supply * 1e3

* the bench's mode
alter vstep dc = $&step_mode
tran 0.5n 300n
meas tran i_supply avg i(Vsupply) from=200n to=300n
meas tran i_reference avg i(Viref) from=200n to=300n
meas tran v_supply avg v(source) from=200n to=300n
* the iref pin's level, which the chip's reference must drive
meas tran v_iref avg v(iref) from=200n to=300n
* the current into iref counts at the supply voltage, as the chip's reference draws it from vdd
let p_active_mw = (i_reference - i_supply) * v_supply * 1e3
let p_over_high = p_active_mw / tran1.p_high_mw
print p_active_mw p_over_high
.endc
.end
