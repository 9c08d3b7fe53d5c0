# Device probes behind the comparator's switch choice: transmission-gate on-resistance at
# ss_cold, off-state leakage at the fast hot corner, and the forward current of an off NMOS
# whose p-well is tied to its tap. Run from the project root: tclsh doc/studies/probes.tcl
set library [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/sky130.lib.spice]
set folder build/sky130/study/probes
file delete -force $folder
file mkdir $folder

proc run {name deck} {
    global folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle $deck
    close $handle
    catch {exec sh -c "cd $folder && ngspice -b $name.sp 2>&1"} output
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            lappend rows $name $value
        }
    }
    if {![llength $rows]} {
        error "$name printed no figure:\n$output"
    }
    return $rows
}

# ON-RESISTANCE AT SS_COLD
# Gate pairs of W = 5 um, 1 mV across, signal swept 0 to 1 V at 1.62 V and -40 C.
set pairs {
    plain {nfet_01v8 0.15 pfet_01v8 0.15}
    lvt {nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35}
}
puts "on-resistance, kOhm, ss -40 C 1.62 V, W = 5 um each"
dict for {kind devices} $pairs {
    lassign $devices nmos nl pmos pl
    set figures [run ron_$kind [subst -nocommands {* transmission gate on-resistance
.lib $library ss
.temp -40
vdd vdd 0 1.62
va a 0 0
vb b a dc 1m
vt b bb dc 0
xn a vdd bb 0 sky130_fd_pr__$nmos w=5 l=$nl
xp a 0 bb vdd sky130_fd_pr__$pmos w=5 l=$pl
.control
foreach level 0 0.2 0.4 0.6 0.7 0.8 0.9 1.0
  alter va dc = \$level
  op
  let kohm = 1e-6/abs(i(vt))
  echo r_\$level = \$&kohm
end
.endc
.end
}]]
    set line [format "%-6s" $kind]
    foreach {name value} $figures {
        append line [format "  %s %.2f" [string range $name 2 end] $value]
    }
    puts $line
}

# OFF LEAKAGE AT FF 100 C
set figures [run leak [subst -nocommands {* lvt transmission gate off, 0.98 V across
.lib $library ff
.temp 100
vdd vdd 0 1.98
va a 0 0.98
vb b 0 0
xn a 0 b 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xp a vdd b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.control
op
let na = -1e9*i(va)
echo leak_na = \$&na
.endc
.end
}]]
puts [format "off leakage of an LVT gate, W = 8 um, 0.98 V across, ff 100 C: %.2f nA" [lindex $figures 1]]

# OFF NMOS WITH ITS P-WELL ON THE TAP
foreach {corner temp} {tt 27 ff 100} {
    set figures [run well_$corner [subst -nocommands {* off nmos, p-well at 0.707 V, drain at 0 V
.lib $library $corner
.temp $temp
vtap tap 0 0.707
vx x 0 0
xn tap 0 x tap sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
op
let ua = -1e6*i(vtap)
echo well_ua = \$&ua
.endc
.end
}]]
    puts [format "off NMOS, W = 10 um, p-well tied to a 0.707 V tap, other side at 0 V, %s %d C: %.1f uA" \
        $corner $temp [lindex $figures 1]]
}
