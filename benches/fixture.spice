* bench fixtures: supply network and the gated bias reference

* bond wire from the bench supply, and the chip's own decap at the macro
* The decap's 1 ohm series resistance damps the bond-wire resonance near 200 MHz.
.subckt supply source vdd
Rbond source s1 0.3
Lbond s1 vdd 1n
Rchip vdd c1 1
Cchip c1 0 500p
.ends supply

* the chip's reference: 50 uA into iref while en_b is high, with a 2 ns edge
.subckt reference en_b iref supply
Redge en_b e 2k
Cedge e 0 1p
Bref supply iref I = 50u * min(max((v(e) - 0.3*{vdd}) / (0.4*{vdd}), 0), 1)
.ends reference
