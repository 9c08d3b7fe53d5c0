# FIGURES
case unit-figures-read {
    set text "Circuit: x\nvdd#branch = 1\nvos_v1_mv = -0.175\n  vos_v2_mv = 2.5e-1 \n"
    set figures [gelda::spice::figures $text {vos_v1_mv vos_v2_mv}]
    check {[dict get $figures vos_v1_mv] == -0.175} "v1 read wrong"
    check {[dict get $figures vos_v2_mv] == 0.25} "v2 read wrong"
}

case unit-figures-suffix {
    set figures [gelda::spice::figures "t_ns = 4.6n\n" {t_ns}]
    check {[near [dict get $figures t_ns] 4.6e-9 1e-15]} "suffix n not scaled"
}

case unit-figures-missing {
    fails {gelda::spice::figures "vos_v1_mv = 1\n" {vos_v1_mv vos_v2_mv}} "*vos_v2_mv not printed*"
}

case unit-figures-garbled-value {
    fails {gelda::spice::figures "vos_v1_mv = 1.2.3\n" {vos_v1_mv}} "*not a number*"
}

case unit-figures-garbled-tail {
    fails {gelda::spice::figures "vos_v1_mv = 1.5 mV extra\n" {vos_v1_mv}} "*garbled*"
}

case unit-figures-twice {
    fails {gelda::spice::figures "vos_v1_mv = 1\nvos_v1_mv = 2\n" {vos_v1_mv}} "*more than once*"
}

case unit-figures-error-line {
    fails {gelda::spice::figures "vos_v1_mv = 1\nerror: offset at v2 lies outside\n" {vos_v1_mv}} "*ngspice reported*"
}

case unit-figures-empty {
    fails {gelda::spice::figures "" {vos_v1_mv}} "*not printed*"
}
