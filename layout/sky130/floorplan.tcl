namespace eval gelda::floorplan {
    variable models {pair sky130_fd_pr__nfet_01v8 capacitor sky130_fd_pr__cap_mim_m3_1}
    variable lengths {0.35 0.5 0.75 1 2 4}
    variable units 4
    # Most that the pair may push the switch columns out, in um. The open end of xa moves out by
    # twice as much and must stay inside the guard ring.
    variable reach 14.4

    # the cell as first drawn, for 2 fingers of 4 um by 1 um and a 6 um capacitor side
    variable drawn {width 45.04 height 23.7 tap_edge 7.92 side 6.0}
}

# SIZES

# A figure of the sizes in um, which must be a whole number of steps of 1/per um.
proc gelda::floorplan::micron {sizes part key per} {
    if {![dict exists $sizes $part $key]} {
        error "$part has no $key"
    }
    set value [dict get $sizes $part $key]
    if {![string is double -strict $value]} {
        error "$part $key is not a number: $value"
    }
    set steps [expr {round($value * 1e6 * $per)}]
    if {abs($value * 1e6 * $per - $steps) > 1e-6} {
        error "$part $key $value m is not a multiple of [expr {1.0 / $per}] um"
    }
    return [expr {$steps / double($per)}]
}

proc gelda::floorplan::count {sizes part key} {
    if {![dict exists $sizes $part $key]} {
        error "$part has no $key"
    }
    set value [dict get $sizes $part $key]
    if {![string is integer -strict $value]} {
        error "$part $key is not a whole number: $value"
    }
    return $value
}

# Returns the sizes in um as the dict {fingers width length side}, or fails on any size that the
# generator cannot draw.
proc gelda::floorplan::check {sizes} {
    variable models
    variable lengths
    variable units
    variable reach

    if {[catch {dict size $sizes}]} {
        error "the sizes are not a dict"
    }
    dict for {part model} $models {
        if {![dict exists $sizes $part]} {
            error "no $part"
        }
        if {![dict exists $sizes $part model] || [dict get $sizes $part model] ne $model} {
            error "$part model must be $model"
        }
        if {[count $sizes $part units] != $units} {
            error "$part units must be $units"
        }
    }

    set fingers [count $sizes pair fingers]
    if {$fingers < 1 || $fingers > 4} {
        error "pair fingers $fingers outside 1 to 4"
    }

    set width [micron $sizes pair finger_width 100]
    if {$width < 1.0 || $width > 4.0} {
        error "pair finger_width $width um outside 1 to 4 um"
    }

    set length [micron $sizes pair length 100]
    if {[lsearch -exact -real $lengths $length] < 0} {
        error "pair length $length um is none of $lengths um"
    }
    set growth [pair_growth $fingers $length]
    if {$growth > $reach + 1e-9} {
        error "pair fingers $fingers of $length um push the switch columns out by\
            [nm $growth] um, more than $reach um"
    }

    set side [micron $sizes capacitor side 2]
    if {$side < 4.0 || $side > 8.0} {
        error "capacitor side $side um outside 4 to 8 um"
    }

    return [dict create fingers $fingers width $width length $length side $side]
}

# PLAN
# The cell grows only where the pair's row or the capacitor array no longer fits: the parts beside
# the pair move out by grow_x on each side, and the parts above and below the array by grow_y.
# The plan adds to the checked sizes, in um and rounded to 1 nm: the finger pitch, the half width
# of the row's diffusion, the x of the dummies and of their tap column, grow_x and grow_y, the x of
# the inner and outer capacitor columns, the y of the upper capacitor row, and the outline.

proc gelda::floorplan::nm {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# How far the outer edge of the dummies' tap column lies beyond where it was first drawn.
proc gelda::floorplan::pair_growth {fingers length} {
    variable drawn
    return [expr {2 * $fingers * ($length + 0.29) + $length + 1.76 - [dict get $drawn tap_edge]}]
}

proc gelda::floorplan::plan {sizes} {
    variable drawn
    set plan [check $sizes]
    foreach key {fingers width length side} {
        set $key [dict get $plan $key]
    }

    # pair row, its dummies and their tap column
    set pitch [expr {$length + 0.29}]
    set row [expr {2 * $fingers * $pitch + 0.145}]
    set dummy [expr {$row + 0.595 + $length / 2.0}]
    set tap [expr {$dummy + $length / 2.0 + 0.81}]
    set pair_grow [pair_growth $fingers $length]

    # capacitor array
    # The inner units abut at the centre, the outer ones keep their outer edge on the parts beside
    # the pair, 1.2 um or more from the inner ones. A smaller side keeps the array's outer edges.
    set plate [expr {$side + 1.86}]
    set cap_grow [expr {2 * ($side - [dict get $drawn side])}]
    set grow_x [expr {max(0.0, $pair_grow, $cap_grow)}]
    set grow_y [expr {max(0.0, $side - [dict get $drawn side])}]
    set inner [expr {$plate / 2.0 - 0.02}]
    set outer [expr {16.9 + $grow_x - $plate / 2.0}]
    set level [expr {7.2 - $side / 2.0 + $grow_y}]

    foreach key {pitch row dummy tap grow_x grow_y inner outer level} {
        dict set plan $key [nm [set $key]]
    }
    dict set plan outline [list [nm [expr {[dict get $drawn width] + 2 * $grow_x}]] \
        [nm [expr {[dict get $drawn height] + 2 * $grow_y}]]]
    return $plan
}

# Width and height in um of the guard ring's outer edge.
proc gelda::floorplan::outline {sizes} {
    return [dict get [plan $sizes] outline]
}

# LADDER
# One row of strips in a closed tap ring, in um. Magic draws each body 0.08 um short at both
# ends, and the contact head reaches 2.16 um beyond each end of the drawn body.
namespace eval gelda::floorplan {
    variable ladder {spacing 0.48 trim 0.08 head 2.16 clearance 0.5 ring 0.5}
}

# Width and height of the ladder cell in um for strips of width and the longest length in um.
proc gelda::floorplan::ladder_outline {width length strips} {
    variable ladder
    dict with ladder {
        set outer [expr {2 * ($clearance + $ring)}]
        return [list [expr {$outer + $strips * $width + ($strips - 1) * $spacing}] \
            [expr {$length - 2 * $trim + 2 * $head + $outer}]]
    }
}

# GENERATOR FILES
# The sizes to draw and the GDS to write, from GELDA_SIZES and GELDA_GDS where they are set. The
# old GDS goes first, so that refused sizes never leave a cell of other sizes behind for the
# checks that follow.
proc gelda::floorplan::paths {cell} {
    set sizes design/sky130/sizes.json
    if {[info exists ::env(GELDA_SIZES)] && $::env(GELDA_SIZES) ne ""} {
        set sizes $::env(GELDA_SIZES)
    }
    set gds build/sky130/gds/$cell.gds
    if {[info exists ::env(GELDA_GDS)] && $::env(GELDA_GDS) ne ""} {
        set gds $::env(GELDA_GDS)
    }
    file delete -force $gds
    return [list $sizes $gds]
}
