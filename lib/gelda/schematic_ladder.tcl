namespace eval gelda::schematic::ladder {
    variable nodes {VREFN V1 V2 V3 V4 V5 V6 V7 VREFP} ;# bottom of the string first
    variable ports {VREFP in VREFN in V1 out V2 out V3 out V4 out V5 out V6 out V7 out VSS inout}
    variable library sky130A/libs.tech/xschem/sky130_fd_pr
    variable header {v {xschem version=3.4.7 file_version=1.2}}
}

# SIZES
proc gelda::schematic::ladder::positive {value name} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || !($value > 0)} {
        error "$name must be a positive number, got '$value'"
    }
    return $value
}

proc gelda::schematic::ladder::whole {value name least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$name must be a whole number of at least $least, got '$value'"
    }
    return $value
}

# Length in um for the symbol's L, to 1 nm and without trailing zeros (6.571, 8).
proc gelda::schematic::ladder::microns {metres name} {
    set text [string trimright [string trimright [format %.3f [expr {$metres * 1e6}]] 0] .]
    if {$text eq "" || $text == 0} {
        error "$name of $metres m rounds to zero"
    }
    return $text
}

# The ladder section of a sizes dict, checked. The model must be a fixed-width device whose
# name gives the width in um (1p41 for 1.41 um) and whose symbol is in the kit's library.
proc gelda::schematic::ladder::check {sizes} {
    variable library
    variable nodes
    if {[catch {dict size $sizes}]} {
        error "ladder sizes are not a JSON object"
    }
    if {[dict exists $sizes kit] && [dict get $sizes kit] ne "sky130"} {
        error "ladder schematic is drawn for sky130, sizes are for kit '[dict get $sizes kit]'"
    }
    if {![dict exists $sizes ladder]} {
        error "sizes have no ladder section"
    }
    set ladder [dict get $sizes ladder]
    if {[catch {dict size $ladder}]} {
        error "ladder section is not an object"
    }
    foreach key {model width segments dummies} {
        if {![dict exists $ladder $key]} {
            error "ladder section has no $key"
        }
    }

    set model [dict get $ladder model]
    if {![regexp {^sky130_fd_pr__(res_xhigh_po_(\d+)p(\d+))$} $model -> symbol whole fraction]} {
        error "ladder model '$model' is not a fixed-width sky130_fd_pr__res_xhigh_po device"
    }
    set width [positive [dict get $ladder width] "ladder width"]
    if {abs($width - "$whole.$fraction" * 1e-6) > 1e-9} {
        error "ladder width $width m does not match $model"
    }
    set path [file join [gelda::kit::root] $library $symbol.sym]
    if {![file isfile $path]} {
        error "no xschem symbol $path for $model"
    }

    set segments [dict get $ladder segments]
    if {[catch {llength $segments} count] || $count != [llength $nodes] - 1} {
        error "ladder must have [expr {[llength $nodes] - 1}] segments, got '$segments'"
    }
    set checked {}
    set index 0
    foreach segment $segments {
        incr index
        if {[catch {dict size $segment}] || ![dict exists $segment strips] || ![dict exists $segment length]} {
            error "ladder segment $index needs strips and length, got '$segment'"
        }
        lappend checked [dict create \
            strips [whole [dict get $segment strips] "segment $index strips" 1] \
            length [microns [positive [dict get $segment length] "segment $index length"] "segment $index length"]]
    }
    whole [dict get $ladder dummies] "ladder dummies" 1
    return [dict create symbol $symbol segments $checked]
}

# TEXTS
proc gelda::schematic::ladder::label {name x y flip net} {
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=$name sig_type=std_logic lab=$net}"
}

# Every strip of segment i is a resistor from node i (M) up to node i + 1 (P), with its
# substrate terminal on VSS. Strips stand in one row a segment, top segment uppermost.
proc gelda::schematic::ladder::schematic {ladder note} {
    variable header
    variable nodes
    variable ports
    set symbol [dict get $ladder symbol]
    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {LADDER} 0 -120 0 0 0.6 0.6 {}" \
        "T {PORTS} -600 -120 0 0 0.6 0.6 {}" \
        "T {$note} -600 -300 0 0 0.4 0.4 {}"]

    set labels 0
    set index 0
    foreach segment [dict get $ladder segments] {
        set low [lindex $nodes $index]
        set high [lindex $nodes $index+1]
        incr index
        set y [expr {200 * ([llength $nodes] - 1 - $index)}]
        for {set strip 1} {$strip <= [dict get $segment strips]} {incr strip} {
            set x [expr {120 * $strip}]
            lappend lines "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 \{name=r${index}_$strip" \
                "L=[dict get $segment length]" "model=$symbol" "spiceprefix=X" "mult=1" "\}"
            lappend lines [label l[incr labels] $x [expr {$y - 30}] 1 $high]
            lappend lines [label l[incr labels] $x [expr {$y + 30}] 1 $low]
            lappend lines [label l[incr labels] [expr {$x - 20}] $y 0 VSS]
        }
    }

    set index 0
    foreach {port direction} $ports {
        set pin [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {devices/$pin.sym} -500 [expr {40 * $index}] 0 0 {name=p[incr index] lab=$port}"
    }
    return [join $lines \n]\n
}

# VREFP and VREFN on the left, taps on the right with V7 uppermost, VSS below.
proc gelda::schematic::ladder::symbol {note} {
    variable header
    variable ports
    set lines [list $header "G {}" "K \{type=subcircuit" {format="@name @pinlist @symname"} \
        {template="name=x1"} "\}" "V {}" "S {}" "E {}"]
    set places [dict create VREFP {left -60} VREFN {left 60} VSS {bottom 0}]
    for {set tap 1} {$tap <= 7} {incr tap} {
        dict set places V$tap [list right [expr {80 - 20 * $tap}]]
    }

    set boxes {}
    set texts {}
    foreach {port direction} $ports {
        lassign [dict get $places $port] side offset
        switch $side {
            left {
                lappend lines "L 4 -150 $offset -130 $offset {}"
                lappend boxes "B 5 -152.5 [expr {$offset - 2.5}] -147.5 [expr {$offset + 2.5}] {name=$port dir=$direction}"
                lappend texts "T {$port} -125 [expr {$offset - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                lappend lines "L 4 130 $offset 150 $offset {}"
                lappend boxes "B 5 147.5 [expr {$offset - 2.5}] 152.5 [expr {$offset + 2.5}] {name=$port dir=$direction}"
                lappend texts "T {$port} 125 [expr {$offset - 6}] 0 1 0.2 0.2 {}"
            }
            bottom {
                lappend lines "L 4 $offset 90 $offset 110 {}"
                lappend boxes "B 5 [expr {$offset - 2.5}] 107.5 [expr {$offset + 2.5}] 112.5 {name=$port dir=$direction}"
                lappend texts "T {$port} [expr {$offset + 4}] 74 0 0 0.2 0.2 {}"
            }
        }
    }
    lappend lines "L 4 -130 -90 130 -90 {}" "L 4 130 -90 130 90 {}" "L 4 -130 90 130 90 {}" \
        "L 4 -130 -90 -130 90 {}" {*}$boxes {*}$texts \
        "T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}" \
        "T {@name} 135 -110 0 0 0.2 0.2 {}" \
        "T {$note} -150 130 0 0 0.2 0.2 {hide=instance}"
    return [join $lines \n]\n
}

# WRITE
# Both texts are made before either file is written, so bad sizes leave both files as they were.
proc gelda::schematic::ladder::texts {sizes schematic symbol {command "gelda write sky130"}} {
    # The note goes into an xschem text object, which ends at the first brace.
    if {[regexp {[\{\}\\\n]} $command]} {
        error "command '$command' holds a brace, backslash or line break"
    }
    set ladder [check $sizes]
    set note "generated by '$command' from the ladder sizes, do not edit"
    set texts [list $schematic [schematic $ladder $note] $symbol [symbol $note]]
    return $texts
}

proc gelda::schematic::ladder::write {sizes schematic symbol {command "gelda write sky130"}} {
    gelda::write::save [texts $sizes $schematic $symbol $command]
    return [list $schematic $symbol]
}
