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
short: with its holds opened the tone settles 12.5 to 52.5 ns later at four of the five corners. A small sequencer requests the
bias, releases both stages together and then raises a ready flag.

```
                       +---------------------- lna_core ----------------------+
 rfin -|Cin|- Lin --- g -+- M2 gate          lna_inv: M1, M2, Rf1, Rs1 to x   |
                        +- Lg -|Cgn|- gn -- M1 gate                      x ----+-|Cc2|- g2 --+
                        |  lna_keep: x replica -- 20 kohm --> g, x             |            |
                        |            Vb replica -- 20 kohm --> g2 -------------+            |
                        |  lna_hdr: header H1 (vdd to vdd1), vdd1 drain, vcas  |   lna_cas: M3 (g2),
                        +-------------------------------------------------------+   M4 (vcas), Rf2/Cf2
 iref -> lna_bias: mirror x10 -> MB0 -> Vb -- MR1, Rb1 --> gn, Vb -- MR2, Rb2 --> g2     o -- Lload -- vdd
                   clamps: Vb in sleep, gn until en_s1; MBY bypass, release delay       o -|Cout|- rfout
 wake_seq (40 MHz): en -> en_b at once; synchroniser -> en_s1, en_s2, ready
```

## Results

Every figure below comes from the `signoff run signoff/schwake.toml` in .ci/run of commit d6fbdb6
on a clean clone (23 December 2026; the whole of .ci/run took 550 s and ended in SIGNOFF PASS for
both configurations). lna_core, the drawn core (the
inverter, the keeper and the header), is simulated from its layout: Magic's extraction, capacitance
only, with its fingers written as one instance each (see "Drawn core"). lna_cas and lna_bias are not
drawn and are simulated from their xschem schematics with estimated wire loads; signoff therefore
prints every row as "met on the schematic". The sequencer is the kit's cells in the sleep bench and
its RTL in cosimulation in the wake bench. The rows marked "model" come from the Python model
(see "Model"), and the flow rows from the kit's stock OpenROAD flow. "Worst" is over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21, least in band | at least 10 dB | 14.52 dB | 11.76 dB | ss_hot |
| Noise figure, most in band | at most 5 dB | 2.87 dB | 3.67 dB | ss_hot |
| S11, most in band | at most -6 dB | -11.38 dB | -9.22 dB | ff_cold |
| mu, least from 10 MHz to 20 GHz | at least 1 | 1.00001 | 1.00001 | every corner, at the low end |
| Active supply power | at most 25 mW | 12.46 mW | | tt only |
| Power-down current (vdd, iref, vddd) | at most 10 uA | 1.98 uA | 5.87 uA | ff_hot |
| Tone within 1 dB after the enable edge, worse of two wakes | at most 200 ns | 65 ns | 85 ns | ss_hot |
| The same, the design's own limit | at most 100 ns | 65 ns | 85 ns | ss_hot |
| ready after the enable edge | at most 200 ns | 98.33 ns | 98.35 ns | ss_cold |
| ready after the tone has settled | at least 0 ns | 33.3 ns | 13.35 ns | ss_hot |
| Tone gain after wake-up (function) | at least 10 dB | 15.56 dB | 12.73 dB | ss_hot |
| S21 under mismatch, 30 samples | at least 10 dB | 14.13 dB | | tt, worst sample |
| S21 under mismatch at ss_hot and ss_cold, 30 samples each (project row) | at least 10 dB | | 11.49 dB | ss_hot, worst sample |
| Active power under mismatch, 30 samples | at most 25 mW | 13.72 mW | | tt, worst sample |
| Stage 1 alone, least mu | at least 1 | 1.160 | 1.094 | ff_cold |
| Stage 2 alone, least mu | at least 1 | 1.00001 | 1.00001 | every corner, at the low end |
| Keeper start-up, held g over vdd | 0.3 to 0.7 | 0.453 | 0.313 | ss_cold |
| x held before release, against active (project row) | -50 to +160 mV | +77.2 mV | +97.6 mV | ss_hot |
| g held before release, against active (project row) | -50 to +160 mV | +77.7 mV | +97.7 mV | ss_hot |
| g2 held before release, against Vb (project row) | -50 to +150 mV | +49.2 mV | +97.7 mV | ff_cold |
| g2 after a cold power-up, against the keeper's Vb replica (project row) | -20 to +20 mV | -0.003 mV | -0.010 mV | ff_cold |
| Model's S21 at 4 GHz against the whole amplifier | at most 0.5 dB | 0.14 dB | 0.24 dB | ff_cold, model |
| Model's IIP3 at 4 GHz (stretch) | at least -10 dBm | -6.23 dBm | -10.74 dBm | ss_cold, model; missed, gates nothing |
| Sequencer bench, failed checks | 0 | 0 of 947369 | | logic |
| Sequencer reset test, unknown outputs | 0 | 0 | | logic |
| Sequencer reset test, outputs not low in reset (project row) | 0 | 0 | | logic |
| Sequencer after the stock flow, worst setup slack at 5% derate | at least 0 ns | 18.40 ns | | slow corner |
| The same, worst hold slack | at least 0 ns | 0.155 ns | | fast corner |
| Derate applied, early and late | at least 5% | 5% | | |
| Router violations | 0 | 0 | | |

The noise figure comes from .noise at the operating point; nothing here simulates noise in the
clocked circuit. The mu of the whole amplifier and of stage 2 reaches its least at the low end of
the sweep, where the coupling capacitors make both ports reflect almost fully and the two-port is
nearly passive. Keeper start-up has 13 mV of margin at ss_cold.

With the keeper's three hold resistors taken out of the extracted core (a scratch copy, `signoff
sim signoff/schwake.toml wake` at each corner) the held g and x sit 80 to 400 mV below their active
levels, and the tone settles in 67.5 (tt), 120 (ss_cold), 110 (ss_hot), 82.5 (ff_cold) and 90 ns
(ff_hot), against 65, 67.5, 85, 70 and 60 ns with it. At tt the inverter recovers its held nodes
within a few nanoseconds of release, so the keeper shortens the wake-up there by only 2.5 ns.
doc/design_review.rst gives the figures.

Four planted faults are caught in the same run, each a patch in tests/faults applied to a copy. The
keeper's g2 hold wired to the x replica takes g2 -475 to +32 mV off the Vb replica (row
held_g2_sleep). Lg entered as 22 nH takes S21 to -6.8 dB at ss_hot (s21_band), and the model's S21
falls with it. A wrong connection drawn in lna_core fails its LVS, and the clock gate enabled from
the synchroniser alone fails 245345 checks of the sequencer bench. signoff/pending is empty.

doc/datasheet.md is the datasheet for integrating the macro: its ports, supply and reference
needs, wake-up timing, every row at each corner, and plots of S21, S11, noise figure and the
wake-up.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and the tools it
drives (ngspice, xschem, Yosys, Icarus Verilog, OpenROAD) with the IHP SG13G2 kit under PDK_ROOT and
the OpenROAD flow scripts under FLOW_HOME. Only a run whose last line reads SIGNOFF PASS is signed
off. While items stay open it ends with SIGNOFF OPEN.

To run every bench once at typical and print the table of rows:

```
make typical
```

To run the tests (the measurement scripts' pytest cases, then `signoff run` on each configuration in
signoff/):

```
make test
```

Both install the Python packages they need (requirements.txt) and build everything first: the leaf
netlists from xschem, the sequencer on the kit's cells, its image for cosimulation, and the drawn
core's GDS and extracted netlist.

Outside CI, `make flow` runs the sequencer's stock flow alone and `make iip3` runs two tones through
the whole amplifier at tt. After a sign-off run, `make plots RUN=build/signoff/schwake` redraws the
datasheet's plots and `make tables RUN=build/signoff/schwake SOURCE="words naming the run"` rewrites
its tables of rows and model figures.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC-coupled inside |
| rfout | output | RF output into 50 ohm, AC-coupled inside |
| vdd, vss | supply | 1.2 V analog supply, always on, and ground |
| iref | input | 50 uA from the chip's reference while en_b is high, off otherwise |
| en_b, en_s1, en_s2 | input | from wake_seq: bias request, input stage, cascode; high is on |
| clk, rst_n, en | input | wake_seq: 40 MHz clock, asynchronous active-low reset, asynchronous enable |
| ready | output | wake_seq: high once the amplifier has settled |
| vddd | supply | wake_seq's supply, equal to vdd |

en_b doubles as the request to the chip's reference. The vdd pin needs the chip's decap at the
macro: the benches assume 500 pF with 1 ohm in series behind a 1 nH bond wire. Without that damping
the bond wire resonates with the macro's own 15 pF decap near 1.4 GHz and the amplifier is only
conditionally stable there.

## Operation

Awake, every node sits at its operating point: g = d = x (no DC through Rf1 or Rs1), gn and g2 at
Vb, vdd1 one header drop below vdd, vcas at vdd.

In sleep the reference is off and Vb and gn are clamped to ground, so M1 and M3 are off. The bias
resistors Rb1 and Rb2 are opened at their Vb ends by PMOS passes (MR1, MR2), so nothing that the
keeper holds drains into the clamp. H1 is open and a small gated NMOS diode (MDS, MDD) takes the
header's off current from vdd1 to ground, so it does not flow through M2 into x. The keeper holds
g and x at a replica of the active x (a PMOS diode stack from vdd, sunk by a long NMOS stack), and g2
at a replica of Vb (an NMOS diode stack fed by a long PMOS stack), each through 20 kohm. Both
coupling capacitors behind a slow bias path, Cc2 and the g side of Cgn, therefore keep their active
charge. vdd1 has no decap of its own, so its charge cannot empty into g and x at sleep entry. Only
the sequencer's synchroniser and clock gate see the clock.

When en rises, en_b requests the bias at once, and the reference and mirror charge Vb while the
stages are still off. At the second clock edge en_s1 and en_s2 rise together: H1 closes, the gn
clamp lets go, and the cascode's gate vcas rises. For about 15 ns after en_s1 (an RC delay in
lna_bias) the 40 um bypass MBY drives gn straight from Vb, because Rb1 alone would take 10 to 20 ns
to recharge Cgn. MR2 closes only at the end of that delay, so g2 keeps its held charge while x
settles, and then Rb2 (5 kohm, a g2 time constant near 20 ns) takes over. ready rises at the fourth
edge. Sleep entry runs the other way: ready and en_s2 fall first, then en_s1, then en_b.

The keeper's holds are what set the wake-up. Because x returns to its active level within
nanoseconds while g2 follows it through Cc2 and then relaxes only through Rb2, a g2 that is tens of
millivolts off Vb at release costs the tone about 1 dB per 30 mV for several g2 time constants.

## Wake sequencer

wake_seq is a synchroniser flop, a clock gate (sg13g2_lgcp_1) and a two-bit release counter, whose
flops form the synchroniser's second stage. en_b follows en at once, since the bias needs no clock
and has until the stages are released to settle. The gate opens from the synchroniser and stays open
until every output is low. On the way down en_b is held by its own flop until an edge after en_s1
has fallen, so the bias is the last to go. If en toggles mid-sequence the count restarts, and ready
never rises sooner than four edges after the last rising en that the synchroniser has seen.

| Output | Function | Clock edge after en | At the worst phase | Sleep entry, after en falls |
|---|---|---|---|---|
| en_b | bias request | none (follows en) | 0 ns | 98 ns |
| en_s1 | input stage | 2 | 48 ns | 73 ns |
| en_s2 | cascode | 2 | 48 ns | 48 ns |
| ready | amplifier settled | 4 | 98 ns | 48 ns |

The worst phase has en 2 ns after a clock edge, so the next edge comes 23 ns later.

`make seq` synthesises rtl/wake_seq.sv with Yosys to the kit's cells (build/syn/wake_seq.spice,
for the sleep bench) and compiles it for ngspice's d_cosim (build/seq/wake_seq.vvp, for the wake
bench). The testbench compares the RTL and the synthesised netlist with a cycle-count model at every
clock edge over 2500 random en segments with a fixed seed, including full sleep entries, and checks
that only en_b moves between clock edges, and only with en or rst_n.

`make flow` (flow/run.py) takes rtl/wake_seq.sv through the stock OpenROAD flow scripts under
FLOW_HOME for ihp-sg13g2, from synthesis to the final GDS, in build/flow. Synthesis reads the
SystemVerilog with slang and maps the clock-gate module onto sg13g2_lgcp_1 with syn/wake_seq_cells.v,
as our own synthesis does. The kit's Liberty and the platform mark that cell dont_use, so
flow/config.mk takes it off the platform's list. flow/wake_seq.sdc sets the 25 ns clock and a 5% derate, early and late. en and rst_n are
asynchronous, so their paths are bounded to one period and get no hold check. The flow repairs and
times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin
of 0.1 ns. The die is 140 um square around a 100 um core, because the platform's power ring needs
the room. The clock tree has clusters of at most 8 (Liberty's fanout limit), the routing tracks sit
on the cells' 0.48 by 0.42 um grid, and the fill has no decap cells. The router's seed is fixed and
the flow runs on two cores.

The script prints four figures and exits non-zero if the flow fails or any of them cannot be read.
The slacks are the flow's final timing (worst over both corners, on its extracted parasitics), and
the derate is read back from the SDC that this timing loaded. From `signoff sim signoff/schwake.toml
flow --out build/flowsim`, which took 47 s of wall-clock time:

| Figure | Limit | Value | Worst path |
|---|---|---|---|
| setup_slack_ns | at least 0 | 18.40 ns | bias_hold to en_b, slow corner |
| hold_slack_ns | at least 0 | 0.155 ns | sync_first to en_s2 through a hold buffer, fast corner |
| derate_pct | at least 5 | 5 | |
| route_violations | 0 | 0 | |

The planted logic fault (tests/faults/seq_gate_from_sync.patch) enables the clock gate from sync_first
alone. A sleep entry then leaves every output high, and the sequencer bench counts 245345 failed
checks on the RTL and on the netlist alike (the sign-off run under "Results").

## Benches

Every bench feeds vdd through a bond wire and the chip's decap, and the RF ports through 50 ohm.
The reference is a 50 uA source gated by en_b with a 2 ns edge.

| Bench | What it runs | Figures | Time at tt |
|---|---|---|---|
| sp | S-parameters, 2 MHz to 20 GHz | s21_min_db, s11_max_db, mu_min | 3.1 s |
| stages | each stage alone between 50 ohm ports | mu1_min, mu2_min | 3.3 s |
| noise | .noise, 3.1 to 4.8 GHz | nf_max_db | 2.9 s |
| power | transient, all stages on | p_active_mw | 3.5 s |
| keep | cold power-up with en low, 20 us | hold_frac, start-up time | 8.0 s |
| sleep | sequencer on kit cells, clock running | i_sleep_ua and its parts | 58 s |
| wake | sequencer in d_cosim, -40 dBm tone at 4 GHz, two wakes | t_settle_ns, t_ready_ns, tone_gain_db, held nodes | 353 s |
| model | the Python model (see "Model") | s21_err_db, iip3_dbm and the model's own figures | 34 s |
| flow | wake_seq through the stock OpenROAD flow, no corners | setup_slack_ns, hold_slack_ns, derate_pct, route_violations | 47 s |

The times are the wall-clock time of `signoff sim signoff/schwake.toml BENCH --corner tt --samples 0`
with the extracted core, one bench after another on this 8-core machine with nothing else running.
The plan allowed 20 s for each of the first five benches, 60 s for sleep and 180 s for wake: the
wake bench, which now wakes twice and simulates the tone around both wakes, is twice over its aim.

The measurement scripts (schwake/measure) turn the decks' Touchstone and wrdata files into figures.
They are tested in tests/ against a matched resistive pad and an RC-shaped tone with known answers.
The noise bench keeps its source resistor silent and the script adds the 290 K source noise, because
an instance temperature does not set a resistor's noise temperature in ngspice.

## Model

The Python model (schwake/model) is the `model` bench in signoff/schwake.toml. It runs at each
sign-off corner on the same netlist as the benches, so lna_core comes in extracted. It splits the
amplifier at g and x into three two-ports:

| Block | Contents | Taken from |
|---|---|---|
| lna_match | Cin and Lin | S-parameters and noise |
| lna_stage1 | Lg and Cgn, lna_core, the vcas decap | S-parameters, noise, two tones |
| lna_stage2 | Cc2, lna_cas, Lload, Cout | S-parameters, noise, two tones |

Each block is simulated between 50 ohm ports with its bias from its own lna_bias. The blocks are
cascaded as ABCD matrices with their chain-form noise correlation (C = C1 + A1 C2 A1^H). Each block's
noise correlation is fitted to .noise runs from four source impedances (50, 20 and 125 ohm, and
50 ohm with 2 nH), since ngspice gives no noise parameters of its own. The intercept comes from
a two-tone run at 3.9 and 4.1 GHz. For stage 1 the tones are -25 dBm from 50 ohm, with stage 2 as
its load, and stage 2 is driven at x. Each stage's a1 and a3 then give its intercept, and the two
intercepts are combined with 1/A^2 = 1/A1^2 + a1^2/A2^2.

The wake-up part starts from a release transient without the tone. en_b rises at 0 and the stages
are released at 48 ns, the worst clock phase. From it the model fits gn's and g2's decay to their
active levels. Each decay is fitted where it still costs between 0.1 and 3 dB of gain, using the
gain's slope against that node from two S-parameter runs with the node moved by +-20 mV. The tone
is taken as settled once the summed gain error stays within 1 dB. The whole amplifier's S21 is
simulated in the same run, and the bench prints the model's error at 4 GHz against it (s21_err_db,
at most 0.5 dB). Every figure it prints is marked as coming from the model, and it exits non-zero
when a simulation fails. One corner takes about 35 s.

`make iip3` runs two tones through the whole amplifier at tt, outside CI, with the
review configuration's iip3 bench and schwake/measure/intercept.py. The model and this run agree
within 0.3 dB (figures in doc/design_review.rst, "Model").

## Drawn core

lna_core (the inverter, the keeper and the header) is drawn by layout/lna_core.tcl, one Magic script
that places the kit's device generators and wires them. M1 (120 fingers) and M2 (80 fingers) are
single rows with end dummies, M2 flipped above M1 so their gate bands face each other, with Metal2
bars joining the drain straps into one short d node. H1 sits in five rows of 100 fingers directly
above M2, sharing its n-tap, with seven Metal2 bars as the vdd1 strap and its driver beside the
gate bar. The keeper's four stacks run as rows below, in the same orientation as M1 and M2, with the
three hold resistors along the bottom. Every port is labelled on metal in the top cell. `make layout`
writes build/layout/lna_core.gds, and layout/extblock.py adds the EXTBlock layer over each rppd,
which Magic leaves out.

![lna_core](doc/lna_core.png)

signoff/lna_core.toml judges the drawn core alone: zero DRC errors in the kit's deck, an LVS match
against the leaves without their estimated wire loads, and its own row on benches/core.sp (gain from
both gates to x at 4.8 GHz, at least 10.5 dB; 11.83 dB at ss_hot extracted against 13.13 dB on the
schematic, from `signoff run signoff/lna_core.toml`).

In signoff/schwake.toml lna_core stands in place of its three leaves, simulated from its layout.
Magic writes each finger of a multi-finger device as a device of its own (787 MOS in lna_core), and
the wake bench on that netlist had not finished after 20 minutes. `make layout` therefore takes
signoff's extraction (`signoff extract signoff/lna_core.toml lna_core`) and writes the fingers that
share all their nets and sizes as one instance with m set to their number
(layout/merge_fingers.py, build/pex/lna_core.spice, 69 MOS). The kit's model multiplies currents,
charges and mismatch by m, so the core bench gives the same 11.83 dB at ss_hot on it as on Magic's
netlist; every wiring capacitance is copied unchanged. For a netlist given in place of its own
extraction, signoff requires an LVS match with the schematic and at least half of Magic's
capacitance.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout | the Magic script that draws lna_core, its GDS fix, the finger merge of its extraction and the picture script |
| xschem | leaf schematics: lna_inv, lna_keep, lna_hdr, lna_cas, lna_bias |
| spice | the levels above (lna_core, schwake), the coil model and the sequencer's cosimulation wrapper |
| rtl, syn, tb | wake_seq, its synthesis script and its testbenches |
| flow | wake_seq's inputs to the stock OpenROAD flow and the script that runs it |
| benches | ngspice decks of the sign-off benches |
| schwake/measure | S-parameter, noise-figure and settling scripts |
| signoff | sign-off configurations, the copy of the locked rows, and the pending list |
| tests | measurement-script tests, their decks in tests/cases, and the planted faults in tests/faults |
| review | review runs kept out of CI, with corner crossings |
| doc | design review table and design failure notes |

The Python packages named for this work (numpy, scipy, scikit-rf) all install from PyPI as named.
