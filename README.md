# Gelda

Gelda sizes the first stage of a two-stage piecewise-linear flash converter for least area and proves the sizes by simulation, layout and sign-off, on SKY130 and IHP SG13G2. This release holds the kit characterisation of both kits and three SKY130 cells of the stage, each sized by the tool from those tables, written by it as an xschem schematic, symbol and benches, drawn by a Magic script from the sizes and judged by the sign-off configuration: the comparator, the resistor ladder and the mux. The ladder and mux are sized together through a settling model of the two 1 pF loads, whose trade-off against the supply row `gelda size` prints (doc/ladder-mux.md). It then prints the conversion's time line at every corner and the stage's supply budget, and ends with the mux close and settling time at ss_cold and the stage's supply at ff_hot (doc/reference-path.md). With today's comparators the muxes close at 66 ns instead of 20 ns and the stage would draw about 180 uA, so the settle and supply rows stay in signoff/pending. An agreement study holds the tool's offset and area predictions against five sized, drawn and extracted variants.

## Set-up

On a fresh machine of the project's kind, two commands do all the set-up:

    make        # builds every netlist and layout into build/ and signs off what exists
    make test   # make, then the kit tables, our own tests, the Monte Carlo check and the agreement study

`make` needs nothing but the clean clone. It ends with signoff's verdict, which is SIGNOFF OPEN with exit status 0 while signoff/pending holds rows, as it does now. SIGNOFF FAIL or SIGNOFF ERROR makes it fail. On a clean clone at commit 3687f61, with an empty HOME and held to two cores by `taskset -c 2,3`, `make` ended SIGNOFF OPEN with exit status 0 after 32 min 15 s of wall time and 59.4 CPU minutes of user time (23 December 2026, while CI ran on two other cores of the machine). Most of it is the benches on cells extracted with wire resistance: the mux's, about 6 CPU minutes a corner, and the comparator's offset behind the ladder, about 2 CPU minutes a corner; then the comparator's other benches and the three planted faults.

`make test` starts with the same target as `make`, so CI runs the README's first command on the clean clone before anything else writes into build/. It ends with our tests' line `N passed, N failed`, and fails when any part fails. `.ci/run` installs what the tests use and then calls `make test`.

## Tools

The project needs these tools on PATH: `tclsh` 8.6 with tcllib, `ngspice`, `xschem`, `magic`, `netgen`, `klayout`, `python3` with the `klayout` module, and `signoff`, the sign-off command of this workplace. The kits must sit in `$PDK_ROOT/sky130A` and `$PDK_ROOT/ihp-sg13g2` (with its models compiled for ngspice).

The machine image carries these tools. Where one is missing, `.ci/run` installs Debian's package instead, which is older: ngspice 44 for 45, xschem 3.4.4 for 3.4.7 and netgen-lvs 1.5.133 for 1.5.321. The `klayout` module comes from PyPI where python3 lacks it. Magic and signoff have no package, so CI fails without them.

`signoff run signoff/stage1_sky130.toml` judges the drawn cells and the specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints.

## Targets

| target | does |
|---|---|
| `make tables` | `gelda characterise sky130` and `gelda characterise sg13g2`, which rewrite the committed tables in tables/ |
| `make size KIT=sky130` | `gelda size sky130`, which rewrites design/sky130/sizes.json and predicted.json and prints the budget split, the ladder and mux trade-off, the chosen sizes, the time line and the supply budget |
| `make agreement KIT=sky130` | sizes, writes, draws and signs off the five variants of design/sky130/variants.txt, then `gelda agree sky130` prints predicted against measured offset and area, and fails unless four of five agree within 25 %. `./gelda agree sky130` alone rewrites the committed study record, design/sky130/agreement.json, which holds each variant's sizes and measured figures, so that `gelda agree sky130 -record design/sky130/agreement.json -out FOLDER` compares them again without the study's build |
| `make build KIT=sky130` | `gelda write sky130` where the sizes have changed, then xschem netlists into build/sky130/netlist and Magic GDS into build/sky130/gds |
| `make signoff KIT=sky130` | `signoff run signoff/stage1_sky130.toml` |
| `make prove KIT=sky130` | `gelda prove sky130`, the plain ngspice Monte Carlo of the comparator offset, by staircase and by the offset bench on the same draws |
| `make extract KIT=sky130` | `signoff extract`, the extracted netlist that `gelda pairs sky130` and our layout tests read |
| `make test` | `make`, then all of the above but `make size`, with the kit tables written into build/KIT/tables and compared with the committed ones, a fresh `gelda size` of each sized kit written into build/KIT/size and compared with the committed sizes and predictions, and the agreement table into build/sky130/agreement, then the characterisation tests, the agreement tests and our layout tests (substrate taps, matched nets, pair centroids, the ladder's guard ring) |

## Layout of the repository

| folder | holds |
|---|---|
| design/sky130 | sizes.json and predicted.json from `gelda size`, the xschem schematics and symbols of the comparator, ladder and mux from `gelda write`, the agreement study's variants and its record (agreement.json: each variant's sizes, measured figures and the prediction error) |
| layout/sky130 | Magic Tcl scripts that draw each cell from its sizes, and the floorplan rules that the sizing's area model shares |
| benches/sky130 | ngspice benches that signoff runs, written by `gelda write` from lib/gelda/templates |
| lib/gelda | the Tcl package behind `gelda` |
| kits | kit facts: model libraries, corners, devices and their lengths |
| tables | the kit tables that `gelda characterise` generates (committed, not edited) |
| signoff | the sign-off configurations (the stage, and the agreement study's variants), the locked limits and the pending list |
| checks | our own layout checks in KLayout Python: substrate tap reach (taps.py), and matched-pair centroids and guard rings (layout.py) |
| tests | our own suites, cases, fixtures and planted faults |
| doc | design notes, the review table and the CI budget |
