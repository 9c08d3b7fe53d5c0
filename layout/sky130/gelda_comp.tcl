package require json
source [file join [file dirname [info script]] floorplan.tcl]

namespace eval gelda {
    variable top gelda_comp
    variable turn 1
    variable plan {}
    variable axes {x y}
    variable grow {0.0 0.0}
}

# DRAWING HELPERS
# Coordinates are in um about the centre of the capacitor array, as the cell
# was first drawn for 2 fingers of 4 um by 1 um and a 6 um capacitor side.
# With turn at -1 every shape is taken half a turn about that centre, so each
# B-side item is drawn from the numbers of its A-side image.
# Larger sizes stretch the cell along two pairs of cut lines: everything
# beyond |x| = 7.95 moves out by grow_x, everything beyond |y| = 6.7 by
# grow_y, and a wire across a cut is lengthened. No via or device lies on a
# cut. The pair and the capacitor array are drawn from the plan; axes names
# the directions in which the cut lines still apply to them.

proc gelda::point {x y} {
    variable turn
    variable axes
    variable grow
    lassign $grow dx dy
    set x [expr {$turn * $x}]
    set y [expr {$turn * $y}]
    if {"x" in $axes && abs($x) > 7.95} {
        set x [expr {$x > 0 ? $x + $dx : $x - $dx}]
    }
    if {"y" in $axes && abs($y) > 6.7} {
        set y [expr {$y > 0 ? $y + $dy : $y - $dy}]
    }
    return [list $x $y]
}

proc gelda::fill {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc gelda::rect {layer x1 y1 x2 y2} {
    lassign [point $x1 $y1] x1 y1
    lassign [point $x2 $y2] x2 y2
    fill $layer $x1 $y1 $x2 $y2
}

proc gelda::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc gelda::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc gelda::pad {layer x y width} {
    lassign [point $x $y] x y
    set half [expr {$width / 2.0}]
    fill $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc gelda::frame {layers x1 y1 x2 y2 width} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
}

proc gelda::mcon {x y {landing 1}} {
    if {$landing} {pad li $x $y 0.25}
    pad m1 $x $y 0.29
    pad mcon $x $y 0.17
}

proc gelda::via1 {x y} {
    pad m1 $x $y 0.32
    pad m2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc gelda::via1_column {x y1 y2} {
    rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc gelda::via2 {x y} {
    pad m2 $x $y 0.38
    pad m3 $x $y 0.34
    pad via2 $x $y 0.28
}

proc gelda::via3 {x y} {
    pad m3 $x $y 0.38
    pad m4 $x $y 0.34
    pad via3 $x $y 0.32
}

proc gelda::each_side {body} {
    variable turn
    foreach turn {1 -1} {
        uplevel 1 $body
    }
    set turn 1
}

# An x of the first drawing beyond the cut, where it now lies.
proc gelda::out {x} {
    variable grow
    set dx [lindex $grow 0]
    return [expr {$x > 0 ? $x + $dx : $x - $dx}]
}

# Magic looks for a cell on its library path before it makes a new one, and
# the kit holds cells with plain names such as pinv, so every cell drawn here
# carries the top cell's name as a prefix.
proc gelda::device {name generator params} {
    variable top
    load ${top}_$name -silent
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults {guard 0} $params]
}

proc gelda::place {name x y {orient 0}} {
    variable top
    variable turn
    lassign [point $x $y] x y
    if {$turn < 0} {
        set orient [dict get {0 180 180 0 h v v h} $orient]
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell ${top}_$name $orient child 0 0
}

# A point label that names an internal net, with no paint of its own.
proc gelda::tag {name layer x y} {
    lassign [point $x $y] x y
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc gelda::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# DEVICE CELLS
# The wide switch nfet overrides min_allc so that every gate contact lands
# below its finger; the pads then sit closer than poly and li spacing, and
# are merged where the cell is placed.

proc gelda::devices {} {
    variable plan
    dict with plan {}
    set fingers_row [expr {4 * $fingers}]
    device capacitor sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
    device input_row sky130_fd_pr__nfet_01v8 \
        [list w $width l $length nf $fingers_row topc 0 botc 1]
    device dummy sky130_fd_pr__nfet_01v8 \
        [list w $width l $length nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    device tail sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 topc 0 botc 1 viagate 0}
    device latch_nmos sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 1 topc 0 botc 1 viagate 0}
    device latch_pmos sky130_fd_pr__pfet_01v8 {w 3 l 0.35 nf 1 topc 0 botc 1 viagate 0}
    device reset_pmos sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1 viagate 0}
    device source_pmos sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 0 viagate 0}
    device switch_nmos sky130_fd_pr__nfet_01v8_lvt \
        {w 4 l 0.15 nf 1 topc 0 botc 1 viagate 0}
    device switch_pmos sky130_fd_pr__pfet_01v8_lvt \
        {w 4 l 0.35 nf 1 topc 0 botc 1 viagate 0}
    device switch_nmos_wide sky130_fd_pr__nfet_01v8_lvt \
        {w 4 l 0.15 nf 3 topc 0 botc 1 viagate 0 min_allc 0}
    device switch_pmos_wide sky130_fd_pr__pfet_01v8_lvt \
        {w 4 l 0.35 nf 3 topc 0 botc 1 viagate 0}
    device logic_nmos sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0 viagate 0}
    device logic_pmos sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1 viagate 0}
    device nor_pmos sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 topc 0 botc 1 viagate 0}
}

# GATES
# The nfet diffusion starts at bottom and the pfet's 1.6 um higher. An input
# lands on met1 0.7 um left of its column, the output is the drain 0.22 um
# right of it.

proc gelda::inverter {x bottom} {
    set top [expr {$bottom + 1.6}]
    place logic_nmos $x [expr {$bottom + 0.405}]
    place logic_pmos $x [expr {$top + 0.32}]
    rect li [expr {$x - 0.165}] [expr {$bottom + 0.69}] [expr {$x + 0.165}] [expr {$top - 0.235}]
    rect poly [expr {$x - 0.165}] [expr {$bottom + 0.9}] [expr {$x + 0.165}] [expr {$top - 0.45}]
    rect li [expr {$x - 0.825}] [expr {$bottom + 0.69}] $x [expr {$bottom + 0.86}]
    mcon [expr {$x - 0.7}] [expr {$bottom + 0.775}]
    rect m1 [expr {$x + 0.105}] [expr {$bottom + 0.5}] [expr {$x + 0.335}] $top
}

# Input A, 0.75 um left of x, drives the pfet next to the output; input B,
# 1.75 um right of x, the pfet on VDD. The output is the drain column 0.22 um
# left of x.
proc gelda::nor2 {x bottom} {
    set top [expr {$bottom + 1.6}]
    foreach column {0 1.0} input {-0.75 1.75} {
        set middle [expr {$x + $column}]
        place logic_nmos $middle [expr {$bottom + 0.405}]
        place nor_pmos $middle [expr {$top + 0.82}]
        rect li [expr {$middle - 0.165}] [expr {$bottom + 0.69}] \
            [expr {$middle + 0.165}] [expr {$top - 0.235}]
        rect poly [expr {$middle - 0.165}] [expr {$bottom + 0.9}] \
            [expr {$middle + 0.165}] [expr {$top - 0.45}]
        set jog [expr {$x + $input}]
        rect li [expr {min($middle, $jog) - 0.125}] [expr {$bottom + 0.69}] \
            [expr {max($middle, $jog) + 0.125}] [expr {$bottom + 0.86}]
        mcon $jog [expr {$bottom + 0.775}]
    }
    rect m1 [expr {$x - 0.335}] [expr {$bottom + 0.5}] [expr {$x - 0.105}] $top
    rect m1 [expr {$x + 0.105}] [expr {$bottom + 0.2}] [expr {$x + 0.895}] [expr {$bottom + 0.4}]
    rect m1 [expr {$x + 0.105}] [expr {$top + 0.8}] [expr {$x + 0.895}] [expr {$top + 1.1}]
    via1 [expr {$x - 0.22}] [expr {$bottom + 0.25}]
    via1 [expr {$x + 1.22}] [expr {$bottom + 0.25}]
    horizontal m2 [expr {$bottom + 0.25}] [expr {$x - 0.38}] [expr {$x + 1.38}] 0.32
}

# CAPACITOR ARRAY
# Rows ABBA over BAAB, the lower row a half turn of the upper one, so the ga
# and gb nets, and pa and pb, are point images of each other. The inner units
# abut at the centre and share their plates there; the outer ones keep their
# outer edge where the switch columns expect their plate contacts.

proc gelda::capacitors {} {
    variable plan
    variable axes
    dict with plan {}

    set axes {}
    foreach {x orient} [list [expr {-$outer}] h [expr {-$inner}] 0 $inner h $outer 0] {
        each_side { place capacitor $x $level $orient }
    }

    set axes {x y}
    set left [expr {15.9 + $grow_x - $side}]
    set right [expr {14.6 + $grow_x}]
    set reach [expr {$side + 1.0}]
    set low [expr {-1.5 - max(0.0, 6.0 - $side)}]
    each_side {
        # top plates
        horizontal m4 8.0 -15.0 18.8 0.6
        rect m4 17.2 -0.76 18.8 8.3
        set axes y
        rect m4 [expr {-$right}] 6.9 [expr {-$left}] 7.7
        rect m4 $left 6.9 $right 7.7
        horizontal m4 -0.48 [expr {-$side - 1.4}] [out 18.8] 0.56
        rect m4 [expr {-$reach}] $low -2.3 -0.76
        rect m4 2.3 $low $reach -0.76
        set axes {x y}

        # top plates down to met2
        rect m3 18.2 -0.05 18.8 0.55
        via2 18.5 0.25
        via3 18.5 0.25

        # bottom plates
        foreach x {-15.9 15.9 -1.0} { via2 $x 7.0 }
        horizontal m2 7.75 -16.1 16.1 0.4
        vertical m2 -15.9 6.8 7.95 0.4
        vertical m2 15.9 6.8 7.95 0.4
        horizontal m2 -7.0 -14.65 12.0 0.4
    }
}

# INPUT PAIR
# Each row holds four units of the pair, ABBA, with a dummy at each end. The
# diffusion columns alternate source and drain so that every unit boundary
# falls on a source, or on a drain that two B units share when the fingers
# per unit are odd. A drains go up to p on the upper plate, B drains to q on
# the lower one.

proc gelda::pair {} {
    variable plan
    variable axes
    variable turn
    dict with plan {}

    set row_level [expr {0.92 + $width / 2.0}]
    set top [expr {$width + 1.0}]
    set reach [expr {$length / 2.0 - 0.02}]
    set contact [expr {$length / 2.0 + 0.145}]
    set fingers_row [expr {4 * $fingers}]
    set unit_a [expr {1.5 * $fingers * $pitch}]

    # fingers and columns
    set gates {}
    foreach {first last} [list 0 [expr {$fingers - 1}] $fingers [expr {3 * $fingers - 1}] \
        [expr {3 * $fingers}] [expr {$fingers_row - 1}]] {
        lappend gates [expr {($first + 0.5 - 2 * $fingers) * $pitch - $reach}] \
            [expr {($last + 0.5 - 2 * $fingers) * $pitch + $reach}]
    }
    set drains_a {}
    set drains_b {}
    set sources {}
    for {set column 0} {$column <= $fingers_row} {incr column} {
        set x [floorplan::nm [expr {($column - 2 * $fingers) * $pitch}]]
        set unit [expr {min($column / $fingers, 3)}]
        if {($column + $fingers) % 2 == 0} {
            lappend sources $x
        } elseif {$unit == 0 || $unit == 3} {
            lappend drains_a $x
        } else {
            lappend drains_b $x
        }
    }

    # drain plates
    # Two columns of vias share each drain, q below p. A narrow finger gets
    # single vias and a smaller gap, down to the m2 spacing between plates.
    set via [expr {max(0.26, min(0.9, ($width - 2.2) / 2.0))}]
    set gap [expr {min(0.75, $width - 0.12 - 2 * $via)}]
    set margin [expr {min(0.15, ($gap - 0.14) / 2.0)}]
    set q_low [floorplan::nm [expr {1.075 + $width / 2.0 - $via - $gap / 2.0}]]
    set q_high [floorplan::nm [expr {$q_low + $via}]]
    set p_low [floorplan::nm [expr {$q_high + $gap}]]
    set p_high [floorplan::nm [expr {$p_low + $via}]]
    set q_bottom [expr {$q_low - $margin}]
    set q_top [expr {$q_high + $margin}]
    set p_bottom [expr {$p_low - $margin}]
    set p_top [expr {$p_high + $margin}]

    set axes y
    each_side {
        # rows ABBA over BAAB
        place input_row 0 $row_level
        place dummy [expr {-$dummy}] $row_level
        place dummy $dummy $row_level

        # gates
        foreach {x1 x2} $gates {
            rect m1 $x1 0.685 $x2 0.915
        }
        foreach x [list [expr {-$unit_a}] $unit_a] {
            vertical m1 $x 0.09 0.915 0.32
            via1 $x 0.25
        }
        vertical m1 0.4 -0.41 0.915 0.32
        via1 0.4 -0.25
        horizontal m2 0.25 [expr {-$unit_a - 0.33}] [out 18.8] 0.32
        tag [expr {$turn > 0 ? "ga" : "gb"}] m2 0 0.25

        # drains
        rect m2 [out -8.6] $p_bottom [expr {[lindex $drains_a end] + 0.33}] $p_top
        rect m2 [expr {[lindex $drains_b 0] - 0.31}] $q_bottom [out 8.6] $q_top
        foreach x [concat $drains_a [out -8.4]] { via1_column $x $p_low $p_high }
        foreach x [concat $drains_b [out 8.4]] { via1_column $x $q_low $q_high }
        vertical m1 [out -8.4] [expr {-$q_top}] $p_top 0.4
    }

    # sources
    horizontal m1 5.6 [out -9.2] [out 9.2] 0.4
    horizontal m1 -5.6 [out -9.2] [out 9.2] 0.4
    foreach x $sources {
        vertical m1 $x $top 5.5 0.23
        vertical m1 $x -5.5 [expr {-$top}] 0.23
    }
    vertical m1 [out -9.0] -5.8 5.8 0.4
    vertical m1 [out 9.0] -5.8 5.8 0.4

    # dummies
    foreach s {1 -1} {
        rect psd [expr {$s * ($tap - 0.21)}] -5.0 [expr {$s * ($tap + 0.21)}] 5.0
        rect li [expr {$s * ($tap - 0.125)}] -5.0 [expr {$s * ($tap + 0.125)}] 5.0
        rect psc [expr {$s * ($tap - 0.085)}] -4.8 [expr {$s * ($tap + 0.085)}] 4.8
        foreach y {0.8 -0.8} {
            horizontal li $y [expr {$s * ($dummy - $contact - 0.085)}] \
                [expr {$s * ($tap + 0.125)}] 0.17
            foreach x [list [expr {$dummy - $contact}] [expr {$dummy + $contact}]] {
                set low [expr {$y > 0 ? 0.715 : -1.055}]
                vertical li [expr {$s * $x}] $low [expr {$low + 0.34}] 0.17
            }
        }
        mcon [expr {$s * $tap}] 4.85
        via1 [expr {$s * $tap}] 4.85
        vertical m2 [expr {$s * $tap}] 4.85 6.3 0.32
        via1 [expr {$s * $tap}] 6.3
        vertical m1 [expr {$s * $tap}] 6.3 8.4 0.3
    }

    # substrate taps
    # The strip between the rows and the columns beside the switch nfets join
    # the dummies' taps, whose contacts at the top carry them to VSS.
    rect psc [expr {0.41 - $tap}] -0.085 [expr {$tap - 0.41}] 0.085
    set axes {x y}
    rect psd -9.72 -0.21 9.72 0.21
    rect li -9.635 -0.125 9.635 0.125
    foreach s {1 -1} {
        rect psd [expr {$s * 9.3}] -5.6 [expr {$s * 9.72}] 5.6
        rect li [expr {$s * 9.385}] -5.6 [expr {$s * 9.635}] 5.6
        rect psc [expr {$s * 9.425}] -5.4 [expr {$s * 9.595}] 5.4
    }

    # p and q to the latch
    foreach s {1 -1} {
        set axes y
        vertical m2 [out [expr {$s * -8.4}]] -6.46 [expr {$s > 0 ? -$q_bottom : -$p_bottom}] 0.4
        set axes {x y}
        via1 [expr {$s * -8.4}] -6.3
        vertical m1 [expr {$s * -8.4}] -10.96 -6.3 0.4
    }
}

# LATCH

proc gelda::latch {} {
    variable grow

    # oa left, ob right
    place tail 0 -11.655
    foreach s {1 -1} {
        place reset_pmos [expr {$s * 1.45}] -11.68
        place reset_pmos [expr {$s * 2.45}] -11.68
        place latch_pmos [expr {$s * 3.575}] -10.68
        place latch_nmos [expr {$s * 6.05}] -10.155
        rect nwell [expr {$s * 4.87}] -12.5 [expr {$s * 0.905}] -8.2

        # well tap
        rect nsd [expr {$s * 4.5}] -8.7 [expr {$s * 1.3}] -8.4
        rect li [expr {$s * 4.5}] -8.7 [expr {$s * 1.3}] -8.4
        rect nsc [expr {$s * 4.35}] -8.635 [expr {$s * 1.45}] -8.465
        rect mcon [expr {$s * 4.35}] -8.635 [expr {$s * 1.45}] -8.465
        rect m1 [expr {$s * 4.66}] -8.73 [expr {$s * 1.2}] -8.37
        vertical m1 [expr {$s * 3.895}] -9.0 -8.37 0.23
        vertical m1 [expr {$s * 2.23}] -11.0 -8.37 0.23
        vertical m1 [expr {$s * 1.23}] -11.0 -8.37 0.23
        via1 [expr {$s * 3.0}] -8.55

        # outputs
        rect m2 [expr {$s * 5.815}] -10.25 [expr {$s * 2.51}] -9.75
        vertical m1 [expr {$s * 2.67}] -11.0 -9.84 0.23
        foreach x {5.655 3.255 2.67} { via1 [expr {$s * $x}] -10.0 }

        # p and q
        rect m2 [expr {$s * 8.6}] -11.05 [expr {$s * 1.51}] -10.55
        vertical m1 [expr {$s * 1.67}] -11.0 -10.64 0.23
        foreach x {8.4 6.445 1.67} { via1 [expr {$s * $x}] -10.8 }

        # cross coupling
        set gate [expr {$s > 0 ? -13.0 : -13.6}]
        set drain [expr {$s > 0 ? -13.6 : -13.0}]
        rect li [expr {$s * 6.3}] -12.405 [expr {$s * 3.4}] -12.19
        mcon [expr {$s * 4.65}] -12.3 0
        vertical m1 [expr {$s * 4.65}] $gate -12.3 0.29
        via1 [expr {$s * 4.65}] $gate
        vertical m1 [expr {$s * 5.655}] $drain -12.0 0.23
        via1 [expr {$s * 5.655}] $drain

        # substrate tap
        # Drawn once the pair's tap columns have moved out; until then they
        # are within reach of the latch nfets.
        if {[lindex $grow 0] > 0} {
            rect psd [expr {$s * 7.0}] -12.0 [expr {$s * 7.42}] -8.0
            rect li [expr {$s * 7.085}] -11.9 [expr {$s * 7.335}] -8.1
            rect psc [expr {$s * 7.125}] -11.7 [expr {$s * 7.295}] -8.3
        }
    }
    horizontal m2 -13.0 -5.815 4.81 0.32
    horizontal m2 -13.6 -4.81 5.815 0.32

    # tail and reset clock
    rect li -2.615 -12.405 2.615 -12.19
    mcon -0.81 -12.3 0
    vertical m1 -0.81 -14.1 -12.3 0.29
    via1 -0.81 -14.1
    vertical m2 -0.81 -15.0 -14.1 0.32
    vertical m1 -0.395 -11.0 -5.6 0.4
    vertical m1 0.395 -14.6 -12.0 0.23

    # source precharge
    # Its gate is the tail's poly drawn on upwards, and its drain lands on the
    # s line, so the device stays on the axis between the two latch halves.
    place source_pmos 0 -7.4
    rect poly -0.075 -10.9 0.075 -8.0
    rect nwell -2.5 -8.5 2.5 -6.4
    vertical m1 0.3 -8.55 -7.4 0.23
    via1 0.3 -8.55
}

# SWITCHES AND PHASE DRIVERS
# Drawn for the A side at the right, then turned for the B side, where reft
# takes the place of trk and xferb arrives from the A side's inverter.
# The XFER gates have three fingers with the diffusions pb, pa, vref and pa,
# so the first finger of each side is one half of the plate switch. Its pb
# diffusion is tapped above the column onto the line at y = 7.0 that comes
# from the other side, and the B side draws the same for pa.

proc gelda::switches {} {
    variable turn

    each_side {
        # switch column
        place switch_nmos 10.4 3.445
        place switch_nmos 11.4 3.445
        place switch_nmos_wide 12.94 3.445
        place switch_pmos_wide 15.45 3.42
        place switch_pmos 17.32 3.42
        place switch_pmos 18.72 3.42
        rect poly 12.295 1.16 13.585 1.49
        rect li 12.295 1.24 13.585 1.41
        rect li 14.635 1.195 16.265 1.365
        rect nwell 14.165 1.1 19.365 6.45
        foreach x {10.4 11.4 12.7 14.65 17.32 18.72} {
            rect li [expr {$x - 0.165}] 0.8 [expr {$x + 0.165}] 1.4
            mcon $x 0.95
        }

        # switch tracks
        horizontal m2 2.0 10.46 18.56 0.4
        vertical m2 18.4 0.09 2.2 0.32
        foreach x {10.62 18.4} { via1 $x 2.0 }
        horizontal m2 2.8 10.02 19.88 0.4
        foreach x {10.18 19.04 19.72} { via1 $x 2.8 }
        horizontal m2 3.6 11.02 [expr {$turn > 0 ? 22.52 : 20.33}] 0.4
        foreach x {11.18 17.64} { via1 $x 3.6 }
        horizontal m2 4.4 13.02 20.33 0.4
        foreach x {13.18 15.77 20.17} { via1 $x 4.4 }
        horizontal m2 5.2 9.45 17.16 0.4
        foreach x {9.6 11.62 12.7 13.66 15.13 16.41 17.0} { via1 $x 5.2 }
        vertical m2 15.9 5.0 6.8 0.4
        vertical m1 9.6 -7.0 5.2 0.3
        via1 9.6 -7.0
        if {$turn < 0} {
            via1 20.17 3.6
            horizontal m2 2.8 19.72 22.52 0.4
            horizontal m2 4.4 20.17 22.52 0.4
        }

        # plate switch
        foreach x {12.22 14.49} {
            vertical m1 $x 5.5 7.0 0.23
            via1 $x 7.0
        }

        # switch well tap
        rect nsd 14.75 5.95 19.1 6.25
        rect li 14.75 5.95 19.1 6.25
        rect nsc 14.9 6.015 18.95 6.185
        rect mcon 14.9 6.015 18.95 6.185
        rect m1 14.8 5.92 19.2 6.28
        via1 19.02 6.1
        horizontal m2 6.1 19.02 21.52 0.32
        via1 21.52 6.1

        # phase inverters
        set inverters [expr {$turn > 0 ? {11.18 14.43 17.1 18.5} : {11.18 17.1 18.5}}]
        foreach x $inverters {
            inverter $x -5.6
            vertical m1 [expr {$x - 0.22}] -6.41 -5.6 0.23
            mcon [expr {$x - 0.22}] -6.41 0
            via1 [expr {$x - 0.22}] -5.95
            vertical m1 [expr {$x - 0.22}] -3.0 -2.4 0.23
            mcon [expr {$x - 0.22}] -2.55 0
            via1 [expr {$x - 0.22}] -2.65
        }
        rect psd 10.3 -6.62 19.0 -6.2
        rect li 10.3 -6.535 19.0 -6.285
        rect psc 10.45 -6.495 18.85 -6.325
        rect nwell 9.9 -4.5 19.22 -2.2
        rect nsd 10.1 -2.7 19.02 -2.4
        rect li 10.1 -2.7 19.02 -2.4
        rect nsc 10.25 -2.635 18.87 -2.465
        horizontal m2 -5.95 10.0 22.27 0.4
        via1 22.27 -5.95
        horizontal m2 -2.65 10.0 21.52 0.4
        via1 21.52 -2.65

        # gate drive lines
        foreach x {11.4 17.32 18.72} { vertical m1 $x -3.0 0.95 0.23 }
        if {$turn > 0} {
            vertical m1 14.65 -3.0 0.95 0.23
        } else {
            vertical m1 14.65 -2.0 0.95 0.3
        }
        vertical m1 10.4 -3.4 0.95 0.3
        vertical m1 12.7 -4.0 0.95 0.3

        # chain and port lines
        horizontal m2 -5.2 10.32 18.88 0.32
        via1 18.72 -5.2
        vertical m1 10.48 -5.36 -4.68 0.29
        via1 10.48 -5.2
        horizontal m2 -4.6 11.24 16.56 0.32
        via1 11.4 -4.6
        vertical m1 16.4 -4.97 -4.44 0.29
        via1 16.4 -4.6
        # On the B side xfer runs on to the ring, so that reft has the same
        # neighbour as trk has on the A side.
        horizontal m2 -4.0 12.54 [expr {$turn > 0 ? 22.52 : 22.0}] 0.32
        foreach x {12.7 20.62} { via1 $x -4.0 }
        if {$turn > 0} {
            vertical m1 13.73 -4.97 -3.84 0.29
            via1 13.73 -4.0
        }
        horizontal m2 -3.4 10.24 22.52 0.32
        via1 10.4 -3.4
        vertical m1 17.8 -4.97 -3.24 0.29
        via1 17.8 -3.4
        horizontal m2 -2.0 14.49 21.23 0.32
        foreach x {14.65 21.07} { via1 $x -2.0 }

        # The trk lines also run under the other side's plate, which its switch
        # holds only weakly at ss_cold until reft falls. trkdb runs on open-ended
        # under that plate so that its rise offsets the fall of trkd there.
        horizontal m2 -1.4 11.5 17.48 0.32
        via1 17.32 -1.4
    }
}

# SUPPLY AND CROSSING LINES
# Met3 is kept under the array's lower edge, at least 1.2 um from the bottom
# plates, where it carries vcm, vref, xfer and xferb across to the B side.

proc gelda::crossings {} {
    horizontal m2 -8.55 -21.52 21.52 0.32
    vertical m1 21.52 -8.55 6.1 0.3
    vertical m1 -21.52 -8.55 2.65 0.3
    foreach s {1 -1} { via1 [expr {$s * 21.52}] -8.55 }
    foreach {x right left y} {
        19.72  2.8 -2.8 -9.1
        20.17  4.4 -3.6 -9.75
        20.62 -4.0  4.0 -10.4
        21.07 -2.0  2.0 -11.05
    } {
        vertical m1 $x $y $right 0.3
        vertical m1 -$x $y $left 0.3
        foreach s {1 -1} {
            via1 [expr {$s * $x}] $y
            via2 [expr {$s * $x}] $y
        }
        horizontal m3 $y [expr {-$x - 0.2}] [expr {$x + 0.2}] 0.3
    }
}

# OUTPUT LOGIC

proc gelda::logic {} {
    variable axes
    variable grow
    # gates and supplies
    foreach {x kind} {
        10.0 inverter  11.5 nor2  14.6 inverter
        -16.2 nor2  -13.2 nor2  -10.2 inverter
    } {
        $kind $x -12.6
        if {$kind eq "inverter"} {
            set vdd [expr {$x - 0.22}]
            set vss [expr {$x - 0.22}]
            vertical m1 $vdd -10.0 -8.4 0.23
        } else {
            set vdd [expr {$x + 1.22}]
            set vss [expr {$x + 0.22}]
            vertical m1 $vdd -9.0 -8.4 0.23
        }
        mcon $vdd -8.55 0
        via1 $vdd -8.55
        vertical m1 $vss -12.95 -12.6 0.23
    }
    foreach s {1 -1} {
        rect m1 [expr {$s * 9.0}] -13.15 [expr {$s * 22.27}] -12.75
    }
    rect nwell 9.4 -11.5 15.5 -8.2
    rect nwell -17.0 -11.5 -9.4 -8.2
    foreach {x1 x2} {9.6 15.3 -16.8 -9.6} {
        rect nsd $x1 -8.7 $x2 -8.4
        rect li $x1 -8.7 $x2 -8.4
        rect nsc [expr {$x1 + 0.15}] -8.635 [expr {$x2 - 0.15}] -8.465
    }

    # ob to xb, db and done
    horizontal m2 -13.6 5.4 9.46 0.32
    vertical m2 9.3 -13.6 -11.825 0.32
    via1 9.3 -11.825
    foreach x {10.22 10.75} { via1 $x -11.825 }
    horizontal m2 -11.825 10.06 10.91 0.32
    vertical m2 10.5 -13.65 -11.825 0.38
    via2 10.5 -13.65
    via1 13.25 -11.825
    vertical m2 13.25 -12.35 -11.825 0.38
    via2 13.25 -12.35
    via2 12.5 -13.0
    via1 13.9 -11.825
    vertical m2 13.9 -11.825 -11.7 0.32
    via2 13.9 -11.7
    via1 14.82 -12.35
    vertical m2 14.82 -15.0 -12.35 0.32
    vertical m2 12.5 -15.0 -12.35 0.32

    # oa to xa, d and doneb
    horizontal m2 -13.0 -11.06 -5.4 0.32
    vertical m2 -10.9 -13.0 -11.825 0.32
    via1 -10.9 -11.825
    horizontal m2 -10.6 -17.11 -9.82 0.32
    foreach x {-9.98 -13.95 -16.95} { via1 $x -10.6 }
    foreach x {-13.95 -16.95} { vertical m1 $x -11.825 -10.6 0.29 }
    via1 -11.45 -11.825
    vertical m2 -11.45 -13.0 -11.825 0.38
    via2 -11.45 -13.0
    via2 -12.7 -12.35
    vertical m2 -13.0 -15.0 -12.35 0.32
    via1 -14.45 -11.825
    vertical m2 -14.45 -13.65 -11.825 0.38
    via2 -14.45 -13.65
    vertical m2 -15.7 -12.35 -11.7 0.38
    via2 -15.7 -11.7
    vertical m2 -17.0 -14.3 -10.6 0.32
    via2 -17.0 -14.3

    # doneb, d, db, xb and xa across
    # xb has to cross to the completion gate, and xa runs open-ended below it
    # as far as needed to give the inverter outputs the same load. Among the
    # orders of the five lines, this one gives the shortest decision at ss_cold.
    # Where the cell grows, xb gains length between xa and the line above it,
    # while xa has the ring below, so the open end of xa moves out by twice grow_x.
    horizontal m3 -11.7 -15.9 14.1 0.3
    horizontal m3 -12.35 -12.9 13.45 0.3
    horizontal m3 -13.0 -12.9 13.45 0.3
    horizontal m3 -13.65 -14.65 10.7 0.3
    set axes y
    horizontal m3 -14.3 [out -17.2] [expr {7.5 + 2 * [lindex $grow 0]}] 0.3
    set axes {x y}
}

# GUARD RING
# The tap stops 0.125 um short of the metal's outer edge so that its implant
# stays inside the cell outline.

proc gelda::ring {} {
    frame {li m1} -22.52 -15.0 22.52 8.7 0.5
    frame psd -22.395 -14.875 22.395 8.575 0.375
    foreach {x1 y1 x2 y2} {
        -21.92 -14.775 21.92 -14.605
        -21.92 8.305 21.92 8.475
        -22.29 -14.4 -22.12 8.1
        22.12 -14.4 22.29 8.1
    } {
        rect psc $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }
}

# PORTS

proc gelda::ports {} {
    pin VDD 1 m2 19.6 -8.71 20.0 -8.39
    pin VSS 2 m1 -22.52 -15.0 -22.02 -14.5
    pin VIN 3 m2 22.02 3.4 22.52 3.8
    pin VREF 4 m2 -22.52 -4.6 -22.02 -4.2
    pin VCM 5 m2 -22.52 -3.0 -22.02 -2.6
    pin TRK 6 m2 22.02 -3.56 22.52 -3.24
    pin REFT 7 m2 -22.52 3.24 -22.02 3.56
    pin XFER 8 m2 22.02 -4.16 22.52 -3.84
    pin LAT 9 m2 -0.97 -15.0 -0.65 -14.6
    pin D 10 m2 -13.16 -15.0 -12.84 -14.6
    pin DB 11 m2 12.34 -15.0 12.66 -14.6
    pin DONE 12 m2 14.66 -15.0 14.98 -14.6
}

# CELL

proc gelda::sizes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} sizes] || [catch {dict size $sizes}]} {
        error "not a JSON object"
    }
    foreach {key value} {kit sky130 cell gelda_comp} {
        if {![dict exists $sizes $key] || [dict get $sizes $key] ne $value} {
            error "$key must be $value"
        }
    }
    return $sizes
}

proc gelda::main {} {
    variable top
    variable plan
    variable grow
    lassign [floorplan::paths gelda_comp] path gds

    if {[catch {floorplan::plan [sizes $path]} plan]} {
        error "$path: $plan"
    }
    set grow [list [dict get $plan grow_x] [dict get $plan grow_y]]

    devices
    load $top -silent
    capacitors
    pair
    latch
    switches
    crossings
    logic
    ring
    ports

    # outline against the area model
    select top cell
    units microns
    lassign [box values] x1 y1 x2 y2
    lassign [dict get $plan outline] width height
    if {abs($x2 - $x1 - $width) > 1e-6 || abs($y2 - $y1 - $height) > 1e-6} {
        error "drawn outline [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, floorplan $width x $height um"
    }

    file mkdir [file dirname $gds]
    gds write $gds
}

if {[catch {gelda::main} message]} {
    puts stderr "gelda_comp: $message"
    exit 1
}
quit -noprompt
