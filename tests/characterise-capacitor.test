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
