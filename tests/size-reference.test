# REFERENCE SETTLING ON THE SCHEMATIC
# The three flash references after a D11 flip at ss_cold: the written ladder and mux, netlisted
# by xschem, three reference selectors of the mux's selector size and four comparators, each
# holding its reference plate on Rk with its gate on VCM (TRK and REFT high). The model takes
# RT from the deck's own DC current, because ngspice drops the card's temperature coefficient.
# The settled value is the charge on Cs, read as pb less gb.
set reference_sizes [gelda::batch::json design/sky130/sizes.json sizes]
set reference_context [gelda::size::context sky130 tables/sky130]
set reference_kit [dict get $reference_context kit]
set reference_corner ss_cold
set reference_folder build/tests/size-reference

proc reference_deck {kit corner selector} {
    set facts [gelda::kit::corner $kit $corner]
    set vdd [dict get $facts vdd]
    set switches [dict get $kit switches]
    set fingers [dict get $selector fingers]
    set lines [list "* flash references after a D11 flip" \
        [gelda::kit::corner_models $kit $corner] \
        ".include [file normalize build/sky130/netlist/ladder.spice]" \
        ".include [file normalize build/sky130/netlist/mux.spice]" \
        ".include [file normalize build/sky130/netlist/gelda_comp.spice]" \
        ".temp [dict get $facts temp]" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vrefp vrefp 0 [dict get $kit fs]" "vrefn vrefn 0 0" \
        "vvcm vcm 0 [expr {0.55 * $vdd}]" "vvin vin 0 0.5" \
        "vtrk trk 0 $vdd" "vxfer xfer 0 0" "vlat lat 0 0" \
        "xladder vrefp vrefn v1 v2 v3 v4 v5 v6 v7 vss ladder" \
        "xmux vdd vss vrefn vrefp v1 v2 v3 v4 v5 v6 v7 vdd 0 0 0 0 vl vh mux" \
        "cvl vl 0 1p" "cvh vh 0 1p" \
        "xc1 vdd vss vin v4 vcm trk trk xfer lat c1d c1db c1done gelda_comp"]

    # D11 falls at 10 ns and rises again at 110 ns.
    lappend lines "vd11 d11 0 pwl(0 $vdd 10n $vdd 10.5n 0 110n 0 110.5n $vdd)" \
        "vd11b d11b 0 pwl(0 0 10n 0 10.5n $vdd 110n $vdd 110.5n 0)"
    foreach position {1 2 3} {
        set upper [expr {$position + 4}]
        foreach tap [list $position $upper] on [list d11b d11] off [list d11 d11b] {
            foreach type {nfet pfet} gate [list $on $off] rail {vss vdd} key {nwidth pwidth} {
                set device [dict get $switches $type]
                set width [expr {$fingers * [dict get $selector $key] / 1e-6}]
                lappend lines [format "xs%d_%d_%s v%d %s r%d %s %s L=%g W=%g nf=%d" $position $tap $type \
                    $tap $gate $position $rail [dict get $device model] [expr {[dict get $device length] / 1e-6}] \
                    $width $fingers]
            }
        }
        lappend lines "xf$position vdd vss vin r$position vcm trk trk xfer lat f${position}d f${position}db f${position}done gelda_comp"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "tran 0.02n 210n" \
        "wrdata reference.data v(r1) v(r2) v(r3) v(xf1.pb)-v(xf1.gb) v(xf2.pb)-v(xf2.gb) v(xf3.pb)-v(xf3.gb) i(vrefp)" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Time from each flip (10 ns and 110 ns) until every Rk and the charge on every Cs stay within
# 0.2 mV of their values at the end of that half, and RT from the reference current before it.
proc reference_measure {data} {
    set rows {}
    foreach line [split $data \n] {
        if {[llength $line] == 8 && [string is double -strict [lindex $line 0]]} {
            lappend rows $line
        }
    }
    if {[llength $rows] < 100} {
        error "the reference run left [llength $rows] samples"
    }
    if {[lindex $rows end 0] < 209e-9} {
        error "the reference run stopped at [lindex $rows end 0] s"
    }
    set times {}
    set rt {}
    foreach start {10e-9 110e-9} end {109e-9 209e-9} {
        set final {}
        set before {}
        foreach row $rows {
            if {$final eq {} && [lindex $row 0] >= $end} {
                set final $row
            }
            if {[lindex $row 0] < $start} {
                set before $row
            }
        }
        if {$rt eq {}} {
            set rt [expr {-1.0 / [lindex $before 7]}]
        }
        set last $start
        foreach row $rows {
            set time [lindex $row 0]
            if {$time <= $start || $time > $end} {
                continue
            }
            foreach column {1 2 3 4 5 6} {
                if {abs([lindex $row $column] - [lindex $final $column]) > 0.2e-3} {
                    set last $time
                }
            }
        }
        lappend times [expr {$last - $start}]
    }
    return [dict create falling [lindex $times 0] rising [lindex $times 1] rt $rt]
}

case size-reference-schematic {
    set selector [dict get $reference_sizes mux selector]
    set jobs [dict create reference [reference_deck $reference_kit $reference_corner $selector]]
    set results [gelda::batch::run $reference_kit $reference_folder $jobs 1]
    set measured [reference_measure [dict get $results reference data]]
    set fs [dict get $reference_kit fs]
    set breaks [gelda::ladder::breaks $gelda::ladder::curve $fs]
    set shares [gelda::ladder::shares $breaks $fs]
    set sizes [gelda::agree::read_sizes design/sky130/sizes.json]
    set spice [expr {max([dict get $measured falling], [dict get $measured rising])}]
    lassign [gelda::timeline::reference $reference_context $sizes $reference_corner \
        [dict get $measured rt] $shares $selector] direction predicted
    set ratio [expr {$predicted / $spice}]
    puts [format "      RT %.2f kOhm, ngspice %.2f ns falling and %.2f ns rising, model %.2f ns (%s), ratio %.3f" \
        [expr {[dict get $measured rt] / 1e3}] [expr {[dict get $measured falling] * 1e9}] \
        [expr {[dict get $measured rising] * 1e9}] [expr {$predicted * 1e9}] $direction $ratio]
    check {abs($ratio - 1) <= 0.10} "the reference-settling model is [format %.1f [expr {100 * ($ratio - 1)}]] % off ngspice"
}

case size-reference-measure-broken {
    fails {reference_measure "0 1 2 3 4 5 6 7\n"} "the reference run left 1 samples"
    set rows {}
    for {set index 0} {$index < 200} {incr index} {
        lappend rows "[expr {$index * 1e-9}] 0.2 0.4 0.5 -0.7 -0.5 -0.4 -1e-4"
    }
    fails {reference_measure [join $rows \n]} "the reference run stopped at *"
    fails {reference_measure "garbled\n"} "the reference run left 0 samples"
}

# R2 leaves 0.2 mV of its end value for the last time 31 ns after the first flip, and R3 after
# the second flip 17 ns later than R1; each half's time is the later one.
case size-reference-measure-last {
    set rows {}
    for {set index 0} {$index <= 420} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set r1 0.195
        set r2 [expr {$time > 10e-9 && $time <= 41e-9 ? 0.3835 : 0.3827}]
        set r3 [expr {$time > 110e-9 && $time <= 127e-9 ? 0.9800 : 0.9808}]
        lappend rows "$time $r1 $r2 $r3 -0.7 -0.5 -0.4 -1e-4"
    }
    set measured [reference_measure [join $rows \n]]
    check {[near [dict get $measured falling] 31e-9 1e-12]} "falling after [dict get $measured falling] s, not 31 ns"
    check {[near [dict get $measured rising] 17e-9 1e-12]} "rising after [dict get $measured rising] s, not 17 ns"
    check {[near [dict get $measured rt] 1e4 1e-6]} "RT [dict get $measured rt] ohm from the reference current"
}
