# AREA AND PERIMETER FIT
case unit-capacitor-fit-known {
    set sizes {{4e-6 4e-6} {4e-6 16e-6} {16e-6 4e-6} {8e-6 8e-6} {16e-6 32e-6}}
    set values [lmap size $sizes {
        lassign $size w l
        expr {2e-3 * $w * $l + 1.5e-10 * 2 * ($w + $l) + 4.5e-17}
    }]
    lassign [gelda::capacitor::fit $sizes $values] area perimeter constant worst
    check {[near $area 2e-3 1e-12]} "area term $area"
    check {[near $perimeter 1.5e-10 1e-18]} "perimeter term $perimeter"
    check {[near $constant 4.5e-17 1e-20]} "constant $constant"
}

# Two plates of one size whose values lie d either side of the fit's value, so the plate below it
# misses by d over its own value.
proc twin_values {misfit} {
    set sizes {{4e-6 4e-6} {8e-6 8e-6} {16e-6 16e-6} {16e-6 16e-6}}
    set values [lmap size [lrange $sizes 0 2] {expr {2e-3 * [lindex $size 0] * [lindex $size 1]}}]
    set base [lindex $values 2]
    set d [expr {$misfit * $base / (1.0 + $misfit)}]
    lset values 2 [expr {$base + $d}]
    lappend values [expr {$base - $d}]
    return [list $sizes $values]
}

case unit-capacitor-fit-just-inside {
    lassign [twin_values 0.99e-3] sizes values
    set worst [lindex [gelda::capacitor::fit $sizes $values] end]
    check {[near $worst 0.99e-3 1e-9]} "misfit $worst"
}

case unit-capacitor-fit-just-past {
    lassign [twin_values 1.01e-3] sizes values
    fails {gelda::capacitor::fit $sizes $values} "*does not fit area and perimeter*"
}

case unit-capacitor-fit-squares-of-one-size {
    fails {gelda::capacitor::fit {{8e-6 8e-6} {8e-6 8e-6} {8e-6 8e-6}} {1e-13 1e-13 1e-13}} "*singular*"
}

# AC CURRENTS
case unit-capacitor-values-known {
    set values [gelda::capacitor::values " 1.0e+06 1e-20 -6.283185307e-09  0 -1.2566370614e-08\n" 2]
    check {[near [lindex $values 0] 1e-15 1e-22] && [near [lindex $values 1] 2e-15 1e-22]} "values $values"
}

case unit-capacitor-values-wrong {
    fails {gelda::capacitor::values "1e6 0 6.283185307e-09\n" 1} "*not capacitive*"
    fails {gelda::capacitor::values "1e6 1e-10 -6.283185307e-09\n" 1} "*not capacitive*"
    fails {gelda::capacitor::values "1e5 0 -6.283185307e-09\n" 1} "*expected 1e+06*"
    fails {gelda::capacitor::values "1e6 0 -6.283185307e-09\n" 2} "*3 fields, expected 5*"
    fails {gelda::capacitor::values "1e6 0 -6.28e-O9\n" 1} "*not numeric*"
    fails {gelda::capacitor::values "1e6 0 -6.28e-9\n1e6 0 -6.28e-9\n" 1} "*2 points*"
    fails {gelda::capacitor::values "" 1} "*no data rows*"
}

# MODEL
case unit-capacitor-value-known {
    set value [gelda::capacitor::value tests/cases/capacitor_table.csv nom 10e-6 20e-6]
    check {[near $value [expr {2e-3 * 200e-12 + 1.5e-10 * 60e-6 + 5e-17}] 1e-22]} "nom plate $value"
    set value [gelda::capacitor::value tests/cases/capacitor_table.csv high 20e-6 10e-6]
    check {[near $value [expr {2.2e-3 * 200e-12 + 2e-10 * 60e-6}] 1e-22]} "high plate $value"
}

case unit-capacitor-value-at-limits {
    check {[gelda::capacitor::value tests/cases/capacitor_table.csv nom 4e-6 32e-6] > 0} "limits refused"
    check {[gelda::capacitor::value tests/cases/capacitor_table.csv nom 32e-6 4e-6] > 0} "limits refused"
}

case unit-capacitor-value-just-past {
    set path tests/cases/capacitor_table.csv
    fails {gelda::capacitor::value $path nom 3.99e-6 10e-6} "*width*outside*"
    fails {gelda::capacitor::value $path nom 32.01e-6 10e-6} "*width*outside*"
    fails {gelda::capacitor::value $path nom 10e-6 3.99e-6} "*length*outside*"
    fails {gelda::capacitor::value $path nom 10e-6 32.01e-6} "*length*outside*"
}

case unit-capacitor-value-wrong-input {
    fails {gelda::capacitor::value tests/cases/capacitor_table.csv typ 10e-6 10e-6} "*no corner 'typ'*"
    fails {gelda::capacitor::value tests/cases/capacitor_table.csv nom 10u 10e-6} "*not a number*"
}

case unit-capacitor-table-missing {
    fails {gelda::capacitor::value tests/cases/nokit_capacitor.csv nom 10e-6 10e-6} "*not found*"
}

case unit-capacitor-table-garbled {
    fails {gelda::capacitor::value tests/cases/capacitor_table_garbled.csv nom 10e-6 10e-6} "*ca_f_per_m2 '2fF' is not a number*"
    fails {gelda::capacitor::value tests/cases/capacitor_table_twice.csv nom 10e-6 10e-6} "*corner nom appears twice*"
    fails {gelda::capacitor::value tests/cases/capacitor_table_negative.csv high 10e-6 10e-6} "*not positive*"
    fails {gelda::capacitor::value tests/cases/capacitor_table_column.csv nom 10e-6 10e-6} "*no column 'cp_f_per_m'*"
    fails {gelda::capacitor::value tests/cases/capacitor_table_no_header.csv nom 10e-6 10e-6} "*does not name the command*"
}
