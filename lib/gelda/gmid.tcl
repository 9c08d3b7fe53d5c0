namespace eval gelda::gmid {
    variable width 5e-6
    variable step 0.05
    variable quantities {id_w gm_id gds_id cgg_w cdd_w}
    variable square_current 100e-9 ;# constant-current threshold, per square
}

# GRID
# VGS runs from 0 to the highest supply of the kit's corners in 50 mV steps. VDS is finer near
# zero, where the device leaves triode.
proc gelda::gmid::grid {kit} {
    variable step
    set top 0.0
    dict for {name corner} [dict get $kit corners] {
        set top [expr {max($top, [dict get $corner vdd])}]
    }
    set top [expr {$step * ceil($top / $step - 1e-9)}]
    set vgs {}
    for {set index 0} {$index * $step <= $top + 1e-9} {incr index} {
        lappend vgs [expr {round(1000 * $index * $step) / 1000.0}]
    }
    set vds {0.05 0.1 0.2 0.3 0.4}
    for {set value 0.6} {$value < $top - 1e-9} {set value [expr {$value + 0.2}]} {
        lappend vds [expr {round(1000 * $value) / 1000.0}]
    }
    lappend vds [expr {round(1000 * $top) / 1000.0}]
    return [dict create vgs $vgs vds $vds top $top]
}

proc gelda::gmid::device {kit name} {
    set transistors [dict get $kit transistors]
    if {![dict exists $transistors $name]} {
        error "kit [dict get $kit name] has no transistor '$name'"
    }
    return [dict get $transistors $name]
}

# The operating-point vectors of one instance, in the order the parser reads them.
proc gelda::gmid::vectors {device instance} {
    set path [format [dict get $device internal] $instance]
    set vectors {}
    foreach name [concat [dict get $device operating] [dict get $device cdd]] {
        lappend vectors "@$path\[$name\]"
    }
    return $vectors
}

# BENCH
# The head of a deck: the corner's models and temperature, drain and gate sources at the given
# magnitudes, and one instance of W = width per length on shared nodes with source and bulk at
# 0. A PMOS is driven with negative voltages. Returns the lines and each instance's vectors.
proc gelda::gmid::bench {kit name corner_name title drain gate lengths} {
    variable width
    set device [device $kit $name]
    set corner [gelda::kit::corner $kit $corner_name]
    set sign [expr {[dict get $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* $title of $name at $corner_name" [gelda::kit::corner_models $kit $corner_name] \
        ".temp [dict get $corner temp]" "vd d 0 [expr {$sign * $drain}]" "vg g 0 [expr {$sign * $gate}]"]
    set vectors {}
    set index 0
    foreach length $lengths {
        lappend lines "xl$index d g 0 0 [dict get $device model] [gelda::kit::size $kit $width $length] [gelda::kit::geometry $kit $width]"
        lappend vectors [vectors $device xl$index]
        incr index
    }
    return [list $lines $vectors]
}

# SWEEP DECK
# One instance per length on shared nodes, source and bulk at 0. A PMOS is driven with negative
# voltages and tabulated by magnitude.
proc gelda::gmid::deck {kit name corner_name} {
    variable step
    set device [device $kit $name]
    set grid [grid $kit]
    set sign [expr {[dict get $device polarity] eq "p" ? -1 : 1}]
    lassign [bench $kit $name $corner_name "gm/ID sweep" 0 0 [dict get $device lengths]] lines vectors
    set saved [concat {*}$vectors]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite" \
        "save [join $saved]"
    foreach vds [dict get $grid vds] {
        lappend lines "alter vd dc = [expr {$sign * $vds}]" \
            "dc vg 0 [expr {$sign * [dict get $grid top]}] [expr {$sign * $step}]" \
            "wrdata gmid_${name}_$corner_name.data [join $saved]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# TABLE ROWS
# One row per length, VDS and VGS. Every length must give a full grid and a positive current.
proc gelda::gmid::rows {kit name data} {
    variable width
    set device [device $kit $name]
    set grid [grid $kit]
    set lengths [dict get $device lengths]
    set per [expr {4 + [llength [dict get $device cdd]]}]
    set records [gelda::batch::columns $data [expr {1 + $per * [llength $lengths]}]]
    set expected [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vgs]]}]
    if {[llength $records] != $expected} {
        error "$name sweep gave [llength $records] points, expected $expected"
    }
    set rows {}
    set index 0
    foreach length $lengths {
        set offset [expr {1 + $per * $index}]
        set point 0
        foreach vds [dict get $grid vds] {
            foreach vgs [dict get $grid vgs] {
                set record [lindex $records $point]
                incr point
                if {abs(abs([lindex $record 0]) - $vgs) > 1e-6} {
                    error "$name sweep point $point is at VGS [lindex $record 0], expected $vgs"
                }
                lassign [lrange $record $offset [expr {$offset + 3}]] id gm gds cgg
                set cdd 0.0
                foreach part [lrange $record [expr {$offset + 4}] [expr {$offset + $per - 1}]] {
                    set cdd [expr {$cdd + $part}]
                }
                set id [expr {abs($id)}]
                if {$id <= 0} {
                    error "$name at L $length, VDS $vds, VGS $vgs carries no current"
                }
                lappend rows [list $length $vds $vgs [expr {$id / $width}] [expr {$gm / $id}] \
                    [expr {$gds / $id}] [expr {$cgg / $width}] [expr {$cdd / $width}]]
            }
        }
        incr index
    }
    return $rows
}

proc gelda::gmid::columns {} {
    return {l_m vds_v vgs_v id_w_a_per_m gm_id_per_v gds_id_per_v cgg_w_f_per_m cdd_w_f_per_m}
}

# THRESHOLD DECK
# The constant-current threshold: the VGS at which ID reaches square_current * W / L, at VDS
# equal to the corner's supply, from a 5 mV sweep.
proc gelda::gmid::threshold_deck {kit name corner_name} {
    set device [device $kit $name]
    set sign [expr {[dict get $device polarity] eq "p" ? -1 : 1}]
    set vdd [dict get [gelda::kit::corner $kit $corner_name] vdd]
    lassign [bench $kit $name $corner_name "constant-current threshold" $vdd 0 [dict get $device lengths]] \
        lines vectors
    set saved [lmap group $vectors {lindex $group 0}]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $saved]" \
        "dc vg 0 [expr {$sign * $vdd}] [expr {$sign * 0.005}]" \
        "wrdata vt_${name}_$corner_name.data [join $saved]" .endc .end
    return [join $lines \n]\n
}

# The threshold of each length, by interpolating log ID between the two sweep points around
# the target current. A current that never reaches the target fails.
proc gelda::gmid::thresholds {kit name data} {
    variable width
    variable square_current
    set device [device $kit $name]
    set lengths [dict get $device lengths]
    set records [gelda::batch::columns $data [expr {1 + [llength $lengths]}]]
    set result {}
    set index 1
    foreach length $lengths {
        set target [expr {$square_current * $width / $length}]
        set found {}
        set previous {}
        foreach record $records {
            set vgs [expr {abs([lindex $record 0])}]
            set id [expr {abs([lindex $record $index])}]
            if {$previous ne {} && $id >= $target} {
                lassign $previous v0 i0
                if {$i0 <= 0} {
                    error "$name at L $length: no current below the threshold"
                }
                set found [expr {$v0 + ($vgs - $v0) * log($target / $i0) / log($id / $i0)}]
                break
            }
            set previous [list $vgs $id]
        }
        if {$found eq {}} {
            error "$name at L $length never reaches [format %.3g $target] A"
        }
        lappend result $length $found
        incr index
    }
    return $result
}

# LOOKUP
# A quantity of the gm/ID table at a length of the grid, interpolated in VDS and VGS (both
# magnitudes). ID/W is interpolated by its logarithm.
namespace eval gelda::gmid {
    variable surfaces [dict create]
    variable tables [dict create]
}

proc gelda::gmid::lookup {path length vds vgs quantity} {
    variable surfaces
    set column [dict get {id_w id_w_a_per_m gm_id gm_id_per_v gds_id gds_id_per_v cgg_w cgg_w_f_per_m cdd_w cdd_w_f_per_m} $quantity]
    set key [list $path $length $column]
    if {![dict exists $surfaces $key]} {
        variable tables
        if {![dict exists $tables $path]} {
            dict set tables $path [gelda::table::read $path]
        }
        set table [dict get $tables $path]
        set lengths [lsort -unique -real [lmap row [dict get $table rows] {lindex $row 0}]]
        if {[lsearch -real $lengths $length] < 0 && ![on_grid $lengths $length]} {
            error "L = $length is not on the table's grid ([join $lengths {, }])"
        }
        dict set surfaces $key [gelda::table::surface $table [list l_m $length] vgs_v vds_v $column]
    }
    return [gelda::table::interpolate [dict get $surfaces $key] $vgs $vds [expr {$quantity eq "id_w"}]]
}

proc gelda::gmid::on_grid {lengths length} {
    foreach value $lengths {
        if {abs($value - $length) <= 1e-9 * $value} {
            return 1
        }
    }
    return 0
}

# OPERATING POINT
# The same five quantities from a direct ngspice operating point of one device of the table's
# width, as a second simulation for the lookup.
proc gelda::gmid::operating_point {kit name corner_name length vds vgs runs} {
    variable width
    lassign [bench $kit $name $corner_name "operating point" $vds $vgs [list $length]] lines vectors
    set vectors [lindex $vectors 0]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $vectors]" op \
        "wrdata op.data [join $vectors]" .endc .end
    set results [gelda::batch::run $kit $runs [dict create op [join $lines \n]\n] 1]
    set record [lindex [gelda::batch::columns [dict get $results op data] [expr {1 + [llength $vectors]}]] 0]
    lassign [lrange $record 1 4] id gm gds cgg
    set cdd 0.0
    foreach part [lrange $record 5 end] {
        set cdd [expr {$cdd + $part}]
    }
    set id [expr {abs($id)}]
    return [dict create id_w [expr {$id / $width}] gm_id [expr {$gm / $id}] \
        gds_id [expr {$gds / $id}] cgg_w [expr {$cgg / $width}] cdd_w [expr {$cdd / $width}]]
}
