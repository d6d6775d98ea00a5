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

## Stage 1 alone was only conditionally stable

The stages bench gave mu1_min = 0.57 to 0.60 at every corner for the inverter stage between 50 ohm
ports, although the whole amplifier was stable. The feedback from x to g is mostly capacitive (M2's
Cgd, and M1's Cgd through Lg): at 4 GHz the reverse admittance was -1.75 - j3.35 mS, against port
conductances of 2.4 and 5.2 mS. The nearest load at x that makes the stage oscillate was about
19 + j31 ohm near 6.5 GHz (from the tt Touchstone file). Loss at the input cannot help the load-side
mu, and a larger Rf1 only removes the resistive part of the feedback. Attempts, on the schematic:

1. Lg from 1.5 nH to 1.0 and 0.5 nH, at tt: mu1_min 0.57 and 0.59.
2. Lin from 0.8 nH to 0.4 nH, and Cgn from 3 pF to 0.6 pF, at tt: mu1_min 0.51 and 0.59.
3. Rf1 from 600 ohm to 1.2 and 2.0 kohm, at tt: mu1_min 0.44 and 0.36, because S11 grows faster
   than S12 falls.
4. A series resistor of 25 to 30 ohm between the drains and x: mu1_min 1.03 to 1.22, but S21 in band
   fell to 10.4 dB at ss_hot, and the worst mismatch sample at ss_hot to 9.8 dB.
5. Resistance in series with Cgn, or across Lg: mu1_min up to 1.44 with 33 ohm at x, but the noise
   figure rose to 4.0 to 4.4 dB at ss_hot; alone, without the resistor at x, they reached only 0.79.

The fix is Rs1, 33 ohm of rppd from the inverter's drains to x inside lna_inv, with M2 cut from 100
to 80 fingers (less feedback capacitance, and back the gain Rs1 costs) and Lin and Lg raised to
1.0 and 2.2 nH to peak the top of the band. Stage 2's input at x is capacitive, so Rs1 costs the
whole amplifier about 0.1 dB. In the sign-off run after the change, mu1_min is 1.07 to 1.22 at the
five corners, S21 in band 10.78 dB at worst (ss_hot, was 10.87) and the noise figure 3.75 dB at
worst (ss_hot, was 3.57). The active x at tt drops from 0.499 to 0.469 V, so the step that x takes
against the keeper's trip point at en_s1 grows from 47 to 77 mV.

## The keeper's trip point sat above the active x

A replica of equal stacks (2 + 2 minimum devices) trips at 0.575 V at tt, against an active x of
about 0.50 V, and draws 6.2 uA at ff_hot. Stacking twice as many PMOS as NMOS (8 + 16) brings the
trip point to 0.546 V and the current to 0.23 uA at tt and 0.96 uA at ff_hot (operating points of
the replica alone). The remaining difference is the step that x takes when the header closes.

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

## Gain margin at ss_hot was 0.8 dB, and stage 1 was not the place to win it

S21 in band at ss_hot was 10.78 dB on the schematic (at 4.8 GHz), and the worst of 30 mismatch
samples there 10.29 dB, too little to survive the drawn core's capacitance at g, d and x. M1 carries
4.3 to 4.5 mA of its mirrored 6 mA at the slow corners because x sits at 0.30 to 0.32 V, so the
inverter was tried first. Every figure below is from scratch copies of the sp deck at ss_hot with
the 80-finger cascode unless it says otherwise.

1. A wider M2 lifts x (0.352, 0.375 and 0.408 V with 100, 120 and 160 fingers), but M1 gains only
   0.10 to 0.26 mA, and S21 fell to 10.40, 9.96 and 9.06 dB, with S11 at ff_cold up to -7.0 dB. M1
   loses current to its low Vds, not to deep triode, and M2's added gate and Cgd at g cost more.
2. A wider M1 (140 and 160 fingers) gave 10.57 and 10.21 dB and S11 at ff_cold of -7.47 and
   -6.23 dB, from the added Cgs at g.
3. Rf2 at 3 kohm (11.00 dB) and Rd at 2 kohm (10.94 dB) gain little and give up damping.
4. With a 100-finger cascode, Lin 1.2 nH, Lg 2.5 nH and Lload 2.2 nH each lost or gained under
   0.1 dB (Lg 2.5 nH also raised S11 at ff_cold to -9.15 dB). Lload 2.8 nH gained 0.16 dB.

The fix is in stage 2: M3 and M4 at 100 fingers (5 mA at the bias density, 4.42 mA at tt because
M4 leaves M3 little Vds) and Lload at 2.8 nH. `signoff sim signoff/schwake.toml sp --corner ss_hot`
then gave 12.48 dB, and the worst of 30 samples at ss_hot 12.20 dB; active power at tt is 12.43 mW.
A 110-finger cascode (13.10 dB at ss_hot, all rows met) is the next step if the drawn core costs
more than about 0.5 dB.

## make setup failed with the distribution's Python

`make setup` ran `python3 -m pip install` into the interpreter itself. Where python3 is the
distribution's own (Python 3.13 on this machine's /usr/bin), pip refuses that as an externally
managed environment, so the README's two commands failed on a fresh machine. The packages now go
into a virtual environment under build/venv, which every script, bench post-processor and test
calls, and .ci/run installs python3-venv with apt. A clean clone with /usr/bin first on PATH and an
empty HOME then ran `make setup` and imported numpy, scipy and scikit-rf from the venv.

## Layout of lna_core: traps met on the way to a clean DRC and LVS

Each of these was found by the kit's DRC deck or by the LVS in `signoff run signoff/lna_core.toml`,
and the script (layout/lna_core.tcl) now avoids it.

- Magic's hierarchical GDS dropped the pSD of an rppd placed next to other devices. DRC passed,
  because unmarked poly is no resistor to the deck, but LVS lost the resistor. The script draws in a
  working cell, flattens it into lna_core and writes the GDS from the flat copy.
- Magic writes rppd without EXTBlock (111/0), so the GDS read back has no resistor. A first fix
  covered only the resistor heads, because the body is on 128/0. layout/extblock.py now draws
  EXTBlock over the heads and the body, grown by 0.18 um.
- Two 0.5 um hold resistors at 1.1 um pitch left a 0.24 um pSD sliver (pSD.a); they sit at 1.3 um.
- The inner strips of the keeper's stacks, and rppd heads with their own vias, had too little
  metal for M1.d and M2.d. The script patches the strips and wires the heads on Metal1.
- The generator's drain vias also land on the outer source strips, so a drain strap could not
  leave the row. The script draws its own vias on the drain strips only.
- With w = 0.15 um and l = 16 or 4 um, the generator's own gate band sits 0.145 um from the strips
  (M1.b). The long keeper devices take `conn_gates 0` and a band drawn by the script.
- LVS found a right-hand dummy with a floating outer strip, the cascode driver's cn link shorted to
  vcas where it crossed the next drain strap, and g2 shorted to vss where its Metal1 line crossed
  the vss bus. Each was rerouted.
- After a Tcl error Magic reads stdin and exits 0, so a broken script still looked like a build.
  Make runs it with stdin from /dev/null, removes the GDS first and fails when none is written, and
  the script exits 1 on any Magic DRC error.

The extracted vdd1 carries 242 fF, against the 50 fF estimated in lna_hdr, mostly H1's own straps
to vdd. The wake bench on the extracted core is the run that shows whether that charge moves the
held nodes at sleep entry.

## The sleep state: what the keeper and the release had to get round

The figures here come from scratch copies of the wake, keep and sleep benches run with
`signoff sim` on the schematic, during the rework of the sleep state.

- An ideal keeper with the first release schedule still left the tone slow: g2 charging through
  Rb2 into the clamped Vb, and the kick it gave x through Cc2, set the time. Rb2 now sits behind a
  PMOS pass that opens in sleep and closes about 15 ns after release, and the bypass MBY drives gn
  from Vb for those 15 ns. With a perfect hold that gave 62.5 ns at tt and ss_cold; g2 held 50 mV
  low cost about 20 ns, 50 mV high cost nothing, so the g2 replica is centred high.
- At ff_hot the header's off current, about 1.8 uA, flowed through M2 into x, and the keeper had
  to sink it through its 20 kohm. A gated NMOS diode from vdd1 to ground in sleep (MDS and MDD in
  lna_hdr) takes it instead: the keeper's current into x fell to 0.16 uA, for 0.7 uA more sleep
  current in all.
- A replica of equal or 2:1 stacks did not follow the active x over the corners. A PMOS diode
  stack from vdd, sunk by a long NMOS stack gated at vdd, follows vdd as x does, and an NMOS diode
  stack fed by a PMOS stack gated at vss replicates Vb.
- With 16 PMOS in the x replica's stack, keeper_start (held g over vdd after a cold power-up) fell
  to 0.27 at ss_cold, under its 0.3. Nine PMOS give 0.313 there; the margin is thin.
- A keeper of 126 devices made the wake bench too slow at ss_cold. The stacks were cut to about
  55 devices with the same replica levels.

## The whole amplifier on the extracted core was too slow to simulate

Magic writes every finger of a multi-finger device as a device of its own: the extracted lna_core
held 787 MOS, 500 of them H1's fingers and 80 M2's. The wake bench with it had not finished after
20 minutes at tt. layout/merge_fingers.py now writes the fingers that share their gate, bulk,
length, width and their two other nets as one instance with m set to their number, and copies every
capacitance as it is. The merged netlist has 69 MOS, and `signoff sim signoff/schwake.toml wake
--corner tt` on it took 7 minutes.

A first version wrote them as one device with ng fingers, as the schematic does. That is not the
same device to the kit's model, which divides its fringe capacitance by ng: in a scratch deck at
ss_hot, 80 single-finger NMOS of 2 um had 36% more gate capacitance (7.15 against 5.25 mS of
susceptance at 4.8 GHz) than one 80-finger device of the same width, at the same drain current.
`signoff sim` of the core bench at ss_hot gave 12.50 dB with ng-merged fingers, 11.83 dB with
Magic's netlist as written and 11.83 dB with the m-merged one, against 13.13 dB on the schematic.
Much of the gain that the drawn core costs is therefore the model's fringe capacitance per finger,
not wiring.

The first clean-clone CI run with the merged netlist failed on the planted layout fault: its build,
`make layout`, now also ran `signoff extract`, which refuses a layout that does not match its
schematic, so the fault's build failed instead of its LVS. The fault now builds `make gds`, the
drawing and the netlists its LVS compares against, without the extracted netlist.

## The model's first intercept was 6 dB high

The first model bench gave an IIP3 of 0.0 dBm at tt against -6.2 dBm from a hand check of the same
two-tone run. The deck's tone source was written with half the EMF that the bench then used for
the input amplitude, which lowered a1 by 2 and a3 by 8. The bench now passes the EMF it simulates to
the coefficients. tests/test_intercept.py catches a factor of 2 in the EMF, which moves the answer
by 6 dB.

## Stage 2 twice on one g2 node

A first two-tone deck drove stage 2 beside the whole chain, with both cascodes on one lna_bias.
Their g2 ports were then one node, and the two outputs came out equal to the last digit. Stage 2
now runs on a supply, reference and bias of its own, beside a quiet stage 1 that gives it vcas
and x's real source impedance. The S-parameter and noise decks keep stage 1's g2 hold on a node of
its own (g2_hold), as the stages bench does. Tying it to g2 moved the cascade's S21 0.03 dB further
from the whole amplifier at 4 GHz.

## The first drawn bias block did not match its schematic

The first `signoff extract signoff/lna_bias.toml lna_bias` found 26 nets in the layout against 23
in the schematic. Three metal3 tracks of the release logic stopped short of a via they were meant to
reach: MPW2's drain was left off window_n, MPK's gate off late_b, and the via onto MPU's gate band
sat 0.7 um below the band, so MPU's gate floated. In each case the track was drawn from the first
two pins of its net only. Each track now runs over every via of its net, and the next extraction
matched.

## Magic refuses TopMetal1 drawn out of a MIM capacitor

Cd's top plate was first brought out on a TopMetal1 tab that overlapped the plate and left the
capacitor across its edge. Magic's full rules then reported MIM.e (TopMetal1 within 0.6 um of the
MIM that is not the plate), because its check does not count the tab as part of the plate where it
crosses the 0.2 um band of MIM outside the plate, and the finish procedure writes no GDS after a
Magic DRC error. Flattening the capacitor into the cell gave the same error. The top plate is now
reached from above instead: TopVia2 onto the plate, TopMetal2 out to a TopMetal1 island 1.5 um clear
of the MIM, and TopVia1 down through Metal5 to Metal3. Magic and the kit's deck both pass it.

## Layout of lna_cas: the capacitor plates, and g2 under the o strap

Each of these was found by Magic's DRC in `make layout` or by the extraction of layout/lna_cas.tcl.

- Magic's MIM.e takes any TopMetal1 over the 0.2 um rim between a cap_cmim's contact and the edge
  of its plate for an unrelated wire, even TopMetal1 that only continues the top plate, so no
  TopMetal1 can leave a top plate. Each top plate now goes up on TopVia2 and crosses the rim on
  TopMetal2 to a TopMetal1 pad 1.64 um out.
- Via4 must stay 0.81 um from the plate (MIM.i), so the g2 vias to Cf2's bottom plate sit under a
  strip of Metal5 added below it.
- Metal2 pads of 0.3 by 0.3 um on the o strips are under the Metal2 minimum area (M2.d); they are
  0.5 um wide.
- The first drawing ran o along the row on a Metal2 strap under a wide Metal3 bar. The strap lay
  over every g2 gate, and the extraction gave 8.0 fF from g2 to o, which the stage's gain multiplies.
  With those 8 fF deleted from a scratch copy of the netlist, `signoff sim signoff/schwake.toml sp
  --corner ss_hot` gave 11.28 against 11.12 dB. o now runs on Metal3, with Metal2 only on its own
  strips: g2 to o fell to 2.2 fF, o carries 37 instead of 61 fF, and S21 at ss_hot is 11.19 dB.

The drawn cascode costs 0.57 dB of S21 at ss_hot against its schematic with wire loads, and much
of that is not wiring. As in lna_core, the kit's model gives 100 single-finger devices more gate capacitance than one device of 100 fingers: the
extracted netlist with M3 and M4 rewritten as one 100-finger device each gave 11.86 against
11.19 dB. Of the wiring, g2 carries the most (52 fF, against the 15 fF estimated in the
schematic). Magic's extractions of scratch copies of the drawing put about 20 fF of it in the gate
fingers' own poly and pads, 12 fF in the g2 band and 9 fF in Cf2's bottom plate.

## The keeper's hold rose 60 mV from cold to hot

keeper_start was 0.313 at ss_cold, 14 mV above its limit, and under 30 mismatch samples at ss_cold
its worst sample was 0.304 (`signoff sim signoff/schwake.toml keep`). Widening or shortening the
x replica moves every corner by the same amount, so it could not raise ss_cold without taking the
held x at ss_hot (98 mV above the active x) towards its 160 mV limit. The cause was the sink: three
long NMOS with their gates at vdd run at a large overdrive, where mobility sets their current, and
it fell from 0.36 uA at ss_cold to 0.21 uA at ss_hot. The replica's Vsg followed, and the hold sat
42 mV above the active x at ss_cold and 99 mV at ss_hot (operating points of the keeper alone).

An NMOS diode (MND, 0.3 / 0.6 um) now sits between xr and a shorter sink (three of 0.15 / 5 um), so
xr stays at least one NMOS threshold above the sink. That threshold is highest at ss_cold, which is
where the hold needed lifting. On the extracted core keeper_start is 0.381 at ss_cold and 0.366 on
its worst sample there, the held x is 115 mV above the active x at ss_cold and 102 mV at ss_hot,
and the tone settles in 77.5 ns at ss_cold (67.5 before) and 85 ns at ss_hot (unchanged). The
sleep current at ff_hot rose from 5.87 to 6.24 uA.

## Dummies of the replica stack against the generator's gate pads

The x replica's end dummies are tied by Metal1 from the gate band up to their outer strips. The
generator's gate pads stand 0.01 um above a band drawn to the usual 0.46 um, and Magic reported
M1.b between that step and the tie. The replica's band is drawn up to the pads' top edge (0.21 um
from the strips), and the ties are 0.19 um wide.

## lna_bias and lna_cas were not found by the core bench

Listing their schematics in the [library] of signoff/lna_core.toml did not put them in the bench's
netlist ("unknown subckt" for lna_bias). benches/core.sp includes the two leaf netlists from
build/xschem itself, and lna_core stays the one cell that signoff/lna_core.toml lists and judges.

## ready rose after en had fallen

With en high from 24.992 to 25.052 us and clock edges at 25.000, 25.025 and 25.050 us, the
synchroniser sampled en high at three edges and ready rose at 25.075 us, 23 ns after en had fallen,
and stayed high for a period. The counter flops see en through the synchroniser, so they learn of a
falling en one edge late, and the edge that completes the count can be the one that first sees en
low. The testbench's model counted the same way, so the bench agreed with the RTL. ready is now the
counter's settled flag gated by en and by the synchroniser's latest sample of en, so it rises only
at an edge that found en high and drops the moment en falls. The bench's model follows, and the
bench gained a check that ready never rises while en is low and en pulses of 20 to 120 ns at every
nanosecond of clock phase. The old RTL fails both the new check and the model on those pulses.

## A planted fault's line reached the RTL

While the logic fault's patch was remade for the new ready gate, `git apply -3` applied it to the
index as well as to a scratch copy, and the next commit carried the faulty clock-gate enable
(gate_enable = sync_first) into rtl/wake_seq.sv. The wake bench caught it at once: in cosimulation
the sequencer never left the awake state after the first wake, so the second wake found ready high
23 ns after en. Planted faults are now tried only with `git apply --check` in the work tree and
applied in scratch copies outside it.

## The review decks stopped running once the core was drawn

review/keep_op.sp instantiated lna_keep by name, and review/inv_op.sp probed M1 and M2 by their
schematic names. With lna_core simulated from its extraction, neither subcircuit nor names exist
any more. keep_op now includes the keeper's schematic itself, and inv_op runs with --schematic.

## A merge cut a drawing procedure short

Two layout branches each added a procedure at the end of layout/draw.tcl, and both new procedures
ended in the same lines. The merge kept one copy of that shared tail, so matchrow lost its closing
brace and Magic stopped on lna_bias.tcl with "missing close-brace". The brace is back, and the rail,
tie and n-well that both row procedures drew now sit in one procedure, rail, which they share; the
three extracted netlists came out byte for byte as before.

## The sequencer bench raced its own checks

The first gain-mode RTL failed the sequencer bench in the short-pulse sweep with "ready high while
en low", and the netlist with "ready 0, model 1", always at a falling clock edge. The sweep put en's
edges at whole nanoseconds after a rising edge, so at a phase of 12 ns en fell exactly on the
falling edge where the checks run, and the result hung on the simulator's order of events. The old
RTL passed by that order alone. Every sweep edge now sits a quarter of a nanosecond off the grid,
clear of both clock edges.

## ready glitched at the edge after a gain change

ready was first the settled flag gated by a compare of the gain synchroniser with step. At the edge
where step took a change the compare turned true as settled fell, and the bench's RTL run reported
"ready moved twice in one step" there. Comparing with step delayed by one edge cured the single
change but not a gain_low pulse that went back after one edge: the synchroniser runs on the free
clock and moved back before settled fell on the gated clock. The synthesised netlist then showed the
same race after a one-edge en low pulse, where sync_first rises as settled falls. The old netlist
had hidden it only by its gate order. A flop on the falling edge of the gated clock (ready_block)
now records a low synchroniser or a gain disagreement half a period early and holds ready low across
the racing edge. The bench runs clean on the RTL and the netlist.

## The gain step's 40 um MIM stopped Magic's rules

Cx is 40 um on a side, and Magic's rules flag TopMetal1 wider than 30 um without slots (Slt.c),
although the kit needs no slot on a MIM. Magic's own check runs before the GDS is written, so the
script wrote nothing. The generated cap now has a 1.7 um slot in its top-plate contact along most of
its width, with the MIM kept under it, and extracts as the schematic's 40 by 40 um. The first xs
vias also sat under the MIM (MIM.i). They moved to a strip of the bottom plate beside it. Cx was
later cut to 30 um, which needs no slot.

## Two generator rows drawn into one cell

The first redraw of the gain step stopped on 86 of Magic's DRC errors, half of them beside XDV's
nmos row, where nothing had moved. Magic names each generated device cell after a short hash of
its parameters, and MX (2.0 um by 6 fingers) hashed to the same name as XDV's nmos row (1.0 um by
2 fingers). The generator then drew MX into the existing cell, so both instances held both devices.
MX and MF are now generated with contacts on the middle half of each strip, which gives them
parameters of their own and a cell name no other row uses. Magic's DRC catches any such collision
before a GDS is written, because each affected cell carries two overlapping devices.

## MO's end dummy loaded os

MO was first drawn with 15 fingers. The odd count left a drain strip at one end of the row, so the
dummy there was shorted onto os, and Magic gave that dummy a source of 15.8 pm2 and 84 um, far more
than its one strip. os then carried that junction behind Ro in high gain. MO now has 20 fingers,
both ends of its row are sources on vdd and both dummies sit on the rail. In the extraction of
`make build/pex/lna_cas.spice`, os now holds the 20 drain strips alone (7.6 pm2 and 48 um, against
21.9 pm2 and 122 um before).

## The shunt at o made the low gain draw more than the high

The first shunt at o went straight from o to vdd. o sits 35 mV below vdd, the drop of Lload's
series resistance at 5 mA, so closing the shunt lifted o and gave the cascode a little more
current: the power bench in low gain at tt read 1.00004 times the high gain's power. A MIM in
series kept o's DC but left the low gain 0.2 uA above the high gain, from the switches' own
junctions. The low gain now switches one more unit finger beside MB0 into the mirror, so both
stages run at 10/11 of their current, and the power bench reads 0.94 of the high gain's power at
tt. The MIM was dropped again.

## The first drawing of the step cost 0.9 dB of high-gain S21

With the step's devices sized on the schematic at 0.18 dB of high-gain S21 at ss_hot, the first
drawing of the core took S21 from 11.22 to 10.31 dB. Cutting pieces out of the extracted netlist
showed where it went: a 12.4 fF metal4 run carrying x to a 40 um Cx (0.09 dB), Cx's bottom plate
and the xs wiring, 19.9 fF that sit on x through Cx in high gain (0.18 dB), and row-end dummies
shorted onto xs and rp, whose strips Magic extracted with several times their own junction area
(0.17 dB). The step was resized (Cx 30 um, MX 12 um with vss at both row ends, Rp 45 ohm with MF
16 um, and more of the step in the free shunt at o) and redrawn with no dummies on the switches,
Cx beside x's run and MX on Cx's edge. S21 at ss_hot is now 10.76 dB on the amplifier with the
step drawn, still 0.49 dB below the amplifier without it (0.25 dB of it the devices' own junctions).

## The low-gain intercept review drove its tones 10 dB too hard

The first `make iip3` with both modes gave -0.29 dBm for the low gain at tt. Its low-gain tones had
ten times the high gain's EMF, 200 mV, which is -10 dBm each and not the -20 dBm the deck's title
named, so the extrapolation started near compression. The EMF is now 63.246 mV (-20 dBm) in the
deck and in the post script, and the low gain reads +1.23 dBm at tt, beside the model's +1.28 dBm.

## The temperature-shaped bench reference lost the operating point

The bench reference's 50 uA source became a behavioural current that rises above 27 C. The first
mismatch run of the slow corners (`signoff sim signoff/schwake.toml sp --corner ss_hot,ss_cold
--samples 30`) then gave no value on three samples at ss_cold, where ngspice reported "timestep too
small" and an operating point of NaN. The same samples solved with the plain 50 uA source. ngspice's
source stepping ramps only independent sources, so the behavioural current stayed at its full value
while the supplies ramped from zero. The current is now scaled by the voltage of a 1 V source inside
the reference, which source stepping ramps with the rest, and every sample solves.

## The wider cascode row broke two spacing rules

Redrawing lna_cas with M4 at 200 fingers changed the gate pad pitch. Cf2's Metal2 risers, placed
at fixed x positions, then fell 0.04 to 0.16 um from g2 pads (M2.b), and the new TopMetal1 island
that takes g2 to Cf2's top plate enclosed its TopVia1 by only 0.1 um (TV1.d asks for 0.42 um). Each
riser now sits on the g2 pad nearest the place it needs, and the island reaches 0.55 um past the via.

## The wake-up's tail was g2, and the keeper cannot track Vb over supply

At slow devices with the supply at 1.32 V and -40 C the keeper's Vb replica, a long PMOS stack
into a diode stack, runs at a higher current than at 1.08 V and holds g2 110.8 mV above Vb. Rb2
alone took about 40 ns to remove that offset after the release, so the tone settled at 90 ns with
ready only 8.33 ns after it, and ss_hot gave the same 90 ns and 8.35 ns with the plates and the
temperature-shaped reference in (`signoff sim signoff/schwake.toml wake --corner ss_cold --at
vdd=1.32 --at vddd=1.32`, and at ss_hot). A 4 um PMOS (MBY2) now drives g2 from Vb over the same
release window as MBY drives gn, so Cc2 takes x's settled charge while g2 is pinned, and Rb2 only
holds it afterwards. The same runs give 70 and 72.5 ns, with ready 28.33 and 25.85 ns after the tone.

## The first g2 pass cost 0.09 dB of S21

MBY2 was first drawn 8 um wide away from g2's end of Rb2. Its drain junction, gate overlap and
3.5 fF of drain wiring cost 0.089 dB of S21 at ss_hot. A copy of the wake deck with the device
added to the old extraction settled as fast with 4 um as with 8 um, so MBY2 is now 4 um and sits
beside g2's end of Rb2, which costs 0.040 dB (`signoff sim signoff/schwake.toml sp --corner ss_hot`).
The bias testbench's gn_release rose from 15.4 to 24.3 ns at ss_cold (limit 30 ns), because g2
starts at 0 V in that testbench, which has no keeper, and MBY2 draws g2's charge from Vb during
the window. In the amplifier g2 is held near Vb.

## Moving Rp to g's side gained less than the scratch swap promised

With Rp between g and rp and MF between rp and x, x no longer carries rp's wiring. A scratch swap
of the two in the extracted netlist predicted 11.211 dB at ss_hot, but the drawing gave 11.178 dB,
because the coupling between MF's interleaved x and rp strips (1.45 fF) now acts as Miller
capacitance from x to g, where 1 fF costs 0.032 dB. MF narrowed to 12 um and contacted on the
middle quarter of each strip brought that coupling to 0.73 fF.

## Narrowed switches broke Metal5 spacing and via enclosure

After MF was narrowed, the Metal5 tab that brings x to MF fell 0.19 um from Cx's Metal5 island
(M5.b). The tab now sits at the middle of the strap and overlaps the island. The contacts on the
middle quarter of each strip were too short to enclose the strap's Via1 (V1.c1), so a Metal1 pad
now sits under each odd strip.
