# SWITCH TABLE LOOKUP
# switch_good.csv holds conductances per width that fall by half per volt at slow and double
# per volt at fast, so the logarithm is exact to interpolate in vin and in the logarithm of
# the width. Values carry five figures, hence the tolerance of 1e-4.
proc switch_near {value expected} {
    expr {abs($value / $expected - 1) <= 1e-4}
}

set good tests/cases/switch_good.csv

case unit-switch-lookup-between {
    set width [expr {sqrt(2) * 1e-6}]
    set r [gelda::switch::resistance $good slow rail 0.25 $width]
    set expected [expr {1 / ($width * 1000 * pow(2, -0.25) * 1.25)}]
    check {[switch_near $r $expected]} "R = $r, expected $expected"
}

case unit-switch-lookup-node {
    set r [gelda::switch::resistance $good fast tied 0.5 1e-6]
    set expected [expr {1 / (1e-6 * 8000 * pow(2, -0.5))}]
    check {[switch_near $r $expected]} "R = $r, expected $expected"
}

case unit-switch-lookup-unequal-widths {
    set r [gelda::switch::resistance $good slow rail 0 1e-6 2e-6]
    check {[switch_near $r [expr {1 / (1e-6 * 800 + 2e-6 * 300)}]]} "R = $r, expected 714.29"
}

case unit-switch-level-ends {
    set low [gelda::switch::resistance $good slow rail 0 1e-6]
    set high [gelda::switch::resistance $good slow rail 1 1e-6]
    check {[switch_near $low 1000] && [switch_near $high 2000]} "R = $low at 0 and $high at FS"
}

case unit-switch-level-below {
    fails {gelda::switch::resistance $good slow rail -1e-6 1e-6} "*outside 0 to FS*"
}

case unit-switch-level-above {
    fails {gelda::switch::resistance $good slow rail 1.000001 1e-6} "*outside 0 to FS*"
}

case unit-switch-level-garbled {
    fails {gelda::switch::resistance $good slow rail 0.5V 1e-6} "*outside 0 to FS*"
}

case unit-switch-width-below {
    fails {gelda::switch::resistance $good slow rail 0.5 0.99e-6} "*outside the table*"
}

case unit-switch-width-above {
    fails {gelda::switch::resistance $good slow rail 0.5 1e-6 2.01e-6} "*outside the table*"
}

case unit-switch-unknown-corner {
    fails {gelda::switch::resistance $good ss_cold rail 0.5 1e-6} "*no corner 'ss_cold'*"
}

case unit-switch-unknown-body {
    fails {gelda::switch::resistance $good slow floating 0.5 1e-6} "*unknown body 'floating'*"
}

# BINS
# switch_bins.csv holds 1000 S/m in bin 0 (1 and 2 um) and 2000 to 4000 S/m in bin 1 (2.02 and
# 4 um). A lookup that mixed the bins would bend both answers.
case unit-switch-bins-apart {
    set path tests/cases/switch_bins.csv
    set low [gelda::switch::resistance $path slow rail 0.3 1.5e-6]
    set edge [gelda::switch::resistance $path slow rail 0.3 2e-6]
    set high [gelda::switch::resistance $path slow rail 0.3 3e-6]
    set conductance [expr {2000 + 2000 * log(3 / 2.02) / log(4 / 2.02)}]
    check {[switch_near $low [expr {1 / 1.5e-3}]]} "R = $low at 1.5 um"
    check {[switch_near $edge 500]} "R = $edge at the edge"
    check {[switch_near $high [expr {1 / (3e-6 * $conductance)}]]} "R = $high at 3 um"
}

case unit-switch-bins-fall {
    fails {gelda::switch::resistance tests/cases/switch_bins_fall.csv slow rail 0.3 1.5e-6} "*bins do not rise*"
}

# WORST CASE
# slow rises with vin and fast falls, and slow is the greater, so each order of levels and of
# corners is taken once.
case unit-switch-worst-rising {
    set worst [gelda::switch::worst $good rail 1e-6 slow]
    check {[dict get $worst vin] == 1 && [switch_near [dict get $worst resistance] 2000]} "worst $worst"
}

case unit-switch-worst-falling {
    set worst [gelda::switch::worst $good rail 1e-6 fast]
    check {[dict get $worst vin] == 0 && [switch_near [dict get $worst resistance] 500]} "worst $worst"
}

case unit-switch-worst-corner-first {
    set worst [gelda::switch::worst $good rail 1e-6 {slow fast}]
    check {[dict get $worst corner] eq "slow"} "worst $worst"
}

case unit-switch-worst-corner-last {
    set worst [gelda::switch::worst $good rail 1e-6 {fast slow}]
    check {[dict get $worst corner] eq "slow"} "worst $worst"
}

case unit-switch-worst-every-corner {
    set worst [gelda::switch::worst $good tied 2e-6]
    set expected [expr {1 / (2e-6 * 2 * 500 * 1.5)}]
    check {[dict get $worst corner] eq "slow" && [switch_near [dict get $worst resistance] $expected]} "worst $worst"
}

# BROKEN TABLES
case unit-switch-table-missing {
    fails {gelda::switch::resistance tests/cases/switch_none.csv slow rail 0.5 1e-6} "*not found*"
}

case unit-switch-table-garbled {
    fails {gelda::switch::resistance tests/cases/switch_garbled.csv slow rail 0.5 1e-6} "*gn_s_per_m is not a number*"
}

case unit-switch-table-short {
    fails {gelda::switch::resistance tests/cases/switch_short.csv slow rail 0.5 1e-6} "*slow, rail has no point at W 2e-*, vin 0.5*"
}

case unit-switch-table-no-command {
    fails {gelda::switch::resistance tests/cases/switch_no_command.csv slow rail 0.5 1e-6} "*does not name the command*"
}

case unit-switch-table-body {
    fails {gelda::switch::resistance tests/cases/switch_body.csv slow rail 0.5 1e-6} "*unknown body 'floating'*"
}

# SWEEP DATA
# A made-up kit of two widths and three levels. Every NMOS carries 1 uA through the 1 mV drop
# and every PMOS 0.5 uA, so gn is 1 mS and gp 0.5 mS whatever the width.
set fake [dict create name nokit fs 0.02 switches {nfet {} pfet {} widths {1e-6 2e-6} edges {}}]

proc switch_sweep {levels nfet pfet} {
    set lines {}
    foreach level $levels {
        set line [list $level]
        for {set pair 0} {$pair < 4} {incr pair} {
            lappend line [expr {-$nfet}] [expr {-$nfet}] [expr {-$pfet}] [expr {-$pfet}]
        }
        lappend lines [join $line]
    }
    return [join $lines \n]\n
}

case unit-switch-levels {
    set levels [gelda::switch::levels [dict create fs 0.8]]
    check {[llength $levels] == 81 && [lindex $levels 0] == 0 && [lindex $levels end] == 0.8} "levels $levels"
    fails {gelda::switch::levels [dict create fs 0.805]} "*not a whole number*"
}

case unit-switch-rows {
    set rows [gelda::switch::rows $fake tt [switch_sweep {0 0.01 0.02} 1e-6 0.5e-6]]
    check {[llength $rows] == 12} "[llength $rows] rows"
    lassign [lindex $rows 5] corner body width bin level gn gp rw
    check {$corner eq "tt" && $body eq "rail" && $width == 2e-6 && $bin == 0 && $level == 0.01} "row [lindex $rows 5]"
    check {[switch_near $gn 500] && [switch_near $gp 250] && [switch_near $rw [expr {2e-6 / 1.5e-3}]]} "row [lindex $rows 5]"
}

case unit-switch-rows-leakage {
    set text [string map {{-5e-7 -5e-7} {-5e-7 -4.4e-7}} [switch_sweep {0 0.01 0.02} 1e-6 0.5e-6]]
    fails {gelda::switch::rows $fake tt $text} "*ends carry*"
}

case unit-switch-rows-short-sweep {
    fails {gelda::switch::rows $fake tt [switch_sweep {0 0.01} 1e-6 0.5e-6]} "*gave 2 points, expected 3*"
}

case unit-switch-rows-wrong-level {
    fails {gelda::switch::rows $fake tt [switch_sweep {0 0.01 0.03} 1e-6 0.5e-6]} "*expected 0.02 V*"
}

case unit-switch-rows-garbled {
    fails {gelda::switch::rows $fake tt "0 1 2\n"} "*expected 17*"
}

case unit-switch-edge-not-a-width {
    set kit [dict create name nokit switches {widths {1e-6 2e-6} edges {1.5e-6}}]
    fails {gelda::switch::widths $kit} "*bin edge 1.5e-6 is not one of the switch widths*"
}

case unit-switch-widths-above-edges {
    set kit [dict create name nokit switches {widths {1e-6 2e-6 4e-6} edges {2e-6}}]
    set widths [gelda::switch::widths $kit]
    check {[llength $widths] == 4 && [near [lindex $widths 2] 2.02e-6 1e-15]} "widths $widths"
    check {[gelda::switch::bin $kit 2e-6] == 0 && [gelda::switch::bin $kit 2.02e-6] == 1} "bins wrong"
}

# DECK
case unit-switch-deck {
    set kit [gelda::kit::load sky130]
    set text [gelda::switch::deck $kit ss_cold]
    set count [llength [gelda::switch::widths $kit]]
    check {[llength [regexp -all -inline -line {^x\d+ } $text]] == 4 * $count} "instance count"
    check {[regexp -line {^x0 a0 vdd b0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 } $text]} "rail NMOS"
    check {[regexp -line {^x1 a1 0 b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 } $text]} "rail PMOS"
    set tied [expr {2 * $count}]
    check {[regexp -line "^x$tied a$tied vdd b$tied a$tied sky130_fd_pr__nfet_01v8_lvt " $text]} "tied NMOS"
    check {[regexp -line {^vdd vdd 0 1.62$} $text] && [regexp -line {^\.temp -40$} $text]} "corner"
    check {[regexp -line {^dc vm 0 1.0 0.01$} $text]} "sweep"
}

# CAPACITANCE LOOKUP
# switch_good.csv with made-up capacitance columns, each a base per metre times (1 + vin), the
# same at every width, corner and body, so that every lookup is exact. A column list or a cell
# can be spoiled for the broken cases.
set switch_bases {cn_off 1e-9 cp_off 0.5e-9 cn_on 2e-9 cp_on 1e-9 cgn_off 0.8e-9 cgp_off 1.6e-9
    cgn_on 1.5e-9 cgp_on 3e-9}

proc switch_probed {name {drop {}} {spoil {}}} {
    global switch_bases
    set table [gelda::table::read tests/cases/switch_good.csv]
    set columns [dict get $table columns]
    set level [lsearch -exact $columns vin_v]
    set added {}
    dict for {quantity base} $switch_bases {
        if {$quantity ne $drop} {
            lappend added $quantity $base
        }
    }
    set rows {}
    foreach row [dict get $table rows] {
        dict for {quantity base} $added {
            lappend row [expr {$base * (1 + [lindex $row $level])}]
        }
        lappend rows $row
    }
    if {[string is double -strict $spoil]} {
        lset rows 3 end $spoil
    }
    set path build/tests/switch/$name.csv
    gelda::table::write $path "made-up switch table" {{switch_good.csv with made-up capacitances}} \
        [concat $columns [lmap {quantity base} $added {string cat $quantity _f_per_m}]] $rows

    # The writer refuses a cell that is not a number, so such a cell is put in afterwards
    if {$spoil ne {} && ![string is double -strict $spoil]} {
        set handle [open $path r]
        set lines [split [read -nonewline $handle] \n]
        close $handle
        set index [expr {[lsearch -glob $lines corner,*] + 4}]
        lset lines $index [regsub {,[^,]*$} [lindex $lines $index] ,$spoil]
        set handle [open $path w]
        puts $handle [join $lines \n]
        close $handle
    }
    return $path
}

case unit-switch-capacitance-lookup {
    set path [switch_probed probed]
    set value [gelda::switch::capacitance $path slow rail 0.25 cn_on [expr {sqrt(2) * 1e-6}]]
    check {[switch_near $value [expr {2e-9 * 1.25 * sqrt(2) * 1e-6}]]} "cn_on = $value"
    set value [gelda::switch::capacitance $path fast tied 1 cgp_off 2e-6]
    check {[switch_near $value [expr {1.6e-9 * 2 * 2e-6}]]} "cgp_off = $value"
}

case unit-switch-capacitance-resistance-unchanged {
    set path [switch_probed probed]
    set r [gelda::switch::resistance $path slow rail 0 1e-6 2e-6]
    check {[switch_near $r [expr {1 / (1e-6 * 800 + 2e-6 * 300)}]]} "R = $r"
}

case unit-switch-capacitance-unknown {
    fails {gelda::switch::capacitance [switch_probed probed] slow rail 0.5 cj_off 1e-6} "*unknown capacitance 'cj_off'*"
}

case unit-switch-capacitance-level-above {
    fails {gelda::switch::capacitance [switch_probed probed] slow rail 1.000001 cn_off 1e-6} "*outside 0 to FS*"
}

case unit-switch-capacitance-width-below {
    fails {gelda::switch::capacitance [switch_probed probed] slow rail 0.5 cn_off 0.99e-6} "*outside the table*"
}

case unit-switch-capacitance-unknown-corner {
    fails {gelda::switch::capacitance [switch_probed probed] ss_cold rail 0.5 cn_off 1e-6} "*no corner 'ss_cold'*"
}

case unit-switch-capacitance-absent {
    fails {gelda::switch::capacitance tests/cases/switch_good.csv slow rail 0.5 cn_off 1e-6} "*holds no capacitance columns*"
}

case unit-switch-capacitance-partial {
    fails {gelda::switch::load [switch_probed partial cgp_on]} "*only some of the capacitance columns*"
}

case unit-switch-capacitance-negative {
    fails {gelda::switch::load [switch_probed negative {} -1e-9]} "*is not a positive number*"
}

case unit-switch-capacitance-garbled {
    fails {gelda::switch::load [switch_probed garbled {} 1e-9F]} "*cgp_on_f_per_m is not a positive number*"
}

# CAPACITANCE PROBES
# The made-up kit again: every probe returns the current of 1 nF/m at 1 MHz, so off and the gate
# probes read 1 nF/m and on, which sees both ends, reads half.
proc switch_probe_data {levels {frequency 1e6} {scale 1}} {
    set lines {}
    foreach level $levels {
        set line [list $frequency]
        foreach width {1e-6 2e-6 1e-6 2e-6} {
            foreach device {n p} {
                foreach probe {off on gate_off gate_on} {
                    lappend line [expr {-$scale * 2 * acos(-1) * 1e6 * 1e-9 * $width}]
                }
            }
        }
        lappend lines [join $line]
    }
    return [join $lines \n]\n
}

case unit-switch-capacitances {
    set result [gelda::switch::capacitances $fake tt [switch_probe_data {0 0.01 0.02}]]
    set row [dict get $result tied 2e-6 0.01]
    check {[llength $row] == 8} "row $row"
    foreach value $row expected {1e-9 1e-9 0.5e-9 0.5e-9 1e-9 1e-9 1e-9 1e-9} {
        check {[switch_near $value $expected]} "row $row"
    }
}

case unit-switch-capacitances-short {
    fails {gelda::switch::capacitances $fake tt [switch_probe_data {0 0.01}]} "*gave 2 points, expected 3*"
}

case unit-switch-capacitances-frequency {
    fails {gelda::switch::capacitances $fake tt [switch_probe_data {0 0.01 0.02} 1.1e6]} "*at 1.1e+06 Hz, expected 1e+06 Hz*"
}

case unit-switch-capacitances-sign {
    fails {gelda::switch::capacitances $fake tt [switch_probe_data {0 0.01 0.02} 1e6 -1]} "*is not positive*"
}

case unit-switch-capacitances-garbled {
    fails {gelda::switch::capacitances $fake tt "1e6 1 2\n"} "*expected 33*"
}

case unit-switch-capacitance-deck {
    set kit [gelda::kit::load sky130]
    set text [gelda::switch::capacitance_deck $kit ss_cold]
    set count [llength [gelda::switch::widths $kit]]
    check {[llength [regexp -all -inline -line {^x\d+ } $text]] == 16 * $count} "instance count"
    check {[regexp -line {^vs0 s0 m dc 0 ac 1$} $text] && [regexp -line {^x0 m 0 s0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 } $text]} "off NMOS"
    check {[regexp -line {^x1 s1 vdd s1 0 sky130_fd_pr__nfet_01v8_lvt } $text]} "on NMOS"
    check {[regexp -line {^vs3 s3 vdd dc 0 ac 1$} $text] && [regexp -line {^x3 m s3 m 0 } $text]} "NMOS gate on"
    check {[regexp -line {^x4 m vdd s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 } $text]} "off PMOS"
    set tied [expr {8 * $count}]
    check {[regexp -line "^x$tied m 0 s$tied m sky130_fd_pr__nfet_01v8_lvt " $text]} "tied off NMOS"
    check {[llength [regexp -all -inline -line {^ac lin 1 1e6 1e6$} $text]] == 101} "one AC run a level"
}
