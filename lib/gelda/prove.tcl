namespace eval gelda::prove {
    variable pairs_needed 40
    variable bound [expr {sqrt(2)}]  ;# tests/agreement-offset.md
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

# MODELS
# Loading the SKY130 section through .lib costs ngspice about 4 CPU s a run, against 0.4 s for
# the section's own lines, so these are written out in place with absolute include paths.
# signoff's decks carry the same lines.
proc gelda::prove::section {path name} {
    if {![file exists $path]} {
        error "model library $path not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set dir [file dirname [file normalize $path]]
    set inside 0
    set found 0
    set text {}
    foreach line $lines {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> label] && $label eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl\M} $line]} {
            set inside 0
            break
        }
        if {[regexp -nocase {^\.lib\M} $line]} {
            error "section $name of $path calls another library: '$line'"
        }
        if {[regexp -nocase {^\.inc(lude)?\s+(\S+)$} $line -> - file]} {
            set file [file join $dir [string trim $file {"'}]]
            if {![file exists $file]} {
                error "section $name of $path includes $file, which is missing"
            }
            set line ".include $file"
        }
        lappend text $line
    }
    if {!$found} {
        error "no section $name in $path"
    }
    if {$inside} {
        error "section $name of $path has no .endl"
    }
    return [join $text \n]
}

# RAMP DECK
# A second measurement of the comparator offset, unlike the bisection bench: the phases run
# periodically and VIN climbs a staircase of $step volts per conversion. VIN changes 14 ns into
# each 20 ns period, while its plate switch is open. The first conversion that decides high
# marks the threshold, taken midway between it and the conversion before. ngspice keeps a
# mismatch draw repeatable only through .option seed, so the deck carries its own.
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

# BENCH DECK
# The bench as signoff runs it: its title line, then models, seed, supply and netlist, then
# the rest of the bench unchanged.
proc gelda::prove::bench_deck {bench models netlist seed vdd} {
    if {![file exists $bench]} {
        error "bench $bench not found"
    }
    set handle [open $bench r]
    set text [read $handle]
    close $handle
    return [bench_text $text $models $netlist $seed $vdd]
}

proc gelda::prove::bench_text {text models netlist seed vdd} {
    set lines [split $text \n]
    set head [list [lindex $lines 0] $models ".option seed=$seed" ".param vdd=$vdd" ".include $netlist"]
    return [join [concat $head [lrange $lines 1 end]] \n]
}

# The staircase and the bisection figures of a set of pairs, as two lists.
proc gelda::prove::methods {pairs} {
    set staircase {}
    set bisection {}
    foreach pair [dict values $pairs] {
        lappend staircase [lindex $pair 0]
        lappend bisection [lindex $pair 1]
    }
    return [list $staircase $bisection]
}

# SAMPLE DECK
# One ngspice run reads both decks of a seed. Each redraws the mismatch from its own
# .option seed, so both methods see the same draw. The staircase runs first and its plots are
# destroyed, so the bench starts as in a run of its own. Both settings are taken from
# signoff's runs. Without ngbehavior=hsa the kit's models read otherwise: the staircase of
# seed 1 gave -0.875 mV without it and 0.375 mV with it.
proc gelda::prove::sample_deck {seed ramp bench} {
    return [subst -nocommands {* comparator offset of sample $seed by staircase and by bisection
.control
set ngbehavior=hsa
set ng_nomodcheck
source $ramp
destroy all
source $bench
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

# PAIRS
# Each seed's log must hold one staircase figure and one bisection figure at the break, and
# no error line. A seed with only one of the two fails the whole run.
proc gelda::prove::pairs {logs seeds break} {
    set name vos_v${break}_mv
    set pairs [dict create]
    foreach seed $seeds {
        if {![dict exists $logs $seed]} {
            error "seed $seed has no log"
        }
        set text [dict get $logs $seed]
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error\M} $line]} {
                error "seed $seed: ngspice reported: [string trim $line]"
            }
        }
        set staircase [catch {samples $text [list $seed]} values]
        set bisection [catch {gelda::spice::figures $text [list $name]} figures]
        if {$staircase && $bisection} {
            error "seed $seed gave neither figure: $values; $figures"
        }
        if {$staircase} {
            error "seed $seed has only its bisection figure: $values"
        }
        if {$bisection} {
            error "seed $seed has only its staircase figure: $figures"
        }
        dict set pairs $seed [list [dict get $values $seed] [dict get $figures $name]]
    }
    return $pairs
}

# WORKERS
# One run folder a worker; each worker runs its samples one after another, one ngspice at a
# time. A sample is a name and the files it needs, NAME.sp among them. Returns each name's log.
proc gelda::prove::run_workers {folder jobs} {
    lassign [gelda::batch::launch $folder $jobs] folders failed
    set logs [dict create]
    dict for {name dir} $folders {
        set log [file join $dir $name.log]
        if {[file exists $log]} {
            dict set logs $name [gelda::batch::slurp $log]
        }
    }
    if {[llength $failed]} {
        error "ngspice failed: [join $failed {; }]"
    }
    return $logs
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
# Every seed is measured by the staircase and by the offset bench on the same draw.
proc gelda::prove::offset {kitname args} {
    set options [dict merge {
        -netlist "" -samples 40 -workers 4 -break 4 -window 0.005 -step 0.00025 -folder ""
        -models "" -bench ""
    } $args]
    set kit [kit $kitname]
    dict with options {}
    if {${-netlist} eq ""} {
        set -netlist [file join build $kitname netlist gelda_comp.spice]
    }
    if {![file exists ${-netlist}]} {
        error "netlist ${-netlist} not found"
    }
    if {${-bench} eq ""} {
        set -bench [file join benches $kitname offset.spice]
    }
    if {${-folder} eq ""} {
        set -folder [file join build $kitname prove offset]
    }
    if {${-models} eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set -models [section [file join $::env(PDK_ROOT) [dict get $kit lib]] [dict get $kit mismatch]]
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
            set files [dict create \
                sample_$seed.sp [sample_deck $seed ramp_$seed.sp bench_$seed.sp] \
                ramp_$seed.sp [ramp_deck ${-models} $netlist $seed $vdd $vi ${-window} ${-step}] \
                bench_$seed.sp [bench_deck ${-bench} ${-models} $netlist $seed $vdd]]
            lappend job sample_$seed $files
        }
        lappend jobs $job
    }
    file delete -force ${-folder}
    set logs [dict create]
    dict for {name text} [run_workers ${-folder} $jobs] {
        dict set logs [string range $name [string length sample_] end] $text
    }
    set pairs [pairs $logs $seeds ${-break}]
    lassign [methods $pairs] staircase bisection
    return [dict create break ${-break} vi $vi pairs $pairs \
        staircase [dict create mean [gelda::stats::mean $staircase] sigma [gelda::stats::sigma $staircase]] \
        bisection [dict create mean [gelda::stats::mean $bisection] sigma [gelda::stats::sigma $bisection]]]
}

# SIGN-OFF FIGURES
# Reads the spec/values.csv that a signoff run leaves, one record a line, each a dict keyed by
# the header's columns.
proc gelda::prove::signoff_rows {path} {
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
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "garbled line in $path: '$line'"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    return $records
}

# One row of that table, at one place (a corner) when where is given. The row must stand exactly
# once with a number, on the netlist named.
proc gelda::prove::signoff_value {path row netlist {where {}}} {
    set found {}
    foreach record [signoff_rows $path] {
        if {[dict get $record row] eq $row && ($where eq "" || [dict get $record where] eq $where)} {
            lappend found $record
        }
    }
    if {[llength $found] != 1} {
        error "row $row[expr {$where eq "" ? "" : " at $where"}] stands [llength $found] times in $path"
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

# Reads the pairs that 'gelda prove' wrote, seed by seed.
proc gelda::prove::own_pairs {path} {
    if {![file exists $path]} {
        error "no Monte Carlo table $path; run 'gelda prove' first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set header 0
    set pairs [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {$line eq "seed,staircase_mv,bisection_mv"} {
            incr header
            continue
        }
        if {![regexp {^(\d+),([^,]*),([^,]*)$} $line -> seed staircase bisection]
                || ![string is double -strict $staircase] || ![string is double -strict $bisection]} {
            error "garbled line in $path: '$line'"
        }
        if {[dict exists $pairs $seed]} {
            error "seed $seed stands twice in $path"
        }
        dict set pairs $seed [list $staircase $bisection]
    }
    if {$header != 1} {
        error "$path has $header header lines, expected one"
    }
    if {![dict size $pairs]} {
        error "no samples in $path"
    }
    return $pairs
}

# AGREEMENT
# The staircase and bisection sigmas of the same draws must lie within the bound of each other,
# either way round. The bound holds for the number of pairs it was derived for.
proc gelda::prove::agreement {pairs} {
    variable pairs_needed
    variable bound
    if {[dict size $pairs] != $pairs_needed} {
        error "the bound holds for $pairs_needed pairs, got [dict size $pairs]"
    }
    lassign [methods $pairs] staircase bisection
    set staircase [gelda::stats::sigma $staircase]
    set bisection [gelda::stats::sigma $bisection]
    return [dict create staircase $staircase bisection $bisection bound $bound \
        ratio [expr {$staircase / $bisection}] agree [gelda::stats::agree $staircase $bisection $bound]]
}
