# HAND CASES
# One node behind R from a source: t = T_close + R C ln(|dV| / tol).
case unit-settle-one-node {
    foreach {start end} {0.0 1.0 0.8 0.3} {
        set network [dict create capacitances {out 1e-12} resistors {{in out 1500}} sources [list in $end] \
            initial [list out $start]]
        set time [gelda::settle::time [gelda::settle::solve $network] 20e-9 2e-3 [list out $end]]
        set hand [expr {20e-9 + 1500 * 1e-12 * log(abs($end - $start) / 2e-3)}]
        check {[near $time $hand 1e-13]} "from $start V to $end V: $time s, by hand $hand s"
    }
}

# A node that starts inside the tolerance is settled from the edge, before the paths close.
case unit-settle-one-node-inside {
    set network {capacitances {out 1e-12} resistors {{in out 1000}} sources {in 0.5} initial {out 0.5015}}
    set time [gelda::settle::time [gelda::settle::solve $network] 20e-9 2e-3 {out 0.5}]
    check {$time == 0} "settled node reads $time s"
}

# Two equal nodes in a chain: the slow rate of the pair is (3 - sqrt 5) / (2 R C).
case unit-settle-two-node-rates {
    set network {capacitances {a 1e-12 b 1e-12} resistors {{in a 1000} {a b 1000}} sources {in 1.0}
        initial {a 0.0 b 0.0}}
    set rates [lsort -real [dict get [gelda::settle::solve $network] rates]]
    set slow [expr {(3 - sqrt(5)) / 2 / 1e-9}]
    set fast [expr {(3 + sqrt(5)) / 2 / 1e-9}]
    check {abs([lindex $rates 0] / $slow - 1) < 1e-12 && abs([lindex $rates 1] / $fast - 1) < 1e-12} \
        "rates $rates, expected $slow and $fast"
}

# R23 NETWORK
# Ladder of plain resistors with the sine shares, 0.34 pF taps and 0.64 pF on V4, 2 kOhm paths
# closing 20 ns after the edge, 1 pF loads, 2 mV. "Design review of the stage plan" (R23) gives
# 21.52 kOhm from ngspice, with 7 to 2 the slowest step.
case unit-settle-r23-point {
    set found [gelda::settle::largest_rt [gelda::settle::idealised 20e3 2000] 20e-9 2e-3 100e-9]
    set rt [dict get $found rt]
    puts [format "      largest RT %.1f ohm, worst step %s at %.3f ns" $rt [lindex [dict get $found worst] 0] \
        [expr {[lindex [dict get $found worst] 1] * 1e9}]]
    check {abs($rt / 21.52e3 - 1) < 0.03} "largest RT $rt ohm, expected 21.52 kOhm within 3 %"
    check {[lindex [dict get $found worst] 0] eq {7 2}} "worst step [dict get $found worst], expected 7 to 2"
}

# The search must stop within 0.1 % of the edge: the RT found settles and 0.1 % more does not.
case unit-settle-r23-edge {
    set found [gelda::settle::largest_rt [gelda::settle::idealised 20e3 2000] 20e-9 2e-3 100e-9]
    set rt [dict get $found rt]
    set inside [dict get [gelda::settle::steps [gelda::settle::idealised $rt 2000] 20e-9 2e-3] worst]
    set past [dict get [gelda::settle::steps [gelda::settle::idealised [expr {$rt * 1.001}] 2000] 20e-9 2e-3] worst]
    check {[lindex $inside 1] <= 100e-9} "at $rt ohm the worst step takes [lindex $inside 1] s"
    check {[lindex $past 1] > 100e-9} "0.1 % above $rt ohm the worst step takes [lindex $past 1] s"
}

case unit-settle-steps-count {
    set result [gelda::settle::steps [gelda::settle::idealised 20e3 2000] 20e-9 2e-3]
    check {[dict size [dict get $result times]] == 56} "[dict size [dict get $result times]] steps"
    dict for {pair time} [dict get $result times] {
        check {$time > 20e-9 && $time <= [lindex [dict get $result worst] 1]} "step $pair takes $time s"
    }
}

# WORST PICKING
case unit-settle-worst-order {
    check {[lindex [gelda::settle::worst {{fast 40e-9} {slow 90e-9}}] 0] eq "slow"} "slow second was not picked"
    check {[lindex [gelda::settle::worst {{slow 90e-9} {fast 40e-9}}] 0] eq "slow"} "slow first was not picked"
    fails {gelda::settle::worst {}} "*no results*"
    fails {gelda::settle::worst {{slow 9O}}} "*not a number*"
}

case unit-settle-steps-order {
    set stage [gelda::settle::idealised 20e3 2000]
    set forward [dict get [gelda::settle::steps $stage 20e-9 2e-3 {{0 7} {7 2}}] worst]
    set backward [dict get [gelda::settle::steps $stage 20e-9 2e-3 {{7 2} {0 7}}] worst]
    check {[lindex $forward 0] eq {7 2} && [lindex $backward 0] eq {7 2}} "worst $forward and $backward"
    check {[lindex $forward 1] > [dict get [gelda::settle::steps $stage 20e-9 2e-3 {{0 7}}] times {0 7}]} \
        "7 to 2 is not slower than 0 to 7"
}

# Two single-node networks with unequal time constants, in both orders.
case unit-settle-networks-order {
    set results {}
    foreach {name resistance} {quick 1000 slow 3000} {
        set network [dict create capacitances {out 1e-12} resistors [list [list in out $resistance]] \
            sources {in 1.0} initial {out 0.0}]
        lappend results [list $name [gelda::settle::time [gelda::settle::solve $network] 0 2e-3 {out 1.0}]]
    }
    check {[lindex [gelda::settle::worst $results] 0] eq "slow"} "forward picked [gelda::settle::worst $results]"
    check {[lindex [gelda::settle::worst [lreverse $results]] 0] eq "slow"} "reversed picked the quick network"
}

# REAL PATHS
# Intermediate nodes start where the old code left them: behind a selector on tap j + 4 D11M,
# behind X0 on VREFN or V4 and behind X3 on V4 or VREFP.
case unit-settle-path-initial {
    set stage [gelda::settle::idealised 20e3 2000]
    dict set stage path {{1500 30e-15} {800 40e-15}}
    set voltages [gelda::settle::tap_voltages $stage]
    foreach {old new low high} {7 2 6 7  3 4 0 1  4 3 7 8  0 7 3 4  2 1 1 2} {
        lassign [gelda::settle::network $stage $old $new] network targets
        set initial [dict get $network initial]
        check {[dict get $initial VL_0] == [lindex $voltages $low]} "$old to $new: VL_0 at [dict get $initial VL_0] V"
        check {[dict get $initial VH_0] == [lindex $voltages $high]} "$old to $new: VH_0 at [dict get $initial VH_0] V"
        check {[dict get $initial VL] == [lindex $voltages $old]} "$old to $new: VL at [dict get $initial VL] V"
        check {[dict get $network capacitances VL] == 1.04e-12} "load VL [dict get $network capacitances VL] F"
    }
}

# Junction on the intermediate node and on the load slow the worst step down against plain
# resistors of the same total.
case unit-settle-path-junction {
    set plain [gelda::settle::idealised 20e3 2000]
    set real $plain
    dict set real path {{1000 50e-15} {1000 80e-15}}
    set plain_time [lindex [dict get [gelda::settle::steps $plain 20e-9 2e-3 {{7 2} {0 3}}] worst] 1]
    set real_time [lindex [dict get [gelda::settle::steps $real 20e-9 2e-3 {{7 2} {0 3}}] worst] 1]
    check {$real_time > $plain_time} "real path $real_time s, plain path $plain_time s"
}

case unit-settle-paths-per-tap {
    set stage [dict remove [gelda::settle::idealised 20e3 2000] path]
    set paths {}
    foreach tap {0 1 2 3 4 5 6 7} {
        dict set paths VL$tap [list [list 1200 20e-15] 900]
        dict set paths VH[expr {$tap + 1}] [list [list 1200 20e-15] 900]
    }
    dict set stage paths $paths
    set time [dict get [gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}] times {7 2}]
    check {$time > 20e-9 && $time < 200e-9} "7 to 2 takes $time s"
    dict unset paths VH8
    dict set stage paths $paths
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}} "*paths has no 'VH8'*"
}

# TRADE-OFF
case unit-settle-tradeoff {
    set rows [gelda::settle::tradeoff [gelda::settle::idealised 20e3 2000] {20e-9 99e-9} {2000} {1.354 1.892} \
        2e-3 100e-9]
    puts [gelda::settle::table $rows {1.354 1.892}]
    lassign $rows early late
    set rt [dict get $early rt]
    lassign [dict get $early currents] signoff card
    check {[near $signoff [expr {1.354 / $rt}] 1e-12] && [near $card [expr {1.892 / $rt}] 1e-12]} \
        "currents $signoff and $card A at $rt ohm"
    check {[dict get $late rt] eq ""} "closing at 99 ns still settles with RT [dict get $late rt]"
}

# SECOND SIMULATION
# The 7 to 2 step of the R23 network in ngspice at 21.5 kOhm. Each path is a B-source
# conductance switched on by a 1 ps ramp at 20 ns, and the loads start on the old bounds.
case unit-settle-ngspice {
    set rt 21.5e3
    set stage [gelda::settle::idealised $rt 2000]
    set voltages [gelda::settle::tap_voltages $stage]
    set folder build/tests/settle
    file delete -force $folder
    set lines [list "* settle step 7 to 2 of the idealised ladder and loads, written by unit-settle-ngspice" \
        "vrefp vrefp 0 1.0"]
    set nodes {0 v1 v2 v3 v4 v5 v6 v7 vrefp}
    foreach index {1 2 3 4 5 6 7 8} share [dict get $stage shares] {
        lappend lines "r$index [lindex $nodes [expr {$index - 1}]] [lindex $nodes $index] [expr {$share * $rt}]"
    }
    foreach index {1 2 3 4 5 6 7} capacitance [dict get $stage taps] {
        lappend lines "c$index v$index 0 $capacitance"
    }
    lappend lines "cl vl 0 1e-12" "ch vh 0 1e-12" "vclose close 0 pwl(0 0 20n 0 20.001n 1)" \
        "bl v2 vl i = v(close) * (v(v2) - v(vl)) / 2000" "bh v3 vh i = v(close) * (v(v3) - v(vh)) / 2000" \
        ".ic v(vl)=[lindex $voltages 7] v(vh)=[lindex $voltages 8]" \
        ".options reltol=1e-7 abstol=1e-15 vntol=1e-9" ".tran 5p 140n 0 5p" \
        .control "set num_threads=1" "set wr_singlescale" run "wrdata step72.data v(vl) v(vh)" .endc .end
    set output [gelda::spice::run $folder step72 [join $lines \n]]
    set path [file join $folder step72.data]
    check {[file exists $path]} "ngspice left no data: [string range $output 0 400]"

    # LAST SAMPLE OUTSIDE
    set handle [open $path r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set low [lindex $voltages 2]
    set high [lindex $voltages 3]
    set previous {}
    set settled {}
    set count 0
    foreach row $rows {
        if {[llength $row] != 3 || ![string is double -strict [lindex $row 0]]} {
            error "unparsed line in step72.data: '$row'"
        }
        lassign $row time vl vh
        set excess [expr {max(abs($vl - $low), abs($vh - $high)) - 2e-3}]
        if {[llength $previous] && $excess < 0 && [lindex $previous 1] >= 0} {
            lassign $previous before before_excess
            set settled [expr {$before + ($time - $before) * $before_excess / ($before_excess - $excess)}]
        }
        set previous [list $time $excess]
        incr count
    }
    check {$count > 1000 && [lindex $previous 0] > 139e-9} "ngspice wrote $count rows up to [lindex $previous 0] s"
    check {[lindex $previous 1] < 0} "ngspice run ends outside the tolerance"
    check {$settled ne ""} "no crossing in the ngspice waveform"

    lassign [gelda::settle::network $stage 7 2] network targets
    set solver [gelda::settle::time [gelda::settle::solve $network] 20e-9 2e-3 $targets]
    puts [format "      7 to 2 at %.1f kOhm: solver %.4f ns, ngspice %.4f ns" [expr {$rt / 1e3}] \
        [expr {$solver * 1e9}] [expr {$settled * 1e9}]]
    check {abs($settled / $solver - 1) < 0.01} "ngspice $settled s, solver $solver s"
}

# GARBLED STAGES
case unit-settle-shares-count {
    set stage [gelda::settle::idealised 20e3 2000]
    dict set stage shares [lrange [dict get $stage shares] 0 6]
    fails {gelda::settle::steps $stage 20e-9 2e-3} "*needs 8 shares, not 7"
}

case unit-settle-shares-sum {
    set stage [gelda::settle::idealised 20e3 2000]
    dict set stage shares [lmap share [dict get $stage shares] {expr {$share * (1 + 2e-6)}}]
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}} "*shares add up to*"
    dict set stage shares [lmap share [gelda::settle::sine_shares] {expr {$share * (1 + 5e-7)}}]
    check {[dict get [gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}] times {7 2}] > 0} "shares 5e-7 off refused"
}

case unit-settle-negative-resistance {
    fails {gelda::settle::steps [gelda::settle::idealised 20e3 -2000] 20e-9 2e-3 {{7 2}}} "*resistance must be positive*"
    fails {gelda::settle::steps [gelda::settle::idealised -20e3 2000] 20e-9 2e-3 {{7 2}}} "*RT must be positive*"
    fails {gelda::settle::solve {capacitances {out 1e-12} resistors {{in out -1000}} sources {in 1.0}
        initial {out 0.0}}} "*resistance from in to out must be positive*"
}

case unit-settle-negative-capacitance {
    set stage [gelda::settle::idealised 20e3 2000]
    dict set stage taps {0.34e-12 0.34e-12 -0.34e-12 0.64e-12 0.34e-12 0.34e-12 0.34e-12}
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}} "*tap capacitance must be positive*"
    dict set stage taps {0.34e-12 0.34e-12 0.34e-12 0.64e-12 0.34e-12 0.34e-12 0.34e-12}
    dict set stage load -1e-12
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}} "*load capacitance must be positive*"
    dict set stage load 1e-12
    dict set stage path {{1500 -30e-15} 800}
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}} "*node capacitance must be positive*"
}

case unit-settle-close-past-limit {
    set stage [gelda::settle::idealised 20e3 2000]
    fails {gelda::settle::largest_rt $stage 100.01e-9 2e-3 100e-9} "*not before the settling limit*"
    fails {gelda::settle::largest_rt $stage 100e-9 2e-3 100e-9} "*not before the settling limit*"
    fails {gelda::settle::steps $stage -1e-9 2e-3 {{7 2}}} "*must not be negative*"
}

case unit-settle-tolerance-zero {
    set stage [gelda::settle::idealised 20e3 2000]
    fails {gelda::settle::steps $stage 20e-9 0 {{7 2}}} "*tolerance must be positive*"
    fails {gelda::settle::largest_rt $stage 20e-9 0 100e-9} "*tolerance must be positive*"
}

case unit-settle-missing-keys {
    foreach key {shares rt fs taps load} {
        set stage [dict remove [gelda::settle::idealised 20e3 2000] $key]
        fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}} "*stage has no '$key'*"
    }
    fails {gelda::settle::steps [dict remove [gelda::settle::idealised 20e3 2000] path] 20e-9 2e-3} \
        "*exactly one of 'path' and 'paths'*"
    fails {gelda::settle::steps [dict replace [gelda::settle::idealised 20e3 2000] tap 1e-13] 20e-9 2e-3} \
        "*unknown key 'tap'*"
    fails {gelda::settle::solve {capacitances {out 1e-12} sources {in 1.0} initial {out 0.0}}} \
        "*network has no 'resistors'*"
    fails {gelda::settle::solve {capacitances {out 1e-12} resistors {{in out 1000}} sources {in 1.0} initial {}}} \
        "*node out has no initial voltage*"
}

case unit-settle-codes {
    set stage [gelda::settle::idealised 20e3 2000]
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{7 8}}} "*code must be 0 to 7*"
    fails {gelda::settle::steps $stage 20e-9 2e-3 {{3 3}}} "*does not change the code*"
}

# SOLVER REFUSALS
case unit-settle-zero-capacitance {
    fails {gelda::settle::solve {capacitances {out 0} resistors {{in out 1000}} sources {in 1.0} initial {out 0.0}}} \
        "*capacitance of node out must be positive*"
}

case unit-settle-no-dc-path {
    fails {gelda::settle::solve {capacitances {a 1e-12 b 1e-12} resistors {{in a 1000}} sources {in 1.0}
        initial {a 0.0 b 0.0}}} "*node b has no DC path*"
    fails {gelda::settle::solve {capacitances {a 1e-12} resistors {{in a 1000} {in out 50}}
        sources {in 1.0 out 0.0} initial {a 0.0}}} "*joins two sources*"
}

# A target the network never reaches, an eigen solution cut short and a march cut short are
# undecided, never a time.
case unit-settle-undecided {
    set network {capacitances {out 1e-12} resistors {{in out 1000}} sources {in 1.0} initial {out 0.0}}
    fails {gelda::settle::time [gelda::settle::solve $network] 0 2e-3 {out 0.9}} "*from its target*"

    set sweeps $gelda::settle::sweeps
    set gelda::settle::sweeps 1
    set code [catch {gelda::settle::solve {capacitances {a 1e-12 b 2e-12 c 3e-12}
        resistors {{in a 1000} {a b 1700} {b c 900} {a c 2500}} sources {in 1.0} initial {a 0 b 0 c 0}}} message]
    set gelda::settle::sweeps $sweeps
    check {$code == 1 && [string match "*eigen solution undecided*" $message]} "one sweep gave: $message"

    set chain {capacitances {a 1e-12 b 1e-12} resistors {{in a 1000} {a b 1000}} sources {in 1.0}
        initial {a 0.0 b 0.0}}
    set marches $gelda::settle::marches
    set gelda::settle::marches 3
    set code [catch {gelda::settle::time [gelda::settle::solve $chain] 0 2e-3 {a 1.0 b 1.0}} message]
    set gelda::settle::marches $marches
    check {$code == 1 && [string match "*settling undecided*" $message]} "three march steps gave: $message"
}
