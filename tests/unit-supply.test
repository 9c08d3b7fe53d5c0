# COMPARATOR SUPPLY
set supply_context [gelda::size::context sky130 tables/sky130]
set supply_sizes [gelda::agree::read_sizes design/sky130/sizes.json]

# Flat tables of 1 fF/um drain and 2 fF/um gate capacitance at every point, tt only.
proc flat_context {} {
    global supply_context
    set context $supply_context
    dict set context tables tests/cases/supply_flat
    return $context
}

# p carries the pair's drain (4 units of 2 fingers of 3.1 um), a latch NMOS of 4 um, a
# precharge PMOS of 1 um and 20.1 fF of wiring: (24.8 + 4 + 1) um * 1 fF/um + 20.1 fF = 49.9 fF,
# times 1.8 V at tt is 89.82 fC.
case unit-supply-node-by-hand {
    set nodes [gelda::supply::nodes [flat_context] tt $supply_sizes]
    check {[near [dict get $nodes p] 89.82e-15 1e-18]} "p takes [dict get $nodes p] C, expected 89.82 fC"
    check {[dict get $nodes q] == [dict get $nodes p]} "q differs from p"
}

# s carries both halves of the pair, the tail (1 um) and its precharge PMOS (1 um) and 23.1 fF
# of wiring: (49.6 + 2) fF + 23.1 fF = 74.7 fF, 134.46 fC at 1.8 V. A flat gate capacitance
# holds no channel charge.
case unit-supply-source-by-hand {
    set nodes [gelda::supply::nodes [flat_context] tt $supply_sizes]
    check {[near [dict get $nodes s] 134.46e-15 1e-18]} "s takes [dict get $nodes s] C, expected 134.46 fC"
}

case unit-supply-sums {
    set result [gelda::supply::comparator $supply_context ff_hot $supply_sizes]
    set total 0.0
    foreach group {nodes switches phase logic} name {latch switches phase logic} {
        set sum [tcl::mathop::+ {*}[dict values [dict get $result $group]]]
        check {[near [dict get $result groups $name] $sum 1e-21]} "group $name is not the sum of its parts"
        set total [expr {$total + $sum}]
    }
    check {[near [dict get $result charge] $total 1e-21]} "charge [dict get $result charge] is not the sum $total"
    set current [expr {[dict get $result charge] * 10e6 + [dict get $result leakage]}]
    check {[near [dict get $result current] $current 1e-15]} "current is not charge at 10 MS/s plus leakage"
    check {[dict get $result leakage] > 0 && [dict get $result current] > 5e-6} "implausible result $result"
}

case unit-supply-missing-table {
    fails {gelda::supply::comparator [flat_context] ff_hot $supply_sizes} \
        "table tests/cases/supply_flat/gmid_nfet_ff_hot.csv not found*"
}

case unit-supply-garbled-sizes {
    set sizes $supply_sizes
    dict set sizes pair finger_width 3.1u
    fails {gelda::supply::comparator $supply_context tt $sizes} "pair.finger_width must be a positive number*"
    set sizes $supply_sizes
    dict set sizes pair fingers 0
    fails {gelda::supply::comparator $supply_context tt $sizes} "pair.fingers must be a positive whole number*"
    set sizes $supply_sizes
    dict unset sizes pair length
    fails {gelda::supply::comparator $supply_context tt $sizes} "sizes has no pair.length"
    fails {gelda::supply::comparator $supply_context tt {pair {finger_width}}} "sizes has no pair.finger_width"
}

# SUPPLY BENCH
# The stub draws 10 uA from VDD and 1 uA from VREF. The phase drive adds its own charge, about
# 0.3 uA at tt, so i_ua lies above 10 uA by less than 0.6 uA.
proc supply_stub {name hold} {
    set kit [gelda::kit::load sky130]
    set models [join [list [gelda::kit::corner_models $kit tt] ".param stub_hold=$hold"] \n]
    set deck [gelda::prove::bench_deck benches/sky130/supply.spice $models \
        [file normalize tests/cases/supply_stub.spice] 1 1.8]
    return [gelda::spice::run [file join build tests supply $name] run $deck]
}

case unit-supply-bench-stub {
    set figures [gelda::spice::figures [supply_stub stub 0] {i_ua i_ref_ua cpu_s}]
    set current [dict get $figures i_ua]
    check {$current > 10.0 && $current < 10.6} "i_ua = $current, expected 10 to 10.6 uA"
    check {[near [dict get $figures i_ref_ua] 1.0 1e-3]} "i_ref_ua = [dict get $figures i_ref_ua], expected 1.000"
}

# A comparator that never decides must void the run, however little it draws.
case unit-supply-bench-no-decision {
    fails {gelda::spice::figures [supply_stub undecided 1] {i_ua i_ref_ua}} "*D was wrong in 10 of 20*"
}
