namespace eval gelda::pelgrom {
    variable widths {2e-6 4e-6 8e-6 16e-6}
    variable pairs 80
    variable seed 1000 ;# first deck, each further deck takes the next seed
    variable drain 0.05
    variable step 0.01
    variable least_pairs 30
    variable least_areas 4
    variable least_span 4.0 ;# largest over smallest gate area
    variable areas {1e-15 1e-8} ;# m2, so that a gate area in um2 is refused
    variable coefficients [dict create]
}

# MONTE CARLO DECK
# count matched pairs of one size on shared nodes, source and bulk at 0, drain at 50 mV, gate
# swept up to the supply of the mismatch corner. ngspice draws the mismatch of every instance
# apart, and the seed fixes the draws of the whole deck.
proc gelda::pelgrom::deck {kit name job length width count seed} {
    variable drain
    variable step
    set device [gelda::gmid::device $kit $name]
    if {$width < [dict get $device min_width] * (1 - 1e-9)} {
        error "W = $width is below the kit's least width [dict get $device min_width] for $name"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "pair count must be a positive integer, got '$count'"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, got '$seed'"
    }
    set corner [gelda::kit::corner $kit [dict get $kit mismatch_corner]]
    set top [dict get $corner vdd]
    set sign [expr {[dict get $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* mismatch pairs of $name, W $width, L $length" \
        [gelda::kit::models $kit [dict get $corner process] [dict get $corner passives] 1] \
        ".option seed=$seed" ".temp [dict get $corner temp]" "vd d 0 [expr {$sign * $drain}]" "vg g 0 0"]
    set saved {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        lappend lines "x$index d g 0 0 [dict get $device model] [gelda::kit::size $kit $width $length] [gelda::kit::geometry $kit $width]"
        set path [format [dict get $device internal] x$index]
        lappend saved "@$path\[[lindex [dict get $device operating] 0]\]" "@$path\[gm\]"
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $saved]" \
        "dc vg 0 [expr {$sign * $top}] [expr {$sign * $step}]" "wrdata $job.data [join $saved]" \
        .endc .end
    return [join $lines \n]\n
}

# EXTRACTION
# Threshold and current factor of every instance by the maximum-gm method: the tangent to ID at
# the gm peak meets zero at VT + VDS/2, and beta is the peak gm over VDS. The peak is placed
# between sweep points by a parabola through its neighbours. A sweep that stops short of top
# fails. Returns {vt beta} per instance.
proc gelda::pelgrom::extract {data count top} {
    variable drain
    variable step
    set instances [expr {2 * $count}]
    set records [gelda::batch::columns $data [expr {1 + 2 * $instances}]]
    set points [llength $records]
    set expected [expr {round($top / $step) + 1}]
    if {$points != $expected} {
        error "sweep has $points points, expected $expected"
    }
    set result {}
    for {set instance 0} {$instance < $instances} {incr instance} {
        set column [expr {1 + 2 * $instance}]
        set best 0
        set peak -1.0
        set gate {}
        set current {}
        set gm {}
        set index 0
        foreach record $records {
            lappend gate [expr {abs([lindex $record 0])}]
            lappend current [expr {abs([lindex $record $column])}]
            set value [expr {abs([lindex $record [expr {$column + 1}]])}]
            lappend gm $value
            if {$value > $peak} {
                set peak $value
                set best $index
            }
            incr index
        }
        if {$best == 0 || $best == $points - 1} {
            error "instance x$instance has its gm peak at the end of the sweep (VGS [lindex $gate $best])"
        }
        if {[lindex $gm $best-1] <= 0 || [lindex $gm $best+1] <= 0} {
            error "instance x$instance has no gm beside its peak"
        }
        lassign [peak [lrange $gate $best-1 $best+1] [lrange $gm $best-1 $best+1]] vpeak gpeak
        set intercepts {}
        foreach v [lrange $gate $best-1 $best+1] i [lrange $current $best-1 $best+1] \
                g [lrange $gm $best-1 $best+1] {
            lappend intercepts [expr {$v - $i / $g}]
        }
        set vt [expr {[gelda::table::lagrange [lrange $gate $best-1 $best+1] $intercepts $vpeak] - $drain / 2}]
        lappend result [list $vt [expr {$gpeak / $drain}]]
    }
    return $result
}

# The vertex of the parabola through three points, {x y}.
proc gelda::pelgrom::peak {xs ys} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    set curve [expr {$y0 - 2 * $y1 + $y2}]
    if {$curve >= 0 || abs(($x2 - $x1) - ($x1 - $x0)) > 1e-9 * abs($x2 - $x0)} {
        error "no peak between $x0 and $x2"
    }
    set x [expr {$x1 + ($x2 - $x1) * ($y0 - $y2) / (2 * $curve)}]
    return [list $x [gelda::table::lagrange $xs $ys $x]]
}

# PAIR DIFFERENCES
# Instances 2k and 2k+1 form pair k. Returns the lists of dVT and dbeta/beta. A pair with no
# difference at all means the draws were not made per instance.
proc gelda::pelgrom::differences {devices} {
    if {[llength $devices] < 4 || [llength $devices] % 2} {
        error "[llength $devices] devices do not make two pairs or more"
    }
    set dvt {}
    set dbeta {}
    foreach {first second} $devices {
        lassign $first vt1 beta1
        lassign $second vt2 beta2
        if {$vt1 == $vt2 && $beta1 == $beta2} {
            error "a pair has identical devices, so mismatch was not drawn per instance"
        }
        lappend dvt [expr {$vt1 - $vt2}]
        lappend dbeta [expr {2 * ($beta1 - $beta2) / ($beta1 + $beta2)}]
    }
    return [list $dvt $dbeta]
}

# FIT
# points holds {area sigma pairs} per gate area, area in m2. The coefficient is the pooled
# variance of sigma * sqrt(area), weighted by degrees of freedom, which is the maximum-likelihood
# fit of sigma = A / sqrt(area) to Gaussian samples. spread is the worst ratio, either way,
# between one area's own coefficient and the fit.
proc gelda::pelgrom::fit {points} {
    variable least_pairs
    variable least_areas
    variable least_span
    variable areas
    lassign $areas smallest largest
    set distinct {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "fit point '$point' is not {area sigma pairs}"
        }
        lassign $point area sigma count
        foreach value [list $area $sigma] {
            if {![string is double -strict $value]} {
                error "fit point '$point' is not numeric"
            }
        }
        if {$area < $smallest || $area > $largest} {
            error "gate area $area lies outside $smallest to $largest m2"
        }
        if {$sigma < 0 || $sigma >= 0.1} {
            error "sigma $sigma lies outside 0 to 0.1"
        }
        if {![string is integer -strict $count] || $count < $least_pairs} {
            error "$count pairs at area $area, fewer than $least_pairs"
        }
        if {![gelda::gmid::on_grid $distinct $area]} {
            lappend distinct $area
        }
    }
    if {[llength $distinct] < $least_areas} {
        error "[llength $distinct] distinct gate areas, fewer than $least_areas"
    }
    set distinct [lsort -real $distinct]
    set span [expr {[lindex $distinct end] / [lindex $distinct 0]}]
    if {$span < $least_span * (1 - 1e-9)} {
        error "gate areas span [format %.3g $span], less than $least_span"
    }
    set sum 0.0
    set freedom 0
    foreach point $points {
        lassign $point area sigma count
        set sum [expr {$sum + ($count - 1) * $sigma ** 2 * $area}]
        incr freedom [expr {$count - 1}]
    }
    set coefficient [expr {sqrt($sum / $freedom)}]
    set spread 1.0
    if {$coefficient > 0} {
        foreach point $points {
            lassign $point area sigma
            set own [expr {$sigma * sqrt($area)}]
            if {$own <= 0} {
                error "sigma of zero at area $area against a coefficient of $coefficient"
            }
            set spread [expr {max($spread, $own / $coefficient, $coefficient / $own)}]
        }
    }
    return [dict create coefficient $coefficient spread $spread]
}

# JOBS
# One deck per device, length and width, each on a seed of its own so that no two gate areas
# share their draws.
proc gelda::pelgrom::jobs {kit} {
    variable widths
    variable pairs
    variable seed
    set jobs [dict create]
    set next $seed
    foreach name [dict keys [dict get $kit transistors]] {
        set lengths [dict get [gelda::gmid::device $kit $name] lengths]
        for {set l 0} {$l < [llength $lengths]} {incr l} {
            for {set w 0} {$w < [llength $widths]} {incr w} {
                set job pelgrom_${name}_l${l}_w$w
                dict set jobs $job [dict create device $name length [lindex $lengths $l] \
                    width [lindex $widths $w] seed $next \
                    text [deck $kit $name $job [lindex $lengths $l] [lindex $widths $w] $pairs $next]]
                incr next
            }
        }
    }
    return $jobs
}

# PELGROM PART
proc gelda::pelgrom::characterise {kit command out runs workers} {
    variable widths
    variable pairs
    variable seed
    variable drain
    variable step
    set jobs [jobs $kit]
    set texts [dict create]
    dict for {job facts} $jobs {
        dict set texts $job [dict get $facts text]
    }
    set results [gelda::batch::run $kit $runs $texts $workers]
    set top [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] vdd]
    set rows {}
    set point_rows {}
    foreach name [dict keys [dict get $kit transistors]] {
        foreach length [dict get [gelda::gmid::device $kit $name] lengths] {
            set vt_points {}
            set beta_points {}
            dict for {job facts} $jobs {
                if {[dict get $facts device] ne $name || [dict get $facts length] != $length} {
                    continue
                }
                set width [dict get $facts width]
                set area [expr {$width * $length}]
                lassign [differences [extract [dict get $results $job data] $pairs $top]] dvt dbeta
                set sigma_vt [gelda::stats::sigma $dvt]
                set sigma_beta [gelda::stats::sigma $dbeta]
                lappend vt_points [list $area $sigma_vt $pairs]
                lappend beta_points [list $area $sigma_beta $pairs]
                lappend point_rows [list $name $length $width $area $pairs [gelda::stats::mean $dvt] \
                    $sigma_vt $sigma_beta [expr {$sigma_vt * sqrt($area)}] [expr {$sigma_beta * sqrt($area)}]]
            }
            set vt [fit $vt_points]
            set beta [fit $beta_points]
            lappend rows [list $name $length [dict get $vt coefficient] [dict get $beta coefficient] \
                [dict get $vt spread] [dict get $beta spread]]
        }
    }
    set corner [dict get $kit mismatch_corner]
    set facts_corner [gelda::kit::corner $kit $corner]
    set models {}
    dict for {name device} [dict get $kit transistors] {
        lappend models "$name [dict get $device model]"
    }
    set notes [list \
        "mismatch Monte Carlo at $corner ([dict get $facts_corner process], [dict get $facts_corner temp] C, passives [dict get $facts_corner passives]): [join $models {, }]" \
        "$pairs pairs at each W of [join [lmap width $widths {format %g [expr {$width * 1e6}]}] {, }] um and each L, seed $seed for the first deck and one more for each further deck" \
        "VT and beta by the maximum-gm method at |VDS| $drain V, VGS in $step V steps" \
        "A is the pooled fit of sigma = A / sqrt(W L) over the widths, in V m for dVT and in m for dbeta/beta" \
        "spread is the worst ratio, either way, of one area's own A to the fit"]
    gelda::table::write [file join $out pelgrom.csv] $command $notes \
        {device l_m a_vt_v_m a_beta_m vt_spread beta_spread} $rows
    gelda::table::write [file join $out pelgrom_points.csv] $command $notes \
        {device l_m w_m area_m2 pairs mean_dvt_v sigma_dvt_v sigma_dbeta a_vt_v_m a_beta_m} $point_rows
}

# LOOKUP
# A_VT in V m and A_beta in m of a device at a length of the grid. A missing or garbled table,
# an unknown device and a length off the grid fail, and so do coefficients outside a band that
# only SI units can meet.
proc gelda::pelgrom::coefficients {path device length} {
    variable coefficients
    if {![dict exists $coefficients $path]} {
        dict set coefficients $path [load $path]
    }
    set table [dict get $coefficients $path]
    if {![dict exists $table $device]} {
        error "$path has no device '$device' (has [join [dict keys $table] {, }])"
    }
    set lengths [lsort -real [dict keys [dict get $table $device]]]
    foreach value $lengths {
        if {abs($value - $length) <= 1e-9 * $value} {
            return [dict get $table $device $value]
        }
    }
    error "L = $length is not on the grid of $device in $path ([join $lengths {, }])"
}

proc gelda::pelgrom::load {path} {
    set table [gelda::table::read $path]
    foreach name {device l_m a_vt_v_m a_beta_m} {
        set index($name) [gelda::table::column $table $name]
    }
    set result [dict create]
    foreach row [dict get $table rows] {
        set device [lindex $row $index(device)]
        set length [lindex $row $index(l_m)]
        set vt [lindex $row $index(a_vt_v_m)]
        set beta [lindex $row $index(a_beta_m)]
        foreach value [list $length $vt $beta] {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number in the row of $device"
            }
        }
        if {$length <= 0 || $length > 1e-4} {
            error "$path: L = $length is not a length in m"
        }
        if {$vt <= 1e-10 || $vt >= 1e-7} {
            error "$path: A_VT = $vt of $device at L = $length lies outside 1e-10 to 1e-7 V m"
        }
        if {$beta < 0 || $beta >= 1e-6} {
            error "$path: A_beta = $beta of $device at L = $length lies outside 0 to 1e-6 m"
        }
        set length [expr {double($length)}]
        if {[dict exists $result $device] && [gelda::gmid::on_grid [dict keys [dict get $result $device]] $length]} {
            error "$path: $device at L = $length appears twice"
        }
        dict set result $device $length [dict create a_vt [expr {double($vt)}] a_beta [expr {double($beta)}]]
    }
    return $result
}
