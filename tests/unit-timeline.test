# THE STAGE'S TIME LINE AND SUPPLY BUDGET
set timeline_context [gelda::size::context sky130 tables/sky130]
set timeline_sizes [gelda::agree::read_sizes design/sky130/sizes.json]
set timeline_mux [dict get [gelda::batch::json design/sky130/sizes.json sizes] mux]
set timeline_shares [gelda::ladder::shares [gelda::ladder::breaks $gelda::ladder::curve 1.0] 1.0]

# 1 pF moving between 0 and 0.98 V takes C dV^2 / FS every two conversions: 0.9604 pC at 5 MHz.
case unit-timeline-swing {
    set current [gelda::timeline::swing 1e-12 0.0 0.98 1.0]
    check {[near $current 4.802e-6 1e-12]} "1 pF over 0.98 V draws $current A, not 4.802 uA"
    check {[near [gelda::timeline::swing 1e-12 0.98 0.0 1.0] $current 1e-15]} "the swing depends on its sense"
    set scaled [gelda::timeline::swing 1e-12 0.0 0.784 0.8]
    set expected [expr {1e-12 * 0.784 * 0.784 / 0.8 * 5e6}]
    check {[near $scaled $expected 1e-15]} "FS of 0.8 V is not taken"
}

# The loads of the sine case: VL between 0 and V7, VH between V1 and FS, 8.05 uA together.
case unit-timeline-budget {
    set taps [gelda::settle::tap_voltages [dict create shares $timeline_shares fs 1.0]]
    set parts [dict create taps $taps load 1e-12 comparator 3e-6 mux_drive 5e-6 selector_drive 2e-6 ladder 60e-6]
    set budget [gelda::timeline::budget $timeline_context $timeline_sizes ff_hot $parts]
    set items [dict get $budget items]
    check {[near [dict get $items loads] 8.05e-6 0.01e-6]} "loads [dict get $items loads] A, not 8.05 uA"
    check {[near [dict get $items comparators] 12e-6 1e-12]} "four comparators of 3 uA give [dict get $items comparators] A"
    set sum 0.0
    dict for {name value} $items {
        set sum [expr {$sum + $value}]
    }
    check {[near [dict get $budget total] $sum 1e-15]} "the total is not the sum of the items"
    check {[dict get $items reference_plates] > 0.5e-6 && [dict get $items reference_plates] < 3e-6} \
        "the reference plates draw [dict get $items reference_plates] A"
    fails {gelda::timeline::budget $timeline_context $timeline_sizes ff_hot [dict remove $parts ladder]} "*ladder*"
}

case unit-timeline-depth {
    check {[gelda::timeline::depth phases] == 3} "the comparator's phase chain is three inverters"
    fails {gelda::timeline::depth flop} "no logic depth for step 'flop'"
}

# A swing that ends on a gate's worst level spends its time near it, so the effective resistance
# lies between the least on the swing and that level's own, from either side.
case unit-timeline-effective {
    set path tables/sky130/switch.csv
    set gate [gelda::mux::gate 1 4e-6]
    set worst [gelda::mux::resistance $path $gate 0.891 ss_cold]
    foreach start {0.2 1.0} {
        set value [gelda::timeline::effective $path $gate $start 0.891 ss_cold 0.2e-3]
        check {$value < $worst} "from $start: $value ohm, not below the final level's $worst ohm"
        check {$value > 0.5 * $worst} "from $start: $value ohm, far below the final level's $worst ohm"
    }
    set still [gelda::timeline::effective $path $gate 0.8911 0.891 ss_cold 0.2e-3]
    check {[near $still $worst 1e-9]} "a swing within the tolerance takes $still ohm, not the level's own"
    fails {gelda::timeline::effective $path $gate 0.2 0.891 nocorner 0.2e-3} "*no corner*"
}

# The slower direction is reported, whichever it is.
case unit-timeline-reference-worse {
    set selector [dict get $timeline_mux selector]
    set times {}
    foreach high {0 1} {
        lassign [gelda::timeline::reference_network $timeline_context $timeline_sizes ss_cold 12e3 \
            $timeline_shares $selector $high] network targets
        lappend times [gelda::settle::time [gelda::settle::solve $network] 0.0 0.2e-3 $targets]
    }
    lassign [gelda::timeline::reference $timeline_context $timeline_sizes ss_cold 12e3 $timeline_shares $selector] \
        direction time
    check {[near $time [tcl::mathfunc::max {*}$times] 1e-15]} "reported $time s, the two directions took $times"
    set expected [expr {[lindex $times 1] > [lindex $times 0] ? "D11 rising" : "D11 falling"}]
    check {$direction eq $expected} "named $direction, not $expected"
    fails {gelda::timeline::reference $timeline_context $timeline_sizes ss_cold -12e3 $timeline_shares $selector} \
        "RT must be positive, not -12000*"
    fails {gelda::timeline::reference $timeline_context $timeline_sizes ss_cold garbled $timeline_shares $selector} \
        "RT is not a number: *"
}

# A higher RT and a larger Cs slow the references. A wider selector does not speed them at these
# sizes: the comparator's tracking and reset switches carry most of the plate's resistance, and
# the selector's own junctions grow with it.
case unit-timeline-reference-sense {
    set selector [dict get $timeline_mux selector]
    set low [lindex [gelda::timeline::reference $timeline_context $timeline_sizes ss_cold 8e3 $timeline_shares $selector] 1]
    set high [lindex [gelda::timeline::reference $timeline_context $timeline_sizes ss_cold 16e3 $timeline_shares $selector] 1]
    check {$high > $low} "RT 16 kOhm settles in $high s, RT 8 kOhm in $low s"
    set small [dict replace $timeline_sizes capacitor [dict replace [dict get $timeline_sizes capacitor] side 4e-6]]
    set lighter [lindex [gelda::timeline::reference $timeline_context $small ss_cold 16e3 $timeline_shares $selector] 1]
    check {$lighter < $high} "plates of 4 um settle in $lighter s against $high s"
}

# Events add up in order, with the reference settling put in its place, and the comparators
# reset one gate delay after the strobe.
case unit-timeline-events {
    set fixed [dict create delay 1e-9 steps [list sample 1e-9 d11 4e-9 reference {} flash 5e-9 strobe 2e-9 \
        register 3e-9 close 1e-9]]
    set events [gelda::timeline::events $fixed 10e-9]
    check {[near [dict get $events reference] 15e-9 1e-18]} "references at [dict get $events reference] s"
    check {[near [dict get $events close] 26e-9 1e-18]} "mux closed at [dict get $events close] s"
    check {[near [dict get $events reset] 23e-9 1e-18]} "reset at [dict get $events reset] s, not 1 ns after the strobe"
}

case unit-timeline-report-broken {
    set fixed [dict create delay 1e-9 steps [list sample 1e-9 reference {} register 1e-9 close 1e-9]]
    set lines [dict create tt [dict create events [gelda::timeline::events $fixed 1e-9]]]
    fails {gelda::timeline::report $lines {tt}} "*transfer*"
    fails {gelda::timeline::report $lines {tt ss_cold}} "*"
}

# No RT settles the loads when the limit falls before the mux can close.
case unit-timeline-largest-none {
    set record [lindex [gelda::mux::frontier [dict get $timeline_context kit] tables/sky130/switch.csv {3000} -limit 1] 0]
    set design [gelda::size::stage_design $timeline_context $record]
    set taps [lrepeat 7 0.4e-12]
    set network [gelda::size::stage_network $timeline_shares 1.0 10e3 $taps 1e-12 $record]
    set code [catch {gelda::timeline::largest_rt $timeline_context $timeline_sizes $design $network \
        $timeline_shares 10e3 2e-3 15e-9} message options]
    check {$code == 1} "a 15 ns limit found an RT"
    check {[dict get $options -errorcode] eq {GELDA SETTLE NONE}} "wrong error: $message"
}

# The RT found settles by the limit with its own close, and one a little larger does not.
case unit-timeline-largest-edge {
    set record [lindex [gelda::mux::frontier [dict get $timeline_context kit] tables/sky130/switch.csv {3000} -limit 1] 0]
    set design [gelda::size::stage_design $timeline_context $record]
    set taps [lrepeat 7 0.4e-12]
    set network [gelda::size::stage_network $timeline_shares 1.0 10e3 $taps 1e-12 $record]
    set found [gelda::timeline::largest_rt $timeline_context $timeline_sizes $design $network $timeline_shares \
        10e3 2e-3 100e-9]
    set rt [dict get $found rt]
    foreach factor {1.0 1.01} expected {1 0} {
        set trial [expr {$rt * $factor}]
        set close [gelda::timeline::closing $timeline_context $timeline_sizes ss_cold $design $trial $timeline_shares]
        lassign [gelda::settle::settles [dict replace $network rt $trial] $close 2e-3 100e-9] settled
        check {$settled == $expected} "RT $trial ohm with its close at $close s: settles $settled"
    }
}

case unit-timeline-supply-limit {
    check {[near [gelda::size::supply_limit signoff/stage1_sky130.limits.toml] 100e-6 1e-12]} "the supply row is not 100 uA"
    fails {gelda::size::supply_limit tests/cases/size_spec_garbled.toml} "*"
    fails {gelda::size::supply_limit tests/cases/timeline_spec_no_supply.toml} "*has no supply row"
    fails {gelda::size::supply_limit tests/cases/timeline_spec_bad_supply.toml} "*supply max of 'lots'*"
    fails {gelda::size::supply_limit tests/cases/missing.toml} "*not found"
}

# The least supply over the search is no more than the chosen size's, and does not depend on the
# order in which lengths and plate sides are searched.
case unit-size-least-supply {
    set target 1.46643e-3
    lassign [gelda::size::least_supply $timeline_context $target ff_hot] least sizes
    set chosen [dict get [gelda::supply::comparator $timeline_context ff_hot $timeline_sizes] current]
    check {$least <= $chosen} "least supply $least A above the chosen size's $chosen A"
    set reversed $timeline_context
    dict set reversed comparator search lengths [lreverse [dict get $timeline_context comparator search lengths]]
    dict set reversed comparator search sides [lreverse [dict get $timeline_context comparator search sides]]
    lassign [gelda::size::least_supply $reversed $target ff_hot] again
    check {[near $again $least 1e-15]} "reversed search gives $again A against $least A"
    check {[gelda::size::meets $timeline_context $sizes $target]} "the least-supply sizes miss the offset target"
    check {[gelda::size::least_supply $timeline_context 0.2e-3 ff_hot] eq {}} "a target of 0.2 mV found a size"
}

# One gate of the timing logic against ngspice: an inverter of the comparator's size, driven by
# a like one and driving three like ones and 5 fF, with the kit's diffusion on every device.
proc timeline_gate_deck {kit inverter corner} {
    set facts [gelda::kit::corner $kit $corner]
    set vdd [dict get $facts vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* one gate of the timing logic" [gelda::kit::corner_models $kit $corner] \
        ".temp [dict get $facts temp]" "vdd vdd 0 $vdd" "vss vss 0 0" \
        "vin in 0 pwl(0 0 1n 0 1.2n $vdd 6n $vdd 6.2n 0)"]
    foreach {name input output} {a in a b a b c1 b o1 c2 b o2 c3 b o3} {
        foreach type {nfet pfet} rail {vss vdd} {
            set size [dict get $inverter $type]
            lappend lines "x$name$type $output $input $rail $rail [dict get $kit transistors $type model] [gelda::kit::size $kit [dict get $size width] [dict get $size length]] [gelda::kit::geometry $kit [dict get $size width]]"
        }
    }
    lappend lines "cwire b 0 5f" ".control" "set num_threads=1" "tran 1p 12n" \
        "meas tran rise trig v(a) val=$half fall=1 targ v(b) val=$half rise=1" \
        "meas tran fall trig v(a) val=$half rise=1 targ v(b) val=$half fall=1" \
        "let delay = (rise + fall) / 2" "print delay" ".endc" ".end"
    return [join $lines \n]\n
}

case unit-timeline-gate-delay {
    set kit [dict get $timeline_context kit]
    foreach corner {tt ss_cold} {
        set jobs [dict create gate [timeline_gate_deck $kit [dict get $timeline_context comparator inverter] $corner]]
        set results [gelda::batch::run $kit build/tests/timeline_gate_$corner $jobs 1]
        set measured [dict get [gelda::spice::figures [dict get $results gate log] {delay}] delay]
        set modelled [gelda::timeline::gate_delay $timeline_context $corner]
        puts [format "      gate delay at %s: model %.1f ps, ngspice %.1f ps" $corner [expr {$modelled * 1e12}] \
            [expr {$measured * 1e12}]]
        check {abs($modelled / $measured - 1) <= 0.3} "gate delay at $corner: model $modelled s, ngspice $measured s"
    }
}
