# The decision-time model against signoff's decision bench on the extracted layout of the sized
# comparator, at V3 and V4, within 15 % at every corner, so a model 20 % off at any one corner fails.
case agreement-decision {
    set context [gelda::size::context sky130 tables/sky130]
    set sizes [gelda::agree::read_sizes design/sky130/sizes.json]
    foreach corner [gelda::size::corners $context] {
        set predicted [dict get [gelda::size::decision $context $corner $sizes] time]
        foreach row {decision_v3 decision_v4} {
            set measured [expr {1e-9 * [gelda::prove::signoff_value build/signoff/stage1_sky130/spec/values.csv \
                $row layout $corner]}]
            set ratio [expr {$predicted / $measured}]
            puts [format "      %-7s %s: predicted %.2f ns, signoff %.2f ns, ratio %.3f" $corner $row \
                [expr {$predicted * 1e9}] [expr {$measured * 1e9}] $ratio]
            check {abs($ratio - 1) <= 0.15} "$corner $row: the decision-time model is off by more than 15 %"
        }
    }
}

# The area model is the generator's floorplan, so it must give signoff's LVS area exactly.
case agreement-area-drawn {
    set sizes [gelda::agree::read_sizes design/sky130/sizes.json]
    set context [gelda::size::context sky130 tables/sky130]
    set predicted [expr {[gelda::size::area $sizes] * 1e12}]
    set measured [gelda::agree::figure build/signoff/stage1_sky130/report.json gelda_comp.area_um2]
    puts [format "      floorplan %.1f um2, signoff %.1f um2" $predicted $measured]
    check {abs($predicted / $measured - 1) < 1e-3} "the floorplan and the layout differ in area"
}

# The study run by make test must give the record that the sizing and the pelgrom_no_sqrt fault read.
case agreement-study-record {
    package require json
    set committed [json::json2dict [gelda::batch::slurp design/sky130/agreement.json]]
    set fresh [json::json2dict [gelda::batch::slurp build/sky130/agreement/agreement.json]]
    check {[dict get $committed agreeing] == [dict get $fresh agreeing]} "the count of agreeing variants moved"
    check {abs([dict get $fresh offset_error] - [dict get $committed offset_error]) <= 1e-3} \
        "the worst prediction error moved from [dict get $committed offset_error] to [dict get $fresh offset_error]"
    dict for {name record} [dict get $committed variants] {
        foreach key {sigma predicted_sigma area predicted_area} {
            set old [dict get $record $key]
            set new [dict get $fresh variants $name $key]
            check {abs($new / $old - 1) <= 1e-3} "$name $key moved from $old to $new"
        }
        foreach part {pair capacitor} {
            check {[dict get $record sizes $part] eq [dict get $fresh variants $name sizes $part]} \
                "$name $part sizes moved from [dict get $record sizes $part] to [dict get $fresh variants $name sizes $part]"
        }
    }
}
