# lo4band bank cell

`lo4band_bank` holds the three switched MIM branches of the lo4band tank and the decoder that drives them. The band-select inputs b0 and b1 are decoded on the cell into the thermometer lines t1 = b0 or b1, t2 = b1 and t3 = b0 and b1, and each line switches one branch onto the tank. Code 11 selects band 1 with every branch on, 10 band 2, 01 band 3 and 00 band 4 with every branch off. Branch t1 alone moves band 4 to band 3, t2 adds band 2's step and t3 band 1's, so `decor size vco` sizes each branch from its own band's window. The always-on varactor pair in `lo4band_varactor` does all of the tuning, and no varactor sits in the bank (*Design review of the lo4band plan*, findings 22 and 25). `decor size vco` writes the bank's schematic, `xschem/lo4band_bank.sch`. This guide describes what the cell holds, its ports, the decoder, the off state and its bench, and the layout.

## What the cell holds

Each branch is built the same way on both sides of the tank. On the outp side of branch t1, a MIM runs from outp (its capm top plate) to the switch node a1p (its met3 bottom plate). The outn side mirrors it onto a1n. The switch MS1 joins a1p and a1n, so it carries the differential current and sees half of each side's swing. Branches t2 and t3 are the same with their own digit in every name. The sizes below are those that `make sizes` wrote for `plans/lo4band.tcl`.

| branch | MIM per side | MIM capacitance per side | switch MSk | on for band |
|---|---|---|---|---|
| t1 | 1 cap_mim_m3_1 of 14.08 um by 14.08 um | 405.8 fF | nfet_01v8, 8 fingers of 5 um at L 0.15 um | 1, 2 and 3 |
| t2 | 1 cap_mim_m3_1 of 21.76 um by 21.76 um | 961.3 fF | nfet_01v8, 24 fingers of 5 um at L 0.15 um | 1 and 2 |
| t3 | 1 cap_mim_m3_1 of 24.90 um by 24.90 um | 1256.4 fF | nfet_01v8, 24 fingers of 5 um at L 0.15 um | 1 |

Each branch also holds its bias path, and the decoder serves all three.

| part | devices | connection |
|---|---|---|
| switch resistors RSkP, RSkN | res_xhigh_po of 0.35 um by 13.58 um, about 100 kohm at tt | from each switch node to the driver output nbk |
| driver MDPk, MDNk | pfet_01v8 of 2 um and nfet_01v8 of 1 um at L 0.15 um | an inverter on tk whose PMOS source and body are vbias, so nbk is vbias while tk is low and vss while tk is high |
| decoder | a NOR of two pfet_01v8 of 2 um and two nfet_01v8 of 1 um, an inverter of the same sizes, and a NAND of the same sizes | t1b = not (b0 or b1), t2b = not b1, t3b = not (b0 and b1) |
| line inverters MLPk, MLNk | pfet_01v8 of 4 um and nfet_01v8 of 2 um at L 0.15 um | tk = not tkb, driving the switch gate and the driver |

The driver PMOS has its body on vbias in a well of its own. With its body on vdd, 0.8 V above its source, its threshold at ss and -40 C reached 1.14 V against the 1.0 V of Vsg that it has, and it held its node through subthreshold current alone.

The layout puts one dummy MIM unit at each end of every row, with its plates tied together so that LVS drops it (section Layout). The schematic does not carry the dummies.

## Ports

| port | direction | function |
|---|---|---|
| outp, outn | inout | tank nodes |
| vbias | input | 1.0 V from the block's divider, the source and body of each driver's PMOS, so it biases the switch nodes of an off branch |
| b0, b1 | input | band select, 0 V or 1.8 V, decoded on the cell into the lines t1, t2 and t3 |
| t1, t2, t3 | output | the decoder's thermometer lines, which also turn on the core's tail steps |
| vdd | supply | 1.8 V, the decoder's supply and the n-well of its PMOS |
| vss | ground | bodies of the switches, sources and bodies of the NMOS, substrate of the resistors |

The `.subckt` line lists the ports in the order outp outn vbias b0 b1 vdd vss t1 t2 t3.

## The decoder and its operating point

The bank turns the band code into three thermometer lines on the cell. A static CMOS decoder of nfet_01v8 and pfet_01v8 makes t1 = b0 or b1 from a NOR gate and an inverter, t2 = b1 from two inverters, and t3 = b0 and b1 from a NAND gate and an inverter, together with the complements t1b, t2b and t3b. Line tk drives the gate of switch MSk and the driver of branch k, an inverter whose PMOS source is vbias. While tk is low, the switch is off and the driver holds its output nbk at vbias, so the two 100 kohm resistors hold the switch nodes akp and akn at vbias. While tk is high, the switch is on and the driver pulls nbk and both switch nodes to vss.

| code (b1, b0) | band | t1 | t2 | t3 | branches on |
|---|---|---|---|---|---|
| 11 | 1 | 1 | 1 | 1 | t1, t2 and t3 |
| 10 | 2 | 1 | 1 | 0 | t1 and t2 |
| 01 | 3 | 1 | 0 | 0 | t1 |
| 00 | 4 | 0 | 0 | 0 | none |

This is the code table of the plan (*DECOR architecture*, section The band plan). `benches/bank_op.tcl` holds it once, as `bank_op::truth`, and derives from it the level that it expects on every node.

Once settled, no gate of the decoder and no driver carries current, and nothing but leakage draws current from vbias. At DC every line should therefore sit at its rail and every off switch node at vbias. The operating-point bench shows this on the whole lo4band schematic at the seven corners of the plan and at all four codes.

### Running the operating-point bench

Run it after `make sizes`, so that `build/lo4band` holds the sizes and the spiral's ladder model.

```
make sizes schematics
tclsh benches/bank_op.tcl
```

The bench netlists `xschem/lo4band.sch` in its simulation form, as `sh xschem/netlist.sh lo4band build/bank_op/netlist sim` does, and copies `lo4band_spiral_ladder.spice` from the sizes folder beside the netlist, where its include finds it. `make schematics` checks that the committed schematics are the ones that DECOR wrote from the same sizes. The corners, vdd and the reference current come from `plans/lo4band.tcl`.

| option | meaning |
|---|---|
| `-netlist FILE` | a simulation netlist of lo4band to read instead of netlisting the schematic |
| `-sizes DIR` | the folder that holds sizes.tcl and the ladder model, `build/lo4band` unless given |
| `-plan FILE` | the band plan that gives the corners, `plans/lo4band.tcl` unless given |
| `-out DIR` | the run folder, `build/bank_op` unless given |
| `-jobs N` | ngspice runs at once, 1 or 2, 2 unless given |
| `-figures FILE` | judge a figures file that an earlier run wrote, without ngspice |

A netlist that you give must hold `.subckt lo4band` on the ports vdd vss ibias vtune b0 b1 outp outn, one instance of lo4band_bank on the ports outp outn vbias b0 b1 vdd vss t1 t2 t3, and the spiral's ladder called with `temp={spiral_temp} freq={spiral_freq}`. The bench reads its relative includes from its own folder. It fails before any run when the netlist is missing or in LVS form, when it loads models with a `.lib` line, when it defines either cell twice or holds two banks, or when the bank lacks a node that the bench reads.

### What it runs

The bench writes one deck for each corner and runs the decks two at once, each with one thread in its own folder. A deck includes the lines of the kit's section for the corner's process, sets the corner's temperature and puts the spiral at its DC resistance at that temperature. It holds vdd at 1.8 V, draws 100 uA out of ibias and holds vtune at 0.9 V. One control block sets b1 and b0 to the codes 11, 10, 01 and 00 in turn with `alter`, and runs an `.op` at each. After each `.op` it reads b1, b0, vdd and vbias, the lines t1 to t3b, the driver outputs nb1 to nb3 and the switch nodes a1p to a3n inside the bank's instance.

| check | limit |
|---|---|
| each decoder line, at every code | within 0.1 V of vdd or of vss, as the truth table sets it |
| each driver output | within 0.1 V of vbias while its line is low, and of vss while it is high |
| each switch node of an off branch | between 0.8 V and 1.2 V |
| each switch node of an on branch | within 0.1 V of vss |
| vbias at code 00 | within 1 % of the hand value, vdd x 5 / 9 from the divider's 4 top and 5 bottom units in sizes.tcl |

The last row checks the method. Nothing loads vbias at DC, so it must equal the divider's ratio, and a probe on the wrong node or a divider drawn the wrong way round misses the hand value by far more than 1 %. The bench also stops when b1 or b0 reads more than 1 mV away from its code, because the `alter` then did not take.

The bench prints one line with PASS or FAIL for each group of nodes at each corner and code, naming the group's worst node. It then prints a table of every node at each corner, the results table and an overall PASS or FAIL. It exits with 1 on a failed check, an ngspice error or non-zero exit, a missing node or figure, or a garbled line in the ngspice output or in the figures file.

| output under `build/bank_op` | contents |
|---|---|
| `tt/` to `ff_hot/` | each corner's `deck.spice`, `.spiceinit` and `ngspice.log` |
| `netlist/sim/` | the schematic's netlist and the copy of the ladder model |
| `lo4band.spice` | the netlist as the decks include it |
| `figures.txt` | every figure, one row for each corner and code, for `-figures` |
| `table.md` | the results table and the table of every node at each corner |

### Operating point at the seven corners

These figures come from `make sizes schematics` followed by `tclsh benches/bank_op.tcl` on the sized lo4band. Each corner's run took 2.1 s to 2.6 s, and the bench took 9.2 s in all, netlisting included. Every one of the 427 checks passes.

| corner | vbias (V) | worst line | off its rail (mV) | margin to 0.1 V (mV) | off switch nodes (V) | worst on switch node (mV) |
|---|---|---|---|---|---|---|
| tt | 0.9998 | t3b, code 11 | 0.001 | 99.999 | 0.9998 to 0.9998 | 0.000 |
| tt_cold | 0.9998 | t3b, code 11 | 0.000 | 100.000 | 0.9998 to 0.9998 | 0.000 |
| tt_hot | 0.9996 | t3b, code 11 | 0.134 | 99.866 | 0.9995 to 0.9997 | 0.000 |
| ss_cold | 0.9998 | nb3, code 00 | 0.002 | 99.998 | 0.9998 to 0.9998 | 0.000 |
| ss_hot | 0.9996 | t3b, code 11 | 0.017 | 99.983 | 0.9995 to 0.9997 | 0.000 |
| ff_cold | 0.9998 | t3b, code 11 | 0.000 | 100.000 | 0.9998 to 0.9998 | 0.000 |
| ff_hot | 0.9996 | t3b, code 11 | 0.645 | 99.355 | 0.9995 to 0.9997 | 0.000 |

The worst line is the decoder line or driver output farthest from its rail over the four codes. Every line lies within 0.7 mV of its rail. The largest offset is t3b at code 11 at ff_hot, where the NAND's two series NMOS of 1 um hold its output low against the leakage of the gate's two PMOS at 125 C. Every off switch node lies between 0.9995 V and 0.9998 V, and every on switch node lies within 0.1 uV of vss. The hand value of vbias, 1.8 V x 5 / 9 = 1.0000 V, agrees with the simulated 0.9996 V to 0.9998 V within 0.05 %.

An `.op` shows where the nodes settle, not how hard the decoder and the drivers hold them. The bench does not measure the drivers' strength, the settling after a band change or the switch nodes under the tank's swing. The plan gives the nodes under the swing to the osc bench, which is to fail a run when a switch node's mean lies more than 50 mV from its bias (*DECOR architecture*, section Benches). That bench is not written yet.

### Tests

`tclsh tests/all.tcl bank_op.test` checks the truth table against the plan's code table and against t1 = b0 or b1, t2 = b1 and t3 = b0 and b1. Its figures cases hold a decoder line 0.099 V and 0.101 V away from vdd and from vss, a driver output 0.099 V and 0.101 V below vbias, an off switch node at 0.801 V and 0.799 V and at 1.199 V and 1.201 V, an on switch node at 0.099 V and 0.101 V, and vbias 0.99 % and 1.01 % above the hand value. Two cases put the worst line, driver output, off switch node and on switch node first in one file and last in the other. Further cases hold a missing and a garbled figure, a short row, a missing code and a missing corner, a band-select source that missed its code, ngspice logs with a missing, garbled or repeated figure or a missing node, and netlists that are missing, in LVS form, on the bank's earlier ports, with two banks, without a node or with an include that cannot be read. One case runs the bench on a netlist with a model that the kit lacks and checks that the bench fails and writes no table. Three cases run the bench on the sized lo4band, which needs `build/lo4band` from `make sizes`, and check that it passes at all seven corners and that its figures file passes again with `-figures`. The inputs are in `tests/cases/bank_op`. The whole file took 11.7 s in its last run.

## The off state

When tk is low, MSk is off and the driver holds nbk at vbias, so RSkP and RSkN hold akp and akn at 1.0 V. The tank's swing couples onto each switch node almost whole through the branch's MIM, and the node moves about its bias. When tk is high, MSk joins the two halves, and the driver pulls nbk and both switch nodes to vss.

A failure on each side bounds the bias.

| bias of the switch nodes | node range at 0.6 V a side | what goes wrong |
|---|---|---|
| none | down to about -0.57 V | the off switch conducts at the troughs, adds about 21 fF across the tank and about 65 % more tank loss |
| vdd, 1.8 V | 1.28 V to 2.32 V | drain-to-gate and drain-to-body reach 2.32 V, 0.37 V past the 1.95 V that nfet_01v8 allows |
| 1.0 V | 0.49 V to 1.52 V | nothing, since the switch's gate-to-source voltage stays at -0.49 V or below |

The first row is finding 4 and the second is finding 14 of the *Design review of the lo4band plan*, both at ff and 125 C. The figures of the second and third rows come from the one-branch deck of case 5 in *Second review of the lo4band plan: five cases*. A bias of 1.0 V keeps the node inside 0 V to 1.95 V with margin on both sides. `decor size vco` checks the same window at every corner with each band's largest swing. Its worst case is 0.199 V and 1.801 V at ss_hot in band 4 at vtune_hi (guide *decor size vco*, section What it found for lo4band).

A switch node reaches its bias through about 100 kohm, with a time constant of a few to tens of nanoseconds. A transient that starts with the tank at a peak leaves each node off its mean for the whole run, so the off-state bench starts every node at its own bias (*Design review of the lo4band plan*, finding 18).

## The off-state bench

`benches/bank_off.tcl` drives the bank with every branch off and reports what the off branches do at band 4's top. It runs at ff_hot (the kit's ff section at 125 C), with vdd at 1.8 V, vbias at 1.0 V and b0 and b1 at 0 V, so the decoder holds t1, t2 and t3 low and each driver holds its switch nodes at vbias. Two sine sources of 2.5 GHz drive outp and outn in antiphase about the tank's common mode, once at 0.6 V a side and once at 10 mV a side. The bench then sets the bank's capacitance against the figure that `decor size vco` assumed for the off bank.

The common mode is 0.613 V, the core's operating point at ff_hot that `tclsh benches/core_op.tcl -out build/bank_off/core_op` measures on the sized core. The bank meets the tank through MIMs only, so the common mode sets nothing but their DC.

### Running it

Run the bench on the schematic's simulation netlist while you work on the bank. Run `make sizes` first if `build/lo4band` is missing, since the bench reads the solve's figure from `build/lo4band/predicted.tcl`.

```
sh xschem/netlist.sh lo4band_bank build/scratch_bank sim
tclsh benches/bank_off.tcl -netlist build/scratch_bank/sim/lo4band_bank.spice
```

The recorded run is on the extracted bank.

```
signoff extract signoff/lo4band.toml lo4band_bank
tclsh benches/bank_off.tcl -netlist build/extracted/lo4band_bank.spice
```

The bench takes either netlist. It finds the six switch nodes a1p, a1n, a2p, a2n, a3p and a3n by name, so the layout must label them, and it fails naming any node that the netlist lacks. It also fails when the `.subckt lo4band_bank` line has ports other than outp outn vbias b0 b1 vdd vss t1 t2 t3 in that order (an earlier list fails too), when the bank is defined twice, or when the netlist loads models with a `.lib` line.

| option | meaning |
|---|---|
| `-netlist FILE` | the bank's netlist, schematic or extracted (required) |
| `-predicted FILE` | the solve's figures, `build/lo4band/predicted.tcl` unless given |
| `-vcm VOLTS` | the tank's common mode, 0.613 V unless given |
| `-settle PERIODS` | periods of the transient left out before the measured ones, 1 unless given |
| `-measure PERIODS` | periods measured, 2 unless given |
| `-out DIR` | the run folder, `build/bank_off` unless given |
| `-jobs N` | ngspice runs at once, 1 or 2, 2 unless given |
| `-figures FILE` | judge a figures file that an earlier run wrote, without ngspice; takes `-predicted` and no other option |

### What it runs

The bench writes two decks, one with 0.6 V a side and one with 10 mV a side, and runs them at once with one thread each. Each deck includes the kit's ff section line by line and the netlist under test. It runs an `.op`, an `.ac` at 2.5 GHz and then a 1.2 ns transient at a fixed 5 ps step, with the KLU solver. The drive sets the frequency here, so the 2 ps step that the osc bench needs for its frequency is not needed, and 80 points a period keep the 10 mV transient within the 2 % check against `.ac`. Both sines start at their zero crossing, so the transient starts from the operating point with every switch node at its own bias, and the fundamentals settle within the first period. The bench leaves out that period and measures the next two, from 0.4 ns to 1.2 ns. Results gives the longer runs that show the window is settled.

| figure | how it is measured |
|---|---|
| start of each switch node | its voltage at the operating point |
| least, mean and peak of each switch node | min, avg and max of the node over the measured periods at 0.6 V a side |
| differential capacitance | the fundamentals of I = (i(outp) - i(outn)) / 2 and V = v(outp) - v(outn) over the measured periods, C = Im(I / V) / omega |
| added capacitance | the capacitance at 0.6 V a side less that at 10 mV a side |
| capacitance by .ac | Im(I / V) / omega of the 10 mV deck's `.ac`, the second method |
| the solve's capacitance | off_bank at ff_hot in the solve's figures |

| check | limit |
|---|---|
| every switch node's least voltage | above -0.1 V |
| capacitance that the off bank adds at 0.6 V a side | below 2 fF |
| 10 mV transient against `.ac` | within 2 % |
| each switch node's start | within 10 mV of vbias, or its bias path is broken |
| 10 mV transient against the solve's off_bank at ff_hot | within 5 % |

`decor size vco` writes the solve's differential capacitance of the off bank across the tank at band 4's top as one line of `predicted.tcl`, `set off_bank {tt C tt_cold C ... ff_hot C}`, in F. The bench reads that file as data and never evaluates it. It fails before any run when the file is missing, when any line is not `set NAME VALUE`, when off_bank is missing or given twice, when its value is not a list of corner and capacitance pairs, when it gives a corner twice or lacks ff_hot, and when the ff_hot value is not a plain positive number.

The bench prints PASS or FAIL for every check, then the least switch node and an overall PASS or FAIL. It exits with 1 on a failed check, an ngspice error, a failed measure, a missing or garbled figure, a transient that ends early or a drive that is not the one asked for.

| output under `build/bank_off` | contents |
|---|---|
| `600mv/`, `10mv/` | each run's `deck.spice`, `.spiceinit` and `ngspice.log` |
| `lo4band_bank.spice` | the netlist as the decks include it |
| `figures.txt` | every figure, one per line, for `-figures` |
| `table.md` | the tables of Results |

## Results

The recorded run is on the extracted bank. `make bank-off` extracts it and runs the bench on it.

```
signoff extract signoff/lo4band.toml lo4band_bank
tclsh benches/bank_off.tcl -netlist build/extracted/lo4band_bank.spice -predicted build/lo4band/predicted.tcl
```

The figures are those of the bank that the large-signal solve sized, with the off-branch coefficients of the parasitic table that `decor calibrate` fitted (guide *decor size vco*, section Parasitics from the extracted cells). The extraction took about 1.4 s and the bench about 3 s, its two ngspice runs at once. Every check passes. The extracted off bank holds 130.33 fF against the 127.37 fF that the solve assumed at ff_hot, 2.3 % more, inside the 5 % of the check. The solve's model of the off branch was mended to reach this, and the first comparison, 36 % apart, is kept in section The off bank against the solve.

| node | start (V) | least (V) | mean (V) | peak (V) |
|---|---|---|---|---|
| a1p | 1.000 | 0.450 | 1.000 | 1.550 |
| a1n | 1.000 | 0.453 | 1.001 | 1.550 |
| a2p | 1.000 | 0.459 | 1.000 | 1.542 |
| a2n | 1.000 | 0.461 | 1.001 | 1.542 |
| a3p | 1.000 | 0.447 | 1.000 | 1.554 |
| a3n | 1.000 | 0.448 | 1.001 | 1.555 |

| C at 10 mV (fF) | C at 0.6 V (fF) | added (fF) | C by .ac (fF) | C in the solve (fF) | G at 10 mV (uS) | G at 0.6 V (uS) | G by .ac (uS) |
|---|---|---|---|---|---|---|---|
| 130.33 | 130.66 | +0.33 | 130.28 | 127.37 | 18.7 | 18.7 | 18.7 |

The least switch node is a3p at 0.447 V, 0.55 V above the limit. By hand, a3p carries the side's 0.6 V divided between its MIM and its own capacitance, 0.6 V x 1311 fF / (1311 fF + 114 fF) = 0.552 V with the capacitances of the breakdown below, which puts its trough at 0.448 V. The off bank adds 0.33 fF at 0.6 V a side, so the off switches do not conduct at the troughs. The 10 mV transient agrees with `.ac` within 0.04 %.

The same bench on the schematic, `tclsh benches/bank_off.tcl -netlist build/scratch_bank/sim/lo4band_bank.spice -out build/bank_off_schematic` after `sh xschem/netlist.sh lo4band_bank build/scratch_bank sim`, passes the same checks and fails the comparison with the solve.

| least switch node (V) | C at 10 mV (fF) | added (fF) | C by .ac (fF) | C in the solve (fF) | against the solve |
|---|---|---|---|---|---|
| 0.428 (a3p) | 66.09 | +0.38 | 66.07 | 125.73 | -47.4 % |

The schematic has no bottom plate, no wiring and none of the coupling across the drawn switch, so it is not expected to meet the solve, whose model carries them. The check is for the extracted bank (*Design review of the lo4band plan*, finding 22).

### The length of the transient

Every switch node starts at its bias and both sines start at their zero crossing, so the measured figures do not move with the length of the run. `tclsh benches/bank_off.tcl -netlist build/extracted/lo4band_bank.spice -settle 40 -measure 10 -out build/bank_off_settle` skips 40 periods and measures 10, a 20 ns transient, and gives 128.30 fF at 10 mV, 128.62 fF at 0.6 V and a3p's least at 0.450 V, within 0.01 fF and 1 mV of the bench's 1.2 ns. It took 4.3 s. Most of the 2.3 s of a run is ngspice loading the kit, so a shorter transient would save little.

### The off bank against the solve

`decor size vco` takes each off branch, on each side, as the series of its MIM m and the switch node's own capacitance c_node, and across the tank as half of that series, summed over the three branches, with half of the bank's tank bars' capacitance to the substrate added.

The first comparison found a gap. The solve's first model took c_node as the switch's fingers times (cdb_off + cgd_off + 2 cds_off) from the device table, plus 0.88 % of m for the MIM's met3 bottom plate (Magic's 12.37 aF/um2 and 40.99 aF/um) and 2 fF of wiring. On the first extraction of this bank it gave 94.13 fF against 128.29 fF extracted, 36.3 % low. `tclsh study/bank_off/breakdown.tcl`, which removes groups of extracted capacitors one at a time and measures each switch node's own capacitance, put the gap in these terms.

| term | first model against the extraction (fF) |
|---|---|
| capacitance straight between a branch's two switch nodes, from the switch's drain and source straps, 0.70 fF a finger, counted twice because the nodes move in antiphase | +32.78 |
| switch junction and overlap, since the drawn switch shares each drain and source between two fingers while the device table takes a finger with a drain of its own | -17.06 |
| each node's wiring to the substrate, its bias resistor and other coupling, 9.9 fF to 12.8 fF a node against the model's 2 fF | +8.47 |
| coupling to the gate line tk, about 0.18 fF a finger | +4.04 |
| the tank bars' capacitance to the substrate, about 7.9 fF a tank node | +3.98 |
| bottom plate, since the drawn units are smaller than the 30 um unit of the 0.88 % | +1.24 |
| capacitance beside the MIM | +0.51 |

The model now carries each of these terms as a constant fitted to that extraction: 0.6 of the device table's drain junction, 0.70 fF a finger across the switch counted twice, 0.18 fF a finger to the gate line, 8.3 fF of wiring a node and 7.9 fF a tank node for the bars (guide *decor size vco*, section How the solve works). The switch coupling was also cut by a third in the layout before the fit (section Layout). The same study on the bank drawn from the new sizes walks from the mended model to the extraction.

| step | C (fF) | change (fF) |
|---|---|---|
| the solve's model | 125.73 | |
| switch as extracted | 127.05 | +1.33 |
| bottom plate as extracted | 128.19 | +1.14 |
| wiring to substrate, resistors and other coupling as extracted | 128.42 | +0.23 |
| coupling to the gate line as extracted | 128.11 | -0.31 |
| coupling between the two switch nodes as extracted, counted twice | 128.03 | -0.07 |
| and the capacitance beside the MIM | 128.53 | +0.50 |
| tank nodes' capacitance to substrate as extracted | 128.57 | +0.03 |

The terms summed the solve's way give 128.57 fF against 128.72 fF by `.ac` of the whole extracted netlist (-0.12 %), so the series model holds. What remains is the switch junction (+1.3 fF) and the bottom plate of units smaller than 30 um (+1.1 fF).

The extraction also puts 18.1 fF, 42.2 fF and 54.7 fF between each switch node and its own tank node, beside the MIM, about 4.4 % of each MIM. It comes from the met4 strap over the met3 plate, which Magic's rules count as wiring beside the MIM device. In the off state it adds only 0.5 fF, but an on branch carries it whole, so bands 1 to 3 see about 4 % more branch capacitance in any bench on the extraction than the solve takes. The solve does not carry it yet. The parasitic table that `decor calibrate` is to fit from the extracted cells is the place for it (*DECOR architecture*, section Budget after the tank cells).

### What the bench leaves out

The bench drives the bank from ideal sources at one corner and two amplitudes. The schematic check at tt measures band 4 at vtune_hi with 1.567 V of differential swing, about 0.78 V a side, more than the 0.6 V here (guide *decor size vco*, section The schematic check). The plan gives that check to the osc bench, which reports the largest voltage on the switches at the block's own swing at every corner (DECOR architecture, section Benches). This bench does not replace it.

### Tests

`tclsh tests/all.tcl bank_off.test` checks the parsing and judging on written cases. They hold a node at -0.099 V and -0.101 V, a bank that adds 1.99 fF and 2.01 fF, the `.ac` agreement just inside and outside 2 % from above and below, the solve's figure just inside and outside 5 % from above and below, the least node and the farthest start in both orders, and missing and garbled logs, figures, netlists and `predicted.tcl` files. Three cases run the bench on the schematic netlist. They check that every row but the comparison with the solve passes, that the comparison is printed with its figures, and that the `.ac` comparison holds. The bench part of them took 2.1 s in the last run of the file.

## Layout

`layout/bank.tcl` draws the bank in Magic from the sizes that `decor size vco` writes. Run it from the project root.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl < /dev/null
```

The script reads `$BANK_SIZES` (default `build/lo4band/sizes.tcl`), writes `lo4band_bank.gds` and `.mag` into `$BANK_OUT` (default `build/lo4band/layout`) and prints the number of errors that Magic's full rules find. `make layout` runs it with the other cells. It stops with one line naming the key when a size is missing or cannot be read, when a length is not a finite number above 0, when a unit count is not a whole number of at least 1, when a switch has an odd number of fingers or fewer than two, when a unit side is under 2 um, or when a switch finger is narrower than 0.42 um, the least width of nfet_01v8.

### Floorplan

The cell is three rows of MIM units, one for each branch, with branch t1 at the bottom and t3 at the top. The decoder, the line inverters and the drivers sit below branch t1. A vertical axis runs through the middle of the cell, and every row is drawn about it.

| part of a row | how it is drawn |
|---|---|
| switch MSk | on the axis, in a closed p-tap ring of its own that a via stack ties to the vss line |
| outp side | left of the switch, the met3 plate akp with the row's units on it, their top plates strapped on met4, and a dummy unit at the row's end |
| outn side | the mirror image right of the axis, on the plate akn |
| dummies | full-size units on met3 islands of their own, each top plate tied to its island by a via3 array and the island tied to the substrate, so that LVS drops them as shorted capacitors |
| RSkP, RSkN | standing upright between the switch's ring and each plate. The lower head joins its switch node's collector on met2, and the two upper heads meet on a met2 line across the axis, which is nbk |

The switch's drains are akp and its sources akn. Across an off switch the two nodes move in antiphase, so every femtofarad between them counts twice on each node and adds to the off bank's capacitance across the tank (*Design review of the lo4band plan*, finding 22). The strapping therefore keeps the two nodes apart everywhere but along the fingers.

| part of the switch | how it is drawn |
|---|---|
| drain straps | li over the whole finger, and met1 from 1 um above the finger's foot to its top, where three via1 cuts take the strap to met2. The met2 climbs over the gate bar to the akp collector |
| source straps | li over the whole finger, and met1 from 1 um below the finger's top down past its foot to the akn collector |
| akp collector | met2 and met3, 2.25 um high, above the gate bar. It leaves the ring to the left and joins the akp plate |
| akn collector | met1, met2 and met3, 2.25 um high, below the fingers. It leaves the ring to the right and joins the akn plate |
| gate bar | poly contacts, li and met1 across the top of the fingers. It leaves the row past the first finger, climbs to met3 and crosses to line tk |

A drain strap and its neighbouring source strap share met1 only over the middle 3 um of a 5 um finger, and they are 0.23 um wide there, the least that holds the mcon column. No akp conductor crosses or runs beside an akn conductor anywhere else, and the two collectors stand on opposite sides of the fingers, 6 um apart, and leave in opposite directions.

The axis channel carries seven met4 lines, 1.2 um apart, from left to right t3, t2, t1, vss, nb1, nb2 and nb3. Each rises from its track above the logic to its own row. Line tk ends at row k's gate jog and line nbk at row k's resistor crossing. The vss line ties each switch ring at the ring's foot and ends at branch t3's ring.

outp and outn run on met4 bars over the units of their side, from branch t1 to above branch t3. Beyond the last row a head takes each bar to met5 through a via4 array. No via4 sits over a unit, because a via4 over a MIM contact would cut it.

### Logic and the drivers' well

The logic below the rows stands in three regions side by side, centred on the axis.

| region | devices | ring and well |
|---|---|---|
| NMOS | the decoder's NAND, NOR and buffer, the line inverters and the drivers' MDN1 to MDN3 | p-tap ring on vss |
| decoder PMOS | the NOR's series pair, the NAND's parallel pair, the buffer and the line inverters | n-tap ring and n-well on vdd |
| driver PMOS | MDP1 to MDP3, sources on vbias | n-tap ring and n-well on vbias |

Each driver PMOS has its body on vbias, the same net as its source. With its body on vdd, 0.8 V above its source, its threshold at ss and -40 C was 1.14 V against 1.0 V of Vsg, and it ran in subthreshold. The drivers' well stands 1.4 um from the decoder's, past the 1.27 um that nwell.2a asks between wells on different nets. Fourteen met3 tracks run above the three regions, one for each net, and every terminal climbs to its track on met2. Each ring is tied to its track at an upper corner.

### Ports and labels

| net | layer | where |
|---|---|---|
| outp, outn (ports 1, 2) | met5 | the heads of the tank bars above branch t3 |
| vbias, b0, b1, vdd, vss (ports 3 to 7) | met3 | the left ends of their tracks |
| t1b, t2b, t3b | met3 | the left ends of their tracks |
| t1, t2, t3 (ports 8 to 10), nb1, nb2, nb3 | met4 | the axis lines just above the tracks |
| a1p to a3n | met3 | the tab of each switch-node plate |

The port numbers follow the `.subckt` line, outp outn vbias b0 b1 vdd vss t1 t2 t3. The benches find the switch nodes by these labels.

### Checks and figures

The figures below come from a scratch configuration, `build/proto/bank.toml`, that holds the include line of `signoff/lo4band.toml` and its `[[cell]]` block for lo4band_bank, run after the drawing command above.

```
signoff run build/proto/bank.toml --only drc,lvs,pex
signoff extract build/proto/bank.toml lo4band_bank
$PYTHON_EXE checks/structure.py --check rings --check dummies build/lo4band/layout/lo4band_bank.gds
```

DRC, LVS and extraction pass, and LVS matches the schematic with each driver PMOS's body on vbias. The run covers only those three checks of the cell, and the whole block's `signoff run signoff/lo4band.toml` was not run for these figures.

| figure | value | source |
|---|---|---|
| area | 12,616 um2, 130.2 um by 96.9 um, and 12,750 um2 on the sizes of the off-state bench's Results | `signoff run build/proto/bank.toml --only drc,lvs,pex`, lo4band_bank.area_um2, and `make test`'s `signoff run signoff/lo4band.toml` |
| wiring capacitance | 612.6 fF, and 618.8 fF on those sizes | the same two runs, lo4band_bank.wiring_fF |
| Magic errors | 0 | the drawing command |
| guard rings | 6 closed rings, every gate inside its own ring's met1 loop | `checks/structure.py` as above |
| MIM units | 12 in 3 rows, a dummy at both ends of each row | `checks/structure.py` as above |

`signoff extract` writes `build/extracted/lo4band_bank.spice`. The table gives its capacitance between the switch nodes and from each to vss. The earlier drawing, whose drain and source met2 buses ran side by side over the fingers and crossed every strap of the other node, gave the figures on the left with the same command.

| row | switch | akp to akn, earlier (fF) | akp to akn (fF) | akp to vss, earlier (fF) | akp to vss (fF) | akn to vss, earlier (fF) | akn to vss (fF) |
|---|---|---|---|---|---|---|---|
| t1 | 8 fingers of 5 um | 8.77 | 5.59 | 7.46 | 9.37 | 8.42 | 9.79 |
| t2 | 24 fingers of 5 um | 25.79 | 16.75 | 12.55 | 14.99 | 13.72 | 16.19 |
| t3 | 24 fingers of 5 um | 25.79 | 16.77 | 14.83 | 17.07 | 15.95 | 18.59 |

Each node's capacitance to vss rises by 1.4 fF to 2.6 fF. The two nodes of an off branch stand in series across it, so take akp to akn whole and the two capacitances to vss in series. By that hand count the capacitance across each 24-finger switch falls by 7.8 fF, from 32.3 fF to 24.5 fF on branch t2, and across branch t1's switch by 2.3 fF. Each node also couples 0.4 fF to 4.8 fF to the lines tk and nbk, which the decoder and the drivers hold at their DC levels, and the count above leaves those out.

Stopping each strap 1 um short costs on-resistance, because the current of the uncovered end runs along li of 12.8 ohm per square. By hand, an uncovered end of length u on a finger of width w adds r u^3 / (3 w^2) to its column, where r is the li strap's 75 ohm per um (0.17 um wide). With u of 1 um and w of 5 um that is about 1.0 ohm a column, which is 0.16 ohm on a 24-finger switch of 12 drain and 13 source columns and 0.45 ohm on branch t1's 8 fingers. A second simulation confirms it. Extract with `parasitics = "rc"` in a copy of the scratch configuration and `signoff extract CONFIG lo4band_bank --to DIR`, take the `.subckt` lines off the netlist, and run an ngspice `.op` at tt and 27 C with b0 and b1 at 1.8 V, vbias at 1.0 V, outp and outn at 0.6 V and 1 mA forced from akn into akp in each row. The on-resistance is (v(akp) - v(akn)) / 1 mA between the plates' labels.

| drawing | branch t1 (ohm) | branch t2 and t3 (ohm) |
|---|---|---|
| switch alone, from the extraction without resistance | 15.89 | 5.26 |
| earlier drawing | 27.46 | 9.79 |
| this drawing with `strap_cut` in `layout/bank.tcl` returning 0, straps of full length | 26.73 | 8.81 |
| this drawing | 27.26 | 9.00 |

The shortened straps add 0.53 ohm and 0.19 ohm, against 0.45 ohm and 0.16 ohm by hand. The switch alone agrees with 630 ohm um over 120 um, 5.25 ohm. The drawing still ends 0.2 ohm and 0.8 ohm below the earlier one. Magic's rules put 11.4 ohm and 3.7 ohm of wiring and contact resistance in series with the switches, against 11.6 ohm and 4.5 ohm in the earlier drawing. signoff's own extraction of the bank is capacitance only, so no bench sees these resistances.

`tests/tank_layout.test` draws the bank from a copy of the sizes and from broken sizes. It checks that good sizes draw with no Magic error, including two switch fingers, 2 um units, fingers of 0.42 um and fingers of 1.5 um, whose straps stop short by less than 1 um, and that every bad size stops the script with its own line.
