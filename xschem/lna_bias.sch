v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias for M1 (gn) and M3 (g2), with sleep clamps and the release delay} 0 -700 0 0 0.4 0.4 {}
T {mirror x10 from iref into MB0 (10 unit fingers of M1 and M3); clamps on iref, Vb and gn in sleep} 0 -420 0 0 0.25 0.25 {}
T {MP2 = 10 x MP1 at L = 0.5 um; MB1:MB2 1:1 at L = 1 um; Vb clamp 2 um sinks MP2 until the pull-up
turns it off; gn clamp 8 um holds gn near 0 V, so M1 stays off while the header is open} 0 -200 0 0 0.25 0.25 {}
T {Rb1 and Rb2 open at their Vb ends in sleep (PMOS, source on Vb: an NMOS cannot pass 0.78 V at
ss_cold). MR2 is 16 um so it adds little to Rb2 (5 kohm, g2 time constant near 20 ns), and it
closes at the end of the release delay. MBY (40 um) charges Cgn from Vb during the delay, because
Rb1 with Cgn and the inverter's gain is a 10 to 20 ns path} 0 0 0 0 0.25 0.25 {}
T {MBY2 (4 um) pins g2 to Vb during the same window, so Cc2 takes x's settled charge and Rb2 only
holds it afterwards. The keeper holds g2 up to 110 mV above Vb (ss, 1.32 V, -40 C), and through
Rb2 alone that offset set the tone's settling (90 ns, now 70 ns, wake bench at that crossing).
8 um settled the tone no sooner there or at ss_hot, and its drain and gate overlap on g2 cost S21
twice as much (4 um: 0.04 dB at ss_hot)} 960 40 0 0 0.25 0.25 {}
T {release delay: Rd (20 kohm) into Cd (1 pF) from en_s1, about 15 ns; discharged at once in sleep} 0 220 0 0 0.25 0.25 {}
T {late_n opens MR2 as soon as en_s2 falls; window_n turns MBY on from en_s1 until the delay ends} 0 420 0 0 0.25 0.25 {}
T {estimated wire loads} 0 650 0 0 0.25 0.25 {}
T {low gain: one more unit finger MBS beside MB0, switched in through MSA (step) and MSB (en_s1) in
series, so the mirror gives 10/11 of its current to M1 and M3 and the low gain draws less than the
high gain. In sleep MCV holds Vb low and MSB is open} 0 850 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=en_b}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=en_s1}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=en_s2}
C {opin.sym} -400 -80 0 0 {name=p5 lab=gn}
C {opin.sym} -400 -50 0 0 {name=p6 lab=g2}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p9 lab=step}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=pgate}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
ad=1.2p pd=9.2u as=1.8p ps=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -270 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 180 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MP2 l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
ad=12p pd=92u as=12.6p ps=96.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -270 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 300 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 340 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -300 0 0 {name=MB0 l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.5p pd=13u as=1.8p ps=15.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=vb}
C {lab_pin.sym} 460 -300 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 500 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=MCV l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.6p ps=5.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -330 0 1 {name=l17 lab=vb}
C {lab_pin.sym} 620 -300 0 0 {name=l18 lab=sleep}
C {lab_pin.sym} 660 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MCG l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.2p pd=9.2u as=1.8p ps=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -330 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 820 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=iref}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=sleep}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=MB1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -130 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 140 -100 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 180 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=MB2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -130 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 300 -100 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 340 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -70 0 1 {name=l37 lab=sleep}
C {lab_pin.sym} 460 -100 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 500 -130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 500 -100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -130 0 1 {name=l41 lab=sleep}
C {lab_pin.sym} 620 -100 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 660 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -70 0 1 {name=l45 lab=hold}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=en_s1}
C {lab_pin.sym} 820 -130 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -130 0 1 {name=l49 lab=hold}
C {lab_pin.sym} 940 -100 0 0 {name=l50 lab=en_s1}
C {lab_pin.sym} 980 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 980 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MR1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l53 lab=rb1}
C {lab_pin.sym} -20 100 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 20 70 0 1 {name=l55 lab=vb}
C {lab_pin.sym} 20 100 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/rppd.sym} 160 100 0 0 {name=Rb1 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 70 0 1 {name=l57 lab=rb1}
C {lab_pin.sym} 160 130 0 1 {name=l58 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=MR2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
ad=2.4p pd=18.4u as=3p ps=23u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 130 0 1 {name=l59 lab=rb2}
C {lab_pin.sym} 300 100 0 0 {name=l60 lab=late_n}
C {lab_pin.sym} 340 70 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 340 100 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=Rb2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 70 0 1 {name=l63 lab=rb2}
C {lab_pin.sym} 480 130 0 1 {name=l64 lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MBY l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
ad=6p pd=46u as=6.6p ps=50.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 130 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 620 100 0 0 {name=l66 lab=window_n}
C {lab_pin.sym} 660 70 0 1 {name=l67 lab=vb}
C {lab_pin.sym} 660 100 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MBY2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=1.2p ps=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 130 0 1 {name=l159 lab=g2}
C {lab_pin.sym} 780 100 0 0 {name=l160 lab=window_n}
C {lab_pin.sym} 820 70 0 1 {name=l161 lab=vb}
C {lab_pin.sym} 820 100 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 1 {name=l69 lab=early_n}
C {lab_pin.sym} -20 300 0 0 {name=l70 lab=en_s1}
C {lab_pin.sym} 20 270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.15p pd=1.6u as=0.15p ps=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 270 0 1 {name=l73 lab=early_n}
C {lab_pin.sym} 140 300 0 0 {name=l74 lab=en_s1}
C {lab_pin.sym} 180 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 330 0 1 {name=l77 lab=rd}
C {lab_pin.sym} 300 300 0 0 {name=l78 lab=early_n}
C {lab_pin.sym} 340 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 340 300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=Rd w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 1 {name=l81 lab=rd}
C {lab_pin.sym} 480 330 0 1 {name=l82 lab=delay}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 270 0 1 {name=l83 lab=delay}
C {lab_pin.sym} 620 300 0 0 {name=l84 lab=early_n}
C {lab_pin.sym} 660 330 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=Cd w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 270 0 0 {name=l87 lab=delay}
C {lab_pin.sym} 800 330 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=MPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 330 0 1 {name=l89 lab=late_b}
C {lab_pin.sym} 940 300 0 0 {name=l90 lab=delay}
C {lab_pin.sym} 980 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 980 300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=MNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.15p pd=1.6u as=0.15p ps=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 270 0 1 {name=l93 lab=late_b}
C {lab_pin.sym} 1100 300 0 0 {name=l94 lab=delay}
C {lab_pin.sym} 1140 330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1140 300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 300 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 330 0 1 {name=l97 lab=late}
C {lab_pin.sym} 1260 300 0 0 {name=l98 lab=late_b}
C {lab_pin.sym} 1300 270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1300 300 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=MNK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.15p pd=1.6u as=0.15p ps=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 270 0 1 {name=l101 lab=late}
C {lab_pin.sym} 1420 300 0 0 {name=l102 lab=late_b}
C {lab_pin.sym} 1460 330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1460 300 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 530 0 1 {name=l105 lab=late_n}
C {lab_pin.sym} -20 500 0 0 {name=l106 lab=en_s2}
C {lab_pin.sym} 20 470 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 500 0 0 {name=MPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 530 0 1 {name=l109 lab=late_n}
C {lab_pin.sym} 140 500 0 0 {name=l110 lab=late}
C {lab_pin.sym} 180 470 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 180 500 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 500 0 0 {name=MNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 470 0 1 {name=l113 lab=late_n}
C {lab_pin.sym} 300 500 0 0 {name=l114 lab=en_s2}
C {lab_pin.sym} 340 530 0 1 {name=l115 lab=n_a}
C {lab_pin.sym} 340 500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 500 0 0 {name=MNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 470 0 1 {name=l117 lab=n_a}
C {lab_pin.sym} 460 500 0 0 {name=l118 lab=late}
C {lab_pin.sym} 500 530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 500 500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 500 0 0 {name=MPW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 530 0 1 {name=l121 lab=window_n}
C {lab_pin.sym} 620 500 0 0 {name=l122 lab=en_s1}
C {lab_pin.sym} 660 470 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 660 500 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 530 0 1 {name=l125 lab=window_n}
C {lab_pin.sym} 780 500 0 0 {name=l126 lab=late_b}
C {lab_pin.sym} 820 470 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=MNW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 470 0 1 {name=l129 lab=window_n}
C {lab_pin.sym} 940 500 0 0 {name=l130 lab=en_s1}
C {lab_pin.sym} 980 530 0 1 {name=l131 lab=w_a}
C {lab_pin.sym} 980 500 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 500 0 0 {name=MNW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 470 0 1 {name=l133 lab=w_a}
C {lab_pin.sym} 1100 500 0 0 {name=l134 lab=late_b}
C {lab_pin.sym} 1140 530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1140 500 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l137 lab=vb}
C {lab_pin.sym} 0 730 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 700 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 670 0 0 {name=l139 lab=pgate}
C {lab_pin.sym} 160 730 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 320 730 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 700 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l143 lab=gn}
C {lab_pin.sym} 480 730 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 700 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l145 lab=g2}
C {lab_pin.sym} 640 730 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 920 0 1 {name=l147 lab=vb}
C {lab_pin.sym} -20 950 0 0 {name=l148 lab=vb}
C {lab_pin.sym} 20 980 0 1 {name=l149 lab=bs}
C {lab_pin.sym} 20 950 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 950 0 0 {name=MSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 920 0 1 {name=l151 lab=bs}
C {lab_pin.sym} 140 950 0 0 {name=l152 lab=step}
C {lab_pin.sym} 180 980 0 1 {name=l153 lab=bs2}
C {lab_pin.sym} 180 950 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 950 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 920 0 1 {name=l155 lab=bs2}
C {lab_pin.sym} 300 950 0 0 {name=l156 lab=en_s1}
C {lab_pin.sym} 340 980 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 340 950 0 1 {name=l158 lab=vss}
