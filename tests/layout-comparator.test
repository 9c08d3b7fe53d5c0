# Gates on the built comparator: substrate taps from its GDS, matched nets from the netlist that
# 'signoff extract' writes.
case layout-taps-gelda_comp {
    set code [catch {exec python3 checks/taps.py build/sky130/gds/gelda_comp.gds 2>@1} output]
    puts "      [string map [list \n "\n      "] $output]"
    check {$code == 0} "an NMOS lies too far from a substrate tap"
}

case layout-pairs-gelda_comp {
    set totals [gelda::pex::capacitance build/extracted/gelda_comp.spice]
    set records [gelda::pex::pairs $totals [dict get $gelda::pex::matched gelda_comp] 5]
    foreach record $records {
        dict with record {
            puts [format "      %s %.2f fF, %s %.2f fF, %.1f %%" $first [expr {1e15 * $a}] \
                $second [expr {1e15 * $b}] $percent]
            check {$within} "$first and $second differ by more than 5 %"
        }
    }
}

case layout-check-gelda_comp {
    set code [catch {exec python3 checks/layout.py build/sky130/gds/gelda_comp.gds \
        --pair ga gb --capacitor-pair ga gb 2>@1} output]
    puts "      [string map [list \n "\n      "] $output]"
    check {$code == 0} "the input pair or the input capacitors are off centre by more than one grid step"
}
