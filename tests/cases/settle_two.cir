Two wakes of a 4 GHz tone with known settling, for the settling script
* en rises at 30 ns, falls at 330 ns and rises again at 430 ns.
* ready rises 150 ns after the first edge and 120 ns after the second; readyb the other way round.
Ven en 0 pwl(0 0 29.95n 0 30.05n 1.2 329.95n 1.2 330.05n 0 429.95n 0 430.05n 1.2)
Vready ready 0 pwl(0 0 179.95n 0 180.05n 1.2 339.95n 1.2 340.05n 0 549.95n 0 550.05n 1.2)
Vreadyb readyb 0 pwl(0 0 149.95n 0 150.05n 1.2 339.95n 1.2 340.05n 0 579.95n 0 580.05n 1.2)

* slow first: 20 dB with a 20 ns envelope, then 14 dB with a 5 ns envelope
Bfirst first 0 v = sin(2*pi*4e9*time) * (31.6228m * u(time-30n) * u(330n-time) * (1 - exp(-(time-30n)/20n)) + 15.8489m * u(time-430n) * (1 - exp(-(time-430n)/5n)))
Rfirst first 0 50

* slow second: 14 dB with a 5 ns envelope, then 20 dB with a 20 ns envelope
Bsecond second 0 v = sin(2*pi*4e9*time) * (15.8489m * u(time-30n) * u(330n-time) * (1 - exp(-(time-30n)/5n)) + 31.6228m * u(time-430n) * (1 - exp(-(time-430n)/20n)))
Rsecond second 0 50

.control
set num_threads=1
tran 5p 730n 0 5p
set wr_singlescale
set wr_vecnames
wrdata settle_two.dat v(en) v(ready) v(readyb) v(first) v(second)
.endc
.end
