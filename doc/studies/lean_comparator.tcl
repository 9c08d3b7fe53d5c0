# Supply, decision time and offset of gelda_comp and of leaner variants, on copies of the
# schematic netlist, with plain ngspice. Run from the project root after 'make build':
# tclsh doc/studies/lean_comparator.tcl ?-folder DIR? ?-offset NAMES? ?-samples N? ?VARIANT ...?
lappend auto_path lib
package require gelda

set folder build/sky130/study/lean_comparator
set offset_variants {}
set samples 40
set diffusion yes
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word in {-folder -offset -samples -diffusion}} {
        if {$index + 1 >= [llength $argv]} {
            error "$word needs a value"
        }
        set [dict get {-folder folder -offset offset_variants -samples samples -diffusion diffusion} $word] \
            [lindex $argv [incr index]]
    } elseif {[string match -* $word]} {
        error "unknown option '$word' (known: -folder, -offset, -samples, -diffusion)"
    } else {
        lappend names $word
    }
}
if {![string is integer -strict $samples] || $samples < 2} {
    error "-samples must be an integer of at least 2, not '$samples'"
}
if {![string is boolean -strict $diffusion]} {
    error "-diffusion must be yes or no, not '$diffusion'"
}
set folder [file normalize $folder]
set source [file normalize build/sky130/netlist/gelda_comp.spice]
if {![file exists $source]} {
    error "$source not found; run 'make build' first"
}
set kit [gelda::kit::load sky130]
set context [gelda::size::context sky130 tables/sky130]
set pi [expr {acos(-1)}]
set v4 [expr {sin(4 * $pi / 16)}]

# VARIANTS
# Each edit acts on the instance lines whose name matches a glob pattern: 'set PATTERN KEY
# VALUE ...' sets parameters such as W and L, 'drop PATTERN' removes the instances.
set variants {
    today {}
    no_source_precharge {{drop Xm11}}
    no_drain_precharge {{drop Xm9} {drop Xm10}}
    no_inner_precharge {{drop Xm9} {drop Xm10} {drop Xm11}}
    long_precharge {{set Xm[789] L 0.25} {set Xm1[01] L 0.25}}
    narrow_latch {{set Xm[34] W 2} {set Xm[56] W 1.5}}
    narrow_latch_pmos {{set Xm[56] W 1.5}}
    long_latch_nmos {{set Xm[34] W 2 L 1}}
    long_pair {{set {Xm[12][a-d]} W 3.1 L 2}}
    small_tail {{set Xm0 W 0.5}}
    light_logic {{set Xl[12][cd] W 1} {set Xc1[cd] W 1}}
    long_logic {{set Xb* L 0.25} {set Xl* L 0.25} {set Xc[12]* L 0.25}}
    long_phase {{set Xi* L 0.25}}
    light_transfer {{set Xs[245]p* W 2}}
    single_transfer {{drop Xs[24][np]b}}
    light_reset {{set Xr* W 2}}
    wide_reset {{set Xr* W 8}}
    plates_5um {{set Xc[ab]? W 5 L 5}}
    light_input_switch {{set Xs1[np] W 1}}
    light_transfer_all {{drop Xs[24][np]b} {set Xs[24][np] W 2}}
    lean_a {{set Xi* L 0.25} {set Xm[789] L 0.25} {set Xm1[01] L 0.25} {set Xl[12][cd] W 1}
        {set Xc1[cd] W 1} {drop Xs[24][np]b} {set Xs[24][np] W 2} {set Xs5p* W 2} {set Xm[56] W 1.5}}
    lean_b {{set Xi* L 0.25} {set Xm[78] L 0.25} {drop Xm9} {drop Xm10} {drop Xm11}
        {set Xl[12][cd] W 1} {set Xc1[cd] W 1} {drop Xs[24][np]b} {set Xs[24][np] W 2}
        {set Xs5p* W 2} {set Xm[56] W 1.5}}
    lean_c {{set Xi* L 0.25} {set Xm[78] L 0.25} {drop Xm9} {drop Xm10} {drop Xm11}
        {set Xl[12][cd] W 1} {set Xc1[cd] W 1} {drop Xs[24][np]b} {set Xs[24][np] W 2}
        {set Xs5p* W 2} {set Xm[56] W 1.5} {set Xb* L 0.18} {set Xl* L 0.18} {set Xc[12]* L 0.18}}
    lean_d {{set Xi* L 0.25} {set Xm[78] L 0.25 W 0.5} {drop Xm9} {drop Xm10} {drop Xm11}
        {set Xl[12][cd] W 1} {set Xc1[cd] W 1} {drop Xs[24][np]b} {set Xs[24][np] W 2}
        {set Xs5p* W 2} {set Xm[56] W 1.5} {set Xb* L 0.25} {set Xl* L 0.25} {set Xc[12]* L 0.25}}
    lean_e {{set Xi* L 0.25} {set Xm[789] L 0.25} {set Xm10 L 0.25} {drop Xm11}
        {set Xl[12][cd] W 1} {set Xc1[cd] W 1} {drop Xs[24][np]b} {set Xs[24][np] W 2}
        {set Xs5p* W 2} {set Xm[56] W 1.5} {set Xb* L 0.18} {set Xl* L 0.18} {set Xc[12]* L 0.18}}
}

# NETLIST EDITS
proc instance_name {line} {
    return [lindex [split [string trim $line]] 0]
}

proc edit_netlist {lines edits} {
    foreach edit $edits {
        set action [lindex $edit 0]
        set pattern [lindex $edit 1]
        set matched 0
        set kept {}
        foreach line $lines {
            if {![string match -nocase X* $line] || ![string match $pattern [instance_name $line]]} {
                lappend kept $line
                continue
            }
            incr matched
            set words [split [string trim $line]]
            switch -- $action {
                drop {
                    continue
                }
                set {
                    foreach {key value} [lrange $edit 2 end] {
                        set index [lsearch -glob $words $key=*]
                        if {$index < 0} {
                            error "$pattern has no parameter $key"
                        }
                        lset words $index $key=$value
                    }
                }
                default {
                    error "unknown edit '$action'"
                }
            }
            lappend kept [join $words " "]
        }
        if {!$matched} {
            error "edit '$edit' matches no instance"
        }
        set lines $kept
    }
    return $lines
}

# DIFFUSION
# The netlist that xschem writes for LVS gives no AD, AS, PD or PS, and the kit's subcircuits
# then take 0, so a schematic run would carry no junction capacitance at all. Every transistor
# gets the diffusion of a single finger as the kit draws it.
proc add_diffusion {lines} {
    set kept {}
    foreach line $lines {
        if {[string match -nocase X* $line] && [regexp {sky130_fd_pr__[np]fet} $line]
                && ![regexp { ad=} $line]} {
            regexp {(?:^| )W=([0-9.e+-]+)} $line -> width
            append line " [gelda::kit::geometry $::kit [expr {$width * 1e-6}]]"
        }
        lappend kept $line
    }
    return $kept
}

# SUPPLY GROUPS
# Every device pin on VDD moves to a node of its group, fed through a 0 V source that counts
# the group's charge.
set groups {
    source_precharge Xm11
    output_precharge {Xm7 Xm8 Xm9 Xm10}
    latch_pmos {Xm5 Xm6}
    phase_inverters Xi*
    switch_wells {Xra* Xrb* Xs*}
    output_logic {Xba* Xbb* Xl* Xc*}
}

proc group_of {name} {
    foreach {group patterns} $::groups {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                return $group
            }
        }
    }
    return other
}

proc split_supply {lines} {
    set kept {}
    set used {}
    foreach line $lines {
        if {[string match -nocase X* $line]} {
            set group [group_of [instance_name $line]]
            set words [split [string trim $line]]
            set model [lsearch -glob $words sky130_fd_pr__*]
            for {set index 1} {$index < $model} {incr index} {
                if {[lindex $words $index] eq "VDD"} {
                    lset words $index vdd_$group
                    if {$group ni $used} {
                        lappend used $group
                    }
                }
            }
            set line [join $words " "]
        }
        if {[string match .ends* $line]} {
            foreach group $used {
                lappend kept "vq_$group VDD vdd_$group 0"
            }
        }
        lappend kept $line
    }
    return [list $kept $used]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RUNS
# One ngspice process a deck, in a folder with the settings that signoff's runs use. Returns
# the output and the CPU seconds of the ngspice child.
proc run {folder name deck} {
    file mkdir $folder
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    write_file [file join $folder $name.sp] $deck
    catch {exec sh -c "cd [list $folder] && ngspice -b [list $name.sp] 2>&1; times"} output
    set lines [split [string trimright $output] \n]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines end] -> um us sm ss]} {
        error "$name: no CPU time in the output"
    }
    set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
    return [list [join [lrange $lines 0 end-2] \n] $cpu]
}

proc header {corner {seed {}}} {
    set facts [gelda::kit::corner $::kit $corner]
    set lines [list [gelda::kit::corner_models $::kit $corner [expr {$seed ne ""}]]]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $facts temp]" ".param vdd=[dict get $facts vdd]"
    return [join $lines \n]
}

# SUPPLY AT FF_HOT
# C1 at 10 MS/s: VIN through 1 kOhm alternates between the centres of segments 0 and 7, the
# reference is V4 from an ideal source, and the phases are those of the decision bench, reset
# 50 ns after the edge. Four conversions run and the last two are counted. The phase inputs
# come from ideal sources, so the charge they deliver on their rising edges is counted apart as
# the drive that the stage's timing logic would draw from VDD.
set conversions 4
set phases {
    trk  {1 {2 1} {52 0}}
    reft {1 {4 1} {52 0}}
    xfer {0 {6 0} {51 1}}
    lat  {0 {12 0} {50 1}}
}

proc wave {start events} {
    set points [list 0 [expr {$start ? "{vdd}" : 0}]]
    for {set n 0} {$n < $::conversions} {incr n} {
        foreach event $events {
            lassign $event time from
            set t [expr {$n * 100 + $time}]
            lappend points ${t}n [expr {$from ? "{vdd}" : 0}] \
                [expr {$t + 0.5}]n [expr {$from ? 0 : "{vdd}"}]
        }
    }
    return "pwl([join $points { }])"
}

proc input_wave {} {
    set low [expr {sin($::pi / 16) / 2}]
    set high [expr {(sin(7 * $::pi / 16) + 1) / 2}]
    set points [list 0 $low]
    for {set n 1} {$n < $::conversions} {incr n} {
        set t [expr {$n * 100 - 25}]
        set from [expr {$n % 2 ? $low : $high}]
        set to [expr {$n % 2 ? $high : $low}]
        lappend points ${t}n $from [expr {$t + 1}]n $to
    }
    return "pwl([join $points { }])"
}

proc supply_deck {netlist used} {
    set begin [expr {($::conversions - 2) * 100}]n
    set end [expr {$::conversions * 100}]n
    set lines [list "* comparator supply as C1 at 10 MS/s" [header ff_hot] ".include $netlist" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vvinsource vinsource 0 [input_wave]" \
        "rvin vinsource vin 1k" "vvref vref 0 $::v4" "vvcm vcm 0 {0.55*vdd}"]
    foreach {name facts} $::phases {
        lappend lines "v$name $name 0 [wave [lindex $facts 0] [lrange $facts 1 end]]"
    }
    lappend lines "xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp" \
        "cd d 0 10f" "cdb db 0 10f" ".control" "tran 0.02n $end"
    lappend lines "meas tran q_total integ i(vdd) from=$begin to=$end"
    foreach group $used {
        lappend lines "meas tran q_$group integ i(v.xdut.vq_$group) from=$begin to=$end"
    }
    foreach name {vvref vvcm} {
        lappend lines "meas tran q_$name integ i($name) from=$begin to=$end"
    }
    foreach {name facts} $::phases {
        lappend lines "let drive_$name = -i(v$name) * (i(v$name) lt 0)" \
            "meas tran q_drive_$name integ drive_$name from=$begin to=$end"
    }

    # Static currents in the held decision and in reset, each over a quiet window of the last
    # conversion, weighted by the time the comparator spends in that state, over two conversions
    set last [expr {($::conversions - 1) * 100}]
    lappend lines "meas tran i_hold avg i(vdd) from=[expr {$last + 35}]n to=[expr {$last + 49}]n" \
        "meas tran i_reset avg i(vdd) from=[expr {$last + 60}]n to=[expr {$last + 74}]n" \
        "let q_leakage = -(i_hold*38e-9 + i_reset*62e-9)*2"
    set names [concat total $used vvref vvcm [lmap {name facts} $::phases {string cat drive_$name}] leakage]
    foreach name $names {
        lappend lines "let out_$name = q_$name/2" "echo charge_$name = \$&out_$name"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $names]
}

# BENCH PARTS
set bench_phases {
vtrk trk 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
vreft reft 0 pwl(0 {vdd} 4n {vdd} 4.5n 0)
vxfer xfer 0 pwl(0 0 6n 0 6.5n {vdd})
vlat lat 0 pwl(0 0 12n 0 12.5n {vdd})
xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
cd d 0 10f
cdb db 0 10f}

proc bench {title corner netlist body {seed {}}} {
    return [join [list "* $title" [header $corner $seed] ".include $netlist" "vdd vdd 0 {vdd}" \
        "vss vss 0 0" "vvcm vcm 0 {0.55*vdd}" $body ".end"] \n]
}

# DECISION TIME
# From the rise of LAT until DONE is high and D and DB stand apart, 1 mV either side of V4,
# the slower sign taken, as in the decision bench.
proc decision_deck {corner netlist} {
    set body [string map [list @V4@ $::v4] {vvin vin 0 @V4@
vvref vref 0 @V4@
@PHASES@
.control
let worst = 0
let side = 0
let half = 0
let unsettled = 0
foreach sign -1 1
  alter vvin dc = @V4@ + $sign*1e-3
  tran 0.02n 60n
  let const.half = 0.5*v(vdd)[0]
  meas tran decide trig v(lat) val=$&half rise=1 targ v(done) val=$&half rise=1
  let apart = abs(v(d) - v(db))
  let tlat = vecmin(time + 1*(v(lat) lt half))
  let settle = vecmax(time*(apart lt half)*(time gt tlat)) - tlat
  let const.unsettled = apart[length(apart)-1] lt half
  let const.side = decide
  if settle gt side
    let const.side = settle
  end
  destroy all
  if unsettled
    echo error: D and DB were not apart at the end of the run
  end
  if side gt worst
    let const.worst = side
  end
end
let worst = 1e9*worst
echo t_ns = $&worst
.endc}]
    return [bench "decision time at V4" $corner $netlist [string map [list @PHASES@ $::bench_phases] $body]]
}

# OFFSET AT A BREAK VOLTAGE
# Bisection of 10 steps over +/-10 mV (0.02 mV). A run counts as high once D is high and D
# and DB have stood apart for the last nanosecond, as in the offset bench. A seed draws one
# mismatch sample.
proc offset_deck {corner netlist {seed {}} {break 4}} {
    set vi [expr {sin($break * $::pi / 16)}]
    set body [string map [list @VI@ $vi] {vvin vin 0 @VI@
vvref vref 0 @VI@
@PHASES@
.control
let window = 10e-3
let lo = -window
let hi = window
let n = 0
let high = 0
let settled = 0
while n < 10
  alter vvin dc = @VI@ + (lo + hi)/2
  tran 0.1n 26n
  let const.settled = vecmin(abs(v(d) - v(db)) + 10*v(vdd)[0]*(time lt 25e-9)) gt 0.5*v(vdd)[0]
  let const.high = settled and (v(d)[length(v(d))-1] gt 0.5*v(vdd)[length(v(vdd))-1])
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
  echo vos_mv = $&vos
else
  echo error: offset outside the bisection window
end
.endc}]
    return [bench "offset at V$break" $corner $netlist [string map [list @PHASES@ $::bench_phases] $body] $seed]
}

# PLATE RESIDUAL
# The VIN plate's distance from the reference when LAT rises, with VIN through 1 kOhm at the
# centre of segment 0 or 7 and the reference at V4: what the transfer switches leave unsettled.
proc residual_deck {corner netlist} {
    set low [expr {sin($::pi / 16) / 2}]
    set high [expr {(sin(7 * $::pi / 16) + 1) / 2}]
    set body [string map [list @V4@ $::v4 @LOW@ $low @HIGH@ $high] {vvinsource vinsource 0 @LOW@
rvin vinsource vin 1k
vvref vref 0 @V4@
@PHASES@
.control
let worst = 0
let error = 0
foreach level @LOW@ @HIGH@
  alter vvinsource dc = $level
  tran 0.01n 12.5n
  meas tran plate find v(xdut.pa) at=12n
  let const.error = abs(plate - @V4@)
  if error gt worst
    let const.worst = error
  end
  destroy all
end
let worst = 1e3*worst
echo residual_mv = $&worst
.endc}]
    return [bench "transfer residual at LAT" $corner $netlist [string map [list @PHASES@ $::bench_phases] $body]]
}

# REFERENCE PLATE SETTLING
# The reference side tracking (TRK and REFT high) behind 4.5 kOhm of tap and selector, the tap
# stepping by a D11 change, V1 to V5 and back; the later time to 0.2 mV of a step's end.
proc settling_deck {corner netlist} {
    set v1 [expr {sin($::pi / 16)}]
    set v5 [expr {sin(5 * $::pi / 16)}]
    set body [string map [list @V4@ $::v4 @V1@ $v1 @V5@ $v5] {vvin vin 0 @V4@
vtap tap 0 pwl(0 @V1@ 1n @V1@ 1.1n @V5@ 101n @V5@ 101.1n @V1@)
rtap tap vref 4.5k
vtrk trk 0 {vdd}
vreft reft 0 {vdd}
vxfer xfer 0 0
vlat lat 0 0
xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
.control
tran 0.01n 201n
let up = vecmax(time*(abs(v(xdut.pb) - @V5@) gt 0.2e-3)*(time lt 101e-9)) - 1.05e-9
let down = vecmax(time*(abs(v(xdut.pb) - @V1@) gt 0.2e-3)) - 101.05e-9
if abs(v(xdut.pb)[length(time)-1] - @V1@) gt 0.2e-3 or up gt 99e-9
  echo error: plate not within 0.2 mV at the end of a step
end
let worst = up
if down gt up
  let worst = down
end
let tau = 1e9*worst/log(abs(@V5@ - @V1@)/0.2e-3)
let worst = 1e9*worst
echo settle_ns = $&worst
echo tau_ns = $&tau
.endc}]
    return [bench "reference plate settling behind 4.5 kOhm" $corner $netlist $body]
}

# OFFSET MODEL
# The tool's offset model (gelda size, section OFFSET) read with the sizes of the edited
# netlist: the pair, the plates, the tail, the latch and the reset switches.
proc parameter {lines pattern key} {
    foreach line $lines {
        if {[string match -nocase X* $line] && [string match $pattern [instance_name $line]]} {
            if {[regexp "(?:^| )$key=(\[0-9.e+-\]+)" $line -> value]} {
                return [expr {$value * 1e-6}]
            }
        }
    }
    error "no $key on $pattern"
}

proc count {lines pattern} {
    set total 0
    foreach line $lines {
        if {[string match -nocase X* $line] && [string match $pattern [instance_name $line]]} {
            incr total
        }
    }
    return $total
}

proc model_context {lines} {
    set context $::context
    foreach {key pattern} {tail Xm0 latch_nmos Xm3 latch_pmos Xm5 precharge Xm7} {
        dict set context comparator $key width [parameter $lines $pattern W]
        dict set context comparator $key length [parameter $lines $pattern L]
    }
    foreach {device pattern} {nfet Xran pfet Xrap} {
        dict set context comparator reset $device width [parameter $lines $pattern W]
        dict set context comparator reset $device length [parameter $lines $pattern L]
    }
    dict set context comparator units [count $lines Xca*]
    return $context
}

proc model_sizes {context lines} {
    set sizes [gelda::size::sizes $context [parameter $lines Xm1a L] 1 [parameter $lines Xm1a W] \
        [parameter $lines Xcaa W]]
    dict set sizes pair units [count $lines {Xm1[a-z]}]
    return $sizes
}

proc model {lines} {
    set context [model_context $lines]
    set sizes [model_sizes $context $lines]
    lassign [gelda::size::worst_offset $context $sizes] corner sigma
    set facts [gelda::size::offset $context tt $sizes]
    return [dict create sigma $sigma corner $corner alpha [dict get $facts alpha] \
        cs [dict get $facts cs]]
}

# VARIANT RUNS
proc figure {output name} {
    return [dict get [gelda::spice::figures $output [list $name]] $name]
}

set results [dict create]
set cpu [dict create]
set lines [split [string trimright [read [set handle [open $source]]]] \n]
close $handle
if {![llength $names]} {
    set names [dict keys $variants]
}
foreach name $names {
    if {![dict exists $variants $name]} {
        error "unknown variant '$name' (known: [join [dict keys $variants] {, }])"
    }
    set place [file join $folder $name]
    file delete -force $place
    set edited [edit_netlist $lines [dict get $variants $name]]
    if {$diffusion} {
        set edited [add_diffusion $edited]
    }
    set netlist [file join $place gelda_comp.spice]
    write_file $netlist [join $edited \n]\n
    lassign [split_supply $edited] split used
    write_file [file join $place supply.spice] [join $split \n]\n
    set row [model $edited]

    lassign [supply_deck [file join $place supply.spice] $used] deck charges
    lassign [run [file join $place supply] supply $deck] output seconds
    dict set cpu $name supply $seconds
    foreach charge $charges {
        dict set row q_$charge [figure $output charge_$charge]
    }
    foreach corner {ss_cold ss_hot} {
        lassign [run [file join $place $corner] decision [decision_deck $corner $netlist]] output seconds
        dict set cpu $name decision_$corner $seconds
        dict set row t_$corner [figure $output t_ns]
    }
    lassign [run [file join $place ss_cold] residual [residual_deck ss_cold $netlist]] output seconds
    dict set cpu $name residual $seconds
    dict set row residual [figure $output residual_mv]
    lassign [run [file join $place ss_cold] settling [settling_deck ss_cold $netlist]] output seconds
    dict set cpu $name settling $seconds
    dict set row settle [figure $output settle_ns]
    dict set row tau [figure $output tau_ns]

    if {$name in $offset_variants} {
        foreach corner {ff_hot ss_cold} {
            set values {}
            for {set break 1} {$break <= 7} {incr break} {
                lassign [run [file join $place $corner] offset$break \
                    [offset_deck $corner $netlist {} $break]] output seconds
                lappend values [figure $output vos_mv]
            }
            dict set cpu $name offset_$corner $seconds
            dict set row nominal_$corner $values
        }
        set values {}
        set total 0.0
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lassign [run [file join $place tt] sample$seed [offset_deck tt $netlist $seed]] output seconds
            lappend values [figure $output vos_mv]
            set total [expr {$total + $seconds}]
        }
        dict set cpu $name monte_carlo $total
        set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        dict set row sigma_tt [expr {sqrt($sum / ($samples - 1))}]
        dict set row mean_tt $mean
    }
    dict set results $name $row
    puts stderr "$name: $row"
}

# LEAST REFERENCE PLATE
# The least Cs that meets the offset target at every corner in the tool's model, with today's
# pair and with the pair free (L on the search grid, 4 units of 1 to 40 um), plates of 1 to 4
# units of 4 to 8 um. Its settling behind 4.5 kOhm is simulated on the netlist with those
# plates and that pair.
proc plate_candidates {} {
    set candidates {}
    foreach units {1 2 3 4} {
        foreach side {4 4.5 5 5.5 6 6.5 7 7.5 8} {
            set context $::context
            dict set context comparator units $units
            set sizes [gelda::size::sizes $context 1e-6 1 6.2e-6 [expr {$side * 1e-6}]]
            lappend candidates [list $units $side [dict get [gelda::size::offset $context tt $sizes] cs]]
        }
    }
    return [lsort -real -index 2 $candidates]
}

proc least_plate {lines target free} {
    set context [model_context $lines]
    set pairs [list [list [parameter $lines Xm1a L] [parameter $lines Xm1a W]]]
    if {$free} {
        set pairs {}
        foreach length [dict get $context comparator search lengths] {
            for {set width 1.0} {$width <= 40.0} {set width [expr {$width + 0.5}]} {
                lappend pairs [list $length [expr {$width * 1e-6}]]
            }
        }
    }
    foreach candidate [plate_candidates] {
        lassign $candidate units side cs
        dict set context comparator units $units
        set best {}
        foreach pair $pairs {
            lassign $pair length width
            set sizes [gelda::size::sizes $context $length 1 $width [expr {$side * 1e-6}]]
            dict set sizes pair units 4
            lassign [gelda::size::worst_offset $context $sizes] corner sigma
            if {$sigma <= $target && ($best eq "" || $width * $length < [lindex $best 1] * [lindex $best 0])} {
                set best [list $length $width $sigma $corner]
            }
        }
        if {$best ne ""} {
            return [concat [list $units $side $cs] $best]
        }
    }
    error "no plate within the search meets [expr {$target * 1e3}] mV"
}

set limit [gelda::size::offset_limit signoff/stage1_sky130.limits.toml]
set target [gelda::size::target [dict get $limit max] [dict get $limit samples] \
    [dict get [gelda::size::margin design/sky130/agreement.json] error]]
set plates {}
foreach {label free} {today 0 free 1} {
    lassign [least_plate $lines $target $free] units side cs length width sigma corner
    set edits [list [list set Xc\[ab\]? W $side L $side] \
        [list set {Xm[12][a-d]} W [expr {$width * 1e6}] L [expr {$length * 1e6}]]]
    foreach letter [lrange {a b c d} $units end] {
        lappend edits [list drop Xc\[ab\]$letter]
    }
    set edited [edit_netlist $lines $edits]
    if {$diffusion} {
        set edited [add_diffusion $edited]
    }
    set place [file join $folder plate_$label]
    file delete -force $place
    set netlist [file join $place gelda_comp.spice]
    write_file $netlist [join $edited \n]\n
    lassign [run $place settling [settling_deck ss_cold $netlist]] output seconds
    dict set plates $label [dict create units $units side $side cs $cs length $length \
        width $width sigma $sigma corner $corner settle [figure $output settle_ns] \
        tau [figure $output tau_ns] cpu $seconds]
}

# TABLES
proc microamps {charge} {
    return [format %.2f [expr {$charge * 1e13}]]
}

puts "\nSupply at ff_hot (mean I(VDD) as C1 at 10 MS/s, uA), decision time from LAT (1 mV at V4, ns),\
offset sigma by the tool's model (worst corner, mV), transfer residual at LAT and reference plate\
settling to 0.2 mV behind 4.5 kOhm at ss_cold. Schematic netlist[expr {$diffusion ? " with single-finger diffusion" : ""}].\n"
puts "| variant | VDD | source precharge | drain and output precharge | latch pmos | phase inverters | output logic | leakage | phase inputs | ss_cold | ss_hot | sigma model | residual, mV | settle, ns | CPU, s |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
dict for {name row} $results {
    set parts {}
    foreach group {source_precharge output_precharge latch_pmos phase_inverters output_logic} {
        if {[dict exists $row q_$group]} {
            lappend parts [microamps [dict get $row q_$group]]
        } else {
            lappend parts -
        }
    }
    set drive 0.0
    foreach phase {trk reft xfer lat} {
        set drive [expr {$drive + [dict get $row q_drive_$phase]}]
    }
    puts [format "| %s | %s | %s | %s | %s | %.2f | %.2f | %.3f (%s) | %.3f | %.1f | %.0f |" $name \
        [microamps [expr {-[dict get $row q_total]}]] [join $parts " | "] \
        [microamps [dict get $row q_leakage]] [microamps $drive] \
        [dict get $row t_ss_cold] [dict get $row t_ss_hot] [expr {[dict get $row sigma] * 1e3}] \
        [dict get $row corner] [dict get $row residual] [dict get $row settle] \
        [tcl::mathop::+ {*}[dict values [dict get $cpu $name]]]]
}

if {[llength $offset_variants]} {
    puts "\nOffset at V4 on the schematic: sigma and mean over $samples samples at tt (seeds 1 to $samples),\
and without mismatch at ff_hot and ss_cold (mV). CPU seconds of the Monte Carlo and of one bisection.\n"
    puts "| variant | sigma tt | mean tt | nominal ff_hot, V1 to V7 | nominal ss_cold, V1 to V7 | CPU, Monte Carlo | CPU, one bisection |"
    puts "|---|---|---|---|---|---|---|"
    foreach name $offset_variants {
        if {![dict exists $results $name sigma_tt]} {
            continue
        }
        set row [dict get $results $name]
        set nominal {}
        foreach corner {ff_hot ss_cold} {
            lappend nominal [join [lmap value [dict get $row nominal_$corner] {format %+.2f $value}] {, }]
        }
        puts [format "| %s | %.3f | %+.3f | %s | %s | %.0f | %.1f |" $name [dict get $row sigma_tt] \
            [dict get $row mean_tt] {*}$nominal [dict get $cpu $name monte_carlo] \
            [dict get $cpu $name offset_ss_cold]]
    }
}

puts "\nLeast reference plate for the offset target of [format %.3f [expr {$target * 1e3}]] mV\
(the tool's model, worst corner), and its settling to 0.2 mV behind 4.5 kOhm at ss_cold.\n"
puts "| pair | plates | Cs at tt, fF | pair W x L a side, um | sigma, mV | 4.5 kOhm x Cs, ns | simulated tau, ns | settle, ns | CPU, s |"
puts "|---|---|---|---|---|---|---|---|---|"
dict for {label row} $plates {
    dict with row {
        puts [format "| %s | %d x %.1f um | %.0f | %.1f x %.2f | %.3f (%s) | %.2f | %.2f | %.1f | %.1f |" \
            [dict get {today "today's" free "free"} $label] $units $side [expr {$cs * 1e15}] \
            [expr {4 * $width * 1e6}] [expr {$length * 1e6}] [expr {$sigma * 1e3}] $corner \
            [expr {4.5e3 * $cs * 1e9}] $tau $settle $cpu]
    }
}
