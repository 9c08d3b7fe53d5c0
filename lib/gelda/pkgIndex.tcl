package ifneeded gelda 0.1 [list apply {{dir} {
    foreach file {spice.tcl stats.tcl prove.tcl pex.tcl kit.tcl batch.tcl table.tcl gmid.tcl pelgrom.tcl resistor.tcl switch.tcl capacitor.tcl characterise.tcl ladder.tcl settle.tcl mux.tcl size.tcl timeline.tcl write.tcl schematic_ladder.tcl schematic_mux.tcl agree.tcl supply.tcl} {
        source [file join $dir $file]
    }
    package provide gelda 0.1
}} $dir]
