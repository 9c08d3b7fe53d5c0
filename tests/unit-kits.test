# KIT FACTS
proc fresh_kit {name {folder {}}} {
    set saved $::gelda::kit::folder
    set ::gelda::kit::loaded [dict create]
    if {$folder ne {}} {
        set ::gelda::kit::folder [file normalize $folder]
    }
    set code [catch {gelda::kit::load $name} result]
    set ::gelda::kit::folder $saved
    set ::gelda::kit::loaded [dict create]
    return -code $code $result
}

case unit-kit-names {
    check {[gelda::kit::names] eq {sg13g2 sky130}} "kits [gelda::kit::names]"
}

case unit-kit-corners {
    foreach name {sky130 sg13g2} {
        set kit [fresh_kit $name]
        check {[llength [dict keys [dict get $kit corners]]] == 4} "$name corners"
        check {"tt" in [dict keys [dict get $kit corners]]} "$name has no tt"
    }
}

case unit-kit-unknown {
    fails {fresh_kit nokit} "unknown kit 'nokit' (known: sg13g2, sky130)"
}

case unit-kit-missing-key {
    fails {fresh_kit nokit tests/cases/kits} "kit nokit does not set transistors"
}

case unit-kit-missing-library {
    set saved [gelda::kit::root]
    set ::env(PDK_ROOT) [file normalize build/tests/nopdk]
    set code [catch {fresh_kit sky130} message]
    set ::env(PDK_ROOT) $saved
    check {$code == 1 && [string match "*model library*not found*" $message]} "no library: $message"
}

case unit-kit-unknown-corner {
    fails {gelda::kit::corner [fresh_kit sky130] ff_cold} "*no corner 'ff_cold'*"
}

case unit-kit-models-sky130 {
    set text [gelda::kit::corner_models [fresh_kit sky130] ss_cold 1]
    check {[string match "*MC_MM_SWITCH=1*" $text]} "mismatch not switched on"
    check {[string match "*parameters_fet_ss.spice*" $text] && [string match "*res_high__cap_high.spice*" $text]} \
        "ss_cold pieces: $text"
    foreach line [split $text \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            check {[file exists $path]} "$path missing"
        }
    }
}

case unit-kit-models-sg13g2 {
    set text [gelda::kit::corner_models [fresh_kit sg13g2] ff_cold]
    check {[string match "*mos_ff\n*" $text] && [string match "*res_bcs\n*" $text] && [string match "*cap_bcs" $text]} \
        "ff_cold sections: $text"
}

case unit-kit-sizes {
    check {[gelda::kit::size [fresh_kit sky130] 5e-6 0.15e-6] eq "w=5 l=0.15"} "sky130 sizes in um"
    check {[gelda::kit::size [fresh_kit sg13g2] 5e-6 0.13e-6] eq "w=5e-06 l=1.3e-07"} "sg13g2 sizes in m"
}

# COMMAND
case unit-characterise-nokit {
    file delete -force build/tests/nokit
    set code [catch {exec tclsh gelda characterise nokit -out build/tests/nokit -runs build/tests/nokit_runs} message]
    check {$code == 1} "gelda characterise nokit did not fail"
    check {[string match "*unknown kit 'nokit'*" $message]} "message: $message"
    check {![file exists build/tests/nokit] && ![file exists build/tests/nokit.new] && ![file exists build/tests/nokit_runs]} \
        "nokit wrote something"
}

case unit-characterise-unknown-part {
    fails {gelda::characterise::run sky130 -parts {gmid noise} -out build/tests/parts} "unknown part 'noise'*"
    check {![file exists build/tests/parts]} "an unknown part wrote a folder"
}

case unit-characterise-unknown-option {
    fails {gelda::characterise::run sky130 -wokers 2 -out build/tests/option} "unknown option '-wokers'*"
    check {![file exists build/tests/option]} "an unknown option wrote a folder"
}

case unit-characterise-odd-options {
    fails {gelda::characterise::run sky130 -workers} "*pairs*"
}

case unit-characterise-workers {
    fails {gelda::characterise::run sky130 -workers 0 -out build/tests/workers} "*positive integer*"
}

# A part that fails leaves the tables that were there before untouched.
case unit-characterise-failed-part {
    set out build/tests/kept
    file delete -force $out $out.new
    file mkdir $out
    gelda::batch::write $out/marker.csv "kept\n"
    rename gelda::capacitor::characterise saved_capacitor
    proc gelda::capacitor::characterise {args} {
        error "planted failure"
    }
    set code [catch {gelda::characterise::run sky130 -parts {gmid capacitor} -out $out \
        -runs build/tests/kept_runs -workers 2} message]
    rename gelda::capacitor::characterise {}
    rename saved_capacitor gelda::capacitor::characterise
    check {$code == 1 && [string match "capacitor: planted failure" $message]} "message: $message"
    check {[glob -nocomplain -tails -directory $out *] eq {marker.csv} && ![file exists $out.new]} \
        "failed run changed $out: [glob -nocomplain -tails -directory $out *]"
}
