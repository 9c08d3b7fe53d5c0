# Threshold shift of a flash comparator whose reference steps from V1 to V5 after TRK falls
# (D11 rising), with VCM from an ideal source and from a divider of 100 kOhm Thevenin
# resistance with 10 pF of decoupling. tt, schematic netlist, bisection as in the offset bench.
# Run from the project root after 'make build': tclsh doc/studies/vcm_hold.tcl
lappend auto_path lib
package require gelda

set library [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/sky130.lib.spice]
set netlist [file normalize build/sky130/netlist/gelda_comp.spice]
set folder build/sky130/study/vcm_hold
file delete -force $folder

set v1 [expr {sin(acos(-1) / 16)}]
set v5 [expr {sin(5 * acos(-1) / 16)}]
set sources {
    ideal "vvcm vcm 0 {0.55*vdd}"
    divider "vvcmsrc vcmsrc 0 {0.55*vdd}\nrvcm vcmsrc vcm 100k\ncvcm vcm 0 10p"
}

set results {}
dict for {name source} $sources {
    set deck [subst -nocommands {* flash comparator with its reference moving after the edge
.lib $library tt
.include $netlist
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
vvin vin 0 $v5
vvref vref 0 pwl(0 $v1 2.5n $v1 3n $v5)
$source
vtrk trk 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
vreft reft 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vxfer xfer 0 pwl(0 0 22n 0 22.5n {vdd})
vlat lat 0 pwl(0 0 28n 0 28.5n {vdd})
xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
.control
set num_threads=1
let window = 40e-3
let lo = -window
let hi = window
let high = 0
let n = 0
while n < 11
  alter vvin dc = $v5 + (lo + hi)/2
  tran 0.1n 36n
  let const.high = v(d)[length(v(d))-1] gt 0.9
  destroy all
  if high
    let const.hi = (lo + hi)/2
  else
    let const.lo = (lo + hi)/2
  end
  let const.n = n + 1
end
if lo gt -window and hi lt window
  let vos = 1e3*(lo + hi)/2
  echo shift_mv = \$&vos
else
  echo error: threshold outside the 40 mV window
end
.endc
.end
}]
    set output [gelda::spice::run $folder $name $deck]
    dict set results $name [dict get [gelda::spice::figures $output shift_mv] shift_mv]
}
puts [format "threshold at V5 with an ideal VCM: %.3f mV; behind 100 kOhm and 10 pF: %.3f mV; shift %.3f mV" \
    [dict get $results ideal] [dict get $results divider] \
    [expr {[dict get $results divider] - [dict get $results ideal]}]]
