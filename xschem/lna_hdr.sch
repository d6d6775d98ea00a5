v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header H1 for the input stage, its vdd1 drain, and the cascode gate driver} 0 -700 0 0 0.4 0.4 {}
T {1000 um: about 2 ohm at tt, so the vdd1 drop stays near 15 mV at 6 mA. Weak pull-down MNH:
H1's gate (about 2 pF) slews over a few ns, which keeps the inrush into vdd1 to a few mA.
The last stage holds vcas at vdd with a low source resistance; the decap sits outside} 0 -150 0 0 0.25 0.25 {}
T {vdd1 drain in sleep: H1's off current (1.8 uA at ff_hot) would otherwise flow through M2 into x
and the keeper would have to sink it. MDS (gate hg) is off while awake; MDD, a minimum NMOS with
its gate on vdd1, takes the current and parks vdd1 near 0.4 V} 0 150 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=en_s1}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=en_s2}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd1}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vcas}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=H1 l=0.13u w=1000u ng=500 m=1 model=sg13_lv_pmos spiceprefix=X
ad=150p pd=1150u as=150.6p ps=1155u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 30 0 1 {name=l5 lab=hg}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=en_s1}
C {lab_pin.sym} 180 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=hg}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=en_s1}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 30 0 1 {name=l13 lab=cn}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=en_s2}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.15p pd=1.6u as=0.15p ps=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=cn}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=en_s2}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPC2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
ad=1.2p pd=9.2u as=1.8p ps=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=vcas}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=cn}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNC2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.6p ps=5.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -30 0 1 {name=l25 lab=vcas}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=cn}
C {lab_pin.sym} 980 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.09p pd=1.2u as=0.09p ps=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 220 0 1 {name=l29 lab=vdd1}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=hg}
C {lab_pin.sym} 20 280 0 1 {name=l31 lab=dr}
C {lab_pin.sym} 20 250 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 250 0 0 {name=MDD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 220 0 1 {name=l33 lab=dr}
C {lab_pin.sym} 140 250 0 0 {name=l34 lab=vdd1}
C {lab_pin.sym} 180 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 180 250 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 250 0 0 {name=Cwvdd1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=vdd1}
C {lab_pin.sym} 320 280 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 250 0 0 {name=Cwhg model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l39 lab=hg}
C {lab_pin.sym} 480 280 0 0 {name=l40 lab=vss}
