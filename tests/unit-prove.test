proc ramp_stub {name offset_v window step} {
    set dir [file join build tests $name]
    file delete -force $dir
    set models ".param stub_vos=$offset_v\n.param stub_jump=0\n.param stub_hold=0\n.param stub_late=0\n.param stub_split=0"
    set deck [gelda::prove::ramp_deck $models [file normalize tests/cases/stub_comp.spice] \
        7 1.8 0.70711 $window $step]
    return [gelda::spice::run $dir run $deck]
}

# STAIRCASE OFFSET
case unit-ramp-positive {
    set value [dict get [gelda::prove::samples [ramp_stub ramp_pos 1.1e-3 5e-3 2.5e-4] 7] 7]
    check {[near $value 1.1 0.125]} "staircase read 1.1 mV as $value"
}

case unit-ramp-negative {
    set value [dict get [gelda::prove::samples [ramp_stub ramp_neg -3.3e-3 5e-3 2.5e-4] 7] 7]
    check {[near $value -3.3 0.125]} "staircase read -3.3 mV as $value"
}

case unit-ramp-past-window-high {
    fails {gelda::prove::samples [ramp_stub ramp_high 5.2e-3 5e-3 2.5e-4] 7} "*"
}

case unit-ramp-past-window-low {
    fails {gelda::prove::samples [ramp_stub ramp_low -5.2e-3 5e-3 2.5e-4] 7} "*"
}

# SAMPLE PARSER
case unit-samples-read {
    set values [gelda::prove::samples "x\nsample 2 vos_mv = -0.5\nsample 1 vos_mv = 1.25\n" {1 2}]
    check {[dict get $values 1] == 1.25 && [dict get $values 2] == -0.5} "samples read wrong"
}

case unit-samples-missing-seed {
    fails {gelda::prove::samples "sample 1 vos_mv = 1\n" {1 2}} "*seed 2 gave no offset*"
}

case unit-samples-garbled {
    fails {gelda::prove::samples "sample 1 vos_mv = \n" {1}} "*garbled*"
}

case unit-samples-twice {
    fails {gelda::prove::samples "sample 1 vos_mv = 1\nsample 1 vos_mv = 2\n" {1}} "*more than once*"
}

# COMMAND
case unit-prove-nokit {
    set code [catch {exec tclsh gelda prove nokit 2>@1} output]
    check {$code != 0} "gelda prove nokit did not fail"
    check {[string match "*unknown kit 'nokit'*" $output]} "unclear message: $output"
    check {![file exists build/nokit]} "gelda prove nokit wrote build/nokit"
}

case unit-prove-missing-netlist {
    fails {gelda::prove::offset sky130 -netlist build/tests/none.spice -samples 2 -workers 1} "*not found*"
}

case unit-prove-crash {
    set job [list sample_1 [dict create sample_1.sp "* broken\nxundefined a b nomodel\n.end\n"]]
    fails {gelda::prove::pairs [dict create 1 [dict get [gelda::prove::run_workers build/tests/crash [list $job]] sample_1]] {1} 4} "*"
}

case unit-prove-sample-without-deck {
    fails {gelda::prove::run_workers build/tests/nodeck [list [list sample_1 [dict create other.sp "* x\n.end\n"]]]} "*no deck sample_1.sp*"
}

# BOTH METHODS IN ONE RUN
# The stub's staircase and bisection read in one ngspice run, as 'gelda prove' runs a seed.
proc paired_stub {name offset_v} {
    set models ".param stub_vos=$offset_v\n.param stub_jump=0\n.param stub_hold=0\n.param stub_late=0\n.param stub_split=0"
    set netlist [file normalize tests/cases/stub_comp.spice]
    set files [dict create \
        sample_7.sp [gelda::prove::sample_deck 7 ramp_7.sp bench_7.sp] \
        ramp_7.sp [gelda::prove::ramp_deck $models $netlist 7 1.8 0.70711 5e-3 2.5e-4] \
        bench_7.sp [gelda::prove::bench_deck benches/sky130/offset.spice $models $netlist 7 1.8]]
    set folder [file join build tests $name]
    file delete -force $folder
    set logs [gelda::prove::run_workers $folder [list [list sample_7 $files]]]
    return [gelda::prove::pairs [dict create 7 [dict get $logs sample_7]] {7} 4]
}

case unit-prove-paired-stub {
    lassign [dict get [paired_stub paired 1.1e-3] 7] staircase bisection
    check {[near $staircase 1.1 0.125]} "staircase read 1.1 mV as $staircase"
    check {[near $bisection 1.1 0.04]} "bisection read 1.1 mV as $bisection"
}

case unit-prove-paired-stub-outside {
    fails {paired_stub paired_outside -5.2e-3} "*seed 7: ngspice reported*"
}

# DECKS
case unit-prove-bench-deck {
    set lines [split [gelda::prove::bench_deck benches/sky130/offset.spice ".lib x tt" /a/net.spice 9 1.8] \n]
    check {[lrange $lines 0 4] eq {{* comparator offset by bisection at each break voltage} {.lib x tt} {.option seed=9} {.param vdd=1.8} {.include /a/net.spice}}} \
        "deck begins [lrange $lines 0 4]"
    set own [lrange [split [gelda::batch::slurp benches/sky130/offset.spice] \n] 1 end]
    check {[lrange $lines 5 end] eq $own} "the bench's own lines do not follow the netlist"
}

case unit-prove-bench-missing {
    fails {gelda::prove::bench_deck benches/none.spice "" net.spice 1 1.8} "*not found*"
}

case unit-prove-sample-deck {
    set lines [lmap line [split [gelda::prove::sample_deck 3 ramp_3.sp bench_3.sp] \n] {string trim $line}]
    set ramp [lsearch -exact $lines "source ramp_3.sp"]
    set bench [lsearch -exact $lines "source bench_3.sp"]
    check {[lsearch -exact $lines "set ngbehavior=hsa"] >= 0} "no ngbehavior=hsa"
    check {$ramp >= 0 && $bench > $ramp} "the staircase does not run before the bench"
    check {[lindex $lines [expr {$ramp + 1}]] eq "destroy all"} "the staircase's plots are left to the bench"
}

# MODEL SECTION
case unit-section-read {
    set text [gelda::prove::section tests/cases/library/models.lib.spice typical]
    set part [file normalize tests/cases/library/parts/typical.spice]
    check {$text eq ".param corner_factor=1\n.include $part"} "section read as: $text"
}

case unit-section-missing {
    fails {gelda::prove::section tests/cases/library/models.lib.spice fast} "*no section fast*"
}

case unit-section-nested {
    fails {gelda::prove::section tests/cases/library/models.lib.spice nested} "*calls another library*"
}

case unit-section-missing-include {
    fails {gelda::prove::section tests/cases/library/models.lib.spice broken} "*missing*"
}

case unit-section-open {
    fails {gelda::prove::section tests/cases/library/models.lib.spice open} "*no .endl*"
}

case unit-section-missing-file {
    fails {gelda::prove::section tests/cases/library/none.lib.spice typical} "*not found*"
}

# PAIRED PARSER
set bench_log "vos_v3_mv = 0.1\nvos_v4_mv = 0.2\nvos_v5_mv = 0.3\n"

case unit-pairs-read {
    set pairs [gelda::prove::pairs [dict create 1 "sample 1 vos_mv = 0.25\n$bench_log" 2 "$bench_log\nsample 2 vos_mv = -0.5\n"] {1 2} 4]
    check {[dict get $pairs 1] eq {0.25 0.2} && [dict get $pairs 2] eq {-0.5 0.2}} "pairs read as $pairs"
}

case unit-pairs-staircase-only {
    fails {gelda::prove::pairs [dict create 1 "sample 1 vos_mv = 0.25\nvos_v3_mv = 0.1\n"] {1} 4} "*seed 1 has only its staircase figure*vos_v4_mv not printed*"
}

case unit-pairs-bisection-only {
    fails {gelda::prove::pairs [dict create 1 $bench_log] {1} 4} "*seed 1 has only its bisection figure*gave no offset*"
}

case unit-pairs-neither {
    fails {gelda::prove::pairs [dict create 1 "Circuit: x\n"] {1} 4} "*seed 1 gave neither figure*"
}

case unit-pairs-missing-log {
    fails {gelda::prove::pairs [dict create 1 "sample 1 vos_mv = 0.25\n$bench_log"] {1 2} 4} "*seed 2 has no log*"
}

case unit-pairs-error-line {
    fails {gelda::prove::pairs [dict create 1 "sample 1 vos_mv = 0.25\n$bench_log\nerror: offset at v7 lies outside the bisection window\n"] {1} 4} \
        "*seed 1: ngspice reported: error: offset at v7*"
}

case unit-pairs-garbled-bisection {
    fails {gelda::prove::pairs [dict create 1 "sample 1 vos_mv = 0.25\nvos_v4_mv = 0.2 mV\n"] {1} 4} "*garbled*"
}

case unit-pairs-garbled-staircase {
    fails {gelda::prove::pairs [dict create 1 "sample 1 vos_mv = \n$bench_log"] {1} 4} "*garbled*"
}

case unit-pairs-other-seed {
    fails {gelda::prove::pairs [dict create 1 "sample 2 vos_mv = 0.25\n$bench_log"] {1} 4} "*unexpected seed*"
}

# AGREEMENT OF THE PAIRS
# Forty pairs whose staircase is the bisection times factor, so their sigmas differ by it exactly.
proc scaled_pairs {factor} {
    set pairs [dict create]
    for {set seed 1} {$seed <= 40} {incr seed} {
        set bisection [expr {sin($seed * 1.7) + 0.1 * $seed / 40}]
        dict set pairs $seed [list [expr {$factor * $bisection}] $bisection]
    }
    return $pairs
}

case unit-agreement-inside {
    foreach factor {1.41 0.71 1.0 1.116} {
        set result [gelda::prove::agreement [scaled_pairs $factor]]
        check {[dict get $result agree]} "a ratio of $factor failed"
        check {[near [dict get $result ratio] $factor 1e-9]} "ratio read as [dict get $result ratio]"
    }
}

case unit-agreement-just-past-above {
    check {![dict get [gelda::prove::agreement [scaled_pairs 1.42]] agree]} "staircase 1.42 times the bisection passed"
}

case unit-agreement-just-past-below {
    check {![dict get [gelda::prove::agreement [scaled_pairs [expr {1 / 1.42}]]] agree]} "staircase 1/1.42 of the bisection passed"
}

case unit-agreement-factor-two {
    check {![dict get [gelda::prove::agreement [scaled_pairs 2.0]] agree]} "a factor of 2 passed"
    check {![dict get [gelda::prove::agreement [scaled_pairs 0.5]] agree]} "a factor of 1/2 passed"
}

case unit-agreement-count {
    set pairs [scaled_pairs 1.0]
    dict unset pairs 40
    fails {gelda::prove::agreement $pairs} "*holds for 40 pairs, got 39*"
}

# SIGN-OFF TABLE
case unit-signoff-value-read {
    set value [gelda::prove::signoff_value tests/cases/values_good.csv offset_v4 layout]
    check {$value == 1.0146} "offset_v4 read as $value"
}

case unit-signoff-value-missing-row {
    fails {gelda::prove::signoff_value tests/cases/values_good.csv offset_v7 layout} "*stands 0 times*"
}

case unit-signoff-value-missing-file {
    fails {gelda::prove::signoff_value tests/cases/none.csv offset_v4 layout} "*no sign-off table*"
}

case unit-signoff-value-garbled {
    fails {gelda::prove::signoff_value tests/cases/values_garbled.csv offset_v4 layout} "*no number*"
}

case unit-signoff-value-short-line {
    fails {gelda::prove::signoff_value tests/cases/values_short.csv offset_v4 layout} "*garbled*"
}

case unit-signoff-value-schematic {
    fails {gelda::prove::signoff_value tests/cases/values_schematic.csv offset_v4 layout} "*schematic netlist*"
}

# OWN TABLE
case unit-own-pairs-read {
    set pairs [gelda::prove::own_pairs tests/cases/offset_good.csv]
    check {[dict get $pairs 1] eq {0.3750 0.3320} && [dict get $pairs 2] eq {-1.1250 -0.9961}} "read as $pairs"
}

case unit-own-pairs-garbled {
    fails {gelda::prove::own_pairs tests/cases/offset_garbled.csv} "*garbled line*2,abc*"
}

case unit-own-pairs-one-figure {
    fails {gelda::prove::own_pairs tests/cases/offset_one_figure.csv} "*garbled line*2,0.125*"
}

case unit-own-pairs-twice {
    fails {gelda::prove::own_pairs tests/cases/offset_twice.csv} "*seed 1 stands twice*"
}

case unit-own-pairs-old-table {
    fails {gelda::prove::own_pairs tests/cases/offset_old_header.csv} "*garbled*"
}

case unit-own-pairs-missing {
    fails {gelda::prove::own_pairs tests/cases/none.csv} "*no Monte Carlo table*"
}
