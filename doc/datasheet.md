# schwake datasheet

schwake is a duty-cycled low-noise amplifier for 3.1 to 4.8 GHz, a hard macro on IHP SG13G2 built
from sg13_lv devices, for the first stage of an always-listening ultra-wideband receiver. Awake it
gives at least 11.9 dB of gain across the band at every corner and takes 12.6 mW at tt. Asleep it
draws 1.9 to 7.4 uA, and a tone is back within 1 dB at most 77.5 ns after the enable edge, whatever
the sleep before it, once the keeper has settled after power-up. For strong channels a low gain,
asked for with gain_low, gives 11.1 to 13.9 dB less gain at 4 GHz with an input intercept of at
least -2.0 dBm (the model, ss_cold) and less power. The README has its block diagram, and the design
document explains how it works.

The drawn blocks are lna_core (the inverter, the gain step's switches, the keeper and the header),
lna_cas (the cascode and its output shunt) and lna_bias (the bias). The macro adds the coils Lin (1.0 nH), Lg (2.0 nH) and Lload (2.8 nH), the
coupling capacitors and the decaps around them.

| Block | Size | Picture |
|---|---|---|
| lna_core | 7551 um2 | ![lna_core](lna_core.png) |
| lna_cas | 4345 um2 | ![lna_cas](lna_cas.png) |
| lna_bias | 2173 um2 | ![lna_bias](lna_bias.png) |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC-coupled inside; the source sets its DC level (0 V in the testbenches) |
| rfout | output | RF output into 50 ohm, AC-coupled inside |
| vdd | supply | 1.2 V analog supply, always on |
| vss | supply | ground |
| iref | input | 50 uA up to 27 C, rising to 60 uA at 85 C, from the chip's reference while en_b is high |
| en_b | input | bias request, high is on; also requests the chip's reference |
| en_s1 | input | input stage (header H1 and the gn clamp), high is on |
| en_s2 | input | cascode, high is on |
| step | input | gain mode, high is the low gain; switches act only while their stage's enable is high |
| clk | input | wake_seq's 40 MHz clock |
| rst_n | input | wake_seq's reset, asynchronous, active low |
| en | input | wake_seq's enable, asynchronous |
| gain_low | input | wake_seq's gain request, asynchronous, high asks for the low gain |
| ready | output | wake_seq, high while en is high and the amplifier has settled in the requested gain, once the keeper has settled after power-up |
| vddd | supply | wake_seq's supply, equal to vdd |

wake_seq's outputs en_b, en_s1, en_s2 and step are wired to the amplifier's inputs of the same
names, and en_b goes on to the chip's reference as well. In reset every output of wake_seq is low, so
the amplifier sleeps in high gain.

## Operating conditions

| Parameter | Range |
|---|---|
| vdd, vddd | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -40 to 85 C |
| Clock | 40 MHz |
| Reference | 50 uA up to 27 C, rising linearly to 60 uA at 85 C, while en_b is high; off while it is low |
| Source and load | 50 ohm |

The figures below are given at five corners:

| Corner | Devices | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ss_hot | slow | 1.08 V | 85 C | wcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |
| ff_hot | fast | 1.32 V | 85 C | bcs |

## Integration

The vdd pin needs a decap at the macro on the chip side. Every testbench feeds vdd through a bond
wire of 1 nH with 0.3 ohm, and puts 500 pF with 1 ohm in series at the macro, beside the macro's own
15 pF. The 1 ohm damps the resonance of the bond wire with the 500 pF near 200 MHz. Without the
chip's decap the bond wire resonates with the 15 pF near 1.4 GHz, where the amplifier is then only
conditionally stable, so an integration with another supply network must show its own stability.

The chip's reference must meet the following, and en_b is its request:

| Reference parameter | Requirement |
|---|---|
| Current while en_b is high | 50 uA into iref from -40 to 27 C, rising linearly from 27 C to 60 uA at 85 C (0.172 uA/K) |
| iref pin voltage it must drive | 0.48 to 0.61 V (ff_cold to ss_hot, `signoff sim signoff/schwake.toml power` at the five corners) |
| Compliance below vdd | at least 0.47 V at vdd = 1.08 V |
| Start-up, en_b high to within 5% of 50 uA | at most 30 ns |
| Current while en_b is low | none needed; lna_bias clamps iref low and its leakage counts in the power-down current |

The rise above 27 C buys back the gain that slow devices lose to headroom when hot. Below 27 C
the current must stay flat, because a current proportional to absolute temperature falls to 39 uA
at -40 C and costs the slow cold corner more than 1 dB. With a reference flat at 50 uA, S21 at
ss_hot falls from 11.90 to 11.21 dB least in band and the gain step from 11.14 to 10.99 dB (a
scratch copy of the sign-off sp deck at ss_hot). That still meets the specification's 10 dB, but
not the 11.5 dB that the design keeps for mismatch at the slow corners.

The stages are released at the second clock edge after en, so the bias gets as little as 26 ns
when en arrives just before an edge. A review run woke the amplifier at that phase with a reference
that takes 24 to 32.5 ns to come within 5% of its current (`signoff sim review/schwake_review.toml
wake_reference`): the tone settled 37.5 to 60 ns after en at the five corners, and ready rose at
76.3 ns, at least 16.4 ns after it (ss_hot). The testbenches use a reference of kit devices, a PMOS
mirror from a bench current of the same temperature shape, switched by en_b. In the power testbench of the sign-off run it
delivers 49.1 to 60.2 uA into the pin over the five corners (58.3 uA of its 60 uA at ss_hot, where
the pin sits highest).

clk is the 40 MHz clock (the testbenches drive it through 50 ohm with 200 ps edges). rst_n and en
are asynchronous: wake_seq synchronises en itself, and en_b follows en at once without the clock.
Only wake_seq's synchroniser and clock gate see the clock in sleep.

## Wake-up and sleep entry

When en rises, en_b requests the bias at once. At the second clock edge after en, en_s1 and en_s2
release both stages together, and ready rises at the fourth edge. ready is high only while en is
high: it drops the moment en falls, and it never rises after en has fallen, however short the en
pulse. The stages then turn off one edge apart, and en_b is the last to fall.

| Output | Function | Clock edge after en | At the worst phase | Sleep entry, after en falls |
|---|---|---|---|---|
| en_b | bias request | none (follows en) | 0 ns | 98 ns |
| en_s1 | input stage | 2 | 48 ns | 73 ns |
| en_s2 | cascode | 2 | 48 ns | 48 ns |
| ready | amplifier settled | 4 | 98 ns | 0 ns |

The worst phase has en 2 ns after a clock edge, so the next edge comes 23 ns later. At any other
phase each output comes up to one clock period sooner. If en toggles during a wake-up the count
restarts, and ready never rises sooner than four edges after the last rising en that the
synchroniser has seen.

Two testbenches run the amplifier with wake_seq in cosimulation at the worst phase, with a -40 dBm
tone at 4 GHz at the input. Between them they wake it from every state that duty cycling leaves:
25 us after power-up, and after 250 ns awake followed by a sleep of one clock cycle, of 500 ns and
of 16 us (longer than the keeper takes to settle). At ss_cold, the slowest corner, the tone is
within 1 dB 77.5 ns after the enable edge 25 us after power-up and after the 16 us sleep, 75 ns
after the 500 ns sleep and 52.5 ns after the one-cycle sleep, and ready rises at 98.4 ns. At tt the
same wakes take 67.5, 67.5, 67.5 and 50 ns.

After power-up, en must stay low for 25 us, the wait of every wake testbench, while the keeper
charges the coupling capacitors. In the keep testbench of the sign-off run (vdd ramped from 0 over
1 us, en low) the held g comes within 20 mV of its final level 2.5 to 4.2 us after the ramp starts
(ff_cold to ss_hot), and g2 within 1.0 to 3.8 us. A wake sooner than the keeper's start-up begins
much as with the keeper's holds opened: at ss_cold the tone then took 95 ns, and ready rose only
3.35 ns after it instead of at least 20.85 ns (design review, "Keeper opened with MBY2").

The figure shows the output tone's amplitude at tt, fitted in windows of 2.5 ns as the settling
script does, with the controls of the first wake.

![Wake-up at tt](wake.png)

## Gain modes

gain_low may change at any time. wake_seq samples it on the clock edges that the release uses and
drives step from a flop, so the amplifier never sees an asynchronous mode input.

| Event | step | ready |
|---|---|---|
| gain_low changes in sleep | holds | stays low |
| en rises | loaded from gain_low at the release edge (second edge after en), with en_s1 and en_s2 | rises at the fourth edge, in the requested gain |
| gain_low changes while awake | follows at the second clock edge after the change | falls at the first edge that sees the change, rises again two edges after step moves |
| en and gain_low change in one clock period | the release takes the gain_low sampled with en | as for a wake |
| gain_low changes during a sleep entry | holds | low |

At the worst phase (gain_low 2 ns after a clock edge) step moves 48 ns after the change and ready
rises again at 98 ns, as after a wake. The switches only cut or add parallel paths and none carries
a DC current, so the gain change itself takes about 2 ns: the gain testbench finds the tone within
1 dB of its new level 50 ns after gain_low, in both directions at every corner, and ready comes back
at least 48 ns after that. A wake into the low gain brings the tone within 1 dB at most 80 ns after
en (ss_cold).

The low gain's rows at each corner are under "Figures at each corner" (the project's own rows with
low in their names, and step). The gain testbench's record at tt shows a wake into the low gain and
both changes:

![Low-gain wake and both gain changes at tt](gain.png)

## Power

The active supply power at tt is 12.6 mW in high gain, with 30 mismatch samples at most 13.54 mW,
and 11.8 mW in low gain (0.938 of the high gain's, row p_active_low). It counts vdd and the current
into iref at the supply voltage.

The power-down current is the current into vdd, iref and vddd together, with en low and the clock
running. The sleep testbench simulates the sequencer as its synthesised netlist on the kit's cells
and averages from 7.0 to 7.5 us after power-up. A 50 us sleep gave the same current within 1% at tt
and ff_hot (design review, "Long sleep").

| Corner | vdd | iref | vddd | Total |
|---|---|---|---|---|
| tt | 0.961 uA | 0.0004 uA | 1.722 uA | 2.684 uA |
| ss_cold | 0.396 uA | 0.0000 uA | 1.500 uA | 1.896 uA |
| ss_hot | 0.470 uA | 0.019 uA | 1.492 uA | 1.981 uA |
| ff_cold | 1.916 uA | 0.0000 uA | 2.100 uA | 4.016 uA |
| ff_hot | 4.767 uA | 0.012 uA | 2.587 uA | 7.366 uA |

These figures come from the sleep testbench's own printout (i_vdd_ua, i_iref_ua, i_vddd_ua) in the
sign-off run under "Figures at each corner". In low gain step holds high through the sleep, and the
testbench then wakes the amplifier for 150 ns with gain_low high before it averages, 1 us after the
sleep entry: the total is 2.67 uA at tt and 7.29 uA at ff_hot (row i_sleep_low). The iref column is the leakage of the testbench's
reference into the clamped pin.

## RF performance

S21 is least at ss_hot, and S11 is highest there too (ff_cold in low gain). The dashed lines mark the specification's
limits (S21 of at least 10 dB, S11 of at most -6 dB), and the grey band is 3.1 to 4.8 GHz.

![S21 and S11 at the five corners, high gain](sparam.png)

In low gain the dashed S21 line is the low gain's own limit of -4 dB. The step below the high gain
at 4 GHz is judged at each corner against that corner's high gain, 10 to 16 dB.

![S21 and S11 at the five corners, low gain](sparam_low.png)

The noise figure comes from .noise at the operating point, with the 290 K noise of the 50 ohm source
added to the testbench's silent source resistor. The dashed line is the specification's limit of
5 dB.

![Noise figure at the five corners](noise.png)

doc/plots.py draws the five plots from the files that the sign-off run under "Figures at each
corner" left (`make plots RUN=build/signoff/schwake`).

## Figures at each corner

Every row below holds at each of its corners, except where a stretch row says otherwise; stretch
rows gate nothing. The transistor rows simulate lna_core, lna_cas and lna_bias from their layouts
(Magic's extraction, capacitance only, with each multi-finger device written as one instance with
m). signoff still prints the rows of the sleep, wake and gain testbenches as "met on the
schematic", because their netlists hold kit logic cells without a layout of their own: the sequencer
on kit cells in the sleep testbench, and the kit buffers that drive the enables and step from the
cosimulated sequencer in the wake and gain testbenches. The low gain's rows run their testbench with
the parameter low = 1, which drives step high. Every analog device in those rows is extracted or a kit device
outside the drawn blocks (coils, coupling capacitors, decaps). The sequencer rows come from its RTL and its
netlist on the kit's cells in Icarus, and the flow rows from the stock OpenROAD flow. The model's
rows come from the Python model, whose blocks are simulated on the same netlists. A blank cell is a corner at
which the row is not judged, and a row with samples gives its worst of 30 mismatch samples.

<!-- rows: begin -->
<!-- Generated by doc/tables.py from build/signoff/schwake/spec/values.csv; remake it, do not edit -->

The figures come from `signoff run signoff/schwake.toml` in .ci/run of commit f376067 (2026-12-25) (`build/signoff/schwake/spec/values.csv`), with lna_bias, lna_cas and lna_core from their extraction.

Rows of the schwake specification and of the sign-off:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| S21, least from 3.1 to 4.8 GHz (`s21_band`) | at least 10 dB | 13.91 | 12.65 | 11.9 | 16.03 | 15.53 | transistors, blocks extracted |
| noise figure, most from 3.1 to 4.8 GHz (.noise, 50 ohm source at 290 K) (`nf_band`) | at most 5 dB | 2.95 | 2.582 | 3.746 | 2.234 | 3.22 | transistors, blocks extracted |
| S11, most from 3.1 to 4.8 GHz (`s11_band`) | at most -6 dB | -11.78 | -11.82 | -10.5 | -10.67 | -10.57 | transistors, blocks extracted |
| Edwards-Sinsky mu, least from 10 MHz to 20 GHz (`mu_wide`) | at least 1 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | transistors, blocks extracted |
| active supply power (`p_active`) | at most 25 mW | 12.62 |  |  |  |  | transistors, blocks extracted |
| power-down current into vdd, iref and the sequencer supply vddd together (`i_sleep`) | at most 10 uA | 2.684 | 1.896 | 1.981 | 4.016 | 7.366 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| a -40 dBm tone at 4 GHz within 1 dB of its settled output amplitude, after the enable edge (`t_settle`) | at most 200 ns | 67.5 | 77.5 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready flag rises after the enable edge (`t_ready`) | at most 200 ns | 98.33 | 98.35 | 98.35 | 98.31 | 98.31 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises no earlier than the tone has settled (t_ready - t_settle) (`ready_after_settle`) | at least 0 ns | 30.83 | 20.85 | 23.35 | 35.81 | 35.81 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| model's S21 at 4 GHz against the transistors with the extracted core, absolute error (`model_s21`) | at most 0.5 dB | 0.1288 | 0.102 | 0.06244 | 0.2281 | 0.1594 | Python model |
| stretch: the model's IIP3 at 4 GHz (`iip3_model`) | at least -10 dBm (stretch) | -4.171 | -8.126 | -8.262 | -2.524 | -4.018 | Python model |
| stretch: noise figure at typical, most from 3.1 to 4.8 GHz (`nf_typ_stretch`) | at most 4 dB (stretch) | 2.95 |  |  |  |  | transistors, blocks extracted |
| the whole circuit with its sequencer wakes and amplifies the 4 GHz tone, at typical (`function_typ`) | at least 10 dB | 15.11 |  |  |  |  | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| the whole circuit with its sequencer wakes and amplifies the 4 GHz tone (`function`) | at least 10 dB | 15.11 | 13.86 | 13.03 | 17.26 | 16.7 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| S21 in band under mismatch, every sample (`s21_mismatch`) | at least 10 dB | 13.5 (worst of 30) |  |  |  |  | transistors, blocks extracted |
| active power (bias currents) under mismatch, every sample (`p_mismatch`) | at most 25 mW | 13.54 (worst of 30) |  |  |  |  | transistors, blocks extracted |
| stability of the inverter stage alone as a two-port, least mu from 10 MHz to 20 GHz (`stage1_mu`) | at least 1 | 1.179 | 1.226 | 1.293 | 1.123 | 1.155 | transistors, blocks extracted |
| stability of the cascode stage alone as a two-port, least mu from 10 MHz to 20 GHz (`stage2_mu`) | at least 1 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | transistors, blocks extracted |
| start-up of the self-biased keeper: held voltage at the input node over vdd, after a cold power-up with the enable low (`keeper_start`) | 0.3 to 0.7 | 0.4335 | 0.3811 | 0.3913 | 0.4747 | 0.4969 | transistors, blocks extracted |
| sequencer RTL against its reference model, failed checks (`seq_bench`) | at most 0 | 0 |  |  |  |  | RTL and kit-cell netlist (Icarus) |
| sequencer bench, checks made (`seq_checks`) | at least 100 | 2081294 |  |  |  |  | RTL and kit-cell netlist (Icarus) |
| sequencer reset test in Icarus, unknown outputs after reset (`seq_reset`) | at most 0 | 0 |  |  |  |  | RTL and kit-cell netlist (Icarus) |
| sequencer after the stock flow, worst setup slack over its slow and fast corners, 5% derate (`flow_setup`) | at least 0 ns | 5.956 |  |  |  |  | stock OpenROAD flow |
| sequencer after the stock flow, worst hold slack over its slow and fast corners, 5% derate (`flow_hold`) | at least 0 ns | 0.1048 |  |  |  |  | stock OpenROAD flow |
| derate applied in the flow's timing, early and late (`flow_derate`) | at least 5% | 5 |  |  |  |  | stock OpenROAD flow |
| sequencer after the stock flow, router violations (`flow_route`) | at most 0 | 0 |  |  |  |  | stock OpenROAD flow |

The project's own rows:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| tone within 1 dB after the enable edge at the worst clock phase, the worse of the wakes after power-up and after a 500 ns sleep (`t_settle_design`) | at most 100 ns | 67.5 | 77.5 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| x just before each release against its active level, the wake further off (`held_x`) | -50 to 160 mV | 53.5 | 113.6 | 123 | 28.19 | 67.33 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| g just before each release against its active level, the wake further off (`held_g`) | -50 to 160 mV | 53.74 | 113.6 | 122.8 | 26.15 | 65.41 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| g2 just before each release against its active level (Vb), the wake further off (`held_g2`) | -50 to 150 mV | 50.51 | 38.69 | 27.07 | 97.69 | 40.35 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after the enable edge, the worse of the wakes after a one-cycle and a 16 us sleep (`t_settle_rewake`) | at most 200 ns | 67.5 | 77.5 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after the enable edge at the worst clock phase, after a one-cycle or a 16 us sleep (`t_settle_design_rewake`) | at most 100 ns | 67.5 | 77.5 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises after the enable edge, after a one-cycle or a 16 us sleep (`t_ready_rewake`) | at most 200 ns | 98.33 | 98.35 | 98.35 | 98.31 | 98.31 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises no earlier than the tone has settled, after a one-cycle or a 16 us sleep (`ready_after_settle_rewake`) | at least 0 ns | 30.83 | 20.85 | 23.35 | 35.81 | 35.81 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| the whole circuit wakes and amplifies the 4 GHz tone after a one-cycle or a 16 us sleep (`function_rewake`) | at least 10 dB | 15.11 | 13.86 | 13.03 | 17.26 | 16.7 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| x just before the release after a one-cycle or a 16 us sleep against its active level, the wake further off (`held_x_rewake`) | -50 to 160 mV | 54.26 | 113.4 | 122.7 | 12.46 | 36.3 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| g just before the release after a one-cycle or a 16 us sleep against its active level, the wake further off (`held_g_rewake`) | -50 to 160 mV | 52.27 | 113.4 | 122.5 | 10.44 | 34.34 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| g2 just before the release after a one-cycle or a 16 us sleep against Vb, the wake further off (`held_g2_rewake`) | -50 to 150 mV | 51.17 | 38.79 | -15.11 | 97.7 | 40.35 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| g2 against the keeper's Vb replica after a cold power-up with the enable low (`held_g2_sleep`) | -20 to 20 mV | -0.0031 | -0.0002 | 0.0018 | -0.0099 | -0.0078 | transistors, blocks extracted |
| held g over vdd after a cold power-up with the enable low, under mismatch, every sample (`keeper_start_mismatch`) | 0.3 to 0.7 |  | 0.3686 (worst of 30) |  |  | 0.4866 (worst of 30) | transistors, blocks extracted |
| g2 against the keeper's Vb replica after a cold power-up with the enable low, under mismatch, every sample (`held_g2_sleep_mismatch`) | -20 to 20 mV |  | -0.0007 (worst of 30) |  |  | -0.0101 (worst of 30) | transistors, blocks extracted |
| S21 in band under mismatch at the slow corners, every sample (`s21_mismatch_slow`) | at least 11.5 dB |  | 12.23 (worst of 30) | 11.7 (worst of 30) |  |  | transistors, blocks extracted |
| S11 in band against its goal (`s11_goal`) | at most -10 dB (stretch) | -11.78 | -11.82 | -10.5 | -10.67 | -10.57 | transistors, blocks extracted |
| S11 in band against its goal, low gain (`s11_goal_low`) | at most -10 dB (stretch) | -12.03 | -11.95 | -12.52 | -11.18 | -11.25 | transistors, blocks extracted |
| active supply power against the design's budget (`p_active_budget`) | at most 13.5 mW | 12.62 |  |  |  |  | transistors, blocks extracted |
| noise figure in band at the slow hot corner against the design's budget (`nf_slow`) | at most 3.9 dB |  |  | 3.746 |  |  | transistors, blocks extracted |
| tone within 1 dB after the enable edge at the worst clock phase, slow devices at 1.32 V and -40 C (`t_settle_high_supply`) | at most 100 ns |  | 70 |  |  |  | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises no earlier than the tone has settled, slow devices at 1.32 V and -40 C (`ready_after_settle_high_supply`) | at least 0 ns |  | 28.33 |  |  |  | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after the enable edge, against its goal (`t_settle_goal`) | at most 80 ns (stretch) | 67.5 | 77.5 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready after the settled tone, against its goal (`ready_margin_goal`) | at least 10 ns (stretch) | 30.83 | 20.85 | 23.35 | 35.81 | 35.81 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after a one-cycle or a 16 us sleep, against its goal (`t_settle_goal_rewake`) | at most 80 ns (stretch) | 67.5 | 77.5 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready after the settled tone after a one-cycle or a 16 us sleep, against its goal (`ready_margin_goal_rewake`) | at least 10 ns (stretch) | 30.83 | 20.85 | 23.35 | 35.81 | 35.81 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after the enable edge in low gain, against its goal (`t_settle_goal_low`) | at most 80 ns (stretch) | 70 | 80 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready after the settled tone in low gain, against its goal (`ready_margin_goal_low`) | at least 10 ns (stretch) | 28.33 | 18.35 | 23.35 | 35.81 | 35.81 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after the enable edge, slow devices at 1.32 V and -40 C, against its goal (`t_settle_goal_high_supply`) | at most 80 ns (stretch) |  | 70 |  |  |  | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready after the settled tone, slow devices at 1.32 V and -40 C, against its goal (`ready_margin_goal_high_supply`) | at least 10 ns (stretch) |  | 28.33 |  |  |  | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| high-gain minus low-gain S21 at 4 GHz, same corner (`step`) | 10 to 16 dB | 12.6 | 11.6 | 11.14 | 13.87 | 13.34 | transistors, blocks extracted |
| S21 in band, low gain (`s21_low`) | at least -4 dB | 2.309 | 2.095 | 1.769 | 3.03 | 3.211 | transistors, blocks extracted |
| S11 in band, low gain (`s11_low`) | at most -6 dB | -12.03 | -11.95 | -12.52 | -11.18 | -11.25 | transistors, blocks extracted |
| mu from 10 MHz to 20 GHz, low gain (`mu_low`) | at least 1 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | transistors, blocks extracted |
| mu of stage 1 alone from 10 MHz to 20 GHz, low gain (`stage1_mu_low`) | at least 1 | 1.741 | 1.901 | 2.007 | 1.568 | 1.654 | transistors, blocks extracted |
| mu of stage 2 alone from 10 MHz to 20 GHz, low gain (`stage2_mu_low`) | at least 1 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | 1.00001 | transistors, blocks extracted |
| noise figure in band, low gain (`nf_low`) | at most 10 dB | 6.417 | 5.82 | 7.835 | 4.963 | 6.538 | transistors, blocks extracted |
| the model's input intercept at 4 GHz, low gain (`iip3_model_low`) | at least -3 dBm | 0.4906 | -1.986 | -0.8514 | 0.1949 | 2.341 | Python model |
| the model's input intercept at 4 GHz, low gain, against its goal (`iip3_model_low_goal`) | at least 0 dBm (stretch) | 0.4906 | -1.986 | -0.8514 | 0.1949 | 2.341 | Python model |
| compression of a -20 dBm tone at 4 GHz against a -40 dBm one, low gain (`compression_low`) | at most 1 dB | -0.02426 | 0.01704 | 0.05737 | -0.05836 | -0.0193 | transistors, blocks extracted |
| compression of a -15 dBm tone at 4 GHz against a -40 dBm one, low gain, against its goal (`compression_low_goal`) | at most 1 dB (stretch) | -0.01532 | 0.1514 | 0.2308 | -0.1084 | -0.00976 | transistors, blocks extracted |
| active power in low gain over the high gain's, same run (`p_active_low`) | at most 1 | 0.938 |  |  |  |  | transistors, blocks extracted |
| tone within 1 dB of its new level after a gain_low edge at the worst clock phase, both directions (`t_change`) | at most 100 ns | 50 | 50 | 50 | 50 | 50 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises again no earlier than the tone has settled after a gain change (`ready_after_change`) | at least 0 ns | 48.33 | 48.35 | 48.35 | 48.31 | 48.31 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready falls after a gain_low edge, at the first clock edge that sees it (`ready_drop_change`) | at most 26 ns | 23.33 | 23.37 | 23.37 | 23.3 | 23.3 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| tone within 1 dB after the enable edge at the worst clock phase, low gain (`t_settle_low`) | at most 100 ns | 70 | 80 | 75 | 62.5 | 62.5 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises after the enable edge, low gain (`t_ready_low`) | at most 200 ns | 98.33 | 98.35 | 98.35 | 98.31 | 98.31 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| ready rises no earlier than the tone has settled after a low-gain wake (`ready_after_settle_low`) | at least 0 ns | 28.33 | 18.35 | 23.35 | 35.81 | 35.81 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| the model's S21 at 4 GHz against the transistors, low gain (`model_s21_low`) | at most 0.5 dB | 0.09575 | 0.09104 | 0.05432 | 0.1462 | 0.07557 | Python model |
| power-down current into vdd, iref and vddd together after a low-gain active period (`i_sleep_low`) | at most 10 uA | 2.67 | 2.011 | 2.065 | 3.964 | 7.293 | transistors, blocks extracted, the kit's logic cells from their SPICE netlists |
| sequencer reset test in Icarus, outputs not low while in reset (`seq_reset_sleep`) | at most 0 | 0 |  |  |  |  | RTL and kit-cell netlist (Icarus) |
<!-- rows: end -->

### Model

The Python model cascades the input match (Cin, Lin) and the two stages as two-ports with their
noise, each simulated at the corner on the same netlists as the rows above. The stages' intercepts
come from two tones at 3.9 and 4.1 GHz, and the wake-up from the fitted decay of gn and g2 after a
release at the worst clock phase. The model's S21 at 4 GHz is judged against the whole amplifier,
simulated in the same run (row model_s21). Its IIP3 is the stretch row iip3_model, which gates
nothing. The same blocks run again with step high for the low gain, whose S21 error and IIP3 are the
rows model_s21_low and iip3_model_low.

<!-- model: begin -->
<!-- Generated by doc/tables.py from build/signoff/schwake; remake it, do not edit -->

From the model bench in `signoff run signoff/schwake.toml` in .ci/run of commit f376067 (2026-12-25):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 4 GHz, model (dB) | 15.05 | 13.84 | 13.04 | 17.09 | 16.6 |
| S21 at 4 GHz, whole amplifier on transistors (dB) | 15.18 | 13.94 | 13.1 | 17.32 | 16.76 |
| model's error at 4 GHz (dB) | 0.1288 | 0.102 | 0.06244 | 0.2281 | 0.1594 |
| S21, least in band, model (dB) | 13.86 | 12.62 | 11.9 | 15.89 | 15.46 |
| noise figure, most in band, model (dB) | 2.952 | 2.583 | 3.744 | 2.24 | 3.226 |
| IIP3 at 4 GHz, model (dBm) | -4.171 | -8.126 | -8.262 | -2.524 | -4.018 |
| stage 1 alone, referred to the input (dBm) | 0.4261 | -5.513 | -5.775 | 2.537 | 1.736 |
| stage 2 alone, referred to the input (dBm) | -2.32 | -4.678 | -4.657 | -0.9016 | -2.676 |
| gain against g2 (dB/V) | -34.62 | -37.32 | -25.94 | -36.27 | -27.15 |
| g2 time constant after release (ns) | 20.88 | 26.94 | 25.1 | 15.94 | 15.32 |
| tone within 1 dB after en, model (ns) | 65.35 | 78.9 | 68.45 | 57.1 | 57.45 |
| low gain: S21 at 4 GHz, model (dB) | 2.485 | 2.249 | 1.906 | 3.304 | 3.346 |
| low gain: model's error at 4 GHz (dB) | 0.09575 | 0.09104 | 0.05432 | 0.1462 | 0.07557 |
| low gain: noise figure, most in band, model (dB) | 6.438 | 5.848 | 7.873 | 4.993 | 6.569 |
| low gain: IIP3 at 4 GHz, model (dBm) | 0.4906 | -1.986 | -0.8514 | 0.1949 | 2.341 |
| low gain: stage 1 alone, referred to the input (dBm) | 2.251 | -1.276 | -0.6464 | 4.02 | 4.018 |
| low gain: stage 2 alone, referred to the input (dBm) | 5.263 | 6.233 | 12.51 | 2.519 | 7.285 |
<!-- model: end -->

Two tones at 3.9 and 4.1 GHz through the whole amplifier on transistors at tt (`make iip3`, outside
CI, on the circuit of the run above) give an IIP3 of -3.81 dBm in high gain (-30 dBm tones) and
+5.92 dBm in low gain (-20 dBm tones). The model at tt above is 0.36 dB lower in high gain and
5.43 dB lower in low gain, so the row iip3_model_low judges a figure below the transistors' at tt.

### Sequencer after the stock flow

wake_seq goes through the kit's stock OpenROAD flow (flow/run.py) at 40 MHz, with its slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners repaired and timed together under a 5%
derate, early and late. The clock gate is the kit's sg13g2_lgcp_1, which the platform lists as
dont_use and the flow allows. The rows flow_setup, flow_hold, flow_derate and flow_route above give
its worst slacks, the derate it applied and the router's violations.

## What was not simulated

- Noise in the clocked circuit is not simulated. ngspice has no periodic noise analysis and its
  devices are silent in a transient, so the noise figure is an estimate from .noise at the awake
  operating point.
- The model's wake-up follows gn and g2 alone. It leaves out the recovery of x and g and the rise of
  vcas, so it comes out earlier than the wake testbench.
- The coils are lumped models, a series L and R for Q = 10 at 4 GHz.
- The extraction of the drawn blocks is capacitance only, with no wiring resistance. The coupling
  capacitors and decaps are kit devices outside every drawn block, with no wiring between them.
- wake_seq is simulated as RTL in the wake testbenches and as its synthesised netlist, without
  layout, in the sleep testbench.
- Mismatch is run on S21 (at tt, ss_cold and ss_hot), on the active power (at tt) and on the
  keeper's start-up and g2 hold (at ss_cold and ff_hot), 30 samples each, and not on the wake-up,
  the power-down current or any row of the low gain.
- The step's devices were planned to cost at most 0.3 dB of high-gain S21 at ss_hot. The drawn step
  costs a few thousandths of a dB more, and the figure stands in signoff/pending. The design review
  ("The step's cost") has the four drawings.
- The crossings of the corners (slow devices with fast passives, fast with slow, fast and hot at
  1.08 V, slow at 1.32 V cold and hot) were run once outside the sign-off and are in the design
  review. Slow devices at 1.32 V and -40 C are also a row of the sign-off.
- Each coupling capacitor's bottom plate is an estimate until the macro is drawn.
- A wake sooner than 25 us after power-up.
