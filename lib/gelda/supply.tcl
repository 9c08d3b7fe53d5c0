namespace eval gelda::supply {
    variable steps 8   ;# points of each charge integral

    # Share of a conversion that each phase spends in its evaluating state (TRK and REFT low,
    # XFER and LAT high) in the supply bench, which sets who leaks when.
    variable duty {trk 0.52 reft 0.50 xfer 0.46 lat 0.38}

    # Phase inverters of the cell, each with its input phase and whether its output is low
    # while that phase evaluates. The bench drives every phase pin through two more.
    variable inverters {
        trkb {phase trk low 0} trkd {phase trk low 1} trkdb {phase trk low 0}
        reftb {phase reft low 0} reftd {phase reft low 1} reftdb {phase reft low 0}
        xferb {phase xfer low 1}
    }
    variable pins {trk reft xfer lat}
    variable precharged 5 ;# both outputs, both drains and the common source
}

# SIZES
proc gelda::supply::check_sizes {sizes} {
    gelda::agree::complete $sizes sizes
    foreach key {{pair finger_width} {pair length} {capacitor side}} {
        set value [dict get $sizes {*}$key]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "[join $key .] must be a positive number, got '$value'"
        }
    }
    foreach key {{pair fingers} {pair units}} {
        set value [dict get $sizes {*}$key]
        if {![string is integer -strict $value] || $value < 1} {
            error "[join $key .] must be a positive whole number, got '$value'"
        }
    }
}

proc gelda::supply::need {path} {
    if {![file exists $path]} {
        error "table $path not found; run 'gelda characterise'"
    }
    return $path
}

# CHARGES
# Each is the charge that one swing from 0 to VDD takes, integrated over the swing by the
# midpoint rule. A gate is taken with its drain half way, a drain with its device off.
proc gelda::supply::gate {context corner device width length} {
    return [swing $context $corner $device $width $length gate]
}

proc gelda::supply::drain {context corner device width length} {
    return [swing $context $corner $device $width $length drain]
}

proc gelda::supply::swing {context corner device width length terminal} {
    variable steps
    set vdd [dict get [gelda::size::corner $context $corner] vdd]
    set path [need [gelda::size::table $context $device $corner]]
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set level [expr {($step + 0.5) * $vdd / $steps}]
        if {$terminal eq "gate"} {
            set value [gelda::size::look $path $length [expr {$vdd / 2}] $level cgg_w]
        } else {
            set value [gelda::size::look $path $length $level 0.0 cdd_w]
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$width * $sum * $vdd / $steps}]
}

proc gelda::supply::channel {context corner device width length vgs} {
    variable steps
    set path [need [gelda::size::table $context $device $corner]]
    set base [gelda::size::look $path $length 0.05 0.0 cgg_w]
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set level [expr {($step + 0.5) * $vgs / $steps}]
        set sum [expr {$sum + [gelda::size::look $path $length 0.05 $level cgg_w] - $base}]
    }
    return [expr {$width * $sum * $vgs / $steps}]
}

proc gelda::supply::dims {facts} {
    return [list [dict get $facts width] [dict get $facts length]]
}

proc gelda::supply::part {facts} {
    return [list [dict get $facts device] {*}[dims $facts]]
}

# Both devices of a gate of the kit's {nfet {width length} pfet {width length}} form.
proc gelda::supply::pair_of {context what corner facts} {
    set total 0.0
    dict for {device size} $facts {
        if {$device ni {nfet pfet}} {
            continue
        }
        set total [expr {$total + [$what $context $corner $device {*}[dims $size]]}]
    }
    return $total
}

# One transmission gate's control charge, its ends at a signal level. The table stops at FS,
# so the reset switches, whose ends sit on VCM above FS, are read at FS.
proc gelda::supply::transmission {context corner level} {
    set vdd [dict get [gelda::size::corner $context $corner] vdd]
    set fs [dict get $context kit fs]
    set path [need [file join [dict get $context tables] switch.csv]]
    set level [expr {min($level, $fs)}]
    set total 0.0
    dict for {device size} [dict get $context comparator reset] {
        set letter [string index $device 0]
        set width [dict get $size width]
        set off [gelda::switch::capacitance $path $corner rail $level cg${letter}_off $width]
        set on [gelda::switch::capacitance $path $corner rail $level cg${letter}_on $width]
        set total [expr {$total + 0.5 * ($off + $on) * $vdd}]
    }
    return $total
}

proc gelda::supply::leak {context corner device width length} {
    set vdd [dict get [gelda::size::corner $context $corner] vdd]
    set path [need [gelda::size::table $context $device $corner]]
    return [expr {$width * [gelda::size::look $path $length $vdd 0.0 id_w]}]
}

# LATCH NODES
# Every precharged node is discharged in evaluation: p, q and s fall to ground, the losing
# output falls to ground and the winning one by the PMOS threshold before it regenerates. The
# pair's channel, formed with its gates near VCM, returns through s.
proc gelda::supply::nodes {context corner sizes} {
    check_sizes $sizes
    set comparator [dict get $context comparator]
    set vdd [dict get [gelda::size::corner $context $corner] vdd]
    set vcm [expr {[dict get $comparator vcm] * $vdd}]
    set wiring [dict get $comparator wiring]
    set width [gelda::size::pair_width $sizes]
    set length [dict get $sizes pair length]
    set device [dict get $comparator pair]
    foreach name {tail latch_nmos latch_pmos precharge} {
        set $name [dict get $comparator $name]
    }
    set vtp [gelda::size::threshold $context [dict get $latch_pmos device] $corner \
        [dict get $latch_pmos length]]
    set output [expr {[drain $context $corner {*}[part $latch_nmos]] +
        [drain $context $corner {*}[part $latch_pmos]] +
        [drain $context $corner {*}[part $precharge]] +
        [gate $context $corner {*}[part $latch_nmos]] +
        [gate $context $corner {*}[part $latch_pmos]] +
        [pair_of $context gate $corner [dict get $comparator inverter]] +
        [dict get $wiring output] * $vdd}]
    set side [expr {0.5 * $output * (1 + $vtp / $vdd)}]
    set inner [expr {[drain $context $corner $device $width $length] +
        [drain $context $corner {*}[part $latch_nmos]] +
        [drain $context $corner {*}[part $precharge]] +
        [dict get $wiring drain] * $vdd}]
    set source [expr {2 * [drain $context $corner $device $width $length] +
        2 * [channel $context $corner $device $width $length $vcm] +
        [drain $context $corner {*}[part $tail]] +
        [drain $context $corner {*}[part $precharge]] +
        [dict get $wiring source] * $vdd}]
    return [dict create p $inner q $inner oa $side ob $side s $source]
}

# COMPARATOR
# Charge per conversion of every node group of gelda_comp as C1 in the supply bench, where D
# flips on every conversion, with the phase drive of two inverters a pin, the leakage and the
# mean current from VDD. Short-circuit current of the inverters is not counted.
proc gelda::supply::comparator {context corner sizes} {
    variable duty
    variable inverters
    variable pins
    variable precharged
    set comparator [dict get $context comparator]
    set vdd [dict get [gelda::size::corner $context $corner] vdd]
    set vcm [expr {[dict get $comparator vcm] * $vdd}]
    set wiring [dict get $comparator wiring]
    foreach name {tail latch_pmos precharge} {
        set $name [dict get $comparator $name]
    }

    set nodes [nodes $context $corner $sizes]

    # switch gates
    # The kit counts the transmission gates of each side, all of the reset switch's size.
    set v4 [expr {[dict get $context kit fs] * sin(acos(-1) / 4)}] ;# C1's reference
    set switches [dict create]
    dict for {name count} [dict get $comparator gates] {
        set level [expr {$name eq "reset" ? $vcm : $v4}]
        dict set switches $name [expr {2 * $count * [transmission $context $corner $level]}]
    }
    dict set switches latch [expr {[gate $context $corner {*}[part $tail]] +
        $precharged * [gate $context $corner {*}[part $precharge]]}]

    # phase inverters and drive
    set inverter [dict get $comparator inverter]
    set inverter_charge [expr {[pair_of $context gate $corner $inverter] +
        [pair_of $context drain $corner $inverter]}]
    # The kit's phase_wiring holds the extracted wiring of every phase net together (the four
    # pins and their inverted and delayed copies), each of which rises once a conversion.
    set phase [dict create inverters [expr {[dict size $inverters] * $inverter_charge}] \
        wiring [expr {[dict get $comparator phase_wiring] * $vdd}] \
        drive [expr {[llength $pins] * ($inverter_charge + [pair_of $context drain $corner $inverter])}]]

    # output logic
    set nor [dict get $comparator nor]
    set nor_input [pair_of $context gate $corner $nor]
    set nor_output [expr {2 * [drain $context $corner nfet {*}[dims [dict get $nor nfet]]] +
        [drain $context $corner pfet {*}[dims [dict get $nor pfet]]]}]
    set logic [dict create \
        buffers [expr {[pair_of $context drain $corner $inverter] + 2 * $nor_input +
            [dict get $wiring logic] * $vdd}] \
        latch [expr {$nor_output + $nor_input + [dict get $wiring latch] * $vdd +
            2 * [dict get $wiring cross] * $vdd}] \
        done [expr {$nor_output + $inverter_charge + [dict get $wiring logic] * $vdd}] \
        loads [expr {[dict get $comparator load] * $vdd}]]

    # leakage
    # Each entry: a gate's sizes and the share of the time its output is low, when its PMOS is
    # off with VDD across and otherwise its NMOS.
    set lat [dict get $duty lat]
    set off {}

    # bench drive, the pin and its inverted copy
    foreach pin $pins {
        set share [dict get $duty $pin]
        set low [expr {$pin in {trk reft} ? $share : 1 - $share}]
        lappend off [list $inverter $low] [list $inverter [expr {1 - $low}]]
    }

    # phase inverters, output buffers and DONE
    # A buffer's output is high only while LAT is high and its side has lost.
    dict for {name facts} $inverters {
        set share [dict get $duty [dict get $facts phase]]
        lappend off [list $inverter [expr {[dict get $facts low] ? $share : 1 - $share}]]
    }
    lappend off [list $inverter [expr {1 - $lat / 2}]] [list $inverter [expr {1 - $lat / 2}]] \
        [list $inverter [expr {1 - $lat}]]
    set leakage 0.0
    foreach entry $off {
        lassign $entry cell low
        set leakage [expr {$leakage + $low * [leak $context $corner pfet {*}[dims [dict get $cell pfet]]] +
            (1 - $low) * [leak $context $corner nfet {*}[dims [dict get $cell nfet]]]}]
    }

    # SR latch and completion gate, precharge, latch PMOS and tail
    # One NOR of the SR latch is always low with one PMOS of its stack off, and the other high
    # with both NMOS off. The completion gate is low while LAT is high.
    set nor_pfet [leak $context $corner pfet {*}[dims [dict get $nor pfet]]]
    set nor_nfet [leak $context $corner nfet {*}[dims [dict get $nor nfet]]]
    set leakage [expr {$leakage + $nor_pfet + 2 * $nor_nfet +
        $lat * $nor_pfet + (1 - $lat) * 2 * $nor_nfet +
        $lat * (($precharged - 1) * [leak $context $corner {*}[part $precharge]] +
            [leak $context $corner {*}[part $latch_pmos]]) +
        (1 - $lat) * [leak $context $corner {*}[part $tail]]}]

    # totals
    set groups [dict create]
    foreach {group parts} [list latch $nodes switches $switches phase $phase logic $logic] {
        dict set groups $group [tcl::mathop::+ {*}[dict values $parts]]
    }
    set charge [tcl::mathop::+ {*}[dict values $groups]]
    return [dict create nodes $nodes switches $switches phase $phase logic $logic groups $groups \
        charge $charge leakage $leakage current [expr {$charge * $gelda::mux::rate + $leakage}]]
}
