# lo4band bank cell

`lo4band_bank` holds the two switched capacitor branches of the lo4band tank. The band-select inputs b0 and b1 switch each branch onto the tank or leave it floating, and the code (b1, b0) picks the band. Code 11 selects band 1, 10 band 2, 01 band 3 and 00 band 4, where both branches are off. `decor size vco` sizes the bank and writes its schematic, `xschem/lo4band_bank.sch`. This guide describes what the cell holds, its ports, how an off branch is biased, and how you run the off-state bench that checks it.

## What the cell holds

Each branch is built the same way on both sides of the tank. On the outp side of branch 0, a MIM couples outp straight to the switch node a0p. A second path runs from outp through the gate-coupling MIMs to the gate node g0p, through the branch varactors to the well node w0p, and through the well-coupling MIMs back to a0p. The outn side mirrors it onto a0n. The switch joins a0p and a0n, so it carries the differential current and sees half of each side's swing. Branch 1 is the same with the digit 1 in every name.

| part | branch 0 (b0), per side | branch 1 (b1), per side |
|---|---|---|
| MIM from the tank to the switch node | 1 cap_mim_m3_1 of 2 um by 2 um (the solve needs none, so this is the smallest unit) | 1 cap_mim_m3_1 of 11.82 um by 11.82 um |
| gate-coupling MIMs, tank to gate node | 4 of 29.63 um by 29.63 um | 6 of 28.41 um by 28.41 um |
| varactors, gate node to well node | 14 cap_var_lvt of 20 fingers of 4.77 um at L 0.18 um | 19 cap_var_lvt of 20 fingers of 4.85 um at L 0.18 um |
| well-coupling MIMs, well node to switch node | 4 of 29.63 um by 29.63 um | 6 of 28.41 um by 28.41 um |
| bias resistors | RG0P from g0p to vbias and RW0P from w0p to vtune | RG1P and RW1P in the same places |

Each branch also holds parts that serve both sides.

| part | device | connection |
|---|---|---|
| switch MS0, MS1 | nfet_01v8, 32 fingers of 5 um at L 0.15 um | between a0p and a0n (a1p and a1n), gate on b0 (b1), body on vss |
| switch resistors RS0P, RS0N (RS1P, RS1N) | res_xhigh_po | from each switch node to the driver output nb0 (nb1) |
| driver MDP0, MDN0 (MDP1, MDN1) | pfet_01v8 of 2 um and nfet_01v8 of 1 um at L 0.15 um | an inverter on b0 (b1) whose PMOS source is vbias, so nb0 is vbias while b0 is low and vss while b0 is high |

Every resistor is res_xhigh_po of 0.35 um by 13.58 um, about 100 kohm at tt. The varactor gate sits at vbias and its well at vtune, so its gate-to-well voltage is vbias minus vtune and the band's frequency rises with vtune. The guide *decor size vco*, section The circuit, gives the reason for this connection.

The layout puts one dummy MIM unit at each end of every row of a branch, with its plates tied together so that LVS drops it (section Layout). The schematic does not carry the dummies.

## Ports

| port | direction | function |
|---|---|---|
| outp, outn | inout | tank nodes |
| vtune | input | 0.4 V to 1.4 V, biases the well node of every branch varactor |
| vbias | input | 1.0 V from the block's divider, biases every gate node and the switch nodes of an off branch |
| b0, b1 | input | 0 V leaves the branch off, 1.8 V switches it on |
| vdd | supply | 1.8 V, the n-well of each driver PMOS |
| vss | ground | bodies of the switches, source and body of each driver NMOS, substrate of the varactors and resistors |

The `.subckt` line lists the ports in the order outp outn vtune vbias b0 b1 vdd vss.

## The off state

When b0 is low, MS0 is off and the driver holds nb0 at vbias, so RS0P and RS0N hold a0p and a0n at 1.0 V. The tank's swing couples onto each switch node almost whole through the branch capacitors, and the node moves about its bias. When b0 is high, MS0 joins the two halves, and the driver pulls nb0 and both switch nodes to vss.

A failure on each side bounds the bias.

| bias of the switch nodes | node range at 0.6 V a side | what goes wrong |
|---|---|---|
| none | down to about -0.57 V | the off switch conducts at the troughs, adds about 21 fF across the tank and about 65 % more tank loss |
| vdd, 1.8 V | 1.28 V to 2.32 V | drain-to-gate and drain-to-body reach 2.32 V, 0.37 V past the 1.95 V that nfet_01v8 allows |
| 1.0 V | 0.49 V to 1.52 V | nothing, since the switch's gate-to-source voltage stays at -0.49 V or below |

The first row is finding 4 and the second is finding 14 of the *Design review of the lo4band plan*, both at ff and 125 C. The figures of the second and third rows come from the one-branch deck of case 5 in *Second review of the lo4band plan: five cases*. A bias of 1.0 V keeps the node inside 0 V to 1.95 V with margin on both sides. `decor size vco` checks the same window at every corner with each band's largest swing. Its worst case is 0.130 V and 1.870 V at ss_cold in band 4 at vtune_hi, and a bias of 1.1 V would leave only 9 mV below 1.95 V (guide *decor size vco*, section What it found for lo4band).

A switch node reaches its bias through about 100 kohm, with a time constant of tens of nanoseconds. A transient that starts with the tank at a peak leaves each node off its mean for the whole run, so the off-state bench starts every node at its own bias (*Design review of the lo4band plan*, finding 18).

## The off-state bench

`benches/bank_off.tcl` drives the bank with both branches off and reports what the off branches do at band 4's top. It runs at ff_hot (the kit's ff section at 125 C), with vdd at 1.8 V, vbias at 1.0 V and b0 and b1 at 0 V. Two sine sources of 2.5 GHz drive outp and outn in antiphase about the tank's common mode, at vtune 0.4 V and 1.4 V.

The common mode is 0.613 V, the core's operating point at ff_hot that `tclsh benches/core_op.tcl -out build/bank_off/core_op` measures on the sized core. The first-cut core sat at 0.604 V (guide *lo4band core sizing*, section Operating point at the seven corners). The bank meets the tank through MIMs only, so the common mode sets nothing but their DC, and a run at 0.604 V gives the same figures to the digits printed below.

### Running it

Run the bench on the schematic's simulation netlist while you work on the bank. Run `make sizes` first if `build/lo4band` is missing.

```
sh xschem/netlist.sh lo4band_bank build/scratch_bank sim
tclsh benches/bank_off.tcl -netlist build/scratch_bank/sim/lo4band_bank.spice
```

The recorded run is on the extracted bank.

```
signoff extract signoff/lo4band.toml lo4band_bank
tclsh benches/bank_off.tcl -netlist build/extracted/lo4band_bank.spice
```

The bench takes either netlist. It finds the switch nodes a0p, a0n, a1p and a1n by name, so the layout must label them, and it fails naming any node that the netlist lacks. It also fails when the `.subckt lo4band_bank` line has other ports or another order, when the bank is defined twice, or when the netlist loads models with a `.lib` line.

| option | meaning |
|---|---|
| `-netlist FILE` | the bank's netlist, schematic or extracted (required) |
| `-vcm VOLTS` | the tank's common mode, 0.613 V unless given |
| `-out DIR` | the run folder, `build/bank_off` unless given |
| `-jobs N` | ngspice runs at once, 1 or 2, 2 unless given |
| `-figures FILE` | judge a figures file that an earlier run wrote, without ngspice |

### What it runs

The bench writes four decks, one for each vtune with 0.6 V a side and with 10 mV a side, and runs them two at once with one thread each. Each deck includes the kit's ff section line by line and the netlist under test. It runs an `.op`, an `.ac` at 2.5 GHz and then an 8 ns transient at a fixed 5 ps step, with the KLU solver. The drive sets the frequency here, so the 2 ps step that the osc bench needs for its frequency is not needed, and 80 points a period keep the 10 mV transient within the 2 % check against `.ac`. Both sines start at their zero crossing, so the transient starts from the operating point with every switch, gate and well node at its own bias. The bench measures over the last ten periods, from 4 ns to 8 ns.

| figure | how it is measured |
|---|---|
| start of each switch node | its voltage at the operating point |
| least, mean and peak of each switch node | min, avg and max of the node over the measured periods at 0.6 V a side |
| differential capacitance | the fundamentals of I = (i(outp) - i(outn)) / 2 and V = v(outp) - v(outn) over the measured periods, C = Im(I / V) / omega |
| added capacitance | the capacitance at 0.6 V a side less that at 10 mV a side |
| capacitance by .ac | Im(I / V) / omega of the same deck's `.ac`, the second method |

| check | limit |
|---|---|
| every switch node's least voltage | above -0.1 V |
| capacitance that the off bank adds at 0.6 V a side | below 2 fF |
| 10 mV transient against `.ac` | within 2 % |
| each switch node's start | within 10 mV of vbias, or its bias path is broken |

The bench prints PASS or FAIL for every check at both vtune values, then the least switch node and an overall PASS or FAIL. It exits with 1 on a failed check, an ngspice error, a failed measure, a missing or garbled figure, a transient that ends early or a drive that is not the one asked for.

| output under `build/bank_off` | contents |
|---|---|
| `lo_600mv/`, `lo_10mv/`, `hi_600mv/`, `hi_10mv/` | each run's `deck.spice`, `.spiceinit` and `ngspice.log` |
| `lo4band_bank.spice` | the netlist as the decks include it |
| `figures.txt` | every figure, one per line, for `-figures` |
| `table.md` | the tables below |

## Results

The recorded run is on the extracted bank.

```
make bank-off
```

It runs `signoff extract signoff/lo4band.toml lo4band_bank` and then `tclsh benches/bank_off.tcl -netlist build/extracted/lo4band_bank.spice`. The four runs took 120 s to 141 s each and the bench 264 s in all, two runs at a time. Every check passes.

| vtune (V) | node | start (V) | least (V) | mean (V) | peak (V) |
|---|---|---|---|---|---|
| 0.4 | a0p | 1.000 | 0.550 | 1.000 | 1.451 |
| 0.4 | a0n | 1.000 | 0.550 | 1.001 | 1.452 |
| 0.4 | a1p | 1.000 | 0.518 | 1.000 | 1.483 |
| 0.4 | a1n | 1.000 | 0.519 | 1.001 | 1.483 |
| 1.4 | a0p | 1.000 | 0.638 | 1.000 | 1.363 |
| 1.4 | a0n | 1.000 | 0.638 | 1.001 | 1.365 |
| 1.4 | a1p | 1.000 | 0.582 | 1.000 | 1.418 |
| 1.4 | a1n | 1.000 | 0.584 | 1.001 | 1.419 |

| vtune (V) | C at 10 mV (fF) | C at 0.6 V (fF) | added (fF) | C by .ac (fF) | G at 10 mV (uS) | G at 0.6 V (uS) | G by .ac (uS) |
|---|---|---|---|---|---|---|---|
| 0.4 | 668.90 | 669.04 | +0.14 | 668.57 | 127.7 | 128.1 | 127.6 |
| 1.4 | 589.34 | 589.55 | +0.21 | 589.05 | 52.4 | 52.4 | 52.3 |

The least switch node is a1p at 0.518 V with vtune at 0.4 V, 0.62 V above the limit. The off bank adds 0.21 fF at most at 0.6 V a side, so the off switches do not conduct at the troughs, and the 10 mV transient agrees with `.ac` within 0.05 %.

The same bench on the schematic, `tclsh benches/bank_off.tcl -netlist build/scratch_bank/sim/lo4band_bank.spice -out build/bank_off_schematic` after `sh xschem/netlist.sh lo4band_bank build/scratch_bank sim`, also passes.

| vtune (V) | least switch node (V) | C at 10 mV (fF) | added (fF) | C by .ac (fF) |
|---|---|---|---|---|
| 0.4 | 0.421 (a1p) | 82.20 | +0.45 | 82.16 |
| 1.4 | 0.438 (a1p) | 78.84 | +0.37 | 78.80 |

### The off bank's capacitance

The extracted bank in the off state puts 669 fF across the tank at vtune 0.4 V, eight times the schematic's 82 fF. The extra 587 fF lies on band 4's window, where both branches are off. It is more than half of the 0.985 pF that the whole tank may hold for band 4's top edge of 2515 MHz on the 4.067 nH spiral, 1 / (omega^2 L). `decor size vco` takes the off branch as its chain in series with the switch node's device capacitance, so it does not see it.

`tclsh study/bank_off/breakdown.tcl` removes one group of extracted capacitors at a time from the same netlist and runs the `.ac` of the bench at vtune 0.4 V.

| netlist | C (fF) | change (fF) |
|---|---|---|
| as extracted | 668.6 | |
| without the well nodes' capacitance to vss | 429.8 | -238.8 |
| and without the gate nodes' | 337.3 | -92.5 |
| and without the switch nodes' | 271.5 | -65.8 |
| and without any extracted capacitor | 170.9 | -100.6 |

The largest part is the n-well of the branch varactors. Each well node sits between the varactor and its well-coupling MIM, floats in the off state, and carries the well's junction to the substrate, about 366 fF on each node of branch 1 and 308 fF on each node of branch 0 in the extraction. The gate and switch nodes add their plates' and wiring's capacitance to the substrate. With every extracted capacitor removed, 170.9 fF remains against 82.2 fF in the schematic. The extracted netlist holds one varactor per finger, 1,320 of them, where the schematic holds 132 units of 20 or fewer fingers each, and the kit's varactor model puts 0.15 fF from each terminal to the substrate once per instance. That split was not run.

None of this is a fault of the drawing that a tighter layout removes. The well's junction is area, and the varactors need their area. It is finding 21 of the *Design review of the lo4band plan* on the bank's internal nodes. The sizing has to carry each floating node's capacitance to the substrate, or the branch must keep its varactor wells on a node that is quiet in the off state. Until then the band-4 rows stay open in `signoff/pending`, and the osc bench on the extracted block decides them.

### What the bench leaves out

The bench drives the bank from ideal sources at one corner and one amplitude. The schematic check at tt measures band 4 at vtune_hi with 1.567 V of differential swing, about 0.78 V a side, more than the 0.6 V here (guide *decor size vco*, section The schematic check). The plan gives that check to the osc bench, which reports the largest voltage on the switches at the block's own swing at every corner (DECOR architecture, section Benches). This bench does not replace it.

### Tests

`tclsh tests/all.tcl bank_off.test` checks the parsing and judging on written cases. They hold a node at -0.099 V and -0.101 V, a bank that adds 1.99 fF and 2.01 fF, the `.ac` agreement just inside and outside 2 % from above and below, the least node and the farthest start in both orders, and missing and garbled logs, figures and netlists. One case runs the bench on the schematic netlist and checks that it passes and that both `.ac` comparisons hold. The bench part of that case took 12.9 s in the last run of the file.

## Layout

`layout/bank.tcl` draws the bank in Magic from the sizes that `decor size vco` writes.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl
```

The script reads `$BANK_SIZES` (default `build/lo4band/sizes.tcl`) and writes `lo4band_bank.gds` and `.mag` into `$BANK_OUT` (default `build/lo4band/layout`). `make layout` runs it with the other three cells. It stops with a line naming the key when a size is missing, when a unit count is not a whole number of at least 1, or when a switch has an odd number of fingers.

### Floorplan

Each branch is drawn as two halves mirrored about the branch's own horizontal axis, the outp half on one side and the outn half on the other. Branch 1 sits above branch 0 with its halves swapped, so that the two outp halves face each other across the gap between the branches. The switch, its resistors and the driver stand in a column right of the rows, on the branch's axis.

| part of a half | how it is drawn |
|---|---|
| well-coupling row | next to the axis. The well-coupling units and the direct MIM share one met3 bottom plate, the switch node. The well-coupling tops are strapped on met4 and the direct MIM's top is a unit of its own |
| gate-coupling row | outside the well-coupling row, on a met3 bottom plate that is the gate node, with its tops strapped on met4 |
| dummies | one full-size unit at each end of both rows, on a met3 island of its own, its top plate tied to the island by a via3 array on a tab. LVS drops them as shorted capacitors |
| varactor array | under the gate-coupling row, in its own n-well inside a p-tap ring. Each schematic unit is one row of its fingers, as in the varactor cell, and the rows stand in columns with met2 gate and well spines |
| gate node | the gate spines run down to a met3 skirt of the gate plate below the row. The skirt keeps 1.5 um from the dummies and 2 um from the well-coupling units, past the 1.34 um that capm.11 asks of other met3 |
| well node | the well spines run down under the well-coupling row to a met4 rail along the axis, which a met4 tab joins to the well-coupling tops |
| tank node | the direct MIM's top climbs on met5 to a tab of the gate-coupling strap. Via4 arrays sit only on met4 tabs beyond the MIM units, because a via4 over a MIM contact cuts it |
| switch node | a via2 array on the plate beyond the direct MIM, then met2 under the inner dummy to the switch |
| bias resistors | RG and RW stand vertically between the left trunks and the rows. RG's top joins the first gate spine on met2, RW's bottom drops onto the well rail |

| part of the axis column | how it is drawn |
|---|---|
| switch | one row of fingers across the axis. The upper half's switch node enters its source bus and the lower half's its drain bus, each from the left. The gate bars are tied on met2 beyond the buses' right end |
| driver | the nfet stands in the switch's p-tap ring, the pfet in its own n-tap ring and n-well. Both take their gates from a met3 run above the ring |
| switch resistors | one above and one below the switch, each over its node's run, joined at their far ends by the met2 line of the driver output |
| supplies | vss and vdd run on met3 trunks right of the columns and tie to the rings on met1. vbias leaves the left met2 trunk on a met4 line along each branch's axis and drops onto the pfet's sources |

vtune and vbias enter on met2 trunks along the left edge. outp joins branch 0's upper half to branch 1's lower half on met5. outn joins branch 0's lower half, at the bottom, to branch 1's upper half, at the top, on a met5 trunk right of the rows.

| port | layer | where |
|---|---|---|
| outp, outn | met4 | the gate-coupling strap of branch 0 |
| vtune, vbias | met2 | the foot of the left trunks |
| b0, b1 | met3 | the gate run of each branch's driver |
| vdd, vss | met3 | the head of the supply trunks |

### Checks

`signoff run signoff/lo4band.toml` runs DRC, LVS and extraction on the cell. LVS and extraction pass. Magic's full rules report "All taps must be contacted (licon.16)" once on every varactor gate, 1,320 of them, and the kit's KLayout deck passes the cell. That item stands open in `signoff/pending` with a reason that starts with "tool:", because the kit's own varactor draws the same error. `make magic-drc` stands in for it and passes only when every Magic error is licon.16 on a varactor gate. `make structure` runs `checks/structure.py --check rings --check dummies` on the bank, which finds a closed tap ring around every transistor and a dummy at both ends of each of its eight MIM rows.

| figure | value | source |
|---|---|---|
| area | 85,346 um2, 302.5 um by 282.2 um | `signoff run signoff/lo4band.toml`, lo4band_bank.area_um2 |
| wiring capacitance | 6,821.7 fF | `signoff run signoff/lo4band.toml`, lo4band_bank.wiring_fF |
| MIM units | 60, of which 16 are dummies | `make structure` |
| Magic errors | 1,320, all licon.16 on varactor gates | `make magic-drc` |

`tests/tank_layout.test` draws the bank from a copy of the sizes and from broken sizes, and checks that a good drawing reports only licon.16, once per varactor gate, and that a bad size stops the script.
