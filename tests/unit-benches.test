# Runs a signoff-style bench deck on the ideal comparator of tests/cases, in a folder of its own.
proc stub_run {name bench offset_v} {
    set dir [file join build tests $name]
    file delete -force $dir
    set handle [open $bench r]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0] ".param vdd=1.8" ".param stub_vos=$offset_v" \
        ".include [file normalize tests/cases/stub_comp.spice]"]
    return [gelda::spice::run $dir run [join [concat $deck [lrange $lines 1 end]] \n]]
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

# DECISION TIME
case unit-decision-stub {
    set output [stub_run decision benches/sky130/decision.spice 0]
    set figures [gelda::spice::figures $output {t_v3_ns t_v4_ns}]
    dict for {name value} $figures {
        check {[near $value 0 0.05]} "$name = $value ns; the stub decides at the LAT edge"
    }
}
