# CI time budget

CI must end within 60 minutes on a 2-core machine (*DECOR architecture*, section Tests and CI). This guide gives the time of every step of `make test` on a clean clone, names the part that more cores do not shorten, and says where the time went since the bank became three MIM branches.

## How the figures were made

`make test` runs its steps one after another and prints `make test: STEP took N s` after each, so CI's own log holds this table. The figures in the column "now" come from a clean clone of main at 9defb8a with a copy of the shared folder beside it, run with PDK_ROOT and PYTHON_EXE unset as `env -u PDK_ROOT -u PYTHON_EXE CI=true taskset -c 0,1 bash .ci/run` on an 8-core machine with no other run of the project on cores 0 and 1. It ended with exit 0, `928 passed, 3 failed` (the three failures are the listed misses `describing-core-op`, `magic_drc-uncontacted-tap` and `solve-not-additive`) and `SIGNOFF OPEN lo4band (not signed off): 4 passed; open: drc, spec`. The two earlier runs were made the same way.

| run | wall time |
|---|---|
| `.ci/run` on 2 cores at 9defb8a, with calibrate-check before test-tcl | 21 min 45 s |
| `.ci/run` on 2 cores, with the large-signal solve, the tail steps and the parasitic table, calibrate-check after test-tcl | 18 min 43 s |
| `.ci/run` on 2 cores, the change before the large-signal solve | 9 min 11 s |

The run at 9defb8a holds the same steps as the 18 min 43 s run apart from the move of calibrate-check and the longer `tests/calibrate.test`. Its build and test-tcl steps took 57 s and 85 s longer. A second clean-clone run at 0cb847b, which changed only documents, took 18 min 14 s, with build at 277 s and test-tcl at 482 s, so the difference came from the machine on that run and not from the code. This guide keeps the slower run's figures for the budget.

## Steps of make test

| step | now, 2 cores (s) | 18 min 43 s run (s) | before the large-signal solve (s) | what runs |
|---|---|---|---|---|
| build | 340 | 283 | 34 | `decor size vco` with the device characterisation at seven corners and the MIM corners, the describing-function tables (242.8 s now, 201.9 s in the 18 min 43 s run), the schematics, the LVS netlists and the four cells drawn in Magic |
| spiral-extracted | 2 | 1 | 1 | `signoff extract` of the spiral alone |
| calibrate-check | 10 | 3 | | extraction of the core, varactor pair and bank, and the refit against the committed parasitic table. It runs before test-tcl, so that `tests/calibrate.test` holds the committed table against the same extraction. In the 18 min 43 s run it still ran after test-tcl |
| test-tcl | 584 | 499 | 217 | `tests/all.tcl`, table below |
| structure | 1 | 1 | 1 | `checks/structure.py` on the core, bank and spiral |
| magic-drc | 5 | 5 | 3 | Magic's full rules on the varactor pair |
| bank-op | 10 | 10 | 10 | the decoder's operating point at seven corners |
| bank-off | 5 | 5 | 4 | extraction of the bank and its off-state bench |
| core-op | 17 | 15 | 14 | the core's operating point at seven corners, in all four tail states |
| core-op-extracted | 24 | 23 | 19 | the same on the extracted core |
| size-check | 82 | 71 | 67 | the schematic check at eight points and two binding points |
| study | 175 | 165 | 144 | the second review's decks, the sized block's large-signal admittance, and the schematic check again, which the target depends on |
| signoff | 50 | 41 | 37 | `signoff run signoff/lo4band.toml`: DRC, LVS and extraction of four cells, the lock, and the two faults |
| in all | 1305 | 1122 | 551 | |

The files of `tests/all.tcl` that this change added or made longer, each timed alone on 2 cores in the CI clone after the 18 min 43 s run (`taskset -c 0,1 tclsh tests/all.tcl FILE`, with the test plans' describing-function tables removed first so that they are built as in CI):

| file | s | what takes the time |
|---|---|---|
| size_vco.test | 340.0 | seven plans sized, lo4band's reading the build's tables back, the additive plan building its 14 tables and the tt plans their 2 |
| describing.test | 27.0 | small decks of linear parts, one varactor corner and one core corner |
| size_check.test | 18.9 | one real point, band 4 at vtune_hi |
| calibrate.test | 0.8 | |
| amplitude.test | 0.05 | |

The other files took about the times that section History gives.

## The part that more cores do not shorten

The steps run one at a time, and inside a step at most two ngspice runs go at once, one thread each. The describing-function tables are the largest new part: fourteen decks for lo4band's plan in `make build`, and the same again for the additive test plan and two for the tt test plans in `tests/size_vco.test`, each corner's core deck taking 25 s to 35 s of one core. `make sizes` and the test of lo4band's own plan read the build's tables back, and a second run of any plan reuses its tables. The study's decks run one after another, and the study target runs the schematic check a second time. A machine with more cores would need the corners' decks run more than two at once to gain anything.

## What is still to come

The whole block's benches (osc, startup and pnoise at seven corners, the short Monte Carlo and five faults) are not built yet. The architecture gives `signoff run` on lo4band 40 minutes of the 60, at per-run budgets of 45 s, 30 s and 40 s. With CI at about 22 minutes before them, the build and tests take about 21 minutes where the architecture plans 5, so the block's benches have about 38 minutes. The describing-function tables of the two test plans (about 4 minutes) and the study's second schematic check (about 70 s) are the first candidates to make cheaper if the block's benches need the time.

## History

The earlier figures of the change before, on 2 cores: `size_vco.test` 90.6 s, `size_check.test` 18.5 s, `magic_drc.test` 16.0 s, `tank_layout.test` 15.8 s, `core_op.test` 12.9 s, `spiral.test` 12.3 s, `spiral_layout.test` 12.1 s, `bank_op.test` 10.7 s, `structure.test` 8.1 s, `core_admittance.test` 6.6 s, `devices.test` 5.7 s, `layout.test` 4.1 s, `bank_off.test` 2.6 s and the other six files 2.1 s together.


On the earlier bank of switched varactors a clean clone took 51 min 53 s on 8 cores. The schematic check took 1,073 s of it and the extracted bank's off-state bench 496 s.

| step | earlier | now | why |
|---|---|---|---|
| size-check | 1,073 s | 79 s | the decks load the kit's section lines instead of a `.lib` line (about 2 s against 13.7 s a run), each point runs 4 ns and 10 ns from an impulse start near its final amplitude instead of 25 ns from a small kick, and the new tank's netlist is smaller (guide *decor size vco*, section The schematic check) |
| bank-off | 496 s | 3 s | the bank holds no varactor, so its extraction holds about a hundred devices, 56 of them switch fingers, instead of 1,320 varactor fingers, and the bench measures two periods after one, whose figures a 20 ns run matches within 0.01 fF (guide *lo4band bank cell*, section The off-state bench) |

No point, corner or row was dropped. The schematic check runs the same eight points with every check it had, and two more, the varactor gates' and switch nodes' means.
