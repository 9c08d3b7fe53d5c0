# CI budget

CI has 100 CPU minutes for the finished project, so that a machine of two cores finishes within 60 minutes (Gelda design review, R11). The table lists what `make test` runs today, measured on an 8-core machine on 22 December 2026 with `/usr/bin/time`. CPU time is user plus system time of the command and its children.

| step | command | CPU | wall, 8 cores |
|---|---|---|---|
| netlist and layout | `make build` | 0.7 s | 0.7 s |
| own tests | `tclsh tests/run.tcl unit` | 1.1 s | 1.1 s |
| second Monte Carlo | `gelda prove sky130` (40 samples) | 293 s | 38 s |
| sign-off, every check | `signoff run signoff/stage1_sky130.toml` | 413 s | 57 s |
| agreement test | `tclsh tests/run.tcl agreement` | under 1 s | under 1 s |
| sum | | 11.8 min | 1.6 min |

Of the sign-off run, DRC took 4 s, LVS 1 s and extraction 1 s of wall time. The rest is the offset bench, 40 samples of seven bisections on the extracted comparator. One offset sample costs about 10 CPU seconds, of which ngspice spends about 3.6 s reading the kit's mismatch models.

The decision-time bench is a study and runs outside CI: about 1 s per corner.
