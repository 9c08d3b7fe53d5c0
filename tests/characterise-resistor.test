# Decks run in build/tests, one worker. A deck that leaves no data fails its case.
proc run_deck {kit name deck} {
    set results [gelda::batch::run $kit [file join build tests characterise-resistor] [dict create $name $deck] 1]
    return [dict get $results $name data]
}

# CARD SCALING ON SKY130
# Fixed resistors with the card's coefficients typed in here: the body's tc1 of
# -1.47e-3 - 5e-7 * rs with the corner's rs, tc2 2.7e-6, the head's -4.3e-4 and -1.3e-5, tnom 25.
# Each is given its value from the table at 27 C, so that the ratio of R at each end to R at
# 27 C is the card's scaling, to compare with the tool's.
proc scaling_deck {kit passives parts} {
    set lines [list "* fixed resistors with the card's coefficients at passives $passives" \
        [gelda::kit::models $kit tt $passives] \
        ".model body_card r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25" \
        ".model head_card r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25" \
        "vbody b 0 0.01" "rbody b 0 body_card r = [dict get $parts body]" \
        "vhead h 0 0.01" "rhead h 0 head_card r = [dict get $parts head]" \
        "vstrip s 0 0.01" "rend1 s s1 head_card r = [dict get $parts head]" \
        "rmid s1 s2 body_card r = [dict get $parts body]" "rend2 s2 0 head_card r = [dict get $parts head]" \
        .control "set num_threads=1" "set wr_singlescale" "set appendwrite" \
        "save vbody#branch vhead#branch vstrip#branch"]
    foreach temperature {27 -40 100} {
        lappend lines "dc temp $temperature $temperature 1" "wrdata scaling_$passives.data vbody#branch vhead#branch vstrip#branch"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

foreach passives {nom high low} {
    case characterise-resistor-sky130-card-scaling-$passives {
        set kit [gelda::kit::load sky130]
        set path tables/sky130/resistor.csv
        set width 1e-6
        set length 6e-6
        check {[dict get [lindex [dict get [gelda::resistor::load $path] corners $passives] 0] coefficients] eq "card"} \
            "the SKY130 table does not size with the card's coefficients"
        set parts [gelda::resistor::parts $path $passives $width $length 27]
        set rows [gelda::batch::columns [run_deck $kit scaling_$passives [scaling_deck $kit $passives $parts]] 4]
        check {[llength $rows] == 3} "scaling run gave [llength $rows] rows"
        set reference [lindex $rows 0]
        foreach row [lrange $rows 1 end] {
            set temperature [lindex $row 0]
            set tool [gelda::resistor::parts $path $passives $width $length $temperature]
            set tool_strip [gelda::resistor::value $path $passives $width $length $temperature]
            set tool_strip_27 [gelda::resistor::value $path $passives $width $length 27]
            foreach name {body head strip} column {1 2 3} {
                set spice [expr {[lindex $reference $column] / [lindex $row $column]}]
                set ours [expr {$name eq "strip" ? $tool_strip / $tool_strip_27 :
                    [dict get $tool $name] / [dict get $parts $name]}]
                puts [format "      %s at %s C: %s R(T)/R(27) %.6f by the tool, %.6f by fixed resistors" \
                    $passives $temperature $name $ours $spice]
                check {abs($ours / $spice - 1) < 2e-5} "$name at $temperature C: tool $ours, fixed resistors $spice"
            }
        }
    }
}

# STRIP OFF THE GRID
# A width and a length that the sweep did not run, against the kit's own subcircuit at 27 C.
proc strip_deck {kit passives width length} {
    set facts [dict get $kit resistor]
    return [join [list "* one [dict get $facts model] strip at passives $passives" \
        [gelda::kit::models $kit tt $passives] \
        "vs s 0 0.01" "xs s 0 0 [dict get $facts model] [gelda::kit::size $kit $width $length]" \
        .control "set num_threads=1" "set wr_singlescale" "save vs#branch" \
        "dc temp 27 27 1" "wrdata strip_$passives.data vs#branch" .endc .end] \n]\n
}

foreach {name width length} {sky130 1e-6 6e-6 sg13g2 1.5e-6 6e-6} {
    case characterise-resistor-$name-strip-off-grid {
        set kit [gelda::kit::load $name]
        foreach passives [dict get $kit passive_corners] {
            set row [lindex [gelda::batch::columns [run_deck $kit strip_$passives [strip_deck $kit $passives $width $length]] 2] 0]
            set spice [expr {0.01 / abs([lindex $row 1])}]
            set ours [gelda::resistor::value tables/$name/resistor.csv $passives $width $length 27]
            puts [format "      %s W %g um L %g um: %.2f ohm by the table, %.2f ohm by ngspice" \
                $passives [expr {$width * 1e6}] [expr {$length * 1e6}] $ours $spice]
            check {abs($ours / $spice - 1) < 1e-3} "$passives: table $ours, ngspice $spice"
        }
    }
}

# SG13G2 SCALING
# Here the sizing takes the simulated coefficients, so rppd itself is the reference at the ends.
proc ends_deck {kit passives width length} {
    set facts [dict get $kit resistor]
    set lines [list "* one [dict get $facts model] strip at passives $passives over temperature" \
        [gelda::kit::models $kit tt $passives] \
        "vs s 0 0.01" "xs s 0 0 [dict get $facts model] [gelda::kit::size $kit $width $length]" \
        .control "set num_threads=1" "set wr_singlescale" "set appendwrite" "save vs#branch"]
    foreach temperature {27 -40 125} {
        lappend lines "dc temp $temperature $temperature 1" "wrdata ends_$passives.data vs#branch"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

case characterise-resistor-sg13g2-scaling {
    set kit [gelda::kit::load sg13g2]
    foreach passives [dict get $kit passive_corners] {
        set rows [gelda::batch::columns [run_deck $kit ends_$passives [ends_deck $kit $passives 1.5e-6 6e-6]] 2]
        check {[llength $rows] == 3} "run gave [llength $rows] rows"
        set base [expr {0.01 / abs([lindex $rows 0 1])}]
        set base_ours [gelda::resistor::value tables/sg13g2/resistor.csv $passives 1.5e-6 6e-6 27]
        foreach row [lrange $rows 1 end] {
            set temperature [lindex $row 0]
            set spice [expr {0.01 / abs([lindex $row 1]) / $base}]
            set ours [expr {[gelda::resistor::value tables/sg13g2/resistor.csv $passives 1.5e-6 6e-6 $temperature] / $base_ours}]
            puts [format "      %s at %s C: R(T)/R(27) %.6f by the tool, %.6f by rppd" $passives $temperature $ours $spice]
            check {abs($ours / $spice - 1) < 1e-4} "$passives at $temperature C: tool $ours, rppd $spice"
        }
    }
}

# MATCHING OFF THE FIT
# A separate 200-pair Monte Carlo, seed 11, at a strip size the fit did not run. The sigma of a
# 200-pair estimate has a relative standard error of 5 %, and the fit's coefficient about 2.5 %,
# so 15 % is more than two and a half of their combined errors.
foreach {name width length} {sky130 1e-6 3e-6 sg13g2 1.5e-6 6e-6} {
    case characterise-resistor-$name-matching-off-fit [list apply {{name width length} {
        set kit [gelda::kit::load $name]
        set pairs 200
        set deck [gelda::resistor::pair_deck $kit $width $length $pairs 11]
        set label [gelda::resistor::pair_name $width $length]
        set results [gelda::batch::run $kit build/tests/characterise-resistor-matching-$name \
            [dict create $label $deck] 1]
        set record [lindex [gelda::batch::columns [dict get $results $label data] [expr {1 + 2 * $pairs}]] 0]
        set values [lmap current [lrange $record 1 end] {expr {$::gelda::resistor::bias / abs($current)}}]
        set measured [gelda::stats::sigma [gelda::resistor::differences $values]]
        set table [gelda::table::read tables/$name/resistor.csv]
        set coefficient [lindex [dict get $table rows] 0 [gelda::table::column $table a_r_m]]
        set predicted [expr {$coefficient / sqrt($width * $length)}]
        puts [format "      W %g um L %g um: sigma(dR/R) %.3f %% by 200 pairs, %.3f %% from A_R" \
            [expr {$width * 1e6}] [expr {$length * 1e6}] [expr {100 * $measured}] [expr {100 * $predicted}]]
        check {abs($measured / $predicted - 1) <= 0.15} "200 pairs give $measured, A_R gives $predicted"
    }} $name $width $length]
}
