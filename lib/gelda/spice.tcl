namespace eval gelda::spice {}

# NUMBERS
# ngspice prints plain reals, with an exponent or with a scale suffix in some echo forms.
proc gelda::spice::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a number: '$text'"
}

# FIGURES
# Every requested name must be printed exactly once as 'name = number'. An 'error:' line
# from the deck voids the whole output, so a failed search never reads as a figure.
proc gelda::spice::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line]} {
            error "ngspice reported: $line"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[string trim $rest] ne ""} {
            error "garbled line for $name: '$line'"
        }
        if {[dict exists $found $name]} {
            error "$name printed more than once"
        }
        dict set found $name [number $value]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name not printed"
        }
    }
    return $found
}

# BATCH RUN
# Writes the deck as NAME.sp in its own folder and returns what ngspice printed. The exit
# code is not trusted: callers read figures, and a missing figure fails there.
proc gelda::spice::run {folder name deck} {
    file mkdir $folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle $deck
    close $handle
    catch {exec sh -c "cd [list $folder] && ngspice -b [list $name.sp] 2>&1"} output
    return $output
}
