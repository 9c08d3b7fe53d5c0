# COMPARATOR SIZING
set limits signoff/stage1_sky130.limits.toml
set sized_context [gelda::size::context sky130 tables/sky130]
set drawn [gelda::size::sizes $sized_context 1e-6 2 4e-6 6e-6]

# SPECIFICATION
case unit-size-spec-offset {
    set limit [gelda::size::offset_limit $limits]
    check {[near [dict get $limit max] 2e-3 1e-12]} "offset bound [dict get $limit max], expected 2e-3 V"
    check {[dict get $limit samples] == 40} "sample count [dict get $limit samples]"
}

case unit-size-spec-garbled {
    fails {gelda::size::offset_limit tests/cases/size_spec_garbled.toml} "*size_spec_garbled.toml:*garbled line*"
}

case unit-size-spec-missing {
    fails {gelda::size::offset_limit tests/cases/no_such_spec.toml} "specification * not found"
}

case unit-size-spec-row-missing {
    fails {gelda::size::offset_limit tests/cases/size_spec_no_v5.toml} "*has no row offset_v5"
}

case unit-size-spec-counts {
    fails {gelda::size::offset_limit tests/cases/size_spec_counts.toml} "*differ in sample count*"
}

# BAND AND TARGET
# The 97.5 % point of chi-square with 39 degrees of freedom is 58.120, so the band's top is
# sqrt(58.120 / 39) = 1.2208.
case unit-size-band {
    set band [gelda::size::band 40]
    check {[near $band 1.2208 5e-4]} "band $band, expected 1.2208"
}

case unit-size-target {
    set target [gelda::size::target 2e-3 40 0.25]
    check {[near $target 1.3106e-3 1e-6]} "target $target, expected 1.3106e-3 V"
}

case unit-size-margin {
    check {[dict get [gelda::size::margin tests/cases/none.json] error] == 0.25} "no record must give 0.25"
    check {[dict get [gelda::size::margin tests/cases/size_agreement.json] error] == 0.18} "record not read"
    fails {gelda::size::margin tests/cases/size_agreement_garbled.json} "*is not JSON*"
    fails {gelda::size::margin tests/cases/size_agreement_negative.json} "*has no offset_error"
}

# TABLES
case unit-size-missing-table {
    fails {gelda::size::context sky130 tests/cases} "table tests/cases/gmid_nfet_tt.csv not found*"
}

case unit-size-nokit {
    fails {gelda::size::context nokit tables/sky130} "unknown kit 'nokit'*"
}

# OFFSET MODEL
# Hand calculation at the drawn sizes, tt: the pair term is A_VT / sqrt(W L) over alpha, with
# A_VT 4.862 mV um, W 32 um, L 1 um, and alpha = Cs / (Cs + Cgg + Cpar).
case unit-size-offset-hand {
    set offset [gelda::size::offset $sized_context tt $drawn]
    set cs [expr {4 * (2e-3 * 36e-12 + 1.5e-10 * 24e-6 + 4.5e-17)}]
    check {[near [dict get $offset cs] $cs 1e-18]} "Cs [dict get $offset cs], expected $cs"
    set alpha [expr {$cs / ($cs + [dict get $offset cgg] + [dict get $offset parasitic])}]
    check {[near [dict get $offset alpha] $alpha 1e-9]} "alpha [dict get $offset alpha], expected $alpha"
    set pair [expr {4.8624e-9 / sqrt(32e-6 * 1e-6) / $alpha}]
    check {abs([dict get $offset pair] / $pair - 1) < 0.01} "pair term [dict get $offset pair], expected about $pair"
    set sigma [expr {sqrt(pow([dict get $offset pair], 2) + pow([dict get $offset latch], 2) +
        pow([dict get $offset injection], 2))}]
    check {[near [dict get $offset sigma] $sigma 1e-12]} "sigma is not the root of the sum of the terms"
}

# Four times the gate area halves the pair term, less the fall of alpha with the larger gate.
case unit-size-offset-area {
    set small [gelda::size::sizes $sized_context 1e-6 1 4e-6 6e-6]
    set large [gelda::size::sizes $sized_context 2e-6 2 4e-6 6e-6]
    set ratio [expr {[dict get [gelda::size::offset $sized_context tt $small] pair] /
        [dict get [gelda::size::offset $sized_context tt $large] pair]}]
    check {$ratio > 1.5 && $ratio < 2.6} "pair terms of 16 um2 and 64 um2 differ by $ratio"
}

# POINTS AGAINST A DIRECT OPERATING POINT
# The tail carries LAT at its gate and half the supply at its drain.
case unit-size-tail-current {
    set tail [dict get $sized_context comparator tail]
    set direct [gelda::gmid::operating_point [dict get $sized_context kit] [dict get $tail device] tt \
        [dict get $tail length] 0.9 1.8 build/tests/size_tail]
    set expected [expr {[dict get $tail width] * [dict get $direct id_w]}]
    set current [gelda::size::tail_current $sized_context tt]
    puts [format "      tail at tt: model %.1f uA, ngspice %.1f uA" [expr {$current * 1e6}] [expr {$expected * 1e6}]]
    check {abs($current / $expected - 1) <= 0.01} "tail current $current A, ngspice $expected A"
}

# The gate node's parasitic is its wiring and the drains of both reset switches at VCM.
case unit-size-gate-parasitic {
    set comparator [dict get $sized_context comparator]
    set vcm [expr {[dict get $comparator vcm] * 1.8}]
    set junctions 0.0
    dict for {device facts} [dict get $comparator reset] {
        set direct [gelda::gmid::operating_point [dict get $sized_context kit] $device tt \
            [dict get $facts length] $vcm 0.0 build/tests/size_reset_$device]
        set junctions [expr {$junctions + [dict get $facts width] * [dict get $direct cdd_w]}]
    }
    set offset [gelda::size::offset $sized_context tt $drawn]
    set modelled [expr {[dict get $offset parasitic] - [dict get $comparator wiring gate]}]
    puts [format "      reset junctions at tt: model %.2f fF, ngspice %.2f fF" [expr {$modelled * 1e15}] \
        [expr {$junctions * 1e15}]]
    check {abs($modelled / $junctions - 1) <= 0.02} "junctions $modelled F, ngspice $junctions F"
}

# DECISION TIME SENSE
# Less tail current must slow the comparator at every corner and more must speed it up,
# whichever is evaluated first.
case unit-size-decision-sense {
    set width [dict get $sized_context comparator tail width]
    foreach order {{0.5 1 2} {2 1 0.5}} {
        set times [dict create]
        foreach scale $order {
            set context $sized_context
            dict set context comparator tail width [expr {$scale * $width}]
            foreach corner [gelda::size::corners $context] {
                dict set times $corner $scale [dict get [gelda::size::decision $context $corner $drawn] time]
            }
        }
        dict for {corner time} $times {
            check {[dict get $time 0.5] > [dict get $time 1]} "$corner: half the tail is not slower"
            check {[dict get $time 2] < [dict get $time 1]} "$corner: twice the tail is not faster"
        }
    }
}

# DECISION TIME TERMS
# The gate's charge from VGS = 0 is the inversion charge and the capacitance at VGS = 0 over the
# same swing, and the droop is that charge of one side over the gate node.
case unit-size-decision-gate-charge {
    set path [gelda::size::table $sized_context nfet tt]
    set base [gelda::size::look $path 1e-6 0.9 0.0 cgg_w]
    set vgs 0.7
    set full [gelda::size::gate_charge $path 1e-6 0.9 $vgs]
    set channel [gelda::size::channel_charge $path 1e-6 0.9 $vgs]
    check {abs($full - $channel - $base * $vgs) <= 1e-6 * $full} "gate charge $full, inversion $channel, base $base"
    set node [dict get [gelda::size::offset $sized_context tt $drawn] node]
    set source [gelda::size::source_level $sized_context tt $drawn $node]
    set expected [expr {[gelda::size::pair_width $drawn] *
        [gelda::size::gate_charge $path 1e-6 0.9 [dict get $source vgs]] / $node}]
    puts [format "      droop at tt: %.1f mV" [expr {[dict get $source droop] * 1e3}]]
    check {abs([dict get $source droop] / $expected - 1) <= 0.02} "droop [dict get $source droop] V, expected $expected V"
}

# One side of the pair in triode against a direct ngspice operating point at VDS = 0.05 V.
case unit-size-decision-pair-resistance {
    set vgs 0.7
    set width [gelda::size::pair_width $drawn]
    set direct [gelda::gmid::operating_point [dict get $sized_context kit] nfet tt 1e-6 0.05 $vgs \
        build/tests/size_pair_triode]
    set expected [expr {0.05 / ($width * [dict get $direct id_w])}]
    set resistance [gelda::size::pair_resistance [gelda::size::table $sized_context nfet tt] 1e-6 $width $vgs]
    puts [format "      pair in triode at tt: model %.0f ohm, ngspice %.0f ohm" $resistance $expected]
    check {abs($resistance / $expected - 1) <= 0.02} "pair resistance $resistance ohm, ngspice $expected ohm"
}

# The bench load on D and DB is charged once by the NOR's NMOS and once by its two PMOS in series.
case unit-size-decision-logic-load {
    set path_n [gelda::size::table $sized_context nfet tt]
    set path_p [gelda::size::table $sized_context pfet tt]
    set current_n [expr {0.5e-6 * [gelda::size::look $path_n 0.15e-6 0.9 1.8 id_w]}]
    set current_p [expr {0.5 * 2e-6 * [gelda::size::look $path_p 0.15e-6 0.9 1.8 id_w]}]
    set heavier $sized_context
    dict set heavier comparator load [expr {[dict get $sized_context comparator load] + 10e-15}]
    set step [expr {[gelda::size::logic_delay $heavier tt] - [gelda::size::logic_delay $sized_context tt]}]
    set expected [expr {10e-15 * 0.9 * (1 / $current_n + 1 / $current_p)}]
    check {abs($step / $expected - 1) <= 1e-6} "10 fF more on D costs $step s, expected $expected s"
}

# Hand calculation of the regeneration from the returned terms. At tt the outputs fall by |VTp|
# before the latch has regenerated, and at ss_cold, where |VTp| is 1.08 V, it decides before.
case unit-size-decision-regeneration {
    set latch_n [dict get $sized_context comparator latch_nmos]
    foreach {corner branch} {tt late ss_cold early} {
        set decision [gelda::size::decision $sized_context $corner $drawn]
        set vdd [dict get [gelda::size::corner $sized_context $corner] vdd]
        set moving [expr {[dict get $decision output] + [dict get $decision drain]}]
        set half [dict get $decision current]
        set vtp [gelda::size::threshold $sized_context pfet $corner \
            [dict get $sized_context comparator latch_pmos length]]
        check {abs([dict get $decision together] / ($moving * $vtp / $half) - 1) <= 1e-9} \
            "$corner: fall by |VTp| [dict get $decision together] s"
        set share [expr {$half * [dict get $decision output] / $moving}]
        set gm [expr {$share * [dict get [gelda::size::bias $sized_context nfet $corner [dict get $latch_n width] \
            [dict get $latch_n length] $share [expr {$vdd / 2}]] gm_id]}]
        set tau [expr {$moving * (1 + $gm * [dict get $decision resistance]) / $gm}]
        check {abs([dict get $decision tau] / $tau - 1) <= 1e-9} "$corner: tau [dict get $decision tau] s, expected $tau s"
        set total [expr {[dict get $decision fall] + [dict get $decision integration] +
            [dict get $decision regeneration] + [dict get $decision stages]}]
        check {abs([dict get $decision time] / $total - 1) <= 1e-12} "$corner: the time is not the sum of its terms"
        if {$branch eq "early"} {
            check {[dict get $decision late] == 0 && [dict get $decision regeneration] < [dict get $decision together]} \
                "$corner: the latch must decide before the PMOS turns on"
        } else {
            check {[dict get $decision late] > 0 && [dict get $decision regeneration] > [dict get $decision together]} \
                "$corner: the PMOS must turn on before the latch decides"
        }
    }
}

# Without a LAT edge the common source falls at the saturated tail current, and a slower edge
# makes a slower decision.
case unit-size-decision-edge-fall {
    set sharp $sized_context
    dict set sharp comparator edge 0.0
    set decision [gelda::size::decision $sharp tt $drawn]
    set tail [dict get $sized_context comparator tail]
    set saturated [expr {[dict get $tail width] * [gelda::size::look [gelda::size::table $sized_context nfet tt] \
        [dict get $tail length] 0.9 1.8 id_w]}]
    set expected [expr {[dict get $decision common] * (1.8 - [dict get $decision source]) / $saturated}]
    check {abs([dict get $decision fall] / $expected - 1) <= 1e-9} "fall [dict get $decision fall] s, expected $expected s"
    set slow $sized_context
    dict set slow comparator edge 2e-9
    foreach corner [gelda::size::corners $sized_context] {
        check {[dict get [gelda::size::decision $slow $corner $drawn] time] >
            [dict get [gelda::size::decision $sized_context $corner $drawn] time]} "$corner: a slower edge is not slower"
    }
}

# A kit without the wiring of the common source or the bench's load on D must fail.
case unit-size-decision-missing-fact {
    set context $sized_context
    dict unset context comparator wiring source
    fails {gelda::size::decision $context tt $drawn} "*source*"
    set context $sized_context
    dict unset context comparator load
    fails {gelda::size::decision $context tt $drawn} "*load*"
}

# More droop must slow the comparator at every corner, whichever is evaluated first. The gate
# node is halved inside the source level only, which doubles the droop's share of the charge.
case unit-size-decision-droop-sense {
    rename gelda::size::source_level gelda::size::source_level_kept
    proc gelda::size::source_level {context corner sizes node} {
        return [gelda::size::source_level_kept $context $corner $sizes [expr {$node * $::droop_scale}]]
    }
    set times [dict create]
    set code [catch {
        foreach order {{1 0.5} {0.5 1}} {
            foreach scale $order {
                set ::droop_scale $scale
                foreach corner [gelda::size::corners $sized_context] {
                    set decision [gelda::size::decision $sized_context $corner $drawn]
                    dict set times $corner $scale [list [dict get $decision droop] [dict get $decision time]]
                }
            }
        }
    } message]
    rename gelda::size::source_level {}
    rename gelda::size::source_level_kept gelda::size::source_level
    check {$code == 0} $message
    dict for {corner pair} $times {
        lassign [dict get $pair 1] droop time
        lassign [dict get $pair 0.5] more slower
        check {$more > $droop} "$corner: half the node does not droop more"
        check {$slower > $time} "$corner: more droop is not slower"
    }
}

# FRESH AGAINST COMMITTED
case unit-size-differences {
    set objects {pair}
    set committed {kit sky130 target 1.0 pair {length 1e-6 fingers 2}}
    check {[gelda::size::differences $committed $committed $objects 1e-5] eq {}} "a record differs from itself"
    foreach {old new} {1.0 1.0000101 1.0000101 1.0} {
        set fresh [dict replace $committed target $new]
        set found [gelda::size::differences [dict replace $committed target $old] $fresh $objects 1e-5]
        check {[llength $found] == 1 && [string match "target moved from *" [lindex $found 0]]} \
            "$old to $new: $found"
    }
    foreach {old new} {1.0 1.0000099 1.0000099 1.0} {
        set found [gelda::size::differences [dict replace $committed target $old] \
            [dict replace $committed target $new] $objects 1e-5]
        check {$found eq {}} "$old to $new is within the tolerance: $found"
    }
    set fresh $committed
    dict set fresh pair fingers 3
    check {[gelda::size::differences $committed $fresh $objects 1e-5] eq {{pair/fingers moved from 2 to 3}}} \
        "nested number not compared"
    check {[gelda::size::differences $committed [dict remove $committed target] $objects 1e-5] eq {{target is missing}}} \
        "missing key not found"
    check {[gelda::size::differences [dict remove $committed target] $committed $objects 1e-5] eq {{target is new}}} \
        "new key not found"
    check {[gelda::size::differences $committed [dict replace $committed kit nokit] $objects 1e-5] eq {{kit was 'sky130', is 'nokit'}}} \
        "text not compared"
    check {[gelda::size::differences $committed [dict replace $committed target high] $objects 1e-5] eq {{target was '1.0', is 'high'}}} \
        "a number against text not found"
}

case unit-size-json-record {
    check {[dict get [gelda::batch::json design/sky130/sizes.json sizes] kit] eq "sky130"} "sizes.json not read"
    fails {gelda::batch::json build/sky130/size/none.json "fresh record"} "no fresh record build/sky130/size/none.json"
    fails {gelda::batch::json tests/cases/size_agreement_garbled.json record} "record * is not JSON"
    fails {gelda::batch::json tests/cases/json_array.json record} "record * is not JSON"
}

# Lists in a record: numbers under PATH[] and objects under PATH[{}], both read back alike, and
# an item that moves or a list that shortens is named with its index.
case unit-size-json-lists {
    set record [dict create kit sky130 breaks {0.19509 0.38268} ladder [dict create width 1.41e-6 \
        segments [list [dict create strips 2 length 6.5e-6] [dict create strips 3 length 7.1e-6]]]]
    set objects {ladder {ladder/segments[{}]} {breaks[]}}
    set back [::json::json2dict [gelda::size::json $record $objects]]
    check {[gelda::size::differences $record $back $objects 1e-6] eq {}} "a record with lists does not read back"
    check {[llength [dict get $back ladder segments]] == 2} "the list of objects was not written as a list"
    set moved [dict replace $back ladder [dict replace [dict get $back ladder] segments \
        [list [dict create strips 2 length 6.5e-6] [dict create strips 4 length 7.1e-6]]]]
    check {[gelda::size::differences $back $moved $objects 1e-6] eq {{ladder/segments[1]/strips moved from 3 to 4}}} \
        "a moved item is not named by its index"
    check {[gelda::size::differences $back [dict replace $back breaks 0.19509] $objects 1e-6] eq {{breaks has 1 items, not 2}}} \
        "a shorter list is not found"
    check {[gelda::size::differences $back [dict replace $back breaks {0.19509 0.4}] $objects 1e-6] eq {{breaks[1] moved from 0.38268 to 0.4}}} \
        "a moved number is not named by its index"
    check {[gelda::size::json [dict create breaks {}] {{breaks[]}}] eq "\{\n  \"breaks\": \[\]\n\}"} "an empty list is not written as one"
}

# SEARCH LIMITS
# The search's width is the least that meets the target: one finger grid step narrower fails.
case unit-size-search-tight {
    set found [gelda::size::search $sized_context 1.5e-3]
    set sizes [dict get $found sizes]
    check {[gelda::size::meets $sized_context $sizes 1.5e-3]} "the chosen sizes miss the target"
    set narrower $sizes
    dict set narrower pair finger_width [expr {[dict get $sizes pair finger_width] - 1e-8}]
    check {![gelda::size::meets $sized_context $narrower 1.5e-3]} "a narrower pair also meets the target"
}

case unit-size-meets-edge {
    set sigma [lindex [gelda::size::worst_offset $sized_context $drawn] 1]
    check {[gelda::size::meets $sized_context $drawn $sigma]} "sizes at the target must meet it"
    check {![gelda::size::meets $sized_context $drawn [expr {$sigma * (1 - 1e-9)}]]} "sizes just past the target must miss it"
}

case unit-size-decision-edge {
    set found [gelda::size::search $sized_context 1.5e-3]
    set time [lindex [gelda::size::worst_decision $sized_context [dict get $found sizes]] 1]
    set saved $gelda::size::decision_share
    set gelda::size::decision_share $time
    set again [gelda::size::search $sized_context 1.5e-3]
    set gelda::size::decision_share [expr {$time * (1 - 1e-9)}]
    set code [catch {gelda::size::search $sized_context 1.5e-3} other]
    set gelda::size::decision_share $saved
    check {[dict get $again sizes] eq [dict get $found sizes]} "a decision time at its share must pass"
    check {$code != 0 || [dict get $other sizes] ne [dict get $found sizes]} "a decision time just past its share must not pass"
}

case unit-size-target-unreachable {
    fails {gelda::size::search $sized_context 0.1e-3} "no size within the search meets*0.100 mV"
}

# COMMAND
case unit-size-options {
    fails {gelda::size::run sky130 -out build/tests/size/bad -colour red} "unknown option '-colour'*"
    fails {gelda::size::run sky130 -out build/tests/size/bad -target 2} "target '2' is not an offset sigma in V"
    fails {gelda::size::run sky130 -out build/tests/size/bad -spec tests/cases/size_spec_garbled.toml} "*garbled line*"
    fails {gelda::size::run sky130 -out build/tests/size/bad -tables tests/cases} "table * not found*"
    check {![file exists build/tests/size/bad]} "a failed sizing wrote files"
}

case unit-size-run {
    file delete -force build/tests/size/run
    set result [gelda::size::run sky130 -target 1.5e-3 -out build/tests/size/run -stage no]
    package require json
    set sizes [json::json2dict [gelda::batch::slurp build/tests/size/run/sizes.json]]
    set predicted [json::json2dict [gelda::batch::slurp build/tests/size/run/predicted.json]]
    check {[string match "gelda size sky130 *" [dict get $sizes generated]]} "sizes.json does not name its command"
    check {[dict get $sizes pair length] == [dict get $result sizes pair length]} "sizes.json differs from the result"
    foreach index {1 2 3 4 5 6 7} {
        check {[dict get $predicted offset_sigma v$index] <= 1.5e-3} "V$index predicted above the target"
    }
    check {[dict get $predicted area_um2] > 100 && [dict get $predicted area_um2] < 1e5} "area not in um2"
    check {![dict exists $sizes ladder] && ![dict exists $predicted stage]} "-stage no sized the ladder"
    fails {gelda::size::run sky130 -target 1.5e-3 -out build/tests/size/run -stage maybe} "-stage must be yes or no, not 'maybe'"
}

# STAGE
# The mux of greatest RT wins unless another within 1 % of it is smaller.
case unit-size-choose-mux {
    set fast {name fast rt 15.5e3 area 3e-11}
    set near {name near rt 15.345e3 area 2e-11}
    set past {name past rt 15.3449e3 area 1e-11}
    check {[dict get [gelda::size::choose_mux [list $fast $near]] name] eq "near"} "the smaller mux at 99 % lost"
    check {[dict get [gelda::size::choose_mux [list $near $fast]] name] eq "near"} "the smaller mux at 99 % lost in the other order"
    check {[dict get [gelda::size::choose_mux [list $fast $past]] name] eq "fast"} "a mux just past 1 % of the best won"
    check {[dict get [gelda::size::choose_mux [list $past $fast]] name] eq "fast"} "a mux just past 1 % of the best won in the other order"
    fails {gelda::size::choose_mux {}} "no mux candidate meets any path target"
    fails {gelda::size::choose_mux [list $fast {name bad rt none area 1e-11}]} "mux candidate has no positive rt*"
    fails {gelda::size::choose_mux [list {name bad rt 1e4}]} "mux candidate has no positive area*"
}

# Taps 0 and 4 of VL and taps 4 and 8 of VH come through an extender, the rest through a selector.
case unit-size-stage-network {
    set record {settle {{1000 1e-13} {2000 2e-13}} nodes {extender {capacitance 3e-13}}}
    set stage [gelda::size::stage_network {0.2 0.2 0.1 0.1 0.1 0.1 0.1 0.1} 1.0 1e4 {1 2 3 4 5 6 7} 1e-12 $record]
    foreach path {VL0 VL4 VH4 VH8} {
        check {[dict get $stage paths $path] eq {{1000 3e-13} {2000 2e-13}}} "$path does not come through an extender"
    }
    foreach path {VL1 VL2 VL3 VL5 VL6 VL7 VH1 VH2 VH3 VH5 VH6 VH7} {
        check {[dict get $stage paths $path] eq {{1000 1e-13} {2000 2e-13}}} "$path does not come through a selector"
    }
    check {[dict size [dict get $stage paths]] == 16} "[dict size [dict get $stage paths]] paths, not 16"
    gelda::settle::check_stage $stage
}
