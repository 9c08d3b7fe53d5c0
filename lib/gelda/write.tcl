namespace eval gelda::write {
    variable folder [file normalize [file join [file dirname [info script]] templates]]
    variable divisions 16 ;# breaks at FS sin(i pi/16) on the rising quarter
    variable units 4 ;# unit devices a side in the schematic
    variable offset {window 10e-3 steps 9}
    variable agreement {break 4 window 25e-3 steps 10}

    # Each written file, its template and where it goes without -out. A file that needs a
    # section of the sizes is written only where the sizes hold it.
    variable files {
        gelda_comp.sch {template gelda_comp.sch place design}
        gelda_comp.sym {template gelda_comp.sym place design}
        offset.spice {template offset.spice place benches}
        agreement_offset.spice {template offset.spice place benches}
        decision.spice {template decision.spice place benches}
        mux.spice {template mux.spice place benches}
        supply.spice {template supply.spice place benches}
        offset_source.spice {template offset_source.spice place benches needs mux}
    }
    variable cells {
        ladder gelda::schematic::ladder::texts
        mux gelda::schematic::mux::texts
    }
}

# BREAKS
# Indices of the break voltages on the curve, every i with 0 < i pi/divisions < pi/2.
proc gelda::write::breaks {} {
    variable divisions
    set breaks {}
    for {set index 1} {2 * $index < $divisions} {incr index} {
        lappend breaks $index
    }
    return $breaks
}

# NUMBERS
# Lengths in the schematic's unit, rounded to 1 nm and without trailing zeros (8, 0.5, 0.42).
proc gelda::write::length {kit metres name} {
    set text [format %.3f [expr {$metres / [dict get $kit length_unit]}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "" || $text == 0} {
        error "$name of $metres m rounds to zero"
    }
    return $text
}

# FS as the kit writes it, with a decimal point (1.0, 0.8).
proc gelda::write::decimal {value} {
    set text [format %g $value]
    if {[string is integer -strict $text]} {
        append text .0
    }
    return $text
}

# SIZES FILE
proc gelda::write::field {sizes path key} {
    set node $sizes
    foreach name [split $key .] {
        if {[catch {dict exists $node $name} found] || !$found} {
            error "sizes file $path has no $key"
        }
        set node [dict get $node $name]
    }
    return $node
}

proc gelda::write::positive {sizes path key} {
    set value [field $sizes $path $key]
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$key in $path must be a positive number, got '$value'"
    }
    return $value
}

proc gelda::write::count {sizes path key} {
    set value [field $sizes $path $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "$key in $path must be a positive whole number, got '$value'"
    }
    return $value
}

# Pair and capacitor sizes in metres. The template draws one kit device for each, and exactly
# four units a side.
proc gelda::write::sizes {kit path} {
    variable units
    package require json
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }
    set text [gelda::batch::slurp $path]
    if {[string index [string trimleft $text] 0] ne "\{" || ![json::validate $text]
            || [catch {json::json2dict $text} sizes]} {
        error "sizes file $path is not a JSON object"
    }
    set name [dict get $kit name]
    if {[field $sizes $path kit] ne $name} {
        error "sizes file $path is for kit '[field $sizes $path kit]', not $name"
    }
    if {[field $sizes $path cell] ne "gelda_comp"} {
        error "sizes file $path is for cell '[field $sizes $path cell]', not gelda_comp"
    }
    foreach {key model} [list pair.model [dict get $kit transistors nfet model] \
            capacitor.model [dict get $kit capacitor model]] {
        if {[field $sizes $path $key] ne $model} {
            error "$key in $path is '[field $sizes $path $key]', but the $name schematic draws $model"
        }
    }
    foreach key {pair.units capacitor.units} {
        set value [count $sizes $path $key]
        if {$value != $units} {
            error "$key in $path is $value, but the schematic draws $units units a side"
        }
    }
    set width [expr {[count $sizes $path pair.fingers] * [positive $sizes $path pair.finger_width]}]
    return [dict create pair_width $width pair_length [positive $sizes $path pair.length] \
        capacitor_side [positive $sizes $path capacitor.side] record $sizes]
}

# STAGE CELLS
# The ladder's and the mux's schematic and symbol, where the sizes hold those cells.
proc gelda::write::cells {kit sizes command out} {
    variable cells
    set place $out
    if {$place eq ""} {
        set place [file join design [dict get $kit name]]
    }
    set texts {}
    dict for {cell writer} $cells {
        if {[dict exists $sizes $cell]} {
            lappend texts {*}[$writer $sizes [file join $place $cell.sch] [file join $place $cell.sym] $command]
        }
    }
    return $texts
}

proc gelda::write::save {texts} {
    foreach {path text} $texts {
        file mkdir [file dirname $path]
        set handle [open $path w]
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
        close $handle
    }
}

# OFFSET BENCH
# The bench loops over consecutive breaks, so one break or a run of them. SECOND_BREAK is the
# index where the search starts to extrapolate, past the loop for a single break.
proc gelda::write::offset_values {breaks window steps} {
    set curve [breaks]
    if {![llength $breaks]} {
        error "no break voltages for the offset bench"
    }
    set first [lindex $breaks 0]
    set previous ""
    foreach index $breaks {
        if {$index ni $curve} {
            error "V$index is not a break of the curve (V[lindex $curve 0] to V[lindex $curve end])"
        }
        if {$previous ne "" && $index != $previous + 1} {
            error "the offset bench needs consecutive breaks, got '$breaks'"
        }
        set previous $index
    }
    if {![string is double -strict $window] || $window <= 0} {
        error "bisection window must be a positive number of volts, got '$window'"
    }
    if {![string is integer -strict $steps] || $steps < 1 || $steps > 20} {
        error "bisection steps must be a whole number from 1 to 20, got '$steps'"
    }
    return [dict create FIRST_BREAK $first SECOND_BREAK [expr {$first + 1}] \
        LAST_BREAK [lindex $breaks end] WINDOW [format %ge-3 [expr {$window * 1e3}]] \
        STEPS $steps CELLS [expr {2 ** $steps}]]
}

# SOURCE BENCH
# The reference selectors of the source bench are sized as the mux's selector, width over all
# fingers as the mux schematic writes it.
proc gelda::write::selector_values {kit record} {
    set mux [gelda::schematic::mux::sizes $record]
    set selector [dict get $mux selector]
    set fingers [dict get $selector fingers]
    set values [dict create SELECTOR_FINGERS $fingers \
        NFET [dict get $record mux nfet] PFET [dict get $record mux pfet]]
    foreach {name size} [list SELECTOR_NW [expr {$fingers * [dict get $selector nwidth]}] \
            SELECTOR_PW [expr {$fingers * [dict get $selector pwidth]}] \
            SELECTOR_NL [dict get $mux nlength] SELECTOR_PL [dict get $mux plength]] {
        dict set values $name [length $kit [expr {$size * 1e-6}] "selector $name"]
    }
    return $values
}

# TEMPLATES
# Every placeholder %NAME% must have a value, and every template says once who wrote it.
proc gelda::write::render {path values} {
    set text [gelda::batch::slurp $path]
    if {[regexp -all {%GENERATED%} $text] != 1} {
        error "template $path must hold %GENERATED% exactly once"
    }
    set map {}
    dict for {name value} $values {
        lappend map %$name% $value
    }
    set text [string map $map $text]
    if {[regexp {%[A-Z_]+%} $text placeholder]} {
        error "template $path has no value for $placeholder"
    }
    return $text
}

# WRITE
# Everything is read, checked and rendered before the first file is written, so a bad input
# leaves every file as it was. The generated line names -sizes only when it was given, so a
# copy written elsewhere with -out matches the committed file.
proc gelda::write::run {name args} {
    variable folder
    variable files
    variable offset
    variable agreement
    variable divisions
    set kit [gelda::kit::load $name]
    if {[llength $args] % 2} {
        error "options must come in pairs, got '$args'"
    }
    foreach key [dict keys $args] {
        if {$key ni {-sizes -out}} {
            error "unknown option '$key' (known: -sizes, -out)"
        }
    }
    set options [dict merge [list -sizes [file join design $name sizes.json] -out ""] $args]
    set templates [file join $folder $name]
    if {![file isdirectory $templates]} {
        error "no templates for kit $name in [file join lib gelda templates $name]"
    }
    # The command goes into an xschem text object, which ends at the first brace.
    set command "gelda write $name"
    if {[dict exists $args -sizes]} {
        if {[regexp {[\{\}\\\n]} [dict get $args -sizes]]} {
            error "sizes path '[dict get $args -sizes]' holds a brace, backslash or line break"
        }
        append command " -sizes [dict get $args -sizes]"
    }

    set sizes [sizes $kit [dict get $options -sizes]]
    set common [dict create FS [decimal [dict get $kit fs]] DIVISIONS $divisions \
        PAIR_W [length $kit [dict get $sizes pair_width] "pair width"] \
        PAIR_L [length $kit [dict get $sizes pair_length] "pair length"] \
        CAP_SIDE [length $kit [dict get $sizes capacitor_side] "capacitor side"]]
    set benches [dict create \
        offset.spice [offset_values [breaks] [dict get $offset window] [dict get $offset steps]] \
        agreement_offset.spice [offset_values [list [dict get $agreement break]] \
            [dict get $agreement window] [dict get $agreement steps]]]
    if {[dict exists $sizes record mux]} {
        dict set benches offset_source.spice [dict merge \
            [offset_values [breaks] [dict get $offset window] [dict get $offset steps]] \
            [selector_values $kit [dict get $sizes record]] \
            [dict create CENTRE [expr {$divisions / 4}]]]
    }

    set texts {}
    dict for {file facts} $files {
        if {[dict exists $facts needs] && ![dict exists $sizes record [dict get $facts needs]]} {
            continue
        }
        set template [dict get $facts template]
        set values [dict merge $common [dict create GENERATED \
            "generated by '$command' from [file join lib gelda templates $name $template], do not edit"]]
        if {[dict exists $benches $file]} {
            set values [dict merge $values [dict get $benches $file]]
        }
        set out [dict get $options -out]
        if {$out eq ""} {
            set out [file join [dict get $facts place] $name]
        }
        lappend texts [file join $out $file] [render [file join $templates $template] $values]
    }

    lappend texts {*}[cells $kit [dict get $sizes record] $command [dict get $options -out]]

    save $texts
    return [dict keys $texts]
}
