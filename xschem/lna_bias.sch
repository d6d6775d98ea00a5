v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias for M1 (gn) and M3 (g2), with sleep clamps} -820 -520 0 0 0.4 0.4 {}
T {pull-up holds the PMOS mirror off in sleep,
1 um is plenty for a static gate} -420 -440 0 0 0.25 0.25 {}
T {L = 0.5 um keeps the pgate load small, so
MB2's 50 uA slews it in about 4 ns at wake-up.
MP2 has only 0.3 V across it at ss_cold,
where the ratio drops to about 9.4} -60 -480 0 0 0.25 0.25 {}
T {MP2 = 10 x MP1, so 0.5 mA charges gn and g2
within a cycle of the wake-up} 300 -400 0 0 0.25 0.25 {}
T {iref clamp keeps MB2 off in sleep whatever
the source leaks, and 1 um sinks the 50 uA
while the source turns off} -420 60 0 0 0.25 0.25 {}
T {MB1:MB2 1:1, L = 1 um for matching
and output resistance} -60 60 0 0 0.25 0.25 {}
T {10 unit fingers (1 um / 0.13 um) at 50 uA each,
the density of M1 (120 fingers) and M3 (80 fingers)} 500 60 0 0 0.25 0.25 {}
T {Vb clamp, 2 um because it sinks MP2's
0.5 mA until the pull-up turns MP2 off} 860 60 0 0 0.25 0.25 {}
T {gn clamp, about 100 ohm at ss_cold:
gn stays under 0.1 V against Rb1} 1160 60 0 0 0.25 0.25 {}
T {1.5 kohm each, not 3. The gn clamp draws most of
MB0's current through Rb1, and after its release Vb,
gn and g2 must recover within one 25 ns cycle.
With 3 kohm gn is still 20 to 30 mV low 25 ns
after the release, and g2 about 10 mV low.} 1140 -500 0 0 0.25 0.25 {}
T {clamp gate inverters, small because
they drive only the clamp gates} -60 200 0 0 0.25 0.25 {}
T {estimated wire loads, 20 fF on vb
for its six taps} 780 200 0 0 0.25 0.25 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -800 -260 0 0 {name=p2 lab=en_b}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=en_s1}
C {opin.sym} -800 -180 0 0 {name=p4 lab=gn}
C {opin.sym} -800 -140 0 0 {name=p5 lab=g2}
C {iopin.sym} -800 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -270 0 1 {name=l1 lab=pgate}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} -280 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
ad=1.2p pd=9.2u as=1.8p ps=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
ad=12p pd=92u as=12.6p ps=96.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MCR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -30 0 1 {name=l13 lab=iref}
C {lab_pin.sym} -320 0 0 0 {name=l14 lab=sleep}
C {lab_pin.sym} -280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB0 l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.5p pd=13u as=1.8p ps=15.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=vb}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MCV l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.6p ps=5.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=sleep}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=Rb1 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l33 lab=vb}
C {lab_pin.sym} 1200 -270 0 1 {name=l34 lab=gn}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=Rb2 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 1400 -270 0 1 {name=l36 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCG l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.2p pd=9.2u as=1.8p ps=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=gn}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 1 {name=l41 lab=sleep}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 1 {name=l45 lab=sleep}
C {lab_pin.sym} -20 420 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 20 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 330 0 1 {name=l49 lab=hold}
C {lab_pin.sym} 380 300 0 0 {name=l50 lab=en_s1}
C {lab_pin.sym} 420 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 390 0 1 {name=l53 lab=hold}
C {lab_pin.sym} 380 420 0 0 {name=l54 lab=en_s1}
C {lab_pin.sym} 420 450 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l57 lab=vb}
C {lab_pin.sym} 800 330 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 950 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 950 270 0 1 {name=l59 lab=pgate}
C {lab_pin.sym} 950 330 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l61 lab=iref}
C {lab_pin.sym} 1100 330 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l63 lab=gn}
C {lab_pin.sym} 1250 330 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l65 lab=g2}
C {lab_pin.sym} 1400 330 0 1 {name=l66 lab=vss}
