# FIT
proc pelgrom_points {coefficient areas {pairs 80}} {
    lmap area $areas {list $area [expr {$coefficient / sqrt($area)}] $pairs}
}

case unit-pelgrom-fit-known {
    set result [gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 4e-12 8e-12 16e-12}]]
    check {[near [dict get $result coefficient] 5e-9 5e-21]} "A of an exact Pelgrom set is [dict get $result coefficient]"
    check {[near [dict get $result spread] 1.0 1e-9]} "spread of an exact set is [dict get $result spread]"
}

# Own coefficients of 4, 5, 5 and 6 nV m with equal counts pool to sqrt(25.5) nV m, and the
# worst ratio is 5.0498 / 4.
case unit-pelgrom-fit-pooled {
    set points {}
    foreach area {1e-12 2e-12 4e-12 8e-12} own {4e-9 5e-9 5e-9 6e-9} {
        lappend points [list $area [expr {$own / sqrt($area)}] 50]
    }
    set result [gelda::pelgrom::fit $points]
    check {[near [dict get $result coefficient] [expr {sqrt(25.5) * 1e-9}] 1e-20]} "pooled A is [dict get $result coefficient]"
    check {[near [dict get $result spread] [expr {sqrt(25.5) / 4}] 1e-9]} "spread is [dict get $result spread]"
}

# Degrees of freedom weigh the areas: 99 and 33 for 4 and 6 nV m give sqrt((99 * 16 + 33 * 36) / 132).
case unit-pelgrom-fit-weights {
    set points [list {1e-12 4e-3 100} {2e-12 2.8284271247e-3 100} [list 4e-12 3e-3 34] [list 8e-12 [expr {6e-9 / sqrt(8e-12)}] 34]]
    set result [gelda::pelgrom::fit $points]
    set expected [expr {sqrt((99 * 16 + 99 * 16 + 33 * 36 + 33 * 36) / 264.0) * 1e-9}]
    check {[near [dict get $result coefficient] $expected 1e-18]} "weighted A is [dict get $result coefficient], expected $expected"
}

case unit-pelgrom-fit-order {
    set points {}
    foreach area {1e-12 2e-12 4e-12 8e-12} own {4.5e-9 5e-9 5e-9 7e-9} {
        lappend points [list $area [expr {$own / sqrt($area)}] 50]
    }
    set forward [gelda::pelgrom::fit $points]
    set backward [gelda::pelgrom::fit [lreverse $points]]
    check {[near [dict get $forward coefficient] [dict get $backward coefficient] 1e-20]} "order changes A"
    check {[near [dict get $forward spread] [dict get $backward spread] 1e-12]} "order changes the spread"
    check {[near [dict get $forward spread] [expr {7e-9 / [dict get $forward coefficient]}] 1e-9]} "spread did not pick the high area"
}

# The worst area lies below the fit here, so the spread must take the inverse ratio.
case unit-pelgrom-fit-worst-low {
    set points {}
    foreach area {1e-12 2e-12 4e-12 8e-12} own {3e-9 5e-9 5e-9 5.5e-9} {
        lappend points [list $area [expr {$own / sqrt($area)}] 50]
    }
    foreach order [list $points [lreverse $points]] {
        set result [gelda::pelgrom::fit $order]
        check {[near [dict get $result spread] [expr {[dict get $result coefficient] / 3e-9}] 1e-9]} "spread did not pick the low area"
    }
}

case unit-pelgrom-fit-four-areas {
    gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 4e-12 6e-12 8e-12}]
}

case unit-pelgrom-fit-three-areas {
    fails {gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 4e-12 8e-12}]} "*3 distinct gate areas*"
}

case unit-pelgrom-fit-repeated-area {
    fails {gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 4e-12 8e-12 8e-12}]} "*3 distinct gate areas*"
}

case unit-pelgrom-fit-least-pairs {
    gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 4e-12 8e-12 16e-12} 30]
    fails {gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 4e-12 8e-12 16e-12} 29]} "*29 pairs*fewer than 30*"
}

case unit-pelgrom-fit-span {
    gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 3e-12 5e-12 8e-12}]
    gelda::pelgrom::fit [pelgrom_points 5e-9 {8e-12 5e-12 3e-12 2e-12}]
    fails {gelda::pelgrom::fit [pelgrom_points 5e-9 {2e-12 3e-12 5e-12 7.98e-12}]} "*span 3.99*"
    fails {gelda::pelgrom::fit [pelgrom_points 5e-9 {7.98e-12 5e-12 3e-12 2e-12}]} "*span 3.99*"
}

case unit-pelgrom-fit-area-bounds {
    gelda::pelgrom::fit [pelgrom_points 1e-9 {1e-15 2e-15 4e-15 8e-15}]
    gelda::pelgrom::fit [pelgrom_points 1e-9 {1e-9 2e-9 4e-9 1e-8}]
    fails {gelda::pelgrom::fit [pelgrom_points 1e-9 {0.99e-15 2e-15 4e-15 8e-15}]} "*area 0.99e-15 lies outside*"
    fails {gelda::pelgrom::fit [pelgrom_points 1e-9 {1e-9 2e-9 4e-9 1.01e-8}]} "*area 1.01e-8 lies outside*"
}

# A gate area in um2 must be refused rather than fitted.
case unit-pelgrom-fit-micrometres {
    fails {gelda::pelgrom::fit [pelgrom_points 5e-3 {2 4 8 16}]} "*lies outside*"
}

case unit-pelgrom-fit-sigma-bounds {
    set good [pelgrom_points 5e-9 {2e-12 4e-12 8e-12 16e-12}]
    gelda::pelgrom::fit [lreplace $good 0 0 {2e-12 0.0999 80}]
    fails {gelda::pelgrom::fit [lreplace $good 0 0 {2e-12 0.1 80}]} "*sigma 0.1 lies outside*"
    fails {gelda::pelgrom::fit [lreplace $good 0 0 {2e-12 -1e-6 80}]} "*sigma -1e-6 lies outside*"
}

case unit-pelgrom-fit-garbled {
    fails {gelda::pelgrom::fit {{2e-12 abc 80} {4e-12 1e-3 80} {8e-12 1e-3 80} {16e-12 1e-3 80}}} "*not numeric*"
    fails {gelda::pelgrom::fit {{2e-12 1e-3} {4e-12 1e-3 80} {8e-12 1e-3 80} {16e-12 1e-3 80}}} "*not {area sigma pairs}*"
    fails {gelda::pelgrom::fit {}} "*0 distinct gate areas*"
}

# EXTRACTION
# Sweeps written by a smooth linear-region model with its gm peak inside the range: ID is
# beta * VDS * Veff / (1 + Veff) with Veff = s ln(1 + exp((VGS - VT) / s)), s = 60 mV, and gm its
# derivative.
proc pelgrom_sweep {devices {top 1.8}} {
    set s 0.06
    set lines {}
    for {set index 0} {$index * 0.01 <= $top + 1e-9} {incr index} {
        set v [expr {$index * 0.01}]
        set row [list $v]
        foreach device $devices {
            lassign $device vt beta
            set x [expr {($v - $vt) / $s}]
            set veff [expr {$s * log(1 + exp($x))}]
            set slope [expr {1 / (1 + exp(-$x))}]
            lappend row [expr {$beta * 0.05 * $veff / (1 + $veff)}] \
                [expr {$beta * 0.05 * $slope / (1 + $veff) ** 2}]
        }
        lappend lines [join $row " "]
    }
    return [join $lines \n]\n
}

case unit-pelgrom-extract-shift {
    set devices [gelda::pelgrom::extract [pelgrom_sweep {{0.40 5e-4} {0.405 5e-4} {0.45 5e-4} {0.45 5.05e-4}}] 2 1.8]
    lassign [gelda::pelgrom::differences $devices] dvt dbeta
    check {[near [lindex $dvt 0] -0.005 2e-5]} "dVT of a 5 mV shift read as [lindex $dvt 0]"
    check {[near [lindex $dbeta 0] 0.0 1e-4]} "dbeta/beta of equal devices read as [lindex $dbeta 0]"
    check {[near [lindex $dvt 1] 0.0 2e-5]} "dVT of equal thresholds read as [lindex $dvt 1]"
    check {[near [lindex $dbeta 1] [expr {-0.01 / 1.005}] 1e-4]} "dbeta/beta of a 1 % step read as [lindex $dbeta 1]"
    check {abs([lindex $devices 0 0] - 0.40) < 0.1} "VT of 0.40 V read as [lindex $devices 0 0]"
}

case unit-pelgrom-extract-peak-at-end {
    fails {gelda::pelgrom::extract [pelgrom_sweep {{0.40 5e-4} {0.40 5e-4} {0.40 5e-4} {1.95 5e-4}}] 2 1.8} "*x3 has its gm peak at the end*"
}

case unit-pelgrom-extract-short-row {
    set text [pelgrom_sweep {{0.40 5e-4} {0.41 5e-4} {0.42 5e-4} {0.43 5e-4}}]
    fails {gelda::pelgrom::extract $text 3 1.8} "*expected 13*"
}

case unit-pelgrom-extract-garbled {
    set text [string map {"0.5 " "0.5x "} [pelgrom_sweep {{0.40 5e-4} {0.41 5e-4} {0.42 5e-4} {0.43 5e-4}}]]
    fails {gelda::pelgrom::extract $text 2 1.8} "*not numeric*"
}

case unit-pelgrom-extract-stopped {
    set text [pelgrom_sweep {{0.40 5e-4} {0.41 5e-4} {0.42 5e-4} {0.43 5e-4}} 1.79]
    fails {gelda::pelgrom::extract $text 2 1.8} "*180 points, expected 181*"
}

case unit-pelgrom-identical-pair {
    fails {gelda::pelgrom::differences {{0.4 5e-4} {0.41 5e-4} {0.42 5e-4} {0.42 5e-4}}} "*identical devices*"
}

case unit-pelgrom-odd-devices {
    fails {gelda::pelgrom::differences {{0.4 5e-4} {0.41 5e-4} {0.42 5e-4}}} "*do not make two pairs*"
}

# DECK
case unit-pelgrom-deck-sky130 {
    set kit [gelda::kit::load sky130]
    set text [gelda::pelgrom::deck $kit nfet probe 1e-6 0.42e-6 3 17]
    check {[string match "*.option seed=17\n*" $text]} "seed line missing"
    check {[string match "*MC_MM_SWITCH=1*" $text]} "mismatch not switched on"
    check {[string match "*\nx5 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 *" $text]} "sixth instance missing"
    check {![string match "*\nx6 *" $text]} "more than three pairs"
    check {[string match "*wrdata probe.data *" $text]} "data file not named after the job"
}

case unit-pelgrom-deck-sg13g2 {
    set kit [gelda::kit::load sg13g2]
    set text [gelda::pelgrom::deck $kit pfet probe 1e-6 2e-6 2 5]
    check {[string match "*mos_tt_mismatch*" $text]} "mismatch library not loaded"
    check {[string match "*\nvd d 0 -0.05\n*" $text]} "PMOS drain not at -50 mV"
}

case unit-pelgrom-deck-least-width {
    set kit [gelda::kit::load sky130]
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 0.419e-6 3 17} "*below the kit's least width*"
}

case unit-pelgrom-deck-bad-counts {
    set kit [gelda::kit::load sky130]
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 2e-6 0 17} "pair count must be a positive integer, got '0'"
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 2e-6 -3 17} "pair count must be a positive integer, got '-3'"
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 2e-6 1.5 17} "pair count must be a positive integer, got '1.5'"
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 2e-6 three 17} "pair count must be a positive integer, got 'three'"
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 2e-6 3 0} "*seed*"
    fails {gelda::pelgrom::deck $kit nfet probe 1e-6 2e-6 3 -17} "seed must be a positive integer, got '-17'"
    fails {gelda::pelgrom::deck $kit nmos probe 1e-6 2e-6 3 17} "*no transistor 'nmos'*"
}

case unit-pelgrom-seeds-apart {
    set jobs [gelda::pelgrom::jobs [gelda::kit::load sg13g2]]
    set seeds [lmap job [dict keys $jobs] {dict get $jobs $job seed}]
    check {[llength [lsort -unique $seeds]] == [llength $seeds]} "two decks share a seed"
    check {[llength $seeds] == 2 * 9 * 4} "[llength $seeds] decks, expected 72"
}

# Each deck runs the width, length and seed that its job records, with the Pelgrom part's count of pairs.
case unit-pelgrom-jobs-decks {
    set kit [gelda::kit::load sky130]
    set unit [dict get $kit length_unit]
    set jobs [gelda::pelgrom::jobs $kit]
    check {[dict size $jobs] == 2 * 9 * 4} "[dict size $jobs] decks, expected 72"
    dict for {job facts} $jobs {
        set text [dict get $facts text]
        set seed none
        regexp -line {^\.option seed=(\S+)$} $text -> seed
        check {$seed eq [dict get $facts seed]} "$job runs seed $seed, records [dict get $facts seed]"
        set instances [regexp -all -inline -line {^x\d+ d g 0 0 \S+ w=(\S+) l=(\S+) } $text]
        check {[llength $instances] == 3 * 2 * $gelda::pelgrom::pairs} "$job has [expr {[llength $instances] / 3}] instances"
        foreach {line width length} $instances {
            check {abs($width * $unit / [dict get $facts width] - 1) < 1e-6} \
                "$job runs W $width, records [dict get $facts width]"
            check {abs($length * $unit / [dict get $facts length] - 1) < 1e-6} \
                "$job runs L $length, records [dict get $facts length]"
        }
    }
}

case unit-pelgrom-unknown-kit {
    fails {gelda::characterise::run nokit -parts pelgrom} "*unknown kit 'nokit'*"
}

# LOOKUP
case unit-pelgrom-lookup {
    set values [gelda::pelgrom::coefficients tests/cases/pelgrom_good.csv pfet 1e-6]
    check {[dict get $values a_vt] == 7.7e-9} "A_VT read as [dict get $values a_vt]"
    check {[dict get $values a_beta] == 1.9e-9} "A_beta read as [dict get $values a_beta]"
    set values [gelda::pelgrom::coefficients tests/cases/pelgrom_good.csv nfet 0.15e-6]
    check {[dict get $values a_vt] == 6.9e-9} "A_VT at 0.15 um read as [dict get $values a_vt]"
}

case unit-pelgrom-lookup-off-grid {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_good.csv nfet 0.5e-6} "*not on the grid*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_good.csv nfet 1.01e-6} "*not on the grid*"
}

case unit-pelgrom-lookup-unknown-device {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_good.csv nmos 1e-6} "*no device 'nmos'*"
}

case unit-pelgrom-lookup-missing {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_missing.csv nfet 1e-6} "*not found*"
}

case unit-pelgrom-lookup-garbled {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_garbled.csv nfet 1e-6} "*not a number*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_short_row.csv nfet 1e-6} "*row of 5 cells*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_no_beta.csv nfet 1e-6} "*no column 'a_beta_m'*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_no_command.csv nfet 1e-6} "*does not name the command*"
}

case unit-pelgrom-lookup-twice {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_twice.csv nfet 1e-6} "*appears twice*"
}

case unit-pelgrom-lookup-millivolt {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_millivolt.csv nfet 1e-6} "*A_VT = 4.9 *outside*"
}

case unit-pelgrom-lookup-edges {
    set values [gelda::pelgrom::coefficients tests/cases/pelgrom_edges.csv nfet 1e-4]
    check {[dict get $values a_vt] == 1.01e-10 && [dict get $values a_beta] == 0} "inside edges at L = 100 um read as $values"
    set values [gelda::pelgrom::coefficients tests/cases/pelgrom_edges.csv pfet 1e-6]
    check {[dict get $values a_vt] == 0.99e-7 && [dict get $values a_beta] == 0.99e-6} "inside upper edges read as $values"
}

case unit-pelgrom-lookup-past-edges {
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_vt_low.csv nfet 1e-6} "*A_VT = 1e-10 *outside*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_vt_high.csv nfet 1e-6} "*A_VT = 1e-07 *outside*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_beta_negative.csv nfet 1e-6} "*A_beta = -1e-12 *outside*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_beta_high.csv nfet 1e-6} "*A_beta = 1e-06 *outside*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_length_high.csv nfet 1.01e-4} "*L = 1.01e-04 is not a length in m*"
    fails {gelda::pelgrom::coefficients tests/cases/pelgrom_length_zero.csv nfet 0} "*L = 0 is not a length in m*"
}
