# Runs checks/layout.py on a layout that tests/cases/layout_check/layouts.py wrote; returns exit
# code and output. The layouts are written afresh once per run of the suite.
set layoutcheck_folder build/tests/layout_check
file delete -force $layoutcheck_folder
exec python3 tests/cases/layout_check/layouts.py $layoutcheck_folder

proc layoutcheck_run {name args} {
    global layoutcheck_folder
    set code [catch {exec python3 checks/layout.py $layoutcheck_folder/$name.gds {*}$args 2>@1} output]
    return [list $code $output]
}

# MOS PAIR CENTROIDS
case unit-layoutcheck-pair-clean {
    lassign [layoutcheck_run pair_clean --pair ina inb] code output
    check {$code == 0} "a common-centroid pair failed: $output"
    check {[string match "*ina (3.0000, 0.0000) um over 2 gates 2.000 um2*0.00 steps in x, 0.00 in y: pass*" $output]} \
        "centroid or gate area not reported: $output"
}

case unit-layoutcheck-pair-x-one-step {
    lassign [layoutcheck_run pair_x_one --pair ina inb] code output
    check {$code == 0} "a pair one grid step apart in x failed: $output"
    check {[string match "*1.00 steps in x*" $output]} "difference not reported as 1 step: $output"
}

case unit-layoutcheck-pair-x-just-past {
    lassign [layoutcheck_run pair_x_just_past --pair ina inb] code output
    check {$code != 0} "a pair 1.2 grid steps apart in x passed"
    check {[string match "*1.20 steps in x*FAIL*" $output]} "unclear message: $output"
}

case unit-layoutcheck-pair-x-two-steps {
    lassign [layoutcheck_run pair_x_two --pair ina inb] code output
    check {$code != 0} "a pair two grid steps apart in x passed"
    check {[string match "*2.00 steps in x*FAIL*1 of 1 items failed*" $output]} "unclear message: $output"
}

case unit-layoutcheck-pair-y-one-step {
    lassign [layoutcheck_run pair_y_one --pair ina inb] code output
    check {$code == 0} "a pair one grid step apart in y failed: $output"
    check {[string match "*1.00 in y: pass*" $output]} "difference not reported as 1 step: $output"
}

case unit-layoutcheck-pair-y-two-steps {
    lassign [layoutcheck_run pair_y_two --pair ina inb] code output
    check {$code != 0} "a pair two grid steps apart in y passed"
    check {[string match "*2.00 in y: FAIL*" $output]} "unclear message: $output"
}

case unit-layoutcheck-pair-worst-first {
    lassign [layoutcheck_run pair_two --pair twa twb --pair ona onb] code output
    check {$code != 0 && [string match "*worst pair twa twb: 3.00 steps*" $output]} \
        "the pair 3 steps apart, named first, was not the worst: $output"
}

case unit-layoutcheck-pair-worst-last {
    lassign [layoutcheck_run pair_two --pair ona onb --pair twa twb] code output
    check {$code != 0 && [string match "*worst pair twa twb: 3.00 steps*" $output]} \
        "the pair 3 steps apart, named last, was not the worst: $output"
}

case unit-layoutcheck-pair-placed {
    lassign [layoutcheck_run pair_placed --pair ina inb] code output
    check {$code == 0} "gates in placed and turned cells failed: $output"
    check {[string match "*inb (3.0000, 0.0000) um over 2 gates 2.000 um2*" $output]} \
        "gates of the turned cells not found: $output"
}

case unit-layoutcheck-pair-no-gates {
    lassign [layoutcheck_run capacitor_clean --pair ca cb] code output
    check {$code != 0 && [string match "*net ca reaches no gate*" $output]} "a pair without gates passed: $output"
}

case unit-layoutcheck-pair-same-net {
    lassign [layoutcheck_run pair_clean --pair ina ina] code output
    check {$code != 0 && [string match "*same net*" $output]} "a net paired with itself passed: $output"
}

# CAPACITOR PAIR CENTROIDS
case unit-layoutcheck-capacitor-clean {
    lassign [layoutcheck_run capacitor_clean --capacitor-pair ca cb] code output
    check {$code == 0} "a common-centroid capacitor pair failed: $output"
    check {[string match "*ca (4.5000, 0.0000) um over 2 plates 8.000 um2*" $output]} \
        "plates not found, or the shared met3 plate joined the nets: $output"
}

case unit-layoutcheck-capacitor-x-one-step {
    lassign [layoutcheck_run capacitor_x_one --capacitor-pair ca cb] code output
    check {$code == 0 && [string match "*1.00 steps in x*" $output]} "one grid step in x failed: $output"
}

case unit-layoutcheck-capacitor-x-two-steps {
    lassign [layoutcheck_run capacitor_x_two --capacitor-pair ca cb] code output
    check {$code != 0 && [string match "*2.00 steps in x*FAIL*" $output]} "two grid steps in x passed: $output"
}

case unit-layoutcheck-capacitor-y-one-step {
    lassign [layoutcheck_run capacitor_y_one --capacitor-pair ca cb] code output
    check {$code == 0 && [string match "*1.00 in y: pass*" $output]} "one grid step in y failed: $output"
}

case unit-layoutcheck-capacitor-y-two-steps {
    lassign [layoutcheck_run capacitor_y_two --capacitor-pair ca cb] code output
    check {$code != 0 && [string match "*2.00 in y: FAIL*" $output]} "two grid steps in y passed: $output"
}

case unit-layoutcheck-capacitor-worst-first {
    lassign [layoutcheck_run capacitor_two --capacitor-pair twa twb --capacitor-pair ona onb] code output
    check {$code != 0 && [string match "*worst capacitor pair twa twb: 3.00 steps*" $output]} \
        "the capacitor pair 3 steps apart, named first, was not the worst: $output"
}

case unit-layoutcheck-capacitor-worst-last {
    lassign [layoutcheck_run capacitor_two --capacitor-pair ona onb --capacitor-pair twa twb] code output
    check {$code != 0 && [string match "*worst capacitor pair twa twb: 3.00 steps*" $output]} \
        "the capacitor pair 3 steps apart, named last, was not the worst: $output"
}

case unit-layoutcheck-capacitor-no-plates {
    lassign [layoutcheck_run capacitor_clean --capacitor-pair ca bottom] code output
    check {$code != 0 && [string match "*net bottom reaches no capacitor top plate*" $output]} \
        "a bottom plate taken as a top plate: $output"
}

# GUARD RING
case unit-layoutcheck-ring-closed {
    lassign [layoutcheck_run ring_closed --ring] code output
    check {$code == 0} "a closed ring around both resistors failed: $output"
    check {[string match "*ring: closed*contacts 40: pass*" $output]} "ring not reported: $output"
}

case unit-layoutcheck-ring-gap {
    lassign [layoutcheck_run ring_gap --ring] code output
    check {$code != 0} "a ring with a gap of one grid step passed"
    check {[string match "*ring: open*grown by 0.003 um*FAIL*" $output]} "unclear message: $output"
}

case unit-layoutcheck-ring-no-contacts {
    lassign [layoutcheck_run ring_no_contacts --ring] code output
    check {$code != 0 && [string match "*contacts 0: FAIL*" $output]} "a ring without contacts passed: $output"
}

case unit-layoutcheck-ring-ntap {
    lassign [layoutcheck_run ring_ntap --ring] code output
    check {$code != 0 && [string match "*no substrate tap*" $output]} "an n-well tap taken as a guard ring: $output"
}

case unit-layoutcheck-resistor-outside {
    lassign [layoutcheck_run resistor_outside --ring] code output
    check {$code != 0} "a resistor outside the ring passed"
    check {[string match "*(25.000, 10.000) um*11.280 of 11.280 um2 outside the ring: FAIL*" $output]} \
        "unclear message: $output"
}

case unit-layoutcheck-resistor-straddling {
    lassign [layoutcheck_run resistor_straddling --ring] code output
    check {$code != 0} "a resistor across the ring passed"
    check {[string match "*(19.400, 10.000) um*5.640 of 11.280 um2 outside the ring: FAIL*" $output]} \
        "unclear message: $output"
}

case unit-layoutcheck-resistor-worst-first {
    lassign [layoutcheck_run resistor_worst_first --ring] code output
    check {$code != 0 && [string match "*worst resistor at (-5.000, 10.000) um: 11.280 um2*" $output]} \
        "the resistor wholly outside, drawn first, was not the worst: $output"
}

case unit-layoutcheck-resistor-worst-last {
    lassign [layoutcheck_run resistor_worst_last --ring] code output
    check {$code != 0 && [string match "*worst resistor at (25.000, 10.000) um: 11.280 um2*" $output]} \
        "the resistor wholly outside, drawn last, was not the worst: $output"
}

case unit-layoutcheck-ring-no-resistor {
    lassign [layoutcheck_run ring_no_resistor --ring] code output
    check {$code != 0 && [string match "*no resistor body*" $output]} "a ring with no resistor passed: $output"
}

case unit-layoutcheck-ring-missing {
    lassign [layoutcheck_run resistor_no_ring --ring] code output
    check {$code != 0 && [string match "*no substrate tap*" $output]} "resistors without a ring passed: $output"
}

# INPUTS
case unit-layoutcheck-unknown-net {
    lassign [layoutcheck_run pair_clean --pair ina nosuch] code output
    check {$code != 0 && [string match "*no net nosuch in pair_clean*" $output]} "an unknown net passed: $output"
}

case unit-layoutcheck-missing {
    lassign [layoutcheck_run none --pair ina inb] code output
    check {$code != 0 && [string match "*cannot read*" $output]} "a missing layout passed: $output"
}

case unit-layoutcheck-garbled {
    lassign [layoutcheck_run garbled --pair ina inb] code output
    check {$code != 0 && [string match "*cannot read*" $output]} "a garbled layout passed: $output"
}

case unit-layoutcheck-two-tops {
    lassign [layoutcheck_run two_tops --pair ina inb] code output
    check {$code != 0 && [string match "*2 top cells*" $output]} "a layout with two top cells passed: $output"
    lassign [layoutcheck_run two_tops --cell other --pair ina inb] code output
    check {$code == 0} "the top cell named with --cell was not checked: $output"
}

case unit-layoutcheck-missing-cell {
    lassign [layoutcheck_run pair_clean --cell nosuch --pair ina inb] code output
    check {$code != 0 && [string match "*no cell nosuch*" $output]} "a missing top cell passed: $output"
}

case unit-layoutcheck-nothing-asked {
    lassign [layoutcheck_run pair_clean] code output
    check {$code != 0 && [string match "*nothing to check*" $output]} "a run with no item passed: $output"
}
