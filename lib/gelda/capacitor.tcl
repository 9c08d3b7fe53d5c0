namespace eval gelda::capacitor {
    variable frequency 1e6
    variable residual_limit 1e-3 ;# largest relative misfit of a plate to the area and perimeter fit
    variable tables [dict create]
}

# PLATE DECK
# One plate a size, each driven by its own 1 V AC source with the other plate at 0. The
# capacitance is the imaginary part of the source current over 2 pi f.
proc gelda::capacitor::deck {kit sizes models title name} {
    variable frequency
    set facts [dict get $kit capacitor]
    set lines [list "* $title" $models]
    set saved {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        lappend lines "vc$index c$index 0 dc 0 ac 1" \
            "xc$index c$index 0 [dict get $facts model] [gelda::kit::size $kit $width $length]"
        lappend saved vc$index#branch
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $saved]" \
        "ac lin 1 $frequency $frequency" "wrdata $name.data [join $saved]" .endc .end
    return [join $lines \n]\n
}

# The capacitance of each plate from one AC point: frequency, then real and imaginary part of
# each source current. A current that does not lead the voltage by nearly 90 degrees fails.
proc gelda::capacitor::values {data count} {
    variable frequency
    set records [gelda::batch::columns $data [expr {1 + 2 * $count}]]
    if {[llength $records] != 1} {
        error "AC run gave [llength $records] points, expected 1"
    }
    set record [lindex $records 0]
    if {abs([lindex $record 0] - $frequency) > 1e-6 * $frequency} {
        error [format "AC run is at %g Hz, expected %g Hz" [lindex $record 0] $frequency]
    }
    set result {}
    foreach {real imaginary} [lrange $record 1 end] {
        if {$imaginary >= 0 || abs($real) > 1e-3 * abs($imaginary)} {
            error "plate current $real, $imaginary is not capacitive"
        }
        lappend result [expr {-$imaginary / (2 * acos(-1) * $frequency)}]
    }
    return $result
}

# AREA AND PERIMETER FIT
# C = Ca W L + Cp 2 (W + L) + C0. Fails when a plate lies further from the fit than the
# residual limit.
proc gelda::capacitor::fit {sizes values} {
    variable residual_limit
    set design [lmap size $sizes {
        lassign $size width length
        list [expr {$width * $length}] [expr {2.0 * ($width + $length)}] 1.0
    }]
    set coefficients [gelda::resistor::least_squares $design $values]
    set worst 0.0
    foreach row $design value $values {
        set model 0.0
        foreach x $row c $coefficients {
            set model [expr {$model + $x * $c}]
        }
        set worst [expr {max($worst, abs($model - $value) / abs($value))}]
    }
    if {$worst > $residual_limit} {
        error [format "capacitance does not fit area and perimeter: misfit %.3g, limit %g" $worst $residual_limit]
    }
    return [concat $coefficients [list $worst]]
}

# CAPACITOR PART
proc gelda::capacitor::columns {} {
    return {corner ca_f_per_m2 cp_f_per_m c0_f w_min_m w_max_m l_min_m l_max_m a_c_m}
}

proc gelda::capacitor::characterise {kit command out runs workers} {
    variable frequency
    set facts [dict get $kit capacitor]
    set model [dict get $facts model]
    set sizes {}
    foreach width [dict get $facts widths] {
        foreach length [dict get $facts lengths] {
            lappend sizes [list $width $length]
        }
    }
    set process [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] process]
    set jobs [dict create]
    foreach passives [dict get $kit passive_corners] {
        dict set jobs capacitor_$passives [deck $kit $sizes [gelda::kit::models $kit $process $passives] \
            "$model plates at passives $passives" capacitor_$passives]
    }
    set pairs [dict get $facts pairs]
    set seeds {}
    set seed 1
    foreach size [dict get $facts mismatch] {
        lassign $size width length
        set models "[gelda::kit::corner_models $kit [dict get $kit mismatch_corner] 1]\n.option seed=$seed"
        dict set jobs [gelda::resistor::pair_name $width $length] [deck $kit [lrepeat [expr {2 * $pairs}] $size] $models \
            "$model pairs of W $width L $length, seed $seed" [gelda::resistor::pair_name $width $length]]
        lappend seeds $seed
        incr seed
    }
    set results [gelda::batch::run $kit $runs $jobs $workers]

    # matching
    set samples {}
    foreach size [dict get $facts mismatch] {
        lassign $size width length
        lappend samples [values [dict get $results [gelda::resistor::pair_name $width $length] data] [expr {2 * $pairs}]]
    }
    lassign [gelda::resistor::matching [dict get $facts mismatch] $seeds $pairs $samples] \
        matching_rows coefficient

    # plates
    set widths [dict get $facts widths]
    set lengths [dict get $facts lengths]
    set rows {}
    set misfit 0.0
    foreach passives [dict get $kit passive_corners] {
        set values [values [dict get $results capacitor_$passives data] [llength $sizes]]
        lassign [fit $sizes $values] area perimeter constant worst
        set misfit [expr {max($misfit, $worst)}]
        lappend rows [list $passives $area $perimeter $constant \
            [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths] \
            [tcl::mathfunc::min {*}$lengths] [tcl::mathfunc::max {*}$lengths] $coefficient]
    }
    gelda::table::write [file join $out capacitor.csv] $command [list \
        "$model at the passive corners [join [dict get $kit passive_corners] {, }] with the transistor models of [dict get $kit mismatch_corner], 27 C, the second plate at 0" \
        "capacitance from the AC current of a 1 V source at [format %g $frequency] Hz, Im(I) / (2 pi f), on [llength $widths] widths by [llength $lengths] lengths" \
        [format "fit C = Ca W L + Cp 2 (W + L) + C0 by least squares, largest misfit %.2g" $misfit] \
        "a_c_m: sigma(dC/C) of a pair = A_C / sqrt(W L), fixed-seed Monte Carlo at [dict get $kit mismatch_corner] of $pairs pairs at each of [llength $seeds] sizes, seeds [join $seeds {, }]"] \
        [columns] $rows
    gelda::table::write [file join $out capacitor_matching.csv] $command [list \
        "$model pairs at [dict get $kit mismatch_corner] with mismatch, 27 C, AC current at [format %g $frequency] Hz, one instance a draw" \
        "sigma_rel is the deviation of 2 (Ca - Cb) / (Ca + Cb) over the pairs, a_c_m is sigma_rel * sqrt(W L)"] \
        {w_m l_m pairs seed sigma_rel a_c_m} $matching_rows
}

# MODEL
# The capacitance of one plate from the table. Width and length must lie within the plates
# that were characterised.
proc gelda::capacitor::value {path corner width length} {
    set corners [load $path]
    if {![dict exists $corners $corner]} {
        error "capacitor table $path has no corner '$corner' (has [join [dict keys $corners] {, }])"
    }
    set row [dict get $corners $corner]
    foreach value [list $width $length] name {width length} {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    gelda::resistor::inside width $width [dict get $row w_min_m] [dict get $row w_max_m]
    gelda::resistor::inside length $length [dict get $row l_min_m] [dict get $row l_max_m]
    return [expr {[dict get $row ca_f_per_m2] * $width * $length +
        [dict get $row cp_f_per_m] * 2.0 * ($width + $length) + [dict get $row c0_f]}]
}

# TABLE
# One row a corner. Every cell but the corner must be a number, the area term positive and a
# corner must not repeat.
proc gelda::capacitor::load {path} {
    variable tables
    if {[dict exists $tables $path]} {
        return [dict get $tables $path]
    }
    set table [gelda::table::read $path]
    set corners [dict create]
    foreach row [dict get $table rows] {
        set record [dict create]
        foreach name [columns] {
            set cell [lindex $row [gelda::table::column $table $name]]
            if {$name ne "corner" && ![string is double -strict $cell]} {
                error "$path: $name '$cell' is not a number"
            }
            dict set record $name $cell
        }
        if {[dict get $record ca_f_per_m2] <= 0} {
            error "$path: ca_f_per_m2 [dict get $record ca_f_per_m2] is not positive"
        }
        set corner [dict get $record corner]
        if {[dict exists $corners $corner]} {
            error "$path: corner $corner appears twice"
        }
        dict set corners $corner $record
    }
    dict set tables $path $corners
    return $corners
}
