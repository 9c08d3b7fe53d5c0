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
