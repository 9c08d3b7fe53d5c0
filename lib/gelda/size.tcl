namespace eval gelda::size {
    variable default_error 0.25
    variable decision_share 10e-9 ;# C1 and the flash share the 20 ns decision budget
    variable input 1e-3           ;# input of the decision-time rows
}

# SPECIFICATION
# A reader for the limits files: [[table]] headers and key = value lines, where a value is a
# string, a number, a boolean, or a list or inline table on one line. Anything else fails.
proc gelda::size::toml {path} {
    if {![file exists $path]} {
        error "specification $path not found"
    }
    set lines [split [gelda::batch::slurp $path] \n]
    set tables {}
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> kind]} {
            if {[llength $current]} {
                lappend tables $current
            }
            set current [list $kind [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: garbled line '$line'"
        }
        set value [value $path $number [string trim $value]]
        if {![llength $current]} {
            set current [list top [dict create]]
        }
        lassign $current kind fields
        if {[dict exists $fields $key]} {
            error "$path:$number: key '$key' given twice"
        }
        dict set fields $key $value
        set current [list $kind $fields]
    }
    if {[llength $current]} {
        lappend tables $current
    }
    return $tables
}

proc gelda::size::value {path number text} {
    regsub {\s+#[^"]*$} $text {} text
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "$path:$number: '$text' is not a value"
}

# The offset rows V1 to V7: the least bound over the rows, which must all be sigma rows of the
# same sample count.
proc gelda::size::offset_limit {path} {
    set rows [dict create]
    foreach table [toml $path] {
        lassign $table kind fields
        if {$kind eq "spec" && [dict exists $fields name] &&
                [regexp {^offset_v[1-7]$} [dict get $fields name]]} {
            dict set rows [dict get $fields name] $fields
        }
    }
    set bounds {}
    set counts {}
    foreach index {1 2 3 4 5 6 7} {
        set name offset_v$index
        if {![dict exists $rows $name]} {
            error "specification $path has no row $name"
        }
        set row [dict get $rows $name]
        foreach key {max samples statistic unit} {
            if {![dict exists $row $key]} {
                error "row $name of $path has no $key"
            }
        }
        if {[dict get $row statistic] ne "sigma" || [dict get $row unit] ne "mV"} {
            error "row $name of $path is not a sigma in mV"
        }
        set max [dict get $row max]
        set samples [dict get $row samples]
        if {![string is double -strict $max] || $max <= 0} {
            error "row $name of $path has no positive max: '$max'"
        }
        if {![string is integer -strict $samples] || $samples < 2} {
            error "row $name of $path has no sample count: '$samples'"
        }
        lappend bounds [list $name [expr {$max * 1e-3}]]
        lappend counts $samples
    }
    if {[llength [lsort -unique $counts]] != 1} {
        error "the offset rows of $path differ in sample count: [join $counts {, }]"
    }
    lassign [least $bounds] name bound
    return [dict create row $name max $bound samples [lindex $counts 0]]
}

# Upper end of the band that holds 95 % of the sigma estimates from a sample count, over the
# true sigma (Wilson and Hilferty's form of the chi-square quantile).
proc gelda::size::band {samples} {
    set freedom [expr {$samples - 1.0}]
    set spread [expr {2.0 / (9.0 * $freedom)}]
    set quantile [expr {$freedom * pow(1.0 - $spread + 1.959964 * sqrt($spread), 3)}]
    return [expr {sqrt($quantile / $freedom)}]
}

# The worst prediction error measured by the agreement study, or the plan's 0.25 while there
# is none.
proc gelda::size::margin {path} {
    variable default_error
    if {![file exists $path]} {
        return [dict create error $default_error source "none measured yet"]
    }
    set record [gelda::batch::json $path "agreement record"]
    if {![dict exists $record offset_error] || ![string is double -strict [dict get $record offset_error]]
            || [dict get $record offset_error] < 0} {
        error "agreement record $path has no offset_error"
    }
    return [dict create error [dict get $record offset_error] source $path]
}

proc gelda::size::target {max samples error} {
    return [expr {$max / ([band $samples] * (1.0 + $error))}]
}

# PICKS
# Each takes {name value} pairs and returns the pair it picks; a tie keeps the first.
proc gelda::size::greatest {pairs} {
    if {![llength $pairs]} {
        error "nothing to pick the greatest of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

proc gelda::size::least {pairs} {
    if {![llength $pairs]} {
        error "nothing to pick the least of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] < [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# Table lookups repeat across the search, so each is kept.
namespace eval gelda::size {
    variable looked [dict create]
}

proc gelda::size::look {path length vds vgs quantity} {
    variable looked
    set key [list $path $length $vds $vgs $quantity]
    if {![dict exists $looked $key]} {
        dict set looked $key [gelda::gmid::lookup $path $length $vds $vgs $quantity]
    }
    return [dict get $looked $key]
}

# CONTEXT
# The kit's facts, tables and floorplan that every evaluation reads.
proc gelda::size::context {kitname tables} {
    set kit [gelda::kit::load $kitname]
    set comparator [gelda::kit::comparator $kit]
    foreach name {gmid_nfet_tt.csv gmid_pfet_tt.csv threshold.csv pelgrom.csv capacitor.csv} {
        if {![file exists [file join $tables $name]]} {
            error "table [file join $tables $name] not found; run 'gelda characterise $kitname'"
        }
    }
    set floorplan [file join layout $kitname floorplan.tcl]
    if {![file exists $floorplan]} {
        error "floorplan $floorplan not found"
    }
    namespace eval ::gelda::floorplan {}
    uplevel #0 [list source $floorplan]
    set cox [expr {[look [file join $tables gmid_nfet_tt.csv] 4e-6 0.05 1.8 cgg_w] / 4e-6}]
    return [dict create kit $kit name $kitname tables $tables comparator $comparator \
        thresholds [thresholds [file join $tables threshold.csv]] cox $cox]
}

proc gelda::size::thresholds {path} {
    set table [gelda::table::read $path]
    set result [dict create]
    foreach row [dict get $table rows] {
        lassign [lmap name {device corner l_m vt_v} {lindex $row [gelda::table::column $table $name]}] \
            device corner length vt
        if {![string is double -strict $vt] || ![string is double -strict $length]} {
            error "$path: garbled row '[join $row ,]'"
        }
        dict set result $device $corner [format %.4g $length] $vt
    }
    return $result
}

proc gelda::size::threshold {context device corner length} {
    set key [format %.4g $length]
    if {![dict exists $context thresholds $device $corner $key]} {
        error "no threshold of $device at $corner, L = $length"
    }
    return [dict get $context thresholds $device $corner $key]
}

proc gelda::size::table {context device corner} {
    return [file join [dict get $context tables] gmid_${device}_$corner.csv]
}

# OPERATING POINT
# VGS of a device that carries a current at a VDS, from the gm/ID table, and the table's
# quantities there. Every figure is per device.
proc gelda::size::bias {context device corner width length current vds} {
    set path [table $context $device $corner]
    set density [expr {$current / $width}]
    set low 0.0
    set high 1.8
    if {[look $path $length $vds $high id_w] < $density} {
        error "$device of W = $width, L = $length cannot carry $current A at $corner"
    }
    for {set step 0} {$step < 18} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[look $path $length $vds $middle id_w] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {0.5 * ($low + $high)}]
    set result [dict create vgs $vgs]
    foreach quantity {gm_id cgg_w cdd_w} {
        dict set result $quantity [look $path $length $vds $vgs $quantity]
    }
    return $result
}

proc gelda::size::corner {context name} {
    return [gelda::kit::corner [dict get $context kit] $name]
}

proc gelda::size::corners {context} {
    return [dict keys [dict get $context kit corners]]
}

# The tail's current with LAT high and its drain half way down.
proc gelda::size::tail_current {context corner} {
    set tail [dict get $context comparator tail]
    set vdd [dict get [corner $context $corner] vdd]
    set path [table $context [dict get $tail device] $corner]
    return [expr {[dict get $tail width] *
        [look $path [dict get $tail length] [expr {$vdd / 2}] $vdd id_w]}]
}

proc gelda::size::pair_width {sizes} {
    return [expr {[dict get $sizes pair units] * [dict get $sizes pair fingers] *
        [dict get $sizes pair finger_width]}]
}

# Each input device at the start of integration: half the tail current, drain half way down.
proc gelda::size::pair_bias {context corner sizes} {
    set vdd [dict get [corner $context $corner] vdd]
    return [bias $context [dict get $context comparator pair] $corner [pair_width $sizes] \
        [dict get $sizes pair length] [expr {[tail_current $context $corner] / 2}] [expr {$vdd / 2}]]
}

# OFFSET
# sigma_vos^2 = [(A_VT^2 + (A_beta Vov/2)^2)/(W L) + sigma_latch^2/G_int^2 + sigma_inj^2] / alpha^2
# with Vov = 2/(gm/ID) of the pair and sigma_inj the reset switches' charge mismatch on the gate
# node. The pair integrates until its drains have fallen by the latch NMOS threshold and the
# latch outputs by the PMOS threshold, so G_int = (gm/ID) (VTn + |VTp|). alpha = Cs / (Cs + Cgg
# + Cpar) is set while the plates move, when the pair is off with its source precharged: its
# gate capacitance is taken at VGS = 0, which reads high, since the gate then sits below its
# source.
proc gelda::size::offset {context corner sizes} {
    set comparator [dict get $context comparator]
    set corner_facts [corner $context $corner]
    set vdd [dict get $corner_facts vdd]
    set pelgrom [file join [dict get $context tables] pelgrom.csv]
    set device [dict get $comparator pair]
    set width [pair_width $sizes]
    set length [dict get $sizes pair length]
    set bias [pair_bias $context $corner $sizes]
    set gm_id [dict get $bias gm_id]

    # pair
    set coefficients [gelda::pelgrom::coefficients $pelgrom $device $length]
    set overdrive [expr {2.0 / $gm_id}]
    set pair [expr {(pow([dict get $coefficients a_vt], 2) +
        pow([dict get $coefficients a_beta] * $overdrive / 2, 2)) / ($width * $length)}]

    # latch
    set latch [dict get $comparator latch_nmos]
    set latch_coefficients [gelda::pelgrom::coefficients $pelgrom [dict get $latch device] \
        [dict get $latch length]]
    set latch_sigma [expr {[dict get $latch_coefficients a_vt] /
        sqrt([dict get $latch width] * [dict get $latch length])}]
    set latch_p [dict get $comparator latch_pmos]
    set gain [expr {$gm_id * ([threshold $context [dict get $latch device] $corner [dict get $latch length]] +
        [threshold $context [dict get $latch_p device] $corner [dict get $latch_p length]])}]

    # gate node
    set cs [expr {[dict get $comparator units] * [gelda::capacitor::value \
        [file join [dict get $context tables] capacitor.csv] [dict get $corner_facts passives] \
        [dict get $sizes capacitor side] [dict get $sizes capacitor side]]}]
    set cgg [expr {$width * [look [table $context $device $corner] $length 0.05 0.0 cgg_w]}]
    set junctions 0.0
    set charge 0.0
    set vcm [expr {[dict get $comparator vcm] * $vdd}]
    dict for {switch facts} [dict get $comparator reset] {
        set path [table $context $switch $corner]
        set junctions [expr {$junctions + [dict get $facts width] *
            [look $path [dict get $facts length] $vcm 0.0 cdd_w]}]
        set a_vt [dict get [gelda::pelgrom::coefficients $pelgrom $switch [dict get $facts length]] a_vt]
        set area [expr {[dict get $facts width] * [dict get $facts length]}]
        set charge [expr {$charge + pow([dict get $context cox] * $a_vt / 2, 2) * $area}]
    }
    set parasitic [expr {[dict get $comparator wiring gate] + $junctions}]
    set node [expr {$cs + $cgg + $parasitic}]
    set alpha [expr {$cs / $node}]
    set injection [expr {sqrt($charge) / $node}]

    set sigma [expr {sqrt($pair + pow($latch_sigma / $gain, 2) + pow($injection, 2)) / $alpha}]
    return [dict create sigma $sigma pair [expr {sqrt($pair) / $alpha}] \
        latch [expr {$latch_sigma / $gain / $alpha}] injection [expr {$injection / $alpha}] \
        alpha $alpha gain $gain gm_id $gm_id cs $cs cgg $cgg parasitic $parasitic node $node]
}

# DECISION TIME
# LAT first pulls the common source down from its precharge until the tail, now in triode,
# carries what the pair passes with its gates near VCM. From then each side carries half that
# current: the drains fall by the latch NMOS threshold, then drains and outputs together by the
# PMOS threshold, the latch regenerates from the integrated difference to half the supply, and
# the output stages follow.
proc gelda::size::source_level {context corner sizes node} {
    set comparator [dict get $context comparator]
    set vdd [dict get [corner $context $corner] vdd]
    set tail [dict get $comparator tail]
    set tail_path [table $context [dict get $tail device] $corner]
    set pair_path [table $context [dict get $comparator pair] $corner]
    set vcm [expr {[dict get $comparator vcm] * $vdd}]
    set width [pair_width $sizes]
    set length [dict get $sizes pair length]
    set droop 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set gate [expr {$vcm - $droop}]
        set low 0.05
        set high [expr {$gate - 0.05}]
        for {set step 0} {$step < 18} {incr step} {
            set level [expr {0.5 * ($low + $high)}]
            set sink [expr {[dict get $tail width] * [look $tail_path [dict get $tail length] \
                $level $vdd id_w]}]
            set drawn [expr {2 * $width * [look $pair_path $length [expr {$vdd / 2}] \
                [expr {$gate - $level}] id_w]}]
            if {$sink < $drawn} {
                set low $level
            } else {
                set high $level
            }
        }
        set level [expr {0.5 * ($low + $high)}]
        set droop [expr {[channel_charge $pair_path $length [expr {$vdd / 2}] [expr {$gate - $level}]] *
            $width / $node}]
    }
    return [dict create level $level current [expr {[dict get $tail width] * [look \
        $tail_path [dict get $tail length] $level $vdd id_w]}] vgs [expr {$gate - $level}] droop $droop]
}

# The charge per width that a device's gate takes from VGS = 0 to a VGS, beyond what its
# capacitance at VGS = 0 holds. On the floating gate it comes from Cs, which pulls the gate down.
proc gelda::size::channel_charge {path length vds vgs} {
    set steps 8
    set base [look $path $length $vds 0.0 cgg_w]
    set charge 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set level [expr {($step + 0.5) * $vgs / $steps}]
        set charge [expr {$charge + ([look $path $length $vds $level cgg_w] - $base) * $vgs / $steps}]
    }
    return $charge
}

proc gelda::size::decision {context corner sizes {input {}}} {
    if {$input eq ""} {
        set input $gelda::size::input
    }
    set comparator [dict get $context comparator]
    set vdd [dict get [corner $context $corner] vdd]
    set width [pair_width $sizes]
    set length [dict get $sizes pair length]
    set offset [offset $context $corner $sizes]
    set source [source_level $context $corner $sizes [dict get $offset node]]
    set half [expr {[dict get $source current] / 2}]
    set latch_n [dict get $comparator latch_nmos]
    set latch_p [dict get $comparator latch_pmos]
    set precharge [dict get $comparator precharge]
    set path_n [table $context nfet $corner]
    set path_p [table $context pfet $corner]
    set pair_path [table $context [dict get $comparator pair] $corner]
    set mid [expr {$vdd / 2}]
    set gm_id [look $pair_path $length $mid [dict get $source vgs] gm_id]

    # node capacitances
    set common [expr {$width * ([look $pair_path $length $mid [dict get $source vgs] cgg_w] +
        [look $pair_path $length $mid 0.0 cdd_w])}]
    set drain [expr {$width * [look $pair_path $length $mid [dict get $source vgs] cdd_w] +
        [dict get $latch_n width] * [look $path_n [dict get $latch_n length] $mid 0.0 cdd_w] +
        [dict get $precharge width] * [look $path_p [dict get $precharge length] $mid 0.0 cdd_w] +
        [dict get $comparator wiring drain]}]
    set output [expr {[dict get $latch_n width] * [look $path_n [dict get $latch_n length] $mid 0.0 cdd_w] +
        [dict get $latch_p width] * [look $path_p [dict get $latch_p length] $mid 0.0 cdd_w] +
        [dict get $precharge width] * [look $path_p [dict get $precharge length] $mid 0.0 cdd_w] +
        [dict get $latch_n width] * [look $path_n [dict get $latch_n length] $mid $mid cgg_w] +
        [dict get $latch_p width] * [look $path_p [dict get $latch_p length] $mid $mid cgg_w] +
        [inverter_input $context $corner] + [dict get $comparator wiring output]}]

    # common source
    set tail [dict get $comparator tail]
    set saturated [expr {[dict get $tail width] * [look [table $context \
        [dict get $tail device] $corner] [dict get $tail length] $mid $vdd id_w]}]
    set fall [expr {$common * ($vdd - [dict get $source level]) / $saturated}]

    # integration
    set vtn [threshold $context nfet $corner [dict get $latch_n length]]
    set vtp [threshold $context pfet $corner [dict get $latch_p length]]
    set integration [expr {($drain * $vtn + ($drain + $output) * $vtp) / $half}]

    # regeneration
    set gm_n [expr {$half * [dict get [bias $context nfet $corner [dict get $latch_n width] \
        [dict get $latch_n length] $half $mid] gm_id]}]
    set gm_p [expr {$half * [dict get [bias $context pfet $corner [dict get $latch_p width] \
        [dict get $latch_p length] $half $mid] gm_id]}]
    set tau [expr {$output / ($gm_n + $gm_p)}]
    set alpha [dict get $offset alpha]
    set start [expr {$alpha * $gm_id * ($vtn + $vtp) * $input}]
    set regeneration [expr {$tau * log($mid / $start)}]

    # output stages
    set stages [expr {[dict get $comparator stages] * [stage_delay $context $corner]}]
    set total [expr {$fall + $integration + $regeneration + $stages}]
    return [dict create time $total fall $fall integration $integration regeneration $regeneration \
        stages $stages tau $tau current $half source [dict get $source level] \
        droop [dict get $source droop] drain $drain \
        output $output common $common]
}

proc gelda::size::inverter_input {context corner} {
    set vdd [dict get [corner $context $corner] vdd]
    set total 0.0
    dict for {device facts} [dict get $context comparator inverter] {
        set total [expr {$total + [dict get $facts width] * [look \
            [table $context $device $corner] [dict get $facts length] [expr {$vdd / 2}] [expr {$vdd / 2}] cgg_w]}]
    }
    return $total
}

# One inverter of the output logic driving another: its input capacitance charged by the mean
# of its two devices' currents over half the supply.
proc gelda::size::stage_delay {context corner} {
    set vdd [dict get [corner $context $corner] vdd]
    set load [expr {2 * [inverter_input $context $corner]}]
    set current 0.0
    dict for {device facts} [dict get $context comparator inverter] {
        set current [expr {$current + 0.5 * [dict get $facts width] * [look \
            [table $context $device $corner] [dict get $facts length] [expr {$vdd / 2}] $vdd id_w]}]
    }
    return [expr {$load * $vdd / 2 / $current}]
}

# WORST CORNERS
proc gelda::size::worst_offset {context sizes} {
    set pairs {}
    foreach corner [corners $context] {
        lappend pairs [list $corner [dict get [offset $context $corner $sizes] sigma]]
    }
    return [greatest $pairs]
}

# True when the offset meets the target at every corner. The corner that failed last is tried
# first, so that most sizes that fail cost one evaluation.
namespace eval gelda::size {
    variable failing {}
}

proc gelda::size::meets {context sizes target} {
    variable failing
    set order [corners $context]
    if {$failing in $order} {
        set order [linsert [lsearch -all -inline -not -exact $order $failing] 0 $failing]
    }
    foreach corner $order {
        if {[dict get [offset $context $corner $sizes] sigma] > $target} {
            set failing $corner
            return 0
        }
    }
    return 1
}

proc gelda::size::worst_decision {context sizes} {
    set pairs {}
    foreach corner [corners $context] {
        lappend pairs [list $corner [dict get [decision $context $corner $sizes] time]]
    }
    return [greatest $pairs]
}

# AREA
proc gelda::size::area {sizes} {
    gelda::floorplan::check $sizes
    lassign [gelda::floorplan::outline $sizes] width height
    return [expr {$width * $height * 1e-12}]
}

# SEARCH
# For every length and plate side the least total pair width that meets the target at its worst
# corner, by bisection on a 0.01 um finger grid; every finger count that gives that width within
# the finger range is a candidate. The least area wins, then the least gate area, then the least
# plate side, among candidates that also meet the decision share. Lengths and sides are taken in
# the order of the area their smallest pair would need, and the search stops where that bound
# passes the best area found.
proc gelda::size::sizes {context length fingers finger_width side} {
    set comparator [dict get $context comparator]
    return [dict create \
        pair [dict create model [dict get $context kit transistors [dict get $comparator pair] model] \
            finger_width $finger_width length $length fingers $fingers units [dict get $comparator units]] \
        capacitor [dict create model [dict get $context kit capacitor model] side $side \
            units [dict get $comparator units]]]
}

# True when the first key {area gate side} is smaller than the second.
proc gelda::size::before {first second} {
    foreach a $first b $second {
        if {$a < $b - 1e-6 * abs($b)} {
            return 1
        }
        if {$a > $b + 1e-6 * abs($b)} {
            return 0
        }
    }
    return 0
}

proc gelda::size::search {context target} {
    variable decision_share
    set search [dict get $context comparator search]
    lassign [dict get $search finger_width] narrow wide
    set units [dict get $context comparator units]
    set fingers [dict get $search fingers]
    set grid [expr {1e-8 * $units}]

    # bounds
    set combinations {}
    foreach length [dict get $search lengths] {
        foreach side [dict get $search sides] {
            set smallest [sizes $context $length [lindex $fingers 0] $narrow $side]
            if {![catch {area $smallest} bound]} {
                lappend combinations [list $length $side $bound]
            }
        }
    }
    set combinations [lsort -real -index 2 $combinations]

    set chosen {}
    set key {}
    set candidates 0
    set tried 0
    foreach combination $combinations {
        lassign $combination length side bound
        if {[llength $key] && $bound > [lindex $key 0] * (1 + 1e-6)} {
            break
        }
        incr tried
        # total width in grid steps of one finger of the widest count
        set low [expr {int(round($units * [lindex $fingers 0] * $narrow / $grid))}]
        set high [expr {int(round($units * [lindex $fingers end] * $wide / $grid))}]
        set meets [list apply {{context target length side grid units width} {
            set sizes [gelda::size::sizes $context $length 1 [expr {$width * $grid / $units}] $side]
            return [gelda::size::meets $context $sizes $target]
        }} $context $target $length $side $grid $units]
        if {![{*}$meets $high]} {
            continue
        }
        if {[{*}$meets $low]} {
            set high $low
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$meets $middle]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        foreach count $fingers {
            set steps [expr {int(ceil(double($high) / $count))}]
            set finger_width [expr {$steps * $grid / $units}]
            if {$finger_width < $narrow - 1e-12 || $finger_width > $wide + 1e-12} {
                continue
            }
            set sizes [sizes $context $length $count $finger_width $side]
            if {[catch {area $sizes} area]} {
                continue
            }
            incr candidates
            set candidate [list $area [expr {[pair_width $sizes] * $length}] $side]
            if {[llength $key] && ![before $candidate $key]} {
                continue
            }
            if {[lindex [worst_decision $context $sizes] 1] <= $decision_share} {
                set chosen $sizes
                set key $candidate
            }
        }
    }
    if {!$candidates} {
        error "no size within the search meets an offset sigma of [format %.3f [expr {$target * 1e3}]] mV"
    }
    if {![llength $key]} {
        error "no size that meets the offset target decides within [format %.1f [expr {$decision_share * 1e9}]] ns"
    }
    return [dict create sizes $chosen candidates $candidates searched $tried]
}

# BUDGET
# The stage's split of the specification's totals (Gelda architecture, Budgets). Each line's
# parts must add up to its total.
namespace eval gelda::size {
    variable budget {
        threshold {ladder 0.6e-3 comparator 1.0e-3 kickback 0.5e-3 bisection 0.05e-3 margin 1.85e-3}
        settling {decision 20e-9 analog 80e-9}
        area {comparators 2500e-12 ladder_mux 1250e-12 rings 1250e-12}
    }
    variable comparators 4
}

proc gelda::size::totals {path} {
    variable budget
    set totals [dict create threshold {} settling {} area {}]
    foreach table [toml $path] {
        lassign $table kind fields
        if {$kind ne "spec" || ![dict exists $fields name] || ![dict exists $fields max]} {
            continue
        }
        switch -regexp -- [dict get $fields name] {
            {^threshold_v4$} {dict set totals threshold [expr {[dict get $fields max] * 1e-3}]}
            {^settle_vl$} {dict set totals settling [expr {[dict get $fields max] * 1e-9}]}
        }
    }
    dict set totals area 5000e-12
    foreach line {threshold settling} {
        if {[dict get $totals $line] eq ""} {
            error "specification $path has no row for the $line budget"
        }
    }
    dict for {line parts} $budget {
        set sum 0.0
        dict for {part value} $parts {
            set sum [expr {$sum + $value}]
        }
        if {abs($sum - [dict get $totals $line]) > 1e-6 * [dict get $totals $line]} {
            error "the $line budget adds up to $sum, not [dict get $totals $line]"
        }
    }
    return $totals
}

# JSON
# Nested dicts to JSON, numbers as numbers. A value is written as an object only where its path
# of keys, joined by '/', is named in objects, so that a string never passes for an object.
proc gelda::size::json {value objects {path ""} {indent ""}} {
    set inner "$indent  "
    set lines {}
    dict for {key item} $value {
        set where [string trimleft $path/$key /]
        if {$where in $objects} {
            set text [json $item $objects $where $inner]
        } elseif {[string is double -strict $item]} {
            set text [format %.6g $item]
        } else {
            set text "\"[string map {\\ \\\\ \" \\\"} $item]\""
        }
        lappend lines "$inner\"$key\": $text"
    }
    return "\{\n[join $lines ,\n]\n$indent\}"
}

proc gelda::size::save {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle $text
    close $handle
    file rename -force $path.new $path
}

# Where a fresh record of the sizing departs from the committed one: a key on one side only,
# another text, or numbers further apart than the relative tolerance. objects names the keys
# that hold records, as in json.
proc gelda::size::differences {committed fresh objects tolerance {path ""}} {
    set found {}
    foreach key [lsort -unique [concat [dict keys $committed] [dict keys $fresh]]] {
        set where [string trimleft $path/$key /]
        if {![dict exists $fresh $key]} {
            lappend found "$where is missing"
            continue
        }
        if {![dict exists $committed $key]} {
            lappend found "$where is new"
            continue
        }
        set old [dict get $committed $key]
        set new [dict get $fresh $key]
        if {$where in $objects} {
            lappend found {*}[differences $old $new $objects $tolerance $where]
        } elseif {[string is double -strict $old] && [string is double -strict $new]} {
            if {abs($new - $old) > $tolerance * max(abs($old), abs($new))} {
                lappend found "$where moved from $old to $new"
            }
        } elseif {$old ne $new} {
            lappend found "$where was '$old', is '$new'"
        }
    }
    return $found
}

# The keys of predicted.json that hold records.
proc gelda::size::predicted_objects {corners} {
    return [concat {offset_sigma offset_corners decision_corners} \
        [lmap corner $corners {string cat offset_corners/ $corner}]]
}

# PREDICTIONS
# Every figure the sizes give: offset at each corner and break, decision time at each corner,
# and the floorplan's outline.
proc gelda::size::predict {context sizes} {
    set offsets [dict create]
    set times [dict create]
    foreach corner [corners $context] {
        set offset [offset $context $corner $sizes]
        dict set offsets $corner [dict filter $offset key sigma pair latch injection alpha gain]
        dict set times $corner [dict get [decision $context $corner $sizes] time]
    }
    lassign [worst_offset $context $sizes] offset_corner sigma
    lassign [worst_decision $context $sizes] decision_corner time
    set breaks [dict create]
    foreach index {1 2 3 4 5 6 7} {
        dict set breaks v$index $sigma
    }
    gelda::floorplan::check $sizes
    lassign [gelda::floorplan::outline $sizes] width height
    return [dict create offset_sigma $breaks offset_corner $offset_corner offset_corners $offsets \
        decision_time $time decision_corner $decision_corner decision_corners $times \
        area_um2 [expr {$width * $height}] width_um $width height_um $height]
}

# RUN
proc gelda::size::run {kitname args} {
    variable decision_share
    variable comparators
    set options [dict merge [list -tables [file join tables $kitname] \
        -spec [file join signoff stage1_$kitname.limits.toml] -out [file join design $kitname] \
        -agreement [file join design $kitname agreement.json] -target {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-tables -spec -out -agreement -target}} {
            error "unknown option '$key' (known: -tables, -spec, -out, -agreement, -target)"
        }
    }
    set command [concat gelda size $kitname $args]
    set context [context $kitname [dict get $options -tables]]
    set totals [totals [dict get $options -spec]]
    set limit [offset_limit [dict get $options -spec]]
    set margin [margin [dict get $options -agreement]]
    if {[dict get $options -target] eq ""} {
        set target [target [dict get $limit max] [dict get $limit samples] [dict get $margin error]]
        set basis [format "%s at most %.2f mV over %d samples, band %.3f, prediction error %.3f (%s)" \
            [dict get $limit row] [expr {[dict get $limit max] * 1e3}] [dict get $limit samples] \
            [band [dict get $limit samples]] [dict get $margin error] [dict get $margin source]]
    } else {
        set target [dict get $options -target]
        if {![string is double -strict $target] || $target <= 0 || $target > 0.1} {
            error "target '$target' is not an offset sigma in V"
        }
        set basis "given on the command line"
    }

    set found [search $context $target]
    set sizes [dict get $found sizes]
    set predicted [predict $context $sizes]

    # budget split
    variable budget
    puts "budget of the stage for $kitname"
    set parts {}
    dict for {part value} [dict get $budget threshold] {
        lappend parts [format "%s %.2f" $part [expr {$value * 1e3}]]
    }
    puts [format "  threshold error %.1f mV: %s mV" [expr {[dict get $totals threshold] * 1e3}] [join $parts {, }]]
    puts [format "  settling %.0f ns: decision %.0f ns (C1 and the flash %.0f ns each), analog %.0f ns" \
        [expr {[dict get $totals settling] * 1e9}] [expr {[dict get $budget settling decision] * 1e9}] \
        [expr {$decision_share * 1e9}] [expr {[dict get $budget settling analog] * 1e9}]]
    puts [format "  area %.0f um2: comparators %.0f um2 (%d, %.0f um2 each), ladder and mux %.0f um2, rings and routing %.0f um2" \
        [expr {[dict get $totals area] * 1e12}] [expr {[dict get $budget area comparators] * 1e12}] \
        $comparators [expr {[dict get $budget area comparators] * 1e12 / $comparators}] \
        [expr {[dict get $budget area ladder_mux] * 1e12}] [expr {[dict get $budget area rings] * 1e12}]]
    puts [format "  offset sigma target %.3f mV: %s" [expr {$target * 1e3}] $basis]
    puts "comparator for $kitname"
    puts [format "  pair %d x %d fingers of %.2f um x %.2f um a side, plates %d of %.1f um x %.1f um a side" \
        [dict get $sizes pair units] [dict get $sizes pair fingers] \
        [expr {[dict get $sizes pair finger_width] * 1e6}] [expr {[dict get $sizes pair length] * 1e6}] \
        [dict get $sizes capacitor units] [expr {[dict get $sizes capacitor side] * 1e6}] \
        [expr {[dict get $sizes capacitor side] * 1e6}]]
    puts [format "  offset sigma %.3f mV at %s, decision %.2f ns at %s, area %.1f um2 (%.2f um x %.2f um)" \
        [expr {[dict get $predicted offset_sigma v1] * 1e3}] [dict get $predicted offset_corner] \
        [expr {[dict get $predicted decision_time] * 1e9}] [dict get $predicted decision_corner] \
        [dict get $predicted area_um2] [dict get $predicted width_um] [dict get $predicted height_um]]
    puts "  [dict get $found candidates] candidates from [dict get $found searched] lengths and plate sides"

    # files
    set out [dict get $options -out]
    set header [dict create generated "$command; do not edit" kit $kitname \
        cell [dict get $context comparator cell]]
    save [file join $out sizes.json] [json [dict merge $header $sizes] {pair capacitor}]
    set record [dict merge $header [dict create target $target] $predicted]
    save [file join $out predicted.json] [json $record [predicted_objects [corners $context]]]
    return [dict create sizes $sizes predicted $predicted target $target]
}
