namespace eval gelda::schematic::mux {
    variable cell mux
    variable ports {
        VDD inout VSS inout VREFN in VREFP in V1 in V2 in V3 in V4 in V5 in V6 in V7 in
        D11M in S0 in S1 in S2 in S3 in VL out VH out
    }
    variable models {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    variable drivers {n nfet_01v8 p pfet_01v8} ;# select drivers, standard threshold
    variable kinds {selector extender bound dummy}

    # drawable range in um
    variable limits {
        nlength {0.15 10} plength {0.35 10} width {0.42 100} fingers {1 16}
    }
}

# SIZES
proc gelda::schematic::mux::entry {node key} {
    set here $node
    foreach name [split $key .] {
        if {[catch {dict exists $here $name} found] || !$found} {
            error "mux sizes have no $key"
        }
        set here [dict get $here $name]
    }
    return $here
}

# A length in metres, returned in um rounded to 1 nm. A value outside the range is taken as
# a wrong unit or a garbled entry.
proc gelda::schematic::mux::micron {node key range} {
    set value [entry $node $key]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "mux $key must be a number of metres, got '$value'"
    }
    set micron [expr {round($value * 1e9) / 1000.0}]
    lassign $range least most
    if {$micron < $least - 1e-9 || $micron > $most + 1e-9} {
        error "mux $key of $value m lies outside $least to $most um"
    }
    return $micron
}

proc gelda::schematic::mux::fingers {node key range} {
    set value [entry $node $key]
    lassign $range least most
    if {![string is integer -strict $value] || $value < $least || $value > $most} {
        error "mux $key must be a whole number from $least to $most, got '$value'"
    }
    return [expr {$value}]
}

# Returns the mux section in um: nlength, plength, and for each kind fingers, nwidth and
# pwidth (one finger each). The driver has one finger.
proc gelda::schematic::mux::sizes {sizes} {
    variable models
    variable kinds
    variable limits
    if {[catch {dict size $sizes}]} {
        error "mux sizes are not a dict"
    }
    set mux [entry $sizes mux]
    if {[catch {dict size $mux}]} {
        error "mux sizes: 'mux' is not an object"
    }
    dict for {device model} $models {
        if {[entry $mux $device] ne $model} {
            error "mux $device is '[entry $mux $device]', but the cell is drawn with $model"
        }
    }
    set result [dict create \
        nlength [micron $mux nlength [dict get $limits nlength]] \
        plength [micron $mux plength [dict get $limits plength]]]
    foreach kind $kinds {
        dict set result $kind [dict create \
            fingers [fingers $mux $kind.fingers [dict get $limits fingers]] \
            nwidth [micron $mux $kind.nwidth [dict get $limits width]] \
            pwidth [micron $mux $kind.pwidth [dict get $limits width]]]
    }
    dict set result driver [dict create fingers 1 \
        nwidth [micron $mux driver.nwidth [dict get $limits width]] \
        pwidth [micron $mux driver.pwidth [dict get $limits width]]]
    return $result
}

# NETLIST
# Each device is {name type drain gate source body width length fingers model}, width in um over
# all fingers, model the kit symbol's name. A transmission gate passes from a to b while its
# control is high.
proc gelda::schematic::mux::gate {name a b control complement size lengths {models {}}} {
    lassign $lengths nlength plength
    if {$models eq {}} {
        set models {n nfet_01v8_lvt p pfet_01v8_lvt}
    }
    set fingers [dict get $size fingers]
    set nwidth [expr {$fingers * [dict get $size nwidth]}]
    set pwidth [expr {$fingers * [dict get $size pwidth]}]
    return [list \
        [list ${name}_n n $a $control $b VSS $nwidth $nlength $fingers [dict get $models n]] \
        [list ${name}_p p $a $complement $b VDD $pwidth $plength $fingers [dict get $models p]]]
}

# An inverter of the given fingers of one size, sources on the rails.
proc gelda::schematic::mux::inverter {name input output size fingers lengths {models {}}} {
    lassign $lengths nlength plength
    if {$models eq {}} {
        set models {n nfet_01v8_lvt p pfet_01v8_lvt}
    }
    return [list \
        [list ${name}_n n $output $input VSS VSS [expr {$fingers * [dict get $size nwidth]}] \
            $nlength $fingers [dict get $models n]] \
        [list ${name}_p p $output $input VDD VDD [expr {$fingers * [dict get $size pwidth]}] \
            $plength $fingers [dict get $models p]]]
}

proc gelda::schematic::mux::devices {sizes} {
    variable drivers
    set lengths [list [dict get $sizes nlength] [dict get $sizes plength]]
    set devices {}

    # mux-side selectors and bound extenders
    foreach {name out low high kind} {
        selector1 r1 V1 V5 selector
        selector2 r2 V2 V6 selector
        selector3 r3 V3 V7 selector
        extender0 x0 VREFN V4 extender
        extender3 x3 V4 VREFP extender
    } {
        set size [dict get $sizes $kind]
        lappend devices {*}[gate ${name}_low $low $out d11mb D11M $size $lengths]
        lappend devices {*}[gate ${name}_high $high $out D11M d11mb $size $lengths]
    }

    # bound muxes with their charge dummies
    foreach load {VL VH} sources {{x0 r1 r2 r3} {r1 r2 r3 x3}} {
        set prefix [string tolower $load]
        foreach position {0 1 2 3} source $sources {
            lappend devices {*}[gate $prefix$position $source $load s${position}t s${position}b \
                [dict get $sizes bound] $lengths]
            lappend devices {*}[gate ${prefix}${position}_dummy $load $load s${position}b \
                s${position}t [dict get $sizes dummy] $lengths]
        }
    }

    # control drivers
    set driver [dict get $sizes driver]
    lappend devices {*}[inverter driver_d11m D11M d11mb $driver 1 $lengths]

    # Each select drives its switches through a true phase and a complement that must cross
    # together, because a dummy only cancels the charge of its switch when it turns on as the
    # switch turns off. The true phase passes two inverters and the complement a pass gate of
    # the least width and one inverter, and a cross-coupled pair of single fingers pulls the two
    # edges together. These devices are of standard threshold, because low-threshold inverters
    # leak about 0.6 uA each at ff_hot.
    variable limits
    set least [lindex [dict get $limits width] 0]
    set pass [dict create fingers 1 nwidth $least pwidth $least]
    foreach control {S0 S1 S2 S3} {
        set name driver_[string tolower $control]
        set net [string tolower $control]
        lappend devices {*}[inverter ${name}_input $control ${net}a $driver 2 $lengths $drivers]
        lappend devices {*}[inverter ${name}_true ${net}a ${net}t $driver 2 $lengths $drivers]
        lappend devices {*}[gate ${name}_pass $control ${net}p VDD VSS $pass $lengths $drivers]
        lappend devices {*}[inverter ${name}_complement ${net}p ${net}b $driver 2 $lengths $drivers]
        lappend devices {*}[inverter ${name}_hold_true ${net}b ${net}t $driver 1 $lengths $drivers]
        lappend devices {*}[inverter ${name}_hold_complement ${net}t ${net}b $driver 1 $lengths $drivers]
    }
    return $devices
}

# XSCHEM TEXT
proc gelda::schematic::mux::number {micron} {
    set text [format %.3f $micron]
    return [string trimright [string trimright $text 0] .]
}

proc gelda::schematic::mux::instance {device x y labels} {
    upvar 1 $labels count
    lassign $device name type drain gate source body width length fingers model
    # The pfet symbol has its source at the top, the nfet its drain.
    if {$type eq "n"} {
        set upper $drain
        set lower $source
    } else {
        set upper $source
        set lower $drain
    }
    set text "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name\n"
    append text "L=[number $length]\nW=[number $width]\nnf=$fingers\nmult=1\n"
    append text "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    append text "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    append text "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    append text "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    append text "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
    append text "model=$model\nspiceprefix=X\n}\n"
    foreach {dx dy flip net} [list -20 0 0 $gate 20 -30 1 $upper 20 30 1 $lower 20 0 1 $body] {
        incr count
        append text "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip\
            {name=l$count sig_type=std_logic lab=$net}\n"
    }
    return $text
}

proc gelda::schematic::mux::schematic {devices note} {
    variable ports
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    foreach {title x y} {
        PORTS -600 -120  SELECTORS 0 -120  EXTENDERS 3000 -120
        {BOUND MUX VL} 0 480  {BOUND MUX VH} 2400 480  DRIVERS 0 1080
    } {
        append text "T {$title} $x $y 0 0 0.6 0.6 {}\n"
    }
    append text "T {$note} -600 -300 0 0 0.4 0.4 {}\n"

    # Gates are placed pfet over nfet, one column each; groups follow the sections above.
    set count 0
    set column 0
    set row 0
    foreach device $devices {
        set name [lindex $device 0]
        switch -glob -- $name {
            extender0_low_n { set column 10; set row 0 }
            vl0_n { set column 0; set row 600 }
            vh0_n { set column 8; set row 600 }
            driver_d11m_n { set column 0; set row 1200 }
            driver_s*_input_n { set column 2; incr row 600 }
        }
        set y [expr {$row + ([lindex $device 1] eq "n" ? 200 : 0)}]
        append text [instance $device [expr {300 * $column}] $y count]
        if {[lindex $device 1] eq "p"} {
            incr column
        }
    }

    set index 0
    foreach {port direction} $ports {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        incr index
        append text "C {devices/$symbol.sym} -500 [expr {40 * ($index - 1)}] 0 0\
            {name=p$index lab=$port}\n"
    }
    return $text
}

# Supplies at the top and bottom, inputs on the left, the two bounds on the right.
proc gelda::schematic::mux::symbol {note} {
    variable ports
    set left {}
    set right {}
    dict for {port direction} $ports {
        if {$port in {VDD VSS}} {
            continue
        }
        if {$direction eq "in"} {
            lappend left $port
        } else {
            lappend right $port
        }
    }
    set half [expr {10 * [llength $left] + 20}]
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"

    set pins {}
    set labels {}
    set y [expr {-$half + 20}]
    foreach port $left {
        append text "L 4 -150 $y -130 $y {}\n"
        lappend pins "B 5 -152.5 [expr {$y - 2.5}] -147.5 [expr {$y + 2.5}] {name=$port dir=in}"
        lappend labels "T {$port} -125 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    set y -10
    foreach port $right {
        append text "L 4 130 $y 150 $y {}\n"
        lappend pins "B 5 147.5 [expr {$y - 2.5}] 152.5 [expr {$y + 2.5}] {name=$port dir=out}"
        lappend labels "T {$port} 125 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        incr y 20
    }
    set top [expr {-$half - 20}]
    set bottom [expr {$half + 20}]
    append text "L 4 0 $top 0 -$half {}\nL 4 0 $half 0 $bottom {}\n"
    append text "L 4 -130 -$half 130 -$half {}\nL 4 130 -$half 130 $half {}\n"
    append text "L 4 -130 $half 130 $half {}\nL 4 -130 -$half -130 $half {}\n"

    # pins in port order
    set vdd "B 5 -2.5 [expr {$top - 2.5}] 2.5 [expr {$top + 2.5}] {name=VDD dir=inout}"
    set vss "B 5 -2.5 [expr {$bottom - 2.5}] 2.5 [expr {$bottom + 2.5}] {name=VSS dir=inout}"
    append text [join [concat [list $vdd $vss] $pins] \n] \n
    append text "T {VDD} 4 [expr {-$half + 4}] 0 0 0.2 0.2 {}\n"
    append text "T {VSS} 4 [expr {$half - 16}] 0 0 0.2 0.2 {}\n"
    append text [join $labels \n] \n
    append text "T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}\n"
    append text "T {@name} 135 [expr {-$half - 20}] 0 0 0.2 0.2 {}\n"
    append text "T {$note} -150 [expr {$half + 40}] 0 0 0.2 0.2 {hide=instance}\n"
    return $text
}

# WRITE
# Both texts are made before either file is written, so bad sizes leave both files as they
# were. The note goes into an xschem text object, which ends at the first brace.
proc gelda::schematic::mux::texts {sizes schematic symbol {command "gelda write sky130"}} {
    if {[regexp {[\{\}\\\n]} $command]} {
        error "command '$command' holds a brace, backslash or line break"
    }
    foreach path [list $schematic $symbol] {
        if {$path eq "" || [regexp {[\{\}\\\n]} $path]} {
            error "mux output path '$path' is empty or holds a brace, backslash or line break"
        }
    }
    set note "generated by '$command' from the mux sizes (lib/gelda/schematic_mux.tcl), do not edit"
    set devices [devices [sizes $sizes]]
    set texts [list $schematic [schematic $devices $note] $symbol [symbol $note]]
    return $texts
}

proc gelda::schematic::mux::write {sizes schematic symbol {command "gelda write sky130"}} {
    gelda::write::save [texts $sizes $schematic $symbol $command]
    return [list $schematic $symbol]
}
