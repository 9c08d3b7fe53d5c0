# LADDER LAYOUT
# Each case draws the ladder with Magic from a sizes file into a folder of its own.
set ladder_cases tests/cases/ladder_cell
set ladder_out build/tests

proc ladder_draw {name sizes} {
    global ladder_out
    set dir [file join $ladder_out ladder $name]
    file delete -force $dir
    file mkdir $dir
    set gds [file join $dir ladder.gds]
    set code [catch {exec env GELDA_SIZES=$sizes GELDA_GDS=$gds magic -dnull -noconsole \
        -rcfile [file join [gelda::kit::root] sky130A libs.tech magic sky130A.magicrc] \
        layout/sky130/ladder.tcl < /dev/null 2>@1} output]
    return [dict create code $code output $output gds $gds]
}

# Outline in um from the generator's own line.
proc ladder_outline {run} {
    if {![regexp {ladder: (\d+) strips with (\d+) dummies at each end, outline (\S+) x (\S+) um} \
            [dict get $run output] -> strips dummies width height]} {
        error "no outline line in the Magic output"
    }
    return [list $strips $dummies $width $height]
}

# A refused sizes file must fail with the message and leave no GDS, even over an old one.
proc ladder_refused {name file pattern} {
    global ladder_cases ladder_out
    set dir [file join $ladder_out ladder $name]
    file mkdir $dir
    close [open [file join $dir ladder.gds] w]
    set run [ladder_draw $name [file join $ladder_cases $file]]
    check {[dict get $run code] != 0} "Magic drew $file"
    check {[string match $pattern [dict get $run output]]} "wrong message: [dict get $run output]"
    check {![file exists [dict get $run gds]]} "a refused layout left [dict get $run gds] behind"
}

# Width: two ring sides of 0.5 um, two clearances of 0.5 um, strips of 1.41 um at 0.48 um
# spacing. Height: the tallest strip's drawn body (0.16 um short), two heads of 2.16 um, and
# clearance and ring at each end.
case layout-ladder-draft {
    set run [ladder_draw draft $ladder_cases/ladder_sizes.json]
    check {[dict get $run code] == 0} "Magic failed: [dict get $run output]"
    lassign [ladder_outline $run] strips dummies width height
    check {$strips == 43 && $dummies == 1} "$strips strips and $dummies dummies"
    check {[near $width [expr {2.0 + 45 * 1.41 + 44 * 0.48}] 1e-6]} "width $width um"
    check {[near $height [expr {7.66 - 0.16 + 2 * (2.16 + 1.0)}] 1e-6]} "height $height um"
    check {[string match "*segment 4 length 7.661 um drawn as 7.66 um*" [dict get $run output]]} \
        "no note of the rounded length"
}

case layout-ladder-more {
    set run [ladder_draw more $ladder_cases/ladder_sizes_more.json]
    check {[dict get $run code] == 0} "Magic failed: [dict get $run output]"
    lassign [ladder_outline $run] strips dummies width height
    check {$strips == 51 && $dummies == 2} "$strips strips and $dummies dummies"
    check {[near $width [expr {2.0 + 55 * 1.41 + 54 * 0.48}] 1e-6]} "width $width um"
    check {[near $height [expr {10.22 - 0.16 + 2 * (2.16 + 1.0)}] 1e-6]} "height $height um"
}

case layout-ladder-ring {
    set run [ladder_draw ring $ladder_cases/ladder_sizes.json]
    set code [catch {exec python3 checks/layout.py [dict get $run gds] --ring 2>@1} output]
    puts "      [lindex [split $output \n] end]"
    check {$code == 0} "the guard ring is open or misses a resistor body"
}

case layout-ladder-shortest {
    set run [ladder_draw shortest $ladder_cases/ladder_shortest.json]
    check {[dict get $run code] == 0} "Magic failed on a 0.5 um strip: [dict get $run output]"
}

case layout-ladder-short {
    ladder_refused short ladder_short.json "*segment 3 length 0.49 um is under*"
}

case layout-ladder-width {
    ladder_refused width ladder_width.json "*width 1.4e-06 m does not match*"
}

case layout-ladder-seven {
    ladder_refused seven ladder_seven.json "*8 segments*"
}

case layout-ladder-no-section {
    ladder_refused no_section ladder_no_section.json "*no ladder section*"
}

case layout-ladder-garbled {
    ladder_refused garbled ladder_garbled.json "*not a JSON object*"
}

case layout-ladder-nokit {
    ladder_refused nokit ladder_nokit.json "*kit must be sky130, got 'nokit'*"
}

case layout-ladder-no-dummies {
    ladder_refused no_dummies ladder_no_dummies.json "*dummies*at least 1, got '0'*"
}

case layout-ladder-strips-text {
    ladder_refused strips_text ladder_strips_text.json "*segment 6 strips*'four'*"
}

case layout-ladder-missing {
    ladder_refused missing no_such_sizes.json "*sizes file not found*"
}

# The built ladder of the committed sizes: its ring must be closed around every strip.
case layout-check-ladder {
    set code [catch {exec python3 checks/layout.py build/sky130/gds/ladder.gds --ring 2>@1} output]
    puts "      [join [lrange [split $output \n] end-2 end] "\n      "]"
    check {$code == 0} "the ladder's guard ring is open or leaves a strip outside"
}
