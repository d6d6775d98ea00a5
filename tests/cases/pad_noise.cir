6.02 dB T pads at 290 K, noise referred to the 50 ohm source
* The whole deck runs at 16.85 C (290 K). A resistor's own temp= is no help here, because
* ngspice 45 then takes that temperature plus 27 K as its noise temperature (317 K).
vs1 s1 0 dc 0 ac 1
Rs1 s1 i1 50
R11 i1 m1 16.666667
R12 m1 o1 16.666667
R13 m1 0 66.666667
Rl1 o1 0 50 noisy=0

* noiseless source resistor, for --noiseless-source
vs2 s2 0 dc 0 ac 1
Rs2 s2 i2 50 noisy=0
R21 i2 m2 16.666667
R22 m2 o2 16.666667
R23 m2 0 66.666667
Rl2 o2 0 50 noisy=0

* series 2 nH coil ahead of the pad: worst at the top of the band
vs3 s3 0 dc 0 ac 1
Rs3 s3 a3 50
L3 a3 i3 2n
R31 i3 m3 16.666667
R32 m3 o3 16.666667
R33 m3 0 66.666667
Rl3 o3 0 50 noisy=0

* series 1 pF capacitor ahead of the pad: worst at the bottom of the band
vs4 s4 0 dc 0 ac 1
Rs4 s4 a4 50
C4 a4 i4 1p
R41 i4 m4 16.666667
R42 m4 o4 16.666667
R43 m4 0 66.666667
Rl4 o4 0 50 noisy=0

.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each noise run adds a spectrum plot and an integrated one: noise1, noise3, ... hold spectra
noise v(o1) vs1 lin 18 3e9 5e9
setplot noise1
wrdata pad_noise.dat inoise_spectrum
noise v(o2) vs2 lin 18 3e9 5e9
setplot noise3
wrdata pad_noise_quiet.dat inoise_spectrum
noise v(o3) vs3 lin 18 3e9 5e9
setplot noise5
wrdata pad_l_noise.dat inoise_spectrum
noise v(o4) vs4 lin 18 3e9 5e9
setplot noise7
wrdata pad_c_noise.dat inoise_spectrum
.endc
.end
