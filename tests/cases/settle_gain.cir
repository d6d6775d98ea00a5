4 GHz tone record with a wake and two gain changes, for the settling script
* en rises at 30 ns. gain_low pulses low in sleep (ignored), then falls at 230 ns and rises at 430 ns.
* The tone steps up 10 dB 40 ns after the first change and down again 40 ns after the second, each
* with a 5 ns exponential tail. ready rises at 130 ns, falls at 250 and 445 ns and rises again at 330
* and 530 ns; readyb never falls after its first rise.
Ven en 0 pwl(0 0 29.95n 0 30.05n 1.2)
Vgain gain 0 pwl(0 1.2 10n 1.2 10.1n 0 15n 0 15.1n 1.2 229.95n 1.2 230.05n 0 429.95n 0 430.05n 1.2)
Vready ready 0 pwl(0 0 129.95n 0 130.05n 1.2 249.95n 1.2 250.05n 0 329.95n 0 330.05n 1.2 444.95n 1.2 445.05n 0 529.95n 0 530.05n 1.2)
Vreadyb readyb 0 pwl(0 0 129.95n 0 130.05n 1.2)
Vflat flat 0 1.2

* 20 dB into the load after the wake, 30 dB between the changes
Brfout rfout 0 v = 31.6228m * u(time-30n) * (1 - exp(-(time-30n)/20n)) * (1 + 2.16228 * u(time-270n) * (1 - exp(-(time-270n)/5n)) - 2.16228 * u(time-470n) * (1 - exp(-(time-470n)/5n))) * sin(2*pi*4e9*time)
Rrfout rfout 0 50

.control
set num_threads=1
tran 5p 630n 0 5p
set wr_singlescale
set wr_vecnames
wrdata settle_gain.dat v(rfout) v(en) v(ready) v(readyb) v(gain) v(flat)
.endc
.end
