# Gelda

Gelda sizes the first stage of a two-stage piecewise-linear flash converter for least area and proves the sizes by simulation, layout and sign-off, on SKY130 and IHP SG13G2. This release holds the kit characterisation of both kits, which the sizing will read, and the SKY130 comparator: its xschem schematic, a Magic layout script, the offset and decision-time benches, and the sign-off configuration that judges them.

## Set-up

On a fresh machine of the project's kind, two commands do all the set-up:

    make        # builds every netlist and layout into build/ and signs off what exists
    make test   # builds from source, runs our own tests, the Monte Carlo check and the whole sign-off

`make test` ends with our tests' line `N passed, N failed`, and fails when any part fails. `.ci/run` installs what the tests use and then calls `make test`.

## Tools

The project needs these tools on PATH: `tclsh` 8.6 with tcllib, `ngspice`, `xschem`, `magic`, `netgen`, `klayout`, `python3` with the `klayout` module, and `signoff`, the sign-off command of this workplace. The kits must sit in `$PDK_ROOT/sky130A` and `$PDK_ROOT/ihp-sg13g2` (with its models compiled for ngspice).

The machine image carries these tools. Where one is missing, `.ci/run` installs Debian's package instead, which is older: ngspice 44 for 45, xschem 3.4.4 for 3.4.7 and netgen-lvs 1.5.133 for 1.5.321. The `klayout` module comes from PyPI where python3 lacks it. Magic and signoff have no package, so CI fails without them.

`signoff run signoff/stage1_sky130.toml` judges the drawn cells and the specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints.

## Targets

| target | does |
|---|---|
| `make tables` | `gelda characterise sky130` and `gelda characterise sg13g2`, which rewrite the committed tables in tables/ |
| `make build KIT=sky130` | xschem netlists into build/sky130/netlist, Magic GDS into build/sky130/gds |
| `make signoff KIT=sky130` | `signoff run signoff/stage1_sky130.toml` |
| `make prove KIT=sky130` | `gelda prove sky130`, the plain ngspice Monte Carlo of the comparator offset, by staircase and by the offset bench on the same draws |
| `make extract KIT=sky130` | `signoff extract`, the extracted netlist that `gelda pairs sky130` and our layout tests read |
| `make test` | all of the above, with the kit tables written into build/KIT/tables and compared with the committed ones, then the characterisation tests, the agreement test and our layout tests (substrate taps, matched nets) |

## Layout of the repository

| folder | holds |
|---|---|
| design/sky130 | xschem schematics and symbols |
| layout/sky130 | Magic Tcl scripts that draw each cell |
| benches/sky130 | ngspice benches that signoff runs |
| lib/gelda | the Tcl package behind `gelda` |
| kits | kit facts: model libraries, corners, devices and their lengths |
| tables | the kit tables that `gelda characterise` generates (committed, not edited) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| checks | our own layout check (substrate tap reach, KLayout Python) |
| tests | our own suites, cases, fixtures and planted faults |
| doc | design notes, the review table and the CI budget |
