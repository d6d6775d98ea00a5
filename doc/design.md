# schwake design

schwake amplifies 3.1 to 4.8 GHz in two stages and sleeps between packets. The first stage is a
current-reuse CMOS inverter (M1, M2) with shunt feedback through Rf1 and a series Rs1 to its output
x. Its coil Lg sits at M1's gate only, behind Cgn, so the NMOS and PMOS gate capacitances are tuned
apart and M1 gets its own bias. The second stage is a cascode (M3, M4) with shunt feedback (Rf2,
Cf2) into an LC load (Lload, with Rd and Cd to lower its Q). A bias block (lna_bias) multiplies the
chip's 50 uA reference by ten into the unit finger of M1 and M3. The whole amplifier is drawn
except its coils, coupling capacitors and decaps, which the macro adds around the drawn blocks.

This page explains how the amplifier works and how it is checked. The integrator's figures are in
the datasheet, and every review case with its covering run is in the design review.

## Operation

Awake, every node sits at its operating point. g, d and x are equal (no DC flows in Rf1 or Rs1), gn
and g2 sit at Vb, vdd1 is one header drop below vdd, and vcas is at vdd.

In sleep the reference is off and Vb and gn are clamped to ground, so M1 and M3 are off. The bias
resistors Rb1 and Rb2 are opened at their Vb ends by PMOS passes (MR1, MR2), so nothing that the
keeper holds drains into the clamp. The header H1 is open, and a small gated NMOS diode (MDS, MDD)
takes its off current from vdd1 to ground, so it does not flow through M2 into x. The keeper holds
g and x at a replica of the active x, and g2 at a replica of Vb, each through 20 kohm. Both coupling
capacitors behind a slow bias path, Cc2 and the g side of Cgn, therefore keep their active charge.
vdd1 has no decap of its own, so its charge cannot empty into g and x at sleep entry. Only the
sequencer's synchroniser and clock gate see the clock.

When en rises, en_b requests the bias at once, and the reference and the mirror charge Vb while the
stages are still off. At the second clock edge en_s1 and en_s2 rise together: H1 closes, the gn
clamp lets go, and the cascode's gate vcas rises. For about 15 ns after en_s1 (an RC delay in
lna_bias) the 40 um bypass MBY drives gn straight from Vb, because Rb1 alone would take 10 to 20 ns
to recharge Cgn. Over the same window a 4 um pass (MBY2) pins g2 to Vb, so Cc2 takes x's settled
charge whatever the keeper left on g2, and MR2 closes at the end of the delay, after which Rb2
(5 kohm) holds g2 at Vb. ready rises at the fourth edge. When en falls, ready drops with it, and the sequencer turns the stages off in reverse order:
en_s2 first, then en_s1, then en_b.

## The keeper

The keeper is what sets the wake-up time once it has settled, whatever came before the sleep. It
holds g, x and the g side of Cgn near their active levels, so x returns to its level within
nanoseconds of the release. g2 follows x through Cc2, and a g2 left tens of millivolts off Vb costs
the tone about 1 dB per 30 mV. MBY2 therefore pins g2 to Vb over the release window, so Cc2 ends
the window holding x's active charge and Rb2 has nothing left to remove. This matters most where
the keeper's Vb replica misses Vb: it is a long PMOS stack into a diode stack, whose current rises
with the supply, so at slow devices, 1.32 V and -40 C it holds g2 about 110 mV above Vb. Before
MBY2 that offset took 40 ns to relax through Rb2, and the tone settled at 90 ns there.

The keeper's x replica is a stack of nine minimum PMOS diodes from vdd, so it follows vdd and M2's
threshold as the active x does. Below it an NMOS diode (MND, 0.3 by 0.6 um) sits over a sink of
three long NMOS with their gates at vdd. The diode keeps the replica's output at least one NMOS
threshold above the sink, and that threshold is highest at ss_cold, where the held g is nearest its
lower limit of 0.3 vdd. Without it the sink, which passes less current when hot, let the hold rise
60 mV from ss_cold to ss_hot. The Vb replica is an NMOS diode stack fed by a long PMOS stack. The x
replica is drawn in M2's row, in M2's orientation, with a shorted dummy at each end, since its
tracking of M2's Vsg sets both the start-up level and the held x.

The held levels sit above the active ones on purpose: x by 10 to 113 mV, so the held g stays above
0.3 vdd at ss_cold, where the active x is only 0.28 vdd, and g2 by 5 to 97 mV, where an error costs
the tone least. With the hold resistors opened, the nodes left by a power-up sit far below their
active levels, and even with MBY2 the tone then settles 17.5 ns later at ss_cold (95 ns), with
ready only 3.35 ns after it. After an active period the opened nodes keep most of their charge for
many microseconds. The design review ("Keeper opened" and "Keeper opened with MBY2") gives the
figures at every corner.

## Gain step

A strong channel asks for the low gain with gain_low, and the sequencer applies it as step. Stage 1
gives nearly all of the voltage gain (x over g is 14.5 dB at ss_hot, o over x only 0.4 dB), and M1
has about 80 mV of headroom at the slow corners, so a strong tone first compresses at x. The low
gain therefore cuts the swing at x, where stage 1 sets it, and takes the rest of its step at the
output tank, where a shunt costs nothing in high gain.

| Devices | Block | In low gain |
|---|---|---|
| Cx (26 um MIM) and MX (NMOS, 12 um) | lna_step | shunt x to ground through Cx and MX's on-resistance |
| Rp (about 25 ohm) and MF (NMOS, 12 um) | lna_step | feed x back to g beside Rf1, Rp on g's side |
| Ro (10 ohm) and MO (PMOS, 40 um) | lna_cas | shunt the output tank to vdd |
| MBS (one unit finger), MSA and MSB | lna_bias | the mirror's diode grows from 10 to 11 unit fingers |

The shunt at x alone raises stage 1's input resistance and the feedback alone lowers it, so
together they keep S11 at -10.5 dB or better in low gain. The figures in this section are the
sign-off run's that the datasheet names, with every block extracted, unless they say otherwise. With MBS in the mirror, M1 and M3 carry
10/11 of their current, which takes a little more gain and makes the low gain draw 6% less than the
high gain (0.94 of it in the power bench at tt). Without it the shunt at o, by lifting o a few mV
towards vdd, made the low gain draw a hair more than the high gain (doc/failures.md).

The switches are gated in lna_step: on1 (step and en_s1) drives MX and MF, and shunt_n (not step
and en_s2) drives MO. MSA (step) and MSB (en_s1) in series switch MBS. In sleep every switch is open
whatever step holds. None of them sits on a DC path, since Cx blocks x's DC, x and g sit at the
same DC level and o sits within Lload's drop of vdd, so a gain change moves only Vb, by about
10 mV. The tone is within 1 dB of its new level 2 ns after the edge at which step moves, at the
second clock edge after gain_low, which makes 50 ns from gain_low at the worst phase.

In high gain the open switches still load x and g. The review bench step_cost measures what they
cost, against copies of the sign-off netlist with the step's devices and their own wiring cut out
of the extracted core. Rp sits on g's side of MF, because capacitance at g costs about a tenth of
what it costs at x (0.009 against 0.093 dB per 10 fF at ss_hot). The cost still sits just above the
0.3 dB planned for the step, and signoff/pending gives the figure. The design review ("The step's
cost") keeps every drawing and what each cost.

## Wake sequencer

wake_seq is a synchroniser flop for en and one for gain_low, a clock gate (sg13g2_lgcp_1) and a two-
bit release counter, whose flops form the synchronisers' second stage. en_b follows en at once,
since the bias needs no clock and has until the stages are released to settle. The gate opens from
en's synchroniser and stays open until every output is low. On the way down en_b is held by its own
flop until an edge after en_s1 has fallen, so the bias is the last to go. If en toggles mid-sequence
the count restarts, and ready never rises sooner than four edges after the last rising en that the
synchroniser has seen.

The counter learns of a falling en one edge late, so its settled flag can still rise just after en
has gone (en high across three edges and low just before the fourth, for example). ready is
therefore the settled flag gated by en and by the synchroniser's latest sample of en. It rises only
at an edge that found en high, and drops the moment en falls.

The datasheet gives each output's timing after en rises and after it falls.

The ports are placed in this order:

| Port | Direction | Function |
|---|---|---|
| clk | input | 40 MHz clock, free running |
| rst_n | input | reset, active low, asynchronous |
| en | input | wake request, asynchronous |
| gain_low | input | gain request, asynchronous, high asks for the low gain |
| en_b | output | bias request |
| en_s1, en_s2 | output | stage enables |
| step | output | gain mode to the amplifier's step switches, high selects the low gain |
| ready | output | the amplifier has settled in the requested gain (after power-up, once the datasheet's wait has passed) |

gain_low passes its own synchroniser flop on the free clock, beside en's, and step is a flop of
the gated clock loaded from that synchroniser. step is low in reset and holds its value while
asleep. It is loaded at the release edge together with en_s1 and en_s2, so a wake lands in the
gain that was sampled with en and the amplifier never switches mode after its release. While
awake, step follows the synchroniser at every edge, so a change of gain_low reaches step at the
second edge after it. ready falls at the first edge, where the synchroniser disagrees with step,
and the edge at which step moves starts the settling count again just as a release edge does. For
example, with gain_low falling 2 ns after a clock edge while awake, ready falls 23 ns later, step
moves at 48 ns and ready rises again at 98 ns, the same 98 ns that a wake takes from en. During a
sleep entry step holds, whatever gain_low does, and the next release loads it afresh.

The synchronisers run on the free clock and so change ahead of the gated flops at every edge. Two
races follow from this. After a one-edge en low pulse, sync_first rises at the same edge where
settled falls, and after a gain change the compare of the synchroniser with step turns true again
(step takes the change, or gain_low has gone back) at the same edge where settled falls. Either
race would let ready glitch high for a moment. A flop on the falling edge of the gated clock
(ready_block) therefore records a low sync_first or a disagreement half a period earlier, and holds
ready low across that edge. It sits behind the clock gate, so it costs nothing in sleep. The gain
synchroniser is the one flop that the mode adds on the free clock, and it raises the sleep bench's
vddd current at ff_hot from 1.67 to 2.59 uA, with the whole amplifier's sleep current at 7.16 uA
against the limit of 10 uA (`signoff sim signoff/schwake.toml sleep --corner ff_hot`, before and
after the mode).

`make seq` synthesises rtl/wake_seq.sv with Yosys to the kit's cells (build/syn/wake_seq.spice, for
the sleep bench) and compiles it for ngspice's d_cosim (build/seq/wake_seq.vvp, for the wake
benches). The build stops unless iverilog is the Icarus version whose vvp runtime ngspice loads,
because that runtime refuses an image from any other version. The testbench compares the RTL and the
synthesised netlist with a cycle-count model at every clock edge. It runs a directed wake and sleep,
a directed wake into low gain with an awake change back, en pulses of 20 to 120 ns at every
nanosecond of clock phase, and 2500 random en segments with a fixed seed while gain_low toggles on
its own random schedule. Gain changes are swept at every nanosecond of clock phase from three
periods before a rising or falling en to eight after it, which covers changes in sleep, at the
release edge, while awake and during a sleep entry, each with a second toggle one to four periods
later or none. The bench checks that only en_b and ready move between clock edges, and only with en
or rst_n, that ready never rises while en is low or sooner than four edges after the last change of
the gain synchroniser, and that ready is never high while step disagrees with that synchroniser.
Every input edge sits at least a quarter of a nanosecond from both clock edges, so the model and the
synchronisers sample the same value and no edge coincides with the checks on the falling clock.

`make flow` (flow/run.py) takes rtl/wake_seq.sv through the stock OpenROAD flow scripts under
FLOW_HOME for ihp-sg13g2, from synthesis to the final GDS, in build/flow. Synthesis reads the
SystemVerilog with slang and maps the clock-gate module onto sg13g2_lgcp_1 with
syn/wake_seq_cells.v, as our own synthesis does. The kit's Liberty and the platform mark that cell
dont_use, so flow/config.mk takes it off the platform's list. flow/wake_seq.sdc sets the 25 ns clock
and a 5% derate, early and late. en, gain_low and rst_n are asynchronous, so their paths are bounded
to one period and get no hold check. The flow repairs and times the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners together, with a hold margin of 0.1 ns. The die is 140 um square
around a 100 um core, because the platform's power ring needs the room. The clock tree has clusters
of at most 8 (Liberty's fanout limit), the routing tracks sit on the cells' 0.48 by 0.42 um grid,
and the fill has no decap cells. The router's seed is fixed and the flow runs on two cores. The
script prints the worst setup and hold slack over both corners, the derate read back from the SDC,
and the router's violations, and exits non-zero if the flow fails or any figure cannot be read. The
worst setup path starts at ready_block, which is launched on the falling edge and so has half a
period less to reach the ready port than the other flops. It has 5.96 ns of slack at the slow
corner, and the worst hold slack is 0.105 ns from step to the counter at the fast corner (`signoff
sim signoff/schwake.toml flow --corner tt` on the gain-mode RTL). The path is timed as it stands,
although ready_block only ever changes while ready is already held low.

## Benches

Every bench feeds vdd through a bond wire and the chip's decap, and the RF ports through 50 ohm. The
bench reference stands for the chip's reference. It is a PMOS mirror of 8 by 1 um devices from a
bench current of 50 uA up to 27 C that rises 20% to 85 C, as the datasheet asks of the chip,
switched off by a kit PMOS that pulls the mirror's gate to the supply while en_b is low, with a
cap_cmim filter on that gate. It has finite output resistance: a DC sweep of the mirror alone in a
scratch deck, not kept, moved its current 3% between 0.3 and 0.6 V at the slow corners, and in the
power bench it delivers 49.1 to 60.2 uA over the five corners (58.3 of 60 uA at ss_hot, where the
iref pin sits at 0.61 V). With the default
filter it came within 5% of its current 6.4 ns after en_b in a scratch copy of the review run
wake_reference at ss_hot. The sleep and power benches measure the current into the iref pin itself, not the
reference's own supply.

| Bench | What it runs | Figures | Time at tt |
|---|---|---|---|
| sp | S-parameters, 2 MHz to 20 GHz | s21_min_db, s11_max_db, mu_min | 7 s |
| stages | each stage alone between 50 ohm ports | mu1_min, mu2_min | 7 s |
| noise | .noise, 3.1 to 4.8 GHz | nf_max_db | 6 s |
| power | transient, all stages on | p_active_mw, v_iref | 11 s |
| keep | cold power-up with en low, 20 us | hold_frac, start-up time, g2 against its replica | 12 s |
| sleep | sequencer on kit cells, clock running | i_sleep_ua and its parts | 195 s |
| wake | sequencer in d_cosim, -40 dBm tone at 4 GHz, wakes after power-up and after a 500 ns sleep | t_settle_ns, t_ready_ns, tone_gain_db, held nodes | 435 s |
| rewake | as wake, wakes after an active period and a one-cycle sleep, and after a 16 us sleep | the same | 538 s |
| gain | as wake with gain_low high from power-up: a wake into the low gain, then gain_low falls and rises again while awake, each edge at the worst phase | t_settle_ns, t_change_ns, ready's drop and return | 453 s |
| compress | three amplifiers in low gain, one tone at 4 GHz at -40, -20 and -15 dBm | compression_20dbm_db, compression_15dbm_db | 93 s |
| model | the Python model (see "Model") | s21_err_db, iip3_dbm and the model's own figures | 85 s |
| seq_bench, seq_reset | the sequencer's testbench and reset test in Icarus, no corners | failures, checks, unknown outputs | 12 s and 1 s |
| flow | wake_seq through the stock OpenROAD flow, no corners | setup_slack_ns, hold_slack_ns, derate_pct, route_violations | 64 s |
| core | lna_core from 50 ohm through lna_match, Lg and Cgn, biased by lna_bias, into stage 2 | gain_db | 8 s |
| cas | lna_cas from stage 1's output impedance through Cc2 into Lload, Cout and 50 ohm | gain_db | 3 s |
| bias | lna_bias from the bench reference into Cgn and M1's gate, Cc2 and M3's gate | gn_settle_ns | 8 s |

The times are each bench's wall-clock time in one `make typical` at tt on this 8-core machine,
where every bench runs side by side with one ngspice thread; the whole run took 9 minutes 8 seconds
with the build check. `make typical` runs every bench in its default mode, so the rows that run at
low = 1 are left to the sign-off run.

The rows of the low gain run sp, stages, noise, power and sleep a second time with the bench
parameter low = 1 (at = {low = 1} in signoff/schwake.toml), which drives step high as the sequencer
does. sp measures the step at 4 GHz in both modes in every run, and power measures the high gain
first and prints the bench's mode against it (p_over_high). The sleep bench in low gain wakes the
amplifier for 150 ns with gain_low high before the measurement, since step holds the mode of the
last active period, and averages 1 us after the sleep entry. The gain and compress benches run in
low gain only. In the sign-off run of .ci/run the gain bench took 7 to 10 minutes a corner with every
core busy, about as long as the wake bench, and the rewake bench at ss_cold (11.5 minutes) was the
longest run.

The wake benches place every en edge 2 ns after a clock edge, the worst phase for the wake-up, and
the settling script fits the known tone in windows of 2.5 ns. The rewake bench's first wake has no
tone, because it only provides the active period before the one-cycle sleep, and the script passes
over it. The measurement scripts (schwake/measure) turn the decks' Touchstone and wrdata files into
figures. They are tested in tests/ against a matched resistive pad and an RC-shaped tone with known
answers. The noise bench keeps its source resistor silent and the script adds the 290 K source
noise, because an instance temperature does not set a resistor's noise temperature in ngspice.

## Model

The Python model (schwake/model) is the `model` bench in signoff/schwake.toml. It runs at each
sign-off corner on the same netlists as the benches, so every drawn block comes in extracted. It
splits the amplifier at g and x into three two-ports:

| Block | Contents | Taken from |
|---|---|---|
| lna_match | Cin and Lin | S-parameters and noise |
| lna_stage1 | Lg and Cgn, lna_core, the vcas decap | S-parameters, noise, two tones |
| lna_stage2 | Cc2, lna_cas, Lload, Cout | S-parameters, noise, two tones |

Each block is simulated between 50 ohm ports with its bias from its own lna_bias. The blocks are
cascaded as ABCD matrices with their chain-form noise correlation (C = C1 + A1 C2 A1^H). Each block's
noise correlation is fitted to .noise runs from four source impedances (50, 20 and 125 ohm, and
50 ohm with 2 nH), since ngspice gives no noise parameters of its own. The intercept comes from a
two-tone run at 3.9 and 4.1 GHz. For stage 1 the tones are -25 dBm from 50 ohm, with stage 2 as its
load, and stage 2 is driven at x. Each stage's a1 and a3 then give its intercept, and the two
intercepts are combined with 1/A^2 = 1/A1^2 + a1^2/A2^2.

The wake-up part starts from a release transient without the tone. en_b rises at 0 and the stages
are released at 48 ns, the worst clock phase. From it the model fits gn's and g2's decay to their
active levels. Each decay is fitted where it still costs between 0.1 and 3 dB of gain, using the
gain's slope against that node from two S-parameter runs with the node moved by +-20 mV. The tone
is taken as settled once the summed gain error stays within 1 dB. The model leaves out the recovery
of x and g and the rise of vcas, so it comes out earlier than the wake bench. The whole amplifier's
S21 is simulated in the same run, and the bench prints the model's error at 4 GHz against it.

The low gain comes from the same blocks with step high: the S-parameters, the noise fit and the
two tones are run again at low = 1, with tones 10 dB stronger (-15 dBm into stage 1, -10 dBm at x
into stage 2), and the bench prints the low gain's S21 error, noise figure and intercepts beside the
high gain's. The wake-up part runs in high gain only.

The two-tone helpers live in schwake/measure/twotone.py and serve both the model and
`make iip3`, which runs two tones through the whole amplifier at tt in both modes outside CI. The model depends
on the measurement package, never the other way round.

## Layout

Each drawn block is one Magic script in layout/ that places the kit's device generators and wires
them with the small procedures of layout/draw.tcl. `make layout` writes the GDS, adds the EXTBlock
layer over each rppd with layout/extblock.py (Magic leaves it out), and takes signoff's extraction
of each block. Each block has its own configuration of kind analog in signoff/, with zero DRC
errors in the kit's deck, an LVS match against its leaves without their estimated wire loads, and
one row on a bench of that block alone.

lna_core (the inverter, the gain step, the keeper and the header) has M1 (120 fingers) and M2 (80
fingers) as single rows with end dummies, M2 flipped above M1 so their gate bands face each other,
with Metal2 bars joining the drain straps into one short d node. H1 sits in five rows of 100 fingers
directly above M2, sharing its n-tap, with seven Metal2 bars as the vdd1 strap and its driver beside
the gate bar.

The gain step sits left of g's bar, where every femtofarad it adds to x and g costs high-gain S21.
Rp's lower contact goes on Metal1 straight into g's bar, and MF's inner strips face x, which
reaches MF's strap by a Metal5 tab from its run to Cx. x reaches Cx's top plate from a TopMetal1
island, and MX sits on Cx's edge with one short tab to the bottom plate (xs). Neither switch row has
dummies, MX ends on vss at both sides, and their contacts cover only the middle quarter of each
strip, with Metal1 pads under the strap's vias, which keeps the coupling between MF's x and rp
strips near 0.7 fF. The gates of the step sit right of the header drivers, and on1 comes down on the
far side of MF and MX, clear of x and g. In the extracted core x carries 13.5 fF of wiring, g
27.5 fF, xs 11.6 fF behind Cx and rp 2.4 fF.

![lna_core](lna_core.png)

lna_cas draws M3 and M4 as one row of 300 gates in the order g2, vcas, vcas, vcas, vcas, g2, so the
strips run vss, m3, o, m3, o, m3, vss, each m3 strip is both M3's drain and M4's source, and M4
has twice M3's fingers. The wider M4 runs at a lower Vgs, so M3's drain sits higher and M3 keeps
more of its current at the slow corners. o runs on Metal3 and
touches Metal2 only on its own strips, because an o strap on Metal2 over the g2 gates put 8 fF
between g2 and o, where the stage's gain multiplies it. Rf2 and Rd sit above the row's middle tap,
with Cf2 and Cd on either side. Cf2's bottom plate is on f2, which takes 4.6 fF off g2. Each MIM top
plate is reached through TopVia2 and a short TopMetal2 hop, because Magic flags any TopMetal1 wire
leaving a top plate.

The low-gain shunt is placed below the row's middle. Ro lies flat under the vss rail, and its upper
contact takes o from the Metal3 strap through one narrow Metal3 riser. MO (20 fingers of 2 um) sits
below Ro with its n-well tapped under a 1.8 um Metal1 vdd rail, so MO's drain and its wiring hang on
os behind Ro. Both ends of MO's row are sources on vdd, so no dummy sits on os. The contact on o is
strapped on Metal1 and Metal2 only, which keeps what the shunt adds to o at about 8 fF of wiring
capacitance. In high gain the cascode's gain at 4.8 GHz rises slightly with the shunt present,
because the tank resonates above the band.

![lna_cas](lna_cas.png)

lna_bias draws MP1:MP2 as one L = 0.5 um row of 44 fingers with end dummies, MP1's two drains
placed symmetrically among MP2's twenty, and MB1:MB2 as an ABBA common-centroid row at L = 1 um.
MB0 is ten unit fingers of 1 by 0.13 um with dummies, as in M1 and M3, so Vb tracks both stages.
The low gain's unit finger MBS is the row's eleventh finger, with a source strip of its own (bs),
and its switches MSA and MSB sit beside MCV.
The clamps, the passes MR1 and MR2 and the bypasses MBY and MBY2 share a Vb rail, MBY2 beside g2's
end of Rb2, and the release logic sits in
one row beside Rd and Cd.

![lna_bias](lna_bias.png)

Magic writes each finger of a multi-finger device as a device of its own (787 MOS in lna_core), and
the wake bench on such a netlist had not finished after 20 minutes. layout/merge_fingers.py
therefore writes the fingers that share all their nets and sizes as one instance with m set to
their number. The kit's model multiplies currents, charges and mismatch by m, and every wiring
capacitance is copied unchanged, so the core bench gives the same gain on it as on Magic's netlist.
For a netlist given in place of its own extraction, signoff requires an LVS match with the
schematic and at least half of Magic's capacitance.
