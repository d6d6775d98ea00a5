* lumped coil, Q = 10 at 4 GHz
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*4e9*l/10}
.ends coil
