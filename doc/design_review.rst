Design review table
===================

This table tracks every finding against the lo4band plan, together with the test or run that must catch it. Read the last column to see what has to pass before a finding closes.

Where the covering test does not exist yet, the last column names the open row of ``signoff/pending`` that stands for it. A row leaves that list only when its item passes, so a finding stays open here as long as its row does. When a finding has several parts, the row names the test of each part that exists and the pending row of each part that does not.

Findings of the design review
-----------------------------

The table below holds findings 1 to 21 of the plan's design review, numbered as there. Findings 22 to 34 came after the tank cells were drawn, and the next section holds them. Findings 1 to 9 were raised before any design work began.

Findings 10 to 14 were raised as the five cases of the second review, in order, so finding 10 is its case 1 and finding 14 its case 5. The report *Second review of the lo4band plan: five cases* gives the runs and figures for these five.

Findings 15 to 21 were raised against the plan as it was changed for those five cases and for the core's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - With standard-threshold pairs, Vgs,n plus Vsg,p leaves the PMOS tail in triode at tt. At ss and -40 C the pair alone needs more than 1.8 V, so current, loop gain and swing collapse.
     - Blocks the design
     - Low-threshold pair devices (nfet_01v8_lvt at L 0.15 um, pfet_01v8_lvt at L 0.35 um), with the PMOS n-well on its common source. DECOR's budget carries a headroom line at ss and -40 C that keeps the tail 50 mV above saturation. A tail-less core is the fallback.
     - The core's .op at every corner and the headroom row of ``decor size vco``'s budget, which every core candidate of the solve must hold at all seven corners (``tests/size_vco.test``). The swing, core-current and loop-gain rows at ss_cold and tt_cold (``lo4band:spec:swing``, ``lo4band:spec:core_current``, ``lo4band:spec:loop_gain``).
   * - 2
     - Code 11 adds both branches at every vtune, so a single eq. 1 varactor with two additive branches cannot reach four separate bands. Band 1 bottoms out 93 MHz too high. The plan's rule for branch 2 leaves band 2 without a code. The eq. 1 step table passes by construction.
     - Blocks the band-edge rows
     - ``decor size vco`` solves the four code windows at once over corners and a 2 % spread, and fails when no point meets every row. ``decor tank`` keeps eq. 1 for the paper and adds a per-code table with the paper plan's 3.62 pF shortfall. The first fix shared the tuning range out over switched varactors in the branches. Finding 25 replaces it: the bank is three MIM branches, t1, t2 and t3, with nfet_01v8 switches only, driven by an on-block decoder (t1 = b0 or b1, t2 = b1, t3 = b0 and b1), so every band's capacitor is sized from its own window, and the always-on varactor pair does all of the tuning.
     - The per-code coverage of ``decor size vco`` on ``plans/lo4band.tcl``, test ``solve-lo4band`` of ``tests/size_vco.test``, and its failure naming a band that cannot be placed, test ``solve-unplaceable``. The budget report of ``decor size vco``, which gives each band's fixed capacitance at its worst corner against the bound of the architecture's table (finding 25). The decoder's truth-table test and its schematic .op at all seven corners (``make bank-op``). ``tests/tank.test`` for ``decor tank``, with the paper's figures, the per-code table and its 3.62 pF, and the "not covered" failure. The eq1_min fault, ``tests/faults/eq1_min.patch``, a fault of ``signoff/lo4band.toml`` whose command ``make test-tank`` must print "not covered". The eight band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``).
   * - 3
     - cap_var_lvt near its transition at vtune_lo, 125 C and 1.6 GHz has a Q of about 3.6. Band-1 Rp falls to about 141 ohm, the swing to under 0.7 V and the loop gain to about 2.1 with switch loss.
     - Misses the swing and loop-gain rows
     - DECOR counts varactor and switch loss from the kit's models at vtune_lo and 125 C before it fixes L and the current. Every varactor is drawn at L 0.18 um, and since finding 25 no varactor sits in a branch. If the swing row still misses after three recorded attempts, it stays listed with its best figure.
     - The loss table and per-band swing of ``decor size vco``'s budget, which counts the varactors' loss from 5 um fingers and the switches' Ron at every corner (guide *decor size vco*). The swing and loop-gain rows at the hot corners (``lo4band:spec:swing``, ``lo4band:spec:loop_gain``).
   * - 4
     - In code 00 the switch nodes float, swing below ground at ff and 125 C, and turn the off switch on at the peaks. That adds capacitance and loss that only a transient shows, and b4_fmax falls past its margin.
     - Misses b4_high_edge
     - A high-value resistor gives every switch node a DC path, to vss when its switch is on. Band 4 is sized from the large-signal osc bench. Finding 14 replaces vdd as the off-state bias with about 1.0 V.
     - The osc bench's b4_high_edge at ff_hot (``lo4band:spec:b4_high_edge``). The one-branch off-state transient at ff and 125 C is ``case5_switch.spice`` of ``study/review2/run.sh``, whose node trough stays at 1.28 V (1.8 V bias) or 0.49 V (1.0 V bias). On the extracted bank of three MIM branches, ``make bank-off`` runs ``benches/bank_off.tcl`` at ff_hot with 0.6 V a side: the least switch node is 0.449 V and the off bank adds 0.32 fF, against limits of -0.1 V and 2 fF (``tests/bank_off.test`` holds the cases just past each limit). ``make bank-op`` holds every off switch node of the schematic between 0.8 V and 1.2 V at the seven corners.
   * - 5
     - A bench deck netlisted for CACE would carry model lines, CACE tokens or xschem's own lo4band subcircuit. ngspice then either stops on the parameter mismatch or keeps whichever lo4band comes first.
     - Blocks every row
     - Testbenches treat lo4band as a black box with no models or CACE lines. ``decor cace`` adds those lines for CACE. ``benches/run.tcl`` refuses a deck with a .lib, a ``CACE{`` or a second lo4band.
     - Tests of ``benches/run.tcl`` on each refused deck, and the first signoff run of each bench. No pending row names ``run.tcl`` itself, so these stay open under the rows it gates (``lo4band:spec:b1_low_edge`` onwards) and under ``unbuilt:decor:cace`` for the wrapper.
   * - 6
     - With ibias off the tank's common mode drops to near 0 V and the varactors leave their lossy region. The reference conductance is then too small, so the loop gain reads high and a halved NMOS still passes.
     - Lets a failing loop gain pass
     - The reference run reads both admittances at the on-state resonance. Its first form also moved vtune by the common-mode drop, which finding 30 drops, because the AC-coupled varactor gates keep their bias with ibias off. A tank-only deck at the on-state common mode is the second method.
     - The startup bench's comparison at tt with the tank-only deck and with gm from the schematic's .op (``lo4band:spec:loop_gain``).
   * - 7
     - Halving MN1 and MN2 lowers gm Rp by about 18 %. A design with margin still passes the 2.5 row and starts in nanoseconds, and signoff will not accept a fault caught only by goals.
     - Would block every release
     - ``make check-startup`` extracts the layout, runs the startup bench at tt and fails when the loop gain is more than 10 % under DECOR's prediction. halved_nmos is a command fault on that check.
     - The halved_nmos fault (``unbuilt:fault:halved_nmos``) and the check with its tests just past 10 % both ways (``unbuilt:check:startup_consistency``).
   * - 8
     - The CI budget was set before any bench had been timed. One estimate of the full sign-off on a large extracted netlist runs to about 110 minutes on 2 cores.
     - Costs a release
     - Arrays are drawn as few wide multi-finger devices. Per-run budgets are measured on the first extracted netlist and recorded. signoff's Monte Carlo stays short, and CACE carries the 30-run one. No row, corner or sample is dropped.
     - The CI budget record with the measured runs, written once the block is laid out (``unbuilt:cell:lo4band``), and the CI time of every landing.
   * - 9
     - The paper's FOM is negative, so the plan's own figure of about -178 dB can never meet a row of at least 175 dB.
     - Minor
     - pnoise prints the positive form. ``decor fom`` keeps the paper's sign for the Table II test, with a test of each sign.
     - ``tests/fom.test`` for ``decor fom``, with both sign conventions and the six rows of the paper's Table II, each implying 8.2 dBm. One hand-calculated pnoise case (``unbuilt:decor:noise``, ``lo4band:spec:phase_noise``).
   * - 10
     - The marker's pi split puts half the plate on each output, 145 fF differential, while the spiral's graded voltage stores only about 49 fF. Every bench carries about 96 fF that silicon lacks, so band 4 comes out about 97 MHz higher in silicon.
     - Band edges miss in silicon, unseen by sign-off
     - ``decor spiral`` writes a coupled ladder of at least 8 sections. ``benches/run.tcl`` removes the spiral's extracted plate from outp and outn before it inserts the ladder, and fails when a node holds too little to remove. The band-4 budget counts about 0.05 pF for the plate.
     - ``case1_plate.spice`` and ``hand.tcl`` of ``study/review2/run.sh`` for the figures. ``tests/spiral.test`` for the ladder of at least 8 coupled sections and its plate, 8 against 32 sections by resonance. The band-4 budget of ``decor size vco``, whose spiral capacitance is checked against the 32-section ladder by test ``second-spiral-ladder`` of ``tests/size_vco.test``. The plate removal in ``benches/run.tcl`` has no pending row of its own and stays open under the band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``).
   * - 11
     - Current crowding across the 20 um tracks raises the spiral's R at 1.6 GHz and 125 C by about 1.39 times. Band-1 Rp falls from 169 to 133 ohm, and the swing at 3.8 mA from 0.82 to 0.64 V.
     - Misses the swing row
     - Each ladder section carries a fitted crowding term, and ``decor size vco`` budgets Rp from the resistance at the band frequency and 125 C. The spiral must reach 5.7 ohm or less at 1.6 GHz, or the swing row stays open with its best figure.
     - ``hand.tcl`` of ``study/review2/run.sh`` for the arithmetic. ``tests/spiral.test`` for the crowding term at the band frequency. The budget of ``decor size vco``, which takes the spiral's resistance at the band frequency and each corner's temperature, and the swing row (``lo4band:spec:swing``).
   * - 12
     - The port table gives outp and outn no load. 40 fF per side moves band 4's top from 2515 to 2492 MHz, below the band itself.
     - Misses b4_high_edge once loaded
     - The port table states a load of 0 to 40 fF per side until the next release's divider is sized. The osc bench takes each upper edge at 40 fF and each lower edge at no load, and DECOR sizes for both.
     - ``hand.tcl`` of ``study/review2/run.sh``. ``lo4band:spec:b4_high_edge`` and ``lo4band:spec:b4_high_edge_mc`` through the benches, the sizing of ``decor size vco`` with 40 fF on each output at vtune_hi, and ``unbuilt:release2:divider`` for the final figure.
   * - 13
     - Capacitance-only extraction leaves the tank leads and the underpass without L or R. The leads add about 0.072 nH, and with the underpass about 0.12 nH. That lowers the bands by 1.0 % to 1.6 % and band-1 Rp from 168 to 161 ohm.
     - Band edges shift past the margin
     - The spiral model takes the leads and the underpass as series ladder sections, with partial-inductance L and square-count R from the drawn geometry. The KLayout square count covers them too.
     - ``hand.tcl`` of ``study/review2/run.sh``. ``tests/spiral.test`` for the leads and underpass as series sections, and for L against the current-sheet expression and the sum of partial inductances. The square count on the drawn block (``unbuilt:cell:lo4band``). The band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``) and the swing row (``lo4band:spec:swing``).
   * - 14
     - Off switch nodes biased at vdd rise to 2.32 V at 0.6 V a side (ff, 125 C), past the 1.95 V range of the 1.8 V NMOS from drain to gate and from drain to body. No row measures it.
     - Device over its rating in every off branch
     - Off-state switch nodes are biased at about 1.0 V. That keeps the node between 0.49 V and 1.52 V, with Vgs at -0.49 V or below, and costs about 2 fF per branch. The osc bench measures each device's terminal voltages and exits non-zero above 1.95 V.
     - ``case5_switch.spice`` of ``study/review2/run.sh``. The bias circuit in the block (``unbuilt:cell:lo4band``), the off switch nodes' range in ``decor size vco``'s budget, the osc bench and its stress check (``unbuilt:cell:lo4band``) and ``lo4band:spec:b4_high_edge``.
   * - 15
     - With crowding, rm5 at 125 C and the plan's 1.8 mS of other band-1 loss, the best square spiral near 3.6 nH leaves band-1 Rp at about 145 ohm. That is 0.66 V of swing at 3.6 mA, and no track width or strapping changes it.
     - Misses the swing row
     - L goes up as far as band 4's fixed capacitance allows, which gives about 196 ohm at 4.7 nH. The core's wiring capacitance comes down to make room. When no point meets the swing row, the solve reports its best swing.
     - The budget table of ``decor size vco``, which reports the best swing it finds (0.574 V at ff_hot), and the swing row (``lo4band:spec:swing``).
   * - 16
     - The marker splits the trace, so Magic extracts 50.7 fF straight from outp to outn where the two halves run side by side (4 turns, 260 um outer, 15 um tracks). Silicon's graded voltage leaves about 10 fF of it. The benches carry about 41 fF too much, and band 4 runs 52 MHz to 60 MHz low against silicon.
     - Band edges miss in silicon
     - ``benches/run.tcl`` removes all of the spiral's own capacitance, plate and outp-outn coupling alike. It takes them from Magic's extraction of the spiral cell alone, in the block's extraction style. The ladder carries the turn-to-turn coupling between sections that lie side by side.
     - The check of the spiral's differential capacitance in the assembled deck against a 32-section ladder with turn coupling, within 3 %. No pending row names ``run.tcl``, so the check stays open under the spiral cell of the block (``unbuilt:cell:lo4band``) and the band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``).
   * - 17
     - cap_mim_m3_1 is 2.00 fF/um2 typical, 2.231 at cap high and 1.778 at cap low. With about 0.6 pF of MIM in band 1, cap low takes the lower edge to about 1594 MHz and cap high takes the upper edge to about 1699 MHz. The locked corners all use typical passives, so they still pass.
     - Band 1 uncovered at the crossings
     - The first fix had the solve hold every band edge at cap high and at cap low. Finding 28 replaces it, since fixed band bits cannot hold band 1 at both: the solve reports every edge at cap high and at cap low, and the locked corners stay at typical passives. The crossings add SS at -40 C with cap low for the lower edges and FF at 125 C with cap high for the upper edges, and list each edge that misses there as an open row.
     - The crossings configuration ``signoff/lo4band_crossings.toml``, run with ``signoff sim``, its report ``doc/crossings.md`` and the rows it lists (``unbuilt:study:crossings``). The budget report of ``decor size vco``, which prints every band edge at cap high and at cap low as a report that gates nothing (guide *decor size vco*, ``tests/size_vco.test``).
   * - 18
     - A start with outp at Vcm + A leaves each switch node up to 0.5 V off its 1.0 V bias, behind a time constant of about 35 ns against an 8 ns run. At 0.6 V a side one node reaches 1.98 V, so the stress check fails on the bench alone. At 0.7 V a side the other node dips to -0.11 V.
     - False failures
     - Every switch node starts the osc bench at its own bias. A run fails when a switch node's mean over the measured periods lies more than 50 mV from its bias.
     - Tests of the osc bench with decks just inside and just outside 50 mV. The bench is not written yet, so they stay open under ``unbuilt:cell:lo4band``, whose osc bench carries the stress check.
   * - 19
     - Halving one 0.295 pF unit on one side removes about 37 fF from the branch. Band 1's lower edge then moves by 10 MHz to 14 MHz, inside the 16 MHz that the 2 % spread leaves, so the fault is not caught and fails CI on every landing.
     - Would fail every landing
     - The fault draws the MIM capacitor of branch t3, band 1's own step, at half area on both sides. That moves band 1's lower edge far past any margin the solve leaves. (The first form of this fix named branch 2 of the two-branch bank that finding 25 replaced.)
     - The shrunk_bank_cap fault with ``fails = "spec:b1_low_edge"`` (``unbuilt:fault:shrunk_bank_cap``) and the row it must fail (``lo4band:spec:b1_low_edge``).
   * - 20
     - The pair takes 1.587 V at ss_cold and leaves the tail 0.213 V, while a cascode needs 0.284 V with the guard. Buying the 71 mV back from the PMOS pair takes about 280 um of width and 85 fF more across the tank.
     - Breaks the headroom line
     - No cascode. The tail takes a longer channel, or a replica diode held at the tail's Vsd, with any amplifier current counted in the 4 mA row. The solve bounds the PMOS width from below by the headroom line, so the core's capacitance must come down mostly from its wiring.
     - ``benches/core_op.tcl`` at the seven corners, whose headroom margin is judged on the schematic netlist. The solve's headroom line in ``decor size vco`` and the core-current row (``lo4band:spec:core_current``).
   * - 21
     - cap_var_lvt tunes over the whole 0.4 V to 1.4 V only with its n-well on the tank and its gate on vtune. With the gate on the tank, Cmax/Cmin falls to 1.27 at ss and 125 C. The well then loads each tank node with 0.12 fF/um2 of area capacitance in Magic's extraction, and with substrate loss that no model holds. An always-on varactor of about 750 um per side, enough for band 1 on its own, adds tens of fF at band 4 on top of its Cmin.
     - Eats band 4's budget and band 1's swing
     - Every varactor is drawn at L 0.18 um, where the worst Q at 1.6 GHz and 125 C is 9.8, against 3.1 at 0.5 um, with its n-well on vtune, so no well sits on the tank. The first fix spread the tuning range over varactors in the branches to keep the always-on varactor small. Finding 25 replaces it: no branch holds a varactor (finding 22), the always-on pair does all of the tuning, and its Cmin counts in band 4's fixed capacitance, which the solve bounds per band.
     - The budget report of ``decor size vco``, which sizes the always-on pair with its n-well on vtune toward band 1's window on the kit's ss Cmax and ff Cmin, and gives band 4's fixed capacitance with its parts against its bound (guide *decor size vco*, ``tests/size_vco.test``). The band-4 edge rows on the extracted block (``lo4band:spec:b4_low_edge``, ``lo4band:spec:b4_high_edge``, ``unbuilt:cell:lo4band``). The tank Q of the pnoise bench (``lo4band:spec:phase_noise``).

Findings after the tank cells
-----------------------------

The drawn tank cells, their extraction and the schematic check of the sized block changed the plan again. Findings 22 to 28 come from those runs and from the arithmetic that follows them. Findings 29 to 33 were raised against the plan as it was changed for them, and finding 34 comes from a describing-function sweep of the kit's varactor made to check finding 29. Case T-2 below is the run behind finding 22.

Finding 25 replaces the fix of findings 2 and 21, which spread the tuning range over switched varactors in the branches, and finding 28 replaces the fix of finding 17. Rows 2, 17, 21 and case T-2 give the fix that now stands. The bank is three MIM branches, t1, t2 and t3, each with an nfet_01v8 switch only, driven by an on-block decoder (t1 = b0 or b1, t2 = b1, t3 = b0 and b1), and the always-on varactor pair does all of the tuning.

X is band 4's fixed capacitance: core, wiring, spiral, load, off branches and the varactor cell's own wiring on outp and outn. r is the varactor pair's effective Cmax/Cmin after its coupling MIMs, and the guard is what the solve keeps on the capacitance at every edge for mismatch and its own error.

The osc bench, ``benches/run.tcl``, the pnoise bench, the solve's describing functions and amplitude loop, and the crossings study are not built yet. Where a finding needs one of them, the last column names the open row of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 22
     - The extracted bank with both branches off puts 669 fF across the tank at band 4's top, against 82 fF in its schematic. The floating well nodes of the branch varactors carry 239 fF of n-well junction, the gate nodes 92 fF, the switch nodes 66 fF and the rest 101 fF, and the bank holds 1,320 per-finger varactor instances. At 4.07 nH band 4 can hold only 0.985 pF in all at 2515 MHz.
     - Misses b4_high_edge
     - No varactor in a branch, and no varactor gate or well on a node that floats in any state. Each branch is MIM and an nfet_01v8 switch only, and the always-on varactor pair does all of the tuning.
     - ``make bank-off`` (``benches/bank_off.tcl``) on the extracted new bank, with all branches off at band 4's top, whose capacitance must lie within 5 % of the solve's off-bank capacitance (guide *lo4band bank cell*). Band 4's upper edge on the extracted block (``lo4band:spec:b4_high_edge``).
   * - 23
     - The core's differential capacitance depends on its amplitude: 0.380 pF small-signal, 0.312 pF at 0.8 V and 0.437 pF at 1.5 V of differential peak at tt, and the whole block adds about 0.11 pF at 1.5 V. The solve takes the small-signal figure, so the schematic of the sized block runs 3.6 % to 8.6 % below it at five of its eight points at tt. Band 4's top reaches 2390.6 MHz against 2515 MHz.
     - Misses the upper edges
     - The solve takes describing functions of the core pair and of the varactor pair with its coupling, at each band's amplitude. The tail may step its current with the thermometer lines, so that band 4 runs at a moderate swing.
     - The schematic check, ``make size-check`` (``benches/size_check.tcl``), within 2 % at all eight points at tt, with each point outside listed in ``tests/known_misses.txt``. The describing functions are not built yet, so the finding stays open under the band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``) and the swing row (``lo4band:spec:swing``), and the osc bench on the extracted block under ``unbuilt:cell:lo4band``.
   * - 24
     - At tt, band 1, vtune_lo, the solve's 4/pi x I x Rp gives 0.740 V of swing where the schematic gives 1.029 V, 1.39 times more. At ff_hot the solve reports 0.574 V and a loop gain of 2.02 in band 1 for the same sizes, so it buys current that the swing row does not need.
     - Wastes the current and capacitance budget
     - The amplitude of each band is the fixed point of the amplitude loop, where the core's describing-function conductance equals the tank's loss.
     - The swing of the schematic check (``make size-check``) at all eight points at tt, within 10 % of the solve, with each point outside listed in ``tests/known_misses.txt``. The amplitude loop is not built yet, so the finding stays open under the swing row (``lo4band:spec:swing``) and the band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``).
   * - 25
     - Band 1's lower edge needs about 0.35 pF more than the steps that place bands 2 and 3 add, so with two additive branches the varactor has to cover that residue as well as band 1's step. At 4.07 nH, r = 2.5 and a 2 % spread, X may then be at most 0.488 pF (0.72 pF with the best range), against 0.50 pF to 0.63 pF of core, wiring, spiral, load and off branches.
     - Blocks the band-edge rows
     - An on-block decoder turns b0 and b1 into three thermometer lines, t1 = b0 or b1, t2 = b1 and t3 = b0 and b1, and each line switches one MIM branch, so every band's capacitor is sized from its own window. The bound on X becomes 0.663 pF with a range of 0.45 pF. This replaces the fix of findings 2 and 21.
     - The budget report of ``decor size vco``, which sizes t1, t2 and t3 each from its own band's window and gives, per band at its worst corner, X with its parts, the bound of the architecture's table and the margin (guide *decor size vco*, ``tests/size_vco.test``). The decoder's truth-table test, and its schematic .op at all seven corners, ``make bank-op`` (``benches/bank_op.tcl``, guide *lo4band bank cell*). The eight band-edge rows on the extracted block (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``).
   * - 26
     - Every cap_var_lvt instance has 0.15 fF from each terminal to the substrate outside its vm, and a constant 0.557 fF in Cmin (0.626 fF in Cmax) that scales with vm but not with W. Magic extracts every finger as its own instance, 418 in the always-on pair today. Merging the 209 fingers of one side by summing their widths drops about 116 fF of its Cmin (208 times 0.557 fF), and merging by vm alone drops about 63 fF of terminal capacitance a side.
     - A bench that merges fingers runs high
     - A bench may merge instances of the same W, L and terminals into one whose vm is their number, and adds the removed terminal capacitance back as linear capacitors. Merging by summed widths is not allowed.
     - A test that holds the .ac admittance at outp and outn of a merged and an unmerged deck within 0.5 % at 1.6 GHz and 2.5 GHz. The merge belongs to ``benches/run.tcl``, which is not built yet, so the test stays open under the band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``) and ``unbuilt:cell:lo4band``.
   * - 27
     - cap_var_lvt reaches Cmin at a Vgw of -0.3 V and below and Cmax at 0.8 V and above (tt, 5 um by 0.18 um, Cmin 2.91 fF, Cmax 8.85 fF), so its gate must sit near 1.0 V to tune over vtune's 0.4 V to 1.4 V. An nfet_01v8 in series with it then gets only about 0.8 V of Vgs, and its Ron x Coff is about five times worse than that of a switch whose source sits at vss.
     - Adds band 1 loss
     - No switch in a varactor path. Each branch switch sits between MIM halves whose nodes go to vss when it is on.
     - ``make bank-off`` on the extracted new bank, as for finding 22, and ``make bank-op``, whose .op at all seven corners holds the switch nodes of each on branch at vss. The loss table of ``decor size vco``'s budget in band 1 at 125 C (guide *decor size vco*).
   * - 28
     - Band 1's branches carry about 1.4 pF of MIM at 4.07 nH. The kit's cap high and cap low (plus and minus 11 %) move that by about 0.15 pF against band 1's window of 0.36 pF, so holding both would need a varactor range of about 0.66 pF, whose Cmin leaves band 4 almost nothing.
     - Band 1 uncovered at the crossings
     - The solve reports every band edge at cap high and at cap low, the locked corners stay at typical passives, and the crossings study lists each edge that misses there as an open row. This replaces the fix of finding 17, which held the edges at both MIM corners.
     - The budget report of ``decor size vco``, which prints every edge at cap high and at cap low as a report that gates nothing (``tests/size_vco.test``). The crossings configuration ``signoff/lo4band_crossings.toml``, ``doc/crossings.md`` and the rows it lists (``unbuilt:study:crossings``).
   * - 29
     - At 1.6 GHz a 5 um by 0.18 um cap_var_lvt finger gives a Cmax (Vgw +0.6 V) of 8.74 fF at tt, 7.20 fF at ss and 10.18 fF at ff, and a Cmin (Vgw -0.4 V) of 3.06 fF, 2.80 fF and 3.35 fF, while the bank's MIMs do not move with the process. Band 1 must reach its lower edge on the ss Cmax and its upper edge on the ff Cmin, which leaves 0.68 of the tt range. At 4.07 nH, r 2.5 and a 2 % guard, the thermometer bank's bound on X falls from 0.663 pF (tt only) to 0.450 pF, and to about 0.34 pF to 0.43 pF at the bands' amplitudes, against 0.50 pF to 0.63 pF of X. Sized at tt, band 1 reaches only 1619 MHz to 1625 MHz at ss and vtune_lo, against a limit of 1585 MHz.
     - Misses b1_low_edge at ss or b4_high_edge at ff
     - The bound table and the solve take the kit's ss and ff varactor at each band's amplitude. The plan lists the levers: the coupling ratio, a guard taken from measured error, a gate bias of its own from a replica that tracks the kit, a tail that steps down in band 4 and a somewhat smaller L. If the calibrated solve still cannot hold both edges, the rows stay open with their best figures, and a process trim of the bank is the next lever, weighed against the specification before anything is built.
     - The budget report of ``decor size vco``, which sizes the always-on pair toward band 1's window on the kit's ss Cmax and ff Cmin and gives, per band at its worst corner, X with its parts, the bound and the margin (guide *decor size vco*, ``tests/size_vco.test``). b1_low_edge at ss_cold and ss_hot and b4_high_edge at ff_cold and ff_hot on the extracted block (``lo4band:spec:b1_low_edge``, ``lo4band:spec:b4_high_edge``), which also hold the amplitude part until the describing functions of finding 23 exist.
   * - 30
     - Each varactor gate sits behind its coupling MIM on 100 kohm, about 7.7 pF, a time constant of about 0.8 us against an 8 ns run. In band 1 at tt, vtune_lo and 0.5 V a side, a tank started at a peak with the gates at their bias leaves the gate means about 0.3 V off. The differential varactor capacitance falls from 0.727 pF to 0.646 pF, and band 1's lower edge reads 1609 MHz instead of 1583 MHz. The 50 mV check of finding 18 covers only the switch nodes. The start-up bench's shift of vtune by the common-mode drop (finding 6) is wrong too once the gates are AC-coupled, since it moves the gate-to-well voltage one for one: a 0.5 V shift at vtune_hi raises C by 20 % and halves its Q.
     - About 26 MHz of false edge
     - Every transient starts at a zero crossing of the differential voltage, with the ladder's inductor currents set (uic) and each capacitively coupled node at its bias, and fails when a varactor gate's mean lies more than 20 mV from its bias. The start-up bench keeps vtune unchanged with ibias off, which drops the vtune shift of finding 6.
     - Tests of the osc bench and of the schematic check with decks just inside and just outside 20 mV, and the start-up bench's off case. The osc bench and ``benches/run.tcl`` are not built yet, so their part stays open under the band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``) and ``unbuilt:cell:lo4band``, and the start-up bench's off case under ``lo4band:spec:loop_gain``. No pending row names the schematic check, so its 20 mV test stays open under the same band-edge rows.
   * - 31
     - On 2 cores the tank cells and their benches take 23.7 minutes now. Seven corners of osc, startup and pnoise at 45 s, 30 s and 40 s, the Monte Carlo (30 startup and 10 osc samples), and the shrunk_bank_cap and halved_nmos faults add about 2,500 s of single-thread work, at least 20.8 minutes on 2 cores. CI then needs 44.5 to 73.7 minutes before the whole block's DRC, LVS and extraction. The 8-core and 2-core times put about 13 minutes in serial work.
     - CI past 60 minutes
     - ``doc/ci_budget.md`` times every target of ``make test`` on 2 cores and names the serial part. A cell-level bench whose figures a block bench also measures leaves CI for ``make study`` once the block bench runs. Benches get cheaper through the merge of per-finger instances (finding 26), never by dropping a row, a corner or a sample.
     - ``doc/ci_budget.md``, with every ``make test`` target timed on 2 cores, and CI's measured time on each landing. The block benches' own times stay open under ``unbuilt:cell:lo4band``.
   * - 32
     - Band 4 at 2.45 GHz has a KVCO of about 490 MHz/V at tt. 100 kohm on a 7.7 pF gate node leaves about 8.2 nV/sqrt(Hz) per gate at 1 MHz, which alone gives about -114 dBc/Hz (-110 dBc/Hz at 20 kohm, -124 dBc/Hz at 1 Mohm). An F taken from .noise at the carrier does not see low-frequency noise that the varactor turns into frequency noise.
     - Eats the phase-noise margin and the stretch FOM
     - Gate resistors of about 1 Mohm and a bypassed gate bias. The pnoise bench adds this term from a .noise at the offset on each gate node, times the measured KVCO.
     - The gate resistors of about 1 Mohm that ``decor size vco`` sizes (``tests/size_vco.test``). The pnoise bench's phase-noise row and its second method at tt, band 4, which are not built yet (``lo4band:spec:phase_noise``, ``unbuilt:decor:noise``).
   * - 33
     - At tt with the plan's sizing band 1 tunes at about 155 MHz/V and band 4 at about 491 MHz/V, a ratio of 3.2 against the stretch row's 2. With one varactor for all bands the ratio is about (2.45/1.65) cubed, 3.3, by construction. With the gate bias at 1.0 V the upper half of vtune also moves C by only about 11 % of its range.
     - Misses the kvco_spread stretch row
     - None within band 4's budget, since parking part of the varactor in band 4 costs Cmin that band 4 cannot spare. The stretch row is listed as unmet with this analysis, and the gate bias is chosen with finding 29 to centre the transition.
     - ``osc.kvco_spread``, a stretch row of ``signoff/lo4band.limits.toml``, printed unmet. The budget report of ``decor size vco`` prints it as a stretch row.
   * - 34
     - The coupling MIM's met3 bottom plate sits on the varactor's gate node, with about 0.9 % of the MIM's capacitance to the substrate (Magic's sky130A extraction, 12.37 aF/um2 and 40.99 aF/um on met3), beside the kit's 0.15 fF per finger and the gate wiring. At 40 times the finger's Cmin of coupling the ratio at amplitude falls back to about 2.4, and the best coupling is about 15 times Cmin. A quasi-static describing function of the kit's C-V at ss, tt and ff, with the gate's mean held at its bias, at 0.45 V a side in band 1 and 0.4 V in band 4, gives a best bound on X of 0.441 pF at 4.07 nH and a 1 % guard (0.514 pF with a tracking gate bias), against 0.50 pF to 0.63 pF of X.
     - The coupling lever buys less than the small-signal bound says
     - The solve sizes the coupling against the gate node's own capacitance. The levers that cut X itself (NMOS pair segments and a tail step in band 4, the core's 40 fF of wiring) stand in the plan beside those that widen the varactor's range.
     - The budget report of ``decor size vco``, whose coupling MIMs are chosen against the gate node's own capacitance, the MIM's bottom plate and the kit's per-finger terminal capacitance (guide *decor size vco*, ``tests/size_vco.test``). The gate wiring from the calibrated parasitic table of ``decor calibrate`` has no pending row of its own, so it stays open under band 4's upper edge (``lo4band:spec:b4_high_edge``) and ``unbuilt:cell:lo4band``.

Findings of the core's first cut
--------------------------------

The core's sizing run found these. The figures and the commands that made them are in the guide *lo4band core sizing*.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 30

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - C-1
     - Equal gm at the common mode does not fit the capacitance budget. A 400 um pfet_01v8_lvt beside a 40 um NMOS comes near it, but the core then holds 0.555 pF against the 0.45 pF budget and its loop gain at 125 C falls to 1.93 to 2.09.
     - The plan's symmetry and 1/f3 argument is not met
     - None in the core. It is sized for loop gain inside the budget, with gm,p / gm,n of 0.30 to 0.35 over the corners. The pnoise bench decides whether the higher 1/f3 corner matters at 1 MHz.
     - ``benches/core_op.tcl`` with the variant sizes. The phase-noise row (``lo4band:spec:phase_noise``).
   * - C-2
     - The mirror gives 33.5 to 37.1 times the reference instead of 38, because the diode and the tail sit at different Vsd. The tail then carries 3.35 to 3.71 mA, and the swing estimate at 125 C with the plan's 167 ohm is 0.77 to 0.79 V against the 0.8 V row.
     - Misses the swing row on the plan's Rp
     - None yet. A larger ratio breaks the 4 mA row at ff_hot. A longer tail, or a tank above 174 ohm at ss_hot, is the choice that ``decor size vco`` has to make.
     - ``benches/core_op.tcl``. The swing and core-current rows (``lo4band:spec:swing``, ``lo4band:spec:core_current``) and the sizing of ``decor size vco``.
   * - C-3
     - The loop gain in the form the row reads is 2.71 to 2.76 at 125 C, under the 3.05 that finding 7 assumed for a design with margin. Halving MN1 and MN2 takes it to 2.23 to 2.27, under the 2.5 row.
     - The fault's margin argument does not hold for this core
     - None needed for the fault, which ``make check-startup`` still catches. The loop-gain row's margin is 8 % on the plan's tank, so the startup bench on the real tank settles it.
     - ``benches/core_op.tcl`` with MN1 and MN2 halved. The loop-gain rows (``lo4band:spec:loop_gain``, ``lo4band:spec:loop_gain_mc``) and the consistency check (``unbuilt:check:startup_consistency``).
   * - C-4
     - The drawn core adds 78 to 80 fF of wiring across the tank, about 30 fF of it directly between outp and outn. The extracted core holds 0.498 to 0.518 pF at 1.6 GHz, 48 to 68 fF over the plan's 0.45 pF core budget, and that capacitance comes out of band 4's window.
     - Eats band 4's margin
     - None yet. ``decor size vco`` takes the extracted core capacitance into band 4's budget, and a later cut of the layout can trade finger pitch and bus placement for wiring.
     - ``benches/core_op.tcl -extracted`` on the extraction from ``signoff extract``. Band 4's upper edge (``lo4band:spec:b4_high_edge``) and the sizing of ``decor size vco``.

Findings of the tank cells' layout
----------------------------------

Drawing and extracting the varactor, bank and spiral cells found these. The guides *lo4band varactor cell*, *lo4band bank cell* and *lo4band spiral cell* give the commands and figures.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 30

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - T-1
     - Magic's full rules report "All taps must be contacted (licon.16)" on every cap_var_lvt gate, 418 in the varactor cell and 1,320 in the bank. The kit's own varactor from its device generator draws the same error, one per gate, and the kit's KLayout deck passes the cells.
     - signoff's drc cannot pass a cell with varactors
     - None in the drawing. The item stands in ``signoff/pending`` with a reason that starts with "tool:", and ``make magic-drc`` stands in for it. It passes a cell only when every Magic error is licon.16 and lies wholly on a varactor gate. Magic's licon.16 does not fire on an uncontacted n-tap island at all, so the stand-in cannot catch one either; that case is a listed miss.
     - ``checks/magic_drc.tcl`` and ``tests/magic_drc.test``. The pending rows ``lo4band:drc:lo4band_varactor/licon.16`` and ``lo4band:drc:lo4band_bank/licon.16``.
   * - T-2
     - The extracted bank in the off state puts 669 fF across the tank at ff_hot and vtune 0.4 V, against 82 fF in the schematic. The branch varactors' n-well junction on the floating well nodes gives 239 fF of it, the gate and switch nodes' plates and wiring 158 fF, the other extracted capacitors 101 fF and the per-finger devices of the extraction 89 fF. Band 4's whole tank may hold only 0.985 pF at its top edge.
     - Misses band 4's rows
     - None in that layout, since the well's junction is its area. The bank is redrawn without varactors (finding 22): three MIM branches, t1, t2 and t3, with nfet_01v8 switches only, so no varactor gate or well floats in any state.
     - ``make bank-off`` (``benches/bank_off.tcl``) on the extracted new bank, with all branches off at band 4's top, whose capacitance must lie within 5 % of the solve's off-bank capacitance. ``study/bank_off/breakdown.tcl``, which breaks the extracted off bank down by node and term. The band-4 edge rows on the extracted block (``lo4band:spec:b4_low_edge``, ``lo4band:spec:b4_high_edge``).
   * - T-3
     - A dummy MIM whose plates are tied only to each other leaves a node that only capacitors reach. ngspice's operating point of the extracted bank then fails on a singular matrix, and its gmin and source stepping fail.
     - Blocks every bench of the extracted bank
     - Each dummy's island is tied to the substrate by a p-tap under its tab. LVS still drops the dummy as a shorted capacitor.
     - ``make bank-off``, whose runs start every switch node within 10 mV of vbias, and ``checks/structure.py --check dummies``.
   * - T-4
     - ngspice's default sparse solver takes about 2.5 s a time point on the extracted bank, whose 1,320 varactor fingers each bring their own instance.
     - Costs CI time
     - The off-state bench sets ``.options klu``, about 25 times faster on the same deck, and a 5 ps step, since its drive frequency is fixed. The bench took 264 s on two runs at a time on that bank. The bank of three MIM branches holds no varactor, and the bench takes about 3 s on it.
     - The CI time of every landing. The osc bench will meet the same netlist in the block (``unbuilt:cell:lo4band``).
   * - T-5
     - The first extraction of the bank of three MIM branches held 128.29 fF across the tank with every branch off at ff_hot, against 94.13 fF in the solve, 36 % more. The drain and source straps of each switch couple 0.70 fF a finger straight across it, which counts twice because the two switch nodes move in antiphase (+32.8 fF). Each node's wiring, resistor and gate-line coupling add 12.5 fF more than the solve's 2 fF, and the tank bars 4 fF, while the drawn switch's shared drains hold 17 fF less junction than the device table's single finger.
     - Misses band 4's rows
     - The switch is redrawn with its drain and source collectors on opposite sides and its met1 straps shortened, which cuts the coupling across it by a third. The solve's off-branch model carries each term as a constant fitted to the extraction, and now gives 125.73 fF against 128.78 fF extracted (+2.4 %).
     - ``make bank-off``, whose check against the solve's off bank holds 5 %, with ``tests/bank_off.test`` just inside and outside 5 % both ways. ``study/bank_off/breakdown.tcl`` for the terms. The guide *lo4band bank cell*, section The off bank against the solve.
   * - T-6
     - Magic extracts about 4.4 % of each MIM as wiring beside it, from the met4 strap over the met3 plate (18, 42 and 55 fF on the three branches, 370 fF on each coupling side of the varactor pair). The varactor pair's gate node also holds 0.64 fF a finger of gate bars over the n-well, which the solve first left out.
     - Moves bands 1 to 3 in benches on the extraction
     - The gate bars are counted on the gate node in the solve, which then chose a coupling of 18 times the finger's Cmin. The capacitance beside the MIM is not in the solve, since it is Magic's and the parasitic table that ``decor calibrate`` is to fit from the extracted cells is its place.
     - The band-edge rows on the extracted block (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b3_high_edge``) and the extracted varactor cell (guide *lo4band varactor cell*).
   * - T-7
     - The describing-function tables of the sized core show it compressing well before the swing it runs at. At tt, on the whole tail at 2.45 GHz, its conductance is -16.11 mS at 5 mV a side, -13.36 mS at 0.1 V, -9.95 mS at 0.2 V and -1.61 mS at 0.8 V, and its capacitance 338 fF at 0.2 V and 497 fF at 0.8 V. The parasitic table that ``decor calibrate`` fitted puts 68 fF of core wiring across the tank where the plan assumed 40 fF. With both, and with the solve's swing at the amplitude loop's fixed point, band 1's lower edge at ss moves from 1628.8 MHz to 1646.2 MHz and band 4's upper edge at ff from 2450.8 MHz to 2427.9 MHz, and lo4band's bands no longer all place at tt alone (up to 0.2 % short).
     - Misses the band-edge rows by more than the quasi-static solve showed
     - The solve sizes on the tables and the table. Each band runs on its own tail step, and the schematic check now agrees with the solve within 1.6 % in frequency and 5 % in swing at all ten points, where it missed at six before. The capacitance beside each MIM (T-6) is in the solve through the table's side fractions. The levers of the plan's table were tried one at a time in the solve. The tail steps are drawn, and the rest buy too little or need a circuit that is not drawn yet (guide *decor size vco*, section Levers).
     - ``make size-check`` at 2 % and 10 %, ``make calibrate-check`` at 5 %, ``make levers`` outside CI, and the band-edge rows on the extracted block. ``solve-not-additive`` in ``tests/size_vco.test`` is a listed miss.
   * - T-8
     - b3_high_edge holds by the solve but fails at ff_cold on a transient of the extracted cells.
     - Misses b3_high_edge
     - None yet. The schematic check runs only at tt and the two binding points.
     - ``lo4band:spec:b3_high_edge``
