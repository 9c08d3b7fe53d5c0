# MADE-UP TABLE
# switch_good.csv with capacitance columns, each a base per metre times (1 + vin), so the
# greatest of every node lies at vin = 1. One end of a gate of equal widths then puts 3 nF/m on
# its node off and 6 nF/m on, and its gates take 0.8 and 1.5 nF/m (NMOS) off and on.
proc mux_near {value expected} {
    expr {abs($value / $expected - 1) <= 1e-4}
}

proc mux_table {} {
    set bases {cn_off 1e-9 cp_off 0.5e-9 cn_on 2e-9 cp_on 1e-9 cgn_off 0.8e-9 cgp_off 1.6e-9
        cgn_on 1.5e-9 cgp_on 3e-9}
    set table [gelda::table::read tests/cases/switch_good.csv]
    set level [lsearch -exact [dict get $table columns] vin_v]
    set rows {}
    foreach row [dict get $table rows] {
        dict for {quantity base} $bases {
            lappend row [expr {$base * (1 + [lindex $row $level])}]
        }
        lappend rows $row
    }
    set path build/tests/mux/switch.csv
    gelda::table::write $path "made-up switch table" {{switch_good.csv with made-up capacitances}} \
        [concat [dict get $table columns] [lmap {quantity base} $bases {string cat $quantity _f_per_m}]] $rows
    return $path
}

set made [mux_table]
set fake [dict create name nokit switches {nfet {length 0.15e-6} pfet {length 0.35e-6} widths {1e-6 2e-6}}]

# GATES
case unit-mux-gate {
    set gate [gelda::mux::gate 2 1e-6]
    check {[dict get $gate fingers] == 2 && [dict get $gate pwidth] == 1e-6} "gate $gate"
    fails {gelda::mux::gate 0 1e-6} "*positive integer*"
    fails {gelda::mux::gate 2 1um} "*positive number*"
}

case unit-mux-dummy-even {
    set dummy [gelda::mux::dummy [gelda::mux::gate 4 2e-6]]
    check {[dict get $dummy fingers] == 2 && [dict get $dummy nwidth] == 2e-6} "dummy $dummy"
}

case unit-mux-dummy-odd {
    set dummy [gelda::mux::dummy [gelda::mux::gate 3 2e-6]]
    check {[dict get $dummy fingers] == 3 && [dict get $dummy nwidth] == 1e-6 && [dict get $dummy pwidth] == 1e-6} "dummy $dummy"
}

case unit-mux-area {
    set area [gelda::mux::area $fake [gelda::mux::gate 2 1e-6 2e-6]]
    check {[mux_near $area [expr {2 * (1e-6 * 0.15e-6 + 2e-6 * 0.35e-6)}]]} "area $area"
}

case unit-mux-greatest {
    check {[gelda::mux::greatest {1 3 2}] == 1} "rising then falling"
    check {[gelda::mux::greatest {3 1 2}] == 0} "falling then rising"
    check {[gelda::mux::greatest {2 2}] == 0} "tie"
}

# RESISTANCE
# slow rises with vin and fast falls. One finger of 1 um reads 1000 Ohm at 0 and 2000 Ohm at 1
# V at slow, one of 2 um 666.7 Ohm at 1 V.
case unit-mux-resistance-fingers {
    set r [gelda::mux::resistance $made [gelda::mux::gate 2 1e-6] 1 slow]
    check {[mux_near $r 1000]} "R = $r"
}

case unit-mux-worst-rising {
    set gates [list [gelda::mux::gate 2 1e-6] [gelda::mux::gate 1 2e-6]]
    foreach order [list $gates [lreverse $gates]] {
        set peak [gelda::mux::worst $made $order slow]
        check {[dict get $peak vin] == 1 && [mux_near [dict get $peak resistance] [expr {1000 + 2000 / 3.0}]]} "worst $peak"
    }
    check {[mux_near [lindex [dict get $peak parts] 0] [expr {2000 / 3.0}]]} "parts $peak"
}

case unit-mux-worst-falling {
    set peak [gelda::mux::worst $made [list [gelda::mux::gate 2 1e-6] [gelda::mux::gate 1 2e-6]] fast]
    check {[dict get $peak vin] == 0} "worst $peak"
}

# JUNCTIONS
case unit-mux-junction {
    set value [gelda::mux::junction $made [gelda::mux::gate 2 1e-6] off 0.5 slow]
    check {[mux_near $value [expr {2 * 1e-6 * 1.5e-9 * 1.5}]]} "off end $value"
    set value [gelda::mux::junction $made [gelda::mux::gate 2 1e-6] on 0.5 slow]
    check {[mux_near $value [expr {2 * 1e-6 * 3e-9 * 1.5}]]} "on end $value"
    fails {gelda::mux::junction $made [gelda::mux::gate 2 1e-6] half 0.5 slow} "*off or on*"
}

# A bound gate of two fingers of 1 um has a dummy of one finger. At 1 V its end takes 6 fF off
# and 12 fF on, the dummy's 3 fF and 6 fF, and a selector of one finger of 2 um 6 fF and 12 fF.
case unit-mux-nodes {
    set nodes [gelda::mux::nodes $made [gelda::mux::gate 1 2e-6] [gelda::mux::gate 2 1e-6] slow]
    check {[mux_near [dict get $nodes load capacitance] 72e-15] && [dict get $nodes load vin] == 1} "load [dict get $nodes load]"
    check {[mux_near [dict get $nodes intermediate capacitance] 36e-15]} "intermediate [dict get $nodes intermediate]"
    check {[mux_near [dict get $nodes extender capacitance] 30e-15]} "extender [dict get $nodes extender]"
}

# LEAST AREA
set mux_records {
    {name wide area 2 resistance 900 load 10e-15}
    {name middle area 1 resistance 950 load 10e-15}
    {name small area 0.5 resistance 1100 load 10e-15}
    {name heavy area 0.8 resistance 990 load 90e-15}
}

case unit-mux-least-both-orders {
    foreach records [list $mux_records [lreverse $mux_records]] {
        set pick [gelda::mux::least $records 1000 80e-15]
        check {[dict get $pick name] eq "middle"} "picked [dict get $pick name]"
    }
}

case unit-mux-least-equal-areas {
    set records {{name low area 1 resistance 800 load 1e-15} {name high area 1 resistance 900 load 1e-15}}
    foreach order [list $records [lreverse $records]] {
        check {[dict get [gelda::mux::least $order 1000 80e-15] name] eq "low"} "order $order"
    }
}

case unit-mux-least-load-limit {
    set pick [gelda::mux::least $mux_records 1000 90e-15]
    check {[dict get $pick name] eq "heavy"} "at the limit picked [dict get $pick name]"
    set pick [gelda::mux::least $mux_records 1000 89.9e-15]
    check {[dict get $pick name] eq "middle"} "past the limit picked [dict get $pick name]"
}

case unit-mux-least-target-reached {
    check {[dict get [gelda::mux::least $mux_records 900 80e-15] name] eq "wide"} "at 900 Ohm"
}

case unit-mux-least-target-past {
    fails {gelda::mux::least $mux_records 899.9 80e-15} "*reaches 899.9 Ohm*lowest path resistance is 900.0 Ohm*"
}

case unit-mux-least-load-past {
    fails {gelda::mux::least $mux_records 1000 9.9e-15} "*no candidate keeps its load within 9.9 fF*"
}

case unit-mux-least-empty {
    fails {gelda::mux::least {} 1000 80e-15} "*no candidates*"
}

case unit-mux-least-garbled {
    fails {gelda::mux::least {{area 1 resistance 9x load 0}} 1000 80e-15} "*no number for resistance*"
}

# PATH
# The made-up kit is given one or two fingers of 1 or 2 um. Two fingers of 2 um on both sides
# reach 666.7 Ohm at 1 V, the least it can, and a bound gate of one finger of 1 um is left out
# because its dummy would fall below the kit's least width. The first two cases lift the load
# limit.
case unit-mux-path-reach {
    set record [gelda::mux::path $fake $made 667 -corner slow -fingers {1 2} -limit 1]
    check {[dict get $record first] eq [gelda::mux::gate 2 2e-6] && [dict get $record bound] eq [gelda::mux::gate 2 2e-6]} "picked $record"
    check {[mux_near [dict get $record resistance] [expr {2000 / 3.0}]]} "R = [dict get $record resistance]"
    lassign [dict get $record settle] first bound
    check {[mux_near [lindex $bound 1] 144e-15] && [mux_near [lindex $first 1] 72e-15]} "settle [dict get $record settle]"
}

case unit-mux-path-past-reach {
    fails {gelda::mux::path $fake $made 666 -corner slow -fingers {1 2} -limit 1} "*no candidate reaches 666.0 Ohm*666.7 Ohm*"
}

case unit-mux-path-load-limit {
    set record [gelda::mux::path $fake $made 1e4 -corner slow -fingers {1 2} -limit 72.1e-15]
    check {[dict get $record nodes load capacitance] <= 72.1e-15} "load [dict get $record nodes load]"
    fails {gelda::mux::path $fake $made 1e4 -corner slow -fingers {1 2} -limit 71.9e-15} "*keeps its load within 71.9 fF*"
}

case unit-mux-path-options {
    fails {gelda::mux::path $fake $made 1e3 -corners slow} "*unknown option '-corners'*"
    fails {gelda::mux::path $fake $made 1kOhm -corner slow} "*positive number*"
}

case unit-mux-path-table-missing {
    fails {gelda::mux::path $fake tests/cases/switch_none.csv 1e3 -corner slow} "*not found*"
}

case unit-mux-path-table-garbled {
    fails {gelda::mux::path $fake tests/cases/switch_garbled.csv 1e3 -corner slow} "*gn_s_per_m is not a number*"
}

case unit-mux-path-table-without-capacitance {
    fails {gelda::mux::path $fake tests/cases/switch_good.csv 1e3 -corner slow} "*holds no capacitance columns*"
}

# CANDIDATES
case unit-mux-candidates {
    set records [gelda::mux::candidates $fake $made {1 2} {} slow]
    check {[llength $records] == 4} "[llength $records] candidates"
    set record [lindex $records 3]
    check {[dict get $record fingers] == 2 && [dict get $record nwidth] == 2e-6} "last $record"
    check {[mux_near [dict get $record resistance] [expr {1000 / 3.0}]] && [dict get $record vin] == 1} "last $record"
    check {[mux_near [dict get $record off] 12e-15] && [mux_near [dict get $record on] 24e-15]} "last $record"
}

case unit-mux-frontier {
    set rows [gelda::mux::frontier $fake $made {666 667 2000} -corner slow -fingers {1 2} -limit 1]
    check {[llength $rows] == 2 && [dict get [lindex $rows 0] target] == 667} "targets [lmap row $rows {dict get $row target}]"
    check {[dict get [lindex $rows 1] resistance] <= 2000} "second [lindex $rows 1]"
}

# SIZES
# The mux section on SKY130 from a short list of gates, with the load limit lifted, written
# as JSON with the objects that gelda::size::json needs.
case unit-mux-size {
    set kit [gelda::kit::load sky130]
    set result [gelda::mux::size $kit tables/sky130/switch.csv tables/sky130 2000 -fingers {1 2} \
        -widths {10e-6 20e-6} -limit 1 -runs build/tests/mux/size]
    set sizes [dict get $result sizes]
    check {[dict keys $sizes] eq {nfet pfet nlength plength selector extender bound dummy driver}} "keys [dict keys $sizes]"
    check {[dict get $sizes selector] eq [dict get $sizes extender]} "extender [dict get $sizes extender]"
    check {[dict get $result record resistance] <= 2000} "R [dict get $result record resistance]"
    set text [gelda::size::json [dict create mux $sizes] [gelda::mux::objects]]
    check {[regexp {"bound": \{\s*"fingers": [12],\s*"nwidth": [12]e-05,} $text]} "JSON $text"
    check {[regexp {"nlength": 1.5e-07,} $text]} "JSON $text"
}

# DRIVERS
# Each device of the sized inverter meets the 1 ns edge, and one width step less misses it.
case unit-mux-driver {
    set kit [gelda::kit::load sky130]
    set driver [gelda::mux::driver $kit tables/sky130 500e-15 ss_cold]
    lassign [dict get $driver edges] fall rise
    check {$fall <= 1e-9 && $rise <= 1e-9} "edges $fall $rise"
    set nwidth [dict get $driver nwidth]
    set pwidth [dict get $driver pwidth]
    set step $gelda::mux::grain
    set fall [lindex [gelda::mux::edges $kit tables/sky130 500e-15 [expr {$nwidth - $step}] $pwidth ss_cold] 0]
    set rise [lindex [gelda::mux::edges $kit tables/sky130 500e-15 $nwidth [expr {$pwidth - $step}] ss_cold] 1]
    check {$fall > 1e-9 && $rise > 1e-9} "one step less: edges $fall $rise"
}

case unit-mux-driver-impossible {
    fails {gelda::mux::driver [gelda::kit::load sky130] tables/sky130 1e-6 ss_cold} "*no driver reaches mid-rail*"
}

# DRIVE SUPPLY
# Three selector NMOS gates of two fingers of 1 um, whose worst gate capacitance is the on one
# at 1 V.
case unit-mux-net-load {
    set load [gelda::mux::net_load $made slow [list [list [gelda::mux::gate 2 1e-6] n 3]]]
    check {[mux_near $load [expr {3 * 2e-6 * 3e-9}]]} "capacitance $load"
}

# Gate charge scales with fingers, and the supply adds the nets that rise in one conversion.
case unit-mux-supply {
    set kit [gelda::kit::load sky130]
    set runs build/tests/mux/supply
    set per [gelda::mux::charges $kit ff_hot {{nfet 5e-6} {pfet 5e-6} {nfet 2.5e-6}} $runs]
    check {[dict get $per {nfet 5e-6}] > 1.8 * [dict get $per {nfet 2.5e-6}]} "charges $per"
    set gate [gelda::mux::gate 2 5e-6]
    set sizes [dict create selector $gate extender $gate bound $gate dummy [gelda::mux::dummy $gate] \
        driver {nwidth 1e-6 pwidth 4e-6}]
    set supply [gelda::mux::supply $kit tables/sky130 $sizes $runs]
    set charges [dict get $supply charges]
    set sum [expr {([dict get $charges D11M] + [dict get $charges D11M_B]) / 2 + [dict get $charges S] + [dict get $charges S_B]}]
    check {[dict get $supply corner] eq "ff_hot"} "corner [dict get $supply corner]"
    check {[mux_near [dict get $supply current] [expr {1e7 * $sum}]]} "supply $supply"
    set selectors [expr {10 * 2 * ([dict get $per {nfet 5e-6}] + [dict get $per {pfet 5e-6}]) / 2}]
    check {[dict get $charges D11M] > $selectors && [dict get $charges D11M] < 1.1 * $selectors} "D11M $charges against $selectors"
}

case unit-mux-fast-corner {
    check {[gelda::mux::fast_corner [gelda::kit::load sg13g2]] eq "ff_cold"} "SG13G2"
    check {[gelda::mux::fast_corner [dict create corners {a {vdd 1.0} b {vdd 1.2} c {vdd 1.1}}]] eq "b"} "middle"
    check {[gelda::mux::fast_corner [dict create corners {b {vdd 1.2} a {vdd 1.0}}]] eq "b"} "first"
}
