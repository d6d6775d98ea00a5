v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second stage: cascode M3/M4 with shunt feedback Rf2/Cf2 into the Lload tank} 0 -400 0 0 0.4 0.4 {}
T {100 fingers of the bias unit, so 5 mA at MB0's density.
80 left the slow corners short of gain, and a wider
stage 1 only adds capacitance at g and x} -160 80 0 0 0.25 0.25 {}
T {twice M3's fingers, so its lower Vgs lifts M3's drain and M3 keeps
more of its current at the slow corners. S21 at ss_hot 11.81 dB, against
11.14 dB with 100 fingers at commit cfe3d1b (signoff sim signoff/schwake.toml sp --corner ss_hot).
Its gate is vcas, at vdd when awake and 0 V in sleep} 160 -240 0 0 0.25 0.25 {}
T {2 kohm sets the stage gain and its match;
Cf2 blocks the DC between o and g2} 500 80 0 0 0.25 0.25 {}
T {bottom plate on f2, where its substrate
capacitance costs less gain than at g2} 650 -120 0 0 0.25 0.25 {}
T {1 kohm across the tank above 1 GHz lowers its Q for stability} 900 80 0 0 0.25 0.25 {}
T {low gain: 10 ohm here and MO's on-resistance across the tank give 4 to 6 dB of the step.
Off, MO's drain sits behind Ro at o, so high gain loses nothing} 500 -400 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=g2}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vcas}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=o}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=shunt_n}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=100u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X
ad=15p pd=130u as=15.3p ps=132.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m3}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M4 l=0.13u w=200u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X
ad=30p pd=260u as=30.3p ps=262.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=o}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=m3}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rf2 w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=o}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=f2}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cf2 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=f2}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rd w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=o}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=d}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cd w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=d}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cwg2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=g2}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=Cwo model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=o}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=Cwm3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=m3}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -250 0 0 {name=Ro w=30u l=1.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -280 0 0 {name=l23 lab=os}
C {lab_pin.sym} 600 -220 0 0 {name=l24 lab=o}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MO l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
ad=6p pd=46u as=6.3p ps=48.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -220 0 1 {name=l25 lab=os}
C {lab_pin.sym} 780 -250 0 0 {name=l26 lab=shunt_n}
C {lab_pin.sym} 820 -280 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=Cpf2 model=cparasitic C=8.2f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 lab=f2}
C {lab_pin.sym} 1500 30 0 0 {name=l30 lab=vss}
T {Cf2's bottom plate, estimated} 1460 60 0 0 0.25 0.25 {}
