v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter: M1 biased from the mirror at gn, M2 self-biased through Rf1} 0 -300 0 0 0.4 0.4 {}
T {120 fingers of the bias unit (1 um / 0.13 um),
so 6 mA at MB0's density} -160 80 0 0 0.25 0.25 {}
T {carries M1's current at Vsg near 0.7 V;
2 um fingers keep the well short. 80 fingers, not 100:
its Cgd is most of the feedback from x to g, and the
smaller gate buys back the gain that Rs1 costs} 220 80 0 0 0.25 0.25 {}
T {sets the input match with gm;
2 um wide for its 6 mA} 520 80 0 0 0.25 0.25 {}
T {33 ohm from the drains to x. Without it an inductive
load of a few tens of ohms at x turns the feedback
through M2's Cgd and Rf1 into negative resistance at g,
so stage 1 alone is only conditionally stable. Stage 2's
input is capacitive, so the resistor costs little gain} 700 80 0 0 0.25 0.25 {}
T {estimated wire loads} 1080 80 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd1}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=120u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
ad=18p pd=156u as=18.3p ps=158.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
ad=24p pd=184u as=24.6p ps=188.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=g}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rf1 w=2u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=d}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=g}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rs1 w=20u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=x}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=Cwg model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 lab=g}
C {lab_pin.sym} 1100 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cwd model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=Cwgn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=Cwx model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1400 30 0 0 {name=l20 lab=vss}
