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
    fails {gelda::agree::measured_folders sky130 tests/cases} "no sizes*"
}

# STUDY RECORD
# The record in tests/cases is the study record of this commit's agreement run, so the tool's
# predictions of its sizes must give its predicted figures again.
case unit-agree-record {
    set measured [gelda::agree::measured_record sky130 tests/cases/agree_record.json]
    check {[dict keys $measured] eq {v1 v2 v3 v4 v5}} "variants [dict keys $measured]"
    check {[dict get $measured v2 sigma] == 0.00136944} "v2 sigma [dict get $measured v2 sigma]"
    check {[dict get $measured v1 sizes pair fingers] == 4} "v1 fingers"
    package require json
    set record [json::json2dict [gelda::batch::slurp tests/cases/agree_record.json]]
    foreach result [gelda::agree::compare sky130 $measured] {
        set name [dict get $result name]
        foreach key {predicted_sigma predicted_area} {
            set old [dict get $record variants $name $key]
            check {abs([dict get $result $key] / $old - 1) <= 1e-5} \
                "$name $key [dict get $result $key] against $old"
        }
    }
}

proc broken_record {name script} {
    package require json
    set record [json::json2dict [gelda::batch::slurp tests/cases/agree_record.json]]
    set record [apply [list record "$script\nreturn \$record"] $record]
    set path build/tests/agree_record_$name.json
    gelda::size::save $path [gelda::size::json $record \
        [gelda::agree::record_objects [dict keys [dict get $record variants]]]]
    return $path
}

case unit-agree-record-broken {
    fails {gelda::agree::measured_record sky130 tests/cases/none.json} "no study record*"
    fails {gelda::agree::measured_record sky130 tests/cases/size_agreement_garbled.json} "*is not JSON*"
    fails {gelda::agree::measured_record sky130 [broken_record kit {dict set record kit nokit}]} \
        "*not a study record of sky130"
    fails {gelda::agree::measured_record sky130 [broken_record no_v5 {dict unset record variants v5}]} \
        "*has no variants.v5.target"
    fails {gelda::agree::measured_record sky130 [broken_record no_sigma {dict unset record variants v3 sigma}]} \
        "*has no variants.v3.sigma"
    fails {gelda::agree::measured_record sky130 [broken_record zero {dict set record variants v2 sigma 0}]} \
        "variants.v2.sigma * not a positive number: '0'"
    fails {gelda::agree::measured_record sky130 [broken_record negative {dict set record variants v4 area -1067.45}]} \
        "variants.v4.area * not a positive number*"
    fails {gelda::agree::measured_record sky130 [broken_record text {dict set record variants v1 sigma high}]} \
        "variants.v1.sigma * not a positive number: 'high'"
    fails {gelda::agree::measured_record sky130 [broken_record target {dict set record variants v3 target 0.0017}]} \
        "*holds v3 for a target of 0.0017 V, the variants file for 0.0016 V"
    fails {gelda::agree::measured_record sky130 [broken_record length {dict unset record variants v2 sizes pair length}]} \
        "*has no pair.length"
    fails {gelda::agree::measured_record sky130 [broken_record plates {dict unset record variants v5 sizes capacitor}]} \
        "*has no capacitor.side"
    fails {gelda::agree::measured_record sky130 [broken_record model {dict unset record variants v1 sizes pair model}]} \
        "*has no pair.model"
}

case unit-agree-record-options {
    file mkdir build/tests/same
    file copy -force tests/cases/agree_record.json build/tests/same/agreement.json
    fails {gelda::agree::run sky130 -record build/tests/same/agreement.json -out build/tests/same} \
        "*would be overwritten*"
    fails {gelda::agree::run sky130 -record tests/cases/agree_record.json -variants build/sky130/variants \
        -out build/tests} "*exclude each other"
    fails {gelda::agree::run sky130 -records tests/cases/agree_record.json} "unknown option '-records'*"
}
