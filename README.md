# DECOR

DECOR sizes a switched-bank LC VCO on SKY130 1.8 V devices from a band plan. It returns sizes, xschem schematics, testbenches and a CACE datasheet, and you call it from tclsh or from the xschem console. Its product is lo4band, a four-band LO core from 1.6 GHz to 2.5 GHz that is to be laid out whole in Magic Tcl and signed off. The 50 uA charge pump cp50 is the second proof.

This release holds the four cells of lo4band, the core `lo4band_core`, the always-on varactor pair `lo4band_varactor`, the bank of three thermometer MIM branches `lo4band_bank` and the met5 spiral `lo4band_spiral`, each drawn in Magic Tcl and run through DRC, LVS and extraction. It also holds the DECOR commands `decor tank`, `decor fom`, `decor spiral`, `decor size vco` and `decor calibrate`. `decor size vco` sizes the whole block from its band plan on describing functions of its core and varactor pair, with the parasitics that `decor calibrate` fits to the extracted cells, and writes the schematics of its cells. The whole block's layout follows. What is still open is listed in `signoff/pending`.

## What you need

| tool | use |
|---|---|
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | models, Magic technology, xschem symbols |
| tclsh 8.6 with tcltest | DECOR, the layout generators' tests and the test runner |
| xschem | schematics and their netlists |
| Magic | layout generators and extraction |
| netgen | LVS, through `signoff` |
| ngspice | benches |
| KLayout, and a Python in `$PYTHON_EXE` with the `klayout` module (default `/opt/eda/bin/python3`) | the project's own layout checks |
| `signoff` | the project's sign-off |
| GNU make | the two commands below |

`signoff` is the project's sign-off. It runs DRC, LVS and extraction on every listed cell, simulates the specification's rows on the extracted netlists, plants the listed faults, and compares the locked specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, so the design is not signed off yet.

## Commands

| command | what it does |
|---|---|
| `make` | sizes lo4band from `plans/lo4band.tcl`, checks the committed schematics against DECOR's, builds the core's netlist and layout into `build/`, then runs `signoff run signoff/lo4band.toml` and prints the open list |
| `make test` | builds, then runs the Tcl tests (`tests/all.tcl`), the structure checks and Magic's rules on the built layouts, the decoder's operating point at seven corners, the bank's off-state bench on its extraction, the core's operating-point bench at seven corners on the schematic and on the extracted layout, the schematic check of the sized block, the studies, and then the sign-off. It prints the time of each step, which the guide *CI time budget* collects |

Each command sets up what it needs on a fresh machine. CI calls `.ci/run`, which checks that the tools are on PATH, runs with an empty HOME and calls `make test`.

Other targets are useful while you work.

| target | what it does |
|---|---|
| `make sizes` | runs `bin/decor size vco` on the plan and the parasitic table into `build/lo4band`, building the describing-function tables under `build/lo4band/describing` or reusing them |
| `make schematics` | fails when a file under `xschem/` differs from the one DECOR just wrote |
| `make update-schematics` | copies DECOR's schematics over the committed ones |
| `make size-check` | runs `benches/size_check.tcl`, the sized block's oscillation at tt in every band and at the two binding points, against the solve's frequencies within 2 % and swings within 10 % |
| `make calibrate-check` | extracts the core, varactor pair and bank, fits the parasitic table again and fails when a coefficient lies more than 5 % from `plans/lo4band_parasitics.tcl` |
| `make layout` | redraws the core, varactor, bank and spiral GDS under `build/lo4band/layout/` and prints Magic's DRC count of each. The other targets redraw a cell only when its script or the sizes changed |
| `make netlist` | writes the LVS netlists of the four cells from `xschem/`, and the core's simulation netlist |
| `make structure` | runs `checks/structure.py`: the tap rings of the core and the bank, the bank's dummies and the spiral's marker |
| `make magic-drc` | runs `checks/magic_drc.sh` on the varactor pair, which stands in for signoff's licon.16 item (see below) |
| `make spiral-extracted` | extracts the spiral alone with `signoff extract`, for the plate check of `tests/spiral_layout.test` |
| `make bank-op` | runs `benches/bank_op.tcl`, the sized block's .op at seven corners and four band codes: the decoder's lines at their rails and every off switch node at its bias |
| `make bank-off` | extracts the bank and runs `benches/bank_off.tcl`, the off state at ff_hot with 0.6 V a side, against the solve's off-bank capacitance |
| `make core-op` | runs `benches/core_op.tcl`, the core's .op and differential admittance at seven corners |
| `make core-op-extracted` | extracts the core with `signoff extract` and runs the same bench on it |
| `make study` | runs `study/review2/run.sh`, the short decks and hand arithmetic of the second review, and `study/size_vco/run.sh`, the sized block's large-signal admittance |
| `make levers` | runs `study/levers/levers.tcl`, each lever of the architecture's budget tried in the large-signal solve, in about 20 minutes. It is not part of CI |
| `make test-tank` | runs the reference paper's `decor tank` call and the units, tank and fom tests |
| `make pending` | prints the open list |

## DECOR

DECOR is a Tcl package in `lib/decor/`. You can call it from a shell as `bin/decor`, from tclsh after `lappend auto_path lib; package require decor`, or from the xschem console, where the project's `xschem/xschemrc` puts `lib/` on the package path.

| command | what it does | status |
|---|---|---|
| `decor tank -L 2.3n -bands {...} -branches 2` | the reference paper's resonator arithmetic, with a step table (eq. 1) and a per-code table | written |
| `decor fom -pn DBC -f0 HZ -offset HZ -power W` or `-fom DB` | the figure of merit in both sign forms, or the power that a published one implies | written |
| `decor spiral -turns N -outer UM -width UM -space UM` | the met5 spiral's figures and its ladder model | written |
| `decor size vco -plan plans/lo4band.tcl -parasitics plans/lo4band_parasitics.tcl -out build/lo4band` | sizes, budget, spiral model and the xschem schematics of lo4band from the band plan | written |
| `decor calibrate build/extracted -out plans/lo4band_parasitics.tcl` | the per-node parasitic coefficients that the solve reads, fitted to the extracted cells and written as a generated file that names its generator and inputs | written |
| `decor noise`, `decor cace`, `decor size cp` | phase noise, datasheet and charge pump | not written yet, each stops naming its row in `signoff/pending` |

DECOR's options take case-sensitive SI prefixes (f p n u m k M G, and meg). So `-offset 1M` is 1 MHz and `1m` is one thousandth. SPICE's rule that M means milli does not apply to DECOR's options, only inside decks. A bad option stops the command with one line and exit 1. The guide *DECOR user guide* gives the options and the paper's figures, the guide *decor spiral* gives the spiral model, and the guide *decor size vco* gives the sizing, the describing functions, the amplitude loop, the tail steps, the parasitic table, its budget for lo4band, the lever study and the schematic check.

## The core

`lo4band_core` is an NMOS pair MN1/MN2 (nfet_01v8_lvt, L = 0.15 um) and a PMOS pair MP1/MP2 (pfet_01v8_lvt, L = 0.35 um) on a PMOS tail that mirrors the reference current. The PMOS pair's n-well is tied to its common source. The tail is a base that runs in every band and three steps that the thermometer lines t1, t2 and t3 switch on by their gates, so each band runs on its own current. `decor size vco` sets the widths, the mirror ratio and the steps, and writes the schematic `xschem/lo4band_core.sch`. The hand sizing of the first cut and its operating point at every corner are in `doc/core_sizing.md`.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | substrate and NMOS sources |
| ibias | input | reference current, 100 uA drawn out of the pin |
| outp, outn | output | tank nodes |
| t1, t2, t3 | input | thermometer lines from the bank's decoder, each turning on one tail step |

`layout/core.tcl` draws the core in Magic from the sizes in `build/lo4band/sizes.tcl`. Each pair is one row of interdigitated fingers in an A B B A pattern, so both devices share one centroid. The NMOS pair sits in a closed p-tap ring tied to vss, the PMOS pair in a closed n-tap ring tied to its common source, and the tail mirror in its own n-well with a ring tied to vdd. `checks/structure.py` confirms that every transistor lies inside a closed tap ring of its own type, tied on met1.

## The tank cells

The tank is the spiral between outp and outn, the always-on varactor pair, which does all of the tuning, and the three MIM branches of the bank. An on-block decoder turns the band bits b0 and b1 into the thermometer lines t1 = b0 or b1, t2 = b1 and t3 = b0 and b1, and each line switches one branch. Each cell has its own guide.

| cell | drawn by | guide |
|---|---|---|
| `lo4band_varactor` | `layout/varactor.tcl` | *lo4band varactor cell* |
| `lo4band_bank` | `layout/bank.tcl` | *lo4band bank cell* |
| `lo4band_spiral` | `layout/spiral.tcl` | *lo4band spiral cell* |

Magic's full rules report "All taps must be contacted (licon.16)" on every cap_var_lvt gate, the kit's own generated varactor included, while the kit's KLayout deck passes the same cells. Only the varactor pair holds varactors now. The item stands in `signoff/pending` with a reason that starts with "tool:", and `make magic-drc` stands in for it: it passes a cell only when every Magic error is licon.16 and lies wholly on a varactor gate.

## Tests

`tests/all.tcl` runs every `tests/*.test` file and ends with one line `N passed, N failed`. A case that fails and is listed with its reason in `tests/known_misses.txt` is counted but does not fail CI. Test inputs that the project writes are in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, and the planted faults in `tests/faults/`.

`tclsh tests/all.tcl NAME.test ...` runs only the files that you name.

The faults are planted by `signoff` in a copy of the project.

| fault | what the patch does | what must fail |
|---|---|---|
| `cut_guard_ring` | moves one side of the NMOS ring inside the tap-to-diffusion spacing | DRC |
| `eq1_min` | takes the smallest band step for eq. 1 instead of the largest | `make test-tank`, printing "not covered" |
