namespace eval gelda::size {
    variable comparator_supply 3.5e-6 ;# each comparator's share of the supply row (R27)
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
# carries what the pair passes with its gates near VCM, less the droop of the floating gates.
# The tail then passes the pair's inversion charge and the drains fall by the latch NMOS
# threshold. From there the NMOS latch regenerates the drains' integrated difference to half the
# supply, and the output logic follows.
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
    for {set pass 0} {$pass < 6} {incr pass} {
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
        set droop [expr {[gate_charge $pair_path $length [expr {$vdd / 2}] [expr {$gate - $level}]] *
            $width / $node}]
    }
    set vgs [expr {$gate - $level}]
    return [dict create level $level current [expr {[dict get $tail width] * [look \
        $tail_path [dict get $tail length] $level $vdd id_w]}] vgs $vgs droop $droop \
        channel [expr {$width * [channel_charge $pair_path $length [expr {$vdd / 2}] $vgs]}]]
}

# The charge per width that a device's gate takes from VGS = 0 to a VGS. The pair is off while
# its source sits at VDD, so as the source falls the gate takes all of it from Cs, which pulls
# the gate down. The coupling through the overlaps while VGS is still negative is left out.
proc gelda::size::gate_charge {path length vds vgs} {
    set steps 8
    set charge 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set level [expr {($step + 0.5) * $vgs / $steps}]
        set charge [expr {$charge + [look $path $length $vds $level cgg_w] * $vgs / $steps}]
    }
    return $charge
}

# The part of that charge beyond what the capacitance at VGS = 0 holds: the inversion charge,
# whose electrons enter the channel through the source, so the tail passes it.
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

# One side of the pair in triode with its drain near the source, as it sits while the latch
# regenerates.
proc gelda::size::pair_resistance {path length width vgs} {
    set vds 0.05
    return [expr {$vds / ($width * [look $path $length $vds $vgs id_w])}]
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
    set tail [dict get $comparator tail]
    set latch_n [dict get $comparator latch_nmos]
    set latch_p [dict get $comparator latch_pmos]
    set precharge [dict get $comparator precharge]
    set path_n [table $context nfet $corner]
    set path_p [table $context pfet $corner]
    set pair_path [table $context [dict get $comparator pair] $corner]
    set tail_path [table $context [dict get $tail device] $corner]
    set mid [expr {$vdd / 2}]
    set gm_id [look $pair_path $length $mid [dict get $source vgs] gm_id]

    # node capacitances
    set common [expr {$width * [look $pair_path $length $mid 0.0 cdd_w] +
        [dict get $tail width] * [look $tail_path [dict get $tail length] $mid 0.0 cdd_w] +
        [dict get $precharge width] * [look $path_p [dict get $precharge length] $mid 0.0 cdd_w] +
        [dict get $comparator wiring source]}]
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
    # The time counts from LAT at half the supply, so the tail's gate is still rising over the
    # second half of the edge.
    set saturated [expr {[dict get $tail width] * [look $tail_path [dict get $tail length] $mid $vdd id_w]}]
    set edge [expr {[dict get $comparator edge] / 2}]
    set steps 8
    set rising 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set gate [expr {$mid + ($step + 0.5) * ($vdd - $mid) / $steps}]
        set rising [expr {$rising + [dict get $tail width] *
            [look $tail_path [dict get $tail length] $mid $gate id_w] / $steps}]
    }
    set charge [expr {$common * ($vdd - [dict get $source level])}]
    if {$rising * $edge >= $charge} {
        set fall [expr {$charge / $rising}]
    } else {
        set fall [expr {$edge + ($charge - $rising * $edge) / $saturated}]
    }

    # integration
    set vtn [threshold $context nfet $corner [dict get $latch_n length]]
    set integration [expr {([dict get $source channel] + $drain * $vtn) / $half}]

    # regeneration
    # The drains and outputs first fall together by |VTp| before the PMOS latch turns on. Meanwhile
    # the latch NMOS carries the outputs' share of the side's current, and its difference moves
    # both nodes, over the pair in triode. Once the drains sit on the source, the whole side's
    # current flows in the latch NMOS, which regenerates the outputs alone. The PMOS latch is then
    # only at its threshold and is left out.
    set vtp [threshold $context pfet $corner [dict get $latch_p length]]
    set moving [expr {$output + $drain}]
    set share [expr {$half * $output / $moving}]
    set gm_share [expr {$share * [dict get [bias $context nfet $corner [dict get $latch_n width] \
        [dict get $latch_n length] $share $mid] gm_id]}]
    set resistance [pair_resistance $pair_path $length $width [dict get $source vgs]]
    set tau [expr {$moving * (1 + $gm_share * $resistance) / $gm_share}]
    set together [expr {$moving * $vtp / $half}]
    set alpha [dict get $offset alpha]
    set start [expr {$alpha * $gm_id * $vtn * $input}]
    if {$tau * log($mid / $start) <= $together} {
        set regeneration [expr {$tau * log($mid / $start)}]
        set late 0.0
    } else {
        set gm_n [expr {$half * [dict get [bias $context nfet $corner [dict get $latch_n width] \
            [dict get $latch_n length] $half $mid] gm_id]}]
        set late [expr {$output * (1 + $gm_n * $resistance) / $gm_n}]
        set regeneration [expr {$together + $late * log($mid / ($start * exp($together / $tau)))}]
    }

    # output logic
    set stages [logic_delay $context $corner]
    set total [expr {$fall + $integration + $regeneration + $stages}]
    return [dict create time $total fall $fall integration $integration regeneration $regeneration \
        stages $stages tau $tau current $half source [dict get $source level] \
        droop [dict get $source droop] drain $drain output $output common $common \
        channel [dict get $source channel] resistance $resistance late $late together $together]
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

# The path from a latch output to D and DB apart: its inverter pulls up the SR latch's and the
# completion gate's NOR inputs, one NOR pulls its output down, and the other then pulls up
# through its two PMOS in series. Each node swings half the supply on its load: gate inputs,
# drains, wiring, and the coupling of D to DB twice, since the two move apart.
proc gelda::size::logic_delay {context corner} {
    set comparator [dict get $context comparator]
    set vdd [dict get [corner $context $corner] vdd]
    set mid [expr {$vdd / 2}]
    set wiring [dict get $comparator wiring]
    foreach gate {inverter nor} {
        foreach type {nfet pfet} {
            set facts [dict get $comparator $gate $type]
            set path [table $context $type $corner]
            set ${gate}_${type} [dict create \
                input [expr {[dict get $facts width] * [look $path [dict get $facts length] $mid $mid cgg_w]}] \
                drain [expr {[dict get $facts width] * [look $path [dict get $facts length] $mid 0.0 cdd_w]}] \
                current [expr {[dict get $facts width] * [look $path [dict get $facts length] $mid $vdd id_w]}]]
        }
    }
    set nor_input [expr {[dict get $nor_nfet input] + [dict get $nor_pfet input]}]
    set inverted [expr {[dict get $wiring logic] + 2 * $nor_input + [dict get $inverter_nfet drain] +
        [dict get $inverter_pfet drain]}]
    set latched [expr {[dict get $comparator load] + [dict get $wiring latch] + 2 * [dict get $wiring cross] +
        $nor_input + 2 * [dict get $nor_nfet drain] + [dict get $nor_pfet drain]}]
    return [expr {$mid * ($inverted / [dict get $inverter_pfet current] + $latched / [dict get $nor_nfet current] +
        $latched / (0.5 * [dict get $nor_pfet current]))}]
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

# The sizes of least pair width that meet the target at one length and plate side, one for
# every finger count that gives that width within the finger range and fits the floorplan.
# The width is bisected in grid steps of one finger of the widest count.
proc gelda::size::least_sizes {context target length side} {
    set search [dict get $context comparator search]
    lassign [dict get $search finger_width] narrow wide
    set units [dict get $context comparator units]
    set fingers [dict get $search fingers]
    set grid [expr {1e-8 * $units}]
    set low [expr {int(round($units * [lindex $fingers 0] * $narrow / $grid))}]
    set high [expr {int(round($units * [lindex $fingers end] * $wide / $grid))}]
    set meets [list apply {{context target length side grid units width} {
        set sizes [gelda::size::sizes $context $length 1 [expr {$width * $grid / $units}] $side]
        return [gelda::size::meets $context $sizes $target]
    }} $context $target $length $side $grid $units]
    if {![{*}$meets $high]} {
        return {}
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
    set found {}
    foreach count $fingers {
        set steps [expr {int(ceil(double($high) / $count))}]
        set finger_width [expr {$steps * $grid / $units}]
        if {$finger_width < $narrow - 1e-12 || $finger_width > $wide + 1e-12} {
            continue
        }
        set sizes [sizes $context $length $count $finger_width $side]
        if {[catch {area $sizes}]} {
            continue
        }
        lappend found $sizes
    }
    return $found
}

# SUPPLY TARGET
# The least comparator supply at a corner over every length and plate side of the search, each
# at its least pair width that meets the offset target. Returns the supply and its sizes, or
# an empty list where no size meets the target.
proc gelda::size::least_supply {context target corner} {
    set search [dict get $context comparator search]
    set best {}
    foreach length [dict get $search lengths] {
        foreach side [dict get $search sides] {
            foreach sizes [least_sizes $context $target $length $side] {
                set current [dict get [gelda::supply::comparator $context $corner $sizes] current]
                if {![llength $best] || $current < [lindex $best 0]} {
                    set best [list $current $sizes]
                }
            }
        }
    }
    return $best
}

proc gelda::size::search {context target} {
    variable decision_share
    set search [dict get $context comparator search]
    set narrow [lindex [dict get $search finger_width] 0]
    set fingers [dict get $search fingers]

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
        foreach sizes [least_sizes $context $target $length $side] {
            set area [area $sizes]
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
# of keys, joined by '/', is named in objects, so that a string never passes for an object. A
# path named with [] after it holds a list of numbers or texts, and with [{}] a list of objects.
proc gelda::size::json {value objects {path ""} {indent ""}} {
    set inner "$indent  "
    set lines {}
    dict for {key item} $value {
        set where [string trimleft $path/$key /]
        if {"$where\[\]" in $objects || "$where\[\{\}\]" in $objects} {
            set text [items $item $objects $where $inner]
        } elseif {$where in $objects} {
            set text [json $item $objects $where $inner]
        } else {
            set text [scalar $item]
        }
        lappend lines "$inner\"$key\": $text"
    }
    return "\{\n[join $lines ,\n]\n$indent\}"
}

proc gelda::size::items {values objects path indent} {
    set inner "$indent  "
    if {![llength $values]} {
        return "\[\]"
    }
    set lines {}
    foreach item $values {
        if {"$path\[\{\}\]" in $objects} {
            lappend lines "$inner[json $item $objects "$path\[\{\}\]" $inner]"
        } else {
            lappend lines "$inner[scalar $item]"
        }
    }
    return "\[\n[join $lines ,\n]\n$indent\]"
}

proc gelda::size::scalar {item} {
    if {[string is double -strict $item]} {
        return [format %.6g $item]
    }
    return "\"[string map {\\ \\\\ \" \\\"} $item]\""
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
        lappend found {*}[difference [dict get $committed $key] [dict get $fresh $key] $objects \
            $tolerance $where]
    }
    return $found
}

proc gelda::size::difference {old new objects tolerance where} {
    set listed [expr {"$where\[\]" in $objects}]
    set records [expr {"$where\[\{\}\]" in $objects}]
    if {$listed || $records} {
        if {[llength $old] != [llength $new]} {
            return [list "$where has [llength $new] items, not [llength $old]"]
        }
        set found {}
        set index 0
        foreach first $old second $new {
            if {$records} {
                set lines [differences $first $second $objects $tolerance "$where\[\{\}\]"]
            } else {
                set lines [difference $first $second {} $tolerance "$where\[\]"]
            }
            foreach line $lines {
                lappend found [string map [list "$where\[\{\}\]" "$where\[$index\]" \
                    "$where\[\]" "$where\[$index\]"] $line]
            }
            incr index
        }
        return $found
    }
    if {$where in $objects} {
        return [differences $old $new $objects $tolerance $where]
    }
    if {[string is double -strict $old] && [string is double -strict $new]} {
        if {abs($new - $old) > $tolerance * max(abs($old), abs($new))} {
            return [list "$where moved from $old to $new"]
        }
        return {}
    }
    if {$old ne $new} {
        return [list "$where was '$old', is '$new'"]
    }
    return {}
}

# The keys of predicted.json that hold records.
proc gelda::size::predicted_objects {corners} {
    return [concat {offset_sigma offset_corners decision_corners supply} \
        [lmap corner $corners {string cat offset_corners/ $corner}] \
        {stage stage/ladder stage/ladder/rt_card stage/ladder/rt_sim {stage/ladder/taps[]}
        {stage/ladder/sigmas[]} stage/mux stage/settle {stage/settle/worst_step[]} stage/supply stage/timeline stage/line {stage/line/worst_step[]}} \
        [lmap corner $corners {string cat stage/timeline/ $corner}]]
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

# STAGE
# The ladder and mux are sized together through the settling model of the two 1 pF loads. The
# muxes close when the stage's time line at ss_cold allows (R23, R28), which itself depends on
# RT through the reference settling. The loads must settle within the settle row, and the
# chosen mux is the one that lets the ladder's RT at ss_cold be largest, so that the fast
# corner draws least. RT is then taken a margin below that largest value. A tap's
# mismatch sigma is held to half of the 2 mV offset row, so that it widens the spread of a
# comparator at that row by at most 12 % in quadrature.
namespace eval gelda::size {
    variable stage {
        closes {10e-9 20e-9 30e-9 40e-9 50e-9 60e-9}
        muxes {1e3 2e3 4e3}
        targets {600 800 1000 1250 1500 2000 2500 3000 4000 5000}
        load 1e-12
        tolerance 2e-3
        first_rt 20e3
        margin 0.05
        corner ss_cold
        tap_sigma 1e-3
    }
}

# The input capacitance of one comparator plate at a corner.
proc gelda::size::plate {context sizes corner} {
    set facts [corner $context $corner]
    return [expr {[dict get $context comparator units] * [gelda::capacitor::value \
        [file join [dict get $context tables] capacitor.csv] [dict get $facts passives] \
        [dict get $sizes capacitor side] [dict get $sizes capacitor side]]}]
}

# Every tap carries one comparator plate and the open ends of a mux-side selector and a
# reference selector, taken at the mux-side selector's size until the reference path is sized.
# V4 carries C1's plate and both extenders.
proc gelda::size::tap_capacitances {switches record breaks plate corner} {
    set first [dict get $record first]
    set taps {}
    foreach level $breaks {
        set end [gelda::mux::junction $switches $first off $level $corner]
        lappend taps [expr {$plate + 2.0 * $end}]
    }
    return $taps
}

# The settling network of one mux record: selector or extender, then the 4:1 switch.
proc gelda::size::stage_network {shares fs rt taps load record} {
    lassign [dict get $record settle] first bound
    set extended [list [list [lindex $first 0] [dict get $record nodes extender capacitance]] $bound]
    set through [list $first $bound]
    set paths [dict create]
    for {set tap 0} {$tap <= 7} {incr tap} {
        dict set paths VL$tap [expr {$tap in {0 4} ? $extended : $through}]
    }
    for {set tap 1} {$tap <= 8} {incr tap} {
        dict set paths VH$tap [expr {$tap in {4 8} ? $extended : $through}]
    }
    return [dict create shares $shares rt $rt fs $fs taps $taps load $load paths $paths]
}

# The mux of greatest RT, or the least area among those within 1 % of it. Ties keep the first.
proc gelda::size::choose_mux {rows} {
    if {![llength $rows]} {
        error "no mux candidate meets any path target"
    }
    set best {}
    foreach row $rows {
        foreach key {rt area} {
            if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]
                    || [dict get $row $key] <= 0} {
                error "mux candidate has no positive $key: '$row'"
            }
        }
        if {$best eq "" || [dict get $row rt] > [dict get $best rt]} {
            set best $row
        }
    }
    set chosen {}
    foreach row $rows {
        if {[dict get $row rt] >= 0.99 * [dict get $best rt]
                && ($chosen eq "" || [dict get $row area] < [dict get $chosen area])} {
            set chosen $row
        }
    }
    return $chosen
}

# The timing facts of one mux record: its selector gate, a driver for the three reference
# selectors, and the load and driver of the 4:1 switches' heavier control, sized as the mux
# sizes its own.
proc gelda::size::stage_design {context record} {
    set kit [dict get $context kit]
    set tables [dict get $context tables]
    set switches [file join $tables switch.csv]
    set first [dict get $record first]
    set parts [dict create selector $first extender $first bound [dict get $record bound] \
        dummy [dict get $record dummy]]
    set nets [gelda::mux::nets $parts]
    set load [expr {max([gelda::mux::net_load $switches $gelda::mux::corner [dict get $nets S]],
        [gelda::mux::net_load $switches $gelda::mux::corner [dict get $nets S_B]])}]
    set driver [gelda::mux::driver $kit $tables $load]
    return [dict create selector $first selector_driver [gelda::timeline::selector_driver $context $first] \
        mux_load $load mux_driver [dict create nwidth [dict get $driver nwidth] pwidth [dict get $driver pwidth]]]
}

# The supply row's limit, read from the specification.
proc gelda::size::supply_limit {path} {
    foreach table [toml $path] {
        lassign $table kind fields
        if {$kind eq "spec" && [dict exists $fields name] && [dict get $fields name] eq "supply"} {
            if {![dict exists $fields max]} {
                error "specification $path has a supply row without a max"
            }
            set max [dict get $fields max]
            if {![string is double -strict $max] || $max <= 0} {
                error "specification $path has a supply max of '$max', not a positive number"
            }
            return [expr {$max * 1e-6}]
        }
    }
    error "specification $path has no supply row"
}

proc gelda::size::stage {context sizes limit folder} {
    variable stage
    variable budget
    set kit [dict get $context kit]
    set tables [dict get $context tables]
    set switches [file join $tables switch.csv]
    set resistors [file join $tables resistor.csv]
    set corner [dict get $stage corner]
    set close [dict get $budget settling decision]
    set tolerance [dict get $stage tolerance]
    set fs [dict get $kit fs]

    # spreads from a first ladder
    set first [gelda::ladder::size $kit $resistors [dict get $stage first_rt] [file join $folder first] \
        -sigma [dict get $stage tap_sigma]]
    set figures [dict get $first figures]
    set breaks [dict get $figures breaks]
    set shares [dict get $figures shares]
    set cold [expr {[dict get $figures corners $corner card] / [dict get $figures rt]}]
    # The loads settle on the card's RT at ss_cold, so the fast corner's current is taken from
    # there: to signoff's RT at the fast corner, which lacks the card's temperature coefficient,
    # and to the card's.
    set fast [dict get $figures spread low]
    set spreads [list [expr {[dict get $figures corners $corner card] / [dict get $figures corners $fast sim]}] \
        [expr {[dict get $figures corners $corner card] / [dict get $figures corners $fast card]}]]
    set plate [plate $context $sizes $corner]

    # mux candidates through the settling model
    set rows {}
    foreach record [gelda::mux::frontier $kit $switches [dict get $stage targets] -limit 1] {
        set taps [tap_capacitances $switches $record $breaks $plate $corner]
        set network [stage_network $shares $fs [dict get $stage first_rt] $taps [dict get $stage load] $record]
        set found [gelda::settle::largest_rt $network $close $tolerance $limit]
        lappend rows [dict merge $record [dict create rt [dict get $found rt] worst [dict get $found worst] \
            taps $taps]]
    }
    set chosen [choose_mux $rows]

    # ideal trade-off on the chosen taps and loads
    set ideal [dict create shares $shares rt [dict get $stage first_rt] fs $fs \
        taps [dict get $chosen taps] load [expr {[dict get $stage load] + [dict get $chosen nodes load capacitance]}] \
        path [list 1e3]]
    set tradeoff [gelda::settle::tradeoff $ideal [dict get $stage closes] [dict get $stage muxes] \
        $spreads $tolerance $limit]

    # final ladder a margin below the largest RT
    set cold_rt [expr {(1.0 - [dict get $stage margin]) * [dict get $chosen rt]}]
    set nominal [expr {$cold_rt / $cold}]
    set ladder [gelda::ladder::size $kit $resistors $nominal [file join $folder ladder] \
        -sigma [dict get $stage tap_sigma]]
    set corners [dict get $ladder figures corners]
    set network [stage_network $shares $fs [dict get $corners $corner card] \
        [dict get $chosen taps] [dict get $stage load] $chosen]
    set settled [gelda::settle::steps $network $close $tolerance]

    # time line at every corner on the card's RT, and the loads behind the line's close
    set design [stage_design $context $chosen]
    set lines [dict create]
    foreach name [corners $context] {
        dict set lines $name [gelda::timeline::line $context $sizes $name $design \
            [dict get $corners $name card] $shares]
    }
    set line_close [dict get $lines $corner events close]
    set line_settled [gelda::settle::steps $network $line_close $tolerance]
    if {[catch {gelda::timeline::largest_rt $context $sizes $design $network $shares \
            [dict get $corners $corner card] $tolerance $limit} line_rt options]} {
        if {[dict get $options -errorcode] ne {GELDA SETTLE NONE}} {
            return -options $options $line_rt
        }
        set line_rt {}
    }

    # mux sizes and drive supply of the chosen target
    set mux [gelda::mux::size $kit $switches $tables [dict get $chosen target] -limit 1 \
        -runs [file join $folder mux]]
    return [dict create ladder $ladder mux $mux chosen $chosen rows $rows tradeoff $tradeoff \
        spreads $spreads settled $settled close $close fs $fs lines $lines design $design \
        line_settled $line_settled line_rt $line_rt]
}

# SUPPLY OF THE STAGE
# Every block's mean current at the fast corner and 10 MS/s, with the ladder at the fast
# corner's RT as signoff simulates it and with the card's coefficients. The reference selectors
# are taken to draw three fifths of the mux's D11M charge, since D11M drives three selectors and
# two extenders of the same size.
proc gelda::size::stage_supply {context sizes stage} {
    set kit [dict get $context kit]
    set fast [gelda::mux::fast_corner $kit]
    set fs [dict get $kit fs]
    set figures [dict get $stage ladder figures]
    set supply [dict get $stage mux supply]
    set charges [dict get $supply charges]
    set selectors [expr {0.6 * ([dict get $charges D11M] + [dict get $charges D11M_B]) / 2 * $gelda::mux::rate}]
    set comparator [dict get [gelda::supply::comparator $context $fast $sizes] current]
    set taps [gelda::settle::tap_voltages [dict create shares [dict get $figures shares] fs $fs]]
    set parts [dict create taps $taps load 1e-12 comparator $comparator mux_drive [dict get $supply current] \
        selector_drive $selectors]
    set result [dict create corner $fast]
    foreach basis {sim card} {
        dict set parts ladder [expr {$fs / [dict get $figures corners $fast $basis]}]
        dict set result $basis [gelda::timeline::budget $context $sizes $fast $parts]
    }

    # at the largest RT that settles behind the time line's close, scaled from the chosen ladder
    set line_rt [dict get $stage line_rt]
    if {$line_rt ne {}} {
        set scale [expr {[dict get $line_rt rt] / [dict get $figures corners ss_cold card]}]
        dict set parts ladder [expr {$fs / ($scale * [dict get $figures corners $fast sim])}]
        dict set result line [gelda::timeline::budget $context $sizes $fast $parts]
    }
    return $result
}

# The settling behind the time line's close at ss_cold: at the chosen RT, and the largest RT at
# ss_cold that settles with its own close, with the supply there. Empty where none settles.
proc gelda::size::line_figures {stage supply} {
    lassign [dict get $stage line_settled worst] step time
    set figures [dict create close [dict get $stage lines ss_cold events close] time $time worst_step $step \
        largest_rt {} largest_close {} largest_supply {}]
    set line_rt [dict get $stage line_rt]
    if {$line_rt ne {}} {
        dict set figures largest_rt [dict get $line_rt rt]
        dict set figures largest_close [dict get $line_rt close]
        dict set figures largest_supply [dict get $supply line total]
    }
    return $figures
}

# The stage's figures for predicted.json, in SI units.
proc gelda::size::stage_figures {stage supply} {
    set figures [dict get $stage ladder figures]
    set rt_card [dict create]
    set rt_sim [dict create]
    dict for {name corner} [dict get $figures corners] {
        dict set rt_card $name [dict get $corner card]
        dict set rt_sim $name [dict get $corner sim]
    }
    lassign [dict get $stage settled worst] step time
    set chosen [dict get $stage chosen]
    set timeline [dict create]
    dict for {name line} [dict get $stage lines] {
        dict set timeline $name [dict merge [dict get $line events] \
            [dict create reference_settling [dict get $line reference] gate_delay [dict get $line delay]]]
    }
    set items [dict get $supply sim items]
    return [dict create \
        ladder [dict create rt [dict get $figures rt] rt_card $rt_card rt_sim $rt_sim \
            taps [dict get $figures taps] sigmas [dict get $figures sigmas] \
            drift [dict get $figures drift card] area_m2 [dict get $figures area total]] \
        mux [dict create resistance [dict get $chosen resistance] vin [dict get $chosen vin] \
            intermediate_f [dict get $chosen nodes intermediate capacitance] \
            load_f [dict get $chosen nodes load capacitance] largest_rt [dict get $chosen rt]] \
        settle [dict create close [dict get $stage close] time $time worst_step $step] \
        timeline $timeline line [line_figures $stage $supply] \
        supply [dict create corner [dict get $supply corner] \
            ladder_sim [dict get $items ladder] ladder_card [dict get $supply card items ladder] \
            comparators [dict get $items comparators] reference_plates [dict get $items reference_plates] \
            loads [dict get $items loads] drive [dict get $items mux_drive] \
            selector_drive [dict get $items selector_drive] logic [dict get $items logic] \
            vcm [dict get $items vcm] total_sim [dict get $supply sim total] \
            total_card [dict get $supply card total]]]
}

proc gelda::size::report_stage {kitname stage supply limit} {
    set figures [dict get $stage ladder figures]
    lassign [dict get $stage spreads] sim card
    puts "ladder and mux for $kitname"
    puts [format "  RT at ss_cold with the card's coefficients over RT at the fast corner: %.3f as signoff simulates it, %.3f with the card's" $sim $card]
    puts "  largest RT at ss_cold settling both loads to 2 mV in 100 ns, and the fast-corner ladder current (signoff's models / the card's)"
    puts "  ideal mux of R_mux on the chosen taps and loads:"
    foreach row [dict get $stage tradeoff] {
        if {[dict get $row rt] eq ""} {
            puts [format "    T_close %2.0f ns, R_mux %.1f kOhm: none" [expr {[dict get $row close] * 1e9}] \
                [expr {[dict get $row mux] / 1e3}]]
            continue
        }
        lassign [dict get $row currents] first second
        puts [format "    T_close %2.0f ns, R_mux %.1f kOhm: RT %.2f kOhm, %.1f / %.1f uA, worst step %s" \
            [expr {[dict get $row close] * 1e9}] [expr {[dict get $row mux] / 1e3}] \
            [expr {[dict get $row rt] / 1e3}] [expr {$first * 1e6}] [expr {$second * 1e6}] \
            [join [lindex [dict get $row worst] 0] " to "]]
    }
    puts [format "  the kit's switches at T_close %.0f ns (selector or extender, then 4:1 switch, worst over 0 to FS at ss_cold):" \
        [expr {[dict get $stage close] * 1e9}]]
    set fs [dict get $stage fs]
    foreach row [dict get $stage rows] {
        set first [dict get $row first]
        set bound [dict get $row bound]
        puts [format "    %2d x %4.1f um then %2d x %4.1f um: %6.0f ohm at %.3f V, load junction %3.0f fF, RT %.2f kOhm, %.1f / %.1f uA" \
            [dict get $first fingers] [expr {[dict get $first nwidth] * 1e6}] \
            [dict get $bound fingers] [expr {[dict get $bound nwidth] * 1e6}] \
            [dict get $row resistance] [dict get $row vin] \
            [expr {[dict get $row nodes load capacitance] * 1e15}] [expr {[dict get $row rt] / 1e3}] \
            [expr {$fs * $sim / [dict get $row rt] * 1e6}] [expr {$fs * $card / [dict get $row rt] * 1e6}]]
    }
    set chosen [dict get $stage chosen]
    puts [format "  chosen: %.0f ohm path, largest RT %.2f kOhm at ss_cold, sized 5 %% below it" \
        [dict get $chosen resistance] [expr {[dict get $chosen rt] / 1e3}]]
    set ladder [dict get $stage ladder ladder]
    puts [format "  ladder: %s, strips of %.2f um, counts %s, lengths %s um, %d dummy at each end" \
        [dict get $ladder model] [expr {[dict get $ladder width] * 1e6}] \
        [join [lmap segment [dict get $ladder segments] {dict get $segment strips}] /] \
        [join [lmap segment [dict get $ladder segments] {format %.2f [expr {[dict get $segment length] * 1e6}]}] /] \
        [dict get $ladder dummies]]
    set errors [lmap value [dict get $figures errors] {expr {abs($value)}}]
    puts [format "  RT %.2f kOhm at 27 C, %.2f kOhm at ss_cold and %.2f kOhm at the fast corner with the card's coefficients" \
        [expr {[dict get $figures rt] / 1e3}] [expr {[dict get $figures corners ss_cold card] / 1e3}] \
        [expr {[dict get $figures corners [dict get $figures spread low] card] / 1e3}]]
    puts [format "  taps within %.3f mV of Vi at 27 C, drift %.3f mV over temperature and passives, mismatch sigma at most %.3f mV, strip area %.0f um2, cell %.0f um2" \
        [expr {[tcl::mathfunc::max {*}$errors] * 1e3}] [expr {[dict get $figures drift card] * 1e3}] \
        [expr {[tcl::mathfunc::max {*}[dict get $figures sigmas]] * 1e3}] [expr {[dict get $figures area total] * 1e12}] [expr {[dict get $figures outline] * 1e12}]]
    set mux [dict get $stage mux sizes]
    puts [format "  mux: selectors and extenders %d x %.1f um, 4:1 switches %d x %.1f um, dummies %d x %.1f um, drivers %.2f / %.2f um" \
        [dict get $mux selector fingers] [expr {[dict get $mux selector nwidth] * 1e6}] \
        [dict get $mux bound fingers] [expr {[dict get $mux bound nwidth] * 1e6}] \
        [dict get $mux dummy fingers] [expr {[dict get $mux dummy nwidth] * 1e6}] \
        [expr {[dict get $mux driver nwidth] * 1e6}] [expr {[dict get $mux driver pwidth] * 1e6}]]
    puts [format "  switch drive %.2f uA at 10 MS/s at %s" [expr {[dict get $stage mux supply current] * 1e6}] \
        [dict get $stage mux supply corner]]
    lassign [dict get $stage settled worst] step time
    puts [format "  settle at ss_cold with the mux closing at %.0f ns: %.1f ns, worst step %s" \
        [expr {[dict get $stage close] * 1e9}] [expr {$time * 1e9}] [join $step " to "]]

    # time line
    set lines [dict get $stage lines]
    set corners [dict keys $lines]
    puts "time line of $kitname with the chosen ladder, mux and comparators, the card's RT at each corner"
    puts [gelda::timeline::report $lines $corners]
    foreach name $corners {
        set line [dict get $lines $name]
        puts [format "  %s: gate %.0f ps, decision %.2f ns, plate transfer %.2f ns, references %.2f ns after %s" \
            $name [expr {[dict get $line delay] * 1e12}] [expr {[dict get $line decision] * 1e9}] \
            [expr {[dict get $line transfer] * 1e9}] [expr {[dict get $line reference] * 1e9}] [dict get $line direction]]
    }
    set close [dict get $lines ss_cold events close]
    lassign [dict get $stage line_settled worst] line_step line_time
    puts [format "  the mux closes at %.1f ns at ss_cold against the %.0f ns that the ladder and mux are sized for; the worst step then takes %.1f ns (%s)" \
        [expr {$close * 1e9}] [expr {[dict get $stage close] * 1e9}] [expr {$line_time * 1e9}] [join $line_step " to "]]

    # supply
    set corner [dict get $supply corner]
    puts "supply at $corner and 10 MS/s, VIN alternating between segments 0 and 7 (uA; ladder as signoff simulates it, and with the card's coefficients)"
    set labels {comparators "comparators, four" reference_plates "reference plates from the ladder" \
        loads "1 pF loads from the ladder" mux_drive "mux switch drive" selector_drive "reference selector drive" \
        logic "timing logic (estimate)" vcm "VCM divider (estimate)" ladder "ladder"}
    dict for {item label} $labels {
        puts [format "  %-34s %7.2f %7.2f" $label [expr {[dict get $supply sim items $item] * 1e6}] \
            [expr {[dict get $supply card items $item] * 1e6}]]
    }
    set total [dict get $supply sim total]
    puts [format "  %-34s %7.2f %7.2f, limit %.0f" total [expr {$total * 1e6}] \
        [expr {[dict get $supply card total] * 1e6}] [expr {$limit * 1e6}]]
    if {$total > $limit} {
        puts [format "  over the supply row by %.1f uA; within it the ladder could take %.1f uA" \
            [expr {($total - $limit) * 1e6}] [expr {($limit - $total + [dict get $supply sim items ladder]) * 1e6}]]
    }
    set line_rt [dict get $stage line_rt]
    if {$line_rt eq {}} {
        puts "  no RT settles the loads by the row behind the time line's close"
    } else {
        puts [format "  behind the time line's close the largest RT at ss_cold is %.2f kOhm (mux closed at %.1f ns), and the stage then draws %.1f uA" \
            [expr {[dict get $line_rt rt] / 1e3}] [expr {[dict get $line_rt close] * 1e9}] \
            [expr {[dict get $supply line total] * 1e6}]]
    }

    puts [format "mux close at ss_cold: %.1f ns" [expr {$close * 1e9}]]
    puts [format "settle at ss_cold: %.1f ns" [expr {$line_time * 1e9}]]
    puts [format "stage supply at %s: %.1f uA" $corner [expr {$total * 1e6}]]
}

# RUN
proc gelda::size::run {kitname args} {
    variable decision_share
    variable comparators
    set options [dict merge [list -tables [file join tables $kitname] \
        -spec [file join signoff stage1_$kitname.limits.toml] -out [file join design $kitname] \
        -agreement [file join design $kitname agreement.json] -target {} -stage yes] $args]
    foreach key [dict keys $options] {
        if {$key ni {-tables -spec -out -agreement -target -stage}} {
            error "unknown option '$key' (known: -tables, -spec, -out, -agreement, -target, -stage)"
        }
    }
    if {[dict get $options -stage] ni {yes no}} {
        error "-stage must be yes or no, not '[dict get $options -stage]'"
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

    # supply against its target
    variable comparator_supply
    set fast [gelda::mux::fast_corner [dict get $context kit]]
    set own [dict get [gelda::supply::comparator $context $fast $sizes] current]
    set least [least_supply $context $target $fast]
    lassign $least least_current least_sizes
    puts [format "  supply %.2f uA at %s and 10 MS/s against a target of %.1f uA" [expr {$own * 1e6}] $fast \
        [expr {$comparator_supply * 1e6}]]
    puts [format "  least supply of the sizes that meet the offset target: %.2f uA, pair %d x %d fingers of %.2f um x %.2f um, plates of %.1f um" \
        [expr {$least_current * 1e6}] [dict get $least_sizes pair units] [dict get $least_sizes pair fingers] \
        [expr {[dict get $least_sizes pair finger_width] * 1e6}] [expr {[dict get $least_sizes pair length] * 1e6}] \
        [expr {[dict get $least_sizes capacitor side] * 1e6}]]
    dict set predicted supply [dict create corner $fast current $own least $least_current target $comparator_supply]

    # ladder and mux
    set cells [dict create]
    set objects {pair capacitor}
    if {[dict get $options -stage]} {
        set stage [stage $context $sizes [dict get $totals settling] [file join build $kitname stage]]
        set supply [stage_supply $context $sizes $stage]
        report_stage $kitname $stage $supply [supply_limit [dict get $options -spec]]
        set cells [dict create ladder [dict get $stage ladder ladder] mux [dict get $stage mux sizes]]
        lappend objects ladder {ladder/segments[{}]} {*}[gelda::mux::objects]
        dict set predicted stage [stage_figures $stage $supply]
    }

    # files
    set out [dict get $options -out]
    set header [dict create generated "$command; do not edit" kit $kitname \
        cell [dict get $context comparator cell]]
    save [file join $out sizes.json] [json [dict merge $header $sizes $cells] $objects]
    set record [dict merge $header [dict create target $target] $predicted]
    save [file join $out predicted.json] [json $record [predicted_objects [corners $context]]]
    return [dict create sizes [dict merge $sizes $cells] predicted $predicted target $target]
}
