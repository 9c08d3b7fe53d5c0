# LADDER SCHEMATIC WRITER
set ladder_cases tests/cases/ladder_cell
set ladder_out build/tests

proc ladder_sizes {name} {
    global ladder_cases
    return [gelda::batch::json [file join $ladder_cases $name] "sizes file"]
}

# Written into a fresh folder, which a failed write must leave absent.
proc ladder_write {name sizes args} {
    global ladder_out
    set dir [file join $ladder_out ladderschematic $name]
    file delete -force $dir
    gelda::schematic::ladder::write $sizes [file join $dir ladder.sch] [file join $dir ladder.sym] {*}$args
    return $dir
}

proc ladder_refused {name sizes pattern} {
    global ladder_out
    set dir [file join $ladder_out ladderschematic $name]
    file delete -force $dir
    fails {gelda::schematic::ladder::write $sizes [file join $dir ladder.sch] [file join $dir ladder.sym]} $pattern
    check {![file exists $dir]} "a refused write left $dir behind"
}

# Every object of an xschem file as {symbol x y attributes}, attributes as a dict.
proc ladder_objects {path} {
    set text [gelda::batch::slurp $path]
    set objects {}
    foreach {- symbol x y body} [regexp -all -inline {C \{([^\}]*)\} (\S+) (\S+) \S+ \S+ \{([^\}]*)\}} $text] {
        set attributes [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set attributes $key $value
        }
        lappend objects [list $symbol $x $y $attributes]
    }
    return $objects
}

# Resistor name to {L P M B}, with each pin's net from the label that sits on it.
proc ladder_resistors {path} {
    set labels [dict create]
    set resistors {}
    foreach object [ladder_objects $path] {
        lassign $object symbol x y attributes
        if {$symbol eq "devices/lab_pin.sym"} {
            dict lappend labels "$x $y" [dict get $attributes lab]
        } elseif {[string match sky130_fd_pr/res_xhigh_po_* $symbol]} {
            lappend resistors [list [dict get $attributes name] [dict get $attributes L] $x $y]
        }
    }
    set result [dict create]
    foreach resistor $resistors {
        lassign $resistor name length x y
        set pins [list $length]
        foreach point [list "$x [expr {$y - 30}]" "$x [expr {$y + 30}]" "[expr {$x - 20}] $y"] {
            if {![dict exists $labels $point] || [llength [dict get $labels $point]] != 1} {
                error "$name has no single label at $point"
            }
            lappend pins [dict get $labels $point]
        }
        dict set result $name $pins
    }
    return $result
}

case unit-ladderschematic-draft {
    set sizes [ladder_sizes ladder_sizes.json]
    set dir [ladder_write draft $sizes]
    set resistors [ladder_resistors [file join $dir ladder.sch]]
    set nodes {VREFN V1 V2 V3 V4 V5 V6 V7 VREFP}
    set expected 0
    set index 0
    foreach segment [dict get $sizes ladder segments] {
        set low [lindex $nodes $index]
        set high [lindex $nodes $index+1]
        incr index
        set length [format %.3f [expr {[dict get $segment length] * 1e6}]]
        for {set strip 1} {$strip <= [dict get $segment strips]} {incr strip} {
            incr expected
            set name r${index}_$strip
            check {[dict exists $resistors $name]} "no strip $name"
            lassign [dict get $resistors $name] drawn top bottom body
            check {[near $drawn $length 1e-9]} "$name has L=$drawn, expected $length"
            check {$top eq $high && $bottom eq $low && $body eq "VSS"} \
                "$name joins $top, $bottom and $body, expected $high, $low and VSS"
        }
    }
    check {[dict size $resistors] == $expected} "[dict size $resistors] strips, expected $expected"
    check {$expected == 43} "the case file holds $expected strips, expected 43"
}

case unit-ladderschematic-more {
    set dir [ladder_write more [ladder_sizes ladder_sizes_more.json]]
    set resistors [ladder_resistors [file join $dir ladder.sch]]
    check {[dict size $resistors] == 51} "[dict size $resistors] strips, expected 51"
    check {[lindex [dict get $resistors r1_3] 0] eq "9.856"} "r1_3 has L=[lindex [dict get $resistors r1_3] 0]"
    check {![dict exists $resistors r1_4]} "segment 1 has a fourth strip"
}

case unit-ladderschematic-ports {
    set dir [ladder_write ports [ladder_sizes ladder_sizes.json]]
    set symbol [gelda::batch::slurp [file join $dir ladder.sym]]
    set order [lmap {- name} [regexp -all -inline -line {^B 5 .*\{name=(\S+) } $symbol] {set name}]
    check {$order eq {VREFP VREFN V1 V2 V3 V4 V5 V6 V7 VSS}} "symbol pins in order $order"
    set pins {}
    foreach object [ladder_objects [file join $dir ladder.sch]] {
        lassign $object name - - attributes
        if {$name in {devices/ipin.sym devices/opin.sym devices/iopin.sym}} {
            lappend pins [dict get $attributes lab]
        }
    }
    check {$pins eq $order} "schematic pins in order $pins"
}

case unit-ladderschematic-generated {
    set dir [ladder_write generated [ladder_sizes ladder_sizes.json] "gelda write sky130 -sizes x.json"]
    foreach file {ladder.sch ladder.sym} {
        set text [gelda::batch::slurp [file join $dir $file]]
        check {[string match "v \{xschem version=*" $text]} "$file has no xschem header line"
        check {[regexp -line "^T \\{generated by 'gelda write sky130 -sizes x.json' from \[^\}\]*, do not edit\\} " $text]} \
            "$file has no generated text object"
    }
}

case unit-ladderschematic-command-brace {
    set dir [file join $ladder_out ladderschematic brace]
    file delete -force $dir
    fails {gelda::schematic::ladder::write [ladder_sizes ladder_sizes.json] [file join $dir ladder.sch] \
        [file join $dir ladder.sym] "gelda write \{sky130\}"} "*brace*"
    check {![file exists $dir]} "a refused write left $dir behind"
}

# GARBLED AND MISSING SIZES
case unit-ladderschematic-no-section {
    ladder_refused no_section [ladder_sizes ladder_no_section.json] "*no ladder section*"
}

case unit-ladderschematic-not-object {
    ladder_refused not_object {one two three} "*not a JSON object*"
}

case unit-ladderschematic-garbled-file {
    fails {ladder_sizes ladder_garbled.json} "*is not JSON*"
}

case unit-ladderschematic-nokit {
    ladder_refused nokit [ladder_sizes ladder_nokit.json] "*kit 'nokit'*"
}

case unit-ladderschematic-missing-keys {
    set sizes [ladder_sizes ladder_sizes.json]
    foreach key {model width segments dummies} {
        ladder_refused missing_$key [dict remove [dict get $sizes ladder] $key] "*no ladder section*"
        set ladder [dict remove [dict get $sizes ladder] $key]
        ladder_refused missing_$key [dict replace $sizes ladder $ladder] "*no $key"
    }
}

case unit-ladderschematic-segment-count {
    set sizes [ladder_sizes ladder_sizes.json]
    ladder_refused seven [ladder_sizes ladder_seven.json] "*8 segments*"
    set segments [dict get $sizes ladder segments]
    dict set sizes ladder segments [concat $segments [list [lindex $segments end]]]
    ladder_refused nine $sizes "*8 segments*"
}

case unit-ladderschematic-strips {
    set sizes [ladder_sizes ladder_sizes.json]
    ladder_refused strips_text [ladder_sizes ladder_strips_text.json] "*segment 6 strips*'four'*"
    foreach {value verdict} {0 refused 1 written 2.5 refused -1 refused} {
        set segments [lreplace [dict get $sizes ladder segments] 5 5 {strips VALUE length 6.223e-06}]
        set segments [string map [list VALUE $value] $segments]
        set changed [dict replace $sizes ladder [dict replace [dict get $sizes ladder] segments $segments]]
        if {$verdict eq "refused"} {
            ladder_refused strips_$value $changed "*segment 6 strips*"
        } else {
            ladder_write strips_$value $changed
        }
    }
    ladder_refused no_length [dict replace $sizes ladder [dict replace [dict get $sizes ladder] segments \
        [lreplace [dict get $sizes ladder segments] 0 0 {strips 2}]]] "*segment 1 needs strips and length*"
}

case unit-ladderschematic-lengths {
    set sizes [ladder_sizes ladder_sizes.json]
    foreach {value pattern} {0 "*positive number*" -6e-6 "*positive number*" six "*positive number*"
            NaN "*positive number*" 4e-10 "*rounds to zero*"} {
        set segments [lreplace [dict get $sizes ladder segments] 2 2 [list strips 2 length $value]]
        ladder_refused length_$value [dict replace $sizes ladder \
            [dict replace [dict get $sizes ladder] segments $segments]] $pattern
    }
    set segments [lreplace [dict get $sizes ladder segments] 2 2 {strips 2 length 6e-10}]
    set dir [ladder_write length_short [dict replace $sizes ladder [dict replace [dict get $sizes ladder] segments $segments]]]
    check {[lindex [dict get [ladder_resistors [file join $dir ladder.sch]] r3_1] 0] eq "0.001"} "a 0.6 nm strip did not round to 0.001"
}

# The width must be the model's own within 1 nm.
case unit-ladderschematic-width {
    set sizes [ladder_sizes ladder_sizes.json]
    ladder_refused width [ladder_sizes ladder_width.json] "*does not match*"
    foreach {width verdict} {1.4115e-6 refused 1.4085e-6 refused 1.4105e-6 written 1.4095e-6 written} {
        set changed [dict replace $sizes ladder [dict replace [dict get $sizes ladder] width $width]]
        if {$verdict eq "refused"} {
            ladder_refused width_$width $changed "*does not match*"
        } else {
            ladder_write width_$width $changed
        }
    }
}

case unit-ladderschematic-model {
    set sizes [ladder_sizes ladder_sizes.json]
    foreach {model width pattern} {
        sky130_fd_pr__res_high_po_1p41 1.41e-6 "*not a fixed-width*"
        sky130_fd_pr__res_xhigh_po 1.41e-6 "*not a fixed-width*"
        sky130_fd_pr__res_xhigh_po_9p99 9.99e-6 "*no xschem symbol*"
    } {
        set ladder [dict replace [dict get $sizes ladder] model $model width $width]
        ladder_refused model_$model [dict replace $sizes ladder $ladder] $pattern
    }
    set ladder [dict replace [dict get $sizes ladder] model sky130_fd_pr__res_xhigh_po_0p69 width 0.69e-6]
    set dir [ladder_write model_0p69 [dict replace $sizes ladder $ladder]]
    check {[string match "*sky130_fd_pr/res_xhigh_po_0p69.sym*" [gelda::batch::slurp [file join $dir ladder.sch]]]} \
        "the 0.69 um device is not drawn"
}

case unit-ladderschematic-dummies {
    set sizes [ladder_sizes ladder_sizes.json]
    ladder_refused dummies_0 [ladder_sizes ladder_no_dummies.json] "*dummies*at least 1*"
    ladder_write dummies_1 [dict replace $sizes ladder [dict replace [dict get $sizes ladder] dummies 1]]
    ladder_refused dummies_text [dict replace $sizes ladder [dict replace [dict get $sizes ladder] dummies one]] \
        "*dummies*'one'*"
}
