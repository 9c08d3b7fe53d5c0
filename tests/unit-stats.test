# SIGMA
case unit-sigma-known {
    check {[near [gelda::stats::sigma {1 2 3 4}] 1.2909944 1e-6]} "sample deviation of 1..4 wrong"
    check {[near [gelda::stats::mean {1 2 3 4}] 2.5 1e-12]} "mean of 1..4 wrong"
}

case unit-sigma-order {
    check {[gelda::stats::sigma {0 10}] == [gelda::stats::sigma {10 0}]} "order changes the deviation"
}

case unit-sigma-one-value {
    fails {gelda::stats::sigma {1.0}} "*two values*"
}

case unit-sigma-garbled {
    fails {gelda::stats::sigma {1.0 abc}} "*not a number*"
}

# AGREEMENT
case unit-agree-inside {
    check {[gelda::stats::agree 1.49 1.0 1.5]} "1.49 against 1.0 should agree within 1.5"
    check {[gelda::stats::agree 1.0 1.49 1.5]} "1.0 against 1.49 should agree within 1.5"
}

case unit-agree-just-past {
    check {![gelda::stats::agree 1.51 1.0 1.5]} "1.51 against 1.0 passed"
    check {![gelda::stats::agree 1.0 1.51 1.5]} "1.0 against 1.51 passed"
}

case unit-agree-factor-two {
    check {![gelda::stats::agree 2.0 1.0 1.5]} "a factor of 2 passed"
    check {![gelda::stats::agree 0.5 1.0 1.5]} "a factor of 1/2 passed"
}

case unit-agree-garbled {
    fails {gelda::stats::agree 1.0 0 1.5} "*positive*"
    fails {gelda::stats::agree {} 1.0 1.5} "*positive*"
}
