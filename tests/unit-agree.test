# AGREEMENT STUDY
proc records {ratios} {
    set records {}
    set index 0
    foreach ratio $ratios {
        lappend records [dict create name v[incr index] offset_ratio $ratio \
            agrees [gelda::agree::agrees $ratio 1.0]]
    }
    return $records
}

case unit-agree-variants {
    set variants [gelda::agree::variants sky130]
    check {[dict size $variants] == 5} "the committed study names [dict size $variants] variants"
    fails {gelda::agree::variants sky130 tests/cases/agree_variants_garbled.txt} "garbled line*'v3 x'"
    fails {gelda::agree::variants sky130 tests/cases/agree_variants_four.txt} "*names 4 variants*"
    fails {gelda::agree::variants sky130 tests/cases/agree_variants_twice.txt} "variant v2 stands twice*"
    fails {gelda::agree::variants sky130 tests/cases/none.txt} "no variants file*"
}

case unit-agree-bound {
    check {[gelda::agree::agrees 1.25 1.0]} "1.25 must agree"
    check {![gelda::agree::agrees 1.2501 1.0]} "1.2501 must not agree"
    check {[gelda::agree::agrees 0.75 1.0]} "0.75 must agree"
    check {![gelda::agree::agrees 0.7499 1.0]} "0.7499 must not agree"
    check {![gelda::agree::agrees 1.0 1.26]} "an area 26 % off must not agree"
    fails {gelda::agree::agrees nan 1.0} "*not a positive number"
    fails {gelda::agree::agrees 0 1.0} "*not a positive number"
}

case unit-agree-verdict {
    check {[gelda::agree::verdict [records {1.0 1.1 0.9 1.2 1.5}]] == 4} "four of five must pass"
    fails {gelda::agree::verdict [records {1.0 1.1 1.3 1.2 1.5}]} "agreement fails: 3 of 5*"
    fails {gelda::agree::verdict [records {1.0 1.1 1.3 1.2}]} "agreement fails: 3 of 4*"
}

case unit-agree-figure {
    check {[gelda::agree::figure tests/cases/agree_report.json gelda_comp.area_um2] == 1067.4} "area not read"
    fails {gelda::agree::figure tests/cases/agree_report.json gelda_comp.wiring_fF} "*is not a number*"
    fails {gelda::agree::figure tests/cases/agree_report.json gelda_comp.height_um} "*has no figure*"
    fails {gelda::agree::figure tests/cases/none.json gelda_comp.area_um2} "no signoff report*"
    fails {gelda::agree::figure tests/cases/size_agreement_garbled.json x} "*is not JSON*"
}

case unit-agree-sizes {
    fails {gelda::agree::read_sizes tests/cases/none.json} "no sizes*"
    fails {gelda::agree::read_sizes tests/cases/size_agreement_garbled.json} "*is not JSON*"
    fails {gelda::agree::read_sizes tests/cases/size_agreement.json} "*has no pair.finger_width"
}

case unit-agree-variants-missing {
    fails {gelda::agree::compare sky130 tests/cases} "no s*"
}
