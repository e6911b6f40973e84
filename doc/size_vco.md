# decor size vco

`decor size vco` turns lo4band's band plan into device sizes, a budget report and the xschem schematics of the block. It characterises the kit's devices at every corner of the plan, searches spirals, core sizes and switch sizes on small-signal figures, and then sizes the chosen design again on large-signal figures: describing functions of the core and of the varactor pair, the amplitude of each band from the amplitude loop, a tail current of each band's own, and the parasitics that `decor calibrate` fits to the extracted cells. It sizes the always-on varactor pair toward band 1's whole window and each of the three thermometer branches from its own band's window, and checks every row of the locked limits at every corner. For lo4band the pair's range falls short of band 1's window (What it found for lo4band). This guide describes the circuit it sizes, how you run it, how the solve works, and what it found for lo4band.

## The circuit

lo4band is the cross-coupled core `lo4band_core`, the met5 spiral `lo4band_spiral` between outp and outn, the always-on varactor pair `lo4band_varactor` and the bank `lo4band_bank`. A divider of res_xhigh_po units makes the bias node vbias, decoupled by MIM units to vss.

| cell | ports | contents |
|---|---|---|
| lo4band | vdd vss ibias vtune b0 b1 outp outn | the four cells below, the vbias divider and its decoupling |
| lo4band_core | vdd vss ibias outp outn t1 t2 t3 | MN1/MN2 nfet_01v8_lvt, MP1/MP2 pfet_01v8_lvt with the well on `tail`, MT1 to MT4 and the diode MR of the tail mirror, and a tail step per thermometer line (guide *lo4band core sizing*, section Tail steps) |
| lo4band_spiral | p n | the ladder model in simulation, one sky130_fd_pr__res_generic_m5 (the marker) in LVS |
| lo4band_varactor | outp outn vtune vbias vss | per side, MIM from the tank to the gate node, cap_var_lvt from the gate to vtune, and a chain of res_xhigh_po units of about 1 Mohm in all from the gate to vbias |
| lo4band_bank | outp outn vbias b0 b1 vdd vss t1 t2 t3 | the decoder, whose lines t1 to t3 also leave the cell for the core's tail steps, t1 = b0 or b1, t2 = b1, t3 = b0 and b1, and three branches, each a MIM per side from the tank to its switch node, an nfet_01v8 switch between the two switch nodes on line tk, and a driver that holds the switch nodes at vbias while off and at vss while on |

The varactor pair does all of the tuning. No varactor sits in a branch, and no varactor gate or well sits on a node that floats in any state, because an off branch's floating nodes put their junctions across the tank (*Design review of the lo4band plan*, finding 22). Branch t1 alone moves band 4 to band 3, t2 adds band 2's step and t3 band 1's, so each branch is sized from its own band's window (finding 25). The guide *lo4band bank cell* describes the bank and its decoder.

### Frequency rises with vtune

cap_var_lvt's capacitance rises with the gate-to-well voltage. The architecture's first choice, n-well on the tank and gate on vtune, therefore makes frequency fall with vtune, while the plan and the locked rows take the lower band edge at vtune_lo and the upper one at vtune_hi. DECOR uses the other connection that the architecture allows. Each varactor's gate is AC-coupled to the tank by a MIM and biased at vbias through about 1 Mohm, and its n-well sits on vtune. The gate-to-well voltage is then vbias minus vtune, which falls as vtune rises, so frequency rises with vtune. The well's capacitance to substrate hangs on vtune and not on the tank. The gate resistor is large because its noise reaches the phase noise through KVCO (finding 32).

### Varactor fingers

The kit model's gate resistance grows with the finger's width, so Q at the top of the tuning range falls from about 29 at 5 um to 3.6 at 20 um (tt, L 0.18 um, from the device characterisation). DECOR draws every varactor in fingers of at most 5 um at L 0.18 um and passes the finger count to the model as VM. The kit's own cap_var_lvt symbol writes both `VM=` and `m=` in simulation form, which counts the fingers twice, so the schematics use DECOR's symbol `lo4band_cap_var.sym`, which writes VM alone in simulation and `m=` in the LVS form.

## Running it

```
bin/decor size vco -plan plans/lo4band.tcl -parasitics plans/lo4band_parasitics.tcl -out build/lo4band -pending signoff/pending
```

`make sizes` runs this line, and `make` follows it with `make schematics`, which fails when a committed file under `xschem/` differs from what DECOR just wrote. After you change the plan or DECOR, run `make update-schematics` and commit the copies.

| option | meaning |
|---|---|
| `-plan FILE` | the band plan (required) |
| `-out DIR` | the output folder (required) |
| `-devices FILE` | a device table from an earlier run, instead of characterising again |
| `-pending FILE` | the open list. A row of the locked limits that fails and stands open there is reported and does not stop the command |
| `-parasitics FILE` | the parasitic table that `decor calibrate` wrote. Without it the solve takes the plan's core_wiring and its own figures fitted by hand to earlier extractions |
| `-describing DIR` | the folder of the describing-function tables, `OUT/describing` by default. A table whose deck has not changed is read back instead of simulated again |

The command fails with one line and exit 1 when the plan or the parasitic table is missing, holds a command or a substitution, lacks a key, names an unknown key or gives a malformed value. Nothing is written then. It fails in the same way when a band's step cannot be covered by any varactor, or by any varactor inside the plan's area, naming the band, and when the best design fails a row that is not open, naming each such row with its best figure. It also fails when a state of the final design has no amplitude fixed point, naming the band, corner and tuning end. When the bands can each be covered but not all placed together, the command still writes its outputs with the edge rows unmet, and the budget names the binding edge and its corner.

| output | contents |
|---|---|
| `sizes.tcl` | every drawn size, read by the layout generators and the schematic writer |
| `budget.md` | the design, the rows with the binding one and its corner, the per-band and per-corner table, each band's fixed capacitance X against its bound, band 4's X by part and the plan's bound for this L, every edge at the MIM capacitance corners, the band-4 capacitance and the worst loss |
| `predicted.tcl` | the schematic's frequencies, differential swings and tank capacitances at tt and at the two binding points, which the schematic check compares with and starts from, and the drawn off bank's capacitance at band 4's top at every corner, which the off-state bench compares with |
| `lo4band_spiral_ladder.spice` | the spiral's ladder model from `decor spiral` |
| `xschem/` | the schematics and symbols of the five cells, `lo4band_dut.sym` for testbenches and `lo4band_cap_var.sym` |
| `devices/` | the characterisation's decks, logs and `devices.tcl` |
| `describing/` | one folder per corner and kind with the describing-function deck, its logs and `result.tcl`, and `schematic/` with the varactor tables of the bare gate node |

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
| core_wiring, tank_wiring | 40f, 20f | wiring capacitance across the tank for the core and for the rest. A parasitic table replaces core_wiring with its fitted figure per pair finger |
| load_max | 40f | load on each output at vtune_hi |
| bias | 1.0 | vbias, the varactor gates' and the off switch nodes' bias |
| gate_resistance | 1M | each varactor gate's resistor to vbias |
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

### The varactor pair's coupling

Before the search, DECOR chooses the coupling MIM per um of varactor as a multiple of the finger's Cmin at tt, from 4 to 40. Band 1 must reach its lower edge on the slowest corner's Cmax and band 4 its upper edge on the fastest corner's Cmin (finding 29), so the figure to raise is the ratio of the pair's side capacitance at vtune_lo at the slowest corner to that at vtune_hi at the fastest, at the plan's swing. A larger coupling raises it until the MIM's own bottom plate on the gate node takes over (finding 34). The gate node carries the bottom plate with the rest of its wiring (1.092 % of the coupling in the parasitic table), the kit's 0.15 fF per finger outside VM, and 0.651 fF per finger of gate bars over the n-well (guide *lo4band varactor cell*). For lo4band the best is 15 times Cmin, with a ratio of 1.63. The lever study below shows the choice on the large-signal solve as well.

### Unknowns and rows

The search tries 106 spirals (3 to 5 turns, 180 um to 300 um outer, 10 um to 20 um wide, with and without met4 strapping) whose L lies in the plan's range, up to 40 core sizes with the tail at the most fingers, in steps of 8 so that the layout can split it evenly, that keep the supply current inside 4 mA and the headroom line at every corner, and switches of 8 to 48 fingers for each branch. It ranks the spirals with a reference core, tries every core with the two best spirals, and refines the switches of the three best designs one branch at a time.

For one spiral, core and set of switches, the capacitances are shared out by a least-cost linear solve. Its unknowns are the varactor pair's width w0, the MIM of each branch, m1 to m3, and a shortfall u. Each code's capacitance is linear in them at fixed amplitudes, and an off branch is held at its last value. The solve holds both edges of every band at every corner, the lower edge with no load and the upper edge with 40 fF on each output, both with the plan's spread at typical MIM, and it holds the area row. Each edge may miss by the fraction u of its capacitance. u costs far more than any loss, so the solve first makes every edge hold as well as it can, sharing any shortfall evenly over the edges that bind, and only then spends the least loss. Its loss is that of band 1 at vtune_lo at the corner with the least swing. The first stage runs the solve four times and the second five, each time with the amplitudes of the last, and the result is rounded to drawn fingers and MIM squares. The design with the most margin on its worst row is kept.

When the kept design misses, DECOR asks of the design with the least shortfall whether each band alone can be placed. A band whose step no varactor covers, or none inside the area, fails the command with its name. Otherwise the command writes its outputs with the edge rows unmet.

The kit's MIM corners, 2.231 fF/um2 at cap high and 1.778 at cap low, move every branch together and cannot be held with fixed band bits (finding 28). The solve reports every edge at both and holds none of them.

| row | how DECOR works it |
|---|---|
| band edges | 1 / (2 pi sqrt(L C)) with the spiral's total L and, at the state's amplitude, the core's describing-function capacitance at the band's own tail plus the fitted core wiring, the spiral's graded capacitance, the plan's tank wiring, the varactor pair's describing-function capacitance with its coupling and gate node, the on branches' MIMs with what their straps add beside them, and the off branches as below |
| off branch | per side the series of its MIM and its switch node's capacitance, halved across the tank. The node holds the switch's drain junction at 0.6 of the device table's single finger (the drawn switch shares its drains), its overlap, the coupling straight across the switch per finger counted twice, the gate line per finger, the MIM's bottom plate and the node's wiring, all from the parasitic table. The bank's tank bars add the table's figure per tank node |
| swing | the differential peak at the fixed point of the amplitude loop |
| loop gain | the pair's small-signal gm less gds at the band's own tail over G of the tank alone at the tables' least amplitude, the form that the startup row reads |
| core current | the tail at the most fingers, plus the reference and the divider, at the corner |
| headroom | Vgs,n + Vsg,p + vdsat,tail + 50 mV at or below vdd, on the whole tail |
| off switch nodes | vbias plus and minus the swing coupled onto the node, inside 0 V to 1.95 V |
| area | spiral outer squared, plus a strip as wide as the spiral holding the core, MIMs and varactors with half as much again around them |

### Two stages

The search above ranks spirals, cores and switches on small-signal figures: the core's capacitance from the device tables, the varactor pair's quasi-static capacitance at the plan's swing, and 4/pi x Itail x Rp for the swing. It then builds describing-function tables for the core and coupling that it chose, and sizes that design again on them. Neither table depends on the spiral, so the second stage also ranks the six best spirals again with the same tables at no cost in simulation, and keeps the one with the most margin. The second stage takes about 10 s. The fourteen tables took 242.8 s to build in `make build` of the clean-clone CI run at 9defb8a on 2 cores (guide *CI time budget*), and a second `make sizes` reads them back in under a second.

### Describing-function tables

A describing function is the fundamental of a part's current under a sine of a given amplitude, split into an in-phase conductance and a quadrature capacitance. DECOR writes one deck per corner and kind with every copy of the part side by side, one copy per amplitude, frequency and tuning point or tail, and runs them two at a time, one ngspice thread each, at a 2 ps step. Each copy is measured over its own last two whole periods.

| table | part and drive | axes | rows |
|---|---|---|---|
| varactor | one finger of the pair's side: the coupling MIM as a linear capacitor, the gate node with the fitted bottom plate and gate bars, the gate resistor to vbias, and one cap_var_lvt from the gate to vtune. The tank node carries the sine | 0.1 V to 0.8 V a side in steps of 0.1 V, the four bands' centre frequencies, vtune_lo, the middle and vtune_hi | C, G, the gate's fundamental and the gate's mean |
| core | the whole core: both pairs, the tail at a number of fingers, and the reference diode on ibias. outp and outn carry a differential sine about a common-mode node that holds only 0.5 pF, so the core sets its own common mode | the same amplitudes and frequencies, and tails of 48 to the most fingers in steps of 16 | differential G and C, the supply current and the common mode |

The varactor gate sits behind its coupling MIM on about 1 Mohm, so it keeps its charge over any run while the varactor's nonlinear capacitance moves its mean. In the steady state the resistor carries no mean current and the gate's mean is the bias. Each copy therefore starts at a zero crossing of the drive with its gate set by `.ic`, and is run again with the start corrected by its measured offset until its mean lies within 2 mV of the bias. The core's mirror line settles in 3 ns to 10 ns, so a core copy whose reference diode's mean current lies more than 0.5 % from ibias is run again from its measured mirror, tail and common-mode voltages. A copy whose last two periods differ by more than 0.5 % fails the build, naming it.

A table is reused when its folder holds a result written from the very same deck text. Any change of sizes, coupling, parasitic table or plan rebuilds the tables it touches.

### The amplitude loop

For each corner, band and tuning end, the solve walks up the tables' amplitudes and takes the first at which the core's conductance at the band's tail no longer covers the tank's loss, interpolating between the two table points. That amplitude is the fixed point of the amplitude loop, and the swing is twice it. The frequency follows the capacitance at the amplitude, so the loop runs three times. A state that does not start at 0.1 V a side, or whose core still covers the loss at 0.8 V, has no fixed point inside the tables. The search counts such a state against its design, and the command fails naming it when the final design holds one.

### Tail steps

The tail is drawn in a base that is on in every band and three segments that t1, t2 and t3 switch on (guide *lo4band core sizing*, section Tail steps). Band 4 runs on the base, band 3 adds t1's segment, band 2 t2's and band 1 t3's. For each band the solve takes the least tail, in steps of eight fingers, whose least swing over the corners and tuning ends stays 10 % above the swing row and whose loop gain holds its row, and it keeps band 4's tail at or below band 3's and so on up. The tails are chosen in the first three passes of the capacitance solve and held for the last two, so that the edges settle on fixed amplitudes. A lower tail in band 4 lowers the core's capacitance at its amplitude and keeps the varactor pair further from its transition. The supply-current row is judged on the whole tail, so every step counts in it.

### Parasitics from the extracted cells

`decor calibrate build/extracted -out plans/lo4band_parasitics.tcl` reads the extracted core, varactor pair and bank and `build/lo4band/sizes.tcl`, and writes the table that the solve reads with `-parasitics`. It finds each net by its ports and the device terminals on it, weights each wiring capacitor by how the tank drives its two nets (once to a quiet net, twice to a net in antiphase, not at all to a net in phase), and divides by the drawn count that the sizes give.

| coefficient | what it covers | lo4band |
|---|---|---|
| core_wiring_finger | the core's outp and outn wiring across the tank, per pair finger | 1.219 fF |
| varactor_gate_wiring | the gate bars over the n-well, per varactor finger | 0.651 fF |
| bottom_fraction | the coupling MIM's bottom plate and the rest of the gate node's wiring, as a share of the coupling | 1.092 % |
| coupling_side_fraction | what the coupling MIM's strap adds beside it | 4.31 % |
| switch_across | coupling straight across an off switch, per finger | 0.698 fF |
| switch_gate_line | a switch node to its gate line, per finger | 0.165 fF |
| node_wiring | a switch node's resistor, stubs and collector | 6.26 fF |
| bank_tank_wiring | the bank's tank bars, per tank node | 8.15 fF |
| mim_side_fraction | what a branch MIM's strap adds beside it | 4.38 % |

The table also carries the core's wiring in whole and per node and the varactor cell's wiring per tank node, which the solve does not read. `make calibrate-check` extracts the three cells, fits them again into `build/lo4band/parasitics_refit.tcl` and fails, naming each coefficient, when one lies more than 5 % from the committed table. A capacitance below 0.05 fF is compared in absolute terms. When a change of the design moves the cells, fit the table again and size again with it. For lo4band one such round settled every coefficient within 0.3 %.

### What the schematic is predicted with

The schematic holds none of the wiring, plates and straps that the extraction adds, so the solve predicts the schematic with every coefficient of the table and the plan's wiring set to zero, and with varactor tables of a bare gate node. Those predictions, at tt and at the two binding points, go to `predicted.tcl` for the schematic check. The budget gives both the drawn block's and the schematic's frequencies.

### Fixed capacitance and its bound

For every band the budget gives X, the tank's capacitance less the varactor pair at the edge's tuning end, at the corner where the edge has the least margin, against the bound that the pair leaves there. For band 4 it also gives the bound of the plan's table (*DECOR architecture*, section Budget after the tank cells) for the design's own L, its pair ratio r at tt and the slowest and fastest corners' shares of tt's Cmax and Cmin, all at each band's amplitude.

X at most = C(f4,high) (1 - g) - k_fast Cmin, with Cmin = (C(f1,low) (1 + g) - C(f1,high) (1 - g)) / (r k_slow - k_fast)

With the table's own 4.07 nH, r 2.5, 2 % and the finger's 0.824 and 1.095 it gives 0.450 pF, the table's figure, and test `table-bound` of `tests/size_vco.test` holds it.

## What it found for lo4band

These figures come from `make sizes`, which ran `bin/decor size vco -plan plans/lo4band.tcl -parasitics plans/lo4band_parasitics.tcl -out build/lo4band -pending signoff/pending`, and its `build/lo4band/budget.md`. No design tried places every band edge at every corner.

| part | size |
|---|---|
| spiral | 3 turns, 300 um outer, 20 um wide, 2 um space, met4 strapped, 3.625 nH, 125.1 fF across the tank |
| core | NMOS 28 x 5 um, PMOS 28 x 5 um, mirror at L 0.5 um over 4 x 20 um, tail of 104 x 20 um with steps of 8, 16 and 24 fingers on t1, t2 and t3 |
| varactor pair | 9 x 19 fingers of 4.86 um per side, coupled by 4 MIMs of 29.34 um (15 times the finger's Cmin), gate resistor of 4 units of 33.91 um |
| branch t1 | MIM of 15.38 um (483.2 fF) per side, 8 x 5 um switch |
| branch t2 | MIM of 22.32 um (1011.1 fF) per side, 24 x 5 um switch |
| branch t3 | MIM of 25.65 um (1332.8 fF) per side, 24 x 5 um switch |
| bias | vbias 1.0 V from 4 over 5 units of res_xhigh_po, about 100 kohm to each switch node and about 1 Mohm to each varactor gate |

| row | limit | worst | where | state |
|---|---|---|---|---|
| b1_low_edge | at most 1585 MHz | 1646.2 MHz | ss_cold | fails by 61.2 MHz |
| b1_high_edge | at least 1715 MHz | 1655.3 MHz | ff_cold | fails |
| b2_low_edge | at most 1865 MHz | 1891.7 MHz | ss_cold | fails |
| b2_high_edge | at least 1995 MHz | 1925.5 MHz | ff_cold | fails |
| b3_low_edge | at most 2085 MHz | 2165.5 MHz | ss_cold | fails |
| b3_high_edge | at least 2215 MHz | 2227.2 MHz | ff_hot | holds by the solve, fails at ff_cold on the extracted cells |
| b4_low_edge | at most 2385 MHz | 2347.5 MHz | ss_cold | holds |
| b4_high_edge | at least 2515 MHz | 2427.9 MHz | ff_hot | fails by 87.1 MHz |
| swing | at least 0.8 V | 0.881 V | ff_hot, band 1, vtune_lo | holds |
| loop_gain | at least 2.5 | 2.858 | ss_hot, band 1, vtune_lo | holds |
| off switch nodes | 0 V to 1.95 V | 0.347 V and 1.653 V | ss_cold, band 4, vtune_hi | holds |
| core_current | at most 4 mA | 3.815 mA | ff_hot | holds |
| headroom | at least 0 mV | 3 mV | ss_cold | holds |
| area | at most 160000 um2 | 143460 um2 | estimate | holds |

The binding row is b3_low_edge at ss_cold, at -3.9 %. The edge rows stand open in `signoff/pending`, so the command writes its outputs and reports them as unmet. The swing row, open before, now holds with 10 % of margin, because the amplitude loop gives the swing that the schematic shows instead of 4/pi x I x Rp.

### Amplitude and tail per band

| band | tail fingers | core current at tt (mA) | swing at tt, vtune_lo / vtune_hi (V) | least swing (V) | least loop gain |
|---|---|---|---|---|---|
| 1 | 152 | 3.699 | 1.168 / 1.234 | 0.881 at ff_hot, vtune_lo | 2.86 |
| 2 | 128 | 3.145 | 1.157 / 1.243 | 0.888 at ff_hot, vtune_lo | 3.08 |
| 3 | 112 | 2.773 | 1.153 / 1.270 | 0.895 at ff_hot, vtune_lo | 3.25 |
| 4 | 104 | 2.584 | 1.166 / 1.313 | 0.912 at ff_hot, vtune_lo | 3.42 |

The core current includes the 100 uA reference. Every band runs near the same swing, about 0.58 V a side at tt. On one tail for all bands, band 4 would swing more and carry more of the core's large-signal capacitance (lever study below).

### Band 4's top

At tt and vtune_hi band 4 holds 1133.5 fF across the tank: 513.2 fF of core at its amplitude with 68.3 fF of fitted wiring, 125.1 fF of spiral, 20 fF of other tank wiring, 323.4 fF of varactor pair, 131.8 fF of off branches with the bank's tank bars, and 20 fF of load. Its fixed capacitance X is largest at ss_hot, 858.2 fF, of which 555.7 fF is core. At ff_hot, where band 4's upper edge binds, X is 815.5 fF against the 736.4 fF that the pair leaves, a margin of -79.2 fF, and the edge reaches 2427.9 MHz against at least 2515 MHz. Band 1's lower edge at ss_cold needs X of at least 2311.0 fF and has 2103.9 fF, a margin of -207.2 fF, and reaches 1646.2 MHz against at most 1585 MHz.

The core's capacitance at the amplitude is larger than its small-signal figure at these swings (about 0.34 pF at 0.2 V a side and 0.50 pF at 0.8 V at tt on the whole tail), and the fitted core wiring is 68 fF where the plan assumed 40 fF. Both moved the upper edges down from the quasi-static solve's figures, and the fitted table is the reason the solve now prefers a smaller spiral, 3.625 nH in place of 4.056 nH.

### Levers

`make levers` runs `study/levers/levers.tcl`, which sizes the plan as `make sizes` does and then tries each lever of the architecture's table (Budget after the tank cells) in the large-signal solve, starting each from the sized design. It took about 20 minutes, most of it in the describing-function tables of the coupling and NMOS variants. The margins are band 4's upper edge over ff_cold and ff_hot, and band 1's lower edge over ss_cold and ss_hot, positive when the edge holds.

| lever | what was tried | b4 top at ff (MHz) | b1 bottom at ss (MHz) | gain at b4 top (MHz) | gain at b1 bottom (MHz) |
|---|---|---|---|---|---|
| none | the solve as `make sizes` runs it | -87.1 | -61.2 | | |
| guard g | 1 % in place of 2 % | -75.9 | -52.3 | +11.3 | +9.0 |
| guard g | 3 % in place of 2 % | -98.3 | -70.3 | -11.1 | -9.1 |
| tail steps | every band on the whole tail, against the steps | -91.2 | -64.6 | -4.1 | -3.4 |
| coupling ratio | 12 times Cmin | -87.2 | -61.1 | -0.0 | +0.1 |
| coupling ratio | 22 times Cmin | -88.2 | -61.6 | -1.0 | -0.4 |
| coupling ratio | 27 times Cmin | -88.4 | -62.6 | -1.2 | -1.4 |
| tracking gate bias | the gate bias moved at each corner by the kit's C-V shift (+111 mV at ss, -111 mV at ff) | -73.4 | -55.4 | +13.7 | +5.8 |
| L | held at 4 nH or more, 4.056 nH | -91.1 | -66.2 | -4.0 | -4.9 |
| L | held at 3.4 nH or less, 3.197 nH | -71.1 | -76.2 | +16.0 | -15.0 |
| NMOS pair segments | band 4 on 24 of 28 fingers a device | -85.9 | -60.5 | +1.2 | +0.7 |
| NMOS pair segments | band 4 on 20 of 28 fingers a device | -85.2 | -59.6 | +1.9 | +1.7 |

The block takes the levers that the solve finds and that help without a new risk. The tail steps buy 4.1 MHz and 3.4 MHz and are drawn in the core. The coupling of 15 times Cmin and the 3.625 nH spiral are the solve's own choices, and the study shows that neither direction from them helps both edges. The guard stays at 2 %, because the architecture lowers it only on the measured error of the calibrated solve against the extracted block and the Monte Carlo spread, and the osc bench that measures them does not run yet. The tracking gate bias is worth 13.7 MHz and 5.8 MHz, but no replica is drawn in this change. The kit's cap_var_lvt carries no DC current, so a replica of the varactor itself must sense capacitance with a clocked or oscillating loop, and a DC replica built on another device's threshold tracks the varactor only as far as the kit's corners move the two together, which no run has shown. The lever stays open. The NMOS pair segments are worth under 2 MHz, less than the solve's own error against the schematic, and their switches' degeneration in bands 1 to 3 is not in that figure, so they are not drawn.

Each lever was tried alone, and no run has tried them at once. Even if every gain in the table added up, they would recover about 30 MHz at band 4's top and 20 MHz at band 1's bottom, against misses of 87 MHz and 61 MHz. The edge rows therefore stay open with the figures above. The architecture's next lever is a process trim of the bank, a further bit that a band calibration would set, which is to be reviewed against the specification before anything is built.

### Band edges at the MIM corners

At cap low and cap high, which gate nothing, band 1's lower edge reaches 1702.9 MHz and its upper edge 1600.3 MHz, about 115 MHz past each limit, and band 4's upper edge 2422.7 MHz. `build/lo4band/budget.md` holds every table for all bands and corners.

### Where the earlier solve stood

The quasi-static solve, with the plan's 40 fF of core wiring and the hand-fitted off-branch figures, reported b1_low_edge at 1628.8 MHz and b4_high_edge at 2450.8 MHz, and a swing of 0.789 V. Its schematic check ran up to 3.3 % below its frequencies and up to 25 % above its swings. The large-signal solve puts the edges further out, and the schematic check agrees with it within 2 % and 10 % (below), so the earlier figures were optimistic by about the error that the check now removes.

## The schematic check

`make size-check` runs `tclsh benches/size_check.tcl -misses tests/known_misses.txt`. It netlists the DECOR-written lo4band with the spiral's ladder and simulates it at the eight points of the typical corner, tt at 27 C, and then at each binding point that `predicted.tcl` names, at that point's own corner. A point passes when its frequency lies within 2 % of the solve's prediction and its swing, the differential peak, within 10 % of the solve's. The check fails on any point outside either limit unless `tests/known_misses.txt` lists it, and it names every listed point that now passes so that you can drop its line. Give `-out DIR` to write somewhere other than `build/size_check`, and `-only b1_lo,ss_cold_b1_lo` to run some points alone.

| point | corner | tuning and load |
|---|---|---|
| b1_lo, b2_lo, b3_lo, b4_lo | tt at 27 C | vtune_lo, no load |
| b1_hi, b2_hi, b3_hi, b4_hi | tt at 27 C | vtune_hi, 40 fF on each output |
| CORNER_bN_END, such as ss_cold_b1_lo | the entry's corner of the locked limits, at 1.8 V | as for its end |

### The predictions it reads

`decor size vco` writes `predicted.tcl` as `set` lines, and the check reads them as lists without evaluating them.

| key | value |
|---|---|
| corner | tt, the corner of the eight points |
| vtune_lo, vtune_hi, load | the tuning ends in V and the load on each output in F |
| predicted | {band code f_lo f_hi} for each band, in Hz |
| swing | {band code swing_lo swing_hi}, the differential peak in V |
| capacitance | {band code c_lo c_hi}, the differential tank capacitance in F, with the load at vtune_hi |
| binding | {corner band code end frequency swing capacitance} for each binding point, in Hz, V and F |

The binding points are where the band edges bind, the lower edge with the least margin at ss_cold and the upper edge with the least at ff_hot. Each runs on its corner's process section of the kit, taken through DECOR's section lines, at its corner's temperature. The check fails with one line when a key is missing, a band is given twice or not at all, a code is not its band's, or a value is not a plain positive number. A swing above twice the supply or a capacitance above 100 pF fails as well, since it is in the wrong unit, and so does a binding entry at the typical corner or at a corner that the locked limits do not name.

A file without the binding key fails, since every solve writes it.

### How a point is run

Every run uses one ngspice thread in its own folder, at a fixed 2 ps step, with at most two runs at once. A 5 ps step would move the frequency by about 7 MHz. Each point takes three runs, and more only when a node behind the tank's MIMs misses its limit. Run lengths are counts of predicted periods, so a point that runs 10 % slow still holds the periods that its measurement needs.

| run | what it does | what it gives |
|---|---|---|
| op | the operating point, and again with vtune 10 mV higher | every node voltage and inductor current, and each varactor's capacitance |
| probe | a transient of 4.5 predicted periods from the start below | the mean of each varactor gate, switch node and bias, and of the mirror gate ibias, over the last 3 periods |
| measure | a transient of 14 predicted periods, with each of those nodes started the other way by its probe offset | frequency, swing and Idd over the last 3 periods, and the checks below |
| rerun1, rerun2 | the measured run again with its own offsets also taken off, while a gate or switch node misses its limit | the same |

Each transient starts with `uic` at a rising zero crossing of v(outp) - v(outn). Every node starts at its operating point, with outp and outn at their mean. Every inductor of the spiral's ladder carries the peak current of the predicted swing at the predicted frequency, I = V / (2 pi f L), flowing from outn to outp. The check reads the ladder file that the netlist includes and follows its series path from one port to the other, and it fails if the path branches, since every inductor must then carry the same current. L is the inductance of that path with every coupling counted. An inductor that points back along the path takes the current, and its couplings, with the opposite sign. The ladder's inner nodes start at the operating point, and the drop across its resistances forms in the first picoseconds.

Every node that sits behind a MIM on the tank starts at its own bias. In lo4band these are the two varactor gates, biased from vbias through about 1 Mohm, and the six switch nodes, biased from their branch's driver. The check finds each as the far end of a cap_mim_m3_1 whose other end is outp or outn, and takes its bias from the end of its chain of resistors. Their time constants run from tens of nanoseconds to microseconds, so each node keeps over any run the charge that the start gives it. With the operating point's charge, the swing leaves the gates 8 mV to 105 mV below their bias and the switch nodes up to 96 mV below theirs (What it found for lo4band, below). The measured run therefore starts each node that much the other way. The MIM's inner nodes move with it, and each varactor on a moved gate gains the charge that its capacitance from the op run gives for the move.

Two details of the start matter if you change the check. ngspice models the kit varactor's charge as the current of an inductor inside the instance. That inductor starts at the operating point's charge, or the first step would move the varactor's whole charge onto its gate. And `.ic` cannot name BSIM4's body nodes, whose names hold #, so the check leaves them out and each device starts them from its terminals. A log that warns of an initial condition on a node that does not exist fails the run.

The mirror gate ibias settles through its diode in several nanoseconds after the oscillation steps the tail's current. The measured run starts it moved by its probe offset from its operating point, the other way.

A measured run passes when every varactor gate's mean over the measured periods lies less than 20 mV from its bias's and every switch node's less than 50 mV. While a node misses, the check repeats the run, at most twice, and then fails. The run must also have settled, with its swing moved less than 1 % and its frequency less than 0.1 % between the measured periods and the three before. A run that fails either check fails the whole check, whether or not the point is listed.

### What it found for lo4band

These figures come from `make size-check` on the sizes of the large-signal solve (`make sizes` with the parasitic table), run in the work tree and again in the two latest clean-clone CI runs of the guide *CI time budget*, which gave the same figures. The measured run's lead was raised from 5 to 8 periods, because ss_cold's point drifted 0.136 % in frequency over the 3 periods before the measured ones with 5. The check took 71 s and 81.5 s on 2 cores in those CI runs, against 79 s for the eight points of the earlier check.

| point | predicted (MHz) | simulated (MHz) | difference | predicted swing (V) | swing (V) | swing difference | Idd (mA) | gate mean (mV) | switch-node mean (mV) |
|---|---|---|---|---|---|---|---|---|---|
| b1_lo | 1670.5 | 1647.9 | -1.35 % | 1.192 | 1.174 | -1.5 % | 3.737 | -5.0 | -11.8 |
| b1_hi | 1770.9 | 1749.2 | -1.22 % | 1.264 | 1.255 | -0.7 % | 3.717 | -6.5 | -8.4 |
| b2_lo | 1933.3 | 1908.5 | -1.28 % | 1.177 | 1.153 | -2.1 % | 3.173 | -6.8 | -21.9 |
| b2_hi | 2091.6 | 2063.8 | -1.33 % | 1.274 | 1.253 | -1.7 % | 3.151 | -7.3 | -15.8 |
| b3_lo | 2238.3 | 2212.2 | -1.17 % | 1.171 | 1.137 | -2.9 % | 2.795 | -8.6 | -23.5 |
| b3_hi | 2487.8 | 2450.4 | -1.50 % | 1.305 | 1.268 | -2.8 % | 2.768 | -7.4 | -14.9 |
| b4_lo | 2448.1 | 2418.6 | -1.20 % | 1.183 | 1.142 | -3.5 % | 2.604 | -9.4 | -23.8 |
| b4_hi | 2757.8 | 2715.1 | -1.55 % | 1.379 | 1.309 | -5.0 % | 2.571 | -7.0 | -13.2 |
| ss_cold_b3_lo | 2318.8 | 2290.0 | -1.24 % | 1.331 | 1.264 | -5.0 % | 2.744 | -14.5 | -39.9 |
| ff_hot_b4_hi | 2716.9 | 2687.6 | -1.08 % | 1.174 | 1.137 | -3.2 % | 2.646 | -0.3 | -3.8 |

Every point lies inside 2 % in frequency and 10 % in swing, so no point is listed as a miss. The six misses of the quasi-static solve (the swings of bands 1 and 2, up to 25 % above it, and the upper edges of bands 3 and 4, up to 3.3 % below it) are gone. Each mean is the largest offset of its kind from the node's bias, and no point needed a rerun. The probe, started with the operating point's charge, left the gates between 50.3 mV and 124.1 mV below their bias and the switch nodes between 46.7 mV and 110.4 mV below theirs.

The schematic runs 1.1 % to 1.6 % below the solve at every point, with the swing 0.7 % to 5 % below. That is about 2 % to 3 % of tank capacitance that the solve does not carry. The core's table takes its common mode on 0.5 pF and its copies one at a time, where the block's common mode sees the whole tank, and that is the first place to look. The Idd column is the block's supply current with its tail step, and it follows the solve's tails.

The schematic's frequencies are those of a block without wiring, so they lie well above the drawn block's (the budget's table of predicted frequencies gives both). The band-edge rows stand open in `signoff/pending` until the osc bench measures them on the extracted block.

### Against the impulse start

The check used to start each point from its operating point with a 20 ps differential current impulse whose charge was the predicted capacitance times the predicted swing, after a 4 ns probe, and measured 5 periods after a 10 ns run. The table compares that bench, as committed at 93ebfdd and run the same way on the same sizes, with the present one.

| point | impulse start (MHz) | zero-crossing start (MHz) | difference | swing, impulse (V) | swing, zero crossing (V) |
|---|---|---|---|---|---|
| b1_lo | 1587.0 | 1586.9 | -0.01 % | 1.215 | 1.214 |
| b1_hi | 1689.9 | 1690.0 | +0.01 % | 1.315 | 1.312 |
| b2_lo | 1805.5 | 1805.2 | -0.02 % | 1.307 | 1.306 |
| b2_hi | 1949.1 | 1949.2 | +0.01 % | 1.434 | 1.431 |
| b3_lo | 2050.7 | 2050.1 | -0.03 % | 1.375 | 1.374 |
| b3_hi | 2247.3 | 2247.3 | 0.00 % | 1.534 | 1.531 |
| b4_lo | 2188.7 | 2188.0 | -0.03 % | 1.411 | 1.410 |
| b4_hi | 2413.7 | 2414.0 | +0.01 % | 1.596 | 1.593 |

The two starts agree within 0.03 % in frequency and 0.3 % in swing, so each is a second method for the other. The impulse bench took 72.2 s on 2 cores for the eight points and the present one 51.9 s, measured one after the other. The zero-crossing start holds the amplitude from the first period, so every point settled within 2.3 ns and the runs can be shorter. The time that this saves pays for the binding points and for the op run that the start needs.

### The core's and block's admittance under drive

`make study` runs `study/size_vco/run.sh`, which drives the sized core on every tail step, and then the sized block without its spiral in band 4 at vtune_hi, with a 2.5 GHz sine across outp and outn at tt, and reads the fundamental's conductance and capacitance. Its source sets only the differential voltage, so the common mode is the core's own. These figures come from that script on the present sizes.

| differential peak (V) | core -G (mS) | core C (pF) | block without spiral -G (mS) | block without spiral C (pF) |
|---|---|---|---|---|
| 0.05 (0.02 for the block) | 15.89 | 0.380 | 12.47 | 0.671 |
| 0.4 | 9.69 | 0.326 | | |
| 0.8 | 6.24 | 0.311 | 4.47 | 0.619 |
| 1.2 | 3.65 | 0.379 | 2.22 | 0.704 |
| 1.5 | 2.22 | 0.440 | 0.89 | 0.801 |

This is a second method for the core's describing-function table, whose amplitude is half the differential peak. At 0.2 V a side the table gives -9.95 mS and 0.338 pF at 2.45 GHz, 2.7 % and 3.7 % above the drive, and at 0.4 V a side -6.35 mS and 0.334 pF, 1.7 % and 7.5 % above it. The conductances agree. The capacitances differ by more, which the frequency and the table's 0.5 pF on the common mode account for in part. No run has split the two.

## Second methods

| figure | second method | agreement | test |
|---|---|---|---|
| describing-function code | a linear 100 fF capacitor and a linear 1 kohm resistor put through the same deck, run and fundamental | within 0.01 % at 1.65 GHz and 2.45 GHz | `describing-linear` in `tests/describing.test` |
| varactor table | the same finger's .ac capacitance in series with its coupling, at 5 mV and at 0.1 V a side | within 0.1 % at 5 mV and 3 % at 0.1 V | `tests/describing.test` |
| core table | -(gm - gds) / 2 of the pairs at the .op, at 5 mV a side, and a 30 ns transient's Fourier analysis at 0.1 V a side | -16.11 mS against -16.12 mS at 5 mV; the same -13.36 mS at 0.1 V. At 0.1 V the table lies 17 % from the .op's figure, a listed miss, because the core has compressed there | `tests/describing.test`, `describing-core-op` listed |
| core table at amplitude | `study/size_vco/run.sh`, the sized core under a differential sine (section above) | -G within 2.7 %, C within 7.5 % at 0.2 V and 0.4 V a side | `make study` |
| amplitude fixed point | made-up tables with a known crossing, given in both orders of amplitude | exact | `fixed-point-*` in `tests/amplitude.test` |
| parasitic table | hand sums of small written netlists, and an ngspice .ac of the extracted core's wiring capacitors alone | exact, and within 0.1 % of the core's node wiring | `tests/calibrate.test` |
| core tail current, capacitance and -Re(Y) | `benches/core_op.tcl` on the sized core at the seven corners, band 1 | tail within 1.2 %, -Re(Y) within 4.7 %, small-signal capacitance from +4.3 % (ss_hot) to -7.6 % (ff_cold), inside the test's 3 %, 10 % and 8 % | `second-core-bench` in `tests/size_vco.test` |
| spiral capacitance across the tank | resonance of its 32-section ladder with 1.1 pF | 125.1 fF against 125.8 fF | `second-spiral-ladder` in `tests/size_vco.test` |
| least-cost solve | a two-unknown case with a known optimum, an infeasible case and a just-feasible case | exact | `solve-*` in `tests/size_vco.test` |
| band 4's bound on X | the plan's table at 4.07 nH, r 2.5 and 2 % | 0.450 pF both ways | `table-bound` in `tests/size_vco.test` |
| off bank across the tank | `make bank-off` on the extracted bank at ff_hot | 130.33 fF extracted against 127.37 fF, +2.3 %, inside the bench's 5 % | `make bank-off` |
| frequencies and swing | the schematic check above, at the eight points at tt and the two binding points | every frequency within 1.6 % and every swing within 5 % | `make size-check` |

## Limits

- The core's tables take the common mode on 0.5 pF and one core copy at a time, and the schematic runs 1.1 % to 1.6 % below the solve at every point.
- The parasitic table holds per-node figures fitted to the present cells. A coefficient such as the bottom plate's share lumps the gate node's spine and stubs with the plate, so a design whose MIMs change size needs a refit, which `make calibrate-check` asks for.
- The tank wiring outside the cells is the plan's 20 fF until the whole block is extracted.
- The second stage ranks spirals again but keeps the first stage's core and coupling, since each core needs its own tables.
- The area is an estimate from device areas. The layout measures it.
- The bias divider draws about 5 uA, taken from typical res_xhigh_po. Its spread over the corners is not in the core-current row yet.
