* schwake model: the amplifier's bias and held nodes through a release, no tone
* power-up and a sleep long enough for the keeper, then en_b at t_wake and both stages at t_release
Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Ven_b en_b 0 pwl(0 0 {t_wake} 0 {t_wake + 200p} {vdd})
Ven_s en_s 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Vstep step 0 0
Xdut rfin rfout iref en_b en_s en_s step vdd 0 schwake
Rsource rfin 0 50
Rload rfout 0 50
