Design review table
===================

This table tracks every finding against the lo4band plan, together with the test or run that must catch it. Read the last column to see what has to pass before a finding closes.

Where the covering test does not exist yet, the last column names the open row of ``signoff/pending`` that stands for it. A row leaves that list only when its item passes, so a finding stays open here as long as its row does. When a finding has several parts, the row names the test of each part that exists and the pending row of each part that does not.

Findings of the design review
-----------------------------

The table holds the 21 findings of the plan's design review, numbered as there. Findings 1 to 9 were raised before any design work began.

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
     - ``decor size vco`` solves the four code windows at once over corners and a 2 % spread, and fails when no point meets every row. The tuning range is shared out over the branches, so band 4 keeps only a small varactor. ``decor tank`` keeps eq. 1 for the paper and adds a per-code table with the paper plan's 3.62 pF shortfall.
     - The per-code coverage of ``decor size vco`` on ``plans/lo4band.tcl``, test ``solve-lo4band`` of ``tests/size_vco.test``, and its failure naming a band that cannot be placed, test ``solve-unplaceable``. ``tests/tank.test`` for ``decor tank``, with the paper's figures, the per-code table and its 3.62 pF, and the "not covered" failure. The eq1_min fault, ``tests/faults/eq1_min.patch``, a fault of ``signoff/lo4band.toml`` whose command ``make test-tank`` must print "not covered". The eight band-edge rows (``lo4band:spec:b1_low_edge`` to ``lo4band:spec:b4_high_edge``).
   * - 3
     - cap_var_lvt near its transition at vtune_lo, 125 C and 1.6 GHz has a Q of about 3.6. Band-1 Rp falls to about 141 ohm, the swing to under 0.7 V and the loop gain to about 2.1 with switch loss.
     - Misses the swing and loop-gain rows
     - DECOR counts varactor and switch loss from the kit's models at vtune_lo and 125 C before it fixes L and the current. Branch varactors use short channels. If the swing row still misses after three recorded attempts, it stays listed with its best figure.
     - The loss table and per-band swing of ``decor size vco``'s budget, which counts the varactors' loss from 5 um fingers and the switches' Ron at every corner (guide *decor size vco*). The swing and loop-gain rows at the hot corners (``lo4band:spec:swing``, ``lo4band:spec:loop_gain``).
   * - 4
     - In code 00 the switch nodes float, swing below ground at ff and 125 C, and turn the off switch on at the peaks. That adds capacitance and loss that only a transient shows, and b4_fmax falls past its margin.
     - Misses b4_high_edge
     - A high-value resistor gives every switch node a DC path, to vss when its switch is on. Band 4 is sized from the large-signal osc bench. Finding 14 replaces vdd as the off-state bias with about 1.0 V.
     - The osc bench's b4_high_edge at ff_hot (``lo4band:spec:b4_high_edge``). The one-branch off-state transient at ff and 125 C is ``case5_switch.spice`` of ``study/review2/run.sh``, whose node trough stays at 1.28 V (1.8 V bias) or 0.49 V (1.0 V bias). On the extracted bank, ``make bank-off`` runs ``benches/bank_off.tcl`` at ff_hot with 0.6 V a side: the least switch node is 0.518 V and the off bank adds 0.21 fF at most, against limits of -0.1 V and 2 fF (``tests/bank_off.test`` holds the cases just past each limit).
   * - 5
     - A bench deck netlisted for CACE would carry model lines, CACE tokens or xschem's own lo4band subcircuit. ngspice then either stops on the parameter mismatch or keeps whichever lo4band comes first.
     - Blocks every row
     - Testbenches treat lo4band as a black box with no models or CACE lines. ``decor cace`` adds those lines for CACE. ``benches/run.tcl`` refuses a deck with a .lib, a ``CACE{`` or a second lo4band.
     - Tests of ``benches/run.tcl`` on each refused deck, and the first signoff run of each bench. No pending row names ``run.tcl`` itself, so these stay open under the rows it gates (``lo4band:spec:b1_low_edge`` onwards) and under ``unbuilt:decor:cace`` for the wrapper.
   * - 6
     - With ibias off the tank's common mode drops to near 0 V and the varactors leave their lossy region. The reference conductance is then too small, so the loop gain reads high and a halved NMOS still passes.
     - Lets a failing loop gain pass
     - The reference run moves vtune by the common-mode drop so that every varactor keeps its on-state bias, and reads both admittances at the on-state resonance. A tank-only deck at the on-state common mode is the second method.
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
     - The solve holds every band edge at cap high and at cap low, and keeps the 2 % spread for mismatch. The crossings add SS at -40 C with cap low for the lower edges and FF at 125 C with cap high for the upper edges.
     - The crossings configuration ``signoff/lo4band_crossings.toml``, run with ``signoff sim``, and its report of the crossings (``unbuilt:study:crossings``). The solve of ``decor size vco``, which holds every band edge at the MIM capacitance corners.
   * - 18
     - A start with outp at Vcm + A leaves each switch node up to 0.5 V off its 1.0 V bias, behind a time constant of about 35 ns against an 8 ns run. At 0.6 V a side one node reaches 1.98 V, so the stress check fails on the bench alone. At 0.7 V a side the other node dips to -0.11 V.
     - False failures
     - Every switch node starts the osc bench at its own bias. A run fails when a switch node's mean over the measured periods lies more than 50 mV from its bias.
     - Tests of the osc bench with decks just inside and just outside 50 mV. The bench is not written yet, so they stay open under ``unbuilt:cell:lo4band``, whose osc bench carries the stress check.
   * - 19
     - Halving one 0.295 pF unit on one side removes about 37 fF from the branch. Band 1's lower edge then moves by 10 MHz to 14 MHz, inside the 16 MHz that the 2 % spread leaves, so the fault is not caught and fails CI on every landing.
     - Would fail every landing
     - The fault draws branch 2's MIM capacitor at half area on both sides. That moves band 1's lower edge far past any margin the solve leaves.
     - The shrunk_bank_cap fault with ``fails = "spec:b1_low_edge"`` (``unbuilt:fault:shrunk_bank_cap``) and the row it must fail (``lo4band:spec:b1_low_edge``).
   * - 20
     - The pair takes 1.587 V at ss_cold and leaves the tail 0.213 V, while a cascode needs 0.284 V with the guard. Buying the 71 mV back from the PMOS pair takes about 280 um of width and 85 fF more across the tank.
     - Breaks the headroom line
     - No cascode. The tail takes a longer channel, or a replica diode held at the tail's Vsd, with any amplifier current counted in the 4 mA row. The solve bounds the PMOS width from below by the headroom line, so the core's capacitance must come down mostly from its wiring.
     - ``benches/core_op.tcl`` at the seven corners, whose headroom margin is judged on the schematic netlist. The solve's headroom line in ``decor size vco`` and the core-current row (``lo4band:spec:core_current``).
   * - 21
     - cap_var_lvt tunes over the whole 0.4 V to 1.4 V only with its n-well on the tank and its gate on vtune. With the gate on the tank, Cmax/Cmin falls to 1.27 at ss and 125 C. The well then loads each tank node with 0.12 fF/um2 of area capacitance in Magic's extraction, and with substrate loss that no model holds. An always-on varactor of about 750 um per side, enough for band 1 on its own, adds tens of fF at band 4 on top of its Cmin.
     - Eats band 4's budget and band 1's swing
     - Every varactor is drawn at L 0.18 um, where the worst Q at 1.6 GHz and 125 C is 9.8, against 3.1 at 0.5 um. The tuning range is spread over the branches, so the always-on varactor stays small. The solve counts the well's area capacitance.
     - The budget table of ``decor size vco``, which draws every varactor with its n-well on vtune or on an internal branch node, so no well sits on the tank. The solve does not yet carry the well's capacitance on an internal branch node, which the extracted bank shows (case T-2 below). The band-4 edge rows on the extracted block (``lo4band:spec:b4_low_edge``, ``lo4band:spec:b4_high_edge``, ``unbuilt:cell:lo4band``). The tank Q of the pnoise bench (``lo4band:spec:phase_noise``).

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
     - None in the layout, since the well's junction is its area. ``decor size vco`` has to carry each floating branch node's capacitance to the substrate, or the branch has to keep its varactor wells on a node that is quiet in the off state.
     - ``make bank-off`` and ``study/bank_off/breakdown.tcl``. The band-4 edge rows on the extracted block (``lo4band:spec:b4_low_edge``, ``lo4band:spec:b4_high_edge``).
   * - T-3
     - A dummy MIM whose plates are tied only to each other leaves a node that only capacitors reach. ngspice's operating point of the extracted bank then fails on a singular matrix, and its gmin and source stepping fail.
     - Blocks every bench of the extracted bank
     - Each dummy's island is tied to the substrate by a p-tap under its tab. LVS still drops the dummy as a shorted capacitor.
     - ``make bank-off``, whose runs start every switch node within 10 mV of vbias, and ``checks/structure.py --check dummies``.
   * - T-4
     - ngspice's default sparse solver takes about 2.5 s a time point on the extracted bank, whose 1,320 varactor fingers each bring their own instance.
     - Costs CI time
     - The off-state bench sets ``.options klu``, about 25 times faster on the same deck, and a 5 ps step, since its drive frequency is fixed. The bench takes 264 s on two runs at a time.
     - The CI time of every landing. The osc bench will meet the same netlist in the block (``unbuilt:cell:lo4band``).

