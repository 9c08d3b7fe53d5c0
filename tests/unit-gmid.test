# GRID
case unit-gmid-grid-sky130 {
    set grid [gelda::gmid::grid [gelda::kit::load sky130]]
    check {[dict get $grid top] == 2.0 && [llength [dict get $grid vgs]] == 41} "VGS grid [dict get $grid vgs]"
    check {[dict get $grid vds] eq {0.05 0.1 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0}} "VDS grid [dict get $grid vds]"
}

case unit-gmid-grid-sg13g2 {
    set grid [gelda::gmid::grid [gelda::kit::load sg13g2]]
    check {[dict get $grid top] == 1.35 && [lindex [dict get $grid vds] end] == 1.35} "top [dict get $grid top]"
}

# THRESHOLDS
# Made-up sweeps, ID = I0 W / L * exp((VGS - VT) / 40 mV), with VT rising by 10 mV a length.
proc threshold_data {kit {scale 1.0}} {
    set lengths [dict get $kit transistors nfet lengths]
    set lines {}
    for {set step 0} {$step <= 200} {incr step} {
        set vgs [expr {$step * 0.005}]
        set line [list $vgs]
        set index 0
        foreach length $lengths {
            set vt [expr {0.4 + 0.01 * $index}]
            lappend line [expr {$scale * 100e-9 * 5e-6 / $length * exp(($vgs - $vt) / 0.04)}]
            incr index
        }
        lappend lines [join $line]
    }
    return [join $lines \n]
}

case unit-gmid-thresholds {
    set kit [gelda::kit::load sky130]
    set result [gelda::gmid::thresholds $kit nfet [threshold_data $kit]]
    set index 0
    foreach {length vt} $result {
        check {[near $vt [expr {0.4 + 0.01 * $index}] 1e-9]} "L $length read VT $vt"
        incr index
    }
    check {$index == 9} "$index lengths"
}

case unit-gmid-thresholds-never-reached {
    set kit [gelda::kit::load sky130]
    fails {gelda::gmid::thresholds $kit nfet [threshold_data $kit 1e-12]} "*never reaches*"
}

case unit-gmid-thresholds-short-row {
    set kit [gelda::kit::load sky130]
    fails {gelda::gmid::thresholds $kit nfet "0 1e-9 2e-9\n"} "*fields, expected 10*"
}

# SWEEP ROWS
proc sweep_data {kit {drop 0} {current 1e-6}} {
    set grid [gelda::gmid::grid $kit]
    set count [llength [dict get $kit transistors nfet lengths]]
    set lines {}
    foreach vds [dict get $grid vds] {
        foreach vgs [dict get $grid vgs] {
            set line [list $vgs]
            for {set index 0} {$index < $count} {incr index} {
                lappend line $current 2e-5 1e-7 1e-14 1e-16 1e-15 2e-15
            }
            lappend lines [join $line]
        }
    }
    return [join [lrange $lines 0 end-$drop] \n]
}

case unit-gmid-rows {
    set kit [gelda::kit::load sky130]
    set rows [gelda::gmid::rows $kit nfet [sweep_data $kit]]
    check {[llength $rows] == 9 * 13 * 41} "[llength $rows] rows"
    lassign [lindex $rows 0] length vds vgs id_w gm_id gds_id cgg_w cdd_w
    check {$length == 0.15e-6 && $vds == 0.05 && $vgs == 0} "first row keys [lrange [lindex $rows 0] 0 2]"
    check {[near $id_w 0.2 1e-12] && [near $gm_id 20 1e-9] && [near $gds_id 0.1 1e-12]} "ratios"
    check {[near $cgg_w 2e-9 1e-20] && [near $cdd_w [expr {3.1e-15 / 5e-6}] 1e-20]} "capacitances"
}

case unit-gmid-rows-short {
    set kit [gelda::kit::load sky130]
    fails {gelda::gmid::rows $kit nfet [sweep_data $kit 1]} "*532 points, expected 533*"
}

case unit-gmid-rows-no-current {
    set kit [gelda::kit::load sky130]
    fails {gelda::gmid::rows $kit nfet [sweep_data $kit 0 0]} "*carries no current*"
}

case unit-gmid-rows-wrong-order {
    set kit [gelda::kit::load sky130]
    set lines [split [sweep_data $kit] \n]
    set swapped [lreplace $lines 0 1 [lindex $lines 1] [lindex $lines 0]]
    fails {gelda::gmid::rows $kit nfet [join $swapped \n]} "*at VGS 0.05, expected 0*"
}

# LOOKUP
case unit-gmid-lookup-off-grid-length {
    fails {gelda::gmid::lookup tests/cases/table_good.csv 1.1e-6 0.5 1 id_w} "*not on the table's grid*"
}

case unit-gmid-lookup-outside {
    fails {gelda::gmid::lookup tests/cases/gmid_small.csv 1e-6 0.5 2.1 gm_id} "*outside the table*"
}

case unit-gmid-lookup-missing {
    fails {gelda::gmid::lookup tests/cases/gmid_none.csv 1e-6 0.5 1 gm_id} "*not found*"
}

case unit-gmid-lookup-quantity {
    fails {gelda::gmid::lookup tests/cases/gmid_small.csv 1e-6 0.5 1 vth} "*"
}

case unit-gmid-lookup-read {
    set value [gelda::gmid::lookup tests/cases/gmid_small.csv 1e-6 0.5 1.25 id_w]
    check {abs($value / exp(5.0) - 1) < 1e-3} "ID/W read as $value"
}
