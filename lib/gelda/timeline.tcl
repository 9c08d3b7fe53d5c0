namespace eval gelda::timeline {
    variable reference_tolerance 0.2e-3 ;# Rk at the flash's sample
    variable plate_tolerance 0.05e-3    ;# plate difference left when the latch fires

    # Logic depth of each step in gate delays. The phase chain is the comparator's own three
    # inverters from TRK to the VIN plate switch; the register is a flip-flop's clock to output.
    variable depths {clock 1 phases 3 transfer 1 latch 1 completion 2 release 1 strobe 2 register 3 decode 2 reset 1}

    # The timing logic, the select register and the VCM divider are not drawn yet, so their
    # supply is an estimate: this many nodes of one logic gate each swing once a conversion, and
    # VCM is a divider of 1.8 MOhm.
    variable logic {nodes 40 vcm 1e-6}

    # A gate of the timing logic: the comparator's output inverter driving three like it, its
    # own drains and a short wire.
    variable gate {fanout 3 wiring 5e-15}
}

proc gelda::timeline::depth {name} {
    variable depths
    if {![dict exists $depths $name]} {
        error "no logic depth for step '$name'"
    }
    return [dict get $depths $name]
}

# GATE DELAY
# Time to half the supply for each edge, charging the load with the device's effective current,
# the mean of its current at full gate drive with the drain at half the supply and at half the
# gate drive with the full supply across (Na et al., the effective drive current of CMOS
# inverters), which stands for the input's own ramp. The delay is the mean of the two edges.
proc gelda::timeline::gate_load {context corner} {
    variable gate
    set vdd [dict get [gelda::kit::corner [dict get $context kit] $corner] vdd]
    set drains 0.0
    dict for {device facts} [dict get $context comparator inverter] {
        set drains [expr {$drains + [dict get $facts width] * [gelda::size::look \
            [gelda::size::table $context $device $corner] [dict get $facts length] [expr {$vdd / 2}] 0.0 cdd_w]}]
    }
    return [expr {[dict get $gate fanout] * [gelda::size::inverter_input $context $corner] + $drains +
        [dict get $gate wiring]}]
}

proc gelda::timeline::gate_delay {context corner} {
    set vdd [dict get [gelda::kit::corner [dict get $context kit] $corner] vdd]
    set load [gate_load $context $corner]
    set sum 0.0
    dict for {device facts} [dict get $context comparator inverter] {
        set path [gelda::size::table $context $device $corner]
        set length [dict get $facts length]
        set effective [expr {[dict get $facts width] * 0.5 * ([gelda::size::look $path $length [expr {$vdd / 2}] $vdd id_w] +
            [gelda::size::look $path $length $vdd [expr {$vdd / 2}] id_w])}]
        set sum [expr {$sum + $load * $vdd / 2 / $effective}]
    }
    return [expr {$sum / 2}]
}

# REFERENCE PLATE
# The capacitance of the switch ends that the comparator puts on a node, from the kit's count of
# on and off gates there: ends for the plate, pin for the reference input.
proc gelda::timeline::ends {context corner level which} {
    set plate [dict get $context comparator plate]
    set switches [file join [dict get $context tables] switch.csv]
    set gate [gelda::mux::gate 1 [dict get $plate switch]]
    set total 0.0
    dict for {state count} [dict get $plate $which] {
        set total [expr {$total + $count * [gelda::mux::junction $switches $gate $state $level $corner]}]
    }
    return $total
}

# The plate's own capacitance besides Cs: its wiring and switch ends.
proc gelda::timeline::plate_side {context corner level} {
    return [expr {[dict get $context comparator plate wiring] + [ends $context $corner $level ends]}]
}

# Everything a reference swing charges in one comparator: the pin, the plate and Cs.
proc gelda::timeline::plate_node {context sizes corner level} {
    return [expr {[gelda::size::plate $context $sizes $corner] + [plate_side $context $corner $level] +
        [ends $context $corner $level pin]}]
}

# The gate reset switch holds the gate on VCM. Its level is taken at FS where VCM lies above
# the switch table.
proc gelda::timeline::reset_gate {context} {
    set reset [dict get $context comparator reset]
    return [gelda::mux::gate 1 [dict get $reset nfet width] [dict get $reset pfet width]]
}

proc gelda::timeline::reset_level {context corner} {
    set kit [dict get $context kit]
    return [expr {min([dict get $context comparator vcm] * [dict get [gelda::kit::corner $kit $corner] vdd],
        [dict get $kit fs])}]
}

# PLATE TRANSFER
# Once XFER closes, both plates move to the tap while the plate switch ties them together. The
# gates see only the plates' difference, which decays through the plate switch in parallel with
# the two transfer switches in series, into the two plates in series. Each plate holds Cs in
# series with its floating gate, its wiring and its switch ends. The latch fires when a full
# scale difference has decayed to the plate tolerance.
proc gelda::timeline::transfer {context sizes corner} {
    variable plate_tolerance
    set plate [dict get $context comparator plate]
    set switches [file join [dict get $context tables] switch.csv]
    set fs [dict get $context kit fs]
    set width [dict get $plate switch]
    set offset [gelda::size::offset $context $corner $sizes]
    set cs [dict get $offset cs]
    set gate [expr {[dict get $offset cgg] + [dict get $offset parasitic]}]
    set slowest 0.0
    foreach level [gelda::ladder::breaks $gelda::ladder::curve $fs] {
        set tie [gelda::mux::resistance $switches [gelda::mux::gate [dict get $plate tie] $width] $level $corner]
        set through [expr {2 * [gelda::mux::resistance $switches \
            [gelda::mux::gate [dict get $plate transfer] $width] $level $corner]}]
        set resistance [expr {$tie * $through / ($tie + $through)}]
        set node [expr {$cs * $gate / ($cs + $gate) + [plate_side $context $corner $level]}]
        set tau [expr {$resistance * $node / 2}]
        set slowest [expr {max($slowest, $tau * log($fs / $plate_tolerance))}]
    }
    return $slowest
}

# SWITCH OVER A SWING
# A gate's conductance rises away from its worst level, so a node that swings onto that level
# spends most of its settling near it. The effective resistance weighs the table's resistance
# at each level of the swing by the time a single RC would spend there, d(v) / (v - final),
# from the start down to the tolerance.
proc gelda::timeline::effective {path gate start final corner tolerance} {
    set fs [lindex [dict get [gelda::switch::load $path] levels] end]
    set swing [expr {abs($start - $final)}]
    if {$swing <= $tolerance} {
        return [gelda::mux::resistance $path $gate [expr {min(max($final, 0.0), $fs)}] $corner]
    }
    set sense [expr {$start > $final ? 1.0 : -1.0}]
    set steps 24
    set span [expr {log($swing / $tolerance)}]
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set distance [expr {$tolerance * exp(($step + 0.5) * $span / $steps)}]
        set level [expr {min(max($final + $sense * $distance, 0.0), $fs)}]
        set sum [expr {$sum + [gelda::mux::resistance $path $gate $level $corner]}]
    }
    return [expr {$sum / $steps}]
}

# REFERENCE SETTLING
# When D11 flips, every reference selector moves its Rk node from tap k + 4 to tap k or back.
# The network is the ladder with the ends of both selectors and of the mux-side selector on
# every tap and C1's plate on V4. Each Rk node carries its selectors' output ends and the
# comparator's reference pin, and reaches Cs through the tracking switch and the plate, with
# the gate reset switch in series (the gate sits on VCM). The gate's own capacitance is left
# out, so the branch's order does not matter. The time runs from the selectors' switching until
# all three Rk nodes stay within the tolerance, the worse of the two directions.
proc gelda::timeline::reference_network {context sizes corner rt shares selector high} {
    set switches [file join [dict get $context tables] switch.csv]
    set fs [dict get $context kit fs]
    set voltages [gelda::settle::tap_voltages [dict create shares $shares fs $fs]]
    set cs [gelda::size::plate $context $sizes $corner]
    set track [gelda::mux::gate 1 [dict get $context comparator plate switch]]
    set reset [reset_gate $context]
    set vcm [reset_level $context $corner]
    set offset [gelda::size::offset $context $corner $sizes]
    set gate [expr {[dict get $offset cgg] + [dict get $offset parasitic]}]
    variable reference_tolerance
    set tolerance $reference_tolerance

    set capacitances {}
    set initial {}
    set resistors {}
    foreach tap {1 2 3 4 5 6 7} {
        set level [lindex $voltages $tap]
        set value [expr {[gelda::mux::junction $switches $selector off $level $corner] +
            [gelda::mux::junction $switches $selector on $level $corner]}]
        if {$tap == 4} {
            set value [expr {$value + $cs}]
        }
        dict set capacitances V$tap $value
        dict set initial V$tap $level
    }
    foreach tap {1 2 3 4 5 6 7 8} share $shares {
        lappend resistors [list [gelda::settle::tap_node [expr {$tap - 1}]] \
            [gelda::settle::tap_node $tap] [expr {$share * $rt}]]
    }
    set targets {}
    foreach position {1 2 3} {
        set new [expr {$high ? $position + 4 : $position}]
        set old [expr {$high ? $position : $position + 4}]
        set level [lindex $voltages $new]
        set start [lindex $voltages $old]
        dict set capacitances R$position [expr {[ends $context $corner $level pin] +
            [gelda::mux::junction $switches $selector on $level $corner] +
            [gelda::mux::junction $switches $selector off $level $corner]}]
        dict set capacitances P$position [plate_side $context $corner $level]
        dict set capacitances C$position $cs
        foreach node [list R$position P$position C$position] {
            dict set initial $node $start
        }
        set jump [expr {($level - $start) * $cs / ($cs + $gate)}]
        lappend resistors \
            [list V$new R$position [effective $switches $selector $start $level $corner $tolerance]] \
            [list R$position P$position [effective $switches $track $start $level $corner $tolerance]] \
            [list P$position C$position [effective $switches $reset [expr {$vcm + $jump}] $vcm $corner $tolerance]]
        foreach node [list R$position P$position C$position] {
            dict set targets $node $level
        }
    }
    set network [dict create capacitances $capacitances resistors $resistors \
        sources [dict create VREFN 0.0 VREFP [expr {double($fs)}]] initial $initial]
    return [list $network $targets]
}

proc gelda::timeline::reference {context sizes corner rt shares selector} {
    variable reference_tolerance
    gelda::settle::positive $rt "RT"
    set slowest {}
    foreach high {0 1} {
        lassign [reference_network $context $sizes $corner $rt $shares $selector $high] network targets
        set time [gelda::settle::time [gelda::settle::solve $network] 0.0 $reference_tolerance $targets]
        if {$slowest eq {} || $time > [lindex $slowest 1]} {
            set slowest [list [expr {$high ? "D11 rising" : "D11 falling"}] $time]
        }
    }
    return $slowest
}

# DRIVERS
# The later of the two edges of an inverter of the given widths into a load.
proc gelda::timeline::edge {context driver load corner} {
    return [tcl::mathfunc::max {*}[gelda::mux::edges [dict get $context kit] [dict get $context tables] \
        $load [dict get $driver nwidth] [dict get $driver pwidth] $corner]]
}

# The reference selectors' control carries the NMOS of one gate and the PMOS of the other in
# each of the three, and gets a driver of its own sized as the mux's drivers are.
proc gelda::timeline::selector_driver {context selector} {
    set switches [file join [dict get $context tables] switch.csv]
    set load [gelda::mux::net_load $switches $gelda::mux::corner [list [list $selector n 3] [list $selector p 3]]]
    return [gelda::mux::driver [dict get $context kit] [dict get $context tables] $load]
}

# TIME LINE
# The fixed part of one corner's time line: every step but the reference settling, which
# depends on RT. A design holds the selector gate, its driver, the mux's 4:1 control load and
# driver widths.
proc gelda::timeline::fixed {context sizes corner design} {
    set delay [gate_delay $context $corner]
    set decision [dict get [gelda::size::decision $context $corner $sizes] time]
    set transfer [transfer $context $sizes $corner]
    set selector [dict get $design selector_driver]
    set mux [dict get $design mux_driver]
    set steps [list \
        sample [expr {[depth clock] * $delay}] \
        transfer [expr {([depth phases] + [depth transfer]) * $delay}] \
        latch [expr {$transfer + [depth latch] * $delay}] \
        d11 $decision \
        complete [expr {[depth completion] * $delay}] \
        select [edge $context $selector [dict get $selector load] $corner] \
        reference {} \
        release [expr {[depth release] * $delay}] \
        flash_transfer [expr {([depth phases] + [depth transfer]) * $delay}] \
        flash_latch [expr {$transfer + [depth latch] * $delay}] \
        flash $decision \
        strobe [expr {([depth completion] + [depth strobe]) * $delay}] \
        register [expr {[depth register] * $delay}] \
        close [expr {[depth decode] * $delay + [edge $context $mux [dict get $design mux_load] $corner]}]]
    return [dict create steps $steps delay $delay decision $decision transfer $transfer]
}

# Events in seconds from the clock edge, with the reference settling filled in. The
# comparators reset one gate after the strobe, on the stage's own completion.
proc gelda::timeline::events {fixed reference} {
    set time 0.0
    set events {}
    dict for {step length} [dict get $fixed steps] {
        if {$step eq "reference"} {
            set length $reference
        }
        set time [expr {$time + $length}]
        dict set events $step $time
    }
    dict set events reset [expr {[dict get $events register] - [dict get $fixed steps register] +
        [depth reset] * [dict get $fixed delay]}]
    return $events
}

proc gelda::timeline::closing {context sizes corner design rt shares {fixed {}}} {
    if {$fixed eq {}} {
        set fixed [fixed $context $sizes $corner $design]
    }
    lassign [reference $context $sizes $corner $rt $shares [dict get $design selector]] direction time
    return [dict get [events $fixed $time] close]
}

# The whole line at one corner, with the slower D11 direction named.
proc gelda::timeline::line {context sizes corner design rt shares} {
    set fixed [fixed $context $sizes $corner $design]
    lassign [reference $context $sizes $corner $rt $shares [dict get $design selector]] direction time
    return [dict create events [events $fixed $time] reference $time direction $direction \
        delay [dict get $fixed delay] decision [dict get $fixed decision] transfer [dict get $fixed transfer]]
}

# LARGEST RT WITH THE TIME LINE
# The mux closes later as RT grows, and a later close lowers the largest RT that settles. The
# fixed point is found by taking the largest RT for the present close and moving RT to the
# geometric mean of the two, until they agree within the span. Where the mux closes too late
# for any RT, the largest counts as a quarter of the present one. The smaller of the last two
# values is then checked to settle with its own close, and lowered by the span until it does.
proc gelda::timeline::largest_rt {context sizes design stage shares guess tolerance limit {span 2e-3}} {
    set corner ss_cold
    set fixed [fixed $context $sizes $corner $design]
    set rt [gelda::settle::positive $guess "first RT"]
    for {set pass 0} {$pass < 60} {incr pass} {
        set close [closing $context $sizes $corner $design $rt $shares $fixed]
        set next [expr {$rt / 4}]
        if {$close < $limit} {
            if {[catch {gelda::settle::largest_rt [dict replace $stage rt $rt] $close $tolerance $limit} found options]} {
                if {[dict get $options -errorcode] ne {GELDA SETTLE NONE}} {
                    return -options $options $found
                }
            } else {
                set next [dict get $found rt]
            }
        }
        if {$next < 1.0} {
            return -code error -errorcode {GELDA SETTLE NONE} "no RT settles by $limit s with the time line"
        }
        if {abs($next / $rt - 1) < $span} {
            set rt [expr {min($rt, $next)}]
            for {set trial 0} {$trial < 20} {incr trial} {
                set close [closing $context $sizes $corner $design $rt $shares $fixed]
                if {$close < $limit} {
                    set checked [dict replace $stage rt $rt]
                    lassign [gelda::settle::settles $checked $close $tolerance $limit] passed
                    if {$passed} {
                        set result [gelda::settle::steps $checked $close $tolerance]
                        return [dict create rt $rt close $close worst [dict get $result worst] passes [expr {$pass + 1}]]
                    }
                }
                set rt [expr {$rt * (1 - $span)}]
            }
            error "RT at the fixed point does not settle with its own close"
        }
        set rt [expr {sqrt($rt * $next)}]
    }
    error "RT and the mux close time did not settle in 60 passes"
}

# SUPPLY
# Mean currents at 10 MS/s with VIN alternating between segments 0 and 7, so D11 flips on every
# conversion. A node that moves between two taps of positions x1 and x2 takes C (V2 - V1) from
# the ladder each way; VREFP gives the share x of the tap it charges from and takes back the
# share of the tap it discharges into, C (V2 - V1)^2 / FS over the two conversions.
proc gelda::timeline::swing {capacitance low high fs} {
    return [expr {$capacitance * pow($high - $low, 2) / $fs * $gelda::mux::rate / 2}]
}

proc gelda::timeline::budget {context sizes corner parts} {
    variable logic
    set fs [dict get $context kit fs]
    set vdd [dict get [gelda::kit::corner [dict get $context kit] $corner] vdd]
    set voltages [dict get $parts taps]
    set plates 0.0
    foreach position {1 2 3} {
        set low [lindex $voltages $position]
        set high [lindex $voltages [expr {$position + 4}]]
        set plates [expr {$plates + [swing [plate_node $context $sizes $corner $high] $low $high $fs]}]
    }
    set load [dict get $parts load]
    set loads [expr {[swing $load 0.0 [lindex $voltages 7] $fs] + [swing $load [lindex $voltages 1] $fs $fs]}]
    set node [gate_load $context $corner]
    set items [dict create \
        comparators [expr {$gelda::size::comparators * [dict get $parts comparator]}] \
        reference_plates $plates \
        loads $loads \
        mux_drive [dict get $parts mux_drive] \
        selector_drive [dict get $parts selector_drive] \
        logic [expr {[dict get $logic nodes] * $node * $vdd * $gelda::mux::rate}] \
        vcm [dict get $logic vcm] \
        ladder [dict get $parts ladder]]
    set total 0.0
    dict for {name value} $items {
        set total [expr {$total + $value}]
    }
    return [dict create items $items total $total]
}

# PRINT
proc gelda::timeline::report {lines corners} {
    set names {
        sample "C1 samples VIN and V4"
        transfer "C1 transfer (XFER)"
        latch "C1 latch fires (LAT)"
        d11 "D11 decided"
        complete "completion from differing outputs"
        select "reference selectors driven"
        reference "R1 to R3 within 0.2 mV"
        release "flash samples VIN and Rk together"
        flash_transfer "flash transfer (XFER)"
        flash_latch "flash latch fires (LAT)"
        flash "flash decided"
        strobe "strobe"
        register "select register"
        close "mux closed"
        reset "comparators reset"
    }
    set heading [format "  %-36s" "event (ns from the clock edge)"]
    foreach corner $corners {
        append heading [format " %8s" $corner]
    }
    set rows [list $heading]
    dict for {step label} $names {
        set row [format "  %-36s" $label]
        foreach corner $corners {
            append row [format " %8.2f" [expr {[dict get $lines $corner events $step] * 1e9}]]
        }
        lappend rows $row
    }
    return [join $rows \n]
}
