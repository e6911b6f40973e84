# CI time budget

CI must end within 60 minutes on a 2-core machine (*DECOR architecture*, section Tests and CI). This guide gives the time of every step of `make test` on a clean clone, names the part that more cores do not shorten, and says where the time went since the bank became three MIM branches.

## How the figures were made

`make test` runs its steps one after another and prints `make test: STEP took N s` after each, so CI's own log holds this table. The figures come from two clean clones of main, each with a copy of the shared folder beside it, run with PDK_ROOT, PYTHON_EXE and HOME unset as `env -u PDK_ROOT -u PYTHON_EXE CI=true taskset -c 0,1 bash .ci/run` and, at the same time on the other cores of the same 8-core machine, with `taskset -c 2-7`. Both ended with exit 0, `747 passed, 1 failed` (the one failure is the listed miss `magic_drc-uncontacted-tap`) and `SIGNOFF OPEN lo4band (not signed off): 4 passed; open: drc, spec`.

| run | wall time |
|---|---|
| `.ci/run` on 2 cores | 9 min 56 s |
| `.ci/run` on 6 cores | 9 min 49 s |
| `.ci/run` on 2 cores, a later clean clone of main alone on the machine, after the benches took their shared steps from `lib/decor/bench.tcl` | 9 min 11 s |

The later run's steps took 34 s, 1 s, 217 s, 1 s, 3 s, 10 s, 4 s, 14 s, 19 s, 67 s, 144 s and 37 s, in the order of the table below.

## Steps of make test

| step | 2 cores (s) | 6 cores (s) | what runs |
|---|---|---|---|
| build | 36 | 36 | `decor size vco` with the device characterisation at seven corners and the MIM corners, the schematics, the LVS netlists and the four cells drawn in Magic |
| spiral-extracted | 1 | 1 | `signoff extract` of the spiral alone |
| test-tcl | 233 | 232 | `tests/all.tcl`, table below |
| structure | 1 | 1 | `checks/structure.py` on the core, bank and spiral |
| magic-drc | 4 | 4 | Magic's full rules on the varactor pair |
| bank-op | 10 | 10 | the decoder's operating point at seven corners |
| bank-off | 3 | 3 | extraction of the bank and its off-state bench |
| core-op | 14 | 14 | the core's operating point at seven corners |
| core-op-extracted | 19 | 19 | the same on the extracted core |
| size-check | 79 | 78 | the schematic check at eight points |
| study | 155 | 160 | the second review's decks and the sized block's large-signal admittance |
| signoff | 40 | 31 | `signoff run signoff/lo4band.toml`: DRC, LVS and extraction of four cells, the lock, and the two faults |
| in all | 595 | 589 | |

The files of `tests/all.tcl`, each timed alone on 2 cores in the first clone after its CI run (`taskset -c 0,1 tclsh tests/all.tcl FILE`):

| file | s | | file | s |
|---|---|---|---|---|
| size_vco.test | 90.6 | | spiral_layout.test | 12.1 |
| size_check.test | 18.5 | | bank_op.test | 10.7 |
| magic_drc.test | 16.0 | | structure.test | 8.1 |
| tank_layout.test | 15.8 | | core_admittance.test | 6.6 |
| core_op.test | 12.9 | | devices.test | 5.7 |
| spiral.test | 12.3 | | layout.test | 4.1 |
| bank_off.test | 2.6 | | the other six files | 2.1 together |

## The part that more cores do not shorten

Six cores finish within 7 s of two, so nearly all of the 9.8 minutes is serial. The steps run one at a time, and inside a step at most two ngspice runs go at once, one thread each. The longest single-threaded parts are the sizing solves of `tests/size_vco.test` (about 90 s, seven plans of which lo4band's own takes about 30 s), the study's ngspice decks (155 s, one after another), the eight transients of the schematic check (two at once, about 17 s of one core each) and the 36 s of `make build`, of which `decor size vco` takes about 30 s. A machine with more cores would need those steps run side by side to gain anything.

## What changed

On the earlier bank of switched varactors a clean clone took 51 min 53 s on 8 cores. The schematic check took 1,073 s of it and the extracted bank's off-state bench 496 s.

| step | earlier | now | why |
|---|---|---|---|
| size-check | 1,073 s | 79 s | the decks load the kit's section lines instead of a `.lib` line (about 2 s against 13.7 s a run), each point runs 4 ns and 10 ns from an impulse start near its final amplitude instead of 25 ns from a small kick, and the new tank's netlist is smaller (guide *decor size vco*, section The schematic check) |
| bank-off | 496 s | 3 s | the bank holds no varactor, so its extraction holds about a hundred devices, 56 of them switch fingers, instead of 1,320 varactor fingers, and the bench measures two periods after one, whose figures a 20 ns run matches within 0.01 fF (guide *lo4band bank cell*, section The off-state bench) |

No point, corner or row was dropped. The schematic check runs the same eight points with every check it had, and two more, the varactor gates' and switch nodes' means.

## What is still to come

The whole block's benches (osc, startup and pnoise at seven corners, the short Monte Carlo and five faults) are not built yet. The architecture gives `signoff run` on lo4band 40 minutes of the 60, at per-run budgets of 45 s, 30 s and 40 s, and those budgets are to be measured on the first extracted netlist of the whole block and recorded here. Today `signoff run` takes 40 s, so about 50 minutes of the budget are free for them.
