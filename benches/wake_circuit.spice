* wake-up benches' circuit: supplies, clock, sequencer in cosimulation, reference, amplifier and tone
* The deck sets t_clock and t_reset, drives en_source, gain_source and the tone's gate, and places the
* reference.
.include $ROOT/spice/schwake.spice
.include $ROOT/spice/wake_seq_cosim.spice
.include $ROOT/benches/fixture.spice

Vsupply source 0 pwl(0 0 1u {vdd})
Xsupply source vdd supply
Vsupplyd vddd 0 pwl(0 0 1u {vddd})

* clock and controls through 50 ohm with 200 ps edges
Vclock clock_source 0 pulse(0 {vddd} {t_clock} 200p 200p 12.3n 25n)
Rclock clock_source clk 50
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset + 200p} {vddd})
Rreset reset_source rst_n 50
Ren en_source en 50
Rgain gain_source gain_low 50

Xseq clk rst_n en gain_low en_b en_s1 en_s2 step ready vddd 0 wake_seq_cosim
Xdut rfin rfout iref en_b en_s1 en_s2 step vdd 0 schwake

* -40 dBm available at 4 GHz from 50 ohm while the gate is high
Btone tone 0 v = 6.3246m * v(gate) * sin(2 * pi * 4e9 * time)
Rsource tone rfin 50
Rload rfout 0 50
