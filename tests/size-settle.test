# SETTLING ON THE SCHEMATIC
# The 7 to 2 step of the written ladder and mux, netlisted by xschem, against the settling model
# of the same step at ss_cold. The deck carries each tap's comparator plate as a capacitor, as
# the model does, and takes the switches' on-resistance and junctions from the devices. The
# model takes each switch at the level of its own tap from the switch table, and RT from the
# deck's own DC current, because ngspice drops the card's temperature coefficient.
set settle_sizes [gelda::batch::json design/sky130/sizes.json sizes]
set settle_context [gelda::size::context sky130 tables/sky130]
set settle_kit [dict get $settle_context kit]
set settle_corner ss_cold
set settle_folder build/tests/size-settle

proc settle_deck {kit corner plate} {
    set facts [gelda::kit::corner $kit $corner]
    set vdd [dict get $facts vdd]
    set lines [list "* 7 to 2 step of the ladder and mux" \
        [gelda::kit::corner_models $kit $corner] \
        ".include [file normalize build/sky130/netlist/ladder.spice]" \
        ".include [file normalize build/sky130/netlist/mux.spice]" \
        ".temp [dict get $facts temp]" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vrefp vrefp 0 [dict get $kit fs]" "vrefn vrefn 0 0" \
        "xladder vrefp vrefn v1 v2 v3 v4 v5 v6 v7 vss ladder" \
        "xmux vdd vss vrefn vrefp v1 v2 v3 v4 v5 v6 v7 d11m s0 s1 s2 s3 vl vh mux" \
        "cvl vl 0 1p" "cvh vh 0 1p"]
    foreach tap {1 2 3 4 5 6 7} {
        lappend lines "cplate$tap v$tap 0 $plate"
    }
    # Code 7 holds from the operating point, the edge at 10 ns opens S3, D11M falls 19 ns later
    # and S2 closes at 20 ns.
    lappend lines "vs0 s0 0 0" "vs1 s1 0 0" \
        "vs2 s2 0 pwl(0 0 30n 0 30.5n $vdd)" \
        "vs3 s3 0 pwl(0 $vdd 10n $vdd 10.5n 0)" \
        "vd11m d11m 0 pwl(0 $vdd 29n $vdd 29.5n 0)" \
        ".control" "set num_threads=1" "set wr_singlescale" \
        "tran 0.05n 250n" "wrdata step.data v(vl) v(vh) v(v2) v(v3) i(vrefp)" ".endc" ".end"
    return [join $lines \n]\n
}

# Time from the edge at 10 ns until VL and VH stay within 2 mV of the taps' final values.
proc settle_measure {data} {
    set rows {}
    foreach line [split $data \n] {
        if {[llength $line] == 6 && [string is double -strict [lindex $line 0]]} {
            lappend rows $line
        }
    }
    if {[llength $rows] < 100} {
        error "the step's run left [llength $rows] samples"
    }
    lassign [lindex $rows end] end vl vh v2 v3 current
    if {$end < 249e-9} {
        error "the step's run stopped at $end s"
    }
    set last 10e-9
    foreach row $rows {
        lassign $row time vl vh
        if {$time > 10e-9 && (abs($vl - $v2) > 2e-3 || abs($vh - $v3) > 2e-3)} {
            set last $time
        }
    }
    return [dict create time [expr {$last - 10e-9}] rt [expr {-1.0 / $current}] v2 $v2 v3 $v3]
}

# The model's stage at the corner: every path a selector or extender and a 4:1 switch at the
# level of its tap, the taps' plates and the ends that the new code leaves on or off.
proc settle_model {context sizes corner rt} {
    set switches [file join [dict get $context tables] switch.csv]
    set fs [dict get $context kit fs]
    set breaks [gelda::ladder::breaks $gelda::ladder::curve $fs]
    set shares [gelda::ladder::shares $breaks $fs]
    set mux [dict get $sizes mux]
    set first [dict get $mux selector]
    set bound [dict get $mux bound]
    set dummy [dict get $mux dummy]
    set plate [gelda::size::plate $context $sizes $corner]
    set levels [concat 0.0 $breaks $fs]
    set taps {}
    foreach tap {1 2 3 4 5 6 7} level $breaks {
        set state [expr {$tap < 4 ? "on" : "off"}]
        set ends [expr {$tap == 4 ? [gelda::mux::junction $switches $first on $level $corner] +
            [gelda::mux::junction $switches $first off $level $corner] :
            [gelda::mux::junction $switches $first $state $level $corner]}]
        lappend taps [expr {$plate + $ends}]
    }
    set paths [dict create]
    foreach load {VL VH} range {{0 7} {1 8}} {
        for {set tap [lindex $range 0]} {$tap <= [lindex $range 1]} {incr tap} {
            set level [lindex $levels $tap]
            set middle [expr {[gelda::mux::junction $switches $first on $level $corner] +
                [gelda::mux::junction $switches $first off $level $corner] +
                [gelda::mux::junction $switches $bound on $level $corner] +
                [gelda::mux::junction $switches $bound off $level $corner]}]
            set end [expr {[gelda::mux::junction $switches $bound on $level $corner] +
                3 * [gelda::mux::junction $switches $bound off $level $corner] +
                2 * [gelda::mux::junction $switches $dummy off $level $corner] +
                6 * [gelda::mux::junction $switches $dummy on $level $corner]}]
            dict set paths $load$tap [list \
                [list [gelda::mux::resistance $switches $first $level $corner] $middle] \
                [list [gelda::mux::resistance $switches $bound $level $corner] $end]]
        }
    }
    set stage [dict create shares $shares rt $rt fs $fs taps $taps load 1e-12 paths $paths]
    return [dict get [gelda::settle::steps $stage 20e-9 2e-3 {{7 2}}] worst]
}

case size-settle-schematic-7-2 {
    set plate [gelda::size::plate $settle_context $settle_sizes $settle_corner]
    set jobs [dict create step [settle_deck $settle_kit $settle_corner $plate]]
    set results [gelda::batch::run $settle_kit $settle_folder $jobs 1]
    set measured [settle_measure [dict get $results step data]]
    lassign [settle_model $settle_context $settle_sizes $settle_corner [dict get $measured rt]] pair predicted
    set ratio [expr {$predicted / [dict get $measured time]}]
    puts [format "      RT %.2f kOhm, ngspice %.2f ns, model %.2f ns (%s), ratio %.3f" \
        [expr {[dict get $measured rt] / 1e3}] [expr {[dict get $measured time] * 1e9}] \
        [expr {$predicted * 1e9}] [join $pair " to "] $ratio]
    check {abs($ratio - 1) <= 0.10} "the model's 7 to 2 step is [format %.1f [expr {100 * ($ratio - 1)}]] % off ngspice"
}

case size-settle-measure-broken {
    fails {settle_measure "0 1 2 3 4 5\n"} "the step's run left 1 samples"
    set rows {}
    for {set index 0} {$index < 200} {incr index} {
        lappend rows "[expr {$index * 1e-9}] 0.38 0.55 0.38 0.55 -1e-4"
    }
    fails {settle_measure [join $rows \n]} "the step's run stopped at *"
    fails {settle_measure "garbled\n"} "the step's run left 0 samples"
}

# A load that comes within 2 mV at 30 ns and leaves it again at 40 ns counts from the later.
case size-settle-measure-last {
    set rows {}
    for {set index 0} {$index <= 250} {incr index} {
        set time [expr {$index * 1e-9}]
        set vl [expr {$index < 30 ? 0.9 : ($index == 40 ? 0.3857 : 0.3827)}]
        lappend rows "$time $vl 0.5556 0.3827 0.5556 -1e-4"
    }
    set measured [settle_measure [join $rows \n]]
    check {[near [dict get $measured time] 30e-9 1e-12]} "settled after [dict get $measured time] s, not 30 ns"
    check {[near [dict get $measured rt] 1e4 1e-6]} "RT [dict get $measured rt] ohm from the reference current"
}
