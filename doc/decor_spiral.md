# decor spiral

`decor spiral` models the square met5 spiral of the lo4band tank. From the number of turns, the outer size, the track width and the space, it computes the spiral's inductance, resistance and capacitance, and it writes a coupled ladder subcircuit that the benches use in place of the spiral. The leads to the core and bank and the met4 underpass that brings the inner end out are part of the model. With `-strap 1` every turn carries a met4 track under its met5 track, and the model takes the two layers in parallel.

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
| `-strap` | 0 | 1 puts a met4 strap under every turn, 0 leaves the turns on met5 alone |
| `-sections` | 8 | ladder sections, from 8 to 128, or 1 for the lumped pi model, or 0 for the figures without a subcircuit |
| `-lead` | 0 | length of each of the two met5 leads, um, where 0 leaves the leads out |
| `-lead_pitch` | twice the width | centre distance of the two leads, um |
| `-temp` | 27 | temperature in C, from -55 to 175, for the printed figures and the subcircuit's default |
| `-freq` | 2.0G | frequency in Hz for the crowding factor and Q, with SI prefixes (`1.6G`) |
| `-name` | lo4band_spiral | name of the subcircuit |
| `-out` | none | file to write the subcircuit to |

The turns must leave an inner diameter wider than the space, because the innermost side stops one space short of the turn beside it. For 3 turns of 20 um at 2 um space the outer size must therefore exceed 130 um.

## The met4 strap

With `-strap 1` each turn carries a met4 track of the same width directly under its met5 track, joined to it by via4 arrays along the whole track. The strap is cut where the met4 underpass passes under the turns. Each cut is the underpass's width plus the met4 space on each side. The underpass is as wide as the track, so for tracks of 3.005 um and wider the space is the 0.4 um that met4.5b asks beside wide met4, and for narrower tracks it is met4.2's least space of 0.3 um. Both come from Magic's sky130A tech file. A 20 um track is therefore cut for 20.8 um at each crossing, and the underpass crosses every turn once.

The strap changes the figures in these ways.

| figure | with the strap |
|---|---|
| L | unchanged, because the strap lies in the same footprint. Taken as one bar from met4's bottom to met5's top, each segment's partial self-inductance would fall by about 1 % (4.556 nH to 4.508 nH in the partial sum of the lo4band candidate), which the model does not apply. |
| R | met5 and met4 in parallel over the strapped length, each with its own sheet resistance, tc1 and tc2, and met5 alone over the cut length. The via4 arrays join the layers but carry no current along the track, so they are not in R. |
| crowding | Kuhn's factor for each layer with its own sheet at `-temp`, since the thickness enters through the sheet. The crowded sheets are then put in parallel. The printed `crowding` is the turns' crowded R over their DC R. |
| plate C | the strap faces the substrate, so the plate is met4's area and perimeter capacitance over the strapped length and met5's over the cut length |
| turn-to-turn C | met5's sidewall term over the length that adjacent turns run side by side, plus met4's sidewall term over the strapped part of that length |
| underpass crossings | the underpass's edges face the cut ends of the strap across the met4 space, which replaces their fringe to met5 |

## What it computes

The centre line of the trace starts at the outer end and turns inwards. For 3 turns it has 12 straight segments, and for the example it is 2810 um long. The resistance and the plate capacitance follow from that length. The underpass runs straight on from the inner end under every turn, so it crosses each turn once.

| figure | printed as | how |
|---|---|---|
| strap and cuts | `strap`, `underpass_crossings`, `cut_space_um`, `strap_length_um`, `cut_length_um` | where the underpass crosses the turns, and the strapped and cut lengths of the trace, which are 0 without the strap |
| L of the turns | `l_wheeler_nh` | modified Wheeler with K1 = 2.34 and K2 = 2.75, where d_in = d_out - 2 n w - 2 (n - 1) s |
| L, second methods | `l_current_sheet_nh`, `l_partial_nh` | the current-sheet expression of Mohan et al. (c1 1.27, c2 2.07, c3 0.18, c4 0.13), and the sum of the segments' partial self and mutual inductances after Grover |
| underpass L | `l_underpass_nh` | partial self-inductance of a met4 bar as wide as the track, from the inner end under every turn to one space past the outer edge |
| lead L | `l_lead_self_nh`, `l_lead_mutual_nh`, `l_leads_nh` | loop inductance 2 (Lself - M) of the two leads |
| total L | `l_total_nh` | Wheeler L plus underpass and leads |
| sheets | `rsheet_m5_mohm`, `rsheet_m5_temp_mohm`, `rsheet_m4_mohm`, `rsheet_m4_temp_mohm` | rm5 and rm4 of the kit, and both at `-temp` |
| DC R of the turns | `r_turns_30c_ohm`, `r_turns_ohm` | squares (length over width) times met5's sheet resistance, or with the strap the parallel sheet over the strapped squares and met5 over the cut squares, at 30 C and at `-temp` |
| underpass and lead R | `r_underpass_ohm`, `r_vias_ohm`, `r_leads_ohm` | met4 squares of the underpass with a via4 landing at each end, and met5 squares of the leads |
| total R | `r_total_30c_ohm`, `r_total_ohm`, `r_total_ac_ohm` | all parts at 30 C, at `-temp`, and at `-temp` and `-freq` with crowding in the turns |
| crowding | `f_crit_ghz`, `f_crit_m4_ghz`, `crowding_m5`, `crowding_m4`, `crowding` | Kuhn's estimate for each layer, omega_crit = 3.1 Rsheet(T) (W + S) / (mu0 W^2) and R/Rdc = 1 + 0.1 (omega/omega_crit)^2, and the factor of the turns as a whole |
| plate C to substrate | `c_plate_area_ff`, `c_plate_fringe_ff`, `c_plate_m5_ff`, `c_plate_m4_ff`, `c_plate_ff` | area and both edges of the trace, split into the part on met5 and the part on the strap |
| turn-to-turn C | `side_by_side_um`, `side_by_side_m4_um`, `c_turns_m4_ff`, `c_turns_ff`, `c_turns_ladder_ff` | sidewall capacitance over the length that adjacent turns run side by side, the strap's share of it, and the part of the whole that the ladder carries |
| underpass crossings | `c_cross_area_ff`, `c_cross_edge_ff`, `c_cross_ff`, `c_cross_ladder_ff` | met4 under met5 on a track-wide square at each crossing, then the two met5 edges over the underpass and the underpass's two edges under the track, and the part that the ladder carries |
| Q | `q_turns`, `q_total` | omega L / R at `-freq` and `-temp`, for the turns alone and with the leads and underpass |
| ladder | `sections`, `k_lines`, `k_largest` | sections, K lines written, and the largest coupling |

The kit values come from `$PDK_ROOT/sky130A`. The met5 and met4 sheet resistances are rm5 (28.5 mohm/sq) and rm4 (47 mohm/sq) of the typical corner in the combined rescap file. The temperature coefficients tc1 and tc2 and the reference temperature of 30 C belong to sky130_fd_pr__res_generic_m5 and res_generic_m4 in the continuous resistor models, and the via4 resistance is sw_rcvia4 of the nominal resistor parameters. The capacitances are the first lines of Magic's sky130A tech file, which hold its typical corner.

| value | met5 | met4 |
|---|---|---|
| area to substrate (`defaultareacap`) | 6.32 aF/um2 | 8.42 aF/um2 |
| edge to substrate (`defaultperimeter`) | 38.85 aF/um | 36.68 aF/um |
| sidewall (`defaultsidewall`) | 155 aF/um, offset 0.5 um | 94.0 aF/um, offset 0.57 um |
| met5 over met4 (`defaultoverlap`) | 68.33 aF/um2 | |
| edge over or under the other layer (`defaultsideoverlap`) | 82.82 aF/um from a met5 edge to met4 | 46.98 aF/um from a met4 edge to met5 |

The sidewall term is the capacitance per um times the length, over the space plus the offset in um. The metal thicknesses, met5's least width and space, met4's least space and met4's wide-metal space come from the same tech file.

The continuous model's nominal met5 sheet resistance is 27.5 mohm/sq, 3.5 % lower than rm5, and the command prints it as `rsheet_m5_model_mohm`. The figures use rm5, the plan's value. The continuous model gives 3.41 ohm for each via4 cut, while the rescap file's rcvia4 is 0.38 ohm, so the via figure is the higher of the two. With 144 cuts on a 20 um landing the vias add about 0.05 ohm either way.

## The underpass crossings

The underpass is met4 and passes under every turn, about 0.5 um below met5. Each crossing is therefore a capacitor between the underpass, which sits near `n`, and the point of the trace that it crosses. For 20 um tracks it is 27.3 fF of overlap and 5.2 fF of edges without the strap, or 7.2 fF of edges with it. The crossing under the outer turn lies within 2 % of the trace from `p`, so it sees nearly the whole voltage across the spiral, and the crossings under the inner turns see less. In the 3-turn example the three crossings add 46.7 fF to the spiral's differential capacitance, which is almost as much again as the 60.7 fF that the plate and the turn-to-turn coupling store. For the lo4band candidate they add 32.1 fF without the strap and 34.5 fF with it. These figures come from the ngspice runs of `tclsh tests/spiral.test` that the section on checks lists.

## Figures only

`-sections 0` computes every figure of the report and skips the ladder, its partial-inductance matrix and the subcircuit. It is the path for code that needs only the lumped figures, such as a sizing loop.

```
set spiral [::decor::spiral::compute -turns 4 -outer 260u -width 15u -space 2u -strap 1 -temp 125 -freq 1.6G -sections 0]
dict get $spiral r_total_ac
```

The figures are the same as those of the full path, and the dict holds no `netlist`, `k_lines`, `k_largest`, `c_turns_ladder` or `c_cross_ladder`. The report leaves those lines out too. `-sections 0` takes no `-out`. The command keeps the kit's values with the text of the four kit files and reads them again whenever any text differs, so the first call in a process reads the kit and the later ones only compare. `tclsh tests/spiral.test` times the lumped call of the lo4band candidate after one call has read the kit, and prints it as it runs. It printed 3.8 ms to 7.2 ms on this machine, depending on what else the machine was running. A tclsh loop of 108 lumped calls over 3 to 5 turns, outer sizes of 240 um to 280 um, two widths, both strap settings and three temperatures took 3.9 ms to 6.4 ms a call, and its first call, which read the kit, took 25 ms to 32 ms.

## The subcircuit

The ladder runs along the trace from `p` at the outer end to `n` through the underpass. Each of its sections holds an equal length of trace as two half inductors with the section's resistance between them. Every inductor carries its share of the partial-inductance matrix, scaled so that the turns add up to the Wheeler L, and K lines couple each pair of inductors by their mutual partial inductance. K lines below 1e-4 are left out, so ngspice prints a note that the set of K couplings is incomplete. The command fails when any coupling reaches 1 or the matrix is not positive definite.

Each section's plate capacitance goes to node 0 in the ratio 1:4:1 between its start, its middle and its end. This is Simpson's rule for a voltage that changes along the trace. With half of each section's plate at each of its ends, 8 sections store about 3 % more differential capacitance than 32, and the 1:4:1 split brings them to within a fraction of a percent. With the strap, each section takes the plate of its own strapped and cut lengths. The turn-to-turn capacitance is split between the nodes of the sections that lie side by side. Each crossing capacitor runs from the underpass's middle node `m_under` to the ends of the part of the trace that it crosses, in proportion to where it lies along that part. The leads and the underpass are series sections at the two ends, the lead to `p` first and the underpass and the lead to `n` last.

Without the strap, each section's resistance is `rs_m5*crowding` times its squares. With the strap it is `rs_m5*crowding` times its cut squares plus `rs_strap` times its strapped squares, where `rs_strap` is the parallel sheet of the crowded met5 and met4.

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

The first spiral is the first-cut budget's example. The second is the 4-turn spiral of 260 um outer size and 15 um tracks that the budget after the core's first cut names, the lo4band candidate. All runs use 100 um leads at the default pitch and take R at 125 C and 1.6 GHz, the band-1 corner where the swing row is tightest. The figures come from these commands, and the strapped ones from the same commands with `-strap 1`.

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
| underpass crossings | 3, 97.6 fF | 4, 77.1 fF |
| Q of the turns at 1.6 GHz and 125 C | 4.89 | 5.06 |
| Q with leads and underpass | 4.61 | 4.72 |

The example meets the first-cut budget's figures within 3 %, with 3.58 nH, 4.00 ohm at 30 C and 0.574 pF against 0.58 pF. Its crowding factor is the second review's 1.385. The budget counts 142 squares, and the centre line of the trace gives 140.5.

The same spirals with `-strap 1` keep every L above. The other figures move as below.

| figure | 3 turns, strapped | 4 turns, strapped |
|---|---|---|
| strapped and cut length | 2747.6 um and 62.4 um | 3023.8 um and 63.2 um |
| R of the turns at 30 C | 2.526 ohm | 3.697 ohm |
| R of the turns at 125 C | 3.342 ohm | 4.891 ohm |
| Kuhn's factor of met5 and met4 at 1.6 GHz and 125 C | 1.385 and 1.143 | 1.204 and 1.076 |
| crowding of the turns | 1.286 | 1.154 |
| R of the turns at 1.6 GHz and 125 C | 4.30 ohm | 5.64 ohm |
| total R at 1.6 GHz and 125 C | 5.00 ohm | 6.59 ohm |
| plate C, met4 and met5 parts | 677.0 fF, 664.3 fF and 12.7 fF | 614.6 fF, 603.7 fF and 10.9 fF |
| turn-to-turn C, of which met4 | 167.2 fF, 61.1 fF | 207.6 fF, 76.0 fF |
| underpass crossings | 103.6 fF | 83.1 fF |
| Q of the turns at 1.6 GHz and 125 C | 8.37 | 8.40 |
| Q with leads and underpass | 7.43 | 7.38 |

The strap cuts the turns' R at 1.6 GHz and 125 C by about 40 %, because met4 adds 61 % of met5's conductance and crowds less. It costs capacitance. met4 lies nearer the substrate, so the plate rises by 15 % to 18 %, and the strap's sidewalls add 58 % to the turn-to-turn coupling.

## How the model is checked

`tclsh tests/spiral.test` compares each kind of figure with a hand calculation worked in the test and simulates the written ladder in ngspice, one thread and one folder per run under `build/tests/spiral/`. It prints the ngspice figures as it runs, and the ones below come from that run. The differential capacitance is taken from the resonance with 1.1 pF at 30 C, with the ladder's own series L and R taken out.

| check | result |
|---|---|
| ladder of the example with 100 um leads, L at 1 MHz against the printed 3.697 nH | 3.695 nH |
| the same ladder's R at 1 MHz, at temp 27 and temp 125 with freq 0, against the printed 4.496 ohm and 6.014 ohm | 4.496 ohm and 6.014 ohm |
| the same at temp 125 and freq 1.6 GHz, against the printed crowded total of 8.056 ohm | 8.056 ohm |
| strapped ladder of the lo4band candidate with 100 um leads, L at 1 MHz against the printed 4.839 nH | 4.838 nH |
| its R at temp 27 and temp 125 with freq 0, against the printed 4.381 ohm and 5.844 ohm | 4.381 ohm and 5.844 ohm |
| its R at temp 125 and freq 1.6 GHz, against the printed crowded total of 6.595 ohm | 6.595 ohm |
| differential capacitance of the example, 8 sections against 32 | 107.1 fF and 107.4 fF |
| the 32-section ladder without its crossing capacitors | 60.69 fF |
| the 32-section ladder without its crossing and turn-to-turn capacitors | 48.11 fF |
| the pi model | 140.6 fF |
| the lo4band candidate's 8-section ladder, without and with the strap | 87.33 fF and 101.9 fF |
| the same without the crossing capacitors | 55.22 fF and 67.45 fF |

The crossings' share of the differential capacitance is checked against a hand sum of C V^2 over the crossings, with the voltage falling along the trace by the turns' share of L. The ladder's L at 1 MHz sits 0.05 % below the printed total, because the plate and the crossing capacitors pull the imaginary part of the impedance down by omega C R^2. The crossings moved it from 3.696 nH to 3.695 nH.

The pi model stores 2.9 times the plate alone of the 32-section ladder, the factor of three that the architecture reports, and 2.3 times the ladder with its turn coupling. Against the whole ladder with its crossings it is 1.3 times.

## The pi model

`-sections 1` writes the lumped pi model, with the Wheeler L and the R in series and half the plate at each end. It is useful for a first look by hand. Do not let it stand in a bench, because half the plate at each end puts about three times the differential capacitance across the tank that the graded voltage along the trace stores, and every bench would then run low in frequency. The subcircuit's header says so. The pi model carries neither the turn-to-turn capacitance nor the underpass crossings.

## Errors

Every check fails with one line on stderr and exit status 1, and no file is written. The command fails on a missing, unknown or repeated option, on a number it cannot read, on turns that do not fit inside the outer size, on a width or space below met5's least, on a lead gap below met5's least space, on `-strap` other than 0 or 1, on `-sections` other than 0, 1 or 8 to 128, on `-sections 0` with `-out`, on a temperature outside -55 C to 175 C, on a frequency that is not positive and on a name that is not a subcircuit name. It also fails when `PDK_ROOT` is not set, when a kit file cannot be read and when a kit value is missing, garbled or not positive.

## What the model leaves out

- Substrate loss and eddy currents in the substrate, so the model's Q is an upper bound. With the strap the metal lies nearer the substrate, so the bound is a little looser.
- Any field solution. L comes from closed forms and partial inductances, and the capacitances from Magic's extraction coefficients.
- The strap's effect on L. The model keeps the met5 L, which the thicker conductor would lower by about 1 %.
- The resistance of moving the current between the layers. Where the strap ends, at the outer end, on both sides of each cut and where it meets the underpass, the current crosses the via4 arrays over about 10 um. By hand that adds about 10 mohm at each strap end and about 0.1 ohm in all for the lo4band candidate at 125 C, under 2 % of its R.
- The split of the current between met5 and met4 by anything but their resistance. The layers lie 0.5 um apart and share nearly all their flux, so the split follows the crowded sheets.
- Coupling between the underpass or the leads and the turns' inductance.
- Capacitance of the leads, and of the underpass to the substrate and to the turns away from the crossings.
- The shielding of the met5 plate by the underpass. Over each crossing the plate counts met5's area to the substrate as well as the crossing's overlap, which overstates the plate by about 1.3 % for the example.
- Fringe shared between neighbours. The crossing's edge terms are taken whole, although the 2 um gaps between turns leave part of each fringe to the next turn.
- Crowding in the leads and the underpass, which carry their DC resistance at the bench's temperature.
- A finer crowding estimate. Kuhn's term is applied over the whole trace, although the outer turn sees less field than the inner ones, so the true factor is more likely lower.
- Skin effect through the thickness. At 1.6 GHz and 125 C the skin depth is about twice met5's 1.26 um and over three times met4's 0.845 um.
- Turn-to-turn capacitance between points of one half section, which the ladder cannot place. For the two spirals above none is lost, and the printed `c_turns_ladder_ff` shows what the ladder carries.
