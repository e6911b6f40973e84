# decor size vco

`decor size vco` turns lo4band's band plan into device sizes, a budget report and the xschem schematics of the block. It characterises the kit's devices at every corner of the plan, searches spirals, core sizes and switch sizes, shares the capacitance of each band out over the always-on varactor and the two switched branches, and checks every row of the locked limits at every corner. This guide describes the circuit it sizes, how you run it, how the solve works, and what it found for lo4band.

## The circuit

lo4band is the cross-coupled core `lo4band_core`, the met5 spiral `lo4band_spiral` between outp and outn, the always-on varactor pair `lo4band_varactor` and the switched bank `lo4band_bank`. A divider of res_xhigh_po units makes the bias node vbias, decoupled by MIM units to vss.

| cell | ports | contents |
|---|---|---|
| lo4band | vdd vss ibias vtune b0 b1 outp outn | the four cells below, the vbias divider and its decoupling |
| lo4band_core | vdd vss ibias outp outn | MN1/MN2 nfet_01v8_lvt, MP1/MP2 pfet_01v8_lvt with the well on `tail`, MT1 to MT4 and the diode MR of the tail mirror |
| lo4band_spiral | p n | the ladder model in simulation, one sky130_fd_pr__res_generic_m5 (the marker) in LVS |
| lo4band_varactor | outp outn vtune vbias vss | per side, MIM from the tank to the gate node, cap_var_lvt from the gate to vtune, and a bias resistor from the gate to vbias |
| lo4band_bank | outp outn vtune vbias b0 b1 vdd vss | two branches, each with MIM to its switch nodes, an AC-coupled cap_var_lvt path, an nfet_01v8 switch between the two halves, and an inverter that holds the switch nodes at vbias while off and at vss while on |

### Frequency rises with vtune

cap_var_lvt's capacitance rises with the gate-to-well voltage. The architecture's first choice, n-well on the tank and gate on vtune, therefore makes frequency fall with vtune, while the plan and the locked rows take the lower band edge at vtune_lo and the upper one at vtune_hi. DECOR uses the other connection that the architecture allows. Each varactor's gate is AC-coupled to the tank by a MIM and biased at vbias through a resistor, and its n-well sits on vtune. The gate-to-well voltage is then vbias minus vtune, which falls as vtune rises, so frequency rises with vtune. The well's capacitance to substrate hangs on vtune and not on the tank.

A branch varactor needs its gate and its well biased apart from the switch node, which rests at vss while the branch is on. Its path is therefore a MIM from the tank to the gate, the varactor, and a second MIM from the well to the switch node. The gate is biased at vbias and the well at vtune.

### Varactor fingers

The kit model's gate resistance grows with the finger's width, so Q at the top of the tuning range falls from about 29 at 5 um to 3.6 at 20 um (tt, L 0.18 um, from the device characterisation). DECOR draws every varactor in fingers of at most 5 um at L 0.18 um and passes the finger count to the model as VM. The kit's own cap_var_lvt symbol writes both `VM=` and `m=` in simulation form, which counts the fingers twice, so the schematics use DECOR's symbol `lo4band_cap_var.sym`, which writes VM alone in simulation and `m=` in the LVS form.

## Running it

```
bin/decor size vco -plan plans/lo4band.tcl -out build/lo4band -pending signoff/pending
```

`make sizes` runs this line, and `make` follows it with `make schematics`, which fails when a committed file under `xschem/` differs from what DECOR just wrote. After you change the plan or DECOR, run `make update-schematics` and commit the copies.

| option | meaning |
|---|---|
| `-plan FILE` | the band plan (required) |
| `-out DIR` | the output folder (required) |
| `-devices FILE` | a device table from an earlier run, instead of characterising again |
| `-pending FILE` | the open list. A row of the locked limits that fails and stands open there is reported and does not stop the command |

The command fails with one line and exit 1 when the plan is missing, holds a command or a substitution, lacks a key, names an unknown key or gives a malformed value. Nothing is written then. It fails in the same way when no design places the four bands, naming the band that the others cannot make room for, and when the best design fails a row that is not open, naming each such row with its best figure.

| output | contents |
|---|---|
| `sizes.tcl` | every drawn size, read by the layout generators and the schematic writer |
| `budget.md` | the rows, the per-band and per-corner table with its binding row, the band-4 capacitance and the worst loss |
| `predicted.tcl` | the frequencies at tt that the schematic check compares with |
| `lo4band_spiral_ladder.spice` | the spiral's ladder model from `decor spiral` |
| `xschem/` | the schematics and symbols of the five cells, `lo4band_dut.sym` for testbenches and `lo4band_cap_var.sym` |
| `devices/` | the characterisation's decks, logs and `devices.tcl` |

Every file says in its first line that DECOR wrote it.

## The band plan

A plan holds comments and `set name value` lines only. DECOR checks each line before it evaluates any, in a safe interpreter that has nothing but `set`. Bands without a prefix are in GHz and may come in any order. Every other value takes SI units with DECOR's prefixes.

| key | lo4band | meaning |
|---|---|---|
| bands | 1.60 1.70 1.88 1.98 2.10 2.20 2.40 2.50 | four bands as low and high edges |
| edge_margin | 15M | margin beyond every edge |
| spread | 0.02 | capacitance spread held at every edge |
| vtune_lo, vtune_hi | 0.4, 1.4 | tuning range |
| vdd | 1.8 | supply |
| corners | tt 27 ... ff 125 | process and temperature pairs |
| core_current_max, swing_min, loop_gain_min, area_max | 4m, 0.8, 2.5, 0.16e-6 | the locked rows |
| ibias, headroom_guard | 100u, 50m | reference current and the tail's guard above vdsat |
| core_wiring, tank_wiring | 40f, 20f | wiring capacitance across the tank for the core and for the rest |
| load_max | 40f | load on each output at vtune_hi |
| bias | 1.0 | vbias |
| coupling_ratio | 3 | coupling MIM over the varactor's largest capacitance |
| varactor_l, switch_l | 0.18u, 0.15u | channel lengths |
| spiral_l_min, spiral_l_max, spiral_outer_max, spiral_space | 3n, 8n, 300u, 2u | spiral search range |

## How the solve works

### Device tables

DECOR characterises the unit devices at each corner in one ngspice deck per corner, two at a time, one thread each, and reads these tables. It types in no device figure.

| device | figures |
|---|---|
| nfet_01v8_lvt, pfet_01v8_lvt, one 5 um finger, diode-connected | Vgs, Id, gm, gds, the BSIM4 capacitances, overlaps and drain junction, over Vgs |
| pfet_01v8, one 20 um finger at L 0.5 um and 1.0 um | diode current, and current and vdsat over Vsd, over Vsg |
| cap_var_lvt, L 0.18 and 0.5 um, W 5 and 20 um | C and G over the gate-to-well voltage at 1.6 GHz and 2.5 GHz |
| cap_mim_m3_1 | area and perimeter capacitance at typical, cap high and cap low, and Q |
| nfet_01v8 switch | Ron, and off-state drain-source, drain-gate and drain-body capacitance |
| res_xhigh_po at 0.35 um | resistance per length and at the ends |

### Unknowns and rows

The search tries 106 spirals (3 to 5 turns, 180 um to 300 um outer, 10 um to 20 um wide, with and without met4 strapping) whose L lies in the plan's range, up to 40 core sizes with the tail at the most fingers, in steps of 8 so that the layout can split it evenly, that keep the supply current inside 4 mA and the headroom line at every corner, and branch switches from 8 to 48 fingers. It ranks the spirals with a reference core, tries every core with the two best spirals, and refines the switches of the three best designs.

For one spiral, core and pair of switches, the capacitances are shared out by a least-cost linear solve. Its unknowns are the always-on varactor's width, each branch's MIM and each branch's varactor width. Each code's capacitance is linear in them at fixed amplitudes. The solve holds both edges of every band at every corner, the lower edge with no load and the upper edge with 40 fF on each output, both with the plan's spread and the MIM capacitance corner that hurts the edge. It also holds the area row. Its cost is the tank loss of band 1 at vtune_lo at the corner with the least swing. The solve is repeated four times, each time with the swings and off-branch capacitances of the last, and the result is rounded to drawn fingers and MIM squares.

When no design places the bands at the MIM capacitance corners, the solve drops them, and then the spread, and the budget says which it held. Any design at a stricter level ranks above every design at a looser one.

| row | how DECOR works it |
|---|---|
| band edges | 1 / (2 pi sqrt(L C)) with the spiral's total L, the core's capacitance from the device tables plus the plan's wiring, the spiral's graded capacitance, the large-signal varactor capacitance at the state's swing, and the branches on or off |
| swing | 4/pi x Itail x Rp, with Rp from the spiral's resistance at the band's frequency and the corner's temperature, the varactors' and switches' loss and the pair's gds |
| loop gain | (gm - gds) / G of the tank alone, the form that the startup row reads |
| core current | tail current at the corner, plus the reference and the divider |
| headroom | Vgs,n + Vsg,p + vdsat,tail + 50 mV at or below vdd |
| off switch nodes | vbias plus and minus the swing coupled onto the node, inside 0 V to 1.95 V |
| area | spiral outer squared, plus a strip as wide as the spiral holding the core, MIMs and varactors with half as much again around them |

## What it found for lo4band

These figures come from `make sizes`, which ran `bin/decor size vco -plan plans/lo4band.tcl -out build/lo4band -pending signoff/pending`. The solve held the plan's 2 % spread and the MIM capacitance corners.

| part | size |
|---|---|
| spiral | 5 turns, 200 um outer, 12 um wide, 2 um space, met4 strapped, 4.067 nH, 75.2 fF across the tank |
| core | NMOS 28 x 5 um, PMOS 28 x 5 um, tail 152 x 20 um over 4 x 20 um at L 0.5 um |
| always-on varactor | 11 x 19 fingers of 4.95 um per side, coupled by 4 MIMs of 26.06 um |
| branch 0 (b0) | MIM of 2 um (none needed), 14 x 20 fingers of 4.77 um of varactor, 32 x 5 um switch |
| branch 1 (b1) | MIM of 11.82 um, 19 x 20 fingers of 4.85 um of varactor, 32 x 5 um switch |
| bias | vbias 1.0 V from 4 over 5 units of res_xhigh_po, about 100 kohm to every biased node |

| row | limit | worst | where | state |
|---|---|---|---|---|
| b1_low_edge | at most 1585 MHz | 1578.8 MHz | ss_cold | holds |
| b1_high_edge | at least 1715 MHz | 1823.7 MHz | ff_cold | holds |
| b2_low_edge | at most 1865 MHz | 1777.0 MHz | ss_cold | holds |
| b2_high_edge | at least 1995 MHz | 2001.1 MHz | ff_cold | holds |
| b3_low_edge | at most 2085 MHz | 1956.0 MHz | ss_cold | holds |
| b3_high_edge | at least 2215 MHz | 2217.0 MHz | ff_cold | holds |
| b4_low_edge | at most 2385 MHz | 2366.6 MHz | ss_cold | holds |
| b4_high_edge | at least 2515 MHz | 2558.2 MHz | ff_hot | holds |
| swing | at least 0.8 V | 0.574 V | ff_hot, band 1, vtune_lo | fails |
| loop_gain | at least 2.5 | 2.019 | ff_hot, band 1, vtune_lo | fails |
| off switch nodes | 0 V to 1.95 V | 0.130 V and 1.870 V | ss_cold, band 4, vtune_hi | holds |
| core_current | at most 4 mA | 3.815 mA | ff_hot | holds |
| headroom | at least 0 mV | 3 mV | ss_cold | holds |
| area | at most 160000 um2 | 159084 um2 | estimate | holds |

The binding row is swing. The swing and loop-gain rows stand open in `signoff/pending`, so the command writes its outputs and reports them as unmet.

| band | corner | lowest fmin (MHz) | highest fmax (MHz) | swing lo/hi (V) | loop gain lo/hi | Idd (mA) | headroom (mV) | binding |
|---|---|---|---|---|---|---|---|---|
| 1 | ss_cold | 1578.8 | 1907.6 | 0.899 / 1.294 | 4.75 / 7.73 | 3.378 | 3 | headroom |
| 1 | tt | 1495.6 | 1871.1 | 0.740 / 1.150 | 3.29 / 5.89 | 3.630 | 220 | swing |
| 1 | ff_hot | 1437.9 | 1825.8 | 0.574 / 0.917 | 2.02 / 3.79 | 3.815 | 468 | swing |
| 4 | ss_cold | 2366.6 | 2589.0 | 1.521 / 1.845 | 9.82 / 13.47 | 3.378 | 3 | headroom |
| 4 | tt | 2287.6 | 2582.1 | 1.316 / 1.692 | 7.19 / 10.86 | 3.630 | 220 | b4_high_edge |
| 4 | ff_hot | 2207.9 | 2558.2 | 1.030 / 1.366 | 4.51 / 7.30 | 3.815 | 468 | b4_high_edge |

`build/lo4band/budget.md` holds the same table for all four bands and seven corners. At tt and vtune_hi band 4 holds 404.9 fF of core with its 40 fF of wiring, 75.2 fF of spiral, 20 fF of other wiring, 288.0 fF of always-on varactor, 103.3 fF of off branches and 20 fF of load, 911.4 fF in all.

### Why the swing row is out of reach here

The edges must hold with the varactor's process spread (its largest capacitance moves by about 15 % between ss and ff), the core's capacitance moving by 50 fF over the corners, the MIM corners and the 2 % spread, all at once. Over the seven corners the usable ratio of one varactor's capacitance at vtune_lo to that at vtune_hi is only about 2.1, against 2.9 at tt. Band 1 therefore needs a very wide tuning range, and band 4's fixed capacitance caps L near 4 nH. Most of band 1's capacitance is then varactor, and at ff_hot band 1 tunes down to about 1450 MHz, where the spiral's loss is highest. The worst loss is 4.9 mS in the spiral, 1.7 mS in the varactors and switches and 1.6 mS of pair gds, so Rp is 122 ohm.

`study/size_vco/variants.sh` sizes three variants of the plan with the same device table, each a copy of the plan with one or two keys changed. Their worst figures follow.

| variant | worst swing | worst loop gain | what binds |
|---|---|---|---|
| the plan as committed (coupling_ratio 3, bias 1.0) | 0.574 V | 2.02 | swing, with area 0.6 % inside its row and the off switch nodes at 1.870 V |
| coupling_ratio 4, bias 1.1 | 0.542 V | 1.83 | swing, with the off switch nodes at 1.937 V |
| coupling_ratio 3, bias 1.1 | 0.606 V | 2.16 | swing, with the off switch nodes at 1.941 V, 9 mV inside 1.95 V |
| area_max 1e-6 (no area row) | 0.633 V | 2.28 | swing, at 182864 um2 of area |

A vbias of 1.1 V buys 32 mV of swing at the cost of all but 9 mV of the off switch nodes' stress margin, so the plan keeps 1.0 V, the bias that the architecture gives the off switch nodes. The swing row cannot be met by any spiral, core and bank that the search tries under this plan. It stays open in `signoff/pending` with 0.574 V as the best figure of the solve, and the osc bench on the extracted block has the last word.

## The schematic check

`make size-check` runs `benches/size_check.tcl -misses tests/known_misses.txt`. It netlists the DECOR-written lo4band with the spiral's ladder, runs a 25 ns transient at tt for each band at vtune_lo with no load and at vtune_hi with 40 fF on each output, and compares the frequency of the last five periods with `predicted.tcl`. Every band oscillates. Three of the eight points lie within 3 % of the prediction and five lie below it by 3.6 % to 8.6 %. Those five are listed in `tests/known_misses.txt`, so the check reports them without failing.

| band | end | predicted (MHz) | simulated (MHz) | difference | swing (V) | Idd (mA) |
|---|---|---|---|---|---|---|
| 1 | vtune_lo | 1452.8 | 1478.0 | +1.73 % | 1.029 | 3.725 |
| 1 | vtune_hi | 1909.1 | 1840.6 | -3.59 % | 1.352 | 3.663 |
| 2 | vtune_lo | 1646.5 | 1664.7 | +1.10 % | 1.126 | 3.712 |
| 2 | vtune_hi | 2081.8 | 1990.6 | -4.38 % | 1.413 | 3.645 |
| 3 | vtune_lo | 1816.1 | 1812.4 | -0.20 % | 1.215 | 3.694 |
| 3 | vtune_hi | 2292.9 | 2147.7 | -6.33 % | 1.485 | 3.617 |
| 4 | vtune_lo | 2250.2 | 2153.7 | -4.29 % | 1.372 | 3.651 |
| 4 | vtune_hi | 2614.0 | 2390.6 | -8.55 % | 1.567 | 3.579 |

The misses matter for the design and not only for the model. At tt the schematic's upper edges of bands 2, 3 and 4 lie at 1990.6 MHz, 2147.7 MHz and 2390.6 MHz, below the rows' 1995 MHz, 2215 MHz and 2515 MHz. The sized block therefore does not cover bands 2 to 4 in the schematic, although the solve places them with margin. Those band-edge rows stand open in `signoff/pending` until the osc bench measures them on the extracted block.

The error grows with the swing. `study/size_vco/run.sh` drives the sized core, and then the sized block without its spiral, with a sine across outp and outn at tt, and reads the fundamental's conductance and capacitance.

| amplitude (V) | core -G (mS) | core C (pF) | block without spiral, band 4, vtune_hi, C (pF) |
|---|---|---|---|
| 0.05 (0.02 for the block) | 15.9 | 0.380 | 0.738 |
| 0.4 | 9.7 | 0.327 | |
| 0.8 | 6.2 | 0.312 | 0.673 |
| 1.2 | 3.6 | 0.378 | 0.755 |
| 1.5 | 2.2 | 0.437 | 0.851 |

At band 4's swing of about 1.5 V the block presents about 0.11 pF more than its small-signal capacitance, and the core accounts for about 0.06 pF of it. The rest of the gap to the simulated frequency comes from the harmonics of the voltage-limited waveform. The solve takes the core's small-signal capacitance, which is why it predicts high where the swing is large. The same drive shows where the swing model stands. The core's -G(A) meets band 1's tank loss at tt (about 5.1 mS) near 1.0 V, close to the 1.029 V that the schematic check measures, while 4/pi x Itail x Rp gives 0.740 V. A solve on the core's describing function would predict both better. It is not written yet.

## Second methods

| figure | second method | agreement | test |
|---|---|---|---|
| core tail current, capacitance and -Re(Y) | `benches/core_op.tcl` on the sized core at the seven corners | tail within 1.3 %, -Re(Y) within 4.7 %, capacitance from +4.3 % (ss_hot) to -7.6 % (ff_cold), inside the test's 3 %, 10 % and 8 % | `second-core-bench` in `tests/size_vco.test` |
| spiral capacitance across the tank | resonance of its 32-section ladder with 1.1 pF | within 5 % | `second-spiral-ladder` in `tests/size_vco.test` |
| large-signal varactor capacitance | a transient of one 5 um finger at -0.29 V with 0.6 V of drive at 2.4 GHz | 3.15 fF from the tables against 3.29 fF | a run outside the tests |
| least-cost solve | a two-unknown case with a known optimum, an infeasible case and a just-feasible case | exact | `solve-*` in `tests/size_vco.test` |
| frequencies and swing | the schematic check above | five of eight points outside 3 %, listed misses | `make size-check` |

## Limits

- The solve uses the core's small-signal capacitance and the 4/pi x Itail x Rp swing. The schematic check shows the error this leaves.
- The n-well of a branch varactor sits on an internal node of the branch, and its area capacitance, which Magic extracts and no model holds, is not counted.
- The area is an estimate from device areas. The layout measures it.
- The bias divider draws about 5 uA, taken from typical res_xhigh_po. Its spread over the corners is not in the core-current row yet.
