4 GHz tone records with known settling, for the settling script
* en is high from the start, falls at 5 ns and rises through half its level at 30 ns.
* ready pulses once before the enable edge and then rises at 150 ns.
Ven en 0 pwl(0 1.2 5n 1.2 5.1n 0 29.95n 0 30.05n 1.2)
Vready ready 0 pwl(0 0 10n 0 10.1n 1.2 12n 1.2 12.1n 0 149.95n 0 150.05n 1.2)
Vlow low 0 0

* 20 dB into the load, envelope 1 - exp(-t/20n) from the edge
Brfout rfout 0 v = 31.6228m * u(time-30n) * (1 - exp(-(time-30n)/20n)) * sin(2*pi*4e9*time)
Rrfout rfout 0 50

* 10 dB, settled by 30 ns, then a 5 ns dip to half amplitude 150 ns after the edge
Blate late 0 v = 10m * u(time-30n) * (1 - exp(-(time-30n)/4n)) * (1 - 0.5*u(time-180n)*u(185n-time)) * sin(2*pi*4e9*time)
Rlate late 0 50

* 20 dB, overshoot envelope 1 + 0.5 exp(-t/20n)
Bover over 0 v = 31.6228m * u(time-30n) * (1 + 0.5*exp(-(time-30n)/20n)) * sin(2*pi*4e9*time)
Rover over 0 50

* 20 dB from the start, so settled before the edge
Bsteady steady 0 v = 31.6228m * sin(2*pi*4e9*time)
Rsteady steady 0 50

.control
set num_threads=1
tran 5p 430n 0 5p
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(rfout) v(en) v(ready) v(late) v(over) v(steady) v(low)
.endc
.end
