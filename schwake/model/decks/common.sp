* supply, reference, bias and gain mode shared by the blocks of a model deck
* step as the sequencer drives it, high in low gain
Vstep step 0 {low * vddd}
Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven en 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en iref refsupply reference
Xbias iref en en en gn g2 vdd 0 step lna_bias
XCvdd vdd 0 cap_cmim w=100u l=100u m=1
