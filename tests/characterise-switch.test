# SWITCH TABLE AGAINST NGSPICE
# Each kit's table from gelda characterise is read at its worst corner, halfway between two
# levels next to the peak of the rail gate, at a table width and at a width between two table
# widths. A deck of its own runs one gate a case, the tap half a millivolt above the level and
# the load half below, and takes the current at the load alone.
#
# The tolerance is 1 %. Against 1 mV sweeps at 16 to 17 widths off the grid the table's
# interpolation was within 0.15 % on SKY130 and 0.13 % on SG13G2, the table keeps five figures,
# and the current at one end differs from the mean of both by less than 1e-4 at these points.
set switch_tolerance 0.01
set switch_widths {sky130 {5e-6 2.5e-6} sg13g2 {5e-6 4.5e-6}}

proc switch_gate {kit corner body width index vin} {
    set facts [dict get $kit switches]
    set vdd [dict get [gelda::kit::corner $kit $corner] vdd]
    set tap [format %.6f [expr {$vin + 0.5e-3}]]
    set load [format %.6f [expr {$vin - 0.5e-3}]]
    set nbulk [expr {$body eq "tied" ? "t$index" : 0}]
    set pbulk [expr {$body eq "tied" ? "t$index" : "vdd"}]
    set lines [list "vt$index t$index 0 $tap" "vl$index l$index 0 $load"]
    foreach {name gate bulk} [list nfet vdd $nbulk pfet 0 $pbulk] {
        set device [dict get $facts $name]
        lappend lines "x$name$index t$index $gate l$index $bulk [dict get $device model] [gelda::kit::size $kit $width [dict get $device length]] [gelda::kit::geometry $kit $width]"
    }
    return $lines
}

foreach switch_kit {sky130 sg13g2} {
    case characterise-switch-$switch_kit {
        set kit [gelda::kit::load $switch_kit]
        set path [file join tables $switch_kit switch.csv]
        set peak [gelda::switch::worst $path rail 5e-6]
        set corner [dict get $peak corner]
        set fs [dict get $kit fs]
        set vin [format %.3f [expr {min(floor([dict get $peak vin] / 0.01) * 0.01 + 0.005, $fs - 0.005)}]]
        set facts [gelda::kit::corner $kit $corner]
        set lines [list "* switch lookup check at $corner, vin $vin" \
            [gelda::kit::corner_models $kit $corner] ".temp [dict get $facts temp]" \
            ".options reltol=1e-5 vntol=1e-9" "vdd vdd 0 [dict get $facts vdd]"]
        set cases {}
        set index 0
        foreach body {rail tied} {
            foreach width [dict get $switch_widths $switch_kit] {
                lappend lines {*}[switch_gate $kit $corner $body $width $index $vin]
                lappend cases r$index [list $body $width]
                incr index
            }
        }
        lappend lines .control "set num_threads=1" op
        foreach {name record} $cases {
            lappend lines "let $name = 1e-3 / i(vl[string range $name 1 end])" "print $name"
        }
        lappend lines .endc .end
        set results [gelda::batch::run $kit [file join build $switch_kit characterise-test switch] \
            [dict create switch_check [join $lines \n]\n] 1]
        set log [dict get $results switch_check log]
        check {![regexp {stepping|Transient op} $log]} "the check deck needed convergence aids"
        set figures [gelda::spice::figures $log [dict keys $cases]]
        set report {}
        foreach {name record} $cases {
            lassign $record body width
            set direct [dict get $figures $name]
            set table [gelda::switch::resistance $path $corner $body $vin $width]
            set deviation [expr {$table / $direct - 1}]
            lappend report [format "%s %g um: table %.1f, ngspice %.1f Ohm (%+.3f %%)" $body \
                [expr {$width * 1e6}] $table $direct [expr {100 * $deviation}]]
            check {$direct > 0 && abs($deviation) <= $switch_tolerance} \
                "$corner, vin $vin: [join $report {; }]"
        }
        puts "      $switch_kit $corner, vin $vin V: [join $report {; }]"
    }
}

# MUX SWITCH AGAINST NGSPICE
# The 4:1 switch that gelda::mux::path picks for a 1 kOhm path on SKY130 at ss_cold, with the
# load limit lifted, because no path below about 4.5 kOhm keeps its load within 80 fF. Decks of
# their own repeat the finger instances with bodies on the rails.
#   on-resistance at 0.9 V, the tap half a millivolt above and the load half below, against
#   gelda::mux::resistance within 2 %
#   the capacitance of one end off (the other end held) and of both ends on, from the charge
#   that a 10 mV step drawn over 1 ns puts on the node in a transient, against the table at the
#   midpoint of the step within 5 %
set mux_tolerances {resistance 0.02 capacitance 0.05}

proc mux_fingers {kit gate prefix ends state} {
    set lines {}
    foreach name {nfet pfet} key {nwidth pwidth} {
        set device [dict get $kit switches $name]
        set gates [expr {$state eq "on" ? {nfet vdd pfet 0} : {nfet 0 pfet vdd}}]
        set bulk [expr {$name eq "nfet" ? 0 : "vdd"}]
        for {set finger 0} {$finger < [dict get $gate fingers]} {incr finger} {
            lappend lines "x$prefix$name$finger [lindex $ends 0] [dict get $gates $name] [lindex $ends 1] $bulk [dict get $device model] [gelda::kit::size $kit [dict get $gate $key] [dict get $device length]] [gelda::kit::geometry $kit [dict get $gate $key]]"
        }
    }
    return $lines
}

case characterise-switch-mux-sky130 {
    set kit [gelda::kit::load sky130]
    set path tables/sky130/switch.csv
    set corner ss_cold
    set facts [gelda::kit::corner $kit $corner]
    set gate [dict get [gelda::mux::path $kit $path 1000 -limit 1] bound]
    set head [list [gelda::kit::corner_models $kit $corner] ".temp [dict get $facts temp]" \
        ".options reltol=1e-5 vntol=1e-9" "vdd vdd 0 [dict get $facts vdd]"]

    # On-resistance deck
    set lines [concat [list "* mux switch on-resistance at $corner, vin 0.9"] $head \
        [list "vt t 0 0.9005" "vl l 0 0.8995"] [mux_fingers $kit $gate r {t l} on] \
        [list .control "set num_threads=1" op "let r = 1e-3 / i(vl)" "print r" .endc .end]]
    set jobs [dict create mux_resistance [join $lines \n]\n]

    # Capacitance deck
    set lines [concat [list "* mux switch capacitance at $corner"] $head]
    set control {}
    set cases {}
    foreach state {off on} {
        foreach level {0.5 0.9} {
            set name c[llength $cases]
            set high [expr {$level + 0.01}]
            lappend lines "vs$name s$name 0 pwl(0 $level 1n $level 2n $high 30n $high)"
            if {$state eq "off"} {
                lappend lines "vh$name h$name 0 $level"
                lappend lines {*}[mux_fingers $kit $gate $name [list h$name s$name] off]
            } else {
                lappend lines {*}[mux_fingers $kit $gate $name [list s$name s$name] on]
            }
            lappend control "meas tran q$name integ i(vs$name) from=0 to=30n" "let $name = -q$name / 0.01" "print $name"
            lappend cases $name [list $state $level]
        }
    }
    lappend lines .control "set num_threads=1" "tran 0.01n 30n" {*}$control .endc .end
    dict set jobs mux_capacitance [join $lines \n]\n

    set results [gelda::batch::run $kit [file join build sky130 characterise-test mux] $jobs 1]
    dict for {name record} $results {
        check {![regexp {stepping|Transient op} [dict get $record log]]} "$name needed convergence aids"
    }
    set report {}
    set direct [dict get [gelda::spice::figures [dict get $results mux_resistance log] r] r]
    set table [gelda::mux::resistance $path $gate 0.9 $corner]
    set deviation [expr {$table / $direct - 1}]
    lappend report [format "R at 0.9 V: table %.1f, ngspice %.1f Ohm (%+.2f %%)" $table $direct [expr {100 * $deviation}]]
    check {abs($deviation) <= [dict get $mux_tolerances resistance]} [join $report {; }]

    set figures [gelda::spice::figures [dict get $results mux_capacitance log] [dict keys $cases]]
    foreach {name record} $cases {
        lassign $record state level
        set ends [expr {$state eq "on" ? 2 : 1}]
        set table [expr {$ends * [gelda::mux::junction $path $gate $state [expr {$level + 0.005}] $corner]}]
        set measured [dict get $figures $name]
        set deviation [expr {$table / $measured - 1}]
        lappend report [format "%s at %.1f V: table %.2f, ngspice %.2f fF (%+.2f %%)" $state $level \
            [expr {$table * 1e15}] [expr {$measured * 1e15}] [expr {100 * $deviation}]]
        check {$measured > 0 && abs($deviation) <= [dict get $mux_tolerances capacitance]} [join $report {; }]
    }
    puts "      [dict get $gate fingers] x [format %g [expr {[dict get $gate nwidth] * 1e6}]] um: [join $report {; }]"
}
