namespace eval gelda::mux {
    variable corner ss_cold
    variable body rail
    variable limit 80e-15            ;# switch junction on each load, F
    variable fingers {1 2 3 4 5 6 8 10 12 16}
    variable counts {selector 6 extender 4 bound 8}
    variable rate 10e6               ;# conversions per second
    variable edge 1e-9               ;# driver output to mid-rail at the sizing corner, s
    variable grain 10e-9             ;# driver width step, m
    variable refine 1e-3             ;# worst-case search step between table levels, V
    variable profiles [dict create]
}

# GATES
# A gate is F fingers of each device, NMOS width and PMOS width per finger.
proc gelda::mux::gate {fingers nwidth {pwidth {}}} {
    if {$pwidth eq {}} {
        set pwidth $nwidth
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "finger count must be a positive integer, got '$fingers'"
    }
    foreach value [list $nwidth $pwidth] {
        if {![string is double -strict $value] || $value <= 0} {
            error "finger width must be a positive number, got '$value'"
        }
    }
    return [dict create fingers $fingers nwidth [expr {double($nwidth)}] pwidth [expr {double($pwidth)}]]
}

proc gelda::mux::area {kit gate} {
    set switches [dict get $kit switches]
    return [expr {[dict get $gate fingers] * ([dict get $gate nwidth] * [dict get $switches nfet length]
        + [dict get $gate pwidth] * [dict get $switches pfet length])}]
}

# The dummy has half the fingers when their count is even, so that it takes the same charge per
# width as its switch, and otherwise half the finger width.
proc gelda::mux::dummy {gate} {
    set fingers [dict get $gate fingers]
    if {$fingers % 2 == 0} {
        return [gate [expr {$fingers / 2}] [dict get $gate nwidth] [dict get $gate pwidth]]
    }
    return [gate $fingers [expr {[dict get $gate nwidth] / 2}] [expr {[dict get $gate pwidth] / 2}]]
}

# PROFILES
# One finger's figures at every table level of a corner: on-resistance, each end's junction
# off and on, and the gate capacitance of each device off and on. Kept per table, corner and
# widths.
proc gelda::mux::profile {path corner nwidth pwidth} {
    variable profiles
    variable body
    set key [list $path $corner $nwidth $pwidth]
    if {[dict exists $profiles $key]} {
        return [dict get $profiles $key]
    }
    set levels [dict get [gelda::switch::load $path] levels]
    set profile [dict create levels $levels]
    foreach level $levels {
        dict lappend profile resistance [gelda::switch::resistance $path $corner $body $level $nwidth $pwidth]
        foreach state {off on} {
            dict lappend profile $state [expr {
                [gelda::switch::capacitance $path $corner $body $level cn_$state $nwidth]
                + [gelda::switch::capacitance $path $corner $body $level cp_$state $pwidth]}]
            foreach device {n p} width [list $nwidth $pwidth] {
                dict lappend profile cg${device}_$state \
                    [gelda::switch::capacitance $path $corner $body $level cg${device}_$state $width]
            }
        }
    }
    dict set profiles $key $profile
    return $profile
}

proc gelda::mux::figures {path corner gate quantity} {
    set profile [profile $path $corner [dict get $gate nwidth] [dict get $gate pwidth]]
    set fingers [dict get $gate fingers]
    if {$quantity eq "resistance"} {
        return [lmap value [dict get $profile resistance] {expr {$value / $fingers}}]
    }
    return [lmap value [dict get $profile $quantity] {expr {$value * $fingers}}]
}

# ON-RESISTANCE
proc gelda::mux::resistance {path gate vin {corner {}}} {
    variable body
    if {$corner eq {}} {
        set corner $gelda::mux::corner
    }
    return [expr {[gelda::switch::resistance $path $corner $body $vin [dict get $gate nwidth] \
        [dict get $gate pwidth]] / [dict get $gate fingers]}]
}

# WORST CASE
# The greatest summed on-resistance of gates in series, all at one signal level, over 0 to FS.
# The greatest table level is refined on a 1 mV grid between its neighbours. Returns vin, the
# resistance and each gate's share at that level.
proc gelda::mux::worst {path gates {corner {}}} {
    variable refine
    if {$corner eq {}} {
        set corner $gelda::mux::corner
    }
    set levels [dict get [gelda::switch::load $path] levels]
    set sums [lrepeat [llength $levels] 0.0]
    foreach gate $gates {
        set sums [lmap sum $sums value [figures $path $corner $gate resistance] {expr {$sum + $value}}]
    }
    set index [greatest $sums]
    set peak [list [lindex $levels $index] [lindex $sums $index]]
    set low [lindex $levels [expr {max(0, $index - 1)}]]
    set high [lindex $levels [expr {min([llength $levels] - 1, $index + 1)}]]
    set count [expr {round(($high - $low) / $refine)}]
    for {set step 1} {$step < $count} {incr step} {
        set level [expr {$low + ($high - $low) * $step / $count}]
        set sum 0.0
        foreach gate $gates {
            set sum [expr {$sum + [resistance $path $gate $level $corner]}]
        }
        if {$sum > [lindex $peak 1]} {
            set peak [list $level $sum]
        }
    }
    lassign $peak vin total
    return [dict create vin $vin resistance $total \
        parts [lmap gate $gates {resistance $path $gate $vin $corner}]]
}

# The position of the greatest value, the first of equal ones.
proc gelda::mux::greatest {values} {
    set index 0
    set position 0
    foreach value $values {
        if {$value > [lindex $values $index]} {
            set index $position
        }
        incr position
    }
    return $index
}

# JUNCTIONS
# The capacitance that a gate puts on one of its ends, off or on, at a level.
proc gelda::mux::junction {path gate state vin {corner {}}} {
    variable body
    if {$corner eq {}} {
        set corner $gelda::mux::corner
    }
    if {$state ni {off on}} {
        error "junction state must be off or on, not '$state'"
    }
    set total 0.0
    foreach device {n p} key {nwidth pwidth} {
        set total [expr {$total + [gelda::switch::capacitance $path $corner $body $vin \
            c${device}_$state [dict get $gate $key]]}]
    }
    return [expr {$total * [dict get $gate fingers]}]
}

# The greatest sum over table levels of ends listed as {gate state count}, with its level.
proc gelda::mux::node {path corner ends} {
    set levels [dict get [gelda::switch::load $path] levels]
    set sums [lrepeat [llength $levels] 0.0]
    foreach end $ends {
        lassign $end gate state count
        set sums [lmap sum $sums value [figures $path $corner $gate $state] {expr {$sum + $count * $value}}]
    }
    set index [greatest $sums]
    return [dict create capacitance [lindex $sums $index] vin [lindex $levels $index]]
}

# NODES
# The intermediate node R1' to R3' carries its selector's output end, on, the other gate of the
# same 2:1, off, and the two 4:1 switches that take it, one in each mux, one on and one off. X0
# and X3 feed one mux only. A load carries four 4:1 switches and their dummies, whose two ends
# both sit on the load. While it settles one switch is on and its dummy off, and while it holds
# all four switches are off and every dummy is on. Its figure is the greater of the two.
proc gelda::mux::nodes {path first bound {corner {}}} {
    if {$corner eq {}} {
        set corner $gelda::mux::corner
    }
    set dummy [dummy $bound]
    set settling [node $path $corner [list [list $bound on 1] [list $bound off 3] \
        [list $dummy off 2] [list $dummy on 6]]]
    set holding [node $path $corner [list [list $bound off 4] [list $dummy on 8]]]
    set load [expr {[dict get $settling capacitance] >= [dict get $holding capacitance] ? $settling : $holding}]
    dict set load state [expr {$load eq $settling ? "settling" : "holding"}]
    return [dict create \
        intermediate [node $path $corner [list [list $first on 1] [list $first off 1] \
            [list $bound on 1] [list $bound off 1]]] \
        extender [node $path $corner [list [list $first on 1] [list $first off 1] [list $bound on 1]]] \
        load $load]
}

# CANDIDATES
# Every finger count and kit width with equal device widths, each with its own worst
# on-resistance and level and its greatest junction off and on.
proc gelda::mux::gates {kit {fingers {}} {widths {}}} {
    if {![llength $fingers]} {
        set fingers $gelda::mux::fingers
    }
    if {![llength $widths]} {
        set widths [dict get $kit switches widths]
    }
    set gates {}
    foreach count $fingers {
        foreach width [lsort -real $widths] {
            lappend gates [gate $count $width]
        }
    }
    return $gates
}

proc gelda::mux::candidates {kit path {fingers {}} {widths {}} {corner {}}} {
    if {$corner eq {}} {
        set corner $gelda::mux::corner
    }
    set records {}
    foreach gate [gates $kit $fingers $widths] {
        set peak [worst $path [list $gate] $corner]
        lappend records [dict merge $gate [dict create area [area $kit $gate] \
            resistance [dict get $peak resistance] vin [dict get $peak vin] \
            off [dict get [node $path $corner [list [list $gate off 1]]] capacitance] \
            on [dict get [node $path $corner [list [list $gate on 1]]] capacitance]]]
    }
    return $records
}

# LEAST AREA
# The record of least area whose resistance and load lie within their limits. Equal areas go to
# the lower resistance and then to the lower load, so the order of the records never matters.
proc gelda::mux::least {records target limit} {
    if {![llength $records]} {
        error "no candidates to choose from"
    }
    set best {}
    set lowest {}
    set fitting {}
    foreach record $records {
        foreach key {area resistance load} {
            if {![dict exists $record $key] || ![string is double -strict [dict get $record $key]]} {
                error "candidate '$record' has no number for $key"
            }
        }
        if {$lowest eq {} || [dict get $record resistance] < [dict get $lowest resistance]} {
            set lowest $record
        }
        if {[dict get $record load] > $limit} {
            continue
        }
        if {$fitting eq {} || [dict get $record resistance] < [dict get $fitting resistance]} {
            set fitting $record
        }
        if {[dict get $record resistance] > $target} {
            continue
        }
        if {$best eq {} || [before $record $best]} {
            set best $record
        }
    }
    if {$best eq {}} {
        if {[dict get $lowest resistance] > $target} {
            error [format "no candidate reaches %.1f Ohm: the lowest path resistance is %.1f Ohm" \
                $target [dict get $lowest resistance]]
        }
        if {$fitting eq {}} {
            error [format "no candidate keeps its load within %.1f fF" [expr {$limit * 1e15}]]
        }
        error [format "no candidate reaches %.1f Ohm with its load within %.1f fF: the lowest path resistance within it is %.1f Ohm" \
            $target [expr {$limit * 1e15}] [dict get $fitting resistance]]
    }
    return $best
}

proc gelda::mux::before {a b} {
    foreach key {area resistance load} {
        if {[dict get $a $key] != [dict get $b $key]} {
            return [expr {[dict get $a $key] < [dict get $b $key]}]
        }
    }
    return 0
}

# PATH
# Least-area mux-side gate and 4:1 switch for a path resistance target over 0 to FS. The area
# counts every selector, extender, 4:1 switch and dummy of the stage. The table levels give each
# pair's resistance, and the pick is refined on the 1 mV grid and dropped while it then misses
# the target.
proc gelda::mux::path {kit path target args} {
    variable counts
    variable limit
    set options [dict merge [list -corner $gelda::mux::corner -limit $limit -fingers {} -widths {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-corner -limit -fingers -widths}} {
            error "unknown option '$key' (known: -corner, -limit, -fingers, -widths)"
        }
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "path resistance target must be a positive number, got '$target'"
    }
    set corner [dict get $options -corner]
    set gates [gates $kit [dict get $options -fingers] [dict get $options -widths]]
    set smallest [lindex [lsort -real [dict get $kit switches widths]] 0]
    set firsts [lmap gate $gates {expr {[area $kit $gate] * ([dict get $counts selector] + [dict get $counts extender])}}]

    # Pairs on the table levels
    set records {}
    foreach bound $gates {
        set dummy [dummy $bound]
        if {[dict get $dummy nwidth] < $smallest * (1 - 1e-9)} {
            continue
        }
        set load [dict get [nodes $path $bound $bound $corner] load capacitance]
        set bound_area [expr {[dict get $counts bound] * ([area $kit $bound] + [area $kit $dummy])}]
        set bound_profile [figures $path $corner $bound resistance]
        foreach first $gates first_area $firsts {
            set sums [lmap a [figures $path $corner $first resistance] b $bound_profile {expr {$a + $b}}]
            lappend records [dict create first $first bound $bound load $load \
                area [expr {$first_area + $bound_area}] resistance [tcl::mathfunc::max {*}$sums]]
        }
    }

    while 1 {
        set pick [least $records [expr {double($target)}] [dict get $options -limit]]
        set first [dict get $pick first]
        set bound [dict get $pick bound]
        set peak [worst $path [list $first $bound] $corner]
        if {[dict get $peak resistance] <= $target} {
            break
        }
        set records [lsearch -all -inline -not -exact $records $pick]
    }
    return [describe $kit $path $first $bound $corner $peak [dict get $pick area]]
}

# The sizes and the figures of one pair at a corner.
proc gelda::mux::describe {kit path first bound corner peak area} {
    set nodes [nodes $path $first $bound $corner]
    lassign [dict get $peak parts] first_share bound_share
    set intermediate [dict get $nodes intermediate capacitance]
    set load [dict get $nodes load capacitance]
    return [dict create first $first bound $bound dummy [dummy $bound] corner $corner area $area \
        resistance [dict get $peak resistance] vin [dict get $peak vin] \
        parts [list $first_share $bound_share] \
        first_worst [worst $path [list $first] $corner] bound_worst [worst $path [list $bound] $corner] \
        nodes $nodes settle [list [list $first_share $intermediate] [list $bound_share $load]]]
}

# FRONTIER
# The least-area pair for each target of a list, for a sweep of R_mux against the settling
# model. A target that no pair reaches is left out.
proc gelda::mux::frontier {kit path targets args} {
    set rows {}
    foreach target $targets {
        if {[catch {path $kit $path $target {*}$args} record]} {
            continue
        }
        lappend rows [dict merge $record [dict create target $target]]
    }
    return $rows
}

# DRIVERS
# The inverter that makes a control's complement. Its output must reach mid-rail within edge
# at the sizing corner, taking the mean of its current at VDS = VDD and VDD / 2 with the gate
# at VDD, from the kit's gm/ID tables at the shortest length. Its load is the worst case of
# the gate capacitances of the devices on the net and its own drains.
proc gelda::mux::drive_current {tables name corner length vdd} {
    set path [file join $tables gmid_${name}_$corner.csv]
    set high [gelda::gmid::lookup $path $length $vdd $vdd id_w]
    set half [gelda::gmid::lookup $path $length [expr {$vdd / 2}] $vdd id_w]
    return [expr {($high + $half) / 2}]
}

# The times to mid-rail of an inverter of the given widths into a load with its own drains,
# falling (NMOS) and rising (PMOS).
proc gelda::mux::edges {kit tables load nwidth pwidth corner} {
    set vdd [dict get [gelda::kit::corner $kit $corner] vdd]
    set length [lindex [lsort -real [dict get $kit transistors nfet lengths]] 0]
    set total $load
    foreach name {nfet pfet} width [list $nwidth $pwidth] {
        set drain [gelda::gmid::lookup [file join $tables gmid_${name}_$corner.csv] $length \
            [expr {$vdd / 2}] [expr {$vdd / 2}] cdd_w]
        set total [expr {$total + $drain * $width}]
        set current($name) [expr {$width * [drive_current $tables $name $corner $length $vdd]}]
    }
    return [list [expr {$total * $vdd / 2 / $current(nfet)}] [expr {$total * $vdd / 2 / $current(pfet)}]]
}

# Each device's width is the least on the grain that meets its own edge with the other device
# at its present width, repeated until neither moves.
proc gelda::mux::driver {kit tables load {corner {}}} {
    variable edge
    variable grain
    if {$corner eq {}} {
        set corner $gelda::mux::corner
    }
    set transistors [dict get $kit transistors]
    set smallest [expr {max([dict get $transistors nfet min_width], [dict get $transistors pfet min_width])}]
    set widths [list $smallest $smallest]
    for {set pass 0} {$pass < 50} {incr pass} {
        set next {}
        foreach side {0 1} {
            set low $smallest
            set high $low
            set trial $widths
            lset trial $side $high
            while 1 {
                lset trial $side $high
                if {[lindex [edges $kit $tables $load {*}$trial $corner] $side] > $edge} {
                    set low $high
                    set high [expr {2 * $high}]
                } else {
                    break
                }
                if {$high > 1e-3} {
                    error [format "no driver reaches mid-rail in %.3g ns into %.1f fF" [expr {$edge * 1e9}] [expr {$load * 1e15}]]
                }
            }
            while {$high - $low > $grain / 2} {
                set middle [expr {$grain * ceil(($low + $high) / 2 / $grain - 1e-9)}]
                if {$middle >= $high} {
                    break
                }
                lset trial $side $middle
                if {[lindex [edges $kit $tables $load {*}$trial $corner] $side] > $edge} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend next $high
        }
        if {$next eq $widths} {
            lassign [lmap width $widths {expr {double([format %.4g $width])}}] nwidth pwidth
            return [dict create nwidth $nwidth pwidth $pwidth load $load \
                edges [edges $kit $tables $load $nwidth $pwidth $corner]]
        }
        set widths $next
    }
    error "driver sizing did not settle in 50 passes"
}

# CONTROL NETS
# D11M and its complement each carry the NMOS of one gate and the PMOS of the other in every
# 2:1 (three selectors and two extenders). Sj carries the NMOS of the two 4:1 switches j and the
# PMOS of their dummies, and its complement the rest.
proc gelda::mux::nets {sizes} {
    set selector [dict get $sizes selector]
    set extender [dict get $sizes extender]
    set bound [dict get $sizes bound]
    set dummy [dict get $sizes dummy]
    set select [list [list $selector n 3] [list $selector p 3] [list $extender n 2] [list $extender p 2]]
    return [dict create \
        D11M $select D11M_B $select \
        S [list [list $bound n 2] [list $dummy p 2]] \
        S_B [list [list $bound p 2] [list $dummy n 2]]]
}

# The worst-case gate capacitance of a net over levels and states, for timing.
proc gelda::mux::net_load {path corner devices} {
    set worst 0.0
    foreach device $devices {
        lassign $device gate type count
        set values [concat [figures $path $corner $gate cg${type}_off] [figures $path $corner $gate cg${type}_on]]
        set worst [expr {$worst + $count * [tcl::mathfunc::max {*}$values]}]
    }
    return $worst
}

# GATE CHARGE
# The charge that one finger's gate draws over a full swing from 0 to VDD, averaged over five
# signal levels from 0 to FS, from a short ngspice transient with both ends on the level.
# Taking VDD times the mean of the table's off and on gate capacitance instead reads up to 57 %
# high for a PMOS near FS at ff_hot, because the channel forms over a small part of the swing.
proc gelda::mux::charge_deck {kit corner fingers} {
    set facts [gelda::kit::corner $kit $corner]
    set vdd [dict get $facts vdd]
    set fs [dict get $kit fs]
    set lines [list "* gate charge of the mux switches at $corner" [gelda::kit::corner_models $kit $corner] \
        ".temp [dict get $facts temp]" "vdd vdd 0 $vdd"]
    set control {}
    set names {}
    set index 0
    foreach finger $fingers {
        lassign $finger name width
        set device [dict get $kit switches $name]
        set rail [expr {$name eq "nfet" ? 0 : "vdd"}]
        foreach step {0 1 2 3 4} {
            lappend lines "vm$index m$index 0 [format %.6g [expr {$fs * $step / 4.0}]]" \
                "vg$index g$index 0 pwl(0 0 1n 0 3n $vdd 20n $vdd)" \
                "x$index m$index g$index m$index $rail [dict get $device model] [gelda::kit::size $kit $width [dict get $device length]] [gelda::kit::geometry $kit $width]"
            lappend control "meas tran qm$index integ i(vg$index) from=0 to=20n" "let q$index = -qm$index" "print q$index"
            lappend names q$index
            incr index
        }
    }
    lappend lines .control "set num_threads=1" "tran 0.01n 20n" {*}$control .endc .end
    return [list [join $lines \n]\n $names]
}

proc gelda::mux::charges {kit corner fingers runs} {
    lassign [charge_deck $kit $corner $fingers] deck names
    set results [gelda::batch::run $kit $runs [dict create gate_charge $deck] 1]
    set figures [gelda::spice::figures [dict get $results gate_charge log] $names]
    set result [dict create]
    set index 0
    foreach finger $fingers {
        set sum 0.0
        foreach step {0 1 2 3 4} {
            set value [dict get $figures q$index]
            if {$value <= 0} {
                error "gate charge of $finger at level $step is $value C, not positive"
            }
            set sum [expr {$sum + $value}]
            incr index
        }
        dict set result $finger [expr {$sum / 5}]
    }
    return $result
}

# DRIVE SUPPLY
# VIN alternating between codes 0 and 7 toggles D11M on every conversion and moves the one-hot
# select from S0 to S3 and back, so each conversion raises one of D11M and its complement, one
# select and the complement of another. Each rising net draws its full-swing gate charge from
# VDD, with the driver's own drains on a complement and its input on a control, both from the
# gm/ID tables at mid-rail. Crowbar current in the drivers is not counted.
proc gelda::mux::supply {kit tables sizes runs {corner {}}} {
    variable rate
    if {$corner eq {}} {
        set corner [fast_corner $kit]
    }
    set vdd [dict get [gelda::kit::corner $kit $corner] vdd]
    set driver [dict get $sizes driver]
    set length [lindex [lsort -real [dict get $kit transistors nfet lengths]] 0]
    set drains 0.0
    set inputs 0.0
    foreach name {nfet pfet} key {nwidth pwidth} {
        set table [file join $tables gmid_${name}_$corner.csv]
        set width [dict get $driver $key]
        set drains [expr {$drains + $width * [gelda::gmid::lookup $table $length [expr {$vdd / 2}] [expr {$vdd / 2}] cdd_w]}]
        set inputs [expr {$inputs + $width * [gelda::gmid::lookup $table $length [expr {$vdd / 2}] [expr {$vdd / 2}] cgg_w]}]
    }

    set nets [nets $sizes]
    set fingers {}
    dict for {net devices} $nets {
        foreach device $devices {
            lassign $device gate type
            lappend fingers [list ${type}fet [dict get $gate [expr {$type eq "n" ? "nwidth" : "pwidth"}]]]
        }
    }
    set per [charges $kit $corner [lsort -unique $fingers] $runs]

    set charges [dict create]
    dict for {net devices} $nets {
        set charge [expr {$vdd * ([string match *_B $net] ? $drains : $inputs)}]
        foreach device $devices {
            lassign $device gate type count
            set finger [list ${type}fet [dict get $gate [expr {$type eq "n" ? "nwidth" : "pwidth"}]]]
            set charge [expr {$charge + $count * [dict get $gate fingers] * [dict get $per $finger]}]
        }
        dict set charges $net $charge
    }
    set conversion [expr {([dict get $charges D11M] + [dict get $charges D11M_B]) / 2
        + [dict get $charges S] + [dict get $charges S_B]}]
    return [dict create corner $corner charges $charges conversion $conversion \
        current [expr {$conversion * $rate}]]
}

# The corner of the highest supply, where the supply row is worst.
proc gelda::mux::fast_corner {kit} {
    set best {}
    dict for {name facts} [dict get $kit corners] {
        if {$best eq {} || [dict get $facts vdd] > $top} {
            set best $name
            set top [dict get $facts vdd]
        }
    }
    return $best
}

# SIZES
# The mux section of the sizes for a path target. The extenders take the selector's size,
# because both are sized over 0 to FS against the same target. One driver size serves every
# control, sized for the heavier complement net.
proc gelda::mux::size {kit path tables target args} {
    set runs [file join build [dict get $kit name] mux]
    if {[dict exists $args -runs]} {
        set runs [dict get $args -runs]
        set args [dict remove $args -runs]
    }
    set corner [expr {[dict exists $args -corner] ? [dict get $args -corner] : $gelda::mux::corner}]
    set record [path $kit $path $target {*}$args]
    set switches [dict get $kit switches]
    set first [dict get $record first]
    set sizes [dict create \
        nfet [dict get $switches nfet model] pfet [dict get $switches pfet model] \
        nlength [dict get $switches nfet length] plength [dict get $switches pfet length] \
        selector $first extender $first bound [dict get $record bound] dummy [dict get $record dummy]]
    set heaviest 0.0
    dict for {net devices} [nets $sizes] {
        if {[string match *_B $net]} {
            set heaviest [expr {max($heaviest, [net_load $path $corner $devices])}]
        }
    }
    set driver [driver $kit $tables $heaviest $corner]
    dict set sizes driver [dict create nwidth [dict get $driver nwidth] pwidth [dict get $driver pwidth]]
    return [dict create sizes $sizes record $record driver $driver \
        supply [supply $kit $tables $sizes $runs]]
}

# Keys of the mux section that hold records, for gelda::size::json.
proc gelda::mux::objects {} {
    return {mux mux/selector mux/extender mux/bound mux/dummy mux/driver}
}
