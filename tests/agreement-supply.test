# The supply prediction against signoff's supply bench on the extracted layout of the sized
# comparator at ff_hot, the corner of the budget.
case agreement-supply-ff-hot {
    set context [gelda::size::context sky130 tables/sky130]
    set sizes [gelda::agree::read_sizes design/sky130/sizes.json]
    set predicted [dict get [gelda::supply::comparator $context ff_hot $sizes] current]
    set measured [expr {1e-6 * [gelda::prove::signoff_value build/signoff/stage1_sky130/spec/values.csv \
        comparator_supply layout ff_hot]}]
    set ratio [expr {$predicted / $measured}]
    puts [format "      predicted %.2f uA, signoff %.2f uA, ratio %.3f" [expr {$predicted * 1e6}] \
        [expr {$measured * 1e6}] $ratio]
    check {abs($ratio - 1) <= 0.15} "the supply prediction is off by more than 15 %"
}
