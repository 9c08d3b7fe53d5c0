# TABLE FILES
case unit-table-read {
    set table [gelda::table::read tests/cases/table_good.csv]
    check {[dict get $table command] eq "gelda characterise nokit"} "command read as [dict get $table command]"
    check {[llength [dict get $table rows]] == 10} "row count [llength [dict get $table rows]]"
    check {[llength [dict get $table notes]] == 1} "notes [dict get $table notes]"
}

case unit-table-round-trip {
    set path build/tests/tables/round.csv
    gelda::table::write $path "gelda characterise nokit" {{one note}} {device l_m value} \
        {{nfet 1.5e-07 0.123456789} {pfet 4e-06 -2.5e-12}}
    set table [gelda::table::read $path]
    check {[dict get $table notes] eq {{one note}}} "notes [dict get $table notes]"
    check {[lindex [dict get $table rows] 0 2] eq "0.12346"} "five digits: [lindex [dict get $table rows] 0 2]"
    check {[lindex [dict get $table rows] 1 0] eq "pfet"} "name cell [lindex [dict get $table rows] 1 0]"
}

case unit-table-write-nan {
    fails {gelda::table::write build/tests/tables/nan.csv x {} {a} {{NaN}}} "*neither a number nor a name*"
}

case unit-table-write-short-row {
    fails {gelda::table::write build/tests/tables/short.csv x {} {a b} {{1}}} "*row of 1 values*"
}

case unit-table-missing {
    fails {gelda::table::read tests/cases/table_none.csv} "*not found*"
}

case unit-table-unnamed {
    fails {gelda::table::read tests/cases/table_unnamed.csv} "*does not name the command*"
}

case unit-table-short-row {
    fails {gelda::table::read tests/cases/table_short_row.csv} "*row of 3 cells for 4 columns*"
}

case unit-table-no-rows {
    fails {gelda::table::read tests/cases/table_no_rows.csv} "*no rows*"
}

case unit-table-missing-column {
    fails {gelda::table::column [gelda::table::read tests/cases/table_good.csv] gm_id} "*no column 'gm_id'*"
}

# COMPARE
proc altered {row column value} {
    set table [gelda::table::read tests/cases/table_good.csv]
    set rows [dict get $table rows]
    lset rows $row $column $value
    dict set table rows $rows
    return $table
}

case unit-compare-same {
    set table [gelda::table::read tests/cases/table_good.csv]
    check {[gelda::table::compare $table $table] eq {}} "a table differs from itself"
}

case unit-compare-inside {
    set committed [gelda::table::read tests/cases/table_good.csv]
    set differences [gelda::table::compare $committed [altered 3 4 [expr {403.43 * 1.0009}]]]
    check {$differences eq {}} "0.09 % read as a difference: $differences"
}

case unit-compare-just-past {
    set committed [gelda::table::read tests/cases/table_good.csv]
    set differences [gelda::table::compare $committed [altered 3 4 [expr {403.43 * 1.0011}]]]
    check {[llength $differences] == 1 && [string match "row 4, growth:*" [lindex $differences 0]]} \
        "0.11 % not caught: $differences"
}

case unit-compare-just-past-downwards {
    set committed [gelda::table::read tests/cases/table_good.csv]
    set differences [gelda::table::compare $committed [altered 3 4 [expr {403.43 / 1.0011}]]]
    check {[llength $differences] == 1} "0.11 % low not caught: $differences"
}

case unit-compare-small-value {
    set committed [gelda::table::read tests/cases/table_good.csv]
    set differences [gelda::table::compare $committed [altered 0 4 1.0015]]
    check {[llength $differences] == 1} "the column's largest value hid a change of a small one: $differences"
}

case unit-compare-row-count {
    set committed [gelda::table::read tests/cases/table_good.csv]
    set shorter $committed
    dict set shorter rows [lrange [dict get $committed rows] 0 end-1]
    check {[string match "*10 rows committed, 9 regenerated*" [gelda::table::compare $committed $shorter]]} "row count"
}

case unit-compare-notes {
    set committed [gelda::table::read tests/cases/table_good.csv]
    set other $committed
    dict set other notes {{another note}}
    check {[gelda::table::compare $committed $other] eq {{notes differ}}} "notes"
}

case unit-compare-name {
    set committed [gelda::table::read tests/cases/table_good.csv]
    check {[llength [gelda::table::compare $committed [altered 2 0 nfet]]] == 1} "a name replaced a number unseen"
}

# INTERPOLATION
case unit-interpolate-node {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    check {[near [gelda::table::interpolate $surface 1.5 1] 6 1e-12]} "node value"
}

case unit-interpolate-between {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    set value [gelda::table::interpolate $surface 0.7 0.4]
    check {[near $value 2.6 1e-9]} "2 x + 3 y at (0.7, 0.4) read as $value"
}

case unit-interpolate-log {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v growth]
    set value [gelda::table::interpolate $surface 1.25 0.5 1]
    check {abs($value / exp(5.0) - 1) < 1e-3} "exp(4 x) at x = 1.25 read as $value"
}

case unit-interpolate-upper-edge {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    check {[near [gelda::table::interpolate $surface 2 1] 7 1e-12]} "upper corner"
}

case unit-interpolate-past-x {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    fails {gelda::table::interpolate $surface 2.001 0.5} "*x = 2.001 lies outside the table*"
}

case unit-interpolate-below-x {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    fails {gelda::table::interpolate $surface -0.001 0.5} "*outside the table*"
}

case unit-interpolate-past-y {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    fails {gelda::table::interpolate $surface 1 1.001} "*y = 1.001 lies outside*"
}

case unit-interpolate-log-of-zero {
    set surface [gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 1e-6} vgs_v vds_v value]
    fails {gelda::table::interpolate $surface 0.2 0.5 1} "*logarithm*"
}

case unit-surface-hole {
    fails {gelda::table::surface [gelda::table::read tests/cases/table_hole.csv] {l_m 1e-6} vgs_v vds_v value} "*no point*"
}

case unit-surface-no-rows {
    fails {gelda::table::surface [gelda::table::read tests/cases/table_good.csv] {l_m 2e-6} vgs_v vds_v value} "*no rows*"
}

# NGSPICE DATA
case unit-data-read {
    set handle [open tests/cases/data_good.data]
    set rows [gelda::batch::columns [read $handle] 3]
    close $handle
    check {[llength $rows] == 2 && [lindex $rows 1 2] == 2.1e-5} "rows $rows"
}

foreach {name file pattern} {
    unit-data-short data_short.data "*2 fields, expected 3*"
    unit-data-nan data_nan.data "*not numeric*"
    unit-data-empty data_empty.data "*no data rows*"
} {
    case $name [list fails [list gelda::batch::columns [gelda::batch::slurp tests/cases/$file] 3] $pattern]
}

# BATCH RUNS
proc tiny_deck {control} {
    return "* tiny\nv1 a 0 1\nr1 a 0 1k\n.control\n$control\n.endc\n.end\n"
}

case unit-batch-data {
    set results [gelda::batch::run [gelda::kit::load sky130] build/tests/batch_good \
        [dict create one [tiny_deck "set wr_singlescale\nop\nwrdata one.data i(v1)"]] 1]
    set rows [gelda::batch::columns [dict get $results one data] 2]
    check {[near [lindex $rows 0 1] -1e-3 1e-12]} "current read as [lindex $rows 0 1]"
}

case unit-batch-error-line {
    fails {gelda::batch::run [gelda::kit::load sky130] build/tests/batch_error \
        [dict create one [tiny_deck "op\nwrdata one.data v(nowhere)"]] 1} "*one: Error*"
}

case unit-batch-missing-include {
    fails {gelda::batch::run [gelda::kit::load sky130] build/tests/batch_include \
        [dict create one "* tiny\n.include /nonexistent/models.spice\nv1 a 0 1\n.end\n"] 1} "*ngspice failed*"
}

case unit-batch-no-workers {
    fails {gelda::batch::run [gelda::kit::load sky130] build/tests/batch_none [dict create one [tiny_deck op]] 0} \
        "*positive integer*"
}
