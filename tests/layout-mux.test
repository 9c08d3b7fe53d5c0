# MUX LAYOUT
package require json
set draft [gelda::batch::json tests/cases/stage_sizes_draft.json sizes]
set folder build/tests/mux/layout
file delete -force $folder
file mkdir $folder

# JSON of the kit and the mux section, which is all that the generator reads.
proc mux_json {sizes} {
    set entries {}
    dict for {key value} [dict get $sizes mux] {
        if {$key in {selector extender bound dummy driver}} {
            set inner {}
            dict for {name number} $value {
                lappend inner "\"$name\": [mux_scalar $number]"
            }
            lappend entries "\"$key\": \{[join $inner ", "]\}"
        } else {
            lappend entries "\"$key\": [mux_scalar $value]"
        }
    }
    return "\{\"kit\": \"[dict get $sizes kit]\", \"mux\": \{[join $entries ", "]\}\}"
}

proc mux_scalar {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    return "\"$value\""
}

proc mux_edit {sizes key value} {
    dict set sizes mux {*}[split $key .] $value
    return $sizes
}

# Draws the cell from sizes (a dict or the text of a file) and returns the outline in um;
# a refusal is an error carrying the generator's message.
proc mux_draw {name sizes {text ""}} {
    global folder
    if {$text eq ""} {
        set text [mux_json $sizes]
    }
    set path $folder/$name.json
    set handle [open $path w]
    puts $handle $text
    close $handle
    set gds $folder/$name.gds
    set ::env(GELDA_SIZES) $path
    set ::env(GELDA_GDS) $gds
    set status [catch {exec magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        layout/sky130/mux.tcl < /dev/null 2>@1} output]
    if {[regexp -line {^mux: outline ([0-9.]+) x ([0-9.]+) um$} $output -> width height]} {
        if {![file exists $gds]} {
            error "no GDS for $name"
        }
        return [list $width $height]
    }
    if {[file exists $gds]} {
        error "a GDS was left for refused sizes $name"
    }
    if {[regexp -line {^mux: (.*)$} $output -> message]} {
        error $message
    }
    error "no outline and no message from magic for $name"
}

# DRAWN
case layout-mux-draft {
    lassign [mux_draw draft $draft] width height
    check {$width > 20 && $width < 40 && $height > 80 && $height < 110} "outline $width x $height um"
}

# The select drivers are standard-threshold cells of their own, drawn from the driver widths.
case layout-mux-select-drivers {
    mux_draw draft $draft
    set handle [open $folder/draft.gds rb]
    set data [read $handle]
    close $handle
    foreach cell {mux_select_n mux_select_p mux_hold_n mux_hold_p mux_pass_n mux_pass_p mux_driver_n} {
        check {[string first $cell $data] >= 0} "no $cell in the GDS"
    }
    set first [mux_draw draft $draft]
    set taller [mux_draw taller_drivers [mux_edit $draft driver.pwidth 4e-6]]
    check {[lindex $taller 1] > [lindex $first 1]} "wider driver pfets left the height at $taller"
    fails {mux_draw narrow_driver [mux_edit $draft driver.nwidth 4.15e-7]} "*driver.nwidth 0.415 um outside 0.42 to 40 um"
}

case layout-mux-follows-sizes {
    set first [mux_draw draft $draft]
    set second [mux_draw more_fingers [mux_edit $draft bound.fingers 4]]
    check {[lindex $second 0] > [lindex $first 0]} "four bound fingers did not widen the cell: $first, $second"
    set narrow $draft
    foreach key {selector.nwidth selector.pwidth bound.nwidth bound.pwidth} {
        set narrow [mux_edit $narrow $key 3e-6]
    }
    set shorter [mux_draw shorter $narrow]
    check {[lindex $shorter 1] < [lindex $first 1]} "narrower fingers left the height at $shorter"
}

# A column is as wide as its widest device: the extender and the selector share the first two.
case layout-mux-column-widest {
    set wide_selector [mux_draw wide_selector [mux_edit $draft selector.fingers 4]]
    set wide_extender [mux_draw wide_extender [mux_edit $draft extender.fingers 4]]
    set first [mux_draw draft $draft]
    check {[lindex $wide_selector 0] > [lindex $first 0]} "selector: $wide_selector against $first"
    check {[lindex $wide_extender 0] > [lindex $first 0]} "extender: $wide_extender against $first"
    check {[lindex $wide_selector 0] == [lindex $wide_extender 0]} "$wide_selector against $wide_extender"
}

# LIMITS
case layout-mux-limits {
    mux_draw least_width [mux_edit $draft dummy.nwidth 4.2e-7]
    mux_draw most_fingers [mux_edit $draft dummy.fingers 12]
    fails {mux_draw narrow [mux_edit $draft dummy.nwidth 4.15e-7]} "*dummy.nwidth 0.415 um outside 0.42 to 40 um"
    fails {mux_draw fingers [mux_edit $draft bound.fingers 13]} "*bound.fingers must be a whole number from 1 to 12*"
    fails {mux_draw short [mux_edit $draft plength 3.45e-7]} "*plength 0.345 um outside 0.35 to 2 um"
    fails {mux_draw off_grid [mux_edit $draft bound.pwidth 1.0001e-5]} "*bound.pwidth*not a multiple of 5 nm"
}

# MISSING AND GARBLED
case layout-mux-refused {
    fails {mux_draw model [mux_edit $draft nfet sky130_fd_pr__nfet_01v8]} "*mux nfet must be sky130_fd_pr__nfet_01v8_lvt"
    fails {mux_draw kit [dict replace $draft kit nokit]} "*kit must be sky130"
    fails {mux_draw missing [dict replace $draft mux [dict remove [dict get $draft mux] dummy]]} "*no dummy.fingers"
    fails {mux_draw garbled $draft "\{\"kit\": \"sky130\", \"mux\": "} "*not a JSON object"
    fails {mux_draw word [mux_edit $draft bound.nwidth ten]} "*bound.nwidth is not a number: 'ten'"
}
