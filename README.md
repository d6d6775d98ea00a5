# schwake

schwake is a duty-cycled low-noise amplifier for 3.1 to 4.8 GHz, a hard macro on IHP SG13G2 for the
first stage of an always-listening ultra-wideband receiver. It gives at least 10 dB of gain across
the band, draws microamps when powered down, and wakes up within 200 ns of its enable. It runs on
sg13_lv devices from 1.2 V (1.08 to 1.32 V, -40 to 85 C).

The input stage is a current-reuse CMOS inverter with resistive shunt feedback. Its coil Lg sits at
the NMOS gate only, so the PMOS and NMOS gate capacitances are tuned apart. A cascode with shunt
feedback into an LC tank drives the 50 ohm output. While asleep, a microamp keeper holds the input
and interstage coupling nodes at replicas of their active levels, so the coupling capacitors keep
their charge and a wake-up starts at the operating point. The keeper is what makes the wake-up
short, from every state that duty cycling leaves. A small sequencer requests the bias, releases
both stages together and then raises a ready flag.

```
                       +---------------------- lna_core (drawn) ------------------+
 rfin -|Cin|- Lin --- g -+- M2 gate          lna_inv: M1, M2, Rf1, Rs1 to x       |
                        +- Lg -|Cgn|- gn -- M1 gate                      x --------+-|Cc2|- g2 --+
                        |  lna_keep: x replica -- 20 kohm --> g, x                 |            |
                        |            Vb replica -- 20 kohm --> g2 -----------------+            |
                        |  lna_hdr: header H1 (vdd to vdd1), vdd1 drain, vcas      |  lna_cas (drawn):
                        +-----------------------------------------------------------+  M3 (g2), M4 (vcas),
 iref -> lna_bias (drawn): mirror x10 -> MB0 -> Vb -- MR1, Rb1 --> gn                  Rf2/Cf2, Rd/Cd
                           Vb -- MR2, Rb2 --> g2                                      o -- Lload -- vdd
                           clamps: Vb in sleep, gn until en_s1; MBY bypass, delay     o -|Cout|- rfout
 wake_seq (40 MHz): en -> en_b at once; synchroniser -> en_s1, en_s2; ready while en is high
```

The three drawn blocks are simulated from their layouts in every row. The coils, the coupling
capacitors (Cin, Cgn, Cc2, Cout) and the decaps of spice/schwake.spice are kit devices outside every
drawn block, to be drawn with the macro.

## Results

<!-- results: begin -->
<!-- results: end -->

doc/datasheet.md is the integrator's page: ports, supply, reference and clock needs, wake-up timing,
every row at each corner, and plots. doc/design.md explains how the amplifier, the keeper and the
sequencer work and how they are checked. doc/design_review.rst keeps every review case with the run
that covers it, and doc/failures.md every design failure met with its cause and fix.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and the tools it
drives: ngspice 45 with its d_cosim code models, Icarus Verilog 13.0 (the version whose vvp runtime
ngspice loads; the build stops with a message naming both versions when iverilog on PATH is
another), xschem, Yosys with slang, Magic, KLayout and OpenROAD, with the IHP SG13G2 kit under
PDK_ROOT and the OpenROAD flow scripts under FLOW_HOME. Only a run whose last line reads SIGNOFF
PASS is signed off. While items stay open it ends with SIGNOFF OPEN.

To run every bench of every configuration once at tt, side by side, with each bench's rows printed
as it ends and one verdict line (6.5 minutes on 8 cores once built):

```
make typical
```

To run the tests (the measurement scripts' pytest cases, then `signoff run` on each configuration in
signoff/):

```
make test
```

Both install the Python packages they need (requirements.txt) into build/venv and build everything
first: the leaf netlists from xschem, the sequencer on the kit's cells, its image for cosimulation,
and each drawn block's GDS and extracted netlist.

Outside CI, `make flow` runs the sequencer's stock flow alone, `make iip3` runs two tones through
the whole amplifier at tt, and `make png` redraws the layout pictures. After .ci/run,
`make plots RUN=build/signoff/schwake` redraws the datasheet's plots and
`make tables RUN=build/signoff/schwake` rewrites the datasheet's tables and the results above, named
after the commit and date that .ci/run recorded.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout | one Magic script per drawn block, their shared procedures, the GDS fix, the finger merge and the picture script |
| xschem | leaf schematics: lna_inv, lna_keep, lna_hdr, lna_cas, lna_bias |
| spice | the levels above (lna_core, schwake), the coil model and the sequencer's cosimulation wrapper |
| rtl, syn, tb | wake_seq, its synthesis script and its testbenches |
| flow | wake_seq's inputs to the stock OpenROAD flow and the script that runs it |
| benches | ngspice decks of the sign-off benches |
| schwake/measure | S-parameter, noise-figure, settling and two-tone scripts |
| schwake/model | the Python model |
| signoff | sign-off configurations, the copy of the locked rows, and the pending list |
| tests | measurement-script and model tests, their decks in tests/cases, and the planted faults in tests/faults |
| review | review runs kept out of CI, with corner crossings |
| doc | datasheet, design, design review, failure notes, their plots and generators |

The Python packages named for this work (numpy, scipy, scikit-rf) all install from PyPI as named.
