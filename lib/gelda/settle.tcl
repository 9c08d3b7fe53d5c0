namespace eval gelda::settle {
    variable resolution 1e-14 ;# bisection on the last crossing, s
    variable floor 1e-13      ;# least step of the backward march, s
    variable marches 100000   ;# march steps before a node is undecided
    variable sweeps 60        ;# Jacobi sweeps before the eigen solution is undecided
    variable span 1e-4        ;# RT bisection stops at this ratio of its bracket, less one
    variable decompositions [dict create]
}

# NUMBERS
proc gelda::settle::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc gelda::settle::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "$what must be positive, not $value"
    }
    return $value
}

# EIGEN SOLUTION
# Cyclic Jacobi rotations on a symmetric matrix. A pair is left alone once its off-diagonal
# term is below 1e-16 of the geometric mean of its diagonal terms, which keeps the small
# rates of a stiff network accurate to their own size.
proc gelda::settle::jacobi {matrix} {
    variable sweeps
    set size [llength $matrix]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set a($i,$j) [expr {double([lindex $matrix $i $j])}]
            set v($i,$j) [expr {$i == $j ? 1.0 : 0.0}]
        }
    }

    set converged 0
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set rotations 0
        for {set p 0} {$p < $size - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set apq $a($p,$q)
                if {abs($apq) <= 1e-16 * sqrt(abs($a($p,$p) * $a($q,$q)))} {
                    set a($p,$q) 0.0
                    set a($q,$p) 0.0
                    continue
                }
                incr rotations
                set theta [expr {($a($q,$q) - $a($p,$p)) / (2.0 * $apq)}]
                if {abs($theta) > 1e150} {
                    set t [expr {0.5 / $theta}]
                } else {
                    set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                }
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $size} {incr k} {
                    set akp $a($k,$p)
                    set akq $a($k,$q)
                    set a($k,$p) [expr {$c * $akp - $s * $akq}]
                    set a($k,$q) [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set apk $a($p,$k)
                    set aqk $a($q,$k)
                    set a($p,$k) [expr {$c * $apk - $s * $aqk}]
                    set a($q,$k) [expr {$s * $apk + $c * $aqk}]
                }
                set a($p,$q) 0.0
                set a($q,$p) 0.0
                for {set k 0} {$k < $size} {incr k} {
                    set vkp $v($k,$p)
                    set vkq $v($k,$q)
                    set v($k,$p) [expr {$c * $vkp - $s * $vkq}]
                    set v($k,$q) [expr {$s * $vkp + $c * $vkq}]
                }
            }
        }
        if {!$rotations} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "eigen solution undecided after $sweeps sweeps"
    }

    set values {}
    set vectors {}
    for {set k 0} {$k < $size} {incr k} {
        lappend values $a($k,$k)
        set column {}
        for {set i 0} {$i < $size} {incr i} {
            lappend column $v($i,$k)
        }
        lappend vectors $column
    }
    return [list $values $vectors]
}

# NETWORK
# A network is a dict: capacitances {node farad ...}, resistors {{a b ohm} ...} between nodes
# or from a node to a source, sources {name volt ...} and initial {node volt ...}.
proc gelda::settle::check_network {network} {
    foreach key {capacitances resistors sources initial} {
        if {![dict exists $network $key]} {
            error "network has no '$key'"
        }
    }
    foreach key [dict keys $network] {
        if {$key ni {capacitances resistors sources initial}} {
            error "network has an unknown key '$key'"
        }
    }
    if {[llength [dict get $network capacitances]] % 2 || [llength [dict get $network sources]] % 2
            || [llength [dict get $network initial]] % 2} {
        error "network capacitances, sources and initial must be name and value pairs"
    }

    set nodes [dict keys [dict get $network capacitances]]
    if {![llength $nodes]} {
        error "network has no nodes"
    }
    if {[llength $nodes] != [llength [dict get $network capacitances]] / 2} {
        error "network names a node twice"
    }
    dict for {node value} [dict get $network capacitances] {
        positive $value "capacitance of node $node"
    }
    dict for {source value} [dict get $network sources] {
        if {$source in $nodes} {
            error "$source is both a node and a source"
        }
        number $value "voltage of source $source"
    }
    foreach node $nodes {
        if {![dict exists $network initial $node]} {
            error "node $node has no initial voltage"
        }
        number [dict get $network initial $node] "initial voltage of node $node"
    }
    foreach node [dict keys [dict get $network initial]] {
        if {$node ni $nodes} {
            error "initial voltage given for $node, which is not a node"
        }
    }
    foreach resistor [dict get $network resistors] {
        if {[llength $resistor] != 3} {
            error "resistor '$resistor' is not {a b ohm}"
        }
        lassign $resistor a b value
        positive $value "resistance from $a to $b"
        foreach end [list $a $b] {
            if {$end ni $nodes && ![dict exists $network sources $end]} {
                error "resistor from $a to $b ends on $end, which is neither a node nor a source"
            }
        }
        if {$a eq $b} {
            error "resistor from $a to $b is shorted"
        }
        if {$a ni $nodes && $b ni $nodes} {
            error "resistor from $a to $b joins two sources"
        }
    }
}

proc gelda::settle::check_paths {network} {
    set nodes [dict keys [dict get $network capacitances]]
    set reached {}
    set changed 1
    while {$changed} {
        set changed 0
        foreach resistor [dict get $network resistors] {
            lassign $resistor a b
            foreach {near far} [list $a $b $b $a] {
                if {$near in $nodes && $near ni $reached
                        && ($far in $reached || [dict exists $network sources $far])} {
                    lappend reached $near
                    set changed 1
                }
            }
        }
    }
    foreach node $nodes {
        if {$node ni $reached} {
            error "node $node has no DC path to a source"
        }
    }
}

# The decomposition depends on everything but the initial voltages, so the steps into one
# code share it.
proc gelda::settle::decompose {network} {
    variable decompositions
    set key [dict remove $network initial]
    if {[dict exists $decompositions $key]} {
        return [dict get $decompositions $key]
    }
    check_network $network
    check_paths $network

    set nodes [dict keys [dict get $network capacitances]]
    set size [llength $nodes]
    set index 0
    foreach node $nodes {
        set position($node) $index
        set root($index) [expr {sqrt([dict get $network capacitances $node])}]
        incr index
    }
    for {set i 0} {$i < $size} {incr i} {
        set drive($i) 0.0
        for {set j 0} {$j < $size} {incr j} {
            set g($i,$j) 0.0
        }
    }

    # CONDUCTANCE MATRIX
    foreach resistor [dict get $network resistors] {
        lassign $resistor a b value
        set conductance [expr {1.0 / $value}]
        if {$a in $nodes && $b in $nodes} {
            set i $position($a)
            set j $position($b)
            set g($i,$i) [expr {$g($i,$i) + $conductance}]
            set g($j,$j) [expr {$g($j,$j) + $conductance}]
            set g($i,$j) [expr {$g($i,$j) - $conductance}]
            set g($j,$i) [expr {$g($j,$i) - $conductance}]
        } else {
            if {$a in $nodes} {
                set i $position($a)
                set source $b
            } else {
                set i $position($b)
                set source $a
            }
            set g($i,$i) [expr {$g($i,$i) + $conductance}]
            set drive($i) [expr {$drive($i) + $conductance * [dict get $network sources $source]}]
        }
    }

    # SYMMETRIC FORM
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {$g($i,$j) / ($root($i) * $root($j))}]
        }
        lappend matrix $row
    }
    lassign [jacobi $matrix] rates vectors
    foreach rate $rates {
        if {!($rate > 0)} {
            error "network is singular (rate $rate)"
        }
    }

    # DC STATE
    set final {}
    for {set i 0} {$i < $size} {incr i} {
        set sum 0.0
        foreach rate $rates vector $vectors {
            set projection 0.0
            for {set j 0} {$j < $size} {incr j} {
                set projection [expr {$projection + [lindex $vector $j] * $drive($j) / $root($j)}]
            }
            set sum [expr {$sum + [lindex $vector $i] * $projection / $rate}]
        }
        dict set final [lindex $nodes $i] [expr {$sum / $root($i)}]
    }

    set roots [lmap node $nodes {set root($position($node))}]
    set result [dict create nodes $nodes roots $roots rates $rates vectors $vectors final $final]
    if {[dict size $decompositions] > 64} {
        set decompositions [dict create]
    }
    dict set decompositions $key $result
    return $result
}

# Returns the network's response: every node is its final voltage plus a sum of decaying
# modes, amplitudes {node {a1 a2 ...}} against rates {r1 r2 ...} (1/s), from the closing instant.
proc gelda::settle::solve {network} {
    set model [decompose $network]
    set nodes [dict get $model nodes]
    set roots [dict get $model roots]

    set weights {}
    foreach vector [dict get $model vectors] {
        set weight 0.0
        foreach node $nodes root $roots component $vector {
            set offset [expr {[dict get $network initial $node] - [dict get $model final $node]}]
            set weight [expr {$weight + $component * $root * $offset}]
        }
        lappend weights $weight
    }
    set amplitudes {}
    set index 0
    foreach node $nodes root $roots {
        set terms {}
        foreach vector [dict get $model vectors] weight $weights {
            lappend terms [expr {[lindex $vector $index] * $weight / $root}]
        }
        dict set amplitudes $node $terms
        incr index
    }
    dict set model amplitudes $amplitudes
    dict set model initial [dict get $network initial]
    return $model
}

proc gelda::settle::voltage {model node time} {
    set value [dict get $model final $node]
    foreach rate [dict get $model rates] amplitude [dict get $model amplitudes $node] {
        set value [expr {$value + $amplitude * exp(-$rate * $time)}]
    }
    return $value
}

# LAST CROSSING
# The error is offset + sum a_k exp(-r_k s) for s >= 0. The march runs backwards from a time
# after which the error is provably inside the tolerance, and each step is as long as the
# bound on the slope allows, so no excursion between two samples is missed. Returns the last
# s at or after stop where the error reaches the tolerance, or -1 where there is none.
proc gelda::settle::last_crossing {rates amplitudes offset tolerance stop} {
    variable resolution
    variable floor
    variable marches
    set terms {}
    set sum 0.0
    set slowest Inf
    foreach rate $rates amplitude $amplitudes {
        if {$amplitude != 0} {
            lappend terms $rate $amplitude
            set sum [expr {$sum + abs($amplitude)}]
            set slowest [expr {min($slowest, $rate)}]
        }
    }
    set margin [expr {$tolerance - abs($offset)}]
    if {$sum < $margin} {
        return -1
    }
    set time [expr {(log($sum / $margin) / $slowest) * (1 + 1e-9) + $floor}]

    set error_of {{terms offset time} {
        set value $offset
        foreach {rate amplitude} $terms {
            set value [expr {$value + $amplitude * exp(-$rate * $time)}]
        }
        return $value
    }}
    set slope_of {{terms time} {
        set value 0.0
        foreach {rate amplitude} $terms {
            set value [expr {$value + abs($amplitude) * $rate * exp(-$rate * $time)}]
        }
        return $value
    }}

    set later $time
    for {set count 0} {$count < $marches} {incr count} {
        set left [expr {$tolerance - abs([apply $error_of $terms $offset $time])}]
        if {$left <= 0} {
            break
        }
        if {$time <= $stop} {
            return -1
        }
        set step [expr {$left / [apply $slope_of $terms $time]}]
        while {$step > $floor && $step * [apply $slope_of $terms [expr {max($time - $step, 0.0)}]] > $left} {
            set step [expr {$step / 2}]
        }
        set later $time
        set time [expr {max($time - max($step, $floor), $stop, 0.0)}]
    }
    if {$count >= $marches} {
        error "settling undecided after $marches steps"
    }

    # BISECTION
    while {$later - $time > $resolution} {
        set middle [expr {($time + $later) / 2}]
        if {abs([apply $error_of $terms $offset $middle]) >= $tolerance} {
            set time $middle
        } else {
            set later $middle
        }
    }
    return $time
}

# SETTLING TIME
# Time from the edge until every node of targets {node volt ...} stays within the tolerance.
# Each node holds its initial voltage until close. With a stop time the search ends there,
# and a node that stays inside from then on counts as settled at stop.
proc gelda::settle::time {model close tolerance targets {stop 0}} {
    set close [number $close "closing time"]
    if {$close < 0} {
        error "closing time must not be negative, not $close"
    }
    set tolerance [positive $tolerance "tolerance"]
    if {![dict size $targets]} {
        error "no target nodes"
    }
    set latest 0.0
    dict for {node target} $targets {
        if {![dict exists $model final $node]} {
            error "target $node is not a node of the network"
        }
        set target [number $target "target of $node"]
        set offset [expr {[dict get $model final $node] - $target}]
        if {abs($offset) >= $tolerance / 10} {
            error "node $node settles at [dict get $model final $node] V, $offset V from its target $target V"
        }
        set relative [last_crossing [dict get $model rates] [dict get $model amplitudes $node] $offset $tolerance \
            [expr {max($stop - $close, 0.0)}]]
        if {$relative >= 0} {
            set when [expr {$close + $relative}]
        } elseif {$stop > $close} {
            set when $stop
        } elseif {abs([dict get $model initial $node] - $target) >= $tolerance} {
            set when $close
        } else {
            set when 0.0
        }
        set latest [expr {max($latest, $when)}]
    }
    return $latest
}

# WORST
# The slowest of {label time} results. A tie keeps the first.
proc gelda::settle::worst {results} {
    if {![llength $results]} {
        error "no results to pick the worst from"
    }
    set slowest {}
    foreach result $results {
        if {[llength $result] != 2} {
            error "result '$result' is not {label time}"
        }
        set time [number [lindex $result 1] "time of [lindex $result 0]"]
        if {![llength $slowest] || $time > [lindex $slowest 1]} {
            set slowest [list [lindex $result 0] $time]
        }
    }
    return $slowest
}

# LADDER
proc gelda::settle::sine_shares {} {
    set pi [expr {acos(-1)}]
    set shares {}
    for {set i 1} {$i <= 8} {incr i} {
        lappend shares [expr {sin($i * $pi / 16) - sin(($i - 1) * $pi / 16)}]
    }
    return $shares
}

# Plain resistors, 0.34 pF on every tap but V4 (0.64 pF), one resistance per path and 1 pF
# loads at 1.0 V full scale.
proc gelda::settle::idealised {rt mux} {
    return [dict create shares [sine_shares] rt $rt fs 1.0 load 1e-12 path [list $mux] \
        taps {0.34e-12 0.34e-12 0.34e-12 0.64e-12 0.34e-12 0.34e-12 0.34e-12}]
}

# STAGE
# A stage holds shares (8, bottom first), rt, fs, taps (7 capacitances, V1 first), load (each
# load with its junctions) and either path, one description for every path, or paths, a dict
# with one for each of VL0 to VL7 and VH1 to VH8 (load and tap). A description is a list of
# series elements from the tap, each {ohm farad}, the farad being the node after it. The last
# element ends on the load, and its capacitance, which may be left off, is added to the load.
proc gelda::settle::check_stage {stage} {
    if {[llength $stage] % 2} {
        error "stage is not a dict"
    }
    foreach key {shares rt fs taps load} {
        if {![dict exists $stage $key]} {
            error "stage has no '$key'"
        }
    }
    foreach key [dict keys $stage] {
        if {$key ni {shares rt fs taps load path paths}} {
            error "stage has an unknown key '$key'"
        }
    }
    if {[dict exists $stage path] == [dict exists $stage paths]} {
        error "stage needs exactly one of 'path' and 'paths'"
    }

    set shares [dict get $stage shares]
    if {[llength $shares] != 8} {
        error "ladder needs 8 shares, not [llength $shares]"
    }
    set sum 0.0
    foreach share $shares {
        set sum [expr {$sum + [positive $share "ladder share"]}]
    }
    if {abs($sum - 1) > 1e-6} {
        error "ladder shares add up to $sum, not 1"
    }
    positive [dict get $stage rt] "RT"
    positive [dict get $stage fs] "full scale"
    positive [dict get $stage load] "load capacitance"
    if {[llength [dict get $stage taps]] != 7} {
        error "ladder needs 7 tap capacitances, not [llength [dict get $stage taps]]"
    }
    foreach value [dict get $stage taps] {
        positive $value "tap capacitance"
    }

    if {[dict exists $stage path]} {
        check_path path [dict get $stage path]
    } else {
        set paths [dict get $stage paths]
        if {[llength $paths] % 2} {
            error "paths is not a dict"
        }
        set names [concat [lmap tap {0 1 2 3 4 5 6 7} {string cat VL $tap}] [lmap tap {1 2 3 4 5 6 7 8} {string cat VH $tap}]]
        foreach name $names {
            if {![dict exists $paths $name]} {
                error "paths has no '$name'"
            }
            check_path $name [dict get $paths $name]
        }
        foreach name [dict keys $paths] {
            if {$name ni $names} {
                error "paths has an unknown path '$name'"
            }
        }
    }
}

proc gelda::settle::check_path {name elements} {
    if {![llength $elements]} {
        error "path $name is empty"
    }
    set last [expr {[llength $elements] - 1}]
    set index 0
    foreach element $elements {
        if {[llength $element] ni {1 2}} {
            error "path $name: element '$element' is not {ohm farad}"
        }
        positive [lindex $element 0] "path $name resistance"
        if {$index < $last} {
            if {[llength $element] != 2} {
                error "path $name: element '$element' needs the capacitance of the node after it"
            }
            positive [lindex $element 1] "path $name node capacitance"
        } elseif {[llength $element] == 2 && [number [lindex $element 1] "path $name load capacitance"] < 0} {
            error "path $name load capacitance must not be negative"
        }
        incr index
    }
}

proc gelda::settle::tap_voltages {stage} {
    set fs [dict get $stage fs]
    set voltages {0.0}
    set sum 0.0
    foreach share [lrange [dict get $stage shares] 0 6] {
        set sum [expr {$sum + $share}]
        lappend voltages [expr {$fs * $sum}]
    }
    lappend voltages [expr {double($fs)}]
    return $voltages
}

proc gelda::settle::tap_node {tap} {
    return [lindex {VREFN V1 V2 V3 V4 V5 V6 V7 VREFP} $tap]
}

proc gelda::settle::check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "code must be 0 to 7, not '$code'"
    }
}

# The network of the step from code old to code new, with its targets, as {network targets}.
# VL is taken from tap c and VH from tap c + 1. A path's intermediate nodes sit behind its
# selector or extender, which under the old code connected them to tap j + 4 * D11M(old), j
# being the path's position (tap less 4 * D11M of the new code).
proc gelda::settle::network {stage old new} {
    check_stage $stage
    check_code $old
    check_code $new
    set voltages [tap_voltages $stage]
    set rt [dict get $stage rt]

    # LADDER
    set capacitances {}
    set initial {}
    set resistors {}
    foreach tap {1 2 3 4 5 6 7} value [dict get $stage taps] {
        dict set capacitances V$tap $value
        dict set initial V$tap [lindex $voltages $tap]
    }
    foreach tap {1 2 3 4 5 6 7 8} share [dict get $stage shares] {
        lappend resistors [list [tap_node [expr {$tap - 1}]] [tap_node $tap] [expr {$share * $rt}]]
    }

    # PATHS
    set targets {}
    set d11m_new [expr {$new >= 4}]
    set d11m_old [expr {$old >= 4}]
    foreach load {VL VH} tap [list $new [expr {$new + 1}]] held [list $old [expr {$old + 1}]] {
        if {[dict exists $stage path]} {
            set elements [dict get $stage path]
        } else {
            set elements [dict get $stage paths $load$tap]
        }
        set behind [expr {$tap - 4 * $d11m_new + 4 * $d11m_old}]
        set previous [tap_node $tap]
        set last [expr {[llength $elements] - 1}]
        set index 0
        foreach element $elements {
            lassign $element resistance capacitance
            if {$index < $last} {
                set node ${load}_$index
                dict set capacitances $node $capacitance
                dict set initial $node [lindex $voltages $behind]
            } else {
                set node $load
                set extra [expr {$capacitance eq "" ? 0.0 : $capacitance}]
                dict set capacitances $node [expr {[dict get $stage load] + $extra}]
                dict set initial $node [lindex $voltages $held]
            }
            lappend resistors [list $previous $node $resistance]
            set previous $node
            incr index
        }
        dict set targets $load [lindex $voltages $tap]
    }

    set network [dict create capacitances $capacitances resistors $resistors \
        sources [dict create VREFN 0.0 VREFP [dict get $stage fs]] initial $initial]
    return [list $network $targets]
}

proc gelda::settle::pairs {} {
    set pairs {}
    for {set old 0} {$old < 8} {incr old} {
        for {set new 0} {$new < 8} {incr new} {
            if {$old != $new} {
                lappend pairs [list $old $new]
            }
        }
    }
    return $pairs
}

# STEPS
# Settling time of every ordered pair {old new}, all 56 unless named, as a dict: times
# {{old new} seconds ...} and worst {{old new} seconds}.
proc gelda::settle::steps {stage close tolerance {pairs {}}} {
    if {![llength $pairs]} {
        set pairs [pairs]
    }
    set times {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "step '$pair' is not {old new}"
        }
        lassign $pair old new
        if {$old == $new} {
            error "step $old to $new does not change the code"
        }
        lassign [network $stage $old $new] network targets
        dict set times $pair [time [solve $network] $close $tolerance $targets]
    }
    set results {}
    dict for {pair value} $times {
        lappend results [list $pair $value]
    }
    return [dict create times $times worst [worst $results]]
}

# True when every step settles by the limit. The step named first is tried first, so a
# failing RT is mostly found on its first network.
proc gelda::settle::settles {stage close tolerance limit {first {}}} {
    set pairs [pairs]
    if {[llength $first]} {
        set pairs [linsert [lsearch -all -inline -exact -not $pairs $first] 0 $first]
    }
    foreach pair $pairs {
        lassign $pair old new
        lassign [network $stage $old $new] network targets
        if {[time [solve $network] $close $tolerance $targets $limit] > $limit} {
            return [list 0 $pair]
        }
    }
    return [list 1 {}]
}

# LARGEST RT
# Bisection on RT for the largest ladder whose worst step settles by the limit. Returns a
# dict: rt, worst {{old new} seconds} at that RT, and evaluations.
proc gelda::settle::largest_rt {stage close tolerance limit} {
    variable span
    check_stage $stage
    set close [number $close "closing time"]
    set limit [positive $limit "settling limit"]
    positive $tolerance "tolerance"
    if {$close < 0} {
        error "closing time must not be negative, not $close"
    }
    if {$close >= $limit} {
        error "closing time $close s is not before the settling limit $limit s"
    }

    # BRACKET
    set evaluations 0
    set first {}
    set low [dict get $stage rt]
    set high {}
    while 1 {
        dict set stage rt $low
        incr evaluations
        lassign [settles $stage $close $tolerance $limit $first] passed slow
        if {$passed} {
            break
        }
        set first $slow
        set high $low
        set low [expr {$low / 4}]
        if {$low < 1.0} {
            return -code error -errorcode {GELDA SETTLE NONE} \
                "no RT settles by $limit s with the paths closing at $close s"
        }
    }
    if {$high eq ""} {
        set high $low
        while 1 {
            set high [expr {$high * 4}]
            if {$high > 1e9} {
                error "RT undecided: the worst step still settles by $limit s at $high ohm"
            }
            dict set stage rt $high
            incr evaluations
            lassign [settles $stage $close $tolerance $limit $first] passed slow
            if {!$passed} {
                set first $slow
                break
            }
            set low $high
        }
    }

    # BISECTION
    while {$high / $low - 1 > $span} {
        set middle [expr {sqrt($low * $high)}]
        dict set stage rt $middle
        incr evaluations
        lassign [settles $stage $close $tolerance $limit $first] passed slow
        if {$passed} {
            set low $middle
        } else {
            set high $middle
            set first $slow
        }
    }

    dict set stage rt $low
    set result [steps $stage $close $tolerance]
    return [dict create rt $low worst [dict get $result worst] evaluations $evaluations]
}

# TRADE-OFF
# Largest RT for every closing time and one-resistance path, with the fast-corner ladder
# current FS / (RT / spread) for each spread. Rows are dicts: close, mux, rt, worst and
# currents. A point where no RT settles has rt, worst and currents empty.
proc gelda::settle::tradeoff {stage closes muxes spreads tolerance limit} {
    if {![llength $closes] || ![llength $muxes] || ![llength $spreads]} {
        error "trade-off needs closing times, path resistances and spreads"
    }
    foreach spread $spreads {
        positive $spread "RT spread"
    }
    set stage [dict remove $stage path paths]
    set rows {}
    foreach close $closes {
        foreach mux $muxes {
            dict set stage path [list $mux]
            set row [dict create close $close mux $mux rt {} worst {} currents {}]
            if {[catch {largest_rt $stage $close $tolerance $limit} found options]} {
                if {[dict get $options -errorcode] ne {GELDA SETTLE NONE}} {
                    return -options $options $found
                }
            } else {
                set rt [dict get $found rt]
                dict set row rt $rt
                dict set row worst [dict get $found worst]
                dict set row currents [lmap spread $spreads {expr {[dict get $stage fs] * $spread / $rt}}]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Text table of trade-off rows, in ns, kOhm and uA.
proc gelda::settle::table {rows spreads} {
    set heading [format "%8s %8s %10s %8s" T_close R_mux RT worst]
    foreach spread $spreads {
        append heading [format " %14s" "I at x$spread"]
    }
    set lines [list $heading]
    foreach row $rows {
        set line [format "%5.1f ns %5.2f k" [expr {[dict get $row close] * 1e9}] [expr {[dict get $row mux] / 1e3}]]
        if {[dict get $row rt] eq ""} {
            append line [format " %10s %8s" none -]
            foreach spread $spreads {
                append line [format " %14s" -]
            }
        } else {
            append line [format " %8.3f k %8s" [expr {[dict get $row rt] / 1e3}] \
                ([join [lindex [dict get $row worst] 0] ,])]
            foreach current [dict get $row currents] {
                append line [format " %11.1f uA" [expr {$current * 1e6}]]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}
