# PELGROM AGAINST A FRESH MONTE CARLO
proc pelgrom_fresh {name device length width} {
    set kit [gelda::kit::load $name]
    set jobs [dict create]
    foreach seed {7001 7002} {
        dict set jobs fresh_$seed [gelda::pelgrom::deck $kit $device fresh_$seed $length $width 100 $seed]
    }
    set results [gelda::batch::run $kit [file join build $name test pelgrom] $jobs 2]
    set top [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] vdd]
    set dvt {}
    set dbeta {}
    foreach job [dict keys $jobs] {
        lassign [gelda::pelgrom::differences [gelda::pelgrom::extract [dict get $results $job data] 100 $top]] \
            thresholds factors
        lappend dvt {*}$thresholds
        lappend dbeta {*}$factors
    }
    return [list $dvt $dbeta]
}

# Each device's A_VT at L = 1 um, read from tables/KIT/pelgrom.csv as gelda characterise KIT
# wrote it, against 200 pairs at W = 6 um, a gate area the fit did not use, on seeds 7001 and
# 7002, which no deck of the fit uses. The fit pools 80 pairs at each of four areas, so A_VT
# carries a relative standard error of about 1 / sqrt(2 * 316) = 4.0 %, and the sigma of 200
# pairs 1 / sqrt(2 * 199) = 5.0 %. Their ratio then has about 6.4 %, so 15 % is 2.3 standard
# errors. The SKY130 nfet model adds width and area terms of its own to the mismatch, which
# put W = 6 um about 2 % below a fit over W = 2 to 16 um at L = 1 um, and that fits in the
# remaining room.
foreach name {sky130 sg13g2} {
    foreach device {nfet pfet} {
        case characterise-pelgrom-fresh-$name-$device {
            set coefficient [dict get [gelda::pelgrom::coefficients [file join tables $name pelgrom.csv] $device 1e-6] a_vt]
            lassign [pelgrom_fresh $name $device 1e-6 6e-6] dvt dbeta
            set fresh($name,$device) $dbeta
            check {[llength $dvt] == 200} "[llength $dvt] pairs, expected 200"
            set measured [gelda::stats::sigma $dvt]
            set predicted [expr {$coefficient / sqrt(6e-6 * 1e-6)}]
            set ratio [expr {$measured / $predicted}]
            puts [format "      %s %s W 6 um L 1 um: sigma(dVT) %.4f mV measured, %.4f mV from A_VT %.3f mV um, ratio %.3f" \
                $name $device [expr {1e3 * $measured}] [expr {1e3 * $predicted}] [expr {1e9 * $coefficient}] $ratio]
            check {abs($ratio - 1) <= 0.15} "measured over predicted is [format %.3f $ratio]"
        }
    }
}

# A_beta at the same point, from the same 200 pairs and within the same 15 %.
foreach name {sky130 sg13g2} {
    foreach device {nfet pfet} {
        case characterise-pelgrom-fresh-beta-$name-$device {
            check {[info exists fresh($name,$device)]} "the fresh Monte Carlo of $name $device did not run"
            set coefficient [dict get [gelda::pelgrom::coefficients [file join tables $name pelgrom.csv] $device 1e-6] a_beta]
            set measured [gelda::stats::sigma $fresh($name,$device)]
            set predicted [expr {$coefficient / sqrt(6e-6 * 1e-6)}]
            set ratio [expr {$measured / $predicted}]
            puts [format "      %s %s W 6 um L 1 um: sigma(dbeta/beta) %.4f %% measured, %.4f %% from A_beta, ratio %.3f" \
                $name $device [expr {100 * $measured}] [expr {100 * $predicted}] $ratio]
            check {abs($ratio - 1) <= 0.15} "measured over predicted is [format %.3f $ratio]"
        }
    }
}

# SEEDS AND DRAWS
# Two decks on one seed must give the same devices, a third seed other devices, and no two
# instances of one deck may share a draw.
foreach name {sky130 sg13g2} {
    case characterise-pelgrom-seed-$name {
        set kit [gelda::kit::load $name]
        set jobs [dict create]
        foreach {job seed} {first 31 again 31 other 32} {
            dict set jobs $job [gelda::pelgrom::deck $kit pfet $job 0.5e-6 2e-6 4 $seed]
        }
        set results [gelda::batch::run $kit [file join build $name test pelgrom_seed] $jobs 2]
        set top [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] vdd]
        foreach job [dict keys $jobs] {
            set devices($job) [gelda::pelgrom::extract [dict get $results $job data] 4 $top]
        }
        check {$devices(first) eq $devices(again)} "one seed gave two results"
        check {$devices(first) ne $devices(other)} "two seeds gave one result"
        set thresholds [lmap device $devices(first) {lindex $device 0}]
        check {[llength [lsort -unique -real $thresholds]] == 8} "instances share a draw: $thresholds"
        gelda::pelgrom::differences $devices(first)
    }
}
