* lna_core: input inverter, gain step, sleep keeper and header, the drawn core
.subckt lna_core g gn x g2 vdd1 vcas en_s1 en_s2 step shunt_n vdd vss
Xinv g gn x vdd1 vdd vss lna_inv
Xstep x g step en_s1 en_s2 shunt_n vdd vss lna_step
Xkeep g x g2 vdd vss lna_keep
Xhdr en_s1 en_s2 vdd vdd1 vcas vss lna_hdr
.ends lna_core
