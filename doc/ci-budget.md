# CI budget

CI has 100 CPU minutes for the finished project, so that a machine of two cores finishes within 60 minutes (Gelda design review, R11). `make test` runs the kit characterisation of both kits, the sizing of the comparator, ladder and mux, the agreement study's five variants, the comparator's and the mux's benches, the planted faults, `gelda prove` and our own tests.

## Measured

`.ci/run` on a clean clone at commit 34badd6 on 23 December 2026, with an empty HOME, held to two cores with `taskset -c 0,1` and timed with `/usr/bin/time -v`, took 2,331 s of user and 42 s of system time (39.6 CPU minutes) and 23 min 52 s of wall time. Its exit status was 0. The seconds of each sign-off check and of each part of the kit characterisation come from the same run's log. The other steps were not timed on their own in this run, and their figures are from the earlier runs below.

| step | command | wall, 2 cores |
|---|---|---|
| netlist and layout | `make build` | about 1 s |
| own tests | `tclsh tests/run.tcl unit` | about 10 s before the sizing tests, which add several searches |
| kit tables, SKY130 | `gelda characterise sky130 -out build/sky130/tables` (8 workers) | 72 s over its five parts |
| kit tables, SG13G2 | `gelda characterise sg13g2 -out build/sg13g2/tables` (8 workers) | 50 s over its five parts |
| characterisation tests | `tclsh tests/run.tcl characterise` | about 23 s |
| paired Monte Carlo | `gelda prove sky130` (40 seeds, staircase and offset bench each) | about 210 s |
| agreement study | `make agreement`: five variants, each drc 5 or 6 s, lvs and pex 2 s, 40 samples at V4 48 to 60 s | about 6 min, the sum of its checks |
| sign-off, drc, lvs, pex | `signoff run signoff/stage1_sky130.toml` | 7 s |
| sign-off, spec | offset at tt and ss_cold (40 samples each) and without mismatch at 4 corners, decision at 4 corners | 377 s |
| sign-off, faults | quarter_pair (patched build and 40 samples at tt), pelgrom_no_sqrt and best_as_worst (our commands in a copy) | 355 s |
| extraction and own tests again | `signoff extract`, `tclsh tests/run.tcl unit agreement layout` | about 15 s before the sizing tests |

`.ci/run` on a clean clone at commit f3ae16e, with the fresh sizing and the new unit tests, run the same way with an empty HOME and two cores, took 1,608 s of user and 51 s of system time (27.7 CPU minutes) and 16 min 15 s of wall time, with exit status 0. Timed alone after that run, the fresh `gelda size sky130` took 1.1 s of wall time, its comparison (`tclsh tests/run.tcl size`) 0.1 s, and the unit group's three direct operating points 0.7 s. The run is shorter than the one above with more work, so the machine's speed moves these figures by about a third, and the budget keeps the larger one.

Since commit 9b99454, `make test` starts with the target of a plain `make`, the build and the sign-off, and runs the kit tables, the tests and the agreement study after it. The work is the same as before. `make` alone on a clean clone at 9b99454, held to two cores with an empty HOME, took 721 s of user and 13 s of system time (12.2 CPU minutes) and 7 min 55 s of wall time, of which the faults took 214 s. That is the sign-off's share of the run above.

The run at commit a2f6592, before the sizing tool, took 28.1 CPU minutes and 14 min 43 s on two cores, and the one at c9546c8, before the kit tables, 22.2 CPU minutes and 11 min 16 s. The same `make test` on all eight cores of this machine took 1,813 s of user time (4 min 22 s wall) at c9546c8. The difference is hyperthreads sharing cores, not more work, so the budget is taken from the two-core runs.

## Ladder and mux

`.ci/run` on a clean clone at commit 47709d7, with the ladder and mux, held to two cores with `taskset -c 0,1` and an empty HOME, took 3,251 s of user and 96 s of system time (55.8 CPU minutes) and 31 min 49 s of wall time, with exit status 0. `make` alone, in another clean clone at the same time on two other cores, took 33.5 CPU minutes and 18 min 41 s. The new work:

| step | measured |
|---|---|
| mux bench, extracted with wire resistance | 312 to 347 CPU s a corner (its own cpu_s, `signoff run` in the working tree), four corners about 22 CPU minutes; the spec check took 922 s of wall time in CI against 377 s before |
| mux bench on the schematic | about 3 CPU s a corner |
| drc, lvs and pex of the three cells | 7, 9 and 15 s of wall time in CI |
| `gelda size sky130` with the ladder and mux | 37 s, mostly the ladder's solve and the drive's gate charges in ngspice |
| switch part of the kit tables, now with capacitances | 42.0 s on SKY130 and 18.1 s on SG13G2 in CI (was about 1.6 s) |
| the 7 to 2 step on the schematic (tests/size-settle.test) | 25 s |
| unit suites of the ladder, settle, mux and layout check | about 15 s together |

With the 60-minute wall limit on two cores and the 100 CPU minutes of the budget, about 44 CPU minutes remain. The mux bench alone is the largest item of the sign-off and the first to shorten if the stage's benches need room: its supply run repeats 20 conversions on the extracted cell, while the hold needs 16.

## Reference path

`.ci/run` on a clean clone at commit 3687f61, with the comparator's supply and source-impedance benches, the time line and the mended decision model, held to two cores with `taskset -c 0,1` and an empty HOME, took 5,242 s of user and 112 s of system time (89.2 CPU minutes) and 50 min 25 s of wall time, with exit status 0. `make` alone ran at the same time in another clean clone on two other cores of the same machine (`taskset -c 2,3`), and took 59.4 CPU minutes of user time and 32 min 15 s, ending SIGNOFF OPEN with exit status 0. The two runs shared the machine, so both figures may read high. The new work:

| step | measured |
|---|---|
| offsetsource bench, comparator and ladder extracted, the ladder with wire resistance | 102 to 122 CPU s a corner run alone, about 220 s of wall time a corner in the `make` run above |
| compsupply bench | 4 to 5 CPU s a corner |
| spec check of the sign-off | 1,754 s of wall time in CI, against 922 s before |
| `gelda size sky130` with the time line and supply | about 60 s of user time, against 37 s |
| reference settling on the schematic (tests/size-reference.test) | about 75 s |
| unit group | about 62 s of user time, run twice by `make test` |

With 89 CPU minutes of the 100 spent, about 11 remain, which does not cover the stage's benches (Gelda design review, R31). The offsetsource bench is the first to shorten: its time goes into the ladder's roughly 5,000 extracted wire resistors, and the mux bench, at about 6 CPU minutes a corner, is the largest item.

## Kit characterisation

Each kit's `gelda characterise`, held to two cores with two workers after the run above, took:

| kit | user | system | wall | Pelgrom part, wall |
|---|---|---|---|---|
| SKY130 | 131 s | 8 s | 78 s | 67 s |
| SG13G2 | 65 s | 1 s | 39 s | 34 s |

`tclsh tests/run.tcl characterise` took 28 s of user time, most of it in the fresh 200-pair Monte Carlo runs. With eight workers on two cores the two kits took 63 s and 34 s of wall time in `make test`, because more workers leave less idle time at the end. Nearly all of the Pelgrom time is ngspice parsing about 7 ms for each instance.

## Offset bench

One sample of the offset bench on the extracted layout, run again from its sign-off folder, took 5.2 s at tt (30 transient runs of 26 ns) and 8.8 s at ss_cold (41 runs). Reading the kit's models takes 0.27 s of that. The search starts each break after the first from the two before it (doc/comparator.md, Offset bench), which took the runs of a tt sample from 63 to about 33. On the earlier layout, with the same seeds at tt and ss_cold, the old and new search printed the same figure for every sample and break.

## Wire resistance

The comparator is signed off with capacitance only. With `parasitics = "rc"` on the earlier layout, 8 samples of the offset bench at tt took 19 min 51 s of user time (`signoff sim signoff/stage1_sky130.toml offset --corner tt --samples 8`), about 150 CPU s a sample against about 10 s with capacitance only at the time, so the 124 samples of `make test` would cost about 5 CPU hours. The extracted netlist then holds about 1,500 resistors, most of them in the VSS guard ring and the VDD rails; shorting those in one sample did not make it faster.

`tclsh doc/studies/wire_resistance.tcl` runs the present layout with wire resistance once outside CI: the offset without mismatch at four corners and the decision time. Its run of 23 December 2026 is given in doc/comparator.md, Known weaknesses.

## Left for the rest of the project

Before the ladder, mux and reference-path work, about 60 CPU minutes remained for the SKY130 stage, both kits' other blocks and benches, the SG13G2 comparator and its agreement study, and the rest of the tool. The SG13G2 study will cost about as much as the SKY130 one, about 12 CPU minutes. After the reference-path work about 11 remain (Reference path above), so the stage's benches will need the sign-off's largest items shortened first.
