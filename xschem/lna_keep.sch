v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sleep keeper: replicas of the active x (holds g and x) and of Vb (holds g2)} 0 -700 0 0 0.4 0.4 {}
T {x replica: 9 stacked 0.15 / 0.13 um PMOS as a diode from vdd, drawn beside M2 with dummies.
Its current per square is near M2's, so xr follows vdd and M2's Vsg as x does} 0 -520 0 0 0.25 0.25 {}
T {sink: 0.15 / 5 um each, gates at vdd, about 0.5 uA at tt and 0.9 uA at ff_hot. Its current falls
by 40% from -40 to 85 C, which alone would hold x 60 mV higher hot than cold} 0 -300 0 0 0.25 0.25 {}
T {MND: 0.3 / 0.6 um NMOS diode over the sink. xr stays at least one NMOS threshold above the sink,
which lifts the hold where that threshold is high (slow and cold) and leaves the other corners near
where the sink puts them. xr then sits 20 to 120 mV above the active x at every corner} 540 -230 0 0 0.25 0.25 {}
T {0.15 / 4 um each, gates at vss: about 0.4 uA into the Vb replica} 0 -100 0 0 0.25 0.25 {}
T {Vb replica: 40 stacked minimum NMOS as a diode. br sits 0 to 100 mV above Vb, because g2 lands
0.6 times the x hold error lower, and a high g2 costs the tone less than a low one} 0 100 0 0 0.25 0.25 {}
T {20 kohm each. Rh3 holds g2 at br; Rb2 is open at its Vb end in sleep, so Rh3 feeds no clamp} 0 470 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=x}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=g2}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=xr}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MPX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -370 0 1 {name=l5 lab=p2}
C {lab_pin.sym} 140 -400 0 0 {name=l6 lab=xr}
C {lab_pin.sym} 180 -430 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 180 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MPX3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -370 0 1 {name=l9 lab=p3}
C {lab_pin.sym} 300 -400 0 0 {name=l10 lab=xr}
C {lab_pin.sym} 340 -430 0 1 {name=l11 lab=p2}
C {lab_pin.sym} 340 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=MPX4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -370 0 1 {name=l13 lab=p4}
C {lab_pin.sym} 460 -400 0 0 {name=l14 lab=xr}
C {lab_pin.sym} 500 -430 0 1 {name=l15 lab=p3}
C {lab_pin.sym} 500 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MPX5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -370 0 1 {name=l17 lab=p5}
C {lab_pin.sym} 620 -400 0 0 {name=l18 lab=xr}
C {lab_pin.sym} 660 -430 0 1 {name=l19 lab=p4}
C {lab_pin.sym} 660 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPX6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -370 0 1 {name=l21 lab=p6}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=xr}
C {lab_pin.sym} 820 -430 0 1 {name=l23 lab=p5}
C {lab_pin.sym} 820 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MPX7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -370 0 1 {name=l25 lab=p7}
C {lab_pin.sym} 940 -400 0 0 {name=l26 lab=xr}
C {lab_pin.sym} 980 -430 0 1 {name=l27 lab=p6}
C {lab_pin.sym} 980 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=MPX8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 -370 0 1 {name=l29 lab=p8}
C {lab_pin.sym} 1100 -400 0 0 {name=l30 lab=xr}
C {lab_pin.sym} 1140 -430 0 1 {name=l31 lab=p7}
C {lab_pin.sym} 1140 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MPX9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -370 0 1 {name=l33 lab=xr}
C {lab_pin.sym} 1260 -400 0 0 {name=l34 lab=xr}
C {lab_pin.sym} 1300 -430 0 1 {name=l35 lab=p8}
C {lab_pin.sym} 1300 -400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNS1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l37 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=MNS2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -230 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 140 -200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 180 -170 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 180 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=MNS3 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -230 0 1 {name=l45 lab=m}
C {lab_pin.sym} 300 -200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 340 -170 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 340 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=MND l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.09p pd=1.2u as=0.09p ps=1.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -230 0 1 {name=l231 lab=xr}
C {lab_pin.sym} 460 -200 0 0 {name=l232 lab=xr}
C {lab_pin.sym} 500 -170 0 1 {name=l233 lab=m}
C {lab_pin.sym} 500 -200 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l49 lab=q1}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPS2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 30 0 1 {name=l53 lab=q2}
C {lab_pin.sym} 140 0 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 180 -30 0 1 {name=l55 lab=q1}
C {lab_pin.sym} 180 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPS3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 30 0 1 {name=l57 lab=br}
C {lab_pin.sym} 300 0 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l59 lab=q2}
C {lab_pin.sym} 340 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l61 lab=k1}
C {lab_pin.sym} -20 200 0 0 {name=l62 lab=br}
C {lab_pin.sym} 20 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 170 0 1 {name=l65 lab=k2}
C {lab_pin.sym} 140 200 0 0 {name=l66 lab=br}
C {lab_pin.sym} 180 230 0 1 {name=l67 lab=k1}
C {lab_pin.sym} 180 200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 170 0 1 {name=l69 lab=k3}
C {lab_pin.sym} 300 200 0 0 {name=l70 lab=br}
C {lab_pin.sym} 340 230 0 1 {name=l71 lab=k2}
C {lab_pin.sym} 340 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MNB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 170 0 1 {name=l73 lab=k4}
C {lab_pin.sym} 460 200 0 0 {name=l74 lab=br}
C {lab_pin.sym} 500 230 0 1 {name=l75 lab=k3}
C {lab_pin.sym} 500 200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 170 0 1 {name=l77 lab=k5}
C {lab_pin.sym} 620 200 0 0 {name=l78 lab=br}
C {lab_pin.sym} 660 230 0 1 {name=l79 lab=k4}
C {lab_pin.sym} 660 200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 1 {name=l81 lab=k6}
C {lab_pin.sym} 780 200 0 0 {name=l82 lab=br}
C {lab_pin.sym} 820 230 0 1 {name=l83 lab=k5}
C {lab_pin.sym} 820 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNB7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 170 0 1 {name=l85 lab=k7}
C {lab_pin.sym} 940 200 0 0 {name=l86 lab=br}
C {lab_pin.sym} 980 230 0 1 {name=l87 lab=k6}
C {lab_pin.sym} 980 200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MNB8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 170 0 1 {name=l89 lab=k8}
C {lab_pin.sym} 1100 200 0 0 {name=l90 lab=br}
C {lab_pin.sym} 1140 230 0 1 {name=l91 lab=k7}
C {lab_pin.sym} 1140 200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MNB9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 170 0 1 {name=l93 lab=k9}
C {lab_pin.sym} 1260 200 0 0 {name=l94 lab=br}
C {lab_pin.sym} 1300 230 0 1 {name=l95 lab=k8}
C {lab_pin.sym} 1300 200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNB10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 170 0 1 {name=l97 lab=k10}
C {lab_pin.sym} 1420 200 0 0 {name=l98 lab=br}
C {lab_pin.sym} 1460 230 0 1 {name=l99 lab=k9}
C {lab_pin.sym} 1460 200 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNB11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 170 0 1 {name=l101 lab=k11}
C {lab_pin.sym} 1580 200 0 0 {name=l102 lab=br}
C {lab_pin.sym} 1620 230 0 1 {name=l103 lab=k10}
C {lab_pin.sym} 1620 200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MNB12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 170 0 1 {name=l105 lab=k12}
C {lab_pin.sym} 1740 200 0 0 {name=l106 lab=br}
C {lab_pin.sym} 1780 230 0 1 {name=l107 lab=k11}
C {lab_pin.sym} 1780 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNB13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 170 0 1 {name=l109 lab=k13}
C {lab_pin.sym} 1900 200 0 0 {name=l110 lab=br}
C {lab_pin.sym} 1940 230 0 1 {name=l111 lab=k12}
C {lab_pin.sym} 1940 200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MNB14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 170 0 1 {name=l113 lab=k14}
C {lab_pin.sym} 2060 200 0 0 {name=l114 lab=br}
C {lab_pin.sym} 2100 230 0 1 {name=l115 lab=k13}
C {lab_pin.sym} 2100 200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MNB15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 170 0 1 {name=l117 lab=k15}
C {lab_pin.sym} 2220 200 0 0 {name=l118 lab=br}
C {lab_pin.sym} 2260 230 0 1 {name=l119 lab=k14}
C {lab_pin.sym} 2260 200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNB16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 170 0 1 {name=l121 lab=k16}
C {lab_pin.sym} 2380 200 0 0 {name=l122 lab=br}
C {lab_pin.sym} 2420 230 0 1 {name=l123 lab=k15}
C {lab_pin.sym} 2420 200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 200 0 0 {name=MNB17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 170 0 1 {name=l125 lab=k17}
C {lab_pin.sym} 2540 200 0 0 {name=l126 lab=br}
C {lab_pin.sym} 2580 230 0 1 {name=l127 lab=k16}
C {lab_pin.sym} 2580 200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 200 0 0 {name=MNB18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2740 170 0 1 {name=l129 lab=k18}
C {lab_pin.sym} 2700 200 0 0 {name=l130 lab=br}
C {lab_pin.sym} 2740 230 0 1 {name=l131 lab=k17}
C {lab_pin.sym} 2740 200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=MNB19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2900 170 0 1 {name=l133 lab=k19}
C {lab_pin.sym} 2860 200 0 0 {name=l134 lab=br}
C {lab_pin.sym} 2900 230 0 1 {name=l135 lab=k18}
C {lab_pin.sym} 2900 200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 200 0 0 {name=MNB20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3060 170 0 1 {name=l137 lab=k20}
C {lab_pin.sym} 3020 200 0 0 {name=l138 lab=br}
C {lab_pin.sym} 3060 230 0 1 {name=l139 lab=k19}
C {lab_pin.sym} 3060 200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MNB21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 170 0 1 {name=l141 lab=k21}
C {lab_pin.sym} 3180 200 0 0 {name=l142 lab=br}
C {lab_pin.sym} 3220 230 0 1 {name=l143 lab=k20}
C {lab_pin.sym} 3220 200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 200 0 0 {name=MNB22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 170 0 1 {name=l145 lab=k22}
C {lab_pin.sym} 3340 200 0 0 {name=l146 lab=br}
C {lab_pin.sym} 3380 230 0 1 {name=l147 lab=k21}
C {lab_pin.sym} 3380 200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 200 0 0 {name=MNB23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3540 170 0 1 {name=l149 lab=k23}
C {lab_pin.sym} 3500 200 0 0 {name=l150 lab=br}
C {lab_pin.sym} 3540 230 0 1 {name=l151 lab=k22}
C {lab_pin.sym} 3540 200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 200 0 0 {name=MNB24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3700 170 0 1 {name=l153 lab=k24}
C {lab_pin.sym} 3660 200 0 0 {name=l154 lab=br}
C {lab_pin.sym} 3700 230 0 1 {name=l155 lab=k23}
C {lab_pin.sym} 3700 200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 200 0 0 {name=MNB25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3860 170 0 1 {name=l157 lab=k25}
C {lab_pin.sym} 3820 200 0 0 {name=l158 lab=br}
C {lab_pin.sym} 3860 230 0 1 {name=l159 lab=k24}
C {lab_pin.sym} 3860 200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MNB26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 170 0 1 {name=l161 lab=k26}
C {lab_pin.sym} 3980 200 0 0 {name=l162 lab=br}
C {lab_pin.sym} 4020 230 0 1 {name=l163 lab=k25}
C {lab_pin.sym} 4020 200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 200 0 0 {name=MNB27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4180 170 0 1 {name=l165 lab=k27}
C {lab_pin.sym} 4140 200 0 0 {name=l166 lab=br}
C {lab_pin.sym} 4180 230 0 1 {name=l167 lab=k26}
C {lab_pin.sym} 4180 200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 0 {name=MNB28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4340 170 0 1 {name=l169 lab=k28}
C {lab_pin.sym} 4300 200 0 0 {name=l170 lab=br}
C {lab_pin.sym} 4340 230 0 1 {name=l171 lab=k27}
C {lab_pin.sym} 4340 200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 200 0 0 {name=MNB29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4500 170 0 1 {name=l173 lab=k29}
C {lab_pin.sym} 4460 200 0 0 {name=l174 lab=br}
C {lab_pin.sym} 4500 230 0 1 {name=l175 lab=k28}
C {lab_pin.sym} 4500 200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 200 0 0 {name=MNB30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4660 170 0 1 {name=l177 lab=k30}
C {lab_pin.sym} 4620 200 0 0 {name=l178 lab=br}
C {lab_pin.sym} 4660 230 0 1 {name=l179 lab=k29}
C {lab_pin.sym} 4660 200 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=MNB31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4820 170 0 1 {name=l181 lab=k31}
C {lab_pin.sym} 4780 200 0 0 {name=l182 lab=br}
C {lab_pin.sym} 4820 230 0 1 {name=l183 lab=k30}
C {lab_pin.sym} 4820 200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 200 0 0 {name=MNB32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4980 170 0 1 {name=l185 lab=k32}
C {lab_pin.sym} 4940 200 0 0 {name=l186 lab=br}
C {lab_pin.sym} 4980 230 0 1 {name=l187 lab=k31}
C {lab_pin.sym} 4980 200 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 200 0 0 {name=MNB33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5140 170 0 1 {name=l189 lab=k33}
C {lab_pin.sym} 5100 200 0 0 {name=l190 lab=br}
C {lab_pin.sym} 5140 230 0 1 {name=l191 lab=k32}
C {lab_pin.sym} 5140 200 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 200 0 0 {name=MNB34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5300 170 0 1 {name=l193 lab=k34}
C {lab_pin.sym} 5260 200 0 0 {name=l194 lab=br}
C {lab_pin.sym} 5300 230 0 1 {name=l195 lab=k33}
C {lab_pin.sym} 5300 200 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 200 0 0 {name=MNB35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5460 170 0 1 {name=l197 lab=k35}
C {lab_pin.sym} 5420 200 0 0 {name=l198 lab=br}
C {lab_pin.sym} 5460 230 0 1 {name=l199 lab=k34}
C {lab_pin.sym} 5460 200 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MNB36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 170 0 1 {name=l201 lab=k36}
C {lab_pin.sym} 5580 200 0 0 {name=l202 lab=br}
C {lab_pin.sym} 5620 230 0 1 {name=l203 lab=k35}
C {lab_pin.sym} 5620 200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 200 0 0 {name=MNB37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5780 170 0 1 {name=l205 lab=k37}
C {lab_pin.sym} 5740 200 0 0 {name=l206 lab=br}
C {lab_pin.sym} 5780 230 0 1 {name=l207 lab=k36}
C {lab_pin.sym} 5780 200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 200 0 0 {name=MNB38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5940 170 0 1 {name=l209 lab=k38}
C {lab_pin.sym} 5900 200 0 0 {name=l210 lab=br}
C {lab_pin.sym} 5940 230 0 1 {name=l211 lab=k37}
C {lab_pin.sym} 5940 200 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 200 0 0 {name=MNB39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6100 170 0 1 {name=l213 lab=k39}
C {lab_pin.sym} 6060 200 0 0 {name=l214 lab=br}
C {lab_pin.sym} 6100 230 0 1 {name=l215 lab=k38}
C {lab_pin.sym} 6100 200 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 200 0 0 {name=MNB40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6260 170 0 1 {name=l217 lab=br}
C {lab_pin.sym} 6220 200 0 0 {name=l218 lab=br}
C {lab_pin.sym} 6260 230 0 1 {name=l219 lab=k39}
C {lab_pin.sym} 6260 200 0 1 {name=l220 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rh1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l221 lab=xr}
C {lab_pin.sym} 0 430 0 1 {name=l222 lab=g}
C {sg13g2_pr/rppd.sym} 160 400 0 0 {name=Rh2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 370 0 1 {name=l223 lab=xr}
C {lab_pin.sym} 160 430 0 1 {name=l224 lab=x}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=Rh3 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 1 {name=l225 lab=br}
C {lab_pin.sym} 320 430 0 1 {name=l226 lab=g2}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=Cwxr model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l227 lab=xr}
C {lab_pin.sym} 480 430 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 400 0 0 {name=Cwbr model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l229 lab=br}
C {lab_pin.sym} 640 430 0 0 {name=l230 lab=vss}
