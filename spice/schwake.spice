* schwake: the amplifier with its coils, coupling capacitors and decaps
.include $ROOT/spice/coil.spice
.include $ROOT/spice/lna_core.spice

.subckt schwake rfin rfout iref en_b en_s1 en_s2 step vdd vss
Xmatch rfin g vss lna_match
Xstage1 g x gn g2 vcas en_s1 en_s2 step shunt_n vdd vss lna_stage1
Xstage2 x g2 vcas shunt_n rfout vdd vss lna_stage2
Xbias iref en_b en_s1 en_s2 gn g2 vdd vss step lna_bias
* decaps here and in lna_stage1 have their bottom plates on vss
XCvdd vdd vss cap_cmim w=100u l=100u m=1
.ends schwake

* input match
* Lin and Lg at 1.0 and 2.0 nH peak the top of the band, making up for Rs1 in lna_inv, and keep S11
* under -10 dB at every corner with the MIM plates counted.
* cap_cmim has no plate parasitics. Each MIM's bottom plate (its second pin) carries an estimate of
* its capacitance to substrate, 7.1 aF/um2 over the plate with 0.6 um of Metal5 enclosure plus
* 27.5 aF/um of edge, until the MIM is drawn.
.subckt lna_match rfin g vss
XCin a rfin cap_cmim w=36.5u l=36.5u m=1
XCpin rfin vss cparasitic c=14.2f
Xlin a g coil l=1.0n
.ends lna_match

* NMOS gate coil, inverter, gain step, keeper and header; vcas decap
* g2 passes through only for the keeper's hold on it
.subckt lna_stage1 g x gn g2 vcas en_s1 en_s2 step shunt_n vdd vss
Xlg g n1 coil l=2.0n
* Cgn's bottom plate on gn, where it costs S11 less than on the coil side
XCgn n1 gn cap_cmim w=44.7u l=44.7u m=1
XCpgn gn vss cparasitic c=20.0f
* No decap on vdd1. Its charge would empty through M2 into g and x when the header opens, and the
* RF return through H1 into the vdd decap costs no gain.
Xcore g gn x g2 vdd1 vcas en_s1 en_s2 step shunt_n vdd vss lna_core
XCvcas vcas vss cap_cmim w=36.5u l=36.5u m=1
.ends lna_stage1

* interstage coupling, cascode and output tank
.subckt lna_stage2 x g2 vcas shunt_n rfout vdd vss
* Cc2's bottom plate on x, 0.02 dB less S21 lost than on g2
XCc2 g2 x cap_cmim w=36.5u l=36.5u m=1
XCpc2 x vss cparasitic c=14.2f
Xcas g2 vcas o vss shunt_n vdd lna_cas
* Lload at 2.8 nH raises the load across the band, about 0.15 dB more than 2.5 nH at ss_hot
Xll vdd o coil l=2.8n
XCout o rfout cap_cmim w=36.5u l=36.5u m=1
XCpout rfout vss cparasitic c=14.2f
.ends lna_stage2
