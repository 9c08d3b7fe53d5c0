# SkyWater SKY130, ngspice models of the combined library
set name sky130
set title "SkyWater SKY130"
set library sky130A/libs.tech/combined
set spiceinit {}
set length_unit 1e-6 ;# instance W and L are written in um

# CORNERS
# The four CI corners of the specification. Passives follow the corner's own res and cap.
set corners {
    tt      {process tt vdd 1.8  temp 27  passives nom}
    ss_hot  {process ss vdd 1.62 temp 100 passives high}
    ss_cold {process ss vdd 1.62 temp -40 passives high}
    ff_hot  {process ff vdd 1.98 temp 100 passives low}
}
set passive_corners {nom high low}
set mismatch_corner tt
set fs 1.0

# TRANSISTORS
# internal is the BSIM4 device inside the kit's subcircuit, so that its operating point can be
# read. Cdd adds the overlap and junction parts that BSIM4 reports apart from cdd.
set transistors {
    nfet {
        model sky130_fd_pr__nfet_01v8 polarity n internal m.%s.msky130_fd_pr__nfet_01v8
        lengths {0.15e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1e-6 2e-6 4e-6}
        min_width 0.42e-6
        operating {id gm gds cgg} cdd {cdd cgdo capbd}
    }
    pfet {
        model sky130_fd_pr__pfet_01v8 polarity p internal m.%s.msky130_fd_pr__pfet_01v8
        lengths {0.15e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1e-6 2e-6 4e-6}
        min_width 0.42e-6
        operating {id gm gds cgg} cdd {cdd cgdo capbd}
    }
}
# Switch widths are finger widths. The models are binned in width, and R times W steps by up to
# 2.4 % where a device crosses into the next bin (ss, 100 C), just above each edge. The grid holds
# every edge of either device, and the table adds a width 1 % above each.
set switches {
    nfet {model sky130_fd_pr__nfet_01v8_lvt internal m.%s.msky130_fd_pr__nfet_01v8_lvt length 0.15e-6}
    pfet {model sky130_fd_pr__pfet_01v8_lvt internal m.%s.msky130_fd_pr__pfet_01v8_lvt length 0.35e-6}
    widths {0.42e-6 0.48e-6 0.55e-6 0.75e-6 1e-6 1.5e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 10e-6 14e-6 20e-6}
    edges {0.55e-6 1e-6 3e-6 5e-6 7e-6}
}

# PASSIVES
# Strip and plate sizes in metres. The head element's resistance splits the zero-length
# intercept into the two heads and the body's length offset. ngspice drops the body's
# temperature coefficient of this resistor, so the sizing scales it by the card's.
set resistor {
    model sky130_fd_pr__res_xhigh_po terminals 3
    widths {0.35e-6 0.69e-6 1.41e-6 2.85e-6}
    lengths {0.5e-6 1e-6 2e-6 4e-6 8e-6 16e-6 32e-6}
    head r.%s.rend1
    card {
        file sky130A/libs.tech/combined/continuous/models_resistors.spice
        subckt sky130_fd_pr__res_xhigh_po
        body {model resbody tc1 tc1 tc2 tc2 tnom tnom}
        head {model reshead tc1 tc1 tc2 tc2 tnom tnom}
        defaults {}
    }
    coefficients card
    mismatch {{0.35e-6 4e-6} {0.69e-6 8e-6} {1.41e-6 16e-6} {2.85e-6 32e-6}}
    pairs 200
}
set capacitor {
    model sky130_fd_pr__cap_mim_m3_1 terminals 2
    widths {4e-6 8e-6 16e-6 32e-6}
    lengths {4e-6 8e-6 16e-6 32e-6}
    mismatch {{4e-6 4e-6} {8e-6 8e-6} {16e-6 16e-6} {32e-6 32e-6}}
    pairs 200
}

# COMPARATOR
# The parts of gelda_comp that the sizing keeps as drawn, W and L in metres, and the wiring of
# the nets that the offset and decision models load, taken from the extracted layout of the
# first cell (doc/comparator.md, Layout). The reset switches are LVT devices, whose mismatch is
# taken as that of the plain devices of the same length. The reference plate pb carries its
# extracted wiring and the 4 um gates on it while it tracks (REFT on, two XFER and two
# plate-switch halves off), and the VREF pin those of REFT (on) and four XFER (off); each side
# has two XFER gates and two plate-switch halves.
# The common source, the inverter outputs (logic) and D (latch, with its coupling to DB as cross)
# carry the wiring of the sized cell's extraction. The SR latch and the completion gate are NOR
# gates of the nor sizes. load is the capacitance on D and DB and edge the rise time of LAT in the
# decision bench. gates counts the transmission gates of each side, each of the reset size.
# phase_wiring is the extracted wiring of the phase nets (TRK, REFT, XFER, LAT and their
# inverted and delayed copies) together.
set comparator {
    cell gelda_comp
    units 4
    vcm 0.55
    pair nfet
    tail {device nfet width 1e-6 length 0.5e-6}
    latch_nmos {device nfet width 4e-6 length 0.5e-6}
    latch_pmos {device pfet width 3e-6 length 0.35e-6}
    precharge {device pfet width 1e-6 length 0.15e-6}
    reset {nfet {width 4e-6 length 0.15e-6} pfet {width 4e-6 length 0.35e-6}}
    inverter {nfet {width 0.5e-6 length 0.15e-6} pfet {width 1e-6 length 0.15e-6}}
    gates {reset 1 track 1 transfer 2 tie 1}
    phase_wiring 83.4e-15
    wiring {gate 44.4e-15 drain 20.1e-15 output 8.6e-15 source 23.1e-15 logic 8.5e-15 latch 6.1e-15 cross 3.0e-15}
    plate {wiring 65.1e-15 switch 4e-6 ends {on 1 off 4} pin {on 1 off 4} transfer 2 tie 2}
    nor {nfet {width 0.5e-6 length 0.15e-6} pfet {width 2e-6 length 0.15e-6}}
    load 10e-15
    edge 0.5e-9
    search {
        lengths {0.35e-6 0.5e-6 0.75e-6 1e-6 2e-6 4e-6}
        fingers {1 2 3 4}
        finger_width {1e-6 4e-6}
        sides {4e-6 4.5e-6 5e-6 5.5e-6 6e-6 6.5e-6 7e-6 7.5e-6 8e-6}
    }
}

# Diffusion of a single finger as the kit's xschem symbols draw it, in um.
proc geometry {width} {
    set w [expr {$width / 1e-6}]
    return [format "ad=%g pd=%g as=%g ps=%g" [expr {$w * 0.29}] [expr {2 * ($w + 0.29)}] \
        [expr {$w * 0.29}] [expr {2 * ($w + 0.29)}]]
}

# MODEL LINES
# The same pieces as the library's own sections, chosen apart for process and passives.
proc models {root process passives mismatch} {
    set dir [file join $root sky130A/libs.tech/combined]
    set rescap [dict get {nom typical high high low low} $passives]
    set lines [list \
        ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$passives.spice continuous/parameters_cap_$passives.spice \
            continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
            continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice \
            corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_${rescap}.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include [file join $dir $file]"
    }
    return [join $lines \n]
}
