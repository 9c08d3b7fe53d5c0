namespace eval gelda::ladder {
    variable curve {sin($pi * $x / 2)} ;# rotary encoder
    variable points 1024 ;# curve samples over 0 to 1, a multiple of 8
    variable grid 10e-9 ;# Magic centres a strip's body on its origin, so lengths come in 10 nm
    variable squares 2.0 ;# least strip length in widths
    variable spread 0.1 ;# longest strip over shortest, less one
    variable step 10e-9 ;# trial lengths of the search
    variable dummies 1 ;# at each end of the array
    variable reference 27.0

    # Tap mismatch target, one sigma. This split of the threshold budget is our own: the margin
    # left by ladder 0.6, comparator 1, kickback 0.5 and bisection 0.05 mV of the 4 mV, taken
    # as three sigma. The search keeps 1 % of it in hand for the length solve.
    variable sigma_target [expr {(4.0 - 0.6 - 1.0 - 0.5 - 0.05) / 3.0 * 1e-3}]
    variable sigma_slack 0.01

    variable tolerance 0.1e-3 ;# tap error at 27 C, nominal passives
    variable aim 0.02e-3
    variable iterations 6

    # Worst tap drift from 27 C at nominal passives, over temperature and passive corners.
    # ngspice drops the body coefficient of res_xhigh_po, so no signed-off bench shows this
    # drift, and it is held below the threshold bisection's 0.05 mV.
    variable drift_limit [expr {0.05e-3}]
}

# BREAK VOLTAGES
# The curve is a Tcl expression of $x (and $pi), evaluated in a safe interpreter.
proc gelda::ladder::evaluate_curve {curve xs} {
    set interp [interp create -safe]
    try {
        $interp eval [list set pi [expr {acos(-1.0)}]]
        set values {}
        foreach x $xs {
            $interp eval [list set x $x]
            if {[catch {$interp eval [list expr $curve]} value]} {
                error "curve '$curve' is not a valid expression of \$x: $value"
            }
            if {![string is double -strict $value] || [regexp -nocase {^[-+]?(nan|inf)} $value]} {
                error "curve '$curve' gives '$value' at x = $x, not a number"
            }
            lappend values [expr {double($value)}]
        }
    } finally {
        interp delete $interp
    }
    return $values
}

proc gelda::ladder::breaks {curve fs} {
    variable points
    if {![string is double -strict $fs] || $fs <= 0} {
        error "full scale '$fs' is not a positive number"
    }
    set xs {}
    for {set j 0} {$j <= $points} {incr j} {
        lappend xs [expr {double($j) / $points}]
    }
    set values [evaluate_curve $curve $xs]
    set previous -Inf
    foreach x $xs value $values {
        if {$value < 0.0 || $value > 1.0} {
            error [format "curve '%s' leaves 0 to 1: f(%.6g) = %.6g" $curve $x $value]
        }
        if {$value <= $previous} {
            error [format "curve '%s' is not strictly increasing on 0 to 1: f(%.6g) = %.6g after %.6g" \
                $curve $x $value $previous]
        }
        set previous $value
    }
    set stride [expr {$points / 8}]
    return [lmap i {1 2 3 4 5 6 7} {expr {$fs * [lindex $values [expr {$i * $stride}]]}}]
}

# Shares of the ladder, bottom segment (VREFN to V1) first and top segment (V7 to VREFP) last.
proc gelda::ladder::shares {breaks fs} {
    if {![string is double -strict $fs] || $fs <= 0} {
        error "full scale '$fs' is not a positive number"
    }
    set shares {}
    set previous 0.0
    foreach voltage [concat $breaks [list $fs]] {
        if {![string is double -strict $voltage] || $voltage <= $previous} {
            error "break voltages must rise from 0 to full scale $fs, got [join $breaks {, }]"
        }
        lappend shares [expr {($voltage - $previous) / $fs}]
        set previous $voltage
    }
    return $shares
}

# STRIPS
proc gelda::ladder::strip_rule {width length} {
    variable squares
    if {$length < $squares * $width * (1.0 - 1e-9)} {
        error [format "strip of %.4g um at %.4g um wide is %.4g squares, less than %g" \
            [expr {$length * 1e6}] [expr {$width * 1e6}] [expr {$length / $width}] $squares]
    }
}

proc gelda::ladder::snap {length} {
    variable grid
    set unit [expr {round($grid * 1e9)}]
    return [expr {$unit * round($length / $grid) / 1e9}]
}

proc gelda::ladder::widths {table corner} {
    set rows [dict get [gelda::resistor::load $table] corners]
    if {![dict exists $rows $corner]} {
        error "resistor table $table has no corner '$corner'"
    }
    return [lmap row [dict get $rows $corner] {dict get $row w_m}]
}

# One strip at 27 C as slope * length + intercept, over the table's range of lengths.
proc gelda::ladder::line {table corner width} {
    set rows [dict get [gelda::resistor::load $table] corners]
    if {![dict exists $rows $corner]} {
        error "resistor table $table has no corner '$corner'"
    }
    set first [lindex [dict get $rows $corner] 0]
    set low [dict get $first l_min_m]
    set high [dict get $first l_max_m]
    set reference $::gelda::resistor::reference
    set short [gelda::resistor::value $table $corner $width $low $reference]
    set long [gelda::resistor::value $table $corner $width $high $reference]
    set slope [expr {($long - $short) / ($high - $low)}]
    return [dict create slope $slope intercept [expr {$short - $slope * $low}] low $low high $high]
}

proc gelda::ladder::strip {line length} {
    return [expr {[dict get $line slope] * $length + [dict get $line intercept]}]
}

proc gelda::ladder::resistances {line segments} {
    return [lmap segment $segments {
        expr {[strip $line [dict get $segment length]] / [dict get $segment strips]}
    }]
}

# Strip counts and lengths for a trial length common to the array.
proc gelda::ladder::plan {line targets length} {
    set single [strip $line $length]
    return [lmap target $targets {
        set count [expr {max(1, round($single / $target))}]
        set solved [expr {($count * $target - [dict get $line intercept]) / [dict get $line slope]}]
        dict create strips $count length [snap $solved]
    }]
}

# The reason a ladder breaks the strip rules, or an empty text.
proc gelda::ladder::violation {line width segments} {
    variable squares
    variable spread
    set lengths [lmap segment $segments {dict get $segment length}]
    set shortest [tcl::mathfunc::min {*}$lengths]
    set longest [tcl::mathfunc::max {*}$lengths]
    if {$shortest < $squares * $width * (1.0 - 1e-9)} {
        return "strip under $squares squares"
    }
    if {$shortest < [dict get $line low] || $longest > [dict get $line high]} {
        return "strip outside the table's lengths"
    }
    if {$longest > (1.0 + $spread) * $shortest * (1.0 + 1e-9)} {
        return "strip lengths spread over [expr {100 * $spread}] %"
    }
    return ""
}

proc gelda::ladder::rules {line width segments} {
    foreach segment $segments {
        if {![string is integer -strict [dict get $segment strips]] || [dict get $segment strips] < 1} {
            error "strip count '[dict get $segment strips]' is not a positive whole number"
        }
        strip_rule $width [dict get $segment length]
    }
    set reason [violation $line $width $segments]
    if {$reason ne ""} {
        error "ladder breaks the strip rules: $reason"
    }
}

# MISMATCH
# a_r_m is the deviation of the difference of a pair, so one strip has 1/sqrt(2) of it.
proc gelda::ladder::coefficient {table} {
    set corners [dict get [gelda::resistor::load $table] corners]
    return [expr {[dict get [lindex [dict values $corners] 0 0] a_r_m] / sqrt(2.0)}]
}

# sigma(dR/R) of a segment of equal strips in parallel, each independent.
proc gelda::ladder::segment_sigma {coefficient width length strips} {
    return [expr {$coefficient / sqrt($width * $length * $strips)}]
}

# One sigma of each tap in volts, from the segment resistances and their relative sigmas.
proc gelda::ladder::tap_sigmas {resistances sigmas fs} {
    if {[llength $resistances] < 2 || [llength $resistances] != [llength $sigmas]} {
        error "tap sigmas need two segments or more, one sigma each"
    }
    set total 0.0
    set variances {}
    foreach resistance $resistances sigma $sigmas {
        if {![string is double -strict $resistance] || ![string is double -strict $sigma]
                || $resistance <= 0 || $sigma < 0} {
            error "segment of $resistance ohm with sigma $sigma"
        }
        set total [expr {$total + $resistance}]
        lappend variances [expr {($resistance * $sigma) ** 2}]
    }
    set result {}
    for {set tap 1} {$tap < [llength $resistances]} {incr tap} {
        set below [expr [join [lrange $resistances 0 $tap-1] +]]
        set share [expr {$below / $total}]
        set lower [expr [join [lrange $variances 0 $tap-1] +]]
        set upper [expr [join [lrange $variances $tap end] +]]
        lappend result [expr {$fs / $total *
            sqrt((1.0 - $share) ** 2 * $lower + $share ** 2 * $upper)}]
    }
    return $result
}

proc gelda::ladder::sigmas {line coefficient width segments fs} {
    set resistances [resistances $line $segments]
    set relative [lmap segment $segments {
        segment_sigma $coefficient $width [dict get $segment length] [dict get $segment strips]
    }]
    return [tap_sigmas $resistances $relative $fs]
}

# AREA
# Dummies take the length that most strips of the array have.
proc gelda::ladder::usual_length {segments} {
    set counts [dict create]
    foreach segment $segments {
        dict incr counts [dict get $segment length] [dict get $segment strips]
    }
    set usual {}
    foreach length [lsort -real [dict keys $counts]] {
        if {$usual eq "" || [dict get $counts $length] > [dict get $counts $usual]} {
            set usual $length
        }
    }
    return $usual
}

proc gelda::ladder::area {width segments dummies} {
    set strips 0.0
    foreach segment $segments {
        set strips [expr {$strips + $width * [dict get $segment strips] * [dict get $segment length]}]
    }
    set spare [expr {2 * $dummies * $width * [usual_length $segments]}]
    return [dict create strips $strips dummies $spare total [expr {$strips + $spare}]]
}

# The drawn cell's area in m2 by the floorplan rules that the layout generator reads, so that
# heads, spacing and ring count as well as the strips.
proc gelda::ladder::outline_area {width segments dummies} {
    if {[info commands ::gelda::floorplan::ladder_outline] eq ""} {
        error "the ladder's floorplan rules are not loaded"
    }
    set strips [expr {2 * $dummies}]
    set longest 0.0
    foreach segment $segments {
        incr strips [dict get $segment strips]
        set longest [expr {max($longest, [dict get $segment length])}]
    }
    lassign [::gelda::floorplan::ladder_outline [expr {$width * 1e6}] [expr {$longest * 1e6}] $strips] x y
    return [expr {$x * $y * 1e-12}]
}

proc gelda::ladder::least {candidates} {
    if {![llength $candidates]} {
        error "no ladder candidates to choose from"
    }
    set best {}
    foreach candidate $candidates {
        if {![string is double -strict [dict get $candidate area]]} {
            error "candidate area '[dict get $candidate area]' is not a number"
        }
        if {$best eq "" || [dict get $candidate area] < [dict get $best area]} {
            set best $candidate
        }
    }
    return $best
}

# SEARCH
# Every width of the table and every trial length from the strip rule's least to the table's
# longest, against the strip rules and the tap mismatch target. Returns the least area.
proc gelda::ladder::search {table corner shares rt fs target coefficient} {
    variable squares
    variable step
    variable dummies
    variable sigma_slack
    set targets [lmap share $shares {expr {$share * $rt}}]
    set candidates {}
    set rejected [dict create]
    foreach width [widths $table $corner] {
        set line [line $table $corner $width]
        set start [expr {max($squares * $width, [dict get $line low])}]
        set count [expr {int(([dict get $line high] - $start) / $step)}]
        for {set index 0} {$index <= $count} {incr index} {
            set segments [plan $line $targets [expr {$start + $index * $step}]]
            set reason [violation $line $width $segments]
            if {$reason eq ""} {
                set worst [tcl::mathfunc::max {*}[sigmas $line $coefficient $width $segments $fs]]
                if {$worst > (1.0 - $sigma_slack) * $target} {
                    set reason "tap sigma over target"
                }
            }
            if {$reason ne ""} {
                dict incr rejected $reason
                continue
            }
            lappend candidates [dict create width $width segments $segments \
                area [outline_area $width $segments $dummies] sigma $worst]
        }
    }
    if {![llength $candidates]} {
        set counts {}
        dict for {reason number} $rejected {
            lappend counts "$reason $number"
        }
        error [format "no strip width and length meets a tap sigma of %.3f mV (rejected: %s)" \
            [expr {$target * 1e3}] [join $counts {, }]]
    }
    return [least $candidates]
}

# DECK
# The whole ladder, every strip an instance of the kit's resistor between its segment's nodes,
# r0 up and r1 down, sub terminal at 0. The first strip of each segment gives its heads and body.
proc gelda::ladder::deck {kit passives fs width segments name} {
    set model [dict get $kit resistor model]
    set process [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] process]
    set count [llength $segments]
    set total 0
    foreach segment $segments {
        incr total [dict get $segment strips]
    }
    set lines [list "* ladder of $total $model strips at passives $passives, 27 C" \
        [gelda::kit::models $kit $process $passives] "vrefp t$count 0 $fs"]
    set saved {}
    for {set index 1} {$index < $count} {incr index} {
        lappend saved v(t$index)
    }
    lappend saved vrefp#branch
    set index 1
    foreach segment $segments {
        set lower [expr {$index == 1 ? 0 : "t[expr {$index - 1}]"}]
        for {set strip 0} {$strip < [dict get $segment strips]} {incr strip} {
            lappend lines "xs${index}_$strip t$index $lower 0 $model [gelda::kit::size $kit $width [dict get $segment length]]"
        }
        lappend saved v(xs${index}_0.t1) v(xs${index}_0.t2)
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $saved]" \
        "dc temp 27 27 1" "wrdata $name.data [join $saved]" .endc .end
    return [join $lines \n]\n
}

# Taps, current and each segment's strip parts (top head, body, bottom head) from one run.
proc gelda::ladder::parse {data segments fs} {
    set count [llength $segments]
    set rows [gelda::batch::columns $data [expr {1 + $count + 2 * $count}]]
    if {[llength $rows] != 1} {
        error "ladder run gave [llength $rows] rows, expected 1"
    }
    set row [lindex $rows 0]
    set taps [lrange $row 1 $count-1]
    set current [expr {abs([lindex $row $count])}]
    if {$current <= 0} {
        error "ladder run carries no current"
    }
    set nodes [concat 0.0 $taps [list $fs]]
    set parts {}
    set index 0
    foreach segment $segments {
        set inner [lrange $row [expr {$count + 1 + 2 * $index}] [expr {$count + 2 + 2 * $index}]]
        lassign $inner top bottom
        set share [expr {$current / [dict get $segment strips]}]
        set part [dict create \
            head_top [expr {([lindex $nodes $index+1] - $top) / $share}] \
            body [expr {($top - $bottom) / $share}] \
            head_bottom [expr {($bottom - [lindex $nodes $index]) / $share}]]
        dict for {name value} $part {
            if {$value <= 0} {
                error [format "segment %d gives a %s of %.6g ohm" [expr {$index + 1}] $name $value]
            }
        }
        lappend parts $part
        incr index
    }
    return [dict create taps $taps current $current rt [expr {$fs / $current}] parts $parts]
}

proc gelda::ladder::simulate {kit passives fs width segments folder name} {
    set results [gelda::batch::run $kit $folder [dict create $name [deck $kit $passives $fs $width $segments $name]] 1]
    return [parse [dict get $results $name data] $segments $fs]
}

# SOLVE
# Lengths in ngspice at 27 C and nominal passives. Each round scales the table's line of every
# segment to what ngspice gave, and picks the shorter or longer grid length of every segment,
# whichever set of choices leaves the least worst tap error.
proc gelda::ladder::grid_choice {line targets scales segments breaks fs} {
    variable grid
    set slope [dict get $line slope]
    set intercept [dict get $line intercept]
    set options {}
    foreach target $targets scale $scales segment $segments {
        set strips [dict get $segment strips]
        set exact [expr {($strips * $target / $scale - $intercept) / $slope / $grid}]
        set floor [expr {floor($exact)}]
        lappend options [list [snap [expr {$floor * $grid}]] [snap [expr {($floor + 1) * $grid}]]]
    }
    set count [llength $segments]
    set best {}
    set least Inf
    for {set pick 0} {$pick < (1 << $count)} {incr pick} {
        set resistances {}
        set chosen {}
        for {set index 0} {$index < $count} {incr index} {
            set length [lindex $options $index [expr {($pick >> $index) & 1}]]
            set strips [dict get [lindex $segments $index] strips]
            lappend chosen [dict create strips $strips length $length]
            lappend resistances [expr {[lindex $scales $index] * [strip $line $length] / $strips}]
        }
        set worst [worst_error [divide $resistances $fs] $breaks]
        if {$worst < $least} {
            set least $worst
            set best $chosen
        }
    }
    return $best
}

proc gelda::ladder::divide {resistances fs} {
    set total [expr [join $resistances +]]
    set taps {}
    set below 0.0
    foreach resistance [lrange $resistances 0 end-1] {
        set below [expr {$below + $resistance}]
        lappend taps [expr {$fs * $below / $total}]
    }
    return $taps
}

proc gelda::ladder::worst_error {taps breaks} {
    set worst 0.0
    foreach tap $taps voltage $breaks {
        set worst [expr {max($worst, abs($tap - $voltage))}]
    }
    return $worst
}

proc gelda::ladder::solve {kit table corner breaks fs rt width segments folder} {
    variable tolerance
    variable aim
    variable iterations
    set line [line $table $corner $width]
    set targets [lmap share [shares $breaks $fs] {expr {$share * $rt}}]
    set round 0
    while 1 {
        incr round
        set run [simulate $kit $corner $fs $width $segments $folder solve_$round]
        set worst [worst_error [dict get $run taps] $breaks]
        if {$worst <= $aim || $round >= $iterations} {
            break
        }
        set nodes [concat 0.0 [dict get $run taps] [list $fs]]
        set scales {}
        set index 0
        foreach segment $segments predicted [resistances $line $segments] {
            set simulated [expr {([lindex $nodes $index+1] - [lindex $nodes $index]) / [dict get $run current]}]
            lappend scales [expr {$simulated / $predicted}]
            incr index
        }
        set next [grid_choice $line $targets $scales $segments $breaks $fs]
        if {$next eq $segments} {
            break
        }
        set segments $next
    }
    if {$worst > $tolerance} {
        error [format "taps miss Vi by up to %.4f mV after %d rounds, over %.2f mV: one length a segment on the grid cannot reach it, so the strips of a segment would need lengths of their own" \
            [expr {$worst * 1e3}] $round [expr {$tolerance * 1e3}]]
    }
    return [dict create segments $segments run $run rounds $round worst $worst]
}

# TEMPERATURE
# Body and head scaling from 27 C with the card's or the simulated coefficients. The table's
# own set goes through gelda::resistor::parts, the other through its columns.
proc gelda::ladder::factors {table passives width length temperature set} {
    variable reference
    set rows [dict get [gelda::resistor::load $table] corners]
    if {![dict exists $rows $passives]} {
        error "resistor table $table has no corner '$passives'"
    }
    set found {}
    foreach row [dict get $rows $passives] {
        if {abs([dict get $row w_m] - $width) <= 1e-9 * $width} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "resistor table $table has no width $width at $passives"
    }
    if {$set ni {card sim}} {
        error "coefficients must be card or sim, got '$set'"
    }
    if {[dict get $found coefficients] eq $set} {
        set now [gelda::resistor::parts $table $passives $width $length $temperature]
        set base [gelda::resistor::parts $table $passives $width $length $reference]
        return [dict create body [expr {[dict get $now body] / [dict get $base body]}] \
            head [expr {[dict get $now head] / [dict get $base head]}]]
    }
    set result [dict create]
    foreach part {body head} {
        set tc1 [dict get $found ${part}_tc1_$set]
        set tc2 [dict get $found ${part}_tc2_$set]
        set tnom [dict get $found ${part}_tnom_c]
        dict set result $part [expr {[gelda::resistor::polynomial $tc1 $tc2 $tnom $temperature] /
            [gelda::resistor::polynomial $tc1 $tc2 $tnom $reference]}]
    }
    return $result
}

# Segment resistances at a temperature from the parts of a 27 C run.
proc gelda::ladder::scaled {table passives width segments parts temperature set} {
    return [lmap segment $segments part $parts {
        set factor [factors $table $passives $width [dict get $segment length] $temperature $set]
        expr {([dict get $part body] * [dict get $factor body] +
            ([dict get $part head_top] + [dict get $part head_bottom]) * [dict get $factor head]) /
            [dict get $segment strips]}
    }]
}

proc gelda::ladder::temperatures {kit} {
    variable reference
    set list [list $reference]
    dict for {name corner} [dict get $kit corners] {
        lappend list [dict get $corner temp]
    }
    return [lsort -real -unique $list]
}

# Taps and RT at every passive corner and temperature, both ways, from one 27 C run a corner.
# Heads and bodies are taken in place, so the body's voltage coefficients stay in, and only
# the temperature scaling is added to them.
proc gelda::ladder::evaluate {kit table breaks fs width segments folder} {
    variable reference
    set nominal [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] passives]
    set jobs [dict create]
    foreach passives [dict get $kit passive_corners] {
        dict set jobs ladder_$passives [deck $kit $passives $fs $width $segments ladder_$passives]
    }
    set results [gelda::batch::run $kit $folder $jobs 1]

    set conditions {}
    set runs [dict create]
    foreach passives [dict get $kit passive_corners] {
        set run [parse [dict get $results ladder_$passives data] $segments $fs]
        dict set runs $passives $run
        foreach temperature [temperatures $kit] {
            set condition [dict create passives $passives temperature $temperature]
            foreach set {card sim} {
                set resistances [scaled $table $passives $width $segments [dict get $run parts] $temperature $set]
                set taps [divide $resistances $fs]
                dict set condition $set [dict create rt [expr [join $resistances +]] taps $taps \
                    worst_error [worst_error $taps $breaks]]
            }
            lappend conditions $condition
        }
    }

    # drift from the nominal taps
    set base [dict get $runs $nominal taps]
    set drift [dict create card 0.0 sim 0.0]
    foreach condition $conditions {
        foreach set {card sim} {
            dict set drift $set [expr {max([dict get $drift $set], [worst_error [dict get $condition $set taps] $base])}]
        }
    }

    # kit corners, and the spread between the corners of most and least RT by the card
    set corners [dict create]
    dict for {name corner} [dict get $kit corners] {
        foreach condition $conditions {
            if {[dict get $condition passives] eq [dict get $corner passives]
                    && [dict get $condition temperature] == [dict get $corner temp]} {
                dict set corners $name [dict create passives [dict get $corner passives] \
                    temperature [dict get $corner temp] \
                    card [dict get $condition card rt] sim [dict get $condition sim rt]]
            }
        }
        if {![dict exists $corners $name]} {
            error "corner $name has passives [dict get $corner passives], which are none of the kit's passive corners"
        }
    }
    lassign [extremes [dict map {name figures} $corners {dict get $figures card}]] high low
    set spread [dict create high $high low $low \
        card [expr {[dict get $corners $high card] / [dict get $corners $low card]}] \
        sim [expr {[dict get $corners $high sim] / [dict get $corners $low sim]}]]

    set nominal_run [dict get $runs $nominal]
    return [dict create rt [dict get $nominal_run rt] taps [dict get $nominal_run taps] \
        errors [lmap tap [dict get $nominal_run taps] voltage $breaks {expr {$tap - $voltage}}] \
        parts [dict get $nominal_run parts] conditions $conditions corners $corners spread $spread drift $drift]
}

# The names of the greatest and the least value of a dict.
proc gelda::ladder::extremes {values} {
    set high {}
    set low {}
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "$name has '$value', not a number"
        }
        if {$high eq "" || $value > [dict get $values $high]} {
            set high $name
        }
        if {$low eq "" || $value < [dict get $values $low]} {
            set low $name
        }
    }
    if {$high eq ""} {
        error "no values to compare"
    }
    return [list $high $low]
}

proc gelda::ladder::check_drift {drift limit} {
    if {![string is double -strict $drift]} {
        error "tap drift '$drift' is not a number"
    }
    if {$drift > $limit} {
        error [format "taps drift by %.4f mV over temperature and corners, limit %.4f mV" \
            [expr {$drift * 1e3}] [expr {$limit * 1e3}]]
    }
}

# DEVICE
# The fixed-width device of the layout, named after its width in um (0p35 for 0.35 um),
# which must have a symbol in the kit's xschem library.
proc gelda::ladder::device {kit width} {
    set model [dict get $kit resistor model]
    set name ${model}_[string map {. p} [format %.2f [expr {$width * 1e6}]]]
    lassign [split [string map {__ \x00} $name] \x00] library cell
    set symbol [file join [gelda::kit::root] [lindex [file split [dict get $kit library]] 0] \
        libs.tech xschem $library $cell.sym]
    if {![file exists $symbol]} {
        error "no xschem symbol $symbol for the fixed-width device $name"
    }
    return $name
}

# SIZING
# The ladder section of the sizes and the predicted figures, for a nominal RT in ohm at 27 C.
# The ngspice runs go to folder.
proc gelda::ladder::size {kit table rt folder args} {
    variable curve
    variable sigma_target
    variable drift_limit
    variable dummies
    set options [dict create -curve $curve -fs [dict get $kit fs] -sigma $sigma_target \
        -coefficient {} -drift $drift_limit]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    if {![string is double -strict $rt] || $rt <= 0} {
        error "RT '$rt' is not a positive number of ohms"
    }
    set fs [dict get $options -fs]
    set breaks [breaks [dict get $options -curve] $fs]
    set shares [shares $breaks $fs]
    set coefficient [dict get $options -coefficient]
    if {$coefficient eq ""} {
        set coefficient [coefficient $table]
    }
    set corner [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] passives]

    set floorplan [file join layout [dict get $kit name] floorplan.tcl]
    if {[info commands ::gelda::floorplan::ladder_outline] eq ""} {
        if {![file exists $floorplan]} {
            error "floorplan $floorplan not found"
        }
        uplevel #0 [list source $floorplan]
    }
    set chosen [search $table $corner $shares $rt $fs [dict get $options -sigma] $coefficient]
    set width [dict get $chosen width]
    set solved [solve $kit $table $corner $breaks $fs $rt $width [dict get $chosen segments] $folder]
    set segments [dict get $solved segments]

    # rules and mismatch at the solved lengths
    set line [line $table $corner $width]
    rules $line $width $segments
    set sigmas [sigmas $line $coefficient $width $segments $fs]
    if {[tcl::mathfunc::max {*}$sigmas] > [dict get $options -sigma]} {
        error [format "solved ladder has a tap sigma of %.4f mV, over %.4f mV" \
            [expr {[tcl::mathfunc::max {*}$sigmas] * 1e3}] [expr {[dict get $options -sigma] * 1e3}]]
    }

    set figures [evaluate $kit $table $breaks $fs $width $segments $folder]
    check_drift [dict get $figures drift card] [dict get $options -drift]
    set area [area $width $segments $dummies]
    dict set figures breaks $breaks
    dict set figures shares $shares
    dict set figures sigmas $sigmas
    dict set figures sigma_target [dict get $options -sigma]
    dict set figures coefficient $coefficient
    dict set figures drift_limit [dict get $options -drift]
    dict set figures area $area
    dict set figures outline [outline_area $width $segments $dummies]
    dict set figures dummy_length [usual_length $segments]
    dict set figures rounds [dict get $solved rounds]

    set sizes [dict create model [device $kit $width] width $width segments $segments dummies $dummies]
    return [dict create ladder $sizes figures $figures]
}
