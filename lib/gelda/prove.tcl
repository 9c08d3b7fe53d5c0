namespace eval gelda::prove {
    variable kits {
        sky130 {
            lib {sky130A/libs.tech/combined/sky130.lib.spice}
            mismatch tt_mm
            vdd 1.8
            fs 1.0
        }
    }
}

proc gelda::prove::kit {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "unknown kit '$name' (known: [join [dict keys $kits] {, }])"
    }
    return [dict get $kits $name]
}

# RAMP DECK
# A second measurement of the comparator offset, unlike the bisection bench: the phases run
# periodically and VIN climbs a staircase of $step volts per conversion. VIN changes 14 ns into
# each 20 ns period, while its plate switch is open. The first conversion that decides high
# marks the threshold, taken midway between it and the conversion before. ngspice keeps a
# mismatch draw repeatable only through .option seed, so each sample is a deck of its own.
proc gelda::prove::ramp_deck {models netlist seed vdd vi window step} {
    set count [expr {int(round(2 * $window / $step)) + 1}]
    set stop [expr {$count * 20e-9}]
    set base [expr {$vi - $window}]
    set half [expr {$vdd / 2.0}]
    return [subst -nocommands {* comparator offset from a staircase, sample $seed
$models
.option seed=$seed
.include $netlist
.param vdd=$vdd
vdd vdd 0 {vdd}
vss vss 0 0
bvin vin 0 v = $base + $step*floor((time + 6e-9)/20e-9)
vvref vref 0 $vi
vvcm vcm 0 {0.55*vdd}
vtrk trk 0 pulse({vdd} 0 8n 0.5n 0.5n 11n 20n)
vreft reft 0 pulse({vdd} 0 9n 0.5n 0.5n 10n 20n)
vxfer xfer 0 pulse(0 {vdd} 10n 0.5n 0.5n 9n 20n)
vlat lat 0 pulse(0 {vdd} 12n 0.5n 0.5n 7n 20n)
xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
cd d 0 10f
cdb db 0 10f
.control
set num_threads=1
tran 0.1n $stop
meas tran first find v(d) at=19n
meas tran cross when v(d)=$half rise=1 td=19n
if first gt $half
  echo error: sample $seed decides high on the first step, below the staircase
else
  let vos = 1e3*($base + (floor(cross/20e-9) - 0.5)*$step - $vi)
  echo sample $seed vos_mv = \$&vos
end
.endc
.end
}]
}

# SAMPLES
# Every seed must give exactly one figure. A failed measure leaves no number behind the name,
# and a sample without a figure fails the whole run.
proc gelda::prove::samples {text seeds} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*sample\s+(\S+)\s+vos_mv\s*=\s*(\S+)\s*$} $line -> seed value]} {
            if {$seed ni $seeds} {
                error "sample for unexpected seed '$seed'"
            }
            if {[dict exists $values $seed]} {
                error "seed $seed printed more than once"
            }
            dict set values $seed [gelda::spice::number $value]
        } elseif {[regexp {^\s*(sample|error)\M} $line]} {
            error "garbled sample line: '[string trim $line]'"
        }
    }
    foreach seed $seeds {
        if {![dict exists $values $seed]} {
            error "seed $seed gave no offset"
        }
    }
    return $values
}

# WORKERS
# One run folder a worker; each worker runs its decks one after another, one ngspice at a time.
proc gelda::prove::run_workers {folder jobs} {
    file mkdir $folder
    set channels {}
    set index 0
    foreach slice $jobs {
        set dir [file join $folder worker_$index]
        file mkdir $dir
        set names {}
        foreach {name deck} $slice {
            set handle [open [file join $dir $name.sp] w]
            puts -nonewline $handle $deck
            close $handle
            lappend names $name
        }
        set script "cd [list $dir] && for name in $names; do ngspice -b \$name.sp > \$name.log 2>&1 || exit 1; done"
        lappend channels [open |[list sh -c $script] r] $dir $names
        incr index
    }
    set failed {}
    set outputs {}
    foreach {channel dir names} $channels {
        if {[catch {close $channel} message]} {
            lappend failed "$dir: [string trim $message]"
        }
        foreach name $names {
            set log [file join $dir $name.log]
            if {[file exists $log]} {
                set handle [open $log r]
                append outputs [read $handle] \n
                close $handle
            }
        }
    }
    if {[llength $failed]} {
        error "ngspice failed: [join $failed {; }]"
    }
    return $outputs
}

proc gelda::prove::slices {items parts} {
    set slices {}
    for {set part 0} {$part < $parts} {incr part} {
        lappend slices {}
    }
    set index 0
    foreach item $items {
        lset slices [expr {$index % $parts}] end+1 $item
        incr index
    }
    return [lsearch -all -inline -not -exact $slices {}]
}

# OFFSET MONTE CARLO
proc gelda::prove::offset {kitname args} {
    set options [dict merge {
        -netlist "" -samples 40 -workers 4 -break 4 -window 0.005 -step 0.00025 -folder ""
        -models ""
    } $args]
    set kit [kit $kitname]
    dict with options {}
    if {${-netlist} eq ""} {
        set -netlist [file join build $kitname netlist gelda_comp.spice]
    }
    if {![file exists ${-netlist}]} {
        error "netlist ${-netlist} not found"
    }
    if {${-folder} eq ""} {
        set -folder [file join build $kitname prove offset]
    }
    if {${-models} eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set library [file join $::env(PDK_ROOT) [dict get $kit lib]]
        if {![file exists $library]} {
            error "model library $library not found"
        }
        set -models ".lib $library [dict get $kit mismatch]"
    }
    set vdd [dict get $kit vdd]
    set vi [expr {[dict get $kit fs] * sin(${-break} * acos(-1) / 16)}]
    set seeds {}
    for {set seed 1} {$seed <= ${-samples}} {incr seed} {
        lappend seeds $seed
    }
    set netlist [file normalize ${-netlist}]
    set jobs {}
    foreach slice [slices $seeds ${-workers}] {
        set job {}
        foreach seed $slice {
            lappend job sample_$seed [ramp_deck ${-models} $netlist $seed $vdd $vi ${-window} ${-step}]
        }
        lappend jobs $job
    }
    file delete -force ${-folder}
    set text [run_workers ${-folder} $jobs]
    set values [samples $text $seeds]
    set list [dict values $values]
    return [dict create break ${-break} vi $vi samples $values \
        mean [gelda::stats::mean $list] sigma [gelda::stats::sigma $list]]
}

# SIGN-OFF FIGURES
# Reads one row of the spec/values.csv that a signoff run leaves. The row must stand exactly
# once with a number, on the netlist named.
proc gelda::prove::signoff_value {path row netlist} {
    package require csv
    if {![file exists $path]} {
        error "no sign-off table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [csv::split [lindex $lines 0]]
    foreach column {row value netlist} {
        if {$column ni $header} {
            error "sign-off table $path has no column '$column'"
        }
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "garbled line in $path: '$line'"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        if {[dict get $record row] eq $row} {
            lappend found $record
        }
    }
    if {[llength $found] != 1} {
        error "row $row stands [llength $found] times in $path"
    }
    set record [lindex $found 0]
    if {[dict get $record netlist] ne $netlist} {
        error "row $row was measured on the [dict get $record netlist] netlist, not the $netlist one"
    }
    set value [dict get $record value]
    if {![string is double -strict $value]} {
        error "row $row has no number: '$value'"
    }
    return $value
}

# Reads the offsets that 'gelda prove' wrote.
proc gelda::prove::own_values {path} {
    if {![file exists $path]} {
        error "no Monte Carlo table $path; run 'gelda prove' first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {$line eq "" || [string match #* $line] || $line eq "seed,vos_mv"} {
            continue
        }
        if {![regexp {^(\d+),([-+0-9.eE]+)$} $line -> seed value] || ![string is double -strict $value]} {
            error "garbled line in $path: '$line'"
        }
        lappend values $value
    }
    return $values
}
