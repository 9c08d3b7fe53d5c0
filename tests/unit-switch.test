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
