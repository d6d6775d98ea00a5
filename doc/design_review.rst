Design review
=============

Each design review worked concrete failing cases through the design before it was built: headroom,
range, stability and start-up at the worst corner, the sequencer's sequences and the CPU time of the
longest runs. The table keeps each failing case with its fix and the run that covers it. The review
configuration ``review/schwake_review.toml`` is kept outside signoff/, so CI does not run it, and
adds five corner crossings: ss_cold_bcs (slow devices, fast passives), ff_hot_wcs (fast devices,
slow passives), ff_hot_low (fast and hot at 1.08 V), and ss_cold_high and ss_hot_high (slow devices
at 1.32 V, cold and hot).

Rows R1 to S2 keep the figures of the first circuit's sign-off run on the schematic (leaves from
xschem, estimated wire loads, no extracted layout). Rows R4, R9 and R12 are superseded by later
rows and say so. Rows R14 to R25 cover the second round, with the drawn core extracted and the
cascode and bias from their schematics. Rows R26 to R34 cover the third round, with every block
drawn and extracted, and their figures come from the sign-off run of .ci/run named in the datasheet
unless a row names another run. Rows R35 to R39 cover the fourth round, the gain step, on the same
terms; the methods weighed for the step and the drawings of it follow the table. Rows R40 to R43
and R46 cover the fifth round, the margins at the slow corners with the MIM plates counted, and S3
the wait after power-up; their figures come from the .ci/run that the datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering run and figure
   * - R1
     - S11 near -3 dB at 4.8 GHz: about 1.2 to 1.5 pF at g against 0.77 pF allowed
     - high
     - Lin (1.0 nH, Q = 10, outside the core) between Cin and g tunes out M2's gate and Miller
       capacitance
     - sp at tt: s11_max_db = -11.60 dB; worst over the corners -9.40 dB at ff_cold
   * - R2
     - a self-biased inverter starves at ss_cold (0.3 to 0.9 mA instead of 6 mA)
     - high
     - M1's gate AC-coupled behind Lg and Cgn and biased from the mirror through Rb1; M2 self-biased
       through Rf1
     - ``signoff sim review/schwake_review.toml inv_op --corner C --schematic``, M1 current and gm
       (M2 gm): tt 5.36 mA, 40.1 mS (32.3); ss_cold 4.30 mA, 36.2 mS (30.8); ss_hot 4.47 mA,
       32.3 mS (26.8); ff_cold 6.26 mA, 47.8 mS (39.6); ff_hot 6.43 mA, 42.7 mS (35.0);
       ss_cold_bcs 4.30 mA, 36.2 mS; ff_hot_wcs 6.43 mA, 42.7 mS; ff_hot_low 5.42 mA, 37.9 mS.
       M1's drain (x) sits at 0.298 V at ss_cold, its least. sp and noise at ss_cold and ss_hot
       meet their rows (S21 12.11 and 10.78 dB, NF 2.52 and 3.75 dB)
   * - R3
     - a keeper at the inverter's current density draws 3.5 to 15 uA at tt
     - high
     - replica of stacked minimum devices (8 NMOS, 16 PMOS)
     - ``signoff sim review/schwake_review.toml keep_op``: 0.23 uA at tt, 0.96 uA at ff_hot, trip
       point 0.546 and 0.560 V. sleep at ff_hot: i_sleep_ua = 5.17, with the keeper sinking 1.43 uA
       of stack leakage through its hold resistors
   * - R4
     - the sequencer's clock in sleep costs 11.7 to 15.7 uA
     - high
     - clock gate on the counter and output flops; vddd counted in i_sleep with the synthesised
       sequencer on kit cells
     - superseded by S2 and R22: sleep at ff_hot then gave i_vddd_ua = 2.57 (1.72 at tt); the
       clock gate's planted fault is R22's
   * - R5
     - a 4 mA cascode loads x, so S21 at 4.8 GHz was about 10 dB at the slow corners
     - medium
     - budget redone with loading; Lload (2.5 nH) peaks near the top of the band
     - sp at ss_cold and ss_hot: s21_min_db = 12.11 and 10.78 dB, both at 4.8 GHz. The limit of
       10 dB is met; the 12 dB target set for the slow corners is not, at ss_hot. stages at the
       same corners:
       mu1_min = 1.188 and 1.220, mu2_min = 1.00001
   * - R6
     - header and footer resistance in the RF return costs 1.3 to 1.6 dB
     - medium
     - no footer; H1 is 1000 um (about 2 ohm at tt); vdd1 has 15 pF to vss outside the core
     - sp at tt with H1 as a transistor: s21_min_db = 13.46 dB; sleep at ff_hot 5.17 uA
   * - R7
     - mid-rail pass gates have no drive at ss_cold, so the g2 time constant grows to 40-260 ns
     - medium
     - no series switch at mid-rail: the reference is gated at its source, Vb and gn have low-side
       clamps, vdd1 floats, and the keeper reaches g and x through resistors
     - wake at ss_cold: t_settle_ns = 117.5, t_ready_ns = 173.35, tone_gain_db = 12.86. keep at
       ss_cold: hold_frac = 0.420, start-up 15.2 us
   * - R8
     - an always-on reference into an opened switch has nowhere to go
     - medium
     - en_b is the bias request; the bench reference is gated by en_b with a 2 ns edge; a clamp in
       lna_bias holds iref low in sleep
     - sleep: i_iref_ua = 0 at every corner. The bench source is ideal when off, so this shows
       that the macro asks nothing of the reference in sleep, not the reference's own leakage
   * - R9
     - a g2 hold fighting the bias at ff_hot
     - medium
     - no hold on g2: g2 follows Vb, clamped in sleep, and charges through Rb2 from en_b
     - superseded by R16 and R20, which hold g2 at a Vb replica in sleep; the first circuit gave
       v(g2) - Vb at en_s2 = -23.3 mV at ff_hot, -36.0 mV at ss_cold, -34.6 mV at tt
   * - R10
     - CPU time of the longest runs
     - medium
     - no global step limit; the settling script fits the known tone per window; the keeper has its
       own bench; each bench's time is measured
     - bench times at tt in the README; the whole of .ci/run of commit d6fbdb6 in a clean clone took
       550 s, 454 s of it in the sign-off's spec check
   * - R11
     - decaps inside the drawn core would slow extraction
     - low
     - decaps and coupling capacitors at the top level, outside lna_core
     - lna_core is drawn with no capacitor device; ``signoff extract signoff/lna_core.toml
       lna_core`` took 2.2 s
   * - R12
     - gn and g2 charged by 50 uA alone take about 80 ns
     - high
     - the mirror multiplies the reference to 0.5 mA into MB0; Rb1 and Rb2 are 1.5 kohm
     - superseded by R14 and R21 (Rb2 is now 5 kohm and gn has the bypass MBY); the first
       circuit gave, in wake: v(gn) - Vb at en_s1 -480 mV (ff_hot), -588 mV (ss_cold) and -529 mV (tt) by design,
       since gn stays clamped until en_s1 (case S1); one cycle later, at en_s2, it is -24.9, -94.4
       and -46.2 mV. The tone settles by 100 to 117.5 ns at every corner
   * - R13
     - x held at VM with vdd1 clamped leaks 0.6 to 4.5 uA at ff_hot
     - medium
     - no vdd1 clamp: vdd1 floats, H1, M2 and M1 leak in series, n-wells of M2 and H1 on vdd
     - sleep at ff_hot: vdd1 floats at 0.86 V, x at 0.685 V against the replica's 0.671 V,
       i_vdd_ua = 2.60. keep at ff_hot: hold_frac = 0.525
   * - S1
     - M1 turns on a cycle before H1 closes and discharges the held g, x and vdd1
     - high
     - lna_bias clamps gn to vss until en_s1, so M1 is released together with H1, and turned off
       at once when en_s1 falls on sleep entry, a cycle before H1 opens and two before Vb
     - wake, rows held_vdd1 and held_x: vdd1 moves 0.53 to 2.9 mV between the enable edge and 1 ns
       before en_s1. x moves +138 to +181 mV, upward, because g2 charges from 0 V through Cc2; a
       discharge by M1 would pull it down by about 0.5 V
   * - S2
     - a clock gate opened by the first synchroniser flop alone freezes en_s1, en_s2 and ready high
       through sleep, and en_b would fall first
     - high
     - the gate stays open until every output is low; en_b is the second synchroniser stage ORed
       with a hold flop that falls after en_s1
     - seq_bench on the RTL and the synthesised netlist: 0 failures in 946905 checks, with full
       sleep entries at 73, 98 and 123 ns after en falls (ready and en_s2, en_s1, en_b)
   * - R14
     - the keeper did not set the wake-up: with its holds opened the tone settled sooner (100.0
       against 107.5 ns at tt), and the release schedule set the time
     - high
     - both stages released at the second edge with en_b straight from en, Rb2 raised to 5 kohm
       behind a pass that opens in sleep, and g2 held by the keeper, so the settling of Cc2's
       charge through Rb2 is what the keeper shortens; the design's own row t_settle_design
       (at most 100 ns)
     - wake, both wakes, with the extracted core: t_settle_ns 65 (tt), 67.5 (ss_cold), 85
       (ss_hot), 70 (ff_cold), 60 (ff_hot); with the holds opened see "Keeper opened" below
   * - R15
     - the held level did not track the active x (0.546 against 0.469 V at tt)
     - medium
     - x replica as a PMOS diode stack from vdd, which follows vdd as x does; held 40 to 120 mV
       above the active x on purpose, so the held g stays above 0.3 vdd at ss_cold
     - wake rows held_x and held_g (-50 to +160 mV): +42 to +98 mV over the five corners
   * - R16
     - g2 charging from 0 V kicked x by 140 to 180 mV before stage 1 was released
     - medium
     - g2 is held at a Vb replica in sleep, Rb2 is opened at its Vb end, and en_b releases only
       the bias, so nothing moves Cc2's charge before the stages are released
     - wake row held_g2 (-50 to +150 mV): +31 to +98 mV; a g2 held high costs the tone least
   * - R17
     - vdd1's decap emptied into g and x at sleep entry (0.73 V at tt after 300 ns of sleep)
     - high
     - no vdd1 decap (the RF return goes through H1 into the vdd decap, with no gain lost: S21 at
       ss_hot 13.50 against 13.49 dB in a scratch run), and a gated NMOS diode drains H1's off
       current from vdd1 in sleep
     - the wake bench's second wake (after 250 ns active, a sleep entry and 500 ns of sleep) at
       every corner, with the held-node rows taken before each release
   * - R18
     - S21 at ss_hot 10.78 dB on the schematic, 10.29 dB on the worst mismatch sample
     - high
     - the cascode at 100 fingers (5 mA at the bias density) and Lload 2.8 nH; stage 1 changes
       all lost gain (doc/failures.md)
     - sp at ss_hot on the schematic 12.48 dB, worst of 30 samples 12.20 dB (before the sleep-state
       rework; 12.64 dB after it). With the extracted core: s21_band 11.76 dB at ss_hot, and the
       row s21_mismatch_slow 11.49 dB at worst (ss_hot sample 13). The drawn core costs 0.9 dB,
       much of it the kit model's fringe capacitance per finger (doc/failures.md)
   * - R19
     - ``make setup`` failed where python3 is the distribution's own interpreter
     - medium
     - a venv under build/ for every script and test; .ci/run installs python3-venv
     - ``make setup`` in a clean clone with /usr/bin first on PATH and an empty HOME
   * - R20
     - a g2 hold through Rb2 into the clamped Vb would feed the clamp 25 to 100 uA
     - high
     - MR2 opens Rb2 at its Vb end in sleep (a PMOS with its source on Vb)
     - sleep at ff_hot: i_sleep_ua 5.87, with the g2 hold carrying -0.006 uA
   * - R21
     - gn cannot be held near Vb while H1 is open
     - high
     - gn stays clamped until en_s1; the 40 um bypass MBY drives gn from Vb for about 15 ns after
       release
     - wake at every corner: the tone settles 15 to 35 ns after the release at 48 ns
   * - R22
     - the planted logic fault as first worded is the design itself
     - medium
     - the fault is the gate's enable taken from the synchroniser alone, without the outputs
     - the fault tests/faults/seq_gate_from_sync.patch, caught by seq_bench with 245345 failed
       checks in the CI run of commit d6fbdb6
   * - R23
     - a sleep bench that waits for vdd1 to settle fully would take milliseconds
     - low
     - none needed, once the new sleep state is compared with a long sleep
     - sleep at ff_hot 5.87 uA after 7 us; the 50 us comparison is in "Long sleep" below
   * - R24
     - a slip in a coil or resistor size must show in the model as well as on the transistors
     - medium
     - the model simulates its blocks from the amplifier's own netlist at every corner, so a slip
       in any block reaches it; the planted fault tests/faults/lg_decimal_slip.patch enters Lg as
       22 nH in place of 2.2 nH
     - see "Model" below: with the slip s21_band misses at every corner, and the model's S21 at
       4 GHz moves with the transistors'
   * - R25
     - the keeper fault reran the wake bench at every corner, 10 to 12 minutes of CI
     - medium
     - the keep bench gains the row held_g2_sleep (g2 against the keeper's Vb replica after a cold
       power-up, -20 to +20 mV), which judges the fault in 8 s a corner; held_g2 still misses too
     - keep at each corner: -0.010 to +0.005 mV (``signoff sim signoff/schwake.toml keep --corner
       C``)
   * - R26
     - ready rose after en had fallen: en high from 24.992 to 25.052 us across edges at 25.000,
       25.025 and 25.050 us gave ready from 25.075 to 25.100 us, and the bench's model did the same
     - medium
     - ready is the counter's settled flag gated by en and by the synchroniser's latest sample of
       en, so it rises only at an edge that found en high and drops with en; the model follows
     - seq_bench on the RTL and the synthesised netlist: 0 failures in 1203232 checks, with a check
       that ready never rises while en is low and en pulses of 20 to 120 ns at every nanosecond of
       phase. The old RTL fails that check and the model on those pulses
   * - R27
     - the drawn core's own bench was idealised (ideal 10 pF drive, an ideal 5.5 kohm bias, 150 fF
       at x)
     - medium
     - benches/core.sp drives the core from 50 ohm through lna_match, Lg and Cgn, biases it from
       lna_bias and the bench reference, and loads x with stage 2 into 50 ohm; cas.sp and bias.sp
       follow the same rule
     - core_gain 13.71 dB at ss_hot, its least (11.83 dB on the old bench); cas_gain -2.80 dB at ss_hot (at least -2.9); gn_release 15.3 to 19.5 ns (at most 30) (``signoff run`` of each block's
       configuration)
   * - R28
     - keeper_start had 0.013 vdd of margin at ss_cold and was never run under mismatch; the
       replica was drawn 18 um from M2
     - medium
     - an NMOS diode (MND) between the x replica and a shorter sink, so the hold no longer rises
       60 mV from cold to hot; the replica redrawn in M2's row and orientation with dummies; rows
       keeper_start_mismatch and held_g2_sleep_mismatch, 30 samples at ss_cold and ff_hot
     - keeper_start 0.381 at ss_cold (0.313 before), 0.498 at ff_hot; worst of 30 samples 0.372 at ss_cold and 0.516 at ff_hot, at least 0.066 vdd inside either limit
   * - R29
     - the bench reference was a behavioural source with unlimited compliance and an ideal turn-on
     - medium
     - a PMOS mirror of kit devices from a 50 uA bench current, switched by a kit PMOS on en_b; the
       datasheet asks the chip's reference for 50 uA within 5% by 30 ns after en_b, into 0.47 to
       0.58 V
     - ``signoff sim review/schwake_review.toml wake_reference`` at the five corners, en 1 ns before
       an edge and the reference 24 to 32.5 ns to within 5%: tone settled in 37.5 to 60 ns, ready
       at 76.3 ns, 16.4 ns after the tone at worst (ss_hot)
   * - R30
     - the wake bench woke only after power-up and after 500 ns of sleep
     - medium
     - the rewake bench wakes after 250 ns awake and a one-cycle sleep, and after a 16 us sleep,
       with its own copies of the wake-up and held-node rows; the two benches run side by side
     - t_settle 82.5 ns at ss_hot, the worst corner, in both benches; the one-cycle sleep settles in
       50 to 52.5 ns and the 16 us sleep as the first wake after power-up
   * - R31
     - Icarus 12 ahead of 13 on PATH built an image that ngspice's d_cosim refused, and the
       gate-level bench gave 758441 failures
     - medium
     - the build compares iverilog's version with the vvp runtime beside ngspice's code models and
       stops with a message naming both; the README names the versions
     - ``make build/seq/wake_seq.vvp`` with /usr/bin's Icarus 12 first on PATH stops: "iverilog
       ... is Icarus 12.0, but ngspice loads the vvp runtime ... of Icarus 13.0"
   * - R32
     - 48 ns of the wake-up is the wait for the second clock edge
     - low
     - none in the schedule; the settling after the release is what the design can shorten
     - settling after the release at 48 ns: 12 ns at tt to 34.5 ns at ss_hot after power-up, 2 to 4.5 ns after a one-cycle sleep
   * - R33
     - ``make typical`` hid the rows of passing benches on a failure, left out model, seq_bench and
       seq_reset, and did not say how long it takes
     - low
     - every bench of every configuration at tt side by side, each one's rows as it ends, failing
       logs after them, one verdict line; the time in the README
     - ``make typical`` in this tree: every row met at tt in all 15 benches, 6 min 22 s after the build
   * - R34
     - documents referred to the plan, repeated facts, and named runs from typed words
     - low
     - README, datasheet and design document each hold their own facts; superseded rows marked;
       tables and the README's results are generated from the record that .ci/run writes
     - reading the documents; ``make tables RUN=build/signoff/schwake`` after .ci/run
   * - R35
     - every step first proposed acted at stage 2, but stage 1 gives nearly all the gain (x over g
       14.5 dB, o over x 0.4 dB at ss_hot) and M1 has 79 to 83 mV of headroom at the slow corners;
       with stage 2 bypassed a -15 dBm tone still swings x by 196 mV, and compression and IIP3 fail
     - high
     - the step acts at stage 1 (a switched shunt at x and a switched feedback from x to g, with one
       more mirror finger), and the shunt at o only completes it; compression judged at -20 dBm,
       -15 dBm the goal
     - compress: -20 dBm compresses 0.115 dB at most (ss_cold), -15 dBm 0.44 dB; model:
       iip3_low_dbm -2.88 dBm at ss_cold, the least (row at least -3 dBm met, goal of 0 dBm
       missed at ss_cold and ss_hot); ``make iip3`` at tt: -5.12 dBm in high gain, +1.23 dBm in
       low gain on the transistors, against the model's -5.39 and +1.28 dBm
   * - R36
     - a steering device left on in sleep with g2 at its 0.70 V replica draws 8 mA at ff_hot, and
       steering raises the active power
     - high
     - no steering; every switch gated by its stage's enable (on1 = step and en_s1, shunt_n = not
       (step and en_s2), MBS through step and en_s1 in series); the low gain draws less
     - sleep with low = 1, after a low-gain wake: i_sleep_ua at most 7.06 uA (ff_hot); power with
       low = 1 at tt: 0.938 of the high gain's power
   * - R37
     - the high-gain S21 spreads over 6 dB across corners and band, wider than a fixed window for the
       low gain
     - medium
     - the step judged against the same corner's high gain (10 to 16 dB at 4 GHz), the low gain's
       S21 at least -4 dB
     - sp with low = 1: step_db 11.34 (ss_hot) to 14.59 dB (ff_cold); s21_min_db at least
       0.17 dB (ss_hot); s11_max_db at most -10.52 dB (ff_cold)
   * - R38
     - a 100 um NMOS switch at x costs 0.58 dB of high-gain S21 at 4.8 GHz and ss_hot
     - medium
     - switches of 12 to 40 um, the one at x behind a 30 um MIM, the shunt at o behind 10 ohm, the
       mirror finger in lna_bias; every step device together at most 0.3 dB at ss_hot
     - not met: the review bench step_cost at ss_hot gives 0.305 dB on the signed-off netlists
       (11.901 dB with the switches open, 12.206 dB with the step's devices cut out); four drawings
       are recorded under "The step's cost", and the figure stays in signoff/pending
   * - R39
     - a gain synchroniser behind the clock gate sees a change made in sleep only once the gate
       opens, so step toggles after the release and ready rises in the wrong gain
     - medium
     - gain_low's synchroniser on the free clock; step loaded at the release edge; an awake change
       drops ready at the first edge and restarts the count; ready_block on the falling edge holds
       ready low across the racing edge
     - seq_bench: 0 failures in 2081294 checks on the RTL and the netlist, with changes in sleep, at
       release, awake and during sleep entry at every phase; gain: low-gain wake within 82.5 ns
       (ff_cold), both changes within 50 ns, ready down 23.4 ns after gain_low and back at least
       48.3 ns after the tone settled
   * - R40
     - S21 at ss_hot 10.76 dB, 10.51 dB on the worst of 30 samples; x at 0.322 V and M3's drain at
       0.333 V starve M1 and M3
     - high
     - M4 doubled (M3's drain higher), and a chip reference that rises 20% from 27 to 85 C, flat
       below; a wider M2 was weighed and lost gain (levers under "MIM plates and gain margin")
     - s21_mismatch_slow at 11.5 dB: worst of 30 samples 11.70 dB at ss_hot and 12.23 dB at ss_cold;
       s21_band 11.90 dB at ss_hot; p_active_budget 12.62 mW at tt (at most 13.5); nf_slow 3.75 dB
       at ss_hot (at most 3.9)
   * - R41
     - cap_cmim has no plate parasitics, so no bench saw the MIMs' bottom plates
     - high
     - plate estimates on every coupling capacitor's bottom plate in the SPICE levels (Cgn on gn,
       Cc2 on x, Cin and Cout on the 50 ohm side) and beside the drawn MIMs in the leaves (Cf2 now
       with its bottom plate on f2); Lg retuned to 2.0 nH
     - s11_goal (stretch, at most -10 dB): -10.50 dB at ss_hot; s11_goal_low: -11.18 dB at ff_cold
   * - R42
     - the lever figures did not add up, and a reference proportional to absolute temperature
       starves ss_cold
     - high
     - levers run alone and together on the sign-off netlists; the reference's rise starts at 27 C
       and is stated in the datasheet
     - the lever table under "MIM plates and gain margin"; s21_mismatch_slow at both slow corners
   * - R43
     - the step's cost was taken against another netlist
     - low
     - the review bench step_cost cuts the step out of the sign-off run's own netlist; MF narrowed
       and moved behind Rp on g's side
     - ``signoff sim review/schwake_review.toml step_cost --corner ss_hot``: 0.305 dB, 0.3 dB still
       missed (signoff/pending)
   * - R46
     - at slow devices, 1.32 V and -40 C the keeper holds g2 110 mV above Vb, the tone settles at
       90 ns and ready leads it by 8.3 ns
     - high
     - MBY2 pins g2 to Vb over the release window, so Rb2 no longer has to remove the offset; the
       crossings rerun, slow devices at 1.32 V cold and hot among them
     - t_settle_high_supply and ready_after_settle_high_supply: 70 ns, ready 28.33 ns after it;
       every wake bench within 80 ns with ready at least 18.35 ns after the tone (stretch rows);
       crossings under "Corner crossings"
   * - S3
     - the datasheet's 77.5 ns wake named no wait after power-up, while uncharged coupling
       capacitors give 95 ns at ss_cold (keeper opened)
     - low
     - en low for 25 us after power-up, stated
     - keep testbench: start-up at most 4.2 us (ss_hot)

Keeper opened
-------------

The keeper's three hold resistors (Rh1 to Rh3) were taken out of a scratch copy of the extracted
core and of the keeper's leaf netlists, and the wake and rewake benches run once at each corner with
``signoff sim signoff/schwake.toml wake rewake --samples 0``. The keeper as designed is the sign-off
run of .ci/run named in the datasheet. Tone within 1 dB after the enable edge, at the worst phase:

.. list-table::
   :header-rows: 1

   * - Wake after
     - Holds
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - power-up
     - as designed
     - 60 ns
     - 75 ns
     - 82.5 ns
     - 80 ns
     - 70 ns
   * - power-up
     - opened
     - 67.5 ns
     - 122.5 ns
     - 110 ns
     - 85 ns
     - 90 ns
   * - 250 ns awake, 500 ns asleep
     - as designed
     - 62.5 ns
     - 65 ns
     - 72.5 ns
     - 67.5 ns
     - 57.5 ns
   * - 250 ns awake, 500 ns asleep
     - opened
     - 65 ns
     - 72.5 ns
     - 70 ns
     - 60 ns
     - 60 ns
   * - 250 ns awake, one cycle asleep
     - as designed
     - 50 ns
     - 52.5 ns
     - 52.5 ns
     - 50 ns
     - 50 ns
   * - 250 ns awake, one cycle asleep
     - opened
     - 50 ns
     - 52.5 ns
     - 52.5 ns
     - 50 ns
     - 50 ns
   * - 250 ns awake, 16 us asleep
     - as designed
     - 60 ns
     - 75 ns
     - 82.5 ns
     - 80 ns
     - 70 ns
   * - 250 ns awake, 16 us asleep
     - opened
     - 65 ns
     - 72.5 ns
     - 70 ns
     - 62.5 ns
     - 57.5 ns

With the keeper, the wake after 16 us of sleep equals the wake after power-up at every corner, with
the same held levels (x 10 to 113 mV and g2 5 to 97 mV above their active levels), so the keeper
sets the wake-up once it has settled, whatever came before the sleep. With the holds opened the
result depends on the history. After power-up the floating nodes sit far off (x 84 to 399 mV and g2
14 to 310 mV below their active levels) and the tone misses the design's 100 ns at ss_cold and
ss_hot. After an active period they keep most of their active charge for 16 us (x within 44 mV of
its active level but for ff_hot, where it falls 282 mV), and the tone then settles up to 17.5 ns
sooner than with the keeper, whose held levels sit above the active ones on purpose: x so that the
held g stays above 0.3 vdd at ss_cold, g2 where an error costs the tone least. A keeper that held
exactly the active levels at every corner would lose nothing after an active period, but the active
x at ss_cold (0.28 vdd) is below the start-up row's 0.3 vdd. After a one-cycle sleep stage 1 never
turns off, and both give the same figure. The planted fault (Rh3 to the x replica in the schematic
and the layout) is caught by held_g2_sleep in the sign-off run.

Keeper opened with MBY2
-----------------------

With MBY2 pinning g2 to Vb over the release window, the wake bench was run once more at each corner
with the keeper's three hold resistors taken out of a scratch copy of the extracted core and of the
keeper's leaf netlists, on commit 99e6fe1 (``signoff sim signoff/schwake.toml wake --samples 0``);
the keeper as designed is the .ci/run that the datasheet names. The rewake bench (one-cycle and
16 us sleeps) was not run with the holds opened. Tone within 1 dB after the enable edge, at the
worst phase:

.. list-table::
   :header-rows: 1

   * - Wake after
     - Holds
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - power-up
     - as designed
     - 67.5 ns
     - 77.5 ns
     - 75 ns
     - 62.5 ns
     - 62.5 ns
   * - power-up
     - opened
     - 67.5 ns
     - 95 ns
     - 80 ns
     - 62.5 ns
     - 62.5 ns
   * - 250 ns awake, 500 ns asleep
     - as designed
     - 67.5 ns
     - 75 ns
     - 72.5 ns
     - 62.5 ns
     - 62.5 ns
   * - 250 ns awake, 500 ns asleep
     - opened
     - 67.5 ns
     - 75 ns
     - 72.5 ns
     - 65 ns
     - 62.5 ns

MBY2 takes away most of what the g2 hold did, since g2 starts the window 38 to 310 mV below Vb after
a power-up with the holds opened and still ends it at Vb. The keeper still sets the wake-up at the
slow corners, where the opened g and x sit 61 to 120 mV below their active levels
after power-up: at ss_cold the tone then settles 17.5 ns later and ready leads it by only 3.35 ns.

Long sleep
----------

The sleep bench holds en low from power-up and measures over its last 0.5 us, at 7.5 us. A scratch
copy of it ran to 50 us (clock and reset moved to 49 us, the same averaging window at the end),
with every block extracted and the third round's keeper, once at each of two corners with
``signoff sim`` of that copy:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep bench, 7.5 us
     - 50 us of sleep
   * - ff_hot
     - 6.239 uA
     - 6.233 uA
   * - tt
     - 2.055 uA
     - 2.050 uA

The current has settled by 7.5 us to within 1%, so the sleep bench's figure stands for a long sleep.

Model
-----

The model bench runs at every sign-off corner. The figures below come from the ``signoff run
signoff/schwake.toml`` in .ci/run of commit d6fbdb6 on a clean clone (23 December 2026), model
and transistors alike.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - S21 at 4 GHz, model
     - 15.48
     - 14.16
     - 12.73
     - 17.47
     - 16.15
   * - S21 at 4 GHz, whole amplifier on transistors
     - 15.62
     - 14.28
     - 12.80
     - 17.71
     - 16.32
   * - model_s21 (at most 0.5 dB)
     - 0.14
     - 0.11
     - 0.07
     - 0.24
     - 0.16
   * - noise figure, most in band, model
     - 2.870
     - 2.490
     - 3.667
     - 2.193
     - 3.269
   * - noise figure, most in band, nf_band
     - 2.865
     - 2.490
     - 3.669
     - 2.189
     - 3.263
   * - IIP3 at 4 GHz, model (stretch, at least -10 dBm)
     - -6.23
     - -10.74
     - -9.62
     - -3.96
     - -4.67
   * - tone within 1 dB after en, model
     - 57.4 ns
     - 53.3 ns
     - 72.0 ns
     - 69.6 ns
     - 52.2 ns
   * - tone within 1 dB after en, t_settle
     - 65 ns
     - 67.5 ns
     - 85 ns
     - 70 ns
     - 60 ns

The model's S21 at 4 GHz stays within 0.25 dB of the whole amplifier simulated beside it, and its
noise figure within 0.01 dB of the noise bench. Two tones of -30 dBm at 3.9 and 4.1 GHz through the
whole amplifier at tt (``make iip3``, 23 December 2026) gave an IIP3 of -5.93 dBm, against the
model's -6.23 dBm. With every block drawn and extracted, ``make iip3`` on 24 December 2026 gave
-5.49 dBm against the model's -5.82 dBm in the sign-off run of .ci/run of 26d949c. The
model's IIP3 misses the stretch row's -10 dBm at ss_cold, where both
stages' intercepts are lowest (-6.45 and -8.71 dBm referred to the input). Its wake-up comes out
0.5 to 14 ns earlier than the wake bench's, because it follows only gn and g2 and not the recovery
of x and g or the rise of vcas.

With the planted slip of Lg (22 nH for 2.2 nH, tests/faults/lg_decimal_slip.patch) the locked row
s21_band misses at every corner (the faults of the CI run above), and the model's S21 at 4 GHz
follows the transistors (``signoff sim signoff/schwake.toml model`` on a patched copy):

.. list-table::
   :header-rows: 1

   * - Corner
     - s21_band, least in band, with the slip
     - S21 at 4 GHz on transistors, clean and with the slip
     - model's S21 at 4 GHz, clean and with the slip
   * - tt
     - -4.22 dB
     - 15.62 and -2.11 dB
     - 15.48 and -2.45 dB
   * - ss_hot
     - -6.78 dB
     - 12.80 and -4.57 dB
     - 12.73 and -4.90 dB

The other corners gave -5.06 (ss_cold), -1.88 (ff_cold) and -3.39 dB (ff_hot) for s21_band with the
slip. The keeper fault gives held_g2_sleep of -474.8 (ss_cold), -215.4 (tt), -319.4 (ss_hot),
-110.2 (ff_cold) and +31.7 mV (ff_hot) (``signoff run --only faults`` on a working copy; the CI
run gives the same range), against -0.010 to +0.005 mV without
it, and the logic fault 245345 failed checks in seq_bench.

Corner crossings
----------------

Every sign-off bench but the model and the logic was run once at five crossings with
``signoff sim review/schwake_review.toml sp noise stages keep sleep wake --corner C --samples 0``,
every block extracted as in the sign-off run, on commit 8ba483a (the circuits of the .ci/run that
the datasheet names). ss_cold_bcs has slow devices with fast passives, ff_hot_wcs fast devices with
slow passives, ff_hot_low fast devices at 85 C and 1.08 V, and ss_cold_high and ss_hot_high slow
devices at 1.32 V, cold and hot, where the keeper's Vb replica sits furthest above Vb. Every figure is
inside the specification's limits, the project's own rows and the wake-up goals (tone within 80 ns,
ready at least 10 ns after it).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
     - ss_cold_high
     - ss_hot_high
   * - S21, least in band
     - 12.41 dB
     - 15.73 dB
     - 13.66 dB
     - 14.99 dB
     - 14.23 dB
   * - S11, most in band
     - -11.08 dB
     - -10.63 dB
     - -10.29 dB
     - -12.05 dB
     - -12.05 dB
   * - Low gain: step, S21, S11
     - 11.64, 1.79, -13.16 dB
     - 13.31, 3.48, -10.09 dB
     - 12.20, 2.50, -11.78 dB
     - 13.34, 2.62, -11.31 dB
     - 12.73, 2.62, -11.70 dB
   * - Noise figure, most in band, high and low gain
     - 2.75, 6.04 dB
     - 3.06, 6.44 dB
     - 3.51, 7.08 dB
     - 2.27, 5.46 dB
     - 3.30, 7.22 dB
   * - Stage 1 alone, least mu
     - 1.185
     - 1.212
     - 1.207
     - 1.176
     - 1.214
   * - Keeper start-up (held g over vdd)
     - 0.381
     - 0.497
     - 0.454
     - 0.414
     - 0.435
   * - Power-down current
     - 1.90 uA
     - 7.37 uA
     - 5.58 uA
     - 2.82 uA
     - 2.80 uA
   * - Tone within 1 dB after en, worse wake
     - 77.5 ns
     - 70 ns
     - 65 ns
     - 70 ns
     - 70 ns
   * - ready after the settled tone
     - 20.85 ns
     - 28.31 ns
     - 33.33 ns
     - 28.33 ns
     - 28.33 ns
   * - Tone gain after wake-up
     - 13.52 dB
     - 17.04 dB
     - 14.77 dB
     - 16.27 dB
     - 15.45 dB
   * - x, g and g2 held before release
     - +113.6, +113.7, +45.3 mV
     - +35.5, +33.6, +40.1 mV
     - +94.5, +94.6, +24.4 mV
     - +41.5, +41.8, +111.2 mV
     - +76.6, +76.8, +47.3 mV

The crossing at slow devices, 1.32 V and -40 C is also a row of the sign-off run
(t_settle_high_supply and ready_after_settle_high_supply), since it was the one where the wake-up
nearly failed: before MBY2 the tone settled at 90 ns there with ready 8.33 ns after it.

Keeper opened in low gain
-------------------------

The wake and rewake benches were run once more at each corner with gain_low held high, so every
wake lands in the low gain, in two scratch copies of the tree at commit d11a340: one as designed and
one with the keeper's three hold resistors taken out of the extracted core and of the keeper's leaf
netlist (``signoff sim signoff/schwake.toml wake rewake --samples 0``, every block extracted). Tone
within 1 dB after the enable edge, at the worst phase:

.. list-table::
   :header-rows: 1

   * - Wake after
     - Holds
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - power-up
     - kept
     - 70 ns
     - 72.5 ns
     - 75 ns
     - 85 ns
     - 77.5 ns
   * - power-up
     - opened
     - 65 ns
     - 122.5 ns
     - 110 ns
     - 87.5 ns
     - 92.5 ns
   * - 250 ns awake, 500 ns sleep
     - kept
     - 55 ns
     - 57.5 ns
     - 57.5 ns
     - 70 ns
     - 52.5 ns
   * - 250 ns awake, 500 ns sleep
     - opened
     - 55 ns
     - 57.5 ns
     - 57.5 ns
     - 55 ns
     - 52.5 ns
   * - 250 ns awake, one-cycle sleep
     - kept
     - 50 ns
     - 52.5 ns
     - 52.5 ns
     - 50 ns
     - 50 ns
   * - 250 ns awake, one-cycle sleep
     - opened
     - 50 ns
     - 52.5 ns
     - 52.5 ns
     - 50 ns
     - 50 ns
   * - 16 us sleep after an active period
     - kept
     - 70 ns
     - 72.5 ns
     - 75 ns
     - 85 ns
     - 75 ns
   * - 16 us sleep after an active period
     - opened
     - 55 ns
     - 57.5 ns
     - 57.5 ns
     - 55 ns
     - 50 ns

As in high gain, the keeper makes the wake after a long sleep equal the wake after power-up at
every corner, and without it the wake after power-up misses the design's 100 ns at ss_cold and
ss_hot (122.5 and 110 ns). After an active period the opened nodes keep the low gain's own charge
and settle up to 30 ns sooner than the keeper's holds, which sit at the high gain's Vb replica, about
10 mV above the low gain's Vb, and above the active x and g on purpose. The power-up figures here
run a 250 ns record, so they read 2.5 ns above the gain bench's 200 ns record at ff_cold.

Methods weighed for the step
----------------------------

Each method was tried in a scratch deck, not kept, on the extracted amplifier of the third round
with the method's devices from their schematics, at the corners named. The step is the high gain
minus the low gain at 4 GHz (the first six rows take the high gain without the method's devices,
the last two with them), S11 the most in band in low gain, the intercept a two-tone run of the
whole amplifier at -20 dBm a tone, and the cost the loss of high-gain S21, least in band at ss_hot,
with the switches open.

.. list-table::
   :header-rows: 1

   * - Method
     - Step, tt and ss_hot
     - S11 in low gain, tt
     - Intercept in low gain, tt and ss_cold
     - Cost
   * - rppd of 100 ohm and a 20 um switch across Rf1
     - 3.3 and 3.1 dB
     - -8.4 dB
     - not run
     - 0.09 dB
   * - shunt at g: 40 um MIM, 30 ohm and a 20 um switch
     - 2.0 and 2.0 dB
     - -8.6 dB
     - not run
     - under 0.01 dB
   * - shunt at x: 40 um MIM, 30 ohm and a 20 um switch
     - 4.2 and 3.9 dB
     - -7.6 dB
     - not run
     - 0.12 dB
   * - stage 1's current lowered to a third (20 more mirror fingers)
     - 7.6 and 7.2 dB
     - -11.4 dB
     - with 100 ohm across Rf1: -3.5 and -2.4 dBm
     - none
   * - shunt at x (20 ohm) with 60 ohm across Rf1
     - 9.0 and 8.7 dB
     - -9.5 dB
     - +2.0 and +1.4 dBm
     - not run
   * - the same with a 30 ohm shunt at o to vdd
     - 12.6 and 11.3 dB
     - -9.7 dB
     - not run
     - 0.23 dB
   * - switch between x and its MIM, 35 ohm from x to g, shunt at o, one mirror finger
     - 12.2 and 11.2 dB
     - -9.7 dB
     - -2.6 and -1.6 dBm, -4.6 dBm at ff_cold
     - 0.23 dB
   * - chosen: switch behind a 30 um MIM at x, 45 ohm from x to g, 10 ohm shunt at o, one mirror
       finger
     - 11.6 dB at ss_hot, 14.9 dB at ff_cold
     - -13.2 dB (ss_hot)
     - +0.6 dBm (ss_hot), +0.3 dBm (ss_cold)
     - 0.13 dB

Across Rf1, at g or at x alone each gives too small a step, and the shunt at x alone takes S11 above
-8 dB. Lowering stage 1's current gives a clean match but the least linear low gain. The switch in
series with x's MIM keeps the MIM's bottom plate off x, but its on-resistance rises with x's level at
the fast corners and the intercept falls to -4.6 dBm at ff_cold. The chosen step puts about 6 dB at
stage 1, where it lowers x's swing, and 4 to 6 dB in the shunt at o, which loses nothing in high
gain; the one mirror finger makes the low gain draw less than the high gain.

MIM plates and gain margin
--------------------------

The kit's cap_cmim carries no bottom-plate capacitance, so the SPICE levels now add an estimate on
each coupling capacitor's bottom plate (7.1 aF/um2 over the plate with 0.6 um of Metal5 enclosure,
and 27.5 aF/um of its edge): 20.0 fF for Cgn and 14.2 fF for Cin, Cc2 and Cout. The sides were
chosen in scratch copies of the sp decks of the sign-off run of commit 9d9df0d, with every block
extracted, by adding the estimates on either side:

.. list-table::
   :header-rows: 1

   * - Plates (Cgn, Cc2)
     - S21 at ss_hot
     - S11 at ss_hot
     - S11 at ff_cold
     - S11 at ff_cold, low gain
   * - none
     - 10.76 dB
     - -11.80 dB
     - -10.40 dB
     - -10.52 dB
   * - gn, g2
     - 10.59 dB
     - -11.29 dB
     - -10.21 dB
     - -10.01 dB
   * - gn, x (chosen)
     - 10.61 dB
     - -11.26 dB
     - -10.25 dB
     - -10.02 dB
   * - coil side, x
     - 10.61 dB
     - -11.29 dB
     - -10.09 dB
     - -9.85 dB

Cin's and Cout's bottom plates sit on rfin and rfout, where the 50 ohm ports make them harmless, and
the decaps' on vss. The plates cost 0.15 dB at ss_hot and took S11 in low gain at ff_cold to the
-10 dB goal, so the match was retuned over a grid of Lin (0.8, 1.0, 1.2 nH), Lg (2.0, 2.2, 2.4 nH)
and Lload (2.6, 2.8, 3.0 nH) in the same scratch decks. The coils move S21 by 0.1 dB at most. Lin at
1.0 nH and Lg at 2.0 nH give the most even S11, -10.46 dB at ss_hot and -10.57 dB at ff_cold in low
gain in that grid, and Lload stays at 2.8 nH.

The levers for gain at the slow corners were weighed in the same scratch decks, with the plates in
and the named device's finger count edited in the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Lever
     - S21 at ss_hot
     - S21 at ss_cold
     - S11 at ff_cold
   * - none (plates in)
     - 10.61 dB
     - 12.06 dB
     - -10.25 dB
   * - M4 doubled
     - 11.23 dB
     - 12.64 dB
     - -10.12 dB
   * - M2 a quarter wider
     - 10.35 dB
     - 11.76 dB
     - -9.49 dB
   * - M4 doubled and M2 a quarter wider
     - 10.96 dB
     - 12.34 dB
     - -9.38 dB
   * - reference 60 uA at 85 C
     - 11.18 dB
     - unchanged
     - unchanged
   * - M4 doubled, reference 60 uA at 85 C
     - 11.91 dB
     - 12.64 dB
     - -10.12 dB
   * - M4 tripled, reference 60 uA at 85 C (Lg 2.0 nH)
     - 12.01 dB
     - not run
     - not run
   * - M4 doubled, reference 65 uA at 85 C (Lg 2.0 nH)
     - 12.10 dB, S11 -10.17 dB
     - unchanged
     - not run

A wider M2 lifts x but loads g and costs gain and match at every corner. M4 tripled adds only
0.14 dB to M4 doubled, and a steeper reference costs S11 at ss_hot. We took M4 doubled and a
reference that rises 20% from 27 to 85 C, flat below 27 C, since a reference proportional to
absolute temperature falls to 39 uA at -40 C and takes ss_cold down by more than 1 dB (10.96 against
12.20 dB in the fourth round's review). The drawn M4 keeps 0.67 of the 0.73 dB that the edited
netlist gave (11.81 against 11.14 dB at ss_hot, ``signoff sim signoff/schwake.toml sp --corner
ss_hot`` before and after the redraw).

The step's cost
---------------

The cost of the step in high gain is the least in-band S21 at ss_hot with the switches open, against
the same amplifier without the step (11.22 dB, the sign-off run of the third round). It was measured
with ``signoff sim signoff/schwake.toml sp --corner ss_hot`` on each drawing, and with a scratch deck
that cut parts out of the extracted netlist to see where the loss sits.

.. list-table::
   :header-rows: 1

   * - Drawing
     - S21 at ss_hot
     - Cost
     - What the extraction showed
   * - first drawing, Cx 40 um, MX 14 um, 50 ohm with MF 20 um
     - 10.31 dB
     - 0.91 dB
     - a 12.4 fF run carrying x to Cx (0.09 dB), Cx's bottom plate and xs, 19.9 fF behind Cx
       (0.18 dB), and dummies shorted onto xs and rp that Magic extracted with several times their
       strip's area (0.17 dB)
   * - resized step (Cx 30 um, MX 12 um, 45 ohm with MF 16 um, stronger shunt at o), first redraw
     - 10.71 dB
     - 0.51 dB
     - no dummies on the switches, Cx beside x's run
   * - second redraw, contacts on the middle half of the switches' strips
     - 10.76 dB
     - 0.47 dB
     - the devices' own junctions 0.25 dB; Cx's bottom plate (10.3 fF) 0.11 dB, x's wiring
       0.065 dB and rp's 0.06 dB

The baseline of 11.22 dB came from another netlist, the third round's. The review bench step_cost
(``signoff sim review/schwake_review.toml step_cost --corner ss_hot``) now measures the cost on the
sign-off run's own netlists. It cuts the step's devices, found by model and net, out of a copy of
the extracted core together with the wiring of every net that no device touches any more, and runs
the sp deck on both. x's own run to Cx stays in both copies. With the MIM plate estimates, Lg at
2.0 nH and the temperature-shaped reference in the SPICE levels, it gave 0.421 dB for the second
redraw (11.143 against 11.564 dB), where the scratch cut of the fourth round had given 0.41 dB on
the netlist without them. The fourth drawing worked on MF first:

.. list-table::
   :header-rows: 1

   * - Fourth drawing, step by step
     - S21 with the step, without it
     - Cost
   * - second redraw, as signed off
     - 11.143, 11.564 dB
     - 0.421 dB
   * - Rp moved to g's side of MF
     - 11.178, 11.571 dB
     - 0.393 dB
   * - MF 12 um in six fingers, Rp shortened to 0.5 um (about 25 ohm), Cx 26 um
     - 11.257, 11.578 dB
     - 0.321 dB
   * - MF and MX contacted on the middle quarter of each strip
     - 11.272, 11.578 dB
     - 0.306 dB

In the last drawing the feedback (MF and Rp) costs 0.134 dB, 0.107 dB of it MF alone, and the shunt
(MX and Cx) 0.176 dB. In scratch edits of the extracted ss_hot netlist, 10 fF to ground costs
0.009 dB at g against 0.093 dB at x, and 1 fF from x to g 0.032 dB. MX narrowed to 10 um would
give about 0.297 dB, but the step at ss_hot would fall to 10.54 dB, too close to its 10 dB limit,
so it was not taken. The budget of 0.3 dB stays missed by a few thousandths of a dB after four
drawings, and signoff/pending keeps the figure of the merged amplifier.
