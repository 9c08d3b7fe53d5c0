namespace eval gelda::kit {
    variable folder [file normalize [file join [file dirname [info script]] .. .. kits]]
    variable loaded [dict create]
}

proc gelda::kit::names {} {
    variable folder
    set names {}
    foreach path [glob -nocomplain -directory $folder *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

proc gelda::kit::root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# LOAD
# A kit's facts are a Tcl script read in an interpreter of its own. An unknown name fails
# before anything is run or written.
proc gelda::kit::load {name} {
    variable folder
    variable loaded
    if {[dict exists $loaded $name]} {
        return [dict get $loaded $name]
    }
    if {$name ni [names]} {
        error "unknown kit '$name' (known: [join [names] {, }])"
    }
    set interp [interp create]
    if {[catch {$interp eval [list source [file join $folder $name.tcl]]} message]} {
        interp delete $interp
        error "kit $name: $message"
    }
    set kit [dict create interp $interp]
    foreach key {name title library spiceinit length_unit corners passive_corners mismatch_corner
            fs transistors switches resistor capacitor} {
        if {![$interp eval [list info exists $key]]} {
            error "kit $name does not set $key"
        }
        dict set kit $key [$interp eval [list set $key]]
    }
    if {[$interp eval {info exists comparator}]} {
        dict set kit comparator [$interp eval {set comparator}]
    }
    set library [file join [root] [dict get $kit library]]
    if {![file isdirectory $library]} {
        error "kit $name: model library $library not found (PDK_ROOT is [root])"
    }
    dict set loaded $name $kit
    return $kit
}

proc gelda::kit::comparator {kit} {
    if {![dict exists $kit comparator]} {
        error "kit [dict get $kit name] has no comparator facts"
    }
    return [dict get $kit comparator]
}

proc gelda::kit::corner {kit name} {
    set corners [dict get $kit corners]
    if {![dict exists $corners $name]} {
        error "kit [dict get $kit name] has no corner '$name'"
    }
    return [dict get $corners $name]
}

# MODEL LINES
# The lines that load the kit's models for a process and a passive corner.
proc gelda::kit::models {kit process passives {mismatch 0}} {
    return [[dict get $kit interp] eval [list models [root] $process $passives $mismatch]]
}

proc gelda::kit::corner_models {kit name {mismatch 0}} {
    set corner [corner $kit $name]
    return [models $kit [dict get $corner process] [dict get $corner passives] $mismatch]
}

proc gelda::kit::geometry {kit width} {
    return [[dict get $kit interp] eval [list geometry $width]]
}

# The .spiceinit a run folder needs, or an empty text.
proc gelda::kit::spiceinit {kit} {
    return [string map [list %ROOT% [root]] [string trim [dict get $kit spiceinit]]]
}

# INSTANCE SIZES
# W and L in metres, written in the unit the kit's subcircuits take.
proc gelda::kit::size {kit width length} {
    set unit [dict get $kit length_unit]
    return [format "w=%.6g l=%.6g" [expr {$width / $unit}] [expr {$length / $unit}]]
}
