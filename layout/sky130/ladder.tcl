package require json
source [file join [file dirname [info script]] floorplan.tcl]

namespace eval gelda {
    variable top ladder
    variable nodes {VREFN V1 V2 V3 V4 V5 V6 V7 VREFP}
    variable ports {VREFP VREFN V1 V2 V3 V4 V5 V6 V7 VSS}
    variable widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} ;# fixed-width devices, um
    variable shortest 0.5 ;# least strip length of the generator, um
    # The generator centres the body on the cell origin, so a drawn body is an even number of
    # 5 nm grid steps. Lengths are rounded to 10 nm and every rounding is printed.
    variable grid 0.01

    # ARRAY GEOMETRY
    # Lengths in um. The floorplan rules that the sizing's area model shares are read below.
    variable bar 2.0 ;# met1 and met2 bars over the heads
    variable wire 0.32 ;# met3 tap wires
}
foreach {name value} $gelda::floorplan::ladder {
    set gelda::$name $value
}

# DRAWING HELPERS

proc gelda::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc gelda::pad {layer x y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc gelda::frame {layers x1 y1 x2 y2 width} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
}

proc gelda::via1 {x y} {
    pad m1 $x $y 0.32
    pad m2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc gelda::via2 {x y} {
    pad m2 $x $y 0.38
    pad m3 $x $y 0.34
    pad via2 $x $y 0.28
}

# Magic looks for a cell on its library path before it makes a new one, so every cell drawn
# here carries the top cell's name as a prefix.
proc gelda::device {name generator params} {
    variable top
    load ${top}_$name -silent
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults {guard 0} $params]
}

proc gelda::place {name x y} {
    variable top
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell ${top}_$name 0 child 0 0
}

proc gelda::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# SIZES
# Returns the ladder in um, with every length on the drawing grid, or fails on anything the
# generator cannot draw.

proc gelda::number {value name} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
        error "$name must be a positive number, got '$value'"
    }
    return $value
}

proc gelda::whole {value name least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$name must be a whole number of at least $least, got '$value'"
    }
    return $value
}

proc gelda::sizes {path} {
    variable widths
    variable shortest
    variable grid
    if {![file isfile $path]} {
        error "sizes file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} sizes] || [catch {dict size $sizes}]} {
        error "not a JSON object"
    }
    if {[dict exists $sizes kit] && [dict get $sizes kit] ne "sky130"} {
        error "kit must be sky130, got '[dict get $sizes kit]'"
    }
    if {![dict exists $sizes ladder]} {
        error "no ladder section"
    }
    set ladder [dict get $sizes ladder]
    if {[catch {dict size $ladder}]} {
        error "ladder section is not an object"
    }
    foreach key {model width segments dummies} {
        if {![dict exists $ladder $key]} {
            error "ladder has no $key"
        }
    }

    # fixed-width device
    set model [dict get $ladder model]
    if {![regexp {^sky130_fd_pr__res_xhigh_po_(\d+p\d+)$} $model -> code]
            || ![dict exists $widths $code]} {
        error "ladder model '$model' is not a fixed-width res_xhigh_po of the kit ([join [dict keys $widths] {, }])"
    }
    set width [expr {[number [dict get $ladder width] "ladder width"] * 1e6}]
    if {abs($width - [dict get $widths $code]) > 1e-6} {
        error "ladder width [dict get $ladder width] m does not match $model"
    }
    set width [dict get $widths $code]

    # segments
    set segments [dict get $ladder segments]
    if {[catch {llength $segments} count] || $count != 8} {
        error "ladder must have 8 segments, got '$segments'"
    }
    set index 0
    set drawn {}
    foreach segment $segments {
        incr index
        if {[catch {dict size $segment}] || ![dict exists $segment strips] || ![dict exists $segment length]} {
            error "ladder segment $index needs strips and length, got '$segment'"
        }
        set strips [whole [dict get $segment strips] "segment $index strips" 1]
        set length [expr {[number [dict get $segment length] "segment $index length"] * 1e6}]
        if {$length < $shortest - 1e-9} {
            error [format "segment %d length %.4g um is under the generator's %.2f um" $index $length $shortest]
        }
        set rounded [expr {$grid * round($length / $grid)}]
        if {abs($rounded - $length) > 5e-4} {
            puts [format "ladder: segment %d length %.3f um drawn as %.2f um" $index $length $rounded]
        }
        lappend drawn [dict create strips $strips length $rounded]
    }
    set dummies [whole [dict get $ladder dummies] "ladder dummies" 1]

    # Dummies take the median strip length of the array.
    set lengths {}
    foreach segment $drawn {
        lappend lengths {*}[lrepeat [dict get $segment strips] [dict get $segment length]]
    }
    set usual [lindex [lsort -real $lengths] [expr {[llength $lengths] / 2}]]
    return [dict create model $model code $code width $width segments $drawn \
        dummies $dummies usual $usual]
}

# ARRAY
# Segments alternate direction, so each junction of two segments lies at one end of the array.
# VREFN, V2, V4, V6 and VREFP join at the top and V1, V3, V5 and V7 at the bottom.

proc gelda::columns {ladder} {
    variable nodes
    set dummy [dict create length [dict get $ladder usual] top VSS bottom VSS segment 0]
    set columns [lrepeat [dict get $ladder dummies] $dummy]
    set index 0
    foreach segment [dict get $ladder segments] {
        set low [lindex $nodes $index]
        set high [lindex $nodes $index+1]
        incr index
        if {$index % 2} {
            set ends [list top $low bottom $high]
        } else {
            set ends [list top $high bottom $low]
        }
        for {set strip 0} {$strip < [dict get $segment strips]} {incr strip} {
            lappend columns [dict create length [dict get $segment length] segment $index {*}$ends]
        }
    }
    lappend columns {*}[lrepeat [dict get $ladder dummies] $dummy]
    return $columns
}

proc gelda::cell_name {length} {
    return strip_[expr {round($length * 1000)}]
}

proc gelda::main {} {
    variable top
    variable nodes
    variable ports
    variable spacing
    variable trim
    variable head
    variable clearance
    variable bar
    variable ring
    variable wire

    lassign [floorplan::paths ladder] path gds

    if {[catch {sizes $path} ladder]} {
        error "$path: $ladder"
    }
    set width [dict get $ladder width]
    set columns [columns $ladder]
    set pitch [expr {$width + $spacing}]

    # strip cells
    set generator [dict get $ladder model]
    foreach column $columns {
        set length [dict get $column length]
        set name [cell_name $length]
        if {![info exists drawn($name)]} {
            device $name $generator [list w $width l [format %.2f $length] nx 1 m 1]
            set drawn($name) 1
        }
    }

    # floorplan
    set reach 0.0
    foreach column $columns {
        set reach [expr {max($reach, ([dict get $column length] - 2 * $trim) / 2.0 + $head)}]
    }
    set inner [expr {$ring + $clearance}]
    set first [expr {$inner + $width / 2.0}]
    set last [expr {$first + ([llength $columns] - 1) * $pitch}]
    set right [expr {$last + $width / 2.0 + $inner}]
    set high [expr {$reach + $inner}]
    set level [expr {$reach - $bar / 2.0}] ;# bar centres at +level and -level

    load $top -silent

    # strips
    # Each head's met1 runs on to the bar at the strip's full width, which covers the
    # generator's own met1 whatever number of contacts fits the head.
    set index 0
    foreach column $columns {
        set x [expr {$first + $index * $pitch}]
        place [cell_name [dict get $column length]] $x 0
        set body [expr {([dict get $column length] - 2 * $trim) / 2.0}]
        foreach sign {1 -1} {
            rect m1 [expr {$x - $width / 2.0}] [expr {$sign * ($body + 1.0)}] \
                [expr {$x + $width / 2.0}] [expr {$sign * $level}]
        }
        incr index
    }

    # current bars
    # Each run of heads on one node is joined by a bar, so the ladder current never passes
    # through a tap wire. Met2 over a row of vias halves the resistance of each bar, which lies
    # in series with the segments on either side of its junction. The dummies' bars run on
    # into the ring.
    set bars {}
    foreach side {top bottom} sign {1 -1} {
        set start 0
        for {set index 1} {$index <= [llength $columns]} {incr index} {
            set node [dict get [lindex $columns $start] $side]
            if {$index < [llength $columns] && [dict get [lindex $columns $index] $side] eq $node} {
                continue
            }
            set x1 [expr {$first + $start * $pitch - $width / 2.0}]
            set x2 [expr {$first + ($index - 1) * $pitch + $width / 2.0}]
            if {$node eq "VSS"} {
                if {$start == 0} {
                    set x1 [expr {$ring / 2.0}]
                } else {
                    set x2 [expr {$right - $ring / 2.0}]
                }
            }
            set y [expr {$sign * $level}]
            if {$node ne "VSS"} {
                set centre [expr {$first + $start * $pitch}]
                set end [expr {$first + ($index - 1) * $pitch}]
                for {set x $centre} {$x <= $end + 1e-6} {set x [expr {$x + $pitch / 2.0}]} {
                    via1 $x $y
                }
                set x1 [expr {min($x1, $centre - 0.16)}]
                set x2 [expr {max($x2, $end + 0.16)}]
                rect m2 $x1 [expr {$y - $bar / 2.0}] $x2 [expr {$y + $bar / 2.0}]
                dict set bars $node [list $x1 $x2]
            }
            rect m1 $x1 [expr {$y - $bar / 2.0}] $x2 [expr {$y + $bar / 2.0}]
            set start $index
        }
    }

    # taps
    # Every tap rises on met3 from the junction of its two segments to the top edge, where
    # the mux will sit.
    set junctions {}
    for {set index 1} {$index < [llength $columns]} {incr index} {
        set before [lindex $columns $index-1]
        set after [lindex $columns $index]
        if {[dict get $before segment] > 0 && [dict get $after segment] > [dict get $before segment]} {
            set x [expr {$first + ($index - 0.5) * $pitch}]
            foreach side {top bottom} sign {1 -1} {
                if {[dict get $before $side] eq [dict get $after $side]} {
                    dict set junctions [dict get $before $side] [list $x [expr {$sign * $level}]]
                }
            }
        }
    }
    foreach node [lrange $nodes 1 end-1] {
        if {![dict exists $junctions $node]} {
            error "no junction for $node"
        }
        lassign [dict get $junctions $node] x y
        via2 $x $y
        rect m3 [expr {$x - $wire / 2.0}] $y [expr {$x + $wire / 2.0}] $high
    }

    # reference feeds
    # VREFN and VREFP carry the ladder current, so each rises from its bar at the bar's width.
    foreach node {VREFN VREFP} {
        lassign [dict get $bars $node] x1 x2
        rect m2 $x1 $level $x2 $high
    }

    # guard ring
    # The tap stops 0.125 um short of the metal's outer edge so that its implant stays inside
    # the cell outline.
    set low [expr {-$high}]
    frame {li m1} 0 $low $right $high $ring
    frame psd 0.125 [expr {$low + 0.125}] [expr {$right - 0.125}] [expr {$high - 0.125}] 0.375
    foreach {x1 y1 x2 y2} [list \
        0.6 [expr {$low + 0.225}] [expr {$right - 0.6}] [expr {$low + 0.395}] \
        0.6 [expr {$high - 0.395}] [expr {$right - 0.6}] [expr {$high - 0.225}] \
        0.23 [expr {$low + 0.6}] 0.4 [expr {$high - 0.6}] \
        [expr {$right - 0.4}] [expr {$low + 0.6}] [expr {$right - 0.23}] [expr {$high - 0.6}]] {
        rect psc $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }

    # ports
    set index 0
    foreach port $ports {
        incr index
        if {$port eq "VSS"} {
            pin VSS $index m1 0 [expr {$high - $ring}] $ring $high
        } elseif {$port in {VREFN VREFP}} {
            lassign [dict get $bars $port] x1 x2
            pin $port $index m2 $x1 [expr {$high - $ring}] $x2 $high
        } else {
            set x [lindex [dict get $junctions $port] 0]
            pin $port $index m3 [expr {$x - $wire / 2.0}] [expr {$high - $ring}] [expr {$x + $wire / 2.0}] $high
        }
    }

    # outline
    select top cell
    units microns
    lassign [box values] x1 y1 x2 y2
    puts [format "ladder: %d strips with %d dummies at each end, outline %.3f x %.3f um, %.1f um2" \
        [expr {[llength $columns] - 2 * [dict get $ladder dummies]}] [dict get $ladder dummies] \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

    file mkdir [file dirname $gds]
    gds write $gds
}

if {[catch {gelda::main} message]} {
    puts stderr "ladder: $message"
    exit 1
}
quit -noprompt
