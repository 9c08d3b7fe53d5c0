# Runs the suites of the groups named and ends with the line 'N passed, N failed'. A case named in
# tests/misses is a known miss: it still runs and is printed, but does not fail the run.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gelda
cd $root

set groups $argv
if {![llength $groups]} {
    puts stderr "usage: tclsh tests/run.tcl GROUP ..."
    exit 2
}

set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed 0
set seen {}

# HARNESS
proc case {name body} {
    global passed failed missed misses seen
    if {$name in $seen} {
        error "case $name defined twice"
    }
    lappend seen $name
    set code [catch {uplevel 1 $body} message]
    if {$code == 0 && $name ni $misses} {
        incr passed
        puts "pass  $name"
    } elseif {$code == 0} {
        incr passed
        puts "pass  $name (listed as a miss; take it off tests/misses)"
    } elseif {$name in $misses} {
        incr missed
        puts "miss  $name: $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# The script must fail, and its message must match the pattern.
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: [string trim $script]"
    }
    if {![string match -nocase $pattern $message]} {
        error "wrong error: $message"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SUITES
set suites {}
foreach group $groups {
    set found [lsort [glob -nocomplain -directory tests $group-*.test]]
    if {![llength $found]} {
        puts stderr "no suites for group $group"
        exit 2
    }
    lappend suites {*}$found
}
foreach suite $suites {
    puts "# [file tail $suite]"
    if {[catch {source $suite} message]} {
        incr failed
        puts "FAIL  [file tail $suite] stopped: $message"
    }
}
foreach name $misses {
    if {$name ni $seen && [lsearch -exact $groups [lindex [split $name -] 0]] >= 0} {
        incr failed
        puts "FAIL  $name is listed in tests/misses but no such case ran"
    }
}
if {$missed} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
