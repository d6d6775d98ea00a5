v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain step of stage 1: switched shunt at x and feedback from x to g, with the gates of both stages' switches} 0 -500 0 0 0.4 0.4 {}
T {on1 = step and en_s1, shunt_n = not (step and en_s2): each stage's switches
close only while that stage is released, so in sleep nothing conducts in either mode} 0 -300 0 0 0.25 0.25 {}
T {26 um: 1.0 pF, 39 ohm at 4 GHz. It keeps x's DC off the switch.
Its bottom plate sits on xs, which follows x in high gain, so
the plate loads x in either orientation} 0 80 0 0 0.25 0.25 {}
T {12 um in 6 fingers, so both ends of its row are vss. Its
on-resistance alone is the shunt's resistor: an rppd in series
had more capacitance at x than the switch it replaced} 200 80 0 0 0.25 0.25 {}
T {25 ohm and MF's on-resistance beside Rf1 (600 ohm):
lowers stage 1's gain and its input resistance, which the
shunt at x raises, so the match holds in both modes.
Rp sits on the g side, so rp and its wiring load g,
where high-gain S21 is far less sensitive than at x} 500 80 0 0 0.25 0.25 {}
T {12 um, its three inner strips on x and its four
outer strips on rp. Its on-resistance is most of
the feedback, so a narrower MF costs the step at
ss_hot far more than it gives back in high gain} 800 80 0 0 0.25 0.25 {}
T {Cx's bottom plate, estimated: 7.1 aF/um2 over the plate
grown 0.6 um each side, and 27.5 aF/um of its edge} 1100 80 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=x}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=g}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=step}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=en_s1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=en_s2}
C {opin.sym} -400 -50 0 0 {name=p6 lab=shunt_n}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=on1_n}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=step}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -170 0 1 {name=l5 lab=on1_n}
C {lab_pin.sym} 140 -200 0 0 {name=l6 lab=en_s1}
C {lab_pin.sym} 180 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=on1_n}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=step}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -130 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 140 -100 0 0 {name=l14 lab=en_s1}
C {lab_pin.sym} 180 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -170 0 1 {name=l17 lab=on1}
C {lab_pin.sym} 300 -200 0 0 {name=l18 lab=on1_n}
C {lab_pin.sym} 340 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 340 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.3p pd=2.6u as=0.3p ps=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -130 0 1 {name=l21 lab=on1}
C {lab_pin.sym} 300 -100 0 0 {name=l22 lab=on1_n}
C {lab_pin.sym} 340 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -170 0 1 {name=l25 lab=shunt_n}
C {lab_pin.sym} 460 -200 0 0 {name=l26 lab=step}
C {lab_pin.sym} 500 -230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -170 0 1 {name=l29 lab=shunt_n}
C {lab_pin.sym} 620 -200 0 0 {name=l30 lab=en_s2}
C {lab_pin.sym} 660 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -130 0 1 {name=l33 lab=shunt_n}
C {lab_pin.sym} 460 -100 0 0 {name=l34 lab=step}
C {lab_pin.sym} 500 -70 0 1 {name=l35 lab=a2}
C {lab_pin.sym} 500 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=MNB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.6p pd=4.6u as=0.6p ps=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -130 0 1 {name=l37 lab=a2}
C {lab_pin.sym} 620 -100 0 0 {name=l38 lab=en_s2}
C {lab_pin.sym} 660 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cx w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l42 lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MX l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.8p pd=13.8u as=2.4p ps=17.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -30 0 1 {name=l43 lab=xs}
C {lab_pin.sym} 220 0 0 0 {name=l44 lab=on1}
C {lab_pin.sym} 260 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=Rp w=7u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l47 lab=g}
C {lab_pin.sym} 560 30 0 0 {name=l48 lab=rp}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MF l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.8p pd=13.8u as=2.4p ps=17.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l49 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l50 lab=on1}
C {lab_pin.sym} 860 30 0 1 {name=l51 lab=rp}
C {lab_pin.sym} 860 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=Cpx model=cparasitic C=8.2f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l53 lab=xs}
C {lab_pin.sym} 1100 30 0 0 {name=l54 lab=vss}
