* supply, reference and bias shared by the blocks of a model deck
Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven en 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en iref refsupply reference
Xbias iref en en en gn g2 vdd 0 lna_bias
XCvdd vdd 0 cap_cmim w=100u l=100u m=1
