# LINE IN LENGTH
case unit-resistor-line-known {
    set lengths {0.5e-6 1e-6 2e-6 4e-6}
    set values [lmap length $lengths {expr {2000.0 * ($length - 6e-8) / 0.3e-6 + 224.0}}]
    lassign [gelda::resistor::line $lengths $values] slope intercept
    check {[near $slope [expr {2000.0 / 0.3e-6}] 1e-3]} "slope $slope"
    check {[near $intercept [expr {224.0 - 2000.0 * 6e-8 / 0.3e-6}] 1e-6]} "intercept $intercept"
}

# A pattern of +d, -2d, +d is orthogonal to a line through three even lengths, so the fit keeps
# the flat line and the middle strip misses it by 2d over its own value.
case unit-resistor-line-just-inside {
    set d [expr {0.99e-3 * 1000.0 / (2.0 + 0.99e-3 * 2.0)}]
    set values [list [expr {1000 + $d}] [expr {1000 - 2 * $d}] [expr {1000 + $d}]]
    lassign [gelda::resistor::line {1e-6 2e-6 3e-6} $values] slope intercept worst
    check {[near $worst 0.99e-3 1e-9]} "misfit $worst"
}

case unit-resistor-line-just-past {
    set d [expr {1.01e-3 * 1000.0 / (2.0 + 1.01e-3 * 2.0)}]
    set values [list [expr {1000 + $d}] [expr {1000 - 2 * $d}] [expr {1000 + $d}]]
    fails {gelda::resistor::line {1e-6 2e-6 3e-6} $values} "*not a line in length*"
}

case unit-resistor-line-two-lengths {
    fails {gelda::resistor::line {1e-6 2e-6} {100 200}} "*three lengths*"
}

case unit-resistor-line-garbled {
    fails {gelda::resistor::line {1e-6 2e-6 3e-6} {100 2OO 300}} "*not a number*"
}

case unit-resistor-fit-singular {
    fails {gelda::resistor::least_squares {{1 1} {1 1} {1 1}} {1 2 3}} "*singular*"
    fails {gelda::resistor::least_squares {{0 1} {0 1} {0 1}} {1 2 3}} "*singular*"
}

# TEMPERATURE COEFFICIENTS
case unit-resistor-coefficients-known {
    set temperatures {-40 -20 0 20 40 60 80 100}
    set values [lmap t $temperatures {expr {500.0 * (1 - 2.47e-3 * ($t - 25) + 2.7e-6 * ($t - 25) ** 2)}}]
    lassign [gelda::resistor::coefficients $temperatures $values 25] v0 tc1 tc2
    check {[near $v0 500.0 1e-9]} "value at tnom $v0"
    check {[near $tc1 -2.47e-3 1e-12]} "tc1 $tc1"
    check {[near $tc2 2.7e-6 1e-14]} "tc2 $tc2"
}

case unit-resistor-coefficients-order {
    set temperatures {100 -40 27 60}
    set values [lmap t $temperatures {expr {70.0 * (1 - 9.5e-4 * ($t - 27))}}]
    set forward [gelda::resistor::coefficients $temperatures $values 27]
    set backward [gelda::resistor::coefficients [lreverse $temperatures] [lreverse $values] 27]
    check {[near [lindex $forward 1] -9.5e-4 1e-12] && [near [lindex $backward 1] -9.5e-4 1e-12]} "tc1 $forward, $backward"
}

case unit-resistor-coefficients-two-temperatures {
    fails {gelda::resistor::coefficients {-40 100 100} {1.1 0.9 0.9} 25} "*three temperatures*"
}

# MATCHING
case unit-resistor-pelgrom-known {
    set areas {1e-12 4e-12 16e-12}
    set sigmas [lmap area $areas {expr {6.5e-8 / sqrt($area)}}]
    check {[near [gelda::resistor::pelgrom $areas $sigmas] 6.5e-8 1e-15]} "A_R wrong"
    check {[near [gelda::resistor::pelgrom [lreverse $areas] [lreverse $sigmas]] 6.5e-8 1e-15]} "A_R wrong in reverse"
}

case unit-resistor-pelgrom-two-areas {
    fails {gelda::resistor::pelgrom {1e-12 4e-12 4e-12} {0.065 0.0325 0.0325}} "*three areas*"
}

case unit-resistor-pelgrom-garbled {
    fails {gelda::resistor::pelgrom {1e-12 4e-12 16e-12} {0.065 0 0.016}} "*positive*"
    fails {gelda::resistor::pelgrom {1e-12 4e-12} {0.065 0.0325 0.016}} "*2 areas for 3*"
}

case unit-resistor-differences {
    set result [gelda::resistor::differences {101 99 100 100}]
    check {[near [lindex $result 0] 0.02 1e-12] && [lindex $result 1] == 0} "differences $result"
    set result [gelda::resistor::differences {99 101 100 100}]
    check {[near [lindex $result 0] -0.02 1e-12]} "differences in the other order $result"
    fails {gelda::resistor::differences {101 99 100}} "*even count*"
    fails {gelda::resistor::differences {101 -99 100 100}} "*positive*"
}

# MODEL CARD
case unit-resistor-card-read {
    set card {file tests/cases/resistor_card.spice subckt demo_res
        body {model resbody tc1 tc1 tc2 tc2 tnom tnom} head {model reshead tc1 tc1 tc2 tc2 tnom tnom}
        defaults {tnom 27}}
    set texts [gelda::resistor::card_texts $card .]
    check {[lindex $texts 0] eq "{-1.47e-3-5e-7*demo_rs}"} "body tc1 '[lindex $texts 0]'"
    check {[lrange $texts 1 end] eq {2.7e-6 25 -4.3e-4 -1.3e-5 27}} "card read as $texts"
}

case unit-resistor-card-no-default {
    set card {file tests/cases/resistor_card.spice subckt demo_res
        body {model resbody tc1 tc1 tc2 tc2 tnom tnom} head {model reshead tc1 tc1 tc2 tc2 tnom tnom}
        defaults {}}
    fails {gelda::resistor::card_texts $card .} "*reshead gives no tnom*"
}

case unit-resistor-card-missing {
    set card {file tests/cases/resistor_card.spice subckt demo_res
        body {model resbody tc1 tc1 tc2 tc2 tnom tnom} head {model rescontact tc1 tc1 tc2 tc2 tnom tnom}
        defaults {}}
    fails {gelda::resistor::card_texts $card .} "*no .model rescontact*"
    fails {gelda::resistor::card_models tests/cases/resistor_card.spice nokit_res} "*no subcircuit nokit_res*"
    fails {gelda::resistor::card_models tests/cases/resistor_card.spice open_res} "*no .ends*"
    fails {gelda::resistor::card_models tests/cases/nokit.spice demo_res} "*not found*"
}

# MODEL
proc card_ratio {tc1 tc2 temperature} {
    expr {(1 + $tc1 * ($temperature - 25) + $tc2 * ($temperature - 25) ** 2) / (1 + $tc1 * 2 + $tc2 * 4)}
}

case unit-resistor-value-grid {
    set value [gelda::resistor::value tests/cases/resistor_table.csv nom 1e-6 10e-6 27]
    check {[near $value 20000.0 1e-6]} "strip on the grid gives $value"
}

case unit-resistor-value-between-widths {
    set value [gelda::resistor::value tests/cases/resistor_table.csv nom 1.5e-6 10e-6 27]
    check {[near $value [expr {9.9e-6 / 7.5e-10 + 2 / 0.015}] 1e-6]} "strip between widths gives $value"
}

case unit-resistor-value-order {
    foreach width {1e-6 1.5e-6 2e-6} {
        foreach corner {nom high} {
            set a [gelda::resistor::value tests/cases/resistor_table.csv $corner $width 4e-6 -10]
            set b [gelda::resistor::value tests/cases/resistor_table_reversed.csv $corner $width 4e-6 -10]
            check {$a == $b} "row order changes $corner at $width: $a against $b"
        }
    }
}

case unit-resistor-value-card-scaling {
    set parts [gelda::resistor::parts tests/cases/resistor_table.csv nom 1e-6 10e-6 100]
    check {[near [dict get $parts body] [expr {19800 * [card_ratio -2.5e-3 2.7e-6 100]}] 1e-6]} "body [dict get $parts body]"
    check {[near [dict get $parts head] [expr {100 * [card_ratio -4.3e-4 -1.3e-5 100]}] 1e-9]} "head [dict get $parts head]"
    set value [gelda::resistor::value tests/cases/resistor_table.csv nom 1e-6 10e-6 -40]
    set expected [expr {19800 * [card_ratio -2.5e-3 2.7e-6 -40] + 200 * [card_ratio -4.3e-4 -1.3e-5 -40]}]
    check {[near $value $expected 1e-6]} "strip at -40 C gives $value, expected $expected"
}

case unit-resistor-value-sim-scaling {
    set value [gelda::resistor::value tests/cases/resistor_table_sim.csv nom 1e-6 10e-6 100]
    set expected [expr {19800 + 200 * [card_ratio -4.3e-4 -1.3e-5 100]}]
    check {[near $value $expected 1e-6]} "sim coefficients give $value, expected $expected"
}

case unit-resistor-value-at-limits {
    set path tests/cases/resistor_table.csv
    foreach arguments {{1e-6 0.5e-6 -40} {2e-6 32e-6 100}} {
        check {[gelda::resistor::value $path nom {*}$arguments] > 0} "limit $arguments refused"
    }
}

case unit-resistor-value-just-past {
    set path tests/cases/resistor_table.csv
    fails {gelda::resistor::value $path nom 0.999e-6 10e-6 27} "*width*outside*"
    fails {gelda::resistor::value $path nom 2.001e-6 10e-6 27} "*width*outside*"
    fails {gelda::resistor::value $path nom 1e-6 0.499e-6 27} "*length*outside*"
    fails {gelda::resistor::value $path nom 1e-6 32.01e-6 27} "*length*outside*"
    fails {gelda::resistor::value $path nom 1e-6 10e-6 -40.01} "*temperature*outside*"
    fails {gelda::resistor::value $path nom 1e-6 10e-6 100.01} "*temperature*outside*"
}

case unit-resistor-value-wrong-input {
    set path tests/cases/resistor_table.csv
    fails {gelda::resistor::value $path ss_hot 1e-6 10e-6 27} "*no corner 'ss_hot'*"
    fails {gelda::resistor::value $path nom 1u 10e-6 27} "*not a number*"
}

case unit-resistor-table-missing {
    fails {gelda::resistor::value tests/cases/nokit_resistor.csv nom 1e-6 10e-6 27} "*not found*"
}

case unit-resistor-table-garbled {
    fails {gelda::resistor::value tests/cases/resistor_table_garbled.csv nom 1e-6 10e-6 27} "*head_ohm '5o' is not a number*"
    fails {gelda::resistor::value tests/cases/resistor_table_coefficients.csv nom 1e-6 10e-6 27} "*card or sim*"
    fails {gelda::resistor::value tests/cases/resistor_table_twice.csv nom 1e-6 10e-6 27} "*width 1e-06 twice*"
    fails {gelda::resistor::value tests/cases/resistor_table_column.csv nom 1e-6 10e-6 27} "*no column 'head_ohm'*"
    fails {gelda::resistor::value tests/cases/resistor_table_zero_head.csv nom 1e-6 10e-6 27} "*head_ohm 0 is not positive*"
    fails {gelda::resistor::value tests/cases/resistor_table_short.csv nom 1e-6 10e-6 27} "*row of 19 cells*"
}
