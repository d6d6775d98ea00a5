# Design failures

Each entry is a failure met while building schwake, with its cause and the fix. Figures name the
run that showed them.

## Supply resonance made the whole amplifier potentially unstable

The first sp run at tt, with the bond wire (1 nH, 0.3 ohm) feeding only the macro's 15 pF vdd decap,
gave mu = 0.93 near 1.4 GHz. With the bond inductance set to 1 pH the same run was stable, so the
cause was the bond wire resonating with the on-chip decap, which couples stage 2's current back into
the input stage through vdd and H1. A damped decap inside the macro (10 ohm and 30 pF) only moved the
dip to 2 GHz (mu = 0.96). The fix is at the chip level: the supply network of every bench now has
the chip's own decap, 500 pF with 1 ohm in series, at the macro's vdd pin, and the datasheet states
it as an integration requirement. mu then stays above 1.1 above 1 GHz at tt.

## Stage 1 alone is only conditionally stable

The stages bench at tt gives mu1_min = 0.58 near 6.7 GHz for the inverter stage between 50 ohm
ports, although the whole amplifier is stable. The shunt-feedback inverter has |S12 S21| of about
0.5 across the band, and with a 50 ohm load at x its input match is poor (|S11| about 0.6), so
mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|) stays below 1. Attempts, all at tt:

1. Lg from 1.5 nH to 1.0 and 0.5 nH: mu1_min 0.57 and 0.59.
2. Lin from 0.8 nH to 0.4 nH, and Cgn from 3 pF to 0.6 pF: mu1_min 0.51 and 0.59.
3. Rf1 from 600 ohm to 1.2 and 2.0 kohm: mu1_min 0.44 and 0.36, because S11 grows faster than S12
   falls.

The row stage1_mu stays open with its best figure. A fix needs loss at x or at g in stage 1 alone,
which costs gain and noise in the whole amplifier, and has not been tried yet.

## The keeper's trip point sat above the active x

A replica of equal stacks (2 + 2 minimum devices) trips at 0.575 V at tt, against an active x of
about 0.50 V, and draws 6.2 uA at ff_hot. Stacking twice as many PMOS as NMOS (8 + 16) brings the
trip point to 0.546 V and the current to 0.23 uA at tt and 0.96 uA at ff_hot (operating points of
the replica alone). The remaining 47 mV is the step that x takes when the header closes.

## Bias resistors too slow behind the gn clamp

With Rb1 and Rb2 at 3 kohm, the gn clamp draws most of MB0's current while en_s1 is low, Vb sags to
0.57 V, and gn was still 19 mV below Vb 25 ns after release at tt (27 mV at ss_cold), with g2 also
9 to 12 mV low. Both resistors are now 1.5 kohm, which roughly halves those errors.

## ngspice traps met in the benches

- `wrs2p` writes nothing and prints "No Rbase vector given" unless `let Rbase = 50` comes first.
- An instance `temp=16.85` on a resistor did not give 290 K noise: the measured noise temperature
  was 317 K. The noise bench now keeps both resistors silent and the noise-figure script adds the
  290 K source noise itself (F = 1 + inoise^2 / 4kT0Rs).
- A sweep `dec N 10meg 20g` stops short of 20 GHz, so the mu band was not covered; the benches sweep
  from 2 MHz, whose decades land on 20 GHz.
- The sleep bench with the sequencer on kit cells stopped with "timestep too small" at the clock
  edges whenever the maximum step was 5 ns or more with reltol = 1e-4. A 2 ns maximum step works;
  the default reltol also ran but read the vddd current 12% low (1.52 against 1.72 uA at tt). The
  bench keeps reltol = 1e-4 and a 2 ns step, and clocks only the last microsecond.
- The first wake deck used `tran 5p`, which ngspice also takes as the largest step, over 25 us of
  sleep. A 10 ns step gives the same figures (tone gain 14.075 dB, settling 107.5 ns at tt) as a run
  held to 12.5 ps steps during the tone, in 2 minutes.
