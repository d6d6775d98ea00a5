* lna_core alone: gain from the gates to x at 4.8 GHz, gn from a bench mirror, x into a capacitive load
Vsupply vdd 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}

* gn as the bias block sets it: 0.5 mA into ten unit fingers, through Rb1's 5.5 kohm
Iref vdd vb 0.5m
Xmb0 vb vb 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1 as=1.8p ad=1.5p ps=15.6u pd=13u
Rb1 vb gn 5.5k

* Both gates in phase through large capacitors, as Lin and Lg drive them in band. The 150 fF at x
* stands in for stage 2's input behind Cc2.
Vin in 0 dc 0 ac 1
Cg in g 10p
Cgn in gn 10p
Cx x 0 150f

Xdut g gn x g2 vdd1 vcas en_s1 en_s2 vdd 0 lna_core

.control
set num_threads=1
ac lin 1 4.8g 4.8g
let gain_db = db(v(x))
print gain_db
op
let x_active = v(x)
print x_active
.endc
.end
