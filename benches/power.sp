* schwake active supply power
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref_source refsupply reference
Viref iref_source iref 0
Xdut rfin rfout iref en_b en_s1 en_s2 vdd 0 schwake
Rsource rfin 0 50
Rload rfout 0 50

* taken from a transient, not an operating point, so a failed .op can't hide
.control
set num_threads=1
save i(Vsupply) i(Viref) v(source) v(iref)
tran 0.5n 300n
meas tran i_supply avg i(Vsupply) from=200n to=300n
meas tran i_reference avg i(Viref) from=200n to=300n
meas tran v_supply avg v(source) from=200n to=300n
* the iref pin's level, which the chip's reference must drive
meas tran v_iref avg v(iref) from=200n to=300n
* the current into iref counts at the supply voltage, as the chip's reference draws it from vdd
let p_active_mw = (i_reference - i_supply) * v_supply * 1e3
print p_active_mw
.endc
.end
