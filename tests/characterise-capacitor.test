# PLATE OFF THE GRID
# A plate size that the sweep did not run, against the kit's own subcircuit, from the AC current
# at 1 MHz as in the sweep.
proc plate_deck {kit passives width length} {
    set facts [dict get $kit capacitor]
    return [join [list "* one [dict get $facts model] plate at passives $passives" \
        [gelda::kit::models $kit tt $passives] \
        "vc c 0 dc 0 ac 1" "xc c 0 [dict get $facts model] [gelda::kit::size $kit $width $length]" \
        .control "set num_threads=1" "set wr_singlescale" "save vc#branch" \
        "ac lin 1 1e6 1e6" "wrdata plate_$passives.data vc#branch" .endc .end] \n]\n
}

foreach {name width length} {sky130 10e-6 20e-6 sg13g2 10e-6 40e-6} {
    case characterise-capacitor-$name-plate-off-grid {
        set kit [gelda::kit::load $name]
        foreach passives [dict get $kit passive_corners] {
            set results [gelda::batch::run $kit [file join build tests characterise-capacitor] \
                [dict create plate_$passives [plate_deck $kit $passives $width $length]] 1]
            set spice [lindex [gelda::capacitor::values [dict get $results plate_$passives data] 1] 0]
            set ours [gelda::capacitor::value tables/$name/capacitor.csv $passives $width $length]
            puts [format "      %s W %g um L %g um: %.4f fF by the table, %.4f fF by ngspice" \
                $passives [expr {$width * 1e6}] [expr {$length * 1e6}] [expr {$ours * 1e15}] [expr {$spice * 1e15}]]
            check {abs($ours / $spice - 1) < 1e-3} "$passives: table $ours, ngspice $spice"
        }
    }
}

# MATCHING OFF THE FIT
# A separate 200-pair Monte Carlo, seed 11, at a plate size the fit did not run, within 15 % for
# the same reason as the resistor's.
foreach {name width length} {sky130 6e-6 12e-6 sg13g2 10e-6 20e-6} {
    case characterise-capacitor-$name-matching-off-fit [list apply {{name width length} {
        set kit [gelda::kit::load $name]
        set pairs 200
        set label [gelda::resistor::pair_name $width $length]
        set models "[gelda::kit::corner_models $kit [dict get $kit mismatch_corner] 1]\n.option seed=11"
        set deck [gelda::capacitor::deck $kit [lrepeat [expr {2 * $pairs}] [list $width $length]] \
            $models "pairs of W $width L $length, seed 11" $label]
        set results [gelda::batch::run $kit build/tests/characterise-capacitor-matching-$name \
            [dict create $label $deck] 1]
        set values [gelda::capacitor::values [dict get $results $label data] [expr {2 * $pairs}]]
        set measured [gelda::stats::sigma [gelda::resistor::differences $values]]
        set table [gelda::table::read tables/$name/capacitor.csv]
        set coefficient [lindex [dict get $table rows] 0 [gelda::table::column $table a_c_m]]
        set predicted [expr {$coefficient / sqrt($width * $length)}]
        puts [format "      W %g um L %g um: sigma(dC/C) %.4f %% by 200 pairs, %.4f %% from A_C" \
            [expr {$width * 1e6}] [expr {$length * 1e6}] [expr {100 * $measured}] [expr {100 * $predicted}]]
        check {abs($measured / $predicted - 1) <= 0.15} "200 pairs give $measured, A_C gives $predicted"
    }} $name $width $length]
}
