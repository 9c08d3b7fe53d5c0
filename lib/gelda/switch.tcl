namespace eval gelda::switch {
    variable drop 1e-3 ;# across the gate, centred on the signal level
    variable step 0.01
    variable bodies {rail tied}
    variable leakage 0.01 ;# largest difference of the two end currents, as a share of their mean
    variable frequency 1e6 ;# of the capacitance probes, Hz
    variable probes {off on gate_off gate_on}
    variable tables [dict create]
}

# GRID
# Signal levels run from 0 to the kit's full scale in 10 mV steps.
proc gelda::switch::levels {kit} {
    variable step
    set fs [dict get $kit fs]
    set count [expr {round($fs / $step)}]
    if {abs($count * $step - $fs) > 1e-9} {
        error "full scale $fs is not a whole number of $step V steps"
    }
    set levels {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend levels [expr {round(1e6 * $index * $step) / 1e6}]
    }
    return $levels
}

# WIDTHS
# The kit's finger widths and a width 1 % above each bin edge, so that no interpolation needs
# a point across an edge. Every edge must be one of the kit's widths.
proc gelda::switch::widths {kit} {
    set switches [dict get $kit switches]
    foreach key {widths edges} {
        if {![dict exists $switches $key]} {
            error "kit [dict get $kit name] gives no switch $key"
        }
    }
    set widths [lsort -real [dict get $switches widths]]
    if {[llength $widths] < 2 || [lindex $widths 0] <= 0} {
        error "kit [dict get $kit name]: switch widths must be at least two positive values"
    }
    foreach edge [dict get $switches edges] {
        if {[lsearch -exact -real $widths $edge] < 0} {
            error "kit [dict get $kit name]: bin edge $edge is not one of the switch widths"
        }
        lappend widths [expr {$edge * 1.01}]
    }
    return [lsort -real $widths]
}

# The bin of a width is the count of edges below it. A width on an edge falls in the lower bin,
# as it does in ngspice.
proc gelda::switch::bin {kit width} {
    set count 0
    foreach edge [dict get $kit switches edges] {
        if {$edge * (1 + 1e-9) < $width} {
            incr count
        }
    }
    return $count
}

proc gelda::switch::device {kit name} {
    set switches [dict get $kit switches]
    if {![dict exists $switches $name]} {
        error "kit [dict get $kit name] has no switch device '$name'"
    }
    return [dict get $switches $name]
}

# One instance a device, body connection and width, in the order of the data columns.
proc gelda::switch::instances {kit} {
    variable bodies
    set instances {}
    foreach body $bodies {
        foreach width [widths $kit] {
            foreach name {nfet pfet} {
                lappend instances [list $name $body $width]
            }
        }
    }
    return $instances
}

# ON-RESISTANCE DECK
# Every instance sits alone between its own two nodes, half the drop above and half below the
# swept level m. A tied body sits on the upper node, the signal side. The NMOS gate is at the
# corner's VDD and the PMOS gate at 0.
proc gelda::switch::deck {kit corner_name} {
    variable drop
    variable step
    set corner [gelda::kit::corner $kit $corner_name]
    set vdd [dict get $corner vdd]
    set half [format %g [expr {$drop / 2}]]
    set lines [list "* transmission gate on-resistance at $corner_name" \
        [gelda::kit::corner_models $kit $corner_name] ".temp [dict get $corner temp]" \
        ".options reltol=1e-5 vntol=1e-9" "vdd vdd 0 $vdd" "vm m 0 0"]
    set saved {}
    set index 0
    foreach instance [instances $kit] {
        lassign $instance name body width
        set facts [device $kit $name]
        if {$body eq "tied"} {
            set bulk a$index
        } else {
            set bulk [expr {$name eq "nfet" ? 0 : "vdd"}]
        }
        set gate [expr {$name eq "nfet" ? "vdd" : 0}]
        lappend lines "va$index a$index m $half" "vb$index m b$index $half" \
            "x$index a$index $gate b$index $bulk [dict get $facts model] [gelda::kit::size $kit $width [dict get $facts length]] [gelda::kit::geometry $kit $width]"
        lappend saved i(va$index) i(vb$index)
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $saved]" \
        "dc vm 0 [dict get $kit fs] $step" "wrdata switch_$corner_name.data [join $saved]" \
        .endc .end
    return [join $lines \n]\n
}

# TABLE ROWS
# The conductance of each device is the mean of the currents that enter the upper node and
# leave the lower one, over the drop. Their difference is leakage to the rails and to the gate,
# and a gate whose ends differ by a percent of its current fails.
proc gelda::switch::rows {kit corner_name data} {
    variable drop
    variable leakage
    set instances [instances $kit]
    set levels [levels $kit]
    set records [gelda::batch::columns $data [expr {1 + 2 * [llength $instances]}]]
    if {[llength $records] != [llength $levels]} {
        error "$corner_name sweep gave [llength $records] points, expected [llength $levels]"
    }
    set rows {}
    foreach record $records level $levels {
        if {abs([lindex $record 0] - $level) > 1e-6} {
            error "$corner_name sweep point is at [lindex $record 0] V, expected $level V"
        }
        set index 1
        foreach {nfet pfet} $instances {
            lassign $nfet - body width
            lassign [lmap value [lrange $record $index [expr {$index + 3}]] {expr {-$value}}] \
                n_upper n_lower p_upper p_lower
            incr index 4
            set upper [expr {$n_upper + $p_upper}]
            set lower [expr {$n_lower + $p_lower}]
            if {$upper + $lower <= 0} {
                error "$corner_name, $body, W $width at $level V: gate conducts no current"
            }
            if {abs($upper - $lower) > $leakage * ($upper + $lower) / 2} {
                error "$corner_name, $body, W $width at $level V: ends carry $upper A and $lower A"
            }
            set gn [expr {($n_upper + $n_lower) / 2 / $drop}]
            set gp [expr {($p_upper + $p_lower) / 2 / $drop}]
            lappend rows [list $corner_name $body $width [bin $kit $width] $level \
                [expr {$gn / $width}] [expr {$gp / $width}] [expr {$width / ($gn + $gp)}]]
        }
    }
    return $rows
}

# CAPACITANCE DECK
# Four probes a device, body connection and width, each on its own nodes, with a 1 V AC source
# that rides on the swept level m:
#   off       the device off, the source on its lower node and the upper node on m
#   on        the device on, both ends on the source, so the channel counts to both sides
#   gate_off  the gate source at the off level, both ends on m
#   gate_on   the gate source at the on level, both ends on m
# A tied body sits on the upper node in the off probe and on the probed node otherwise.
proc gelda::switch::probe_instances {kit} {
    variable bodies
    variable probes
    set instances {}
    foreach body $bodies {
        foreach width [widths $kit] {
            foreach name {nfet pfet} {
                foreach probe $probes {
                    lappend instances [list $name $body $width $probe]
                }
            }
        }
    }
    return $instances
}

proc gelda::switch::capacitance_deck {kit corner_name} {
    variable frequency
    set corner [gelda::kit::corner $kit $corner_name]
    set lines [list "* transmission gate node and gate capacitance at $corner_name" \
        [gelda::kit::corner_models $kit $corner_name] ".temp [dict get $corner temp]" \
        "vdd vdd 0 [dict get $corner vdd]" "vm m 0 0"]
    set saved {}
    set index 0
    foreach instance [probe_instances $kit] {
        lassign $instance name body width probe
        set facts [device $kit $name]
        set on [expr {$name eq "nfet" ? "vdd" : 0}]
        set off [expr {$name eq "nfet" ? 0 : "vdd"}]
        set rail [expr {$name eq "nfet" ? 0 : "vdd"}]
        set node s$index
        switch -- $probe {
            off {
                set source "vs$index $node m dc 0 ac 1"
                set ends [list m $off $node [expr {$body eq "tied" ? "m" : $rail}]]
            }
            on {
                set source "vs$index $node m dc 0 ac 1"
                set ends [list $node $on $node [expr {$body eq "tied" ? $node : $rail}]]
            }
            gate_off - gate_on {
                set level [expr {$probe eq "gate_on" ? $on : $off}]
                set source "vs$index $node $level dc 0 ac 1"
                set ends [list m $node m [expr {$body eq "tied" ? "m" : $rail}]]
            }
        }
        lappend lines $source "x$index [join $ends] [dict get $facts model] [gelda::kit::size $kit $width [dict get $facts length]] [gelda::kit::geometry $kit $width]"
        lappend saved "imag(i(vs$index))"
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite"
    foreach level [levels $kit] {
        lappend lines "alter vm dc = $level" "ac lin 1 $frequency $frequency" \
            "wrdata capacitance_$corner_name.data [join $saved]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# CAPACITANCE ROWS
# Each probe's capacitance per metre of width, keyed by body, width and level, in the order of
# the capacitance columns. The on probe sees both ends of the channel, so each end takes half.
proc gelda::switch::capacitances {kit corner_name data} {
    variable frequency
    set instances [probe_instances $kit]
    set levels [levels $kit]
    set records [gelda::batch::columns $data [expr {1 + [llength $instances]}]]
    if {[llength $records] != [llength $levels]} {
        error "$corner_name capacitance probes gave [llength $records] points, expected [llength $levels]"
    }
    set result [dict create]
    foreach record $records level $levels {
        if {abs([lindex $record 0] - $frequency) > 1e-6 * $frequency} {
            error [format "%s capacitance point is at %g Hz, expected %g Hz" $corner_name [lindex $record 0] $frequency]
        }
        set values [dict create]
        foreach instance $instances current [lrange $record 1 end] {
            lassign $instance name body width probe
            set value [expr {-$current / (2 * acos(-1) * $frequency) / $width}]
            if {$probe eq "on"} {
                set value [expr {$value / 2}]
            }
            if {$value <= 0} {
                error "$corner_name, $body $name, W $width, $probe probe at $level V: capacitance $value F/m is not positive"
            }
            dict set values $body $width $name $probe $value
        }
        dict for {body byWidth} $values {
            dict for {width byName} $byWidth {
                set row {}
                foreach probe {off on gate_off gate_on} {
                    foreach name {nfet pfet} {
                        lappend row [dict get $byName $name $probe]
                    }
                }
                dict set result $body $width $level $row
            }
        }
    }
    return $result
}

proc gelda::switch::capacitance_columns {} {
    return {cn_off_f_per_m cp_off_f_per_m cn_on_f_per_m cp_on_f_per_m
        cgn_off_f_per_m cgp_off_f_per_m cgn_on_f_per_m cgp_on_f_per_m}
}

proc gelda::switch::columns {} {
    return [concat {corner body w_m bin vin_v gn_s_per_m gp_s_per_m rw_ohm_m} [capacitance_columns]]
}

# SWITCH PART
proc gelda::switch::characterise {kit command out runs workers} {
    variable drop
    variable step
    variable frequency
    set jobs [dict create]
    # The capacitance decks take ten times as long, and the workers are dealt decks in turn.
    foreach corner [dict keys [dict get $kit corners]] {
        dict set jobs switch_$corner [deck $kit $corner]
    }
    foreach corner [dict keys [dict get $kit corners]] {
        dict set jobs capacitance_$corner [capacitance_deck $kit $corner]
    }
    set results [gelda::batch::run $kit $runs $jobs $workers]

    # A point that needed gmin or source stepping is not trusted: with tolerances far tighter
    # than these the PSP cards stepped and returned currents of the wrong sign.
    dict for {name record} $results {
        if {[regexp -line {^.*(gmin stepping|source stepping|Transient op).*$} [dict get $record log] line]} {
            error "$name needed convergence aids: [string trim $line]"
        }
    }

    set rows {}
    set corners {}
    dict for {corner facts} [dict get $kit corners] {
        set probed [capacitances $kit $corner [dict get $results capacitance_$corner data]]
        foreach row [rows $kit $corner [dict get $results switch_$corner data]] {
            lassign $row - body width - level
            lappend rows [concat $row [dict get $probed $body $width $level]]
        }
        lappend corners "$corner ([dict get $facts process], [dict get $facts vdd] V, [dict get $facts temp] C)"
    }
    set nfet [device $kit nfet]
    set pfet [device $kit pfet]
    set microns [lmap width [widths $kit] {format %g [expr {$width * 1e6}]}]
    gelda::table::write [file join $out switch.csv] $command [list \
        "Transmission gate of [dict get $nfet model] (L [format %g [expr {[dict get $nfet length] * 1e6}]] um) and [dict get $pfet model] (L [format %g [expr {[dict get $pfet length] * 1e6}]] um), one finger each, NMOS gate at the corner's VDD and PMOS gate at 0" \
        "Corners [join $corners {, }]" \
        "On-resistance from a DC drop of [format %g [expr {$drop * 1e3}]] mV centred on the signal level vin, which runs from 0 to [dict get $kit fs] V in [format %g [expr {$step * 1e3}]] mV steps, and the mean of the currents at both ends" \
        "Body rail has the NMOS bulk at 0 and the PMOS bulk at VDD. Body tied has each bulk on the signal side, which needs an NMOS in an isolated p-well and a PMOS in its own n-well" \
        "gn and gp are each device's conductance per metre of width at the finger width w_m ([join $microns {, }] um), and rw is R times W with both devices at that width" \
        [bin_note $kit] \
        "cn and cp are the capacitance per metre of width that each device puts on one of its ends, from the imaginary part of the current of a 1 V AC source at [format %g [expr {$frequency / 1e6}]] MHz riding on vin, with every other node at AC ground. off has the device off (NMOS gate at 0, PMOS gate at VDD) and the source on its end away from a tied body, on has the device on with both ends on the source, and each end takes half" \
        "cgn and cgp are the gate capacitance per metre of width with both ends at vin and the gate at its off and on levels" \
        "A gate of several fingers scales its conductance by their count. Lookups interpolate in vin and in the logarithm of the finger width within one bin"] \
        [columns] $rows
}

proc gelda::switch::bin_note {kit} {
    set edges [dict get $kit switches edges]
    if {![llength $edges]} {
        return "The models have no width bins, so bin is 0 throughout"
    }
    return "bin counts the model bin edges below w_m ([join [lmap edge $edges {format %g [expr {$edge * 1e6}]}] {, }] um), and a width 1 % above each edge starts the next bin"
}

# TABLE
# The table of a path as its level grid, each width's bin and the two conductances of every
# corner, body, width and level. A grid that is not full, an unknown body, a width in two bins,
# bins out of order or a cell that is not a number fails.
proc gelda::switch::load {path} {
    variable tables
    variable bodies
    if {[dict exists $tables $path]} {
        return [dict get $tables $path]
    }
    set table [gelda::table::read $path]
    foreach name {corner body w_m bin vin_v gn_s_per_m gp_s_per_m} {
        set at($name) [gelda::table::column $table $name]
    }

    # Capacitance columns are all there or none
    set probed {}
    foreach name [capacitance_columns] {
        if {$name in [dict get $table columns]} {
            lappend probed $name
            set at($name) [gelda::table::column $table $name]
        }
    }
    if {[llength $probed] && [llength $probed] != [llength [capacitance_columns]]} {
        error "$path holds only some of the capacitance columns ([join $probed {, }])"
    }
    set capacitances [dict create]

    set points [dict create]
    set levels [dict create]
    set bins [dict create]
    foreach row [dict get $table rows] {
        set corner [lindex $row $at(corner)]
        set body [lindex $row $at(body)]
        if {$body ni $bodies} {
            error "$path: unknown body '$body' in row '[join $row ,]'"
        }
        foreach name {w_m bin vin_v gn_s_per_m gp_s_per_m} {
            if {![string is double -strict [lindex $row $at($name)]]} {
                error "$path: $name is not a number in row '[join $row ,]'"
            }
        }
        set width [expr {double([lindex $row $at(w_m)])}]
        set bin [lindex $row $at(bin)]
        set level [expr {double([lindex $row $at(vin_v)])}]
        if {$width <= 0 || ![string is integer -strict $bin]} {
            error "$path: width $width or bin $bin garbled in row '[join $row ,]'"
        }
        if {[dict exists $bins $width] && [dict get $bins $width] != $bin} {
            error "$path: width $width lies in bins [dict get $bins $width] and $bin"
        }
        if {[dict exists $points $corner $body $width $level]} {
            error "$path: $corner, $body, W $width, vin $level appears twice"
        }
        dict set points $corner $body $width $level [list \
            [expr {double([lindex $row $at(gn_s_per_m)])}] [expr {double([lindex $row $at(gp_s_per_m)])}]]
        if {[llength $probed]} {
            set values {}
            foreach name $probed {
                set cell [lindex $row $at($name)]
                if {![string is double -strict $cell] || $cell <= 0} {
                    error "$path: $name is not a positive number in row '[join $row ,]'"
                }
                lappend values [expr {double($cell)}]
            }
            dict set capacitances $corner $body $width $level $values
        }
        dict set levels $level {}
        dict set bins $width $bin
    }
    set levels [lsort -real [dict keys $levels]]
    set widths [lsort -real [dict keys $bins]]
    if {[llength $levels] < 2 || [lindex $levels 0] != 0} {
        error "$path: signal levels must start at 0 and hold at least two points"
    }
    set previous {}
    foreach width $widths {
        if {$previous ne {} && [dict get $bins $width] < $previous} {
            error "$path: bins do not rise with width at W $width"
        }
        set previous [dict get $bins $width]
    }
    dict for {corner byBody} $points {
        foreach body $bodies {
            if {![dict exists $byBody $body]} {
                error "$path: $corner has no rows for body $body"
            }
            foreach width $widths {
                foreach level $levels {
                    if {![dict exists $byBody $body $width $level]} {
                        error "$path: $corner, $body has no point at W $width, vin $level"
                    }
                }
            }
        }
    }
    set result [dict create levels $levels widths $widths bins $bins points $points \
        capacitances $capacitances]
    dict set tables $path $result
    return $result
}

# The table widths to interpolate between for a width: those of the bin of the first table
# width at or above it.
proc gelda::switch::neighbours {table width} {
    set widths [dict get $table widths]
    if {![string is double -strict $width] || $width < [lindex $widths 0] * (1 - 1e-9)
            || $width > [lindex $widths end] * (1 + 1e-9)} {
        error "width $width lies outside the table ([lindex $widths 0] to [lindex $widths end] m)"
    }
    set bins [dict get $table bins]
    foreach node $widths {
        if {$node >= $width * (1 - 1e-9)} {
            set bin [dict get $bins $node]
            break
        }
    }
    return [lmap node $widths {
        if {[dict get $bins $node] != $bin} continue
        set node
    }]
}

# LOOKUP
# On-resistance of a gate of one finger a device, NMOS width and PMOS width (equal unless
# given) in metres, at signal level vin. Each device's conductance per width is interpolated in
# the logarithm of its width within one bin at the levels around vin, then the logarithm of
# the gate's total conductance in vin. A device that is off so never enters a logarithm.
proc gelda::switch::resistance {path corner body vin width {pwidth {}}} {
    variable bodies
    if {$pwidth eq {}} {
        set pwidth $width
    }
    set table [load $path]
    set points [dict get $table points]
    if {![dict exists $points $corner]} {
        error "$path has no corner '$corner' (has [join [dict keys $points] {, }])"
    }
    if {$body ni $bodies} {
        error "unknown body '$body' (known: [join $bodies {, }])"
    }
    set levels [dict get $table levels]
    set fs [lindex $levels end]
    if {![string is double -strict $vin] || $vin < 0 || $vin > $fs} {
        error "vin = $vin lies outside 0 to FS (0 to $fs V)"
    }
    set stencils {}
    foreach value [list $width $pwidth] {
        set nodes [neighbours $table $value]
        set logs [lmap node $nodes {expr {log($node)}}]
        set chosen [lmap index [gelda::table::stencil $logs [expr {log($value)}]] {lindex $nodes $index}]
        lappend stencils $chosen
    }
    set nodes {}
    set values {}
    foreach index [gelda::table::stencil $levels $vin] {
        set level [lindex $levels $index]
        set total 0.0
        foreach value [list $width $pwidth] chosen $stencils which {0 1} {
            set per [lmap node $chosen {lindex [dict get $points $corner $body $node $level] $which}]
            set conductance [gelda::table::lagrange [lmap node $chosen {expr {log($node)}}] $per \
                [expr {log($value)}]]
            set total [expr {$total + $value * $conductance}]
        }
        if {$total <= 0} {
            error "$path: $corner, $body gives no conductance at vin $level"
        }
        lappend nodes $level
        lappend values [expr {log($total)}]
    }
    return [expr {exp(-[gelda::table::lagrange $nodes $values $vin])}]
}

# WORST CASE
# The greatest on-resistance over 0 to FS and the given corners (every corner of the table
# unless given), as a dict of corner, vin and resistance. Each corner's greatest table level is
# refined on a 1 mV grid between its neighbours. Corners tie to the first one named.
proc gelda::switch::worst {path body width {corners {}}} {
    set table [load $path]
    if {![llength $corners]} {
        set corners [dict keys [dict get $table points]]
    }
    set levels [dict get $table levels]
    set result {}
    foreach corner $corners {
        set peak {}
        foreach level $levels {
            set value [resistance $path $corner $body $level $width]
            if {$peak eq {} || $value > [lindex $peak 1]} {
                set peak [list $level $value]
            }
        }
        set index [lsearch -exact -real $levels [lindex $peak 0]]
        set low [lindex $levels [expr {max(0, $index - 1)}]]
        set high [lindex $levels [expr {min([llength $levels] - 1, $index + 1)}]]
        set count [expr {round(($high - $low) / 1e-3)}]
        for {set step 1} {$step < $count} {incr step} {
            set level [expr {$low + ($high - $low) * $step / $count}]
            set value [resistance $path $corner $body $level $width]
            if {$value > [lindex $peak 1]} {
                set peak [list $level $value]
            }
        }
        if {![llength $result] || [lindex $peak 1] > [dict get $result resistance]} {
            set result [dict create corner $corner vin [lindex $peak 0] resistance [lindex $peak 1]]
        }
    }
    return $result
}

# CAPACITANCE LOOKUP
# One device's capacitance in farads for a finger of the given width. The quantity is a
# capacitance column without its unit (cn_off, cgp_on and so on). The value per width is
# interpolated in the logarithm of the width within one bin and then in vin.
proc gelda::switch::capacitance {path corner body vin quantity width} {
    variable bodies
    set table [load $path]
    set names [lmap name [capacitance_columns] {string range $name 0 end-8}]
    set column [lsearch -exact $names $quantity]
    if {$column < 0} {
        error "unknown capacitance '$quantity' (known: [join $names {, }])"
    }
    set capacitances [dict get $table capacitances]
    if {![dict size $capacitances]} {
        error "$path holds no capacitance columns; regenerate it with gelda characterise"
    }
    if {![dict exists $capacitances $corner]} {
        error "$path has no corner '$corner' (has [join [dict keys $capacitances] {, }])"
    }
    if {$body ni $bodies} {
        error "unknown body '$body' (known: [join $bodies {, }])"
    }
    set levels [dict get $table levels]
    if {![string is double -strict $vin] || $vin < 0 || $vin > [lindex $levels end]} {
        error "vin = $vin lies outside 0 to FS (0 to [lindex $levels end] V)"
    }
    set nodes [neighbours $table $width]
    set logs [lmap node $nodes {expr {log($node)}}]
    set chosen [lmap index [gelda::table::stencil $logs [expr {log($width)}]] {lindex $nodes $index}]
    set at {}
    set values {}
    foreach index [gelda::table::stencil $levels $vin] {
        set level [lindex $levels $index]
        set per [lmap node $chosen {lindex [dict get $capacitances $corner $body $node $level] $column}]
        lappend at $level
        lappend values [gelda::table::lagrange [lmap node $chosen {expr {log($node)}}] $per \
            [expr {log($width)}]]
    }
    return [expr {$width * [gelda::table::lagrange $at $values $vin]}]
}
