package require json
source [file join [file dirname [info script]] floorplan.tcl]

namespace eval mux {
    variable top mux
    variable kinds {selector extender bound dummy}
    variable models {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    variable standard {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} ;# select drivers
    variable ports {
        VDD VSS VREFN VREFP V1 V2 V3 V4 V5 V6 V7 D11M S0 S1 S2 S3 VL VH
    }

    # drawable sizes in um
    variable limits {
        nlength {0.15 2} plength {0.35 2} width {0.42 40} fingers {1 12}
    }

    # floorplan in um
    variable tap_gap 0.35 ;# device diffusion to tap diffusion
    variable well_gap 0.6 ;# ndiff to pdiff inside a slice
    variable track_pitch 0.52
    variable gate_base 3.1 ;# row bottom to diffusion bottom
    variable row_gap 0.4 ;# top of one row's metal to the next row

    # Columns of the floorplan, left to right: tap columns and slices of one transmission gate
    # each. A slice np has its nfet on the left, pn on the right, so the nwell stripes hold the
    # pfets on either side of each n-tap column.
    variable columns {
        ptap {} slice np ntap {} slice pn ptap {} slice np ntap {} slice pn
        ptap {} slice np ntap {} slice pn ptap {}
    }

    variable devices {}
    variable slices {}
    variable segments {}
    variable trunks {}
    variable edge_pins {}
    variable taps {}
    variable row_top 0.0
}

# DRAWING HELPERS
# Coordinates are in um from the lower left corner of the cell, rounded to the 5 nm grid.

proc mux::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc mux::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [grid [expr {min($x1, $x2)}]]] \
        [format %.3fum [grid [expr {min($y1, $y2)}]]] \
        [format %.3fum [grid [expr {max($x1, $x2)}]]] \
        [format %.3fum [grid [expr {max($y1, $y2)}]]]
    paint $layer
}

proc mux::pad {layer x y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mux::via1 {x y} {
    pad m1 $x $y 0.32
    pad m2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc mux::via2 {x y} {
    pad m2 $x $y 0.38
    pad m3 $x $y 0.34
    pad via2 $x $y 0.28
}

proc mux::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# A tap strip of diffusion, contacts and metal along x or y, with contacts inset at its ends.
proc mux::tap {type x1 y1 x2 y2} {
    set contact [dict get {ptap psc ntap nsc} $type]
    set diffusion [dict get {ptap psd ntap nsd} $type]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.04}] [expr {$middle - 0.125}] [expr {$x2 - 0.04}] [expr {$middle + 0.125}]
        rect $contact [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
        rect mcon [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
        rect m1 [expr {$x1 + 0.06}] [expr {$middle - 0.145}] [expr {$x2 - 0.06}] [expr {$middle + 0.145}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$middle - 0.125}] [expr {$y1 + 0.04}] [expr {$middle + 0.125}] [expr {$y2 - 0.04}]
        rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]
        rect m1 [expr {$middle - 0.145}] [expr {$y1 + 0.06}] [expr {$middle + 0.145}] [expr {$y2 - 0.06}]
    }
}

# SIZES

proc mux::entry {node key} {
    set here $node
    foreach name [split $key .] {
        if {[catch {dict exists $here $name} found] || !$found} {
            error "no $key"
        }
        set here [dict get $here $name]
    }
    return $here
}

# A size in metres as um on the 5 nm grid, within the drawable range.
proc mux::micron {node key range} {
    set value [entry $node $key]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$key is not a number: '$value'"
    }
    set steps [expr {round($value * 2e8)}]
    if {abs($value * 2e8 - $steps) > 1e-3} {
        error "$key $value m is not a multiple of 5 nm"
    }
    set micron [expr {$steps / 200.0}]
    lassign $range least most
    if {$micron < $least || $micron > $most} {
        error "$key $micron um outside $least to $most um"
    }
    return $micron
}

proc mux::sizes {path} {
    variable kinds
    variable models
    variable limits
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} sizes] || [catch {dict size $sizes}]} {
        error "not a JSON object"
    }
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne "sky130"} {
        error "kit must be sky130"
    }
    set mux [entry $sizes mux]
    dict for {device model} $models {
        if {[entry $mux $device] ne $model} {
            error "mux $device must be $model"
        }
    }
    set result [dict create \
        nlength [micron $mux nlength [dict get $limits nlength]] \
        plength [micron $mux plength [dict get $limits plength]]]
    lassign [dict get $limits fingers] least most
    foreach kind $kinds {
        set fingers [entry $mux $kind.fingers]
        if {![string is integer -strict $fingers] || $fingers < $least || $fingers > $most} {
            error "$kind.fingers must be a whole number from $least to $most, got '$fingers'"
        }
        dict set result $kind [dict create fingers [expr {$fingers}] \
            nwidth [micron $mux $kind.nwidth [dict get $limits width]] \
            pwidth [micron $mux $kind.pwidth [dict get $limits width]]]
    }
    dict set result driver [dict create fingers 1 \
        nwidth [micron $mux driver.nwidth [dict get $limits width]] \
        pwidth [micron $mux driver.pwidth [dict get $limits width]]]
    return $result
}

# DEVICE CELLS
# Every device has its gate contacts below the fingers. Magic looks for a cell on its library
# path before it makes a new one, so each device cell carries the top cell's name as a prefix.
# The geometry is read back from the drawn cell, relative to its origin: the diffusion, the
# diffusion contacts and the poly contacts.

proc mux::bounds {layer} {
    select top cell
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc mux::device {name type width length fingers {models {}}} {
    variable top
    variable devices
    if {$models eq {}} {
        set models $mux::models
    }
    set model [dict get $models ${type}fet]
    load ${top}_$name -silent
    set params [dict merge [sky130::${model}_defaults] [list guard 0 w $width l $length \
        nf $fingers topc 0 botc 1 viagate 0 min_allc 0]]
    # The generator reads the box in internal units.
    units internal
    sky130::${model}_draw $params
    units microns
    set diffusion [bounds ${type}diff]
    set contacts [bounds ${type}dc]
    set poly [bounds pc]
    lassign $contacts x1 y1 x2 y2
    dict set devices $name [dict create type $type fingers $fingers diffusion $diffusion \
        contacts $contacts poly $poly pitch [expr {($x2 - $x1 - 0.17) / $fingers}] \
        first [expr {$x1 + 0.085}]]
}

proc mux::device_cells {sizes} {
    variable kinds
    variable standard
    foreach kind [concat $kinds driver] {
        set size [dict get $sizes $kind]
        set fingers [dict get $size fingers]
        device ${kind}_n n [dict get $size nwidth] [dict get $sizes nlength] $fingers
        device ${kind}_p p [dict get $size pwidth] [dict get $sizes plength] $fingers
    }

    # select drivers: inverters of two driver fingers, a cross-coupled pair of one, pass gates
    # of the least width
    variable limits
    set driver [dict get $sizes driver]
    set least [lindex [dict get $limits width] 0]
    foreach kind {select hold} fingers {2 1} {
        device ${kind}_n n [dict get $driver nwidth] [dict get $sizes nlength] $fingers $standard
        device ${kind}_p p [dict get $driver pwidth] [dict get $sizes plength] $fingers $standard
    }
    device pass_n n $least [dict get $sizes nlength] 1 $standard
    device pass_p p $least [dict get $sizes plength] 1 $standard
}

# FLOORPLAN
# Rows from the bottom: the D11M driver, the drivers of S0 to S3, then one row for each source
# of the bound muxes (x0, r1, r2, r3, x3). A row's slices are listed by column: kind, the nets on
# the even and the odd diffusion columns, the gate nets of nfet and pfet, the tracks of the two
# diffusion nets and the gate tracks. Diffusion columns count from the slice's tap side, so
# mirrored slices match.

proc mux::row_plan {} {
    set plan {}

    lappend plan [list {} [inverter driver D11M d11mb]]

    # A select row holds the input inverter, the pass gate, the true and complement inverters
    # and the cross-coupled pair. Net a is the inverted input, p the passed input, t the true
    # phase and b the complement.
    foreach control {S0 S1 S2 S3} {
        set net [string tolower $control]
        lappend plan [list \
            [inverter select $control ${net}a t1 g1] \
            [list pass $control ${net}p VDD VSS t4 t1 g2 g3 {}] \
            [inverter select ${net}a ${net}t t1 g1] \
            [inverter select ${net}p ${net}b t4 g4] \
            [inverter hold ${net}b ${net}t t1 g2] \
            [inverter hold ${net}t ${net}b t4 g3]]
    }

    foreach source {x0 r1 r2 r3 x3} low {VREFN V1 V2 V3 V4} high {V4 V5 V6 V7 VREFP} \
        index {0 1 2 3 4} {
        set kind [expr {$index == 0 || $index == 4 ? "extender" : "selector"}]
        set row [list \
            [list $kind $low $source d11mb D11M t1 t3 g1 g2 edge] \
            [list $kind $high $source D11M d11mb t2 t3 g2 g1 edge]]
        if {$index < 4} {
            set on s${index}t
            set off s${index}b
            lappend row [list dummy VL VL $off $on t1 t2 g1 g2 {}] \
                [list bound $source VL $on $off t3 t1 g2 g1 {}]
        } else {
            lappend row {} {}
        }
        if {$index > 0} {
            set on s[expr {$index - 1}]t
            set off s[expr {$index - 1}]b
            lappend row [list bound $source VH $on $off t3 t1 g4 g3 {}] \
                [list dummy VH VH $off $on t1 t2 g3 g4 {}]
        } else {
            lappend row {} {}
        }
        lappend plan $row
    }
    return $plan
}

# An inverter in a slice: drains on the even columns, sources to the neighbouring taps.
proc mux::inverter {kind input output {track t1} {gate_track g1}} {
    return [list $kind $output {} $input $input $track {} $gate_track $gate_track {}]
}

# Widths of each slice's nfet and pfet parts, over all rows.
proc mux::slice_widths {plan} {
    variable devices
    set widths {}
    set count [tcl::mathfunc::max {*}[lmap row $plan {llength $row}]]
    for {set index 0} {$index < $count} {incr index} {
        set nwidth 0.0
        set pwidth 0.0
        foreach row $plan {
            set slice [lindex $row $index]
            if {$slice eq ""} {
                continue
            }
            set kind [lindex $slice 0]
            foreach type {n p} {
                lassign [dict get $devices ${kind}_$type diffusion] x1 y1 x2 y2
                set ${type}width [expr {max([set ${type}width], $x2 - $x1)}]
            }
        }
        lappend widths [list $nwidth $pwidth]
    }
    return $widths
}

# Places the columns along x, every device diffusion tap_gap from the next tap diffusion and the
# first tap column centred at x = 1.0. Returns the type and x of every tap column's centre, and
# keeps for each slice its edges and the centres of its nfet and pfet parts.
proc mux::place_columns {widths} {
    variable columns
    variable tap_gap
    variable well_gap
    variable slices
    set taps {}
    set slices {}
    set edge [expr {1.0 - 0.21 - $tap_gap}]
    set index 0
    foreach {kind orientation} $columns {
        if {$kind ne "slice"} {
            set centre [grid [expr {$edge + $tap_gap + 0.21}]]
            lappend taps $kind $centre
            set edge [expr {$centre + 0.21}]
            continue
        }
        lassign [lindex $widths $index] nwidth pwidth
        set left [grid [expr {$edge + $tap_gap}]]
        if {$orientation eq "np"} {
            set ncentre [grid [expr {$left + $nwidth / 2.0}]]
            set pcentre [grid [expr {$left + $nwidth + $well_gap + $pwidth / 2.0}]]
        } else {
            set pcentre [grid [expr {$left + $pwidth / 2.0}]]
            set ncentre [grid [expr {$left + $pwidth + $well_gap + $nwidth / 2.0}]]
        }
        set right [grid [expr {$left + $nwidth + $well_gap + $pwidth}]]
        lappend slices [dict create orientation $orientation n $ncentre p $pcentre \
            left $left right $right nwidth $nwidth pwidth $pwidth]
        set edge $right
        incr index
    }
    return $taps
}

# TRUNKS
# Vertical met3 lines, one x for each net: V4 at the left edge, D11M and d11mb over the second
# slice, and the true phase (t) and complement (b) of each select in a pair over an n-tap column
# or an inner switch slice. The loads run over the outer tap columns of the switch slices, about
# 2 um from any switch control, between shields (see below).

proc mux::trunk_places {} {
    variable slices
    variable taps
    set places [dict create V4 0.4]
    set slice [lindex $slices 1]
    set middle [expr {([dict get $slice left] + [dict get $slice right]) / 2.0}]
    dict set places D11M [grid [expr {$middle + 0.35}]]
    dict set places d11mb [grid [expr {$middle - 0.35}]]
    foreach tap {7 11} nets {{s3t s3b} {s0t s0b}} {
        dict set places [lindex $nets 0] [grid [expr {[lindex $taps $tap] - 0.35}]]
        dict set places [lindex $nets 1] [grid [expr {[lindex $taps $tap] + 0.35}]]
    }
    foreach index {3 4} nets {{s2t s2b} {s1t s1b}} {
        set slice [lindex $slices $index]
        set middle [expr {([dict get $slice left] + [dict get $slice right]) / 2.0}]
        dict set places [lindex $nets 0] [grid [expr {$middle - 0.35}]]
        dict set places [lindex $nets 1] [grid [expr {$middle + 0.35}]]
    }
    dict set places VL [lindex $taps 5]
    dict set places VH [lindex $taps end]

    # The select inputs come up over the first column to their own rows, and each select row's
    # two inner nets use short trunks beside the first n-tap column.
    set ntap [lindex $taps 3]
    foreach control {S0 S1 S2 S3} index {0 1 2 3} {
        set net [string tolower $control]
        dict set places $control [grid [expr {[lindex $taps 1] + 0.4 + 0.7 * $index}]]
        dict set places ${net}a [grid [expr {$ntap - 0.35}]]
        dict set places ${net}p [grid [expr {$ntap + 0.35}]]
    }
    return $places
}

# ROWS
# Each row is drawn from its bottom y0: gate tracks g1 to g4, the gate contact line, then the
# diffusion from y0 + gate_base with tracks t1 to t3 over it.

proc mux::tracks {y0} {
    variable track_pitch
    variable gate_base
    set tracks {}
    foreach name {g1 g2 g3 g4} index {0 1 2 3} {
        dict set tracks $name [grid [expr {$y0 + 0.3 + $index * $track_pitch}]]
    }
    set bottom [expr {$y0 + $gate_base}]
    foreach name {t1 t2 t3 t4} index {0 1 2 3} {
        dict set tracks $name [grid [expr {$bottom + 0.3 + $index * $track_pitch}]]
    }
    dict set tracks contact [grid [expr {$y0 + 0.3 + 3 * $track_pitch + 0.44}]]
    dict set tracks bottom [grid $bottom]
    return $tracks
}

# Adds x to the segment of net on track in the current row.
proc mux::reach {track net x} {
    variable segments
    set xs {}
    if {[dict exists $segments $track $net]} {
        set xs [dict get $segments $track $net]
    }
    dict set segments $track $net [lappend xs $x]
}

# Places one device of a slice and draws its gate line and diffusion columns. The even and odd
# columns take via1 to their tracks; a column whose via lies above the diffusion is drawn up.
proc mux::draw_device {name centre tracks even odd even_track odd_track gate gate_track mirror} {
    variable top
    variable devices
    variable row_top
    set facts [dict get $devices $name]
    lassign [dict get $facts diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $facts poly] px1 py1 px2 py2
    set x0 [grid [expr {$centre - ($dx1 + $dx2) / 2.0}]]
    set y0 [grid [expr {[dict get $tracks bottom] - $dy1}]]
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    getcell ${top}_$name 0 child 0 0

    # gate line
    set contact [dict get $tracks contact]
    set low [expr {$px1 + $x0}]
    set high [expr {$px2 + $x0}]
    rect poly [expr {$low - 0.08}] [expr {$py1 + $y0 - 0.08}] [expr {$high + 0.08}] [expr {$py2 + $y0 + 0.08}]
    rect li [expr {$low - 0.08}] [expr {$contact - 0.165}] [expr {$high + 0.08}] [expr {$py2 + $y0}]
    rect mcon $low [expr {$contact - 0.085}] $high [expr {$contact + 0.085}]
    rect m1 [expr {$low - 0.06}] [expr {[dict get $tracks g1] - 0.16}] [expr {$high + 0.06}] [expr {$contact + 0.115}]
    set middle [expr {($low + $high) / 2.0}]
    via1 $middle [dict get $tracks $gate_track]
    reach $gate_track $gate $middle

    # diffusion columns
    set fingers [dict get $facts fingers]
    set top_y [expr {$dy2 + $y0}]
    set row_top [expr {max($row_top, $top_y)}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set place [expr {$mirror ? $fingers - $column : $column}]
        set x [expr {[dict get $facts first] + $x0 + $place * [dict get $facts pitch]}]
        if {$column % 2 == 0} {
            set net $even
            set track $even_track
        } else {
            set net $odd
            set track $odd_track
        }
        set y [dict get $tracks $track]
        if {$y + 0.16 > $top_y} {
            rect m1 [expr {$x - 0.115}] [expr {$dy1 + $y0}] [expr {$x + 0.115}] [expr {$y + 0.16}]
            set row_top [expr {max($row_top, $y + 0.16)}]
        }
        via1 $x $y
        reach $track $net $x
    }
}

proc mux::draw_row {row y0 taps} {
    variable slices
    variable segments
    variable trunks
    variable edge_pins
    set segments {}
    set tracks [tracks $y0]
    set places [trunk_places]

    foreach slice $row place $slices {
        if {$slice eq ""} {
            continue
        }
        lassign $slice kind even odd ngate pgate even_track odd_track ntrack ptrack destination
        set mirror [expr {[dict get $place orientation] eq "pn"}]
        if {$kind in {driver select hold}} {
            # sources to the neighbouring taps: VSS on t2 beside the nfet, VDD on t3 beside the pfet
            set ptap [nearest $taps ptap [dict get $place n]]
            set ntap [nearest $taps ntap [dict get $place p]]
            draw_device ${kind}_n [dict get $place n] $tracks $even VSS $even_track t2 $ngate $ntrack $mirror
            draw_device ${kind}_p [dict get $place p] $tracks $even VDD $even_track t3 $pgate $ptrack $mirror
            via1 $ptap [dict get $tracks t2]
            reach t2 VSS $ptap
            via1 $ntap [dict get $tracks t3]
            reach t3 VDD $ntap
        } else {
            draw_device ${kind}_n [dict get $place n] $tracks $even $odd $even_track $odd_track \
                $ngate $ntrack $mirror
            draw_device ${kind}_p [dict get $place p] $tracks $even $odd $even_track $odd_track \
                $pgate $ptrack $mirror

            # a gate on a rail reaches the slice's own tap of that rail
            foreach gate [list $ngate $pgate] track [list $ntrack $ptrack] {
                if {$gate in {VDD VSS}} {
                    set side [dict get {VDD p VSS n} $gate]
                    set tap [nearest $taps [dict get {VDD ntap VSS ptap} $gate] [dict get $place $side]]
                    via1 $tap [dict get $tracks $track]
                    reach $track $gate $tap
                }
            }
        }
        if {$destination eq "edge"} {
            reach $even_track $even 0.0
            if {![dict exists $edge_pins $even]} {
                dict set edge_pins $even [dict get $tracks $even_track]
            }
        }
    }

    # every net with a trunk reaches it from each of its tracks
    dict for {track nets} $segments {
        dict for {net xs} $nets {
            if {[dict exists $places $net]} {
                set x [dict get $places $net]
                reach $track $net $x
                dict lappend trunks $net [dict get $tracks $track]
            }
        }
    }
    draw_segments $tracks
}

proc mux::nearest {taps type x} {
    set best ""
    foreach {kind centre} $taps {
        if {$kind eq $type && ($best eq "" || abs($centre - $x) < abs($best - $x))} {
            set best $centre
        }
    }
    return $best
}

# Met2 along each track from the first to the last point of a net. Two nets on one track must
# stay apart by the met2 spacing around their widest pads, or the row is refused.
proc mux::draw_segments {tracks} {
    variable segments
    dict for {track nets} $segments {
        set y [dict get $tracks $track]
        set spans {}
        dict for {net xs} $nets {
            set xs [lsort -real $xs]
            set x1 [lindex $xs 0]
            set x2 [lindex $xs end]
            set left [expr {$x1 == 0.0 ? 0.0 : $x1 - 0.16}]
            rect m2 $left [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
            lappend spans [list $x1 $x2 $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set index 1} {$index < [llength $spans]} {incr index} {
            lassign [lindex $spans [expr {$index - 1}]] a1 a2 first
            lassign [lindex $spans $index] b1 b2 second
            if {$b1 - $a2 < 0.38 + 0.14} {
                error "$first and $second meet on track $track at y $y"
            }
        }
    }
}

# WELLS, TAPS AND RAILS
# Tap columns run the full height: p-taps from the VSS rail at the bottom, n-taps in their nwell
# stripes up into the VDD rail, an n-tap strip in the nwell along the top.

proc mux::supplies {taps height} {
    variable slices
    set right [expr {[lindex $taps end] + 0.21}]
    set left [expr {[lindex $taps 1] - 0.21}]

    # VSS rail and p-tap columns
    tap ptap $left 0.05 $right 0.47
    rect m1 0.0 0.0 [expr {$right + 0.5}] 0.5
    foreach {kind x} $taps {
        if {$kind eq "ptap"} {
            tap ptap [expr {$x - 0.21}] 0.05 [expr {$x + 0.21}] [expr {$height - 1.45}]
        }
    }

    # nwell stripes, n-tap columns and the VDD rail
    set index 0
    set wells {}
    foreach {kind x} $taps {
        if {$kind eq "ntap"} {
            set before [lindex $slices [expr {$index - 1}]]
            set after [lindex $slices $index]
            set x1 [expr {[dict get $before p] - [dict get $before pwidth] / 2.0 - 0.2}]
            set x2 [expr {[dict get $after p] + [dict get $after pwidth] / 2.0 + 0.2}]
            rect nwell $x1 1.0 $x2 $height
            lappend wells $x1 $x2
            tap ntap [expr {$x - 0.21}] 1.3 [expr {$x + 0.21}] [expr {$height - 0.18}]
        }
        incr index
    }
    set x1 [lindex $wells 0]
    set x2 [lindex $wells end]
    rect nwell $x1 [expr {$height - 1.0}] $x2 $height
    tap ntap [expr {$x1 + 0.2}] [expr {$height - 0.6}] [expr {$x2 - 0.2}] [expr {$height - 0.18}]
    rect m1 0.0 [expr {$height - 0.6}] [expr {$right + 0.5}] $height
    return [expr {$right + 0.5}]
}

# Met3 trunks with via2 at every track that reaches them. Ports at the bottom edge pull their
# trunks down to it, VH goes up to the top edge.
proc mux::draw_trunks {height} {
    variable trunks
    set places [trunk_places]
    dict for {net ys} $trunks {
        set x [dict get $places $net]
        set ys [lsort -unique -real $ys]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        if {$net in {D11M S0 S1 S2 S3 VL}} {
            set low 0.0
        }
        if {$net eq "VH"} {
            set high $height
        }
        rect m3 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
        foreach y $ys {
            via2 $x $y
        }
    }
    foreach net {D11M S0 S1 S2 S3 VL VH} {
        if {![dict exists $trunks $net]} {
            error "no trunk for $net"
        }
    }
}

# SHIELDS
# Met3 lines beside the load trunks, VL's on the VSS rail at the bottom and VH's on the VDD rail
# at the top. Without them the VL trunk took 1 fF more from the nearer trunk of the S3 pair than
# from the farther one, which moved the held VL by 1.8 mV.
proc mux::shields {height} {
    variable trunks
    set places [trunk_places]
    foreach net {VL VH} sides {{-0.7 0.7} {-0.7}} {
        set x [dict get $places $net]
        set ys [lsort -real [dict get $trunks $net]]
        if {$net eq "VL"} {
            set low 0.0
            set high [expr {[lindex $ys end] + 0.17}]
            set tie 0.25
        } else {
            set low [expr {[lindex $ys 0] - 0.17}]
            set high $height
            set tie [expr {$height - 0.3}]
        }
        foreach side $sides {
            set shield [grid [expr {$x + $side}]]
            rect m3 [expr {$shield - 0.17}] $low [expr {$shield + 0.17}] $high
            via2 $shield $tie
            via1 $shield $tie
        }
    }
}

proc mux::ports {height} {
    variable ports
    variable edge_pins
    set places [trunk_places]
    foreach net $ports {
        set index [expr {[lsearch -exact $ports $net] + 1}]
        if {$net eq "VDD"} {
            pin VDD $index m1 0.0 [expr {$height - 0.6}] 0.6 $height
        } elseif {$net eq "VSS"} {
            pin VSS $index m1 0.0 0.0 0.6 0.5
        } elseif {$net eq "VH"} {
            set x [dict get $places VH]
            pin VH $index m3 [expr {$x - 0.17}] [expr {$height - 0.5}] [expr {$x + 0.17}] $height
        } elseif {$net in {D11M S0 S1 S2 S3 VL}} {
            set x [dict get $places $net]
            pin $net $index m3 [expr {$x - 0.17}] 0.0 [expr {$x + 0.17}] 0.5
        } else {
            if {![dict exists $edge_pins $net]} {
                error "input $net does not reach the left edge"
            }
            set y [dict get $edge_pins $net]
            pin $net $index m2 0.0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
        }
    }
}

# CELL

proc mux::main {} {
    variable top
    variable row_top
    variable row_gap
    lassign [::gelda::floorplan::paths mux] path gds
    if {[catch {sizes $path} sizes]} {
        error "$path: $sizes"
    }

    device_cells $sizes
    load $top -silent
    units microns
    set plan [row_plan]
    variable taps
    set taps [place_columns [slice_widths $plan]]

    set y0 1.0
    foreach row $plan {
        set row_top $y0
        draw_row $row $y0 $taps
        set y0 [grid [expr {$row_top + $row_gap}]]
    }
    set height [grid [expr {$row_top + 1.6}]]
    supplies $taps $height
    draw_trunks $height
    shields $height
    ports $height

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "mux: outline [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
    file mkdir [file dirname $gds]
    gds write $gds
}

if {[catch {mux::main} message]} {
    puts stderr "mux: $message"
    exit 1
}
quit -noprompt
