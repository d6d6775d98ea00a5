v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sleep keeper: replica inverter at its trip point VM, holding g and x through Rh1 and Rh2} 0 -700 0 0 0.4 0.4 {}
T {8 stacked minimum NMOS: about 0.25 uA at tt and 1 uA at ff_hot} 0 80 0 0 0.25 0.25 {}
T {16 stacked minimum PMOS: twice the N stack pulls VM down toward the active x} 0 -320 0 0 0.25 0.25 {}
T {20 kohm: 1 uA of stack leakage moves the held node by about 20 mV} 1900 80 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=x}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=ln1d lab=k1}
C {lab_pin.sym} -20 0 0 0 {name=ln1g lab=vm}
C {lab_pin.sym} 20 30 0 1 {name=ln1s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=ln1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -30 0 1 {name=ln2d lab=k2}
C {lab_pin.sym} 80 0 0 0 {name=ln2g lab=vm}
C {lab_pin.sym} 120 30 0 1 {name=ln2s lab=k1}
C {lab_pin.sym} 120 0 0 1 {name=ln2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=ln3d lab=k3}
C {lab_pin.sym} 180 0 0 0 {name=ln3g lab=vm}
C {lab_pin.sym} 220 30 0 1 {name=ln3s lab=k2}
C {lab_pin.sym} 220 0 0 1 {name=ln3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=ln4d lab=k4}
C {lab_pin.sym} 280 0 0 0 {name=ln4g lab=vm}
C {lab_pin.sym} 320 30 0 1 {name=ln4s lab=k3}
C {lab_pin.sym} 320 0 0 1 {name=ln4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=ln5d lab=k5}
C {lab_pin.sym} 380 0 0 0 {name=ln5g lab=vm}
C {lab_pin.sym} 420 30 0 1 {name=ln5s lab=k4}
C {lab_pin.sym} 420 0 0 1 {name=ln5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=ln6d lab=k6}
C {lab_pin.sym} 480 0 0 0 {name=ln6g lab=vm}
C {lab_pin.sym} 520 30 0 1 {name=ln6s lab=k5}
C {lab_pin.sym} 520 0 0 1 {name=ln6b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=ln7d lab=k7}
C {lab_pin.sym} 580 0 0 0 {name=ln7g lab=vm}
C {lab_pin.sym} 620 30 0 1 {name=ln7s lab=k6}
C {lab_pin.sym} 620 0 0 1 {name=ln7b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=ln8d lab=vm}
C {lab_pin.sym} 680 0 0 0 {name=ln8g lab=vm}
C {lab_pin.sym} 720 30 0 1 {name=ln8s lab=k7}
C {lab_pin.sym} 720 0 0 1 {name=ln8b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 0 1 {name=lp1d lab=q1}
C {lab_pin.sym} -20 -400 0 0 {name=lp1g lab=vm}
C {lab_pin.sym} 20 -430 0 1 {name=lp1s lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=lp1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -370 0 1 {name=lp2d lab=q2}
C {lab_pin.sym} 80 -400 0 0 {name=lp2g lab=vm}
C {lab_pin.sym} 120 -430 0 1 {name=lp2s lab=q1}
C {lab_pin.sym} 120 -400 0 1 {name=lp2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -370 0 1 {name=lp3d lab=q3}
C {lab_pin.sym} 180 -400 0 0 {name=lp3g lab=vm}
C {lab_pin.sym} 220 -430 0 1 {name=lp3s lab=q2}
C {lab_pin.sym} 220 -400 0 1 {name=lp3b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -370 0 1 {name=lp4d lab=q4}
C {lab_pin.sym} 280 -400 0 0 {name=lp4g lab=vm}
C {lab_pin.sym} 320 -430 0 1 {name=lp4s lab=q3}
C {lab_pin.sym} 320 -400 0 1 {name=lp4b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -370 0 1 {name=lp5d lab=q5}
C {lab_pin.sym} 380 -400 0 0 {name=lp5g lab=vm}
C {lab_pin.sym} 420 -430 0 1 {name=lp5s lab=q4}
C {lab_pin.sym} 420 -400 0 1 {name=lp5b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -370 0 1 {name=lp6d lab=q6}
C {lab_pin.sym} 480 -400 0 0 {name=lp6g lab=vm}
C {lab_pin.sym} 520 -430 0 1 {name=lp6s lab=q5}
C {lab_pin.sym} 520 -400 0 1 {name=lp6b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -370 0 1 {name=lp7d lab=q7}
C {lab_pin.sym} 580 -400 0 0 {name=lp7g lab=vm}
C {lab_pin.sym} 620 -430 0 1 {name=lp7s lab=q6}
C {lab_pin.sym} 620 -400 0 1 {name=lp7b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -370 0 1 {name=lp8d lab=q8}
C {lab_pin.sym} 680 -400 0 0 {name=lp8g lab=vm}
C {lab_pin.sym} 720 -430 0 1 {name=lp8s lab=q7}
C {lab_pin.sym} 720 -400 0 1 {name=lp8b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -370 0 1 {name=lp9d lab=q9}
C {lab_pin.sym} 780 -400 0 0 {name=lp9g lab=vm}
C {lab_pin.sym} 820 -430 0 1 {name=lp9s lab=q8}
C {lab_pin.sym} 820 -400 0 1 {name=lp9b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -370 0 1 {name=lp10d lab=q10}
C {lab_pin.sym} 880 -400 0 0 {name=lp10g lab=vm}
C {lab_pin.sym} 920 -430 0 1 {name=lp10s lab=q9}
C {lab_pin.sym} 920 -400 0 1 {name=lp10b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -370 0 1 {name=lp11d lab=q11}
C {lab_pin.sym} 980 -400 0 0 {name=lp11g lab=vm}
C {lab_pin.sym} 1020 -430 0 1 {name=lp11s lab=q10}
C {lab_pin.sym} 1020 -400 0 1 {name=lp11b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MP12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -370 0 1 {name=lp12d lab=q12}
C {lab_pin.sym} 1080 -400 0 0 {name=lp12g lab=vm}
C {lab_pin.sym} 1120 -430 0 1 {name=lp12s lab=q11}
C {lab_pin.sym} 1120 -400 0 1 {name=lp12b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -370 0 1 {name=lp13d lab=q13}
C {lab_pin.sym} 1180 -400 0 0 {name=lp13g lab=vm}
C {lab_pin.sym} 1220 -430 0 1 {name=lp13s lab=q12}
C {lab_pin.sym} 1220 -400 0 1 {name=lp13b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MP14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -370 0 1 {name=lp14d lab=q14}
C {lab_pin.sym} 1280 -400 0 0 {name=lp14g lab=vm}
C {lab_pin.sym} 1320 -430 0 1 {name=lp14s lab=q13}
C {lab_pin.sym} 1320 -400 0 1 {name=lp14b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -370 0 1 {name=lp15d lab=q15}
C {lab_pin.sym} 1380 -400 0 0 {name=lp15g lab=vm}
C {lab_pin.sym} 1420 -430 0 1 {name=lp15s lab=q14}
C {lab_pin.sym} 1420 -400 0 1 {name=lp15b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MP16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.045p pd=0.9u as=0.045p ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -370 0 1 {name=lp16d lab=vm}
C {lab_pin.sym} 1480 -400 0 0 {name=lp16g lab=vm}
C {lab_pin.sym} 1520 -430 0 1 {name=lp16s lab=q15}
C {lab_pin.sym} 1520 -400 0 1 {name=lp16b lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rh1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=lr1p lab=vm}
C {lab_pin.sym} 2000 30 0 0 {name=lr1m lab=g}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rh2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=lr2p lab=vm}
C {lab_pin.sym} 2100 30 0 0 {name=lr2m lab=x}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=Cwvm model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=lc1 lab=vm}
C {lab_pin.sym} 2300 30 0 0 {name=lc2 lab=vss}
