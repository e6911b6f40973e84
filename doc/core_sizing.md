# lo4band core sizing

This guide gives the first-cut sizes of the lo4band core, the hand arithmetic behind them, and the operating point that the core's .op bench measures at the seven locked corners. Read it before you change a device of the core or the reference current.

The tables below belong to the first cut, with both pairs at 32 fingers of 5 um and the tail at 152 fingers, as `plans/core_first_cut.tcl` holds it. `decor size vco` now sizes the core as part of the whole block and writes `xschem/lo4band_core.sch`, so the committed core differs from the first cut. The guide *decor size vco* gives its sizes and budget, and `make core-op` runs the same bench on it. Every simulated figure below names the command that produced it. They come from the schematic netlist, so layout parasitics are not included, except in the section "Extracted core", which runs the same bench on the layout's extracted netlist.

## The core

`lo4band_core` is a complementary cross-coupled pair on a mirrored PMOS tail. MN1 and MN2 are nfet_01v8_lvt at L = 0.15 um. MP1 and MP2 are pfet_01v8_lvt at 0.35 um, the shortest length the models cover. The PMOS pair's n-well is tied to its common source `tail`, so the pair sees no body effect. MR is the diode of the mirror, and MT1 to MT4 carry the tail current that flows in every band. The models reject a single pfet_01v8 instance of more than about 1000 um total width, so the tail is drawn as four repeated instances. Tail steps can add to that current in the upper bands, and each thermometer line has an inverter in the core for them (see "Tail steps"). The table below is the first cut, which has no steps.

| instance | device | D | G | S | B | W (um) | L (um) | nf |
|---|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | outp | outn | vss | vss | 160 | 0.15 | 32 |
| MN2 | nfet_01v8_lvt | outn | outp | vss | vss | 160 | 0.15 | 32 |
| MP1 | pfet_01v8_lvt | outp | outn | tail | tail | 160 | 0.35 | 32 |
| MP2 | pfet_01v8_lvt | outn | outp | tail | tail | 160 | 0.35 | 32 |
| MT1 to MT4 | pfet_01v8 | tail | ibias | vdd | vdd | 760 each | 0.5 | 38 each |
| MR | pfet_01v8 | ibias | ibias | vdd | vdd | 80 | 0.5 | 4 |

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | NMOS sources and bodies |
| ibias | input | diode node of the mirror. The bench draws 100 uA out of it |
| outp, outn | output | tank nodes |
| t1, t2, t3 | input | thermometer lines from the bank's decoder, 0 V or 1.8 V. Each switches one tail step on while it is high |

The schematic is `xschem/lo4band_core.sch` and its symbol `xschem/lo4band_core.sym`, with the pins in the order vdd, vss, ibias, outp, outn, t1, t2, t3.

## Netlisting and the .op bench

You netlist the core in two forms. The LVS form is what netgen compares with the layout. The simulation form adds the source and drain areas (ad, as, pd, ps), without which the junction capacitance would be missing from the pair's capacitance.

```
xschem/netlist.sh lo4band_core build/lo4band        # LVS form, build/lo4band/lo4band_core.spice
xschem/netlist.sh lo4band_core build/lo4band sim    # simulation form, build/lo4band/sim/lo4band_core.spice
tclsh benches/core_op.tcl                           # build/core_op/table.md and bands.md
```

The netlist script uses the project's `xschem/xschemrc`, creates `~/.xschem` when HOME is empty, and exits non-zero when xschem writes no netlist, no `.subckt` of the cell, a missing symbol or no device at all.

The bench reads the corners from `signoff/lo4band.limits.toml` and writes one deck per corner under `build/core_op/CORNER/`. Each deck loads the kit's `sky130.lib.spice` with the corner's section, sets vdd and the temperature, draws the plan's reference current (100 uA) out of ibias, and holds outp and outn together at DC through a 1 H inductor, so the core finds its own common mode. Lines t1 to t3 start at vdd, which is band 1 with every tail step on. An AC current source between outp and outn then gives the core's differential admittance Y = I / (v(outp) - v(outn)) at 1.6 GHz and 2.5 GHz. The inductor adds only about 0.1 nS of susceptance there. The deck then sets the lines of bands 2, 3 and 4 in turn and takes an .op in each, so `bands.md` gives the supply current of all four codes at every corner. The bench runs the corners as separate ngspice processes, two at once, each with one thread. It fails with one line and a non-zero exit on any ngspice error, a failed run or a missing figure. It also fails, after writing both tables, when band 1's tail current passes the plan's core_current_max less the reference and the bias divider's 5 uA, which is 3.895 mA for the lo4band plan. `-plan` names another plan. With `-extracted` it runs on the layout's extracted netlist instead, as the section "Extracted core" describes.

| figure | how the bench gets it |
|---|---|
| gm, gds, Cgg, Vth of the pairs | BSIM4 probes of MN1 and MP1, for example `@m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]` |
| tail current | vdd current less the 100 uA reference |
| Vgs,n, Vsg,p, Vsd,tail | node voltages v(outp), v(x1.tail) and vdd |
| vdsat of the tail | `@m.x1.xmt1.msky130_fd_pr__pfet_01v8[vdsat]`, as a magnitude |
| Idd and Itail in each band | vdd current of each band's .op, and that less the reference |
| ratio against drawn | Itail/Iref over the ratio of the mirror widths that are on to the diode's width, both read from the netlist by drain and gate net |
| step gates | largest offset of a step's gate line gk from ibias in band 1 |
| headroom needed and margin | Vgs,n + Vsg,p + vdsat + 50 mV, and Vsd,tail - (vdsat + 50 mV) |
| G and C | real part of Y, and imaginary part of Y over omega |

The bench's G and C have a second method. `tests/core_admittance.test` puts the core across an ideal 9.4 nH tank with 50 ohm in parallel at tt, takes C from the resonance and G from the impedance peak, and compares both with the bench at 2.5 GHz. In its run C is 0.429 pF against the bench's 0.431 pF and G is -16.72 mS against -16.39 mS. The test fails when C differs by 3 % or more or G by 5 % or more.

To try other sizes, you override W, L or nf of named instances. The bench rewrites those device lines in its own copy of the netlist and records the override in its table. Give each variant its own output folder.

```
tclsh benches/core_op.tcl -set MN1,MN2:W=40,nf=8 -set MP1,MP2:W=400,nf=80 -out build/core_op_variant
```

## Headroom at ss and -40 C

The plan's headroom line asks for Vgs,n + Vsg,p + Vsd,tail at or below 1.8 V at ss and -40 C, with Vsd,tail at least 50 mV above the tail's saturation voltage. At any operating point the three terms are the drops of one series path from vdd to vss, so they always add up to vdd. The bench therefore checks the line in the form that can fail. It puts the least Vsd,tail the tail may have, vdsat + 50 mV, in place of Vsd,tail and compares the sum with 1.8 V. The difference is the margin.

The first-cut allotment gives the tail about 0.17 V, a vdsat of about 0.12 V plus the 50 mV guard. That leaves 1.63 V for the pair. At ss and -40 C the low-threshold devices have Vth,n = 0.68 V and Vth,p = 0.58 V at their operating points, so the two overdrives together must stay under about 0.37 V. The wide NMOS pair runs near moderate inversion with 65 mV of overdrive, and the PMOS pair takes 0.26 V. Standard-threshold pairs would not fit, as the plan's design review shows (Design review of the lo4band plan, finding 1).

| term at ss_cold | value (V) |
|---|---|
| Vgs,n | 0.744 |
| Vsg,p | 0.843 |
| vdsat of the tail | 0.117 |
| guard | 0.050 |
| headroom needed | 1.754 |
| supply | 1.800 |
| Vsd,tail at the operating point | 0.213 |
| margin | +0.046 |

The headroom line holds at ss_cold, with a margin of 46 mV. It is the least margin of the seven corners, and the next is 172 mV at tt_cold. Because the line holds, the tail-less fallback is not sized. The margin is small, and supply drop in the layout and mismatch in the pair both come out of it, so check it again on the extracted netlist. The section "Extracted core" shows how far the bench can check it there. The figures come from `tclsh benches/core_op.tcl`, run after `xschem/netlist.sh lo4band_core build/lo4band sim`.

## Mirror ratio and core current

The tail and the diode share L = 0.5 um, so the ratio is the width ratio, 4 x 760 um / 80 um = 38. With the 100 uA reference this aims at 3.8 mA in the tail and 3.9 mA from vdd, 0.1 mA under the 4 mA row.

The mirror delivers less than 38 at every corner. MR is diode-connected and sits at Vsd = 0.91 V to 1.22 V, while the tail sits at 0.21 V to 0.67 V. At L = 0.5 um channel-length modulation turns that difference into a ratio of 33.5 at ss_cold and 37.1 at ff_hot. The tail carries 3.35 mA to 3.71 mA, and the supply current is 3.45 mA to 3.81 mA, inside the 4 mA row at every corner. You cannot recover the shortfall with the ratio alone. A ratio of about 43 would give 3.8 mA at ss_cold but about 4.3 mA from vdd at ff_hot.

## Loop gain in band 1 at 125 C

The plan puts band 1's Rp at 125 C at about 167 ohm, with the pair's output resistance of 980 ohm included. The tank alone is then 1 / (1/167 - 1/980) = 201 ohm. The pair's transconductance across the tank is gm = (gm,n + gm,p) / 2, and its output conductance is (gds,n + gds,p) / 2.

The locked loop_gain row reads the startup bench, which forms 1 - Re(Y_on) / Re(Y_off). With the core off, Y_off is the tank alone, so the row reads -Re(Y_core) x 201 ohm, the last column below. The plan's own form is gm x 167 ohm. Both describe the same circuit, and they differ only in where the pair's gds is booked.

| corner | gm (mS) | pair gds (mS) | gm x 167 ohm | gm x Rp with the bench's gds | -Re(Y) at 1.6 GHz (mS) | -Re(Y) x 201 ohm |
|---|---|---|---|---|---|---|
| tt_hot | 15.24 | 1.19 | 2.55 | 2.47 | 13.69 | 2.75 |
| ss_hot | 15.06 | 0.98 | 2.52 | 2.53 | 13.73 | 2.76 |
| ff_hot | 15.32 | 1.51 | 2.56 | 2.36 | 13.46 | 2.71 |

In the row's form the core clears 2.5 by 8 % at ff_hot. In the plan's form it clears it by less than 3 %, and with the pair's gds as the bench measures it the figure falls under 2.5 at tt_hot and ff_hot. Treat 2.71 as the working figure only until the startup bench reads the real tank.

The design review asks the clean design to keep enough margin that a halved NMOS pair does not fail the 2.5 row (Design review of the lo4band plan, finding 7). This core does not have it. With MN1 and MN2 at 80 um, -Re(Y) x 201 ohm falls to 2.27 at tt_hot, 2.27 at ss_hot and 2.23 at ff_hot, 17 % to 18 % below the clean core, from `tclsh benches/core_op.tcl -set MN1,MN2:W=80,nf=16 -out build/core_op_halved`. The halved_nmos fault is still caught by `make check-startup`, which compares with the predicted loop gain.

The swing estimate is also short. With 4/pi x Itail x 167 ohm the tail currents at 125 C give 0.778 V at tt_hot, 0.766 V at ss_hot and 0.788 V at ff_hot, against the 0.8 V row. The plan's 0.81 V assumed 3.8 mA. At ss_hot the core needs Rp of at least 174 ohm to reach 0.8 V. Only the osc bench measures the swing, so this is a warning and not a result.

## Pair capacitance

The plan leaves 0.37 pF to 0.45 pF of differential capacitance for the core at band 4 (DECOR architecture, First-cut budget). The lvt models use toxe = 4.15 nm for the NMOS and 4.23 nm for the PMOS, so Cox = 3.9 x 8.85 aF/um / toxe is about 8.2 fF/um2. One PMOS of 160 um x 0.35 um has 0.46 pF of oxide, and about two thirds of it, 0.30 pF, in saturation. One NMOS of 160 um x 0.15 um has 0.20 pF, and 0.13 pF in saturation. The bench's Cgg is 0.31 pF to 0.33 pF for the PMOS and 0.10 pF to 0.11 pF for the NMOS, whose effective length is shorter than drawn. Each tank node carries one gate of each pair, so the gates alone give about (0.30 + 0.13) / 2 = 0.22 pF across the tank. The drain junctions, and the gate-drain capacitance that a cross-coupled pair puts directly across outp and outn, bring the total to what the bench measures.

On the schematic the bench measures 0.419 pF to 0.439 pF at 1.6 GHz, with the same figure at 2.5 GHz. That leaves only 11 fF at ff_hot for the core's own wiring, and the layout's wiring takes about 78 fF. The extracted core measures 0.498 pF to 0.518 pF and does not fit the budget at any corner (see "Extracted core"). The PMOS gates are the largest term.

## Equal gm is out of reach inside the capacitance budget

The plan sizes the two pairs for equal gm at the common mode, which keeps the waveform symmetric and lowers the 1/f3 corner. The sizing sweep found that this cannot be done inside the capacitance budget, and the variant run below measures it again. Both pairs carry the same current, so the PMOS can match the NMOS only by width. At 0.35 um the pfet_01v8_lvt gives far less gm per unit of gate capacitance than the nfet_01v8_lvt at 0.15 um. At tt with the final sizes it gives 27.5 mS/pF against 256 mS/pF, about nine times less.

The variant run `tclsh benches/core_op.tcl -set MN1,MN2:W=40,nf=8 -set MP1,MP2:W=400,nf=80 -out build/core_op_variant` comes close to equal gm.

| figure at tt | variant, NMOS 40 um, PMOS 400 um | final, both 160 um |
|---|---|---|
| gm,n (mS) | 14.63 | 27.36 |
| gm,p (mS) | 13.03 | 8.93 |
| gm,p / gm,n | 0.89 | 0.33 |
| Cgg of one PMOS (pF) | 0.673 | 0.325 |
| differential C at 1.6 GHz (pF) | 0.555 | 0.431 |
| -Re(Y) at 1.6 GHz (mS) | 12.23 | 16.41 |

The PMOS of 400 um reaches 13.0 mS beside 14.6 mS for the NMOS of 40 um, and its 0.67 pF of gate capacitance takes the core to 0.555 pF, 0.105 pF over the top of the budget. Its loop gain is lower too, because the narrow NMOS gives up more gm than the wide PMOS adds. At 125 C -Re(Y) x 201 ohm is 2.05 at tt_hot, 2.09 at ss_hot and 1.93 at ff_hot, all under 2.5.

The core is therefore sized for loop gain inside the capacitance budget, with gm,p / gm,n of 0.30 to 0.35 across the corners. The plan's symmetry and 1/f3 argument is not met. Expect a higher 1/f3 corner than a balanced core would have. The pnoise bench at 1 MHz offset will show whether it reaches the phase-noise row.

## Operating point at the seven corners

These tables come from `tclsh benches/core_op.tcl`, run after `xschem/netlist.sh lo4band_core build/lo4band sim`. The bench writes the same figures to `build/core_op/table.md`, one row per corner. Vth,p and vdsat are magnitudes.

| corner | Idd (mA) | Itail (mA) | Itail/Iref | Vcm (V) | Vgs,n (V) | Vsg,p (V) | Vth,n (V) | Vth,p (V) | Vsd,tail (V) | vdsat,tail (V) | Vsd,MR (V) | needed (V) | margin (mV) | headroom |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.639 | 3.539 | 35.4 | 0.676 | 0.676 | 0.696 | 0.585 | 0.337 | 0.428 | 0.134 | 1.091 | 1.556 | +244 | holds |
| tt_cold | 3.534 | 3.434 | 34.3 | 0.703 | 0.703 | 0.759 | 0.645 | 0.475 | 0.338 | 0.116 | 1.200 | 1.628 | +172 | holds |
| tt_hot | 3.758 | 3.658 | 36.6 | 0.645 | 0.645 | 0.604 | 0.498 | 0.136 | 0.551 | 0.157 | 0.930 | 1.456 | +344 | holds |
| ss_cold | 3.448 | 3.348 | 33.5 | 0.744 | 0.744 | 0.843 | 0.679 | 0.582 | 0.213 | 0.117 | 1.216 | 1.754 | +46 | holds |
| ss_hot | 3.703 | 3.603 | 36.0 | 0.684 | 0.684 | 0.683 | 0.524 | 0.243 | 0.432 | 0.158 | 0.948 | 1.576 | +224 | holds |
| ff_cold | 3.595 | 3.495 | 35.0 | 0.660 | 0.660 | 0.677 | 0.609 | 0.366 | 0.464 | 0.115 | 1.183 | 1.502 | +298 | holds |
| ff_hot | 3.807 | 3.707 | 37.1 | 0.604 | 0.604 | 0.528 | 0.470 | 0.029 | 0.668 | 0.156 | 0.911 | 1.337 | +463 | holds |

| corner | gm,n (mS) | gds,n (mS) | gm,p (mS) | gds,p (mS) | gm,p/gm,n | Cgg,n (pF) | Cgg,p (pF) | G 1.6 GHz (mS) | C 1.6 GHz (pF) | G 2.5 GHz (mS) | C 2.5 GHz (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27.36 | 1.63 | 8.93 | 0.83 | 0.33 | 0.107 | 0.325 | -16.41 | 0.431 | -16.39 | 0.431 |
| tt_cold | 30.83 | 1.80 | 10.40 | 0.86 | 0.34 | 0.109 | 0.318 | -18.64 | 0.426 | -18.62 | 0.426 |
| tt_hot | 23.07 | 1.43 | 7.41 | 0.95 | 0.32 | 0.105 | 0.329 | -13.69 | 0.436 | -13.67 | 0.436 |
| ss_cold | 30.02 | 1.52 | 10.58 | 0.79 | 0.35 | 0.109 | 0.308 | -18.52 | 0.419 | -18.50 | 0.419 |
| ss_hot | 22.47 | 1.18 | 7.65 | 0.77 | 0.34 | 0.106 | 0.324 | -13.73 | 0.433 | -13.70 | 0.433 |
| ff_cold | 31.43 | 2.15 | 10.04 | 0.94 | 0.32 | 0.108 | 0.327 | -18.55 | 0.431 | -18.53 | 0.431 |
| ff_hot | 23.61 | 1.74 | 7.04 | 1.27 | 0.30 | 0.104 | 0.334 | -13.46 | 0.439 | -13.43 | 0.439 |

The PMOS threshold falls steeply with temperature in the kit's lvt model, to 0.03 V at ff_hot. The pair still holds its common mode at 0.60 V there, and Vsg,p is 0.53 V.

## Extracted core

You run the bench on the layout by extracting the core first and then giving the bench `-extracted`.

```
make build                                           # layout of the core
signoff extract signoff/lo4band.toml lo4band_core    # build/extracted/lo4band_core.spice
tclsh benches/core_op.tcl -extracted                 # build/core_op_extracted/table.md
```

The extracted netlist has the same `.subckt` line and ports as the schematic. Magic writes every finger as its own device, X0 to X283, with w = 5 um for the pairs and w = 20 um for the mirror, and the common source of the PMOS pair as net `tail`. The parasitics are capacitance only, so the netlist holds 15 wiring capacitors between nets and no wiring resistance. Supply drop in the layout is therefore not in it.

With `-extracted` the bench writes the same decks as before, without the device probes. No finger carries a schematic name such as MN1 or MT1, so gm, gds, Cgg, Vth and the tail's vdsat read n/a in its table. The headroom line needs vdsat, so the bench does not judge it on this netlist. Its table says so and prints "not judged" where the schematic run prints the verdict. What it does report needs only node voltages, the supply current and the AC source.

| figure | on the extracted netlist |
|---|---|
| Idd, Itail, Itail/Iref | as on the schematic |
| Vcm = Vgs,n, Vsg,p, Vsd,tail, Vsd,MR | as on the schematic |
| G and C at 1.6 GHz and 2.5 GHz | as on the schematic |
| gm, gds, Cgg, Vth of the pairs | n/a |
| vdsat of the tail, headroom needed, margin | n/a, headroom not judged |

The extracted form is checked line by line. The bench fails with one line and a non-zero exit on a `.subckt` with other ports, a device or capacitor line it cannot read, a finger without w, l or ad, a netlist without the net `tail`, or a netlist in schematic form. Without `-extracted` it refuses an extracted netlist and tells you to give the option. You cannot combine `-extracted` with `-set`, because there is no instance name to override.

The table compares the two runs. The schematic figures come from `tclsh benches/core_op.tcl`, run after `xschem/netlist.sh lo4band_core build/lo4band sim`, and the extracted figures from `tclsh benches/core_op.tcl -extracted`, run after the extraction above.

| corner | Idd schematic (mA) | Idd extracted (mA) | Vcm schematic (V) | Vcm extracted (V) | C 1.6 GHz schematic (pF) | C 1.6 GHz extracted (pF) | C added (fF) | G 1.6 GHz schematic (mS) | G 1.6 GHz extracted (mS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.639 | 3.641 | 0.676 | 0.675 | 0.431 | 0.510 | +79 | -16.41 | -16.67 |
| tt_cold | 3.534 | 3.535 | 0.703 | 0.702 | 0.426 | 0.505 | +79 | -18.64 | -18.97 |
| tt_hot | 3.758 | 3.759 | 0.645 | 0.644 | 0.436 | 0.515 | +79 | -13.69 | -13.89 |
| ss_cold | 3.448 | 3.444 | 0.744 | 0.745 | 0.419 | 0.498 | +79 | -18.52 | -18.83 |
| ss_hot | 3.703 | 3.701 | 0.684 | 0.686 | 0.433 | 0.511 | +78 | -13.73 | -13.92 |
| ff_cold | 3.595 | 3.600 | 0.660 | 0.656 | 0.431 | 0.511 | +80 | -18.55 | -18.88 |
| ff_hot | 3.807 | 3.812 | 0.604 | 0.600 | 0.439 | 0.518 | +79 | -13.46 | -13.65 |

The operating point does not move. Idd stays within 5 uA and Vcm within 4 mV of the schematic at every corner. At ss_cold Vsd,tail is 0.212 V against 0.213 V on the schematic. The bench cannot turn that into a margin, so the 46 mV in "Headroom at ss and -40 C" is still the schematic's figure.

The layout adds 78 fF to 80 fF of differential capacitance, and the extracted core measures 0.498 pF to 0.518 pF at 1.6 GHz, with the same figure at 2.5 GHz. That is 48 fF over the top of the plan's 0.37 pF to 0.45 pF core budget at ss_cold and 68 fF over it at ff_hot. The core does not fit its budget at any corner.

Almost all of the increase is wiring. A run with the 15 capacitors taken out of the extracted netlist measures 0.420 pF to 0.441 pF, 1 fF to 3 fF above the schematic, so the fingers' own junctions match what the schematic assumed and the wiring alone adds 77 fF to 78 fF. That run is `mkdir -p build/extracted_nowiring && grep -v '^C' build/extracted/lo4band_core.spice > build/extracted_nowiring/lo4band_core.spice` followed by `tclsh benches/core_op.tcl -extracted -netlist build/extracted_nowiring/lo4band_core.spice -out build/core_op_extracted_nowiring`. The bench also sums the wiring capacitors by hand and prints the result in its table's header, with every net other than outp and outn taken as AC ground. The tail counts as one, because it is a virtual ground for the differential signal.

| wiring path | capacitors in the extracted netlist (fF) | across outp and outn (fF) |
|---|---|---|
| outp to outn | 29.8 | 29.8 |
| outp and outn to vss | 48.9 and 48.4, in series | 24.3 |
| outp and outn to tail | 46.5 and 46.9, in series | 23.4 |
| outp and outn to vdd and ibias | under 0.5 each | under 0.1 |
| total | | 77.5 |

The three paths are of the same size, so no single route accounts for the overrun. To bring the core back inside 0.45 pF at ff_hot you must remove about 68 fF, close to nine tenths of the wiring. Until the layout does that, or the budget moves, carry the extracted 0.52 pF into the band-4 capacitance. On the plan's first-cut figures band 4 closes with about 0.25 pF to spare once the tuning range is spread over the branches (DECOR architecture, First-cut budget), so the overrun comes out of that spare. That is a hand figure, and no tuning solve has been run with the extracted core.

The extracted core also has 1.4 % to 1.8 % more negative conductance than the schematic at every corner, for example -13.89 mS against -13.69 mS at tt_hot, with the wiring capacitors in or out. The cause has not been traced. At 125 C it raises -Re(Y) x 201 ohm to 2.79 at tt_hot, 2.80 at ss_hot and 2.74 at ff_hot.

## Tail steps

The tail can step its current with the thermometer lines, so that every band runs near the same swing and band 4, where the capacitance budget is tightest, runs on less current and so on less large-signal capacitance (DECOR architecture, section The block). The sizes give the tail that is on in every band, band 4's tail, as `core_tail_fingers`. `core_tail_step1`, `core_tail_step2` and `core_tail_step3` are the fingers that lines t1, t2 and t3 add. Each step is 0 or a multiple of 8 fingers, because half of its units sit on each side of the reference in each of the two mirror rows.

| code (b1, b0) | band | tail fingers on |
|---|---|---|
| 00 | 4 | core_tail_fingers |
| 01 | 3 | core_tail_fingers + core_tail_step1 |
| 10 | 2 | band 3's + core_tail_step2 |
| 11 | 1 | band 2's + core_tail_step3 |

### Circuit

Each step switches the gate of its segment and not its drain. A switch in series with the tail would take Vsd that the tail does not have, since the pair leaves it only 0.213 V at ss_cold (Design review of the lo4band plan, finding 20). Step k adds the devices below. Every device but the segment takes the plan's logic sizes, since no switch carries DC current. A step of 0 leaves out all of them but the line's inverter, so the core keeps its ports whatever the sizes.

| instance | device | D | G | S | B | W | L | nf |
|---|---|---|---|---|---|---|---|---|
| MTSk | pfet_01v8 | tail | gk | vdd | vdd | step fingers x core_mirror_finger_w | core_mirror_l | step fingers |
| MPSk | pfet_01v8 | gk | tkb | ibias | vdd | logic_pmos_w | logic_l | 1 |
| MNSk | nfet_01v8 | gk | tk | ibias | vss | logic_nmos_w | logic_l | 1 |
| MUSk | pfet_01v8 | gk | tk | vdd | vdd | logic_pmos_w | logic_l | 1 |
| MIPk | pfet_01v8 | tkb | tk | vdd | vdd | logic_pmos_w | logic_l | 1 |
| MINk | nfet_01v8 | tkb | tk | vss | vss | logic_nmos_w | logic_l | 1 |

While tk is high, MPSk and MNSk join gk to ibias, the diode's gate, and the segment mirrors the reference as the tail does. While tk is low, MUSk holds gk at vdd and the segment carries no current. A segment that would pass 1000 um is split into four instances, MTSk_1 to MTSk_4, as the tail is. The bank's decoder drives the lines. They leave the bank as outputs on its right and enter the core on its left, and the top sheet joins them by name.

The pass switch is a transmission gate and not a PMOS alone. ibias sits at 0.58 V at ss_cold and 0.89 V at ff_hot. A PMOS with its gate at 0 V and its body on vdd has only that much Vsg against a threshold that the body effect raises, so at the cold corners it hardly conducts. A one-off transient showed it on the stepped core's simulation netlist, with t1 and t2 high, outp and outn tied through 1 ohm, and t3 raised at 20 ns and lowered at 500 ns. It ran at the seven corners once as drawn and once with MNS1 to MNS3 taken out, from decks in `build/tailsteps/exp` that the project does not keep. Without the NMOS, step 3 did not turn on within 480 ns at tt_cold, ss_cold and ff_cold, and at tt it reached 3.32 mA of its 3.62 mA. With the transmission gate the supply current settled within 1 % of its step 52 ns to 81 ns after t3 rose and 12 ns to 18 ns after it fell, at every corner. At DC the PMOS alone leaves gk 3.7 mV above ibias at ss_cold. With the transmission gate the bench's "step gates" column reads at most 0.17 mV, at ff_hot, where the off pull-ups leak most.

### Layout

`layout/core.tcl` reads the three steps and the logic sizes with the other core keys, and refuses a step that is not 0 or a multiple of 8. Each mirror row is now a line of pieces on their own diffusions, 1 um apart. The centre piece holds the tail that is on in every band with the reference in its middle, as the whole row did before. Each step has one piece on each side of it, step 1 nearest the centre, so every step shares the reference's centroid. The source and drain buses run across the gaps on met2, and the tail spine and the ties to the ring are as before. Each piece's gate bars in both rows go to a met3 spine over the piece, so that gk stays apart from ibias. The bias spine stands near the centre piece's right end, and each step's spine is placed clear of it and of the tail spine.

The spines run up past the mirror's ring and climb on met4 to a band of met3 tracks, one for each of ibias, the step lines, t1b to t3b and t1 to t3. Above the tracks a small logic row holds the NMOS (the inverters and the pass NMOS) in a p-tap ring on the left, and the PMOS in an n-tap ring and n-well of their own on the right. Every device terminal drops to its track on met2. The PMOS ring is tied to the mirror's ring, which is vdd, on met1. vss comes up from the NMOS pair's ring on a met4 line that runs outside the mirror's n-well, 11 um from the outp spine with every step at 0 and 15 um with three steps. Ports t1, t2, t3 and ibias sit on the left ends of their tracks, on met3.

The pairs, the tank spines and the outp and outn wiring are drawn as before, so their length does not change. In `layout/bank.tcl` lines t1 to t3 continue on met3 from the decoder's tracks to the bank's right edge, below the rows, and are ports there.

| sizes | core area (um2) |
|---|---|
| tail 152 with no steps, the layout before this change | 4647 |
| tail 152, every step at 0 | 5732 |
| tail 120, steps 16, 0 and 16 | 6301 |
| tail 96, steps 16, 16 and 24 | 6593 |

The logic row and its tracks take about 1100 um2. With three steps the gaps between the pieces widen the mirror by about 8 um.

### Runs

These runs use a copy of `build/lo4band/sizes.tcl` with `core_tail_fingers 96` and steps of 16, 16 and 24, in `build/tailsteps/sizes.tcl`, so that band 1 has today's 152 fingers. They were made before the solve chose its steps. `decor size vco` now writes a tail of 104 fingers with steps of 8, 16 and 24, the same 152 in band 1, and the committed schematics under `xschem/` hold those. signoff's lvs and drc pass on that core in the clean-clone CI run of the guide *CI time budget*, with 27 devices, as on the trial sizes below. The cells were written by `::decor::xschem::write_cells` from that file's set lines, into `build/tailsteps/xschem`, and then run through the commands below.

```
for cell in lo4band_core lo4band_bank; do sh xschem/netlist.sh build/tailsteps/xschem/$cell.sch build/tailsteps; done
sh xschem/netlist.sh build/tailsteps/xschem/lo4band_core.sch build/tailsteps sim
CORE_SIZES=build/tailsteps/sizes.tcl CORE_OUT=build/tailsteps/layout magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null
BANK_SIZES=build/tailsteps/sizes.tcl BANK_OUT=build/tailsteps/layout magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl < /dev/null
$PYTHON_EXE checks/structure.py --check rings build/tailsteps/layout/lo4band_core.gds
signoff run build/proto/tailsteps.toml --only drc,lvs,pex
tclsh benches/core_op.tcl -netlist build/tailsteps/sim/lo4band_core.spice -out build/tailsteps/core_op
mkdir -p build/tailsteps/extracted && cp build/signoff/lo4band/netlists/lo4band_core.spice build/tailsteps/extracted/
tclsh benches/core_op.tcl -extracted -netlist build/tailsteps/extracted/lo4band_core.spice -out build/tailsteps/core_op_extracted
```

`build/proto/tailsteps.toml` is `signoff/lo4band.toml` with its lo4band_core and lo4band_bank cells pointed at `build/tailsteps`, and the other cells and the faults left out. It keeps the name lo4band, so that the open list applies. The core with every step at 0, and a tail of 120 with steps of 16, 0 and 16, were drawn and checked the same way. `make structure` passed on all four cells drawn from the stepped sizes, with CORE_SIZES, BANK_SIZES, VARACTOR_SIZES and SPIRAL_SIZES and their OUT folders pointed at a copy of them.

| check | tail 96, steps 16, 16, 24 | every step at 0 | steps 16, 0, 16 |
|---|---|---|---|
| LVS, lo4band_core | 27 devices and 8 ports match | 15 devices and 8 ports match | 23 devices and 8 ports match |
| LVS, lo4band_bank | 37 devices and 10 ports match | not run | not run |
| DRC, the kit's KLayout deck and Magic's full rules | no violation in either cell | no violation | no violation |
| guard rings | PASS | PASS | PASS |

### Results

The schematic's supply current in each band, from `tclsh benches/core_op.tcl -netlist build/tailsteps/sim/lo4band_core.spice -out build/tailsteps/core_op`, is below. Band 1 runs today's current, within 7 uA of the same core with no steps at every corner. Band 1's tail current stays under its 3.895 mA limit by 0.21 mA at ff_hot, the corner with the most.

| corner | Idd band 1 (mA) | band 2 (mA) | band 3 (mA) | band 4 (mA) | Itail/Iref band 1 | band 4 | against drawn band 1 | band 4 | Vsd,tail band 1 (V) | band 4 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.622 | 3.084 | 2.723 | 2.359 | 35.2 | 22.6 | -7.3 % | -5.9 % | 0.395 | 0.502 |
| tt_cold | 3.516 | 2.996 | 2.646 | 2.293 | 34.2 | 21.9 | -10.1 % | -8.6 % | 0.310 | 0.401 |
| tt_hot | 3.738 | 3.183 | 2.809 | 2.433 | 36.4 | 23.3 | -4.3 % | -2.8 % | 0.512 | 0.641 |
| ss_cold | 3.414 | 2.926 | 2.590 | 2.248 | 33.1 | 21.5 | -12.8 % | -10.5 % | 0.187 | 0.273 |
| ss_hot | 3.682 | 3.139 | 2.772 | 2.402 | 35.8 | 23.0 | -5.7 % | -4.1 % | 0.393 | 0.520 |
| ff_cold | 3.580 | 3.047 | 2.689 | 2.329 | 34.8 | 22.3 | -8.4 % | -7.1 % | 0.435 | 0.529 |
| ff_hot | 3.784 | 3.221 | 2.842 | 2.461 | 36.8 | 23.6 | -3.1 % | -1.6 % | 0.629 | 0.759 |

The extracted core, from the last command above, gives the same currents within 5 uA and the same ratios within 0.2 points. As a hand check, band 4's tail current over band 1's at tt is 2.259 / 3.522 = 0.641, against the width ratio 96 / 152 = 0.632. They differ by 1.5 %, because band 4's tail sits at 0.1 V more Vsd and so loses less to channel-length modulation. `tests/core_op.test` holds this ratio within 3 %.

The plan asks the mirror to hold its ratio within 2 % in every state. The bench reports the ratio against the drawn widths in each band and does not judge it. The plain mirror misses it in every band, at -1.6 % to -12.8 %, and at one corner the figure moves by up to 2.3 points between band 1 and band 4 (ss_cold). A longer tail channel or a replica diode, as the plan gives, is what settles it.

The steps add no measurable capacitance to the tank. At 1.6 GHz the extracted core with steps measures 0.03 fF to 0.06 fF more differential capacitance than the previous core at every corner, for example 0.4503 pF against 0.4502 pF at tt, and the same negative conductance within 0.02 mS. The bench's sum of the wiring across outp and outn is 68.2 fF against 68.1 fF. The previous core is the layout that `layout/core.tcl` drew from today's sizes before this change, extracted by `signoff run build/proto/tailsteps_old.toml --only lvs,pex` (that cell alone, against `build/lo4band/lo4band_core.spice`) and run through the bench as it stood before this change. Both are taken in band 1. No bench yet takes the core's capacitance in the lower bands, where its smaller current is meant to lower it.

## Open points

| item | state | what settles it |
|---|---|---|
| headroom at ss_cold | holds with 46 mV on the schematic. The extracted Vsd,tail is 0.212 V, 1 mV below the schematic, but the extracted run has no vdsat to judge it | a vdsat of the tail on the extracted netlist, and the supply drop, which a capacitance-only extraction leaves out |
| tail current | 3.35 mA to 3.71 mA, under the 3.8 mA the plan's swing line assumed | a choice between current at ss and the 4 mA row at ff_hot |
| swing at 125 C | estimate of 0.77 V to 0.79 V with Rp = 167 ohm | the osc bench |
| loop gain at 125 C | 2.71 to 2.76 in the row's form, under the 3.05 that finding 7 asks for | the startup bench with the real tank |
| equal gm | not met, gm,p / gm,n = 0.30 to 0.35 | the pnoise bench |
| core capacitance after layout | 0.498 pF to 0.518 pF extracted, 48 fF to 68 fF over the 0.45 pF top of the core budget. The wiring adds about 78 fF | shorter or wider-spaced outp and outn routes in the core's layout, or a band-4 solve that carries the extracted figure |
| mirror ratio in every band | the plan's 2 % is not judged. The ratio against drawn is -1.6 % to -12.8 % and moves by up to 2.3 points between bands | a longer tail channel or a replica diode held at the tail's Vsd |
| tail steps | drawn, and LVS- and DRC-clean on test sizes. The solve writes every step as 0 | the solve's choice of steps, and the osc and startup benches in every band |
| core capacitance in bands 2 to 4 | not measured | an admittance run in each band |
