namespace eval gelda::characterise {
    variable parts {gmid pelgrom resistor switch capacitor}
}

# CHARACTERISATION
# Runs every part's decks for a kit and writes its tables into a fresh folder beside the target,
# which replaces the target only when every part has succeeded. An unknown kit fails before
# anything is written.
proc gelda::characterise::run {name args} {
    variable parts
    set kit [gelda::kit::load $name]
    if {[llength $args] % 2} {
        error "options must come in pairs, got '$args'"
    }
    foreach key [dict keys $args] {
        if {$key ni {-workers -out -runs -parts}} {
            error "unknown option '$key' (known: -workers, -out, -runs, -parts)"
        }
    }
    set options [dict merge [list -workers 2 -out [file join tables $name] \
        -runs [file join build $name characterise] -parts $parts] $args]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count must be a positive integer, got '$workers'"
    }
    foreach part [dict get $options -parts] {
        if {$part ni $parts} {
            error "unknown part '$part' (known: [join $parts {, }])"
        }
    }
    set out [dict get $options -out]
    set staging $out.new
    file delete -force $staging
    file mkdir $staging
    set command "gelda characterise $name"
    set times {}
    foreach part [dict get $options -parts] {
        set start [clock milliseconds]
        if {[catch {gelda::${part}::characterise $kit $command $staging \
                [file join [dict get $options -runs] $part] $workers} message details]} {
            file delete -force $staging
            return -options $details "$part: $message"
        }
        lappend times $part [expr {([clock milliseconds] - $start) / 1000.0}]
    }
    if {[lsort -unique [dict get $options -parts]] eq [lsort $parts]} {
        file delete -force $out
        file rename $staging $out
    } else {
        file mkdir $out
        foreach path [glob -nocomplain -directory $staging *] {
            file rename -force $path [file join $out [file tail $path]]
        }
        file delete -force $staging
    }
    return $times
}

# GM/ID PART
proc gelda::gmid::characterise {kit command out runs workers} {
    set jobs [dict create]
    foreach device [dict keys [dict get $kit transistors]] {
        foreach corner [dict keys [dict get $kit corners]] {
            dict set jobs gmid_${device}_$corner [deck $kit $device $corner]
            dict set jobs vt_${device}_$corner [threshold_deck $kit $device $corner]
        }
    }
    set results [gelda::batch::run $kit $runs $jobs $workers]
    set grid [grid $kit]
    set threshold_rows {}
    foreach device [dict keys [dict get $kit transistors]] {
        set facts [device $kit $device]
        foreach corner [dict keys [dict get $kit corners]] {
            set facts_corner [gelda::kit::corner $kit $corner]
            set rows [rows $kit $device [dict get $results gmid_${device}_$corner data]]
            gelda::table::write [file join $out gmid_${device}_$corner.csv] $command [list \
                "[dict get $facts model] at $corner ([dict get $facts_corner process], [dict get $facts_corner temp] C), W [format %g [expr {$::gelda::gmid::width * 1e6}]] um, source and bulk at 0" \
                "VGS and VDS are magnitudes, lookups interpolate in VGS and VDS at a length of the grid" \
                "Cdd is the sum of [join [dict get $facts cdd] {, }] as ngspice reports them"] \
                [columns] $rows
            foreach {length vt} [thresholds $kit $device [dict get $results vt_${device}_$corner data]] {
                lappend threshold_rows [list $device $corner $length [dict get $facts_corner vdd] $vt]
            }
        }
    }
    gelda::table::write [file join $out threshold.csv] $command [list \
        "VGS magnitude at which ID = $::gelda::gmid::square_current A * W / L, W [format %g [expr {$::gelda::gmid::width * 1e6}]] um, VDS magnitude at the corner's supply"] \
        {device corner l_m vds_v vt_v} $threshold_rows
}
