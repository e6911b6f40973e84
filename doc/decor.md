# DECOR user guide

DECOR sizes the switched-bank LC VCO lo4band from its band plan. This guide covers `decor tank`, `decor fom` and `decor spiral`. The guide *decor size vco* covers the sizing of the whole block. The commands `decor noise`, `decor cace` and `decor size cp` are not written yet. Each of them stops with one line that names its open row in `signoff/pending`.

## Calling DECOR

You can call DECOR in three ways, and each one runs the same code.

| from | how |
|---|---|
| a shell | `bin/decor tank -L 2.3n -bands '0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5' -branches 2` |
| tclsh | `lappend auto_path lib; package require decor`, then `decor tank -L 2.3n -bands {0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5} -branches 2` |
| the xschem console | `package require decor`, then the same call. The project's `xschem/xschemrc` puts `lib/` on the package path. |

In Tcl each command prints its report and returns a dict, so a script can read any figure with `dict get`. The procedures behind the commands return the same dicts without printing. They are `::decor::tank::compute`, `::decor::fom::from_power`, `::decor::fom::from_fom` and `::decor::spiral::compute`.

From a shell, `bin/decor` prints the report on standard output. A DECOR error prints one line on standard error and exits 1. Any other Tcl error prints its stack and exits 2.

## Numbers

Every option takes a number with an optional SI prefix. The prefixes are case-sensitive.

| prefix | scale |
|---|---|
| f | 1e-15 |
| p | 1e-12 |
| n | 1e-9 |
| u | 1e-6 |
| m | 1e-3 |
| k | 1e3 |
| M, meg | 1e6 |
| G | 1e9 |

So `-offset 1M` is 1 MHz and `1m` is one thousandth. SPICE reads M as milli, but that rule holds only inside decks, never in DECOR's options. A number takes no unit letters, so `2.3n` is accepted and `2.3nH` is refused. A bare number is read in the unit that the option names. Band edges are in GHz, spiral lengths in um, and everything else is in base SI units.

A value that is empty, garbled, doubled in its prefix (`1MM`, `2.3nn`), a bare prefix (`n`), `nan` or `inf` stops the command with one line that names the option. So do an unknown option, a missing required option and an option given twice.

## decor tank

`decor tank` applies the resonator arithmetic of the reference paper (Section II.A, eq. 1 and Table I) to a band plan.

| option | meaning |
|---|---|
| `-L` | tank inductance, in H |
| `-bands` | band edges as low and high pairs, lowest band first, in GHz when bare |
| `-branches` | number of switched branches, 2 |
| `-range` | optional varactor range in F. Without it, eq. 1 sets the range. |

The bands must come lowest first, each with its low edge first, and no band may start inside the one below it. Two branches select four bands, so `-bands` must hold four pairs.

The report gives these results.

| result | how it is found |
|---|---|
| Ctotal,max and Ctotal,min | 1 / (omega² L) at the lowest and the highest edge |
| step of each band | C at its low edge less C at its high edge |
| varactor range | eq. 1, the largest step of any band, unless `-range` sets it |
| branch 1 | the capacitance that puts code 01's top edge on the second band's top edge, with the varactor at its minimum |
| branch 2 | Ctotal,max less Ctotal,min, as the paper sizes it |
| step table | whether the range covers each band's step |
| code table | each code's frequency span against its band, with the shortfall below the low edge and above the high edge |
| least range | the least varactor range that two additive branches need, first with the fixed capacitance at Ctotal,min, then with a fixed capacitance that may be smaller |

Codes are written (b1, b0). Branch 1 switches with b0 and branch 2 with b1, so code 00 selects the highest band, 01 the next, 10 the one below and 11 the lowest. That is the order of lo4band's plan.

The command fails when the range does not cover a band's step. It prints both tables first, and its error line names each such band and ends in "not covered". The code table is a report only, because the paper's branches were not placed by two additive branches.

### The paper's plan

`bin/decor tank -L 2.3n -bands '0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5' -branches 2` prints these figures.

| figure | value | paper |
|---|---|---|
| Ctotal,max | 15.99 pF | 15.99 pF |
| Ctotal,min | 0.899 pF | 0.899 pF |
| varactor range (eq. 1) | 3.469 pF, from band 1 (0.83 to 0.938 GHz) | the lower GSM band |
| branch 1 | 1.356 pF | 1.5 pF in Table I |
| branch 2 | 15.09 pF | 15 pF in Table I |
| least range with two additive branches | 3.618 pF | |

| code | band (GHz) | code's span (GHz) | shortfall | result |
|---|---|---|---|---|
| 00 | 2.27 to 3.5 | 1.588 to 3.5 | none | covered |
| 01 | 1.69 to 2.21 | 1.387 to 2.21 | none | covered |
| 10 | 0.943 to 1.0 | 0.7524 to 0.83 | 170 MHz at the high edge | uncovered |
| 11 | 0.83 to 0.938 | 0.7274 to 0.7969 | 141 MHz at the high edge | uncovered |

Both GSM bands stay uncovered by any code. With the fixed capacitance at Ctotal,min, two additive branches would need 3.618 pF of varactor range, with branch 1 at 1.356 pF and branch 2 at 10.11 pF. The paper reports both GSM bands covered (Section II.B, Fig. 4), which this additive model of its branches does not reproduce.

### lo4band's windows

With the plan's first-cut 3.58 nH and the 15 MHz margins, `bin/decor tank -L 3.58n -bands '1.585 1.715 1.865 1.995 2.085 2.215 2.385 2.515' -branches 2` gives a varactor range of 0.4108 pF from band 1. Codes 10 and 11 are then uncovered. Two additive branches need 0.7151 pF with the fixed capacitance at 1.119 pF, and 0.4202 pF when the fixed capacitance may fall to 0.8237 pF. That second figure is the 0.42 pF of the plan's design review (finding 2). Either way, one varactor cannot tune all four bands inside band 4's budget, which is why `decor size vco` spreads the tuning range over the branches.

## decor fom

`decor fom` computes the oscillator figure of merit in the paper's form (Section II.B and Table II).

FOM = L(offset) - 20 log(f0 / offset) + 10 log(P / 1 mW)

This form is negative for any real oscillator. The benches and the locked limits print its negative, the positive form, so that "at least 175 dB" reads as a bound to reach.

| option | meaning |
|---|---|
| `-pn` | phase noise at the offset, in dBc/Hz, negative |
| `-f0` | carrier, in Hz |
| `-offset` | offset, in Hz, below the carrier |
| `-power` | supply power, in W. It gives the FOM in both forms. |
| `-fom` | a published FOM, in dB. It gives the supply power that the FOM implies. |

Give exactly one of `-power` and `-fom`. A FOM is always far from zero, so its sign tells the form. A negative `-fom` is read as the paper's form and a positive one as the positive form, and the report says which it read.

Each row of the paper's Table II implies the same supply power. For example, `bin/decor fom -pn -127.155 -f0 2.27G -offset 1M -fom -186.08` prints 6.6 mW, 8.196 dBm.

| f0 | phase noise at 1 MHz | FOM | implied power |
|---|---|---|---|
| 2.27 GHz | -127.155 dBc/Hz | -186.08 dB | 8.196 dBm |
| 3.5 GHz | -124.1 dBc/Hz | -186.786 dB | 8.195 dBm |
| 1.69 GHz | -122.885 dBc/Hz | -179.247 dB | 8.196 dBm |
| 2.21 GHz | -118.416 dBc/Hz | -177.108 dB | 8.196 dBm |
| 0.83 GHz | -120.236 dBc/Hz | -170.422 dB | 8.196 dBm |
| 1.0 GHz | -117.246 dBc/Hz | -169.05 dB | 8.196 dBm |

Each row comes from `bin/decor fom -pn PN -f0 F0 -offset 1M -fom FOM` with that row's values.

## decor spiral

`decor spiral` writes the met5 spiral's model. Its options, figures and subcircuit are in the guide *decor spiral*.

## Tests

| file | what it runs |
|---|---|
| `tests/units.test` | every prefix, M against m, bare scales, and the refused values |
| `tests/tank.test` | the paper's figures within 1 % (branch 2 within 3 %), Ctotal,max against a hand value, the shortfall of code 10, the least range against its closed form, the least range with its branches placing every code while 1 % less fits none, the 0.42 pF of lo4band, the range just under and just over band 1's step, eq. 1 with the largest step in the lowest and in the highest band, and the refused inputs |
| `tests/fom.test` | the six rows of Table II at 8.2 dBm within 0.05 dB, one row by hand, both forms against each other, a round trip, the sense of a power change, and the refused inputs |
| `tests/decor_cli.test` | `bin/decor` exit codes and its one-line errors, the commands not written yet, and `package require decor` with a `decor tank` call in xschem's console |
| `tests/spiral.test` | the spiral model, described in the guide *decor spiral* |

`make test-tank` runs the paper's `decor tank` call and the units, tank and fom tests. The planted fault eq1_min takes the smallest step for eq. 1 instead of the largest. That leaves bands 1 to 3 uncovered, so `make test-tank` must fail and print "not covered".
