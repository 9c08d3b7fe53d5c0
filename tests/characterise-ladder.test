set ladder_table tables/sky130/resistor.csv
set ladder_folder [file join build tests characterise-ladder]

proc run_ladder_deck {kit name deck} {
    set results [gelda::batch::run $kit $::ladder_folder [dict create $name $deck] 1]
    return [dict get $results $name data]
}

proc ladder_sizes {path} {
    set text {}
    foreach line [split [gelda::batch::slurp $path] \n] {
        if {![string match #* [string trim $line]]} {
            append text $line \n
        }
    }
    return $text
}

proc ladder_condition {figures passives temperature set} {
    foreach condition [dict get $figures conditions] {
        if {[dict get $condition passives] eq $passives && [dict get $condition temperature] == $temperature} {
            return [dict get $condition $set]
        }
    }
    error "the tool gives no taps at $passives, $temperature C"
}

# SIZING AT 25 KOHM
case characterise-ladder-size {
    set kit [gelda::kit::load sky130]
    set ladder_sized [gelda::ladder::size $kit $ladder_table 25e3 $ladder_folder]
    set ladder [dict get $ladder_sized ladder]
    set figures [dict get $ladder_sized figures]
    puts [format "      %s, %d strips: %s" [dict get $ladder model] \
        [expr [join [lmap segment [dict get $ladder segments] {dict get $segment strips}] +]] \
        [join [lmap segment [dict get $ladder segments] {format "%d x %.3f um" [dict get $segment strips] \
            [expr {[dict get $segment length] * 1e6}]}] {, }]]
    puts [format "      RT %.1f ohm, tap errors at 27 C %s mV, worst sigma %.4f mV, drift %.5f mV, area %.1f um2" \
        [dict get $figures rt] [join [lmap error [dict get $figures errors] {format %.4f [expr {$error * 1e3}]}] { }] \
        [expr {[tcl::mathfunc::max {*}[dict get $figures sigmas]] * 1e3}] [expr {[dict get $figures drift card] * 1e3}] \
        [expr {[dict get $figures area total] * 1e12}]]
    puts [format "      RT spread %s over %s: %.3f with the card's coefficients, %.3f as ngspice computes it" \
        [dict get $figures spread high] [dict get $figures spread low] [dict get $figures spread card] [dict get $figures spread sim]]
    check {[llength [dict get $ladder segments]] == 8} "[llength [dict get $ladder segments]] segments"
    foreach error [dict get $figures errors] {
        check {abs($error) <= 0.1e-3} "tap misses Vi by $error V at 27 C"
    }
    check {abs([dict get $figures rt] / 25e3 - 1) < 2e-3} "RT [dict get $figures rt] ohm"
    check {[tcl::mathfunc::max {*}[dict get $figures sigmas]] <= [dict get $figures sigma_target]} "tap sigma over target"
    check {[dict get $figures spread card] > 1.8 && [dict get $figures spread card] < 2.0} "card spread [dict get $figures spread card]"
    check {[dict get $figures spread sim] > 1.3 && [dict get $figures spread sim] < 1.4} "simulated spread [dict get $figures spread sim]"
}

# CARD SCALING AGAINST FIXED RESISTORS
# The kit's model at 27 C gives every head and body in place. A second deck repeats each as a
# fixed resistor with the card's coefficients typed in here (body tc1 -1.47e-3 - 5e-7 * rs with
# the corner's rs, tc2 2.7e-6, head -4.3e-4 and -1.3e-5, tnom 25), its value divided by the
# card's factor at 27 C, so that ngspice scales it to each temperature.
proc ladder_model_deck {kit name passives fs width segments {temperatures 27}} {
    set model [dict get $kit resistor model]
    set count [llength $segments]
    set lines [list "* ladder of $model at passives $passives" [gelda::kit::models $kit tt $passives] \
        "vrefp t$count 0 $fs"]
    set saved [lmap index {1 2 3 4 5 6 7} {set _ v(t$index)}]
    lappend saved vrefp#branch
    for {set index 1} {$index <= $count} {incr index} {
        set segment [lindex $segments $index-1]
        set lower [expr {$index == 1 ? "0" : "t[expr {$index - 1}]"}]
        for {set strip 0} {$strip < [dict get $segment strips]} {incr strip} {
            lappend lines [format "xr%d_%d t%d %s 0 %s w=%.6g l=%.6g" $index $strip $index $lower $model \
                [expr {$width * 1e6}] [expr {[dict get $segment length] * 1e6}]]
        }
        lappend saved v(xr${index}_0.t1) v(xr${index}_0.t2)
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite" "save [join $saved]"
    foreach temperature $temperatures {
        lappend lines "dc temp $temperature $temperature 1" "wrdata $name.data [join $saved]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Each segment's top head, body and bottom head in ohm, from one strip of the model deck.
proc ladder_model_parts {data segments fs} {
    set row [lindex [gelda::batch::columns $data 25] 0]
    set current [expr {abs([lindex $row 8])}]
    set nodes [concat 0.0 [lrange $row 1 7] [list $fs]]
    set parts {}
    for {set index 0} {$index < 8} {incr index} {
        set each [expr {$current / [dict get [lindex $segments $index] strips]}]
        set top [lindex $row [expr {9 + 2 * $index}]]
        set bottom [lindex $row [expr {10 + 2 * $index}]]
        lappend parts [list [expr {([lindex $nodes $index+1] - $top) / $each}] \
            [expr {($top - $bottom) / $each}] [expr {($bottom - [lindex $nodes $index]) / $each}]]
    }
    return $parts
}

proc ladder_fixed_deck {kit passives fs segments parts temperatures} {
    set lines [list "* ladder of fixed resistors with the card's coefficients at passives $passives" \
        [gelda::kit::models $kit tt $passives] \
        ".param body_tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}" \
        ".param body_27 = {1 + body_tc1 * 2 + 2.7e-6 * 4}" \
        ".param head_27 = {1 - 4.3e-4 * 2 - 1.3e-5 * 4}" \
        ".model body_card r tc1 = {body_tc1} tc2 = 2.7e-6 tnom = 25" \
        ".model head_card r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25" \
        "vrefp t8 0 $fs"]
    for {set index 1} {$index <= 8} {incr index} {
        lassign [lindex $parts $index-1] top body bottom
        set lower [expr {$index == 1 ? "0" : "t[expr {$index - 1}]"}]
        for {set strip 0} {$strip < [dict get [lindex $segments $index-1] strips]} {incr strip} {
            lappend lines "rt${index}_$strip t$index a${index}_$strip head_card r = {$top / head_27}" \
                "rb${index}_$strip a${index}_$strip b${index}_$strip body_card r = {$body / body_27}" \
                "rl${index}_$strip b${index}_$strip $lower head_card r = {$bottom / head_27}"
        }
    }
    set saved "v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) vrefp#branch"
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite" "save $saved"
    foreach temperature $temperatures {
        lappend lines "dc temp $temperature $temperature 1" "wrdata fixed_$passives.data $saved"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

foreach passives {high low} {
    case characterise-ladder-card-$passives {
        check {[info exists ladder_sized]} "no sized ladder"
        set kit [gelda::kit::load sky130]
        set ladder [dict get $ladder_sized ladder]
        set segments [dict get $ladder segments]
        set parts [ladder_model_parts [run_ladder_deck $kit model_$passives \
            [ladder_model_deck $kit model_$passives $passives 1.0 [dict get $ladder width] $segments]] $segments 1.0]
        set rows [gelda::batch::columns [run_ladder_deck $kit fixed_$passives \
            [ladder_fixed_deck $kit $passives 1.0 $segments $parts {-40 27 100}]] 9]
        check {[llength $rows] == 3} "fixed resistors gave [llength $rows] temperatures"
        foreach row $rows {
            set temperature [lindex $row 0]
            set tool [ladder_condition [dict get $ladder_sized figures] $passives $temperature card]
            set worst 0.0
            foreach ours [dict get $tool taps] spice [lrange $row 1 7] {
                set worst [expr {max($worst, abs($ours - $spice))}]
            }
            set rt [expr {1.0 / abs([lindex $row 8])}]
            puts [format "      %s at %g C: taps within %.6f mV, RT %.1f ohm by the tool, %.1f ohm by fixed resistors" \
                $passives $temperature [expr {$worst * 1e3}] [dict get $tool rt] $rt]
            check {$worst <= 0.02e-3} "taps at $passives, $temperature C differ by [expr {$worst * 1e3}] mV"
            check {abs([dict get $tool rt] / $rt - 1) < 1e-4} "RT at $passives, $temperature C: tool [dict get $tool rt], fixed $rt"
        }
    }
}

# SIMULATED SCALING
# With the table's simulated coefficients the tool must give what ngspice gives for the kit's
# model at each temperature.
case characterise-ladder-sim {
    check {[info exists ladder_sized]} "no sized ladder"
    set kit [gelda::kit::load sky130]
    set ladder [dict get $ladder_sized ladder]
    set segments [dict get $ladder segments]
    foreach passives {high low} {
        set deck [ladder_model_deck $kit ends_$passives $passives 1.0 [dict get $ladder width] $segments {-40 100}]
        set rows [gelda::batch::columns [run_ladder_deck $kit ends_$passives $deck] 25]
        check {[llength $rows] == 2} "ngspice gave [llength $rows] temperatures"
        foreach row $rows {
            set temperature [lindex $row 0]
            set tool [ladder_condition [dict get $ladder_sized figures] $passives $temperature sim]
            set worst 0.0
            foreach ours [dict get $tool taps] spice [lrange $row 1 7] {
                set worst [expr {max($worst, abs($ours - $spice))}]
            }
            set rt [expr {1.0 / abs([lindex $row 8])}]
            puts [format "      %s at %g C: taps within %.6f mV, RT %.1f ohm by the tool, %.1f ohm by ngspice" \
                $passives $temperature [expr {$worst * 1e3}] [dict get $tool rt] $rt]
            check {$worst <= 0.02e-3} "taps at $passives, $temperature C differ by [expr {$worst * 1e3}] mV"
            check {abs([dict get $tool rt] / $rt - 1) < 1e-3} "RT at $passives, $temperature C: tool [dict get $tool rt], ngspice $rt"
        }
    }
}

# HEAD SHARE
# The doubled ladders give the bottom segment half the strips at half the strip resistance, so
# its heads take twice the share of every other segment's. At 18 um strips that drifts just
# past the 0.05 mV limit, at 20 um just inside it.
foreach {name expected} {equal inside doubled-inside inside doubled-past past} {
    case characterise-ladder-heads-$name {
        set kit [gelda::kit::load sky130]
        set ladder [ladder_sizes tests/cases/ladder/heads_[string map {- _} $name].txt]
        set breaks [gelda::ladder::breaks $gelda::ladder::curve 1.0]
        set figures [gelda::ladder::evaluate $kit $ladder_table $breaks 1.0 [dict get $ladder width] \
            [dict get $ladder segments] $ladder_folder]
        set drift [dict get $figures drift card]
        puts [format "      drift %.5f mV, limit %.5f mV" [expr {$drift * 1e3}] [expr {$gelda::ladder::drift_limit * 1e3}]]
        if {$expected eq "past"} {
            fails {gelda::ladder::check_drift $drift $gelda::ladder::drift_limit} "taps drift by *"
            check {$drift < 1.2 * $gelda::ladder::drift_limit} "drift $drift is not just past the limit"
        } else {
            gelda::ladder::check_drift $drift $gelda::ladder::drift_limit
        }
    }
}
