* bench fixtures: supply network and the gated bias reference

* bond wire from the bench supply, and the chip's own decap at the macro
* The decap's 1 ohm series resistance damps the bond-wire resonance near 200 MHz.
.subckt supply source vdd
Rbond source s1 0.3
Lbond s1 vdd 1n
Rchip vdd c1 1
Cchip c1 0 500p
.ends supply

* the chip's reference: a PMOS mirror from the bench current, on while en_b is high
* In sleep the switch pulls the mirror's gate to the supply, so the output is off but for leakage.
* Its 8 um by 1 um devices hold the current within 3% up to 0.6 V at the slow corners (0.5 V of
* compliance). The gate's filter capacitor sets the turn-on, 6 ns to within 5% with the default
* 10 um side.
* The bench current is 50 uA up to 27 C and rises by 20% to 85 C, as the datasheet asks of the
* chip's reference. The extra current buys back the gain that the slow hot corner loses to headroom,
* and it stays flat below 27 C, since a current proportional to absolute temperature would starve
* the slow cold corner. The current is scaled by a 1 V source, because the operating point's source
* stepping ramps only independent sources, and a fixed behavioural current left some mismatch
* samples at ss_cold without an operating point.
.subckt reference en_b iref supply filter=10u
Vunit unit 0 1
Bbench gate 0 i = 50u * v(unit) * (1 + 0.2 / 58 * max(temper - 27, 0))
XMA gate gate supply supply sg13_lv_pmos w=8u l=1u ng=2 m=1 as=1.2p ad=0.6p ps=9.2u pd=4.6u
XMB iref gate supply supply sg13_lv_pmos w=8u l=1u ng=2 m=1 as=1.2p ad=0.6p ps=9.2u pd=4.6u
XMS gate en_b supply supply sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCfilter gate supply cap_cmim w={filter} l={filter} m=1
.ends reference
