# Runs a signoff-style bench deck on the ideal comparator of tests/cases, in a folder of its own.
# The stub's offset steps by jump_v at V4 and V5; hold at 1 keeps D and DB low with DONE high,
# late at 1 makes it decide after 22 ns, split at 1 does so for D and DB alone.
proc stub_run {name bench offset_v {jump_v 0} {hold 0} {late 0} {split 0}} {
    set dir [file join build tests $name]
    file delete -force $dir
    set models [join [list ".param stub_vos=$offset_v" ".param stub_jump=$jump_v" \
        ".param stub_hold=$hold" ".param stub_late=$late" ".param stub_split=$split"] \n]
    set deck [gelda::prove::bench_deck $bench $models [file normalize tests/cases/stub_comp.spice] 1 1.8]
    return [gelda::spice::run $dir run $deck]
}

# The figure that a plain 9-step bisection of the +/-10 mV window prints for an ideal offset:
# the middle of the 20/512 mV cell holding it.
proc grid_mv {offset_v} {
    set cell [expr {20.0 / 512}]
    return [expr {-10.0 + (floor((1e3 * $offset_v + 10.0) / $cell) + 0.5) * $cell}]
}

set names {}
foreach k {1 2 3 4 5 6 7} {
    lappend names vos_v${k}_mv
}

# OFFSET BISECTION
case unit-offset-bisection-positive {
    set figures [gelda::spice::figures [stub_run bisect_pos benches/sky130/offset.spice 0.73e-3] $names]
    dict for {name value} $figures {
        check {[near $value 0.73 0.04]} "$name = $value, expected 0.73 within the 0.04 mV step"
    }
}

case unit-offset-bisection-negative {
    set figures [gelda::spice::figures [stub_run bisect_neg benches/sky130/offset.spice -2.31e-3] $names]
    dict for {name value} $figures {
        check {[near $value -2.31 0.04]} "$name = $value, expected -2.31"
    }
}

case unit-offset-bisection-inside-window {
    set figures [gelda::spice::figures [stub_run bisect_in benches/sky130/offset.spice 9.9e-3] $names]
    check {[near [dict get $figures vos_v4_mv] 9.9 0.04]} "9.9 mV read as [dict get $figures vos_v4_mv]"
}

case unit-offset-bisection-past-window-high {
    set output [stub_run bisect_high benches/sky130/offset.spice 10.1e-3]
    fails {gelda::spice::figures $output $names} "*outside the bisection window*"
}

case unit-offset-bisection-past-window-low {
    set output [stub_run bisect_low benches/sky130/offset.spice -10.1e-3]
    fails {gelda::spice::figures $output $names} "*outside the bisection window*"
}

# SEARCH FROM THE BREAK BEFORE
# A step at V4 and back at V6 sends the narrow bracket off in both directions. For a rising
# step its upper end fails at V4 and V7 and its lower end at V5 and V6, and the other way
# round for a falling one.
case unit-offset-search-step-up {
    set figures [gelda::spice::figures [stub_run step_up benches/sky130/offset.spice 0.5e-3 1.3e-3] $names]
    dict for {name value} $figures {
        set expected [expr {$name in {vos_v4_mv vos_v5_mv} ? [grid_mv 1.8e-3] : [grid_mv 0.5e-3]}]
        check {[near $value $expected 1e-4]} "$name = $value, expected the bisection's $expected"
    }
}

case unit-offset-search-step-down {
    set figures [gelda::spice::figures [stub_run step_down benches/sky130/offset.spice 0.5e-3 -2.6e-3] $names]
    dict for {name value} $figures {
        set expected [expr {$name in {vos_v4_mv vos_v5_mv} ? [grid_mv -2.1e-3] : [grid_mv 0.5e-3]}]
        check {[near $value $expected 1e-4]} "$name = $value, expected the bisection's $expected"
    }
}

# A step from 9 mV to 10.1 mV widens the bracket into the window edge.
proc past_window {name offset_v jump_v} {
    global names
    set output [stub_run $name benches/sky130/offset.spice $offset_v $jump_v]
    set errors [regexp -all -inline -line {^error: offset at v\d lies outside the bisection window$} $output]
    check {$errors eq {{error: offset at v4 lies outside the bisection window} {error: offset at v5 lies outside the bisection window}}} \
        "expected errors at v4 and v5, got: $errors"
    fails {gelda::spice::figures $output $names} "*outside the bisection window*"
    set figures [gelda::spice::figures [regsub -all -line {^error:.*$} $output {}] {vos_v1_mv vos_v3_mv vos_v6_mv vos_v7_mv}]
    dict for {figure value} $figures {
        check {[near $value [grid_mv $offset_v] 1e-4]} "$figure = $value after the step, expected [grid_mv $offset_v]"
    }
}

case unit-offset-search-step-past-window-high {
    past_window step_high 9.0e-3 1.1e-3
}

case unit-offset-search-step-past-window-low {
    past_window step_low -9.0e-3 -1.1e-3
}

case unit-offset-search-grid {
    foreach offset_v {0.73e-3 -2.31e-3 9.9e-3} {
        set figures [gelda::spice::figures [stub_run grid benches/sky130/offset.spice $offset_v] $names]
        check {[near [dict get $figures vos_v7_mv] [grid_mv $offset_v] 1e-4]} \
            "[dict get $figures vos_v7_mv] is not the bisection's cell [grid_mv $offset_v]"
    }
}

# A steady offset costs 9 runs at V1 and 4 at each later break, against 63 for plain bisection.
case unit-offset-search-runs {
    set output [stub_run runs benches/sky130/offset.spice 0.73e-3]
    set runs [regexp -all {No. of Data Rows} $output]
    check {$runs == 33} "a steady offset took $runs transient runs, expected 33"
}

# A latch that never settles reads low at every step, so the search runs into the window.
case unit-offset-undecided {
    set output [stub_run undecided benches/sky130/offset.spice 0.73e-3 0 1]
    fails {gelda::spice::figures $output $names} "*outside the bisection window*"
    check {![regexp {vos_v\d_mv =} $output]} "a figure was printed from runs whose latch never decided"
}

case unit-offset-split-decision {
    set output [stub_run split benches/sky130/offset.spice -2.31e-3 0 0 0 1]
    set figures [gelda::spice::figures $output $names]
    dict for {name value} $figures {
        check {[near $value [grid_mv -2.31e-3] 1e-4]} "$name = $value with D and DB settling long after DONE"
    }
}

case unit-offset-late-decision {
    set output [stub_run late benches/sky130/offset.spice 0.73e-3 0 0 1]
    set figures [gelda::spice::figures $output $names]
    dict for {name value} $figures {
        check {[near $value [grid_mv 0.73e-3] 1e-4]} "$name = $value from runs that decided after 22 ns"
    }
}

# DECISION TIME
case unit-decision-late {
    set output [stub_run decision_late benches/sky130/decision.spice 0 0 0 1]
    set figures [gelda::spice::figures $output {t_v3_ns t_v4_ns}]
    dict for {name value} $figures {
        check {[near $value 9.75 0.05]} "$name = $value ns; the stub decides 22 ns into the run"
    }
}

case unit-decision-outputs-after-done {
    set output [stub_run decision_split benches/sky130/decision.spice 0 0 0 0 1]
    set figures [gelda::spice::figures $output {t_v3_ns t_v4_ns}]
    dict for {name value} $figures {
        check {[near $value 9.75 0.05]} "$name = $value ns; D and DB settle 22 ns into the run, long after DONE"
    }
}

case unit-decision-outputs-never-apart {
    set output [stub_run decision_hold benches/sky130/decision.spice 0 0 1]
    fails {gelda::spice::figures $output {t_v3_ns t_v4_ns}} "*not apart*"
}

case unit-decision-stub {
    set output [stub_run decision benches/sky130/decision.spice 0]
    set figures [gelda::spice::figures $output {t_v3_ns t_v4_ns}]
    dict for {name value} $figures {
        check {[near $value 0 0.05]} "$name = $value ns; the stub decides at the LAT edge"
    }
}

# OFFSET BEHIND SOURCE IMPEDANCES
# The source bench on the stub comparator, with the stub ladder and selectors of tests/cases.
# Its taps sit tap_v above their targets, which the figure must not count.
proc source_run {name offset_v tap_v {ladder 1}} {
    set dir [file join build tests $name]
    file delete -force $dir
    set models [list ".param stub_vos=$offset_v" ".param stub_jump=0" ".param stub_hold=0" \
        ".param stub_late=0" ".param stub_split=0" ".param stub_tap=$tap_v"]
    if {$ladder} {
        lappend models ".include [file normalize tests/cases/stub_source.spice]"
    }
    set deck [gelda::prove::bench_deck benches/sky130/offset_source.spice [join $models \n] \
        [file normalize tests/cases/stub_comp.spice] 1 1.8]
    return [gelda::spice::run $dir run $deck]
}

# Reference voltage of each break, as the bench prints it.
proc source_references {output} {
    set references [dict create]
    foreach {- index value} [regexp -all -inline -line {^reference of v(\d) at (\S+) V$} $output] {
        dict set references $index $value
    }
    return $references
}

case unit-source-tap-error-positive {
    set figures [gelda::spice::figures [source_run source_pos 0.73e-3 3e-3] $names]
    dict for {name value} $figures {
        check {[near $value [grid_mv 0.73e-3] 1e-4]} "$name = $value, expected [grid_mv 0.73e-3]"
    }
}

case unit-source-tap-error-negative {
    set figures [gelda::spice::figures [source_run source_neg -2.31e-3 -4e-3] $names]
    dict for {name value} $figures {
        check {[near $value [grid_mv -2.31e-3] 1e-4]} "$name = $value, expected [grid_mv -2.31e-3]"
    }
}

# Each break must read its own tap: V1 to V3 through the low selectors, V5 to V7 through the high
# ones, and V4 directly. The operating point stops within a few uV, against 2 mV of tap error and
# at least 57 mV between taps.
case unit-source-references {
    set references [source_references [source_run source_taps 0 2e-3]]
    check {[lsort [dict keys $references]] eq {1 2 3 4 5 6 7}} "references printed for [dict keys $references]"
    dict for {index value} $references {
        set expected [expr {sin($index * 3.14159265358979 / 16) + 2e-3}]
        check {[near $value $expected 1e-5]} "reference of V$index at $value V, expected $expected"
    }
}

case unit-source-past-window {
    fails {gelda::spice::figures [source_run source_high 10.1e-3 0] $names} "*outside the bisection window*"
}

case unit-source-no-ladder {
    set output [source_run source_no_ladder 0.73e-3 0 0]
    fails {gelda::spice::figures $output $names} "*unknown subckt*ladder*"
}
