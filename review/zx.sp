* stage 1's output impedance at x, stage 2 off x and the input port terminated in 50 ohm
.include $ROOT/spice/schwake.spice
.include $ROOT/benches/fixture.spice

Vsupply source 0 {vdd}
Xsupply source vdd supply
Ven_b en_b 0 {vdd}
Ven_s1 en_s1 0 {vdd}
Ven_s2 en_s2 0 {vdd}
Vreference refsupply 0 {vdd}
Xref en_b iref refsupply reference
Vstep step 0 0
Xbias iref en_b en_s1 en_s2 gn g2 vdd 0 step lna_bias
XCvdd vdd 0 cap_cmim w=100u l=100u m=1

Rsource in1 0 50
Xmatch in1 g 0 lna_match
Xstage1 g x gn g2_hold vcas en_s1 en_s2 step shunt_n vdd 0 lna_stage1
Itest 0 x dc 0 ac 1

.control
set num_threads=1
ac lin 3 3.1g 4.8g
let zr = real(v(x))
let zi = imag(v(x))
let g = real(1/v(x))
let c = imag(1/v(x))/(2*pi*frequency)
print zr zi g c
meas ac zx_r_48 find zr at=4.8e9
meas ac zx_i_48 find zi at=4.8e9
meas ac zx_g_48 find g at=4.8e9
meas ac zx_c_48 find c at=4.8e9
.endc
.end
