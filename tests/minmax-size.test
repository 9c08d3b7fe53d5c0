# PICKS OF THE SIZING TOOL
# Every place that picks a worst, least or greatest value, with unequal values in both orders.
set sized_context [gelda::size::context sky130 tables/sky130]
set drawn [gelda::size::sizes $sized_context 1e-6 2 4e-6 6e-6]

case minmax-greatest {
    check {[gelda::size::greatest {{a 1} {b 3} {c 2}}] eq {b 3}} "greatest of a 1, b 3, c 2"
    check {[gelda::size::greatest {{c 2} {b 3} {a 1}}] eq {b 3}} "greatest of c 2, b 3, a 1"
    check {[gelda::size::greatest {{a -2} {b -1}}] eq {b -1}} "greatest of negatives"
    fails {gelda::size::greatest {}} "nothing to pick*"
}

case minmax-least {
    check {[gelda::size::least {{a 1} {b 3} {c 2}}] eq {a 1}} "least of a 1, b 3, c 2"
    check {[gelda::size::least {{c 2} {b 3} {a 1}}] eq {a 1}} "least of c 2, b 3, a 1"
    fails {gelda::size::least {}} "nothing to pick*"
}

case minmax-offset-limit {
    foreach path {tests/cases/size_spec_least_early.toml tests/cases/size_spec_least_late.toml} {
        set limit [gelda::size::offset_limit $path]
        check {[near [dict get $limit max] 1.5e-3 1e-12]} "$path: bound [dict get $limit max], expected the least, 1.5e-3"
    }
}

# The corners of the context in their own order and reversed must give the same worst corner,
# and it must be the one with the greatest figure.
proc reversed_corners {context} {
    set corners [dict get $context kit corners]
    set reversed [dict create]
    foreach name [lreverse [dict keys $corners]] {
        dict set reversed $name [dict get $corners $name]
    }
    dict set context kit corners $reversed
    return $context
}

case minmax-worst-offset {
    set values {}
    foreach corner [gelda::size::corners $sized_context] {
        lappend values [dict get [gelda::size::offset $sized_context $corner $drawn] sigma]
    }
    set greatest [tcl::mathfunc::max {*}$values]
    check {[llength [lsort -unique $values]] == [llength $values]} "corner figures must differ: $values"
    foreach context [list $sized_context [reversed_corners $sized_context]] {
        lassign [gelda::size::worst_offset $context $drawn] corner sigma
        check {$sigma == $greatest} "worst offset $sigma at $corner, the greatest is $greatest"
    }
}

case minmax-worst-decision {
    set values {}
    foreach corner [gelda::size::corners $sized_context] {
        lappend values [dict get [gelda::size::decision $sized_context $corner $drawn] time]
    }
    set greatest [tcl::mathfunc::max {*}$values]
    check {[llength [lsort -unique $values]] == [llength $values]} "corner figures must differ: $values"
    foreach context [list $sized_context [reversed_corners $sized_context]] {
        lassign [gelda::size::worst_decision $context $drawn] corner time
        check {$time == $greatest} "worst decision $time at $corner, the greatest is $greatest"
    }
}

# The search keeps the least area: the same candidates in either order give the same sizes.
case minmax-search-least-area {
    set found [gelda::size::search $sized_context 1.5e-3]
    set area [gelda::size::area [dict get $found sizes]]
    foreach length [dict get $sized_context comparator search lengths] {
        foreach side [dict get $sized_context comparator search sides] {
            foreach fingers [dict get $sized_context comparator search fingers] {
                set sizes [gelda::size::sizes $sized_context $length $fingers 4e-6 $side]
                if {[gelda::size::meets $sized_context $sizes 1.5e-3] && ![catch {gelda::size::area $sizes} other]} {
                    check {$other >= $area - 1e-18} "L $length, $fingers fingers, side $side meets the target in less area"
                }
            }
        }
    }
}

case minmax-agreement-error {
    set records [list [dict create name v1 offset_ratio 0.9] [dict create name v2 offset_ratio 1.2] \
        [dict create name v3 offset_ratio 1.05]]
    check {[gelda::agree::error_of $records] eq {v2 0.19999999999999996}} "worst error of 0.9, 1.2, 1.05: [gelda::agree::error_of $records]"
    check {[lindex [gelda::agree::error_of [lreverse $records]] 0] eq "v2"} "worst error in reverse order"
    set records [list [dict create name v1 offset_ratio 0.7] [dict create name v2 offset_ratio 1.2]]
    check {[lindex [gelda::agree::error_of $records] 0] eq "v1"} "an error below one must count as much as above"
}

case minmax-before {
    check {[gelda::size::before {1000 5 6} {1100 4 5}]} "less area must come first"
    check {![gelda::size::before {1100 4 5} {1000 5 6}]} "more area must come later"
    check {[gelda::size::before {1000 4 6} {1000 5 5}]} "at equal area, less gate area must come first"
    check {![gelda::size::before {1000 5 5} {1000 4 6}]} "at equal area, more gate area must come later"
    check {[gelda::size::before {1000 4 5} {1000 4 6}]} "then the smaller plate"
    check {![gelda::size::before {1000 4 6} {1000 4 6}]} "equal keys are not before each other"
}

# The cell grows by the larger of the pair's and the array's growth: one case where the pair
# needs more room, one where the plates do.
case minmax-floorplan-growth {
    set pair_wide [gelda::size::sizes $sized_context 2e-6 2 2e-6 6.5e-6]
    set plates_wide [gelda::size::sizes $sized_context 0.5e-6 2 2e-6 8e-6]
    foreach sizes [list $pair_wide $plates_wide] name {pair plates} {
        set plan [gelda::floorplan::plan $sizes]
        set pair_grow [expr {2 * [dict get $plan fingers] * ([dict get $plan length] + 0.29) + [dict get $plan length] - 6.16}]
        set cap_grow [expr {2 * ([dict get $plan side] - 6.0)}]
        set expected [expr {max(0.0, $pair_grow, $cap_grow)}]
        check {abs([dict get $plan grow_x] - $expected) < 2e-3} "$name: grow_x [dict get $plan grow_x], expected $expected"
        lassign [gelda::floorplan::outline $sizes] width height
        check {abs($width - (45.04 + 2 * $expected)) < 4e-3} "$name: width $width"
    }
    set plan [gelda::floorplan::plan $pair_wide]
    check {[dict get $plan grow_x] > 2 * (6.5 - 6.0) + 0.5} "the pair case must grow past the plates"
    set plan [gelda::floorplan::plan $plates_wide]
    check {[dict get $plan grow_x] == 4.0} "the plates case must grow by the plates"
}
