# Three attempts at the reference path of the SKY130 stage, each sized by the tool for the
# offset target and run through its time line and supply budget. Run from the repository root:
#   tclsh doc/studies/reference_path.tcl [-out FOLDER]
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require gelda
cd [file dirname [file dirname [file dirname [file normalize [info script]]]]]

set options [dict merge {-out build/study/reference_path} $argv]
set out [dict get $options -out]
set spec signoff/stage1_sky130.limits.toml

# ATTEMPTS
# Each is a list of changes to the kit's comparator facts: {path value ...}, paths of dict keys.
set attempts {
    built {
        about "the comparator as built, four of them"
        changes {}
    }
    lighter_plates {
        about "reference plates of the least side that meets the offset target (5.5 um), the pair sized again"
        changes {{search sides} {4e-6 4.5e-6 5e-6 5.5e-6}}
    }
    wide_switches {
        about "tracking, transfer and gate reset switches of 16 um, the pair sized again"
        changes {{reset nfet width} 16e-6 {reset pfet width} 16e-6 {plate switch} 16e-6}
    }
    wide_and_light {
        about "both: 16 um switches and plates of the least side that meets the offset target"
        changes {{reset nfet width} 16e-6 {reset pfet width} 16e-6 {plate switch} 16e-6 {search sides} {4e-6 4.5e-6 5e-6 5.5e-6}}
    }
}

proc changed {context changes} {
    foreach {path value} $changes {
        dict set context comparator {*}$path $value
    }
    return $context
}

# The RT at ss_cold at which the whole stage draws the supply limit on signoff's models, from
# the budget at the chosen ladder: the ladder's share scales as 1 / RT.
proc supply_first {stage supply limit} {
    set figures [dict get $stage ladder figures]
    set rest [expr {[dict get $supply sim total] - [dict get $supply sim items ladder]}]
    if {$rest >= $limit} {
        return {}
    }
    set ladder [expr {$limit - $rest}]
    set fast [dict get $supply corner]
    set fs [dict get $stage fs]
    return [expr {$fs / $ladder * [dict get $figures corners ss_cold card] / [dict get $figures corners $fast sim]}]
}

set limits [gelda::size::totals $spec]
set limit [gelda::size::supply_limit $spec]
set offset [gelda::size::offset_limit $spec]
set margin [gelda::size::margin design/sky130/agreement.json]
set target [gelda::size::target [dict get $offset max] [dict get $offset samples] [dict get $margin error]]

set rows {}
dict for {name attempt} $attempts {
    set context [changed [gelda::size::context sky130 tables/sky130] [dict get $attempt changes]]
    if {[catch {gelda::size::search $context $target} found]} {
        puts "$name: [dict get $attempt about]\n  no size: $found"
        lappend rows [list $name "no size: $found" - - - - - - - - - -]
        continue
    }
    set sizes [dict get $found sizes]
    set stage [gelda::size::stage $context $sizes [dict get $limits settling] [file join $out $name]]
    set supply [gelda::size::stage_supply $context $sizes $stage]
    set line [dict get $stage lines ss_cold]
    set comparator [dict get [gelda::supply::comparator $context [dict get $supply corner] $sizes] current]

    # settle first: the largest RT that settles behind the line's close
    set line_rt [dict get $stage line_rt]
    if {$line_rt eq {}} {
        set settle_first [list - - -]
    } else {
        set settle_first [list [format %.2f [expr {[dict get $line_rt rt] / 1e3}]] \
            [format %.1f [expr {[dict get $line_rt close] * 1e9}]] \
            [format %.1f [expr {[dict get $supply line total] * 1e6}]]]
    }

    # supply first: the RT that meets the supply row, and the worst step there
    set rt [supply_first $stage $supply $limit]
    if {$rt eq {}} {
        set supply_first [list - -]
    } else {
        set design [dict get $stage design]
        set shares [dict get $stage ladder figures shares]
        set close [gelda::timeline::closing $context $sizes ss_cold $design $rt $shares]
        set network [gelda::size::stage_network $shares [dict get $stage fs] $rt \
            [dict get $stage chosen taps] 1e-12 [dict get $stage chosen]]
        set worst [dict get [gelda::settle::steps $network $close 2e-3] worst]
        set supply_first [list [format %.2f [expr {$rt / 1e3}]] [format %.1f [expr {[lindex $worst 1] * 1e9}]]]
    }

    set pair [format "%d x %d x %.2f / %.2f um" [dict get $sizes pair units] [dict get $sizes pair fingers] \
        [expr {[dict get $sizes pair finger_width] * 1e6}] [expr {[dict get $sizes pair length] * 1e6}]]
    lappend rows [list $name $pair [format %.1f [expr {[dict get $sizes capacitor side] * 1e6}]] \
        [format %.2f [expr {$comparator * 1e6}]] [format %.2f [expr {[dict get $line decision] * 1e9}]] \
        [format %.1f [expr {[dict get $line reference] * 1e9}]] \
        [format %.1f [expr {[dict get $line events close] * 1e9}]] {*}$settle_first {*}$supply_first]
    puts "$name: [dict get $attempt about]"
    puts "  [join [lindex $rows end] {, }]"
}

puts ""
puts "| attempt | pair a side | plate side, um | comparator, uA at ff_hot | decision at ss_cold, ns | references at ss_cold, ns | mux close at ss_cold, ns | RT at ss_cold settling by 100 ns, kOhm | its close, ns | supply there, uA | RT at ss_cold for 100 uA, kOhm | settle there, ns |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    puts "| [join $row { | }] |"
}
