# COMPARATOR SIZING
set limits signoff/stage1_sky130.limits.toml
set sized_context [gelda::size::context sky130 tables/sky130]
set drawn [gelda::size::sizes $sized_context 1e-6 2 4e-6 6e-6]

# SPECIFICATION
case unit-size-spec-offset {
    set limit [gelda::size::offset_limit $limits]
    check {[near [dict get $limit max] 2e-3 1e-12]} "offset bound [dict get $limit max], expected 2e-3 V"
    check {[dict get $limit samples] == 40} "sample count [dict get $limit samples]"
}

case unit-size-spec-garbled {
    fails {gelda::size::offset_limit tests/cases/size_spec_garbled.toml} "*size_spec_garbled.toml:*garbled line*"
}

case unit-size-spec-missing {
    fails {gelda::size::offset_limit tests/cases/no_such_spec.toml} "specification * not found"
}

case unit-size-spec-row-missing {
    fails {gelda::size::offset_limit tests/cases/size_spec_no_v5.toml} "*has no row offset_v5"
}

case unit-size-spec-counts {
    fails {gelda::size::offset_limit tests/cases/size_spec_counts.toml} "*differ in sample count*"
}

# BAND AND TARGET
# The 97.5 % point of chi-square with 39 degrees of freedom is 58.120, so the band's top is
# sqrt(58.120 / 39) = 1.2208.
case unit-size-band {
    set band [gelda::size::band 40]
    check {[near $band 1.2208 5e-4]} "band $band, expected 1.2208"
}

case unit-size-target {
    set target [gelda::size::target 2e-3 40 0.25]
    check {[near $target 1.3106e-3 1e-6]} "target $target, expected 1.3106e-3 V"
}

case unit-size-margin {
    check {[dict get [gelda::size::margin tests/cases/none.json] error] == 0.25} "no record must give 0.25"
    check {[dict get [gelda::size::margin tests/cases/size_agreement.json] error] == 0.18} "record not read"
    fails {gelda::size::margin tests/cases/size_agreement_garbled.json} "*is not JSON*"
    fails {gelda::size::margin tests/cases/size_agreement_negative.json} "*has no offset_error"
}

# TABLES
case unit-size-missing-table {
    fails {gelda::size::context sky130 tests/cases} "table tests/cases/gmid_nfet_tt.csv not found*"
}

case unit-size-nokit {
    fails {gelda::size::context nokit tables/sky130} "unknown kit 'nokit'*"
}

# OFFSET MODEL
# Hand calculation at the drawn sizes, tt: the pair term is A_VT / sqrt(W L) over alpha, with
# A_VT 4.862 mV um, W 32 um, L 1 um, and alpha = Cs / (Cs + Cgg + Cpar).
case unit-size-offset-hand {
    set offset [gelda::size::offset $sized_context tt $drawn]
    set cs [expr {4 * (2e-3 * 36e-12 + 1.5e-10 * 24e-6 + 4.5e-17)}]
    check {[near [dict get $offset cs] $cs 1e-18]} "Cs [dict get $offset cs], expected $cs"
    set alpha [expr {$cs / ($cs + [dict get $offset cgg] + [dict get $offset parasitic])}]
    check {[near [dict get $offset alpha] $alpha 1e-9]} "alpha [dict get $offset alpha], expected $alpha"
    set pair [expr {4.8624e-9 / sqrt(32e-6 * 1e-6) / $alpha}]
    check {abs([dict get $offset pair] / $pair - 1) < 0.01} "pair term [dict get $offset pair], expected about $pair"
    set sigma [expr {sqrt(pow([dict get $offset pair], 2) + pow([dict get $offset latch], 2) +
        pow([dict get $offset injection], 2))}]
    check {[near [dict get $offset sigma] $sigma 1e-12]} "sigma is not the root of the sum of the terms"
}

# Four times the gate area halves the pair term, less the fall of alpha with the larger gate.
case unit-size-offset-area {
    set small [gelda::size::sizes $sized_context 1e-6 1 4e-6 6e-6]
    set large [gelda::size::sizes $sized_context 2e-6 2 4e-6 6e-6]
    set ratio [expr {[dict get [gelda::size::offset $sized_context tt $small] pair] /
        [dict get [gelda::size::offset $sized_context tt $large] pair]}]
    check {$ratio > 1.5 && $ratio < 2.6} "pair terms of 16 um2 and 64 um2 differ by $ratio"
}

# SEARCH LIMITS
# The search's width is the least that meets the target: one finger grid step narrower fails.
case unit-size-search-tight {
    set found [gelda::size::search $sized_context 1.5e-3]
    set sizes [dict get $found sizes]
    check {[gelda::size::meets $sized_context $sizes 1.5e-3]} "the chosen sizes miss the target"
    set narrower $sizes
    dict set narrower pair finger_width [expr {[dict get $sizes pair finger_width] - 1e-8}]
    check {![gelda::size::meets $sized_context $narrower 1.5e-3]} "a narrower pair also meets the target"
}

case unit-size-meets-edge {
    set sigma [lindex [gelda::size::worst_offset $sized_context $drawn] 1]
    check {[gelda::size::meets $sized_context $drawn $sigma]} "sizes at the target must meet it"
    check {![gelda::size::meets $sized_context $drawn [expr {$sigma * (1 - 1e-9)}]]} "sizes just past the target must miss it"
}

case unit-size-decision-edge {
    set found [gelda::size::search $sized_context 1.5e-3]
    set time [lindex [gelda::size::worst_decision $sized_context [dict get $found sizes]] 1]
    set saved $gelda::size::decision_share
    set gelda::size::decision_share $time
    set again [gelda::size::search $sized_context 1.5e-3]
    set gelda::size::decision_share [expr {$time * (1 - 1e-9)}]
    set code [catch {gelda::size::search $sized_context 1.5e-3} other]
    set gelda::size::decision_share $saved
    check {[dict get $again sizes] eq [dict get $found sizes]} "a decision time at its share must pass"
    check {$code != 0 || [dict get $other sizes] ne [dict get $found sizes]} "a decision time just past its share must not pass"
}

case unit-size-target-unreachable {
    fails {gelda::size::search $sized_context 0.1e-3} "no size within the search meets*0.100 mV"
}

# COMMAND
case unit-size-options {
    fails {gelda::size::run sky130 -out build/tests/size/bad -colour red} "unknown option '-colour'*"
    fails {gelda::size::run sky130 -out build/tests/size/bad -target 2} "target '2' is not an offset sigma in V"
    fails {gelda::size::run sky130 -out build/tests/size/bad -spec tests/cases/size_spec_garbled.toml} "*garbled line*"
    fails {gelda::size::run sky130 -out build/tests/size/bad -tables tests/cases} "table * not found*"
    check {![file exists build/tests/size/bad]} "a failed sizing wrote files"
}

case unit-size-run {
    file delete -force build/tests/size/run
    set result [gelda::size::run sky130 -target 1.5e-3 -out build/tests/size/run]
    package require json
    set sizes [json::json2dict [gelda::batch::slurp build/tests/size/run/sizes.json]]
    set predicted [json::json2dict [gelda::batch::slurp build/tests/size/run/predicted.json]]
    check {[string match "gelda size sky130 *" [dict get $sizes generated]]} "sizes.json does not name its command"
    check {[dict get $sizes pair length] == [dict get $result sizes pair length]} "sizes.json differs from the result"
    foreach index {1 2 3 4 5 6 7} {
        check {[dict get $predicted offset_sigma v$index] <= 1.5e-3} "V$index predicted above the target"
    }
    check {[dict get $predicted area_um2] > 100 && [dict get $predicted area_um2] < 1e5} "area not in um2"
}
