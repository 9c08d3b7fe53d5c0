# CI budget

CI has 100 CPU minutes for the finished project, so that a machine of two cores finishes within 60 minutes (Gelda design review, R11). The table lists what `make test` runs today, measured on an 8-core machine on 22 December 2026 with `/usr/bin/time`. CPU time is user plus system time of the command and its children.

| step | command | CPU | wall, 8 cores |
|---|---|---|---|
| netlist and layout | `make build` | 0.7 s | 0.7 s |
| own tests | `tclsh tests/run.tcl unit` | 1.1 s | 1.1 s |
| second Monte Carlo | `gelda prove sky130` (40 samples) | 293 s | 38 s |
| sign-off, every check | `signoff run signoff/stage1_sky130.toml` | 787 s | 108 s |
| own tests again, with the agreement test | `tclsh tests/run.tcl unit agreement` | 1.1 s | 1.1 s |
| sum, `make test` | | 18.4 min | 2.4 min |

Of the sign-off run, DRC took 4 s, LVS 1 s and extraction 1 s of wall time. The offset bench, 40 samples of seven bisections on the extracted comparator, took 53 s of wall time and about 400 CPU seconds. One offset sample costs about 10 CPU seconds, of which ngspice spends about 3.6 s reading the kit's mismatch models. The planted fault quarter_pair rebuilds a patched copy and repeats the offset bench, 51 s of wall time. The decision rows add about 1 s a corner.

The sum was measured as one `make test` (1,091 s user, 11 s system, 146 s wall). That leaves about 80 CPU minutes for the rest of the project, with both kits' stages, their benches and the tool still to come.
