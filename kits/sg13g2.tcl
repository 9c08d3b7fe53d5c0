# IHP SG13G2, ngspice models with PSP 103 through OSDI
set name sg13g2
set title "IHP SG13G2"
set library ihp-sg13g2/libs.tech/ngspice/models
set length_unit 1 ;# instance W and L are written in m

# The PSP and resistor models are compiled OSDI libraries, loaded before the deck is read.
set spiceinit {
osdi '%ROOT%/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '%ROOT%/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '%ROOT%/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '%ROOT%/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
}

# CORNERS
set corners {
    tt      {process tt vdd 1.2  temp 27  passives typ}
    ss_hot  {process ss vdd 1.08 temp 125 passives wcs}
    ss_cold {process ss vdd 1.08 temp -40 passives wcs}
    ff_cold {process ff vdd 1.32 temp -40 passives bcs}
}
set passive_corners {typ wcs bcs}
set mismatch_corner tt
set fs 0.8

# TRANSISTORS
# Cdd adds the overlap and junction parts that PSP reports apart from cdd.
set transistors {
    nfet {
        model sg13_lv_nmos polarity n internal n.%s.nsg13_lv_nmos
        lengths {0.13e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1e-6 2e-6 4e-6}
        min_width 0.15e-6
        operating {ids gm gds cgg} cdd {cdd cgdol cjd}
    }
    pfet {
        model sg13_lv_pmos polarity p internal n.%s.nsg13_lv_pmos
        lengths {0.13e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1e-6 2e-6 4e-6}
        min_width 0.15e-6
        operating {ids gm gds cgg} cdd {cdd cgdol cjd}
    }
}
# Switch widths are finger widths from 0.3 um to 10 um. Outside that span the PSP cards give R
# times W that jumps or turns upward with width (a PMOS of 16 um has 1.8 times the R times W of
# one of 5 um at ss, -40 C, 0.4 V), so wider gates are drawn as fingers.
set switches {
    nfet {model sg13_lv_nmos internal n.%s.nsg13_lv_nmos length 0.13e-6}
    pfet {model sg13_lv_pmos internal n.%s.nsg13_lv_pmos length 0.13e-6}
    widths {0.3e-6 0.4e-6 0.5e-6 0.6e-6 0.75e-6 1e-6 1.25e-6 1.5e-6 2e-6 2.5e-6 3e-6 4e-6 5e-6 6e-6
        7e-6 8.5e-6 10e-6}
    edges {}
}

# PASSIVES
# Strip and plate sizes in metres. rppd has no head element of its own, so the heads are half
# the zero-length intercept. ngspice applies the card's coefficients here, and the sizing takes
# the simulated ones. tnom and tc2rc are absent from the card and take the defaults of the
# kit's r3_cmc.va.
set resistor {
    model rppd terminals 3
    widths {0.5e-6 1e-6 2e-6 4e-6}
    lengths {1e-6 2e-6 4e-6 8e-6 16e-6 32e-6 64e-6}
    head {}
    card {
        file ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib
        subckt rppd
        body {model res_rppd tc1 tc1 tc2 tc2 tnom tnom}
        head {model res_rppd tc1 tc1rc tc2 tc2rc tnom tnom}
        defaults {tnom 27 tc2rc 0}
    }
    coefficients sim
    mismatch {{0.5e-6 4e-6} {1e-6 8e-6} {2e-6 16e-6} {4e-6 32e-6}}
    pairs 200
}
set capacitor {
    model cap_cmim terminals 2
    widths {7e-6 14e-6 28e-6 56e-6}
    lengths {7e-6 14e-6 28e-6 56e-6}
    mismatch {{7e-6 7e-6} {14e-6 14e-6} {28e-6 28e-6} {56e-6 56e-6}}
    pairs 200
}

# The kit's subcircuit works out its own diffusion when none is given.
proc geometry {width} {
    return {}
}

# MODEL LINES
proc models {root process passives mismatch} {
    set dir [file join $root ihp-sg13g2/libs.tech/ngspice/models]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    return [join [list \
        ".lib [file join $dir cornerMOSlv.lib] mos_$process$suffix" \
        ".lib [file join $dir cornerRES.lib] res_$passives$suffix" \
        ".lib [file join $dir cornerCAP.lib] cap_$passives$suffix"] \n]
}
