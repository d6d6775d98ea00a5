* three fingers of one PMOS (the middle one drawn the other way round), a lone NMOS and a capacitor
.subckt pair d g s vdd vss
X0 d g s vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 s g d vdd sg13_lv_pmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 d g s vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 d g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u
+ l=0.13u pre_layout=0
X4 d g s vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
C0 d vss 12f
.ends pair
