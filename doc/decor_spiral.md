# decor spiral

`decor spiral` models the square met5 spiral of the lo4band tank. From the number of turns, the outer size, the track width and the space, it computes the spiral's inductance, resistance and capacitance, and it writes a coupled ladder subcircuit that the benches use in place of the spiral. The leads to the core and bank and the met4 underpass that brings the inner end out are part of the model.

The subcircuit is a model, not a field solution. It leaves out substrate loss, so the Q that it gives is an upper bound.

## Running it

Give the geometry in um. A length with an SI prefix is read in metres, so `300u` is also 300 um.

```
bin/decor spiral -turns 3 -outer 300 -width 20 -space 2 -lead 100 -freq 1.6G -temp 125 -out build/lo4band/spiral.spice
```

The command prints its figures as `name = value` lines, with the unit in the name, and writes the subcircuit to the `-out` file. It writes the file only after it has read every input and computed every figure, so a failed run leaves no file behind. You can call the same command from tclsh or the xschem console as `decor spiral ...` once you have run `package require decor`. `::decor::spiral::compute` takes the same options and returns the figures and the subcircuit text in a dict without printing anything.

| option | default | meaning |
|---|---|---|
| `-turns` | required | number of turns, a whole number of at least 1 |
| `-outer` | required | outer size of the square, um |
| `-width` | required | track width, um, at least met5's least width of 1.6 um |
| `-space` | required | space between turns, um, at least met5's least space of 1.6 um |
| `-sections` | 8 | ladder sections, from 8 to 128, or 1 for the lumped pi model |
| `-lead` | 0 | length of each of the two met5 leads, um, where 0 leaves the leads out |
| `-lead_pitch` | twice the width | centre distance of the two leads, um |
| `-temp` | 27 | temperature in C, from -55 to 175, for the printed figures and the subcircuit's default |
| `-freq` | 2.0G | frequency in Hz for the crowding factor and Q, with SI prefixes (`1.6G`) |
| `-name` | lo4band_spiral | name of the subcircuit |
| `-out` | none | file to write the subcircuit to |

The turns must leave an inner diameter wider than the space, because the innermost side stops one space short of the turn beside it. For 3 turns of 20 um at 2 um space the outer size must therefore exceed 130 um.

## What it computes

The centre line of the trace starts at the outer end and turns inwards. For 3 turns it has 12 straight segments, and for the example it is 2810 um long. The resistance and the plate capacitance follow from that length.

| figure | printed as | how |
|---|---|---|
| L of the turns | `l_wheeler_nh` | modified Wheeler with K1 = 2.34 and K2 = 2.75, where d_in = d_out - 2 n w - 2 (n - 1) s |
| L, second methods | `l_current_sheet_nh`, `l_partial_nh` | the current-sheet expression of Mohan et al. (c1 1.27, c2 2.07, c3 0.18, c4 0.13), and the sum of the segments' partial self and mutual inductances after Grover |
| underpass L | `l_underpass_nh` | partial self-inductance of a met4 bar as wide as the track, from the inner end under every turn to one space past the outer edge |
| lead L | `l_lead_self_nh`, `l_lead_mutual_nh`, `l_leads_nh` | loop inductance 2 (Lself - M) of the two leads |
| total L | `l_total_nh` | Wheeler L plus underpass and leads |
| DC R of the turns | `r_turns_30c_ohm`, `r_turns_ohm` | squares (length over width) times met5's sheet resistance, at 30 C and at `-temp` |
| underpass and lead R | `r_underpass_ohm`, `r_vias_ohm`, `r_leads_ohm` | met4 squares of the underpass with a via4 landing at each end, and met5 squares of the leads |
| total R | `r_total_30c_ohm`, `r_total_ohm`, `r_total_ac_ohm` | all parts at 30 C, at `-temp`, and at `-temp` and `-freq` with crowding in the turns |
| crowding | `f_crit_ghz`, `crowding` | Kuhn's estimate, omega_crit = 3.1 Rsheet(T) (W + S) / (mu0 W^2) and R/Rdc = 1 + 0.1 (omega/omega_crit)^2 |
| plate C to substrate | `c_plate_area_ff`, `c_plate_fringe_ff`, `c_plate_ff` | met5 area and both edges of the trace |
| turn-to-turn C | `side_by_side_um`, `c_turns_ff`, `c_turns_ladder_ff` | sidewall capacitance over the length that adjacent turns run side by side, and the part of it that the ladder carries |
| Q | `q_turns`, `q_total` | omega L / R at `-freq` and `-temp`, for the turns alone and with the leads and underpass |
| ladder | `sections`, `k_lines`, `k_largest` | sections, K lines written, and the largest coupling |

The kit values come from `$PDK_ROOT/sky130A`. The met5 and met4 sheet resistances are rm5 (28.5 mohm/sq) and rm4 of the typical corner in the combined rescap file. The temperature coefficients tc1 and tc2 and the reference temperature of 30 C belong to sky130_fd_pr__res_generic_m5 and res_generic_m4 in the continuous resistor models, and the via4 resistance is sw_rcvia4 of the nominal resistor parameters. The capacitances are the first `defaultareacap`, `defaultperimeter` and `defaultsidewall` lines for met5 in Magic's sky130A tech file (6.32 aF/um2, 38.85 aF/um, and 155 aF/um with an offset of 0.5 um). The sidewall term is the capacitance per um times the length, over the space plus the offset in um. The metal thicknesses and met5's least width and space come from the same tech file.

The continuous model's nominal met5 sheet resistance is 27.5 mohm/sq, 3.5 % lower than rm5, and the command prints it as `rsheet_m5_model_mohm`. The figures use rm5, the plan's value. The continuous model gives 3.41 ohm for each via4 cut, while the rescap file's rcvia4 is 0.38 ohm, so the via figure is the higher of the two. With 144 cuts on a 20 um landing the vias add about 0.05 ohm either way.

## The subcircuit

The ladder runs along the trace from `p` at the outer end to `n` through the underpass. Each of its sections holds an equal length of trace as two half inductors with the section's resistance between them. Every inductor carries its share of the partial-inductance matrix, scaled so that the turns add up to the Wheeler L, and K lines couple each pair of inductors by their mutual partial inductance. K lines below 1e-4 are left out, so ngspice prints a note that the set of K couplings is incomplete. The command fails when any coupling reaches 1 or the matrix is not positive definite.

Each section's plate capacitance goes to node 0 in the ratio 1:4:1 between its start, its middle and its end. This is Simpson's rule for a voltage that changes along the trace. With half of each section's plate at each of its ends, 8 sections store about 3 % more differential capacitance than 32, and the 1:4:1 split brings them to within a fraction of a percent. The turn-to-turn capacitance is split between the nodes of the sections that lie side by side. The leads and the underpass are series sections at the two ends, the lead to `p` first and the underpass and the lead to `n` last.

| port | function |
|---|---|
| `p` | outer end of the spiral, through the lead when `-lead` is given |
| `n` | inner end, through the met4 underpass and the lead |

| parameter | default | meaning |
|---|---|---|
| `temp` | the value of `-temp` | temperature in C for every resistance, through tc1 and tc2 about 30 C |
| `freq` | the value of `-freq` | frequency in Hz for Kuhn's factor in the turns, where 0 gives their DC resistance |

The parameters let a bench pass its own temperature and band frequency, for example `x1 outp outn lo4band_spiral temp={125} freq=1.6e9`. The resistances follow `temp` and not the simulator's temperature, because ngspice evaluates them when it reads the deck and does not give `temper` to parameters. Pass the bench's temperature to every instance. No instance in the subcircuit carries `m=`.

## Figures for two spirals

The first spiral is the first-cut budget's example. The second is the 4-turn spiral of 260 um outer size and 15 um tracks that the budget after the core's first cut names. Both runs use 100 um leads at the default pitch and take R at 125 C and 1.6 GHz, the band-1 corner where the swing row is tightest. The figures come from these commands.

```
bin/decor spiral -turns 3 -outer 300 -width 20 -space 2 -lead 100 -freq 1.6G -temp 125 -out build/doc/spiral_3t.spice
bin/decor spiral -turns 4 -outer 260 -width 15 -space 2 -lead 100 -freq 1.6G -temp 125 -out build/doc/spiral_4t.spice
```

| figure | 3 turns, 300 um, 20 um, 2 um | 4 turns, 260 um, 15 um, 2 um |
|---|---|---|
| inner diameter | 172 um | 128 um |
| trace length, squares | 2810 um, 140.5 | 3087 um, 205.8 |
| L, Wheeler | 3.578 nH | 4.716 nH |
| L, current sheet | 3.544 nH | 4.662 nH |
| L, sum of partial inductances | 3.460 nH | 4.556 nH |
| underpass L (88 um and 85 um of met4) | 0.047 nH | 0.050 nH |
| leads, loop L | 0.072 nH | 0.074 nH |
| total L | 3.697 nH | 4.839 nH |
| R of the turns at 30 C | 4.004 ohm | 5.865 ohm |
| R of the turns at 125 C | 5.309 ohm | 7.776 ohm |
| Kuhn's factor at 1.6 GHz and 125 C | 1.385 | 1.204 |
| R of the turns at 1.6 GHz and 125 C | 7.35 ohm | 9.36 ohm |
| underpass and leads at 125 C | 0.33 ohm and 0.38 ohm | 0.45 ohm and 0.50 ohm |
| total R at 1.6 GHz and 125 C | 8.06 ohm | 10.31 ohm |
| plate C to substrate | 573.5 fF | 532.5 fF |
| turn-to-turn C | 106.1 fF | 131.7 fF |
| Q of the turns at 1.6 GHz and 125 C | 4.89 | 5.06 |
| Q with leads and underpass | 4.61 | 4.72 |

The example meets the first-cut budget's figures within 3 %, with 3.58 nH, 4.00 ohm at 30 C and 0.574 pF against 0.58 pF. Its crowding factor is the second review's 1.385. The budget counts 142 squares, and the centre line of the trace gives 140.5.

## How the model is checked

`tclsh tests/spiral.test` compares each kind of figure with a hand calculation worked in the test and simulates the written ladder in ngspice, one thread and one folder per run under `build/tests/spiral/`. It prints the ngspice figures as it runs, and the ones below come from that run.

| check | result |
|---|---|
| ladder of the example with 100 um leads, L at 1 MHz against the printed 3.697 nH | 3.696 nH |
| the same ladder's R at 1 MHz, at temp 27 and temp 125 with freq 0, against the printed 4.496 ohm and 6.014 ohm | 4.496 ohm and 6.014 ohm |
| the same at temp 125 and freq 1.6 GHz, against the printed crowded total of 8.056 ohm | 8.056 ohm |
| differential capacitance from the resonance with 1.1 pF, 8 sections against 32 | 60.69 fF and 60.69 fF |
| the same for the pi model | 140.6 fF |
| the 32-section ladder with its turn-to-turn capacitors removed | 48.11 fF |

The pi model stores 2.9 times the plate alone of the 32-section ladder, the factor of three that the architecture reports, and 2.3 times the whole ladder with its turn coupling.

## The pi model

`-sections 1` writes the lumped pi model, with the Wheeler L and the R in series and half the plate at each end. It is useful for a first look by hand. Do not let it stand in a bench, because half the plate at each end puts about three times the differential capacitance across the tank that the graded voltage along the trace stores, and every bench would then run low in frequency. The subcircuit's header says so. The pi model carries no turn-to-turn capacitance.

## Errors

Every check fails with one line on stderr and exit status 1, and no file is written. The command fails on a missing, unknown or repeated option, on a number it cannot read, on turns that do not fit inside the outer size, on a width or space below met5's least, on a lead gap below met5's least space, on `-sections` other than 1 or 8 to 128, on a temperature outside -55 C to 175 C, on a frequency that is not positive and on a name that is not a subcircuit name. It also fails when `PDK_ROOT` is not set, when a kit file cannot be read and when a kit value is missing, garbled or not positive.

## What the model leaves out

- Substrate loss and eddy currents in the substrate, so the model's Q is an upper bound.
- Any field solution. L comes from closed forms and partial inductances, and the capacitances from Magic's extraction coefficients.
- met4 strapped under the turns. The model is a single met5 track.
- Coupling between the underpass or the leads and the turns, and the underpass's capacitance to the turns it crosses.
- Capacitance of the leads and the underpass.
- Crowding in the leads and the underpass, which carry their DC resistance at the bench's temperature.
- A finer crowding estimate. Kuhn's term is applied over the whole trace, although the outer turn sees less field than the inner ones, so the true factor is more likely lower.
- Skin effect through the thickness. At 1.6 GHz and 125 C the skin depth is about twice met5's 1.26 um.
- Turn-to-turn capacitance between points of one half section, which the ladder cannot place. For the two spirals above none is lost, and the printed `c_turns_ladder_ff` shows what the ladder carries.
