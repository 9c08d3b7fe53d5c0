namespace eval gelda::agree {
    variable tolerance 0.25
    variable needed 4
}

# VARIANTS
# The study's offset targets in V, one variant a line: name and target.
proc gelda::agree::variants {kitname {path {}}} {
    if {$path eq ""} {
        set path [file join design $kitname variants.txt]
    }
    if {![file exists $path]} {
        error "no variants file $path"
    }
    set lines [split [gelda::batch::slurp $path] \n]
    set variants [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != 2 || ![regexp {^v[0-9]+$} [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || [lindex $line 1] <= 0
                || [lindex $line 1] > 0.1} {
            error "garbled line in $path: '$line'"
        }
        lassign $line name target
        if {[dict exists $variants $name]} {
            error "variant $name stands twice in $path"
        }
        dict set variants $name $target
    }
    if {[dict size $variants] != 5} {
        error "$path names [dict size $variants] variants, the study needs five"
    }
    return $variants
}

# Sizes, predictions and views of every variant, each in build/KIT/variants/NAME.
proc gelda::agree::prepare {kitname} {
    set names {}
    dict for {name target} [variants $kitname] {
        set folder [file join build $kitname variants $name]
        file delete -force $folder
        puts "variant $name, offset target [format %.3f [expr {$target * 1e3}]] mV"
        gelda::size::run $kitname -target $target -out $folder -stage no
        gelda::write::run $kitname -sizes [file join $folder sizes.json] -out $folder
        lappend names $name
    }
    set handle [open [file join build $kitname variants names] w]
    puts $handle [join $names \n]
    close $handle
    return $names
}

# MEASURED FIGURES
# Each variant's target and sizes with the offset sigma and area that signoff measured at the
# mismatch corner. make agreement copies signoff's table of each variant into the variant's
# folder, because signoff's own folders stay out of the copies in which it plants faults.
proc gelda::agree::measured_folders {kitname folder} {
    set measured [dict create]
    dict for {name target} [variants $kitname] {
        set path [file join $folder $name]
        set values [file join $path values.csv]
        set sizes [read_sizes [file join $path sizes.json]]
        dict set measured $name [dict create target $target sizes [dict filter $sizes key pair capacitor] \
            sigma [expr {1e-3 * [gelda::prove::signoff_value $values offset_v4 layout]}] \
            area [gelda::prove::signoff_value $values area layout]]
    }
    return $measured
}

# The same from a study record that gelda agree wrote, so that the comparison runs on a clone
# where make agreement has not run.
proc gelda::agree::measured_record {kitname path} {
    set record [gelda::batch::json $path "study record"]
    if {![dict exists $record kit] || [dict get $record kit] ne $kitname} {
        error "$path is not a study record of $kitname"
    }
    set measured [dict create]
    dict for {name target} [variants $kitname] {
        foreach key {target sizes sigma area} {
            if {![dict exists $record variants $name $key]} {
                error "$path has no variants.$name.$key"
            }
        }
        set entry [dict get $record variants $name]
        foreach key {target sigma area} {
            set value [dict get $entry $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "variants.$name.$key of $path is not a positive number: '$value'"
            }
        }
        if {abs([dict get $entry target] / $target - 1) > 1e-6} {
            error [format "%s holds %s for a target of %g V, the variants file for %g V" $path $name \
                [dict get $entry target] $target]
        }
        set sizes [dict get $entry sizes]
        complete $sizes "variants.$name.sizes of $path"
        dict set measured $name [dict create target $target sizes $sizes \
            sigma [dict get $entry sigma] area [dict get $entry area]]
    }
    return $measured
}

# COMPARISON
# Each variant's sizes, as measured, are predicted again by the tool as it stands, at the
# mismatch corner where signoff measured them. A variant agrees when both its offset sigma and
# its area lie within the tolerance of the measured ones.
proc gelda::agree::compare {kitname measured} {
    set context [gelda::size::context $kitname [file join tables $kitname]]
    set corner [dict get $context kit mismatch_corner]
    set records {}
    dict for {name entry} $measured {
        dict with entry {}
        set predicted [gelda::size::predict $context $sizes]
        set predicted_sigma [dict get $predicted offset_corners $corner sigma]
        set offset_ratio [expr {$predicted_sigma / $sigma}]
        set area_ratio [expr {[dict get $predicted area_um2] / $area}]
        set agrees [agrees $offset_ratio $area_ratio]
        lappend records [dict create name $name target $target sizes $sizes \
            predicted_sigma $predicted_sigma sigma $sigma offset_ratio $offset_ratio \
            predicted_area [dict get $predicted area_um2] area $area area_ratio $area_ratio agrees $agrees]
    }
    return $records
}

proc gelda::agree::agrees {offset_ratio area_ratio} {
    variable tolerance
    foreach ratio [list $offset_ratio $area_ratio] {
        if {![string is double -strict $ratio] || [catch {expr {$ratio > 0}} positive] || !$positive} {
            error "ratio '$ratio' is not a positive number"
        }
    }
    return [expr {abs($offset_ratio - 1) <= $tolerance + 1e-12 && abs($area_ratio - 1) <= $tolerance + 1e-12}]
}

# The count of variants that agree, or a failure below the number needed.
proc gelda::agree::agreeing {records} {
    set count 0
    foreach record $records {
        incr count [dict get $record agrees]
    }
    return $count
}

proc gelda::agree::verdict {records} {
    variable tolerance
    variable needed
    set agreeing [agreeing $records]
    if {$agreeing < $needed} {
        error "agreement fails: $agreeing of [llength $records] variants agree within [expr {round($tolerance * 100)}] %, $needed needed"
    }
    return $agreeing
}

proc gelda::agree::read_sizes {path} {
    if {![file exists $path]} {
        error "no sizes $path; run 'make agreement' first"
    }
    set sizes [gelda::batch::json $path sizes]
    complete $sizes $path
    return $sizes
}

proc gelda::agree::complete {sizes where} {
    foreach key {{pair finger_width} {pair length} {pair fingers} {pair units} {capacitor side}
            {capacitor units} {pair model} {capacitor model}} {
        if {[catch {dict exists $sizes {*}$key} found] || !$found} {
            error "$where has no [join $key .]"
        }
    }
}

# The worst offset prediction error over the variants, either way.
proc gelda::agree::error_of {records} {
    set pairs [lmap record $records {
        list [dict get $record name] [expr {abs([dict get $record offset_ratio] - 1)}]
    }]
    return [gelda::size::greatest $pairs]
}

proc gelda::agree::table {records} {
    set lines [list "| variant | target, mV | pair a side | plates | predicted sigma, mV | measured sigma, mV | ratio | predicted area, um2 | measured area, um2 | ratio | agrees |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach record $records {
        dict with record {
            set pair [format "4 x %d x %.2f um / %.2f um" [dict get $sizes pair fingers] \
                [expr {[dict get $sizes pair finger_width] * 1e6}] [expr {[dict get $sizes pair length] * 1e6}]]
            set plates [format "4 x %.1f um" [expr {[dict get $sizes capacitor side] * 1e6}]]
            lappend lines [format "| %s | %.2f | %s | %s | %.3f | %.3f | %.3g | %.1f | %.1f | %.4g | %s |" \
                $name [expr {$target * 1e3}] $pair $plates [expr {$predicted_sigma * 1e3}] \
                [expr {$sigma * 1e3}] $offset_ratio $predicted_area $area $area_ratio \
                [expr {$agrees ? "yes" : "no"}]]
        }
    }
    return [join $lines \n]
}

proc gelda::agree::run {kitname args} {
    variable tolerance
    variable needed
    set options [dict merge [list -out [file join design $kitname] -variants [file join build $kitname variants]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-out -variants -record}} {
            error "unknown option '$key' (known: -out, -variants, -record)"
        }
    }
    set out [file join [dict get $options -out] agreement.json]
    if {[dict exists $options -record]} {
        if {[dict exists $args -variants]} {
            error "-record and -variants exclude each other"
        }
        if {[file normalize [dict get $options -record]] eq [file normalize $out]} {
            error "-record [dict get $options -record] would be overwritten by its own comparison"
        }
        set measured [measured_record $kitname [dict get $options -record]]
    } else {
        set measured [measured_folders $kitname [dict get $options -variants]]
    }
    set records [compare $kitname $measured]
    set table [table $records]
    puts $table
    lassign [error_of $records] worst error
    set agreeing [agreeing $records]
    puts [format "%d of %d variants agree within %.0f %%; worst offset prediction error %.3f (%s)" \
        $agreeing [llength $records] [expr {$tolerance * 100}] $error $worst]
    set variants [dict create]
    foreach record $records {
        dict set variants [dict get $record name] [dict filter $record key target sizes predicted_sigma \
            sigma offset_ratio predicted_area area area_ratio agrees]
    }
    set record [dict create generated "[concat gelda agree $kitname $args]; do not edit" kit $kitname \
        offset_error $error worst $worst agreeing $agreeing variants $variants]
    gelda::size::save $out [gelda::size::json $record [record_objects [dict keys $variants]]]
    verdict $records
    return $records
}

# The keys of a study record that hold records, for gelda::size::json.
proc gelda::agree::record_objects {names} {
    set objects {variants}
    foreach name $names {
        lappend objects variants/$name variants/$name/sizes variants/$name/sizes/pair \
            variants/$name/sizes/capacitor
    }
    return $objects
}

# A figure of a signoff report, such as gelda_comp.area_um2.
proc gelda::agree::figure {path name} {
    set report [gelda::batch::json $path "signoff report"]
    if {![dict exists $report figures $name]} {
        error "$path has no figure $name"
    }
    set value [dict get $report figures $name]
    if {![string is double -strict $value]} {
        error "figure $name of $path is not a number: '$value'"
    }
    return $value
}
