set ladder_table tables/sky130/resistor.csv
# The search counts the drawn outline, by the floorplan rules of the SKY130 generator.
namespace eval ::gelda::floorplan {}
source layout/sky130/floorplan.tcl

# BREAK VOLTAGES
# Vi = FS sin(i pi / 16), as tabled to 0.01 mV in the architecture's reference case.
case unit-ladder-breaks-sky130 {
    set breaks [gelda::ladder::breaks $gelda::ladder::curve 1.0]
    check {[llength $breaks] == 7} "[llength $breaks] break voltages"
    foreach value $breaks expected {195.09 382.68 555.57 707.11 831.47 923.88 980.79} {
        check {[near [expr {$value * 1e3}] $expected 0.006]} "break [expr {$value * 1e3}] mV, expected $expected mV"
    }
}

case unit-ladder-breaks-sg13g2 {
    set breaks [gelda::ladder::breaks $gelda::ladder::curve 0.8]
    foreach value $breaks expected {156.07 306.15 444.46 565.69 665.18 739.10 784.63} {
        check {[near [expr {$value * 1e3}] $expected 0.006]} "break [expr {$value * 1e3}] mV, expected $expected mV"
    }
}

case unit-ladder-shares {
    set shares [gelda::ladder::shares [gelda::ladder::breaks $gelda::ladder::curve 1.0] 1.0]
    check {[llength $shares] == 8} "[llength $shares] shares"
    foreach share $shares expected {0.19509 0.18759 0.17289 0.15154 0.12436 0.09241 0.05691 0.01921} {
        check {[near $share $expected 6e-6]} "share $share, expected $expected"
    }
    check {[near [expr [join $shares +]] 1.0 1e-12]} "shares add up to [expr [join $shares +]]"
}

case unit-ladder-shares-falling {
    fails {gelda::ladder::shares {0.1 0.2 0.3 0.25 0.5 0.6 0.7} 1.0} "*must rise from 0 to full scale*"
    fails {gelda::ladder::shares {0.1 0.2 0.3 0.4 0.5 0.6 1.0} 1.0} "*must rise from 0 to full scale*"
}

case unit-ladder-curve-not-monotonic {
    fails {gelda::ladder::breaks {sin($pi * $x)} 1.0} "*not strictly increasing*"
    fails {gelda::ladder::breaks {min($x, 0.5)} 1.0} "*not strictly increasing*"
}

# One point at 1.001 (x = 1) and one at -0.001 (x = 0) leave the range; 0.999 at x = 1 does not.
case unit-ladder-curve-just-past {
    fails {gelda::ladder::breaks {$x < 1 ? $x : 1.001} 1.0} "*leaves 0 to 1: f(1) = 1.001*"
    fails {gelda::ladder::breaks {$x - 0.001} 1.0} "*leaves 0 to 1: f(0) = -0.001*"
    set breaks [gelda::ladder::breaks {0.999 * $x} 1.0]
    check {[near [lindex $breaks 3] 0.4995 1e-12]} "V4 of 0.999 x is [lindex $breaks 3]"
}

case unit-ladder-curve-garbled {
    fails {gelda::ladder::breaks {sin($pi * $x / 2} 1.0} "*not a valid expression*"
    fails {gelda::ladder::breaks {$y * 2} 1.0} "*not a valid expression*"
    fails {gelda::ladder::breaks {sqrt($x - 0.5)} 1.0} "*not a valid expression*"
    fails {gelda::ladder::breaks {[exec true] + $x} 1.0} "*not a valid expression*"
    fails {gelda::ladder::breaks $gelda::ladder::curve 1.O} "*full scale '1.O'*"
}

# STRIPS
case unit-ladder-strip-rule {
    gelda::ladder::strip_rule 0.35e-6 0.7e-6
    fails {gelda::ladder::strip_rule 0.35e-6 0.6965e-6} "*1.99 squares, less than 2*"
}

case unit-ladder-snap {
    check {[gelda::ladder::snap 16.0049e-6] == 16.000e-6} "16.0049 um snaps to [gelda::ladder::snap 16.0049e-6]"
    check {[gelda::ladder::snap 16.0051e-6] == 16.010e-6} "16.0051 um snaps to [gelda::ladder::snap 16.0051e-6]"
}

# Lengths 10 and 11 um are 10 % apart, the spread allowed; 11.01 um is just past it.
case unit-ladder-spread {
    set line [gelda::ladder::line $ladder_table nom 0.35e-6]
    set inside {{strips 2 length 10e-6} {strips 3 length 11e-6}}
    set past {{strips 2 length 10e-6} {strips 3 length 11.01e-6}}
    check {[gelda::ladder::violation $line 0.35e-6 $inside] eq ""} "10 and 11 um refused"
    check {[gelda::ladder::violation $line 0.35e-6 [lreverse $inside]] eq ""} "11 and 10 um refused"
    fails {gelda::ladder::rules $line 0.35e-6 $past} "*spread over 10*"
    fails {gelda::ladder::rules $line 0.35e-6 [lreverse $past]} "*spread over 10*"
}

case unit-ladder-table-range {
    set line [gelda::ladder::line $ladder_table nom 0.35e-6]
    check {[gelda::ladder::violation $line 0.35e-6 {{strips 1 length 31e-6} {strips 1 length 32.005e-6}}] ne ""} \
        "a strip past the table's 32 um passed"
    fails {gelda::ladder::rules $line 0.35e-6 {{strips 0 length 10e-6} {strips 1 length 10e-6}}} "*not a positive whole number*"
}

case unit-ladder-line-hand {
    set line [gelda::ladder::line $ladder_table nom 1.41e-6]
    set value [gelda::resistor::value $ladder_table nom 1.41e-6 10e-6 27]
    check {[near [gelda::ladder::strip $line 10e-6] $value 1e-6]} "line gives [gelda::ladder::strip $line 10e-6], table $value"
    set hand [expr {2082.7 * (10e-6 - 5.9289e-08) / 1.41e-6 + 2 * 68.09}]
    check {abs($value / $hand - 1) < 1e-4} "strip $value ohm, hand $hand ohm"
}

case unit-ladder-missing-table {
    fails {gelda::ladder::line tests/cases/ladder/no_such_table.csv nom 0.35e-6} "*not found*"
    fails {gelda::ladder::line tests/cases/resistor_table_garbled.csv nom 0.35e-6} "*is not a number"
    fails {gelda::ladder::widths $ladder_table typ} "*no corner 'typ'*"
}

# MISMATCH
# Two segments of 1 kOhm at 1 % and 3 kOhm at 2 %, FS 1 V. The tap at 0.25 V moves by
# (R2 dR1 - R1 dR2) / RT^2, so sigma = sqrt((3000 * 10)^2 + (1000 * 60)^2) / 4000^2 = 4.1926 mV.
case unit-ladder-tap-sigma-hand {
    set sigmas [gelda::ladder::tap_sigmas {1000 3000} {0.01 0.02} 1.0]
    check {[llength $sigmas] == 1} "[llength $sigmas] taps"
    check {[near [lindex $sigmas 0] 4.1926e-3 1e-7]} "sigma [lindex $sigmas 0], expected 4.1926e-3 V"
    set swapped [gelda::ladder::tap_sigmas {3000 1000} {0.02 0.01} 1.0]
    check {[near [lindex $swapped 0] 4.1926e-3 1e-7]} "upside down sigma [lindex $swapped 0]"
}

case unit-ladder-tap-sigma-garbled {
    fails {gelda::ladder::tap_sigmas {1000} {0.01} 1.0} "*two segments or more*"
    fails {gelda::ladder::tap_sigmas {1000 3000} {0.01} 1.0} "*two segments or more*"
    fails {gelda::ladder::tap_sigmas {1000 -3000} {0.01 0.02} 1.0} "*segment of -3000 ohm*"
    fails {gelda::ladder::tap_sigmas {1000 3OOO} {0.01 0.02} 1.0} "*segment of 3OOO ohm*"
}

# The table's a_r_m of 6.772e-8 m is the deviation of a pair's difference, so one strip
# has 4.7885e-8 m; four strips of 0.35 um by 20 um then give 4.7885e-8 / sqrt(28e-12).
case unit-ladder-segment-sigma {
    set coefficient [gelda::ladder::coefficient $ladder_table]
    check {[near $coefficient 4.7885e-8 1e-12]} "coefficient $coefficient"
    set sigma [gelda::ladder::segment_sigma $coefficient 0.35e-6 20e-6 4]
    check {[near $sigma [expr {4.7885e-8 / sqrt(28e-12)}] 1e-6]} "segment sigma $sigma"
}

# AREA AND CHOICE
case unit-ladder-area {
    set segments {{strips 3 length 10e-6} {strips 1 length 12e-6} {strips 2 length 11e-6}}
    check {[gelda::ladder::usual_length $segments] == 10e-6} "usual length [gelda::ladder::usual_length $segments]"
    set area [gelda::ladder::area 1e-6 $segments 1]
    check {[near [dict get $area strips] 64e-12 1e-18]} "strip area [dict get $area strips]"
    check {[near [dict get $area total] 84e-12 1e-18]} "total area [dict get $area total]"
}

case unit-ladder-least-both-orders {
    set small {width 0.35e-6 area 4.9e-9}
    set large {width 1.41e-6 area 4.91e-9}
    check {[dict get [gelda::ladder::least [list $small $large]] width] == 0.35e-6} "least picked the larger first"
    check {[dict get [gelda::ladder::least [list $large $small]] width] == 0.35e-6} "least picked the larger last"
}

case unit-ladder-least-garbled {
    fails {gelda::ladder::least {}} "no ladder candidates*"
    fails {gelda::ladder::least {{width 1e-6 area 4.9e-9} {width 2e-6 area big}}} "*area 'big' is not a number"
}

case unit-ladder-worst-error-both-orders {
    check {[near [gelda::ladder::worst_error {0.1 0.2003} {0.1001 0.2}] 3e-4 1e-12]} "worst of 0.1 and 0.3 mV"
    check {[near [gelda::ladder::worst_error {0.1003 0.2} {0.1 0.2001}] 3e-4 1e-12]} "worst of 0.3 and 0.1 mV"
}

case unit-ladder-extremes-both-orders {
    check {[gelda::ladder::extremes {ss_cold 34146 ff_hot 17962 tt 25002}] eq {ss_cold ff_hot}} "extremes in one order"
    check {[gelda::ladder::extremes {tt 25002 ff_hot 17962 ss_cold 34146}] eq {ss_cold ff_hot}} "extremes in the other"
    fails {gelda::ladder::extremes {}} "no values*"
    fails {gelda::ladder::extremes {tt 25OO2}} "tt has '25OO2', not a number"
}

case unit-ladder-divide {
    set taps [gelda::ladder::divide {1000 3000 4000} 0.8]
    check {[near [lindex $taps 0] 0.1 1e-12] && [near [lindex $taps 1] 0.4 1e-12]} "taps $taps"
}

# SEARCH
# The search meets the target with every strip rule held, and a target it cannot reach fails.
case unit-ladder-search {
    set shares [gelda::ladder::shares [gelda::ladder::breaks $gelda::ladder::curve 1.0] 1.0]
    set coefficient [gelda::ladder::coefficient $ladder_table]
    set chosen [gelda::ladder::search $ladder_table nom $shares 25e3 1.0 0.617e-3 $coefficient]
    set width [dict get $chosen width]
    set line [gelda::ladder::line $ladder_table nom $width]
    gelda::ladder::rules $line $width [dict get $chosen segments]
    set worst [tcl::mathfunc::max {*}[gelda::ladder::sigmas $line $coefficient $width [dict get $chosen segments] 1.0]]
    check {$worst <= 0.617e-3} "tap sigma $worst over the target"
    set rt [expr [join [gelda::ladder::resistances $line [dict get $chosen segments]] +]]
    check {abs($rt / 25e3 - 1) < 2e-3} "RT $rt ohm by the table"
}

case unit-ladder-search-unreachable {
    set shares [gelda::ladder::shares [gelda::ladder::breaks $gelda::ladder::curve 1.0] 1.0]
    fails {gelda::ladder::search $ladder_table nom $shares 25e3 1.0 0.2e-3 4.7885e-8} "no strip width and length meets a tap sigma of 0.200 mV*"
}

# On the grid and with ngspice agreeing with the table, the choice keeps lengths that hit Vi.
case unit-ladder-grid-choice {
    set line [gelda::ladder::line $ladder_table nom 1.41e-6]
    set segments {{strips 1 length 10e-6} {strips 2 length 10e-6}}
    set single [gelda::ladder::strip $line 10e-6]
    set targets [list $single [expr {$single / 2}]]
    set breaks [list [expr {2.0 / 3.0}]]
    set chosen [gelda::ladder::grid_choice $line $targets {1.0 1.0} $segments $breaks 1.0]
    foreach segment $chosen {
        check {abs([dict get $segment length] - 10e-6) <= 5e-9} "length [dict get $segment length] for 10 um"
    }
    set scaled [gelda::ladder::grid_choice $line $targets {1.01 1.0} $segments $breaks 1.0]
    check {[dict get [lindex $scaled 0] length] < 10e-6} "a segment that ngspice finds 1 % high was not shortened"
}

# RUN DATA
# Two segments, the lower of two strips: 1 V over 10 kOhm, so 50 uA a strip below and 100 uA above.
case unit-ladder-parse {
    set segments {{strips 2 length 10e-6} {strips 1 length 10e-6}}
    set run [gelda::ladder::parse [gelda::batch::slurp tests/cases/ladder/run_two.data] $segments 1.0]
    check {[near [dict get $run rt] 10e3 1e-6]} "RT [dict get $run rt]"
    lassign [dict get $run parts] lower upper
    check {[near [dict get $lower head_top] 200 1e-6] && [near [dict get $lower body] 7600 1e-6] &&
        [near [dict get $lower head_bottom] 200 1e-6]} "lower parts $lower"
    check {[near [dict get $upper head_top] 100 1e-6] && [near [dict get $upper body] 5800 1e-6] &&
        [near [dict get $upper head_bottom] 100 1e-6]} "upper parts $upper"
}

case unit-ladder-parse-broken {
    set segments {{strips 2 length 10e-6} {strips 1 length 10e-6}}
    fails {gelda::ladder::parse [gelda::batch::slurp tests/cases/ladder/run_short.data] $segments 1.0} "*6 fields, expected 7*"
    fails {gelda::ladder::parse [gelda::batch::slurp tests/cases/ladder/run_garbled.data] $segments 1.0} "*not numeric*"
    fails {gelda::ladder::parse [gelda::batch::slurp tests/cases/ladder/run_negative.data] $segments 1.0} "*segment 1 gives a head_top of -200*"
    fails {gelda::ladder::parse {} $segments 1.0} "no data rows"
}

# TEMPERATURE
# The simulated head coefficients of the table at high, -4.2961e-4 and -1.2988e-5 about 25 C,
# against a hand evaluation at -40 C.
case unit-ladder-factors {
    set card [gelda::ladder::factors $ladder_table high 0.35e-6 20e-6 27 card]
    check {[near [dict get $card body] 1.0 1e-12] && [near [dict get $card head] 1.0 1e-12]} "factors at 27 C $card"
    set sim [gelda::ladder::factors $ladder_table high 0.35e-6 20e-6 -40 sim]
    set head [expr {(1 - 4.2961e-4 * -65 - 1.2988e-5 * 65 ** 2) / (1 - 4.2961e-4 * 2 - 1.2988e-5 * 4)}]
    check {[near [dict get $sim head] $head 1e-6]} "simulated head factor [dict get $sim head], hand $head"
    check {abs([dict get $sim body] - 1.0) < 1e-6} "simulated body factor [dict get $sim body]"
    set card [gelda::ladder::factors $ladder_table high 0.35e-6 20e-6 -40 card]
    set body [expr {(1 - 2.62e-3 * -65 + 2.7e-6 * 65 ** 2) / (1 - 2.62e-3 * 2 + 2.7e-6 * 4)}]
    check {[near [dict get $card body] $body 1e-6]} "card body factor [dict get $card body], hand $body"
}

case unit-ladder-factors-broken {
    fails {gelda::ladder::factors $ladder_table high 0.35e-6 20e-6 -40 both} "*must be card or sim*"
    fails {gelda::ladder::factors $ladder_table high 1e-6 20e-6 -40 card} "*no width 1e-6*"
    fails {gelda::ladder::factors $ladder_table typ 0.35e-6 20e-6 -40 card} "*no corner 'typ'*"
}

# Limit 0.05 mV: 0.0501 mV fails, 0.0499 mV passes.
case unit-ladder-drift-limit {
    gelda::ladder::check_drift 0.0499e-3 0.05e-3
    fails {gelda::ladder::check_drift 0.0501e-3 0.05e-3} "*drift by 0.0501 mV*limit 0.0500 mV"
    fails {gelda::ladder::check_drift {} 0.05e-3} "*is not a number"
}

# DEVICE AND OPTIONS
case unit-ladder-device {
    set kit [gelda::kit::load sky130]
    check {[gelda::ladder::device $kit 0.35e-6] eq "sky130_fd_pr__res_xhigh_po_0p35"} "0.35 um device [gelda::ladder::device $kit 0.35e-6]"
    check {[gelda::ladder::device $kit 2.85e-6] eq "sky130_fd_pr__res_xhigh_po_2p85"} "2.85 um device"
    fails {gelda::ladder::device $kit 1e-6} "no xschem symbol *res_xhigh_po_1p00*"
}

case unit-ladder-size-garbled {
    set kit [gelda::kit::load sky130]
    fails {gelda::ladder::size $kit $ladder_table 25k build/tests/unit-ladder} "RT '25k' is not a positive number*"
    fails {gelda::ladder::size $kit $ladder_table -25e3 build/tests/unit-ladder} "RT '-25e3' is not a positive number*"
    fails {gelda::ladder::size $kit $ladder_table 25e3 build/tests/unit-ladder -width 1e-6} "unknown option '-width'*"
    fails {gelda::ladder::size $kit $ladder_table 25e3 build/tests/unit-ladder -curve {$x ** 2 - 0.1}} "*leaves 0 to 1*"
}

case unit-ladder-nokit {
    fails {gelda::kit::load nokit} "unknown kit 'nokit'*"
}
