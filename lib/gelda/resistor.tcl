namespace eval gelda::resistor {
    variable bias 0.01 ;# volts across a strip, low enough to leave the voltage coefficient out
    variable reference 27.0 ;# temperature of the tabulated values
    variable residual_limit 1e-3 ;# largest relative misfit of a strip to its line in length
    variable points 8 ;# temperatures across the kit's range
    variable tables [dict create]
}

# FITS
# Least squares through the columns of design, which are scaled to their largest magnitude
# before the normal equations are solved. Returns one coefficient a column.
proc gelda::resistor::least_squares {design values} {
    if {[llength $design] != [llength $values]} {
        error "[llength $design] rows of the design for [llength $values] values"
    }
    set count [llength [lindex $design 0]]
    if {$count < 1 || [llength $design] < $count} {
        error "a fit of $count coefficients needs $count points or more, got [llength $design]"
    }
    for {set j 0} {$j < $count} {incr j} {
        set scale($j) 0.0
    }
    foreach row $design value $values {
        if {[llength $row] != $count} {
            error "design row of [llength $row] values for $count coefficients"
        }
        foreach cell [concat $row [list $value]] {
            if {![string is double -strict $cell]} {
                error "not a number: '$cell'"
            }
        }
        for {set j 0} {$j < $count} {incr j} {
            set scale($j) [expr {max($scale($j), abs(double([lindex $row $j])))}]
        }
    }
    for {set j 0} {$j < $count} {incr j} {
        if {$scale($j) == 0} {
            error "fit is singular: column $j is zero"
        }
    }

    # normal equations
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $design value $values {
                set xi [expr {[lindex $row $i] / $scale($i)}]
                set xj [expr {$j == $count ? $value : [lindex $row $j] / $scale($j)}]
                set sum [expr {$sum + $xi * $xj}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # elimination with partial pivoting
    set size 0.0
    foreach line $matrix {
        foreach cell [lrange $line 0 end-1] {
            set size [expr {max($size, abs($cell))}]
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-12 * $size} {
            error "fit is singular: the points do not separate $count coefficients"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    for {set j 0} {$j < $count} {incr j} {
        lset result $j [expr {[lindex $result $j] / $scale($j)}]
    }
    return $result
}

# A strip's resistance against length is a line. Needs three lengths or more, and fails when
# a point lies further from the line than the residual limit.
proc gelda::resistor::line {lengths values} {
    variable residual_limit
    if {[llength $lengths] < 3} {
        error "a line in length needs three lengths or more, got [llength $lengths]"
    }
    set design [lmap length $lengths {list $length 1.0}]
    lassign [least_squares $design $values] slope intercept
    set worst 0.0
    foreach length $lengths value $values {
        set misfit [expr {abs($slope * $length + $intercept - $value) / abs($value)}]
        set worst [expr {max($worst, $misfit)}]
    }
    if {$worst > $residual_limit} {
        error [format "resistance is not a line in length: misfit %.3g, limit %g" $worst $residual_limit]
    }
    return [list $slope $intercept $worst]
}

# Temperature coefficients about tnom: value = v0 * (1 + tc1 * dT + tc2 * dT^2).
proc gelda::resistor::coefficients {temperatures values tnom} {
    if {[llength [lsort -unique -real $temperatures]] < 3} {
        error "temperature coefficients need three temperatures or more"
    }
    set design [lmap temperature $temperatures {
        set dt [expr {$temperature - $tnom}]
        list 1.0 $dt [expr {$dt * $dt}]
    }]
    lassign [least_squares $design $values] v0 c1 c2
    return [list $v0 [expr {$c1 / $v0}] [expr {$c2 / $v0}]]
}

proc gelda::resistor::polynomial {tc1 tc2 tnom temperature} {
    set dt [expr {$temperature - $tnom}]
    return [expr {1.0 + $tc1 * $dt + $tc2 * $dt * $dt}]
}

# Pelgrom coefficient of sigma = A / sqrt(area) through the origin, each point weighted by its
# own sigma. Needs three areas or more.
proc gelda::resistor::pelgrom {areas sigmas} {
    if {[llength $areas] != [llength $sigmas]} {
        error "[llength $areas] areas for [llength $sigmas] deviations"
    }
    if {[llength [lsort -unique -real $areas]] < 3} {
        error "a matching fit needs three areas or more"
    }
    set top 0.0
    set bottom 0.0
    foreach area $areas sigma $sigmas {
        if {![string is double -strict $area] || ![string is double -strict $sigma] || $area <= 0 || $sigma <= 0} {
            error "matching needs positive areas and deviations, got $area and $sigma"
        }
        set x [expr {1.0 / sqrt($area)}]
        set top [expr {$top + $x / $sigma}]
        set bottom [expr {$bottom + $x * $x / ($sigma * $sigma)}]
    }
    return [expr {$top / $bottom}]
}

# MODEL CARD
# The .model lines of one subcircuit of a kit file, as model name -> parameter -> text.
# Continuation lines are joined and comments after ';' dropped.
proc gelda::resistor::card_models {path subckt} {
    if {![file exists $path]} {
        error "model file $path not found"
    }
    set text [gelda::batch::slurp $path]
    set statements {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \;] 0]]
        if {[string match +* $line] && [llength $statements]} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend statements $line
        }
    }
    set inside 0
    set found 0
    set models [dict create]
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set found 1
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$keyword eq ".model" && $inside} {
            set name [lindex $words 1]
            regsub -all {\s*=\s*} [join [lrange $words 3 end]] = rest
            set parameters [dict create]
            foreach {- key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)=(\{[^\}]*\}|'[^']*'|[^\s\{']+)} $rest] {
                dict set parameters [string tolower $key] $value
            }
            dict set models $name $parameters
        }
    }
    if {!$found} {
        error "no subcircuit $subckt in $path"
    }
    if {$inside} {
        error "subcircuit $subckt of $path has no .ends"
    }
    return $models
}

# The card's coefficient texts for body and head, in the order body tc1 tc2 tnom, head tc1 tc2
# tnom. A parameter the card leaves out takes the kit's stated default, else the read fails.
proc gelda::resistor::card_texts {card root} {
    set models [card_models [file join $root [dict get $card file]] [dict get $card subckt]]
    set texts {}
    foreach part {body head} {
        set facts [dict get $card $part]
        set model [dict get $facts model]
        if {![dict exists $models $model]} {
            error "no .model $model in subcircuit [dict get $card subckt]"
        }
        foreach key {tc1 tc2 tnom} {
            set name [string tolower [dict get $facts $key]]
            if {[dict exists $models $model $name]} {
                lappend texts [string trim [dict get $models $model $name] ']
            } elseif {[dict exists $card defaults $name]} {
                lappend texts [dict get $card defaults $name]
            } else {
                error "model $model gives no $name and the kit states no default"
            }
        }
    }
    return $texts
}

# STRIP DECK
# One strip a width and length, each on its own source, with the sub terminal at 0. The card's
# coefficients are voltage sources, so that ngspice evaluates their expressions with the
# corner's parameters. The first run is at the table's temperature, then the kit's range.
proc gelda::resistor::temperatures {kit} {
    variable reference
    variable points
    set low Inf
    set high -Inf
    dict for {name corner} [dict get $kit corners] {
        set low [expr {min($low, [dict get $corner temp])}]
        set high [expr {max($high, [dict get $corner temp])}]
    }
    set list [list $reference]
    for {set index 0} {$index < $points} {incr index} {
        lappend list [expr {round(100.0 * ($low + ($high - $low) * $index / ($points - 1.0))) / 100.0}]
    }
    return $list
}

proc gelda::resistor::deck {kit passives} {
    variable bias
    set facts [dict get $kit resistor]
    set lines [list "* [dict get $facts model] strips at passives $passives" \
        [gelda::kit::models $kit [dict get [gelda::kit::corner $kit [dict get $kit mismatch_corner]] process] $passives]]
    set saved {}
    set heads {}
    set index 0
    foreach width [dict get $facts widths] {
        set first 1
        foreach length [dict get $facts lengths] {
            lappend lines "vs$index s$index 0 $bias" \
                "xs$index s$index 0 0 [dict get $facts model] [gelda::kit::size $kit $width $length]"
            lappend saved vs$index#branch
            if {$first && [dict get $facts head] ne ""} {
                lappend heads "@[format [dict get $facts head] xs$index]\[resistance\]"
            }
            set first 0
            incr index
        }
    }
    set index 0
    foreach text [card_texts [dict get $facts card] [gelda::kit::root]] {
        lappend lines "vcard$index card$index 0 [expr {[string is double -strict $text] ? $text : "\{[string trim $text \{\}]\}"}]"
        lappend saved v(card$index)
        incr index
    }
    set vectors [concat $saved $heads]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite" \
        "save [join $vectors]"
    foreach temperature [temperatures $kit] {
        lappend lines "dc temp $temperature $temperature 1" "wrdata resistor_$passives.data [join $vectors]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# STRIP ROWS
# One row a width from the data of one passive corner. At each temperature the strips of a width
# give a line in length. Where the kit names a head element its resistance at 27 C, against
# half the intercept, gives the body's length offset, else the offset is 0. The heads at every
# temperature follow from the intercept with that offset.
proc gelda::resistor::rows {kit passives data} {
    variable bias
    variable reference
    set facts [dict get $kit resistor]
    set widths [dict get $facts widths]
    set lengths [dict get $facts lengths]
    set temperatures [temperatures $kit]
    set strips [expr {[llength $widths] * [llength $lengths]}]
    set heads [expr {[dict get $facts head] ne "" ? [llength $widths] : 0}]
    set records [gelda::batch::columns $data [expr {1 + $strips + 6 + $heads}]]
    if {[llength $records] != [llength $temperatures]} {
        error "strip run at $passives gave [llength $records] temperatures, expected [llength $temperatures]"
    }
    foreach record $records temperature $temperatures {
        if {abs([lindex $record 0] - $temperature) > 1e-6} {
            error "strip run at $passives is at [lindex $record 0] C, expected $temperature"
        }
    }
    set first [lindex $records 0]
    lassign [lrange $first [expr {1 + $strips}] [expr {$strips + 6}]] \
        body_tc1 body_tc2 body_tnom head_tc1 head_tc2 head_tnom
    set sweep [lrange $records 1 end]
    set span [lrange $temperatures 1 end]

    set rows {}
    set fit_widths {}
    set fit_conductances {}
    set index 0
    foreach width $widths {
        set slopes {}
        set intercepts {}
        foreach record $records {
            set values {}
            for {set k 0} {$k < [llength $lengths]} {incr k} {
                set current [expr {abs([lindex $record [expr {1 + $index + $k}]])}]
                if {$current <= 0} {
                    error "strip of width $width at $passives carries no current"
                }
                lappend values [expr {$bias / $current}]
            }
            lassign [line $lengths $values] slope intercept
            lappend slopes $slope
            lappend intercepts $intercept
        }
        set slope [lindex $slopes 0]
        set offset 0.0
        if {$heads} {
            set head [lindex $first [expr {1 + $strips + 6 + [llength $fit_widths]}]]
            set offset [expr {(2.0 * $head - [lindex $intercepts 0]) / $slope}]
        }
        set head_values [lmap s $slopes b $intercepts {expr {($b + $s * $offset) / 2.0}}]
        set head27 [lindex $head_values 0]
        if {$slope <= 0 || $head27 <= 0} {
            error "strips of width $width at $passives give a sheet of [expr {$slope * $width}] and a head of $head27 ohm"
        }
        lassign [coefficients $span [lrange $slopes 1 end] $body_tnom] - sim_body_tc1 sim_body_tc2
        lassign [coefficients $span [lrange $head_values 1 end] $head_tnom] - sim_head_tc1 sim_head_tc2
        lappend rows [list $passives $width [expr {$slope * $width}] $offset $head27 \
            $body_tnom $body_tc1 $body_tc2 $head_tnom $head_tc1 $head_tc2 \
            $sim_body_tc1 $sim_body_tc2 $sim_head_tc1 $sim_head_tc2]
        lappend fit_widths $width
        lappend fit_conductances [expr {1.0 / $slope}]
        incr index [llength $lengths]
    }

    # sheet and width offset over all widths: W / R per length = (W - dW) / Rsh
    lassign [least_squares [lmap width $fit_widths {list $width 1.0}] $fit_conductances] gain base
    set sheet [expr {1.0 / $gain}]
    set narrowing [expr {-$base * $sheet}]
    return [lmap row $rows {concat $row [list $sheet $narrowing]}]
}

# MATCHING DECK
# Pairs of equal strips at the mismatch corner, each strip on its own source. Every instance
# draws its own mismatch, and .option seed keeps the draw repeatable.
proc gelda::resistor::pair_deck {kit width length pairs seed} {
    variable bias
    set facts [dict get $kit resistor]
    set lines [list "* [dict get $facts model] pairs of W $width L $length, seed $seed" \
        [gelda::kit::corner_models $kit [dict get $kit mismatch_corner] 1] ".option seed=$seed"]
    set saved {}
    for {set index 0} {$index < 2 * $pairs} {incr index} {
        lappend lines "vm$index m$index 0 $bias" \
            "xm$index m$index 0 0 [dict get $facts model] [gelda::kit::size $kit $width $length]"
        lappend saved vm$index#branch
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "save [join $saved]" \
        "dc temp 27 27 1" "wrdata [pair_name $width $length].data [join $saved]" .endc .end
    return [join $lines \n]\n
}

proc gelda::resistor::pair_name {width length} {
    return [format "pairs_%g_%g" [expr {round($width * 1e9)}] [expr {round($length * 1e9)}]]
}

# The relative difference of each pair, (a - b) over their mean, from a list of values taken
# in pairs.
proc gelda::resistor::differences {values} {
    if {[llength $values] < 4 || [llength $values] % 2} {
        error "pairs need an even count of two pairs or more, got [llength $values] values"
    }
    set result {}
    foreach {a b} $values {
        if {$a <= 0 || $b <= 0} {
            error "pair values must be positive, got $a and $b"
        }
        lappend result [expr {2.0 * ($a - $b) / ($a + $b)}]
    }
    return $result
}

# MATCHING
# The relative sigma of each size's pairs and the Pelgrom coefficient over the sizes. samples
# holds one list of values a size, taken in pairs. Returns the table rows and the coefficient.
proc gelda::resistor::matching {sizes seeds pairs samples} {
    set rows {}
    set areas {}
    set sigmas {}
    foreach size $sizes seed $seeds values $samples {
        lassign $size width length
        set sigma [gelda::stats::sigma [differences $values]]
        lappend areas [expr {$width * $length}]
        lappend sigmas $sigma
        lappend rows [list $width $length $pairs $seed $sigma [expr {$sigma * sqrt($width * $length)}]]
    }
    return [list $rows [pelgrom $areas $sigmas]]
}

# RESISTOR PART
proc gelda::resistor::columns {} {
    return {corner w_m sheet_ohm_sq dl_m head_ohm body_tnom_c body_tc1_card body_tc2_card
        head_tnom_c head_tc1_card head_tc2_card body_tc1_sim body_tc2_sim head_tc1_sim head_tc2_sim
        sheet_fit_ohm_sq dw_fit_m coefficients l_min_m l_max_m t_min_c t_max_c a_r_m}
}

proc gelda::resistor::characterise {kit command out runs workers} {
    variable bias
    variable reference
    set facts [dict get $kit resistor]
    set used [dict get $facts coefficients]
    if {$used ni {card sim}} {
        error "resistor coefficients must be card or sim, got '$used'"
    }
    set jobs [dict create]
    foreach passives [dict get $kit passive_corners] {
        dict set jobs resistor_$passives [deck $kit $passives]
    }
    set seeds {}
    set seed 1
    foreach size [dict get $facts mismatch] {
        lassign $size width length
        dict set jobs [pair_name $width $length] [pair_deck $kit $width $length [dict get $facts pairs] $seed]
        lappend seeds $seed
        incr seed
    }
    set results [gelda::batch::run $kit $runs $jobs $workers]

    # matching
    set pairs [dict get $facts pairs]
    set samples {}
    foreach size [dict get $facts mismatch] {
        lassign $size width length
        set record [lindex [gelda::batch::columns \
            [dict get $results [pair_name $width $length] data] [expr {1 + 2 * $pairs}]] 0]
        lappend samples [lmap current [lrange $record 1 end] {expr {abs($current) > 0 ? $bias / abs($current) : 0}}]
    }
    lassign [matching [dict get $facts mismatch] $seeds $pairs $samples] matching_rows coefficient

    # strips
    set temperatures [temperatures $kit]
    set span [lrange $temperatures 1 end]
    set lengths [dict get $facts lengths]
    set rows {}
    foreach passives [dict get $kit passive_corners] {
        foreach row [rows $kit $passives [dict get $results resistor_$passives data]] {
            lappend rows [concat $row [list $used [tcl::mathfunc::min {*}$lengths] \
                [tcl::mathfunc::max {*}$lengths] [lindex $span 0] [lindex $span end] $coefficient]]
        }
    }
    set model [dict get $facts model]
    set split [expr {[dict get $facts head] ne "" ?
        "the head element's resistance parameter at 27 C splits the intercept into heads and the body's length offset dl_m" :
        "heads are half the zero-length intercept and dl_m is 0"}]
    gelda::table::write [file join $out resistor.csv] $command [list \
        "$model at the passive corners [join [dict get $kit passive_corners] {, }] with the transistor models of [dict get $kit mismatch_corner], sub terminal and one end at 0, $bias V across each strip" \
        "DC runs of [llength [dict get $facts widths]] widths by [llength $lengths] lengths at [format %g $reference] C and at [join [lmap t $span {format %g $t}] {, }] C; at each width and temperature a line in length, every strip within a relative misfit of $::gelda::resistor::residual_limit" \
        "$split; head_ohm is one end at the row's width, sheet_ohm_sq is ohm per square of drawn width" \
        "values are at [format %g $reference] C; sheet_fit_ohm_sq and dw_fit_m fit W / (R per length) = (W - dW) / Rsh over all widths" \
        "card coefficients are read from the .model lines of [dict get $facts card subckt] in [dict get $facts card file] and evaluated by ngspice at the corner" \
        "sim coefficients fit the body's R per length and the head over the temperatures about each tnom" \
        "the sizing scales body and heads by the $used coefficients, R(T) = R([format %g $reference]) * p(T) / p([format %g $reference])" \
        "a_r_m: sigma(dR/R) of a pair = A_R / sqrt(W L), fixed-seed Monte Carlo at [dict get $kit mismatch_corner] of $pairs pairs at each of [llength $seeds] sizes, seeds [join $seeds {, }]"] \
        [columns] $rows
    gelda::table::write [file join $out resistor_matching.csv] $command [list \
        "$model pairs at [dict get $kit mismatch_corner] with mismatch, 27 C, $bias V across each strip, one instance a draw" \
        "sigma_rel is the deviation of 2 (Ra - Rb) / (Ra + Rb) over the pairs, a_r_m is sigma_rel * sqrt(W L)"] \
        {w_m l_m pairs seed sigma_rel a_r_m} $matching_rows
}

# MODEL
# The resistance of one strip from the table, as body and one head at the given temperature.
# Between widths of the table the body's conductance per length, the head's conductance and the
# length offset are interpolated linearly, which is exact while the width offset is linear in
# W. Length, width and temperature must lie within what was characterised.
proc gelda::resistor::parts {path corner width length temperature} {
    set table [load $path]
    set rows [dict get $table corners]
    if {![dict exists $rows $corner]} {
        error "resistor table $path has no corner '$corner' (has [join [dict keys $rows] {, }])"
    }
    set rows [dict get $rows $corner]
    foreach value [list $width $length $temperature] name {width length temperature} {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set first [lindex $rows 0]
    set last [lindex $rows end]
    inside width $width [dict get $first w_m] [dict get $last w_m]
    inside length $length [dict get $first l_min_m] [dict get $first l_max_m]
    inside temperature $temperature [dict get $first t_min_c] [dict get $first t_max_c]

    set below $first
    set above $first
    foreach row $rows {
        set below $above
        set above $row
        if {[dict get $row w_m] >= $width} {
            break
        }
    }
    set w0 [dict get $below w_m]
    set w1 [dict get $above w_m]
    set share [expr {$w1 > $w0 ? ($width - $w0) / ($w1 - $w0) : 0.0}]
    set mix {}
    foreach key {conductance head_conductance dl_m body_tc1 body_tc2 head_tc1 head_tc2 body_tnom_c head_tnom_c} {
        dict set mix $key [expr {(1.0 - $share) * [dict get $below $key] + $share * [dict get $above $key]}]
    }
    set reference $::gelda::resistor::reference
    set body [expr {($length - [dict get $mix dl_m]) / [dict get $mix conductance]}]
    set head [expr {1.0 / [dict get $mix head_conductance]}]
    if {$body <= 0} {
        error "length $length is shorter than the body's length offset"
    }
    set tnom [dict get $mix body_tnom_c]
    set body [expr {$body * [polynomial [dict get $mix body_tc1] [dict get $mix body_tc2] $tnom $temperature] /
        [polynomial [dict get $mix body_tc1] [dict get $mix body_tc2] $tnom $reference]}]
    set tnom [dict get $mix head_tnom_c]
    set head [expr {$head * [polynomial [dict get $mix head_tc1] [dict get $mix head_tc2] $tnom $temperature] /
        [polynomial [dict get $mix head_tc1] [dict get $mix head_tc2] $tnom $reference]}]
    return [dict create body $body head $head]
}

proc gelda::resistor::value {path corner width length temperature} {
    set parts [parts $path $corner $width $length $temperature]
    return [expr {[dict get $parts body] + 2.0 * [dict get $parts head]}]
}

proc gelda::resistor::inside {name value low high} {
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "$name $value lies outside the characterised range ($low to $high)"
    }
}

# TABLE
# Rows by corner in order of width, each a dict with the coefficients the table says the sizing
# uses. Every number must be one, sheet and head must be positive, and a corner must not repeat
# a width.
proc gelda::resistor::load {path} {
    variable tables
    if {[dict exists $tables $path]} {
        return [dict get $tables $path]
    }
    set table [gelda::table::read $path]
    set names [columns]
    foreach name $names {
        gelda::table::column $table $name
    }
    set corners [dict create]
    foreach row [dict get $table rows] {
        set record [dict create]
        foreach name $names {
            set cell [lindex $row [gelda::table::column $table $name]]
            if {$name ni {corner coefficients} && ![string is double -strict $cell]} {
                error "$path: $name '$cell' is not a number"
            }
            dict set record $name $cell
        }
        set used [dict get $record coefficients]
        if {$used ni {card sim}} {
            error "$path: coefficients must be card or sim, got '$used'"
        }
        foreach name {sheet_ohm_sq head_ohm w_m} {
            if {[dict get $record $name] <= 0} {
                error "$path: $name [dict get $record $name] is not positive"
            }
        }
        dict set record conductance [expr {[dict get $record w_m] / [dict get $record sheet_ohm_sq]}]
        dict set record head_conductance [expr {1.0 / [dict get $record head_ohm]}]
        foreach key {body_tc1 body_tc2 head_tc1 head_tc2} {
            dict set record $key [dict get $record ${key}_$used]
        }
        dict lappend corners [dict get $record corner] $record
    }
    dict for {corner rows} $corners {
        set rows [lsort -command {apply {{a b} {
            expr {[dict get $a w_m] < [dict get $b w_m] ? -1 : [dict get $a w_m] > [dict get $b w_m] ? 1 : 0}
        }}} $rows]
        set previous {}
        foreach row $rows {
            if {$previous ne {} && [dict get $row w_m] == $previous} {
                error "$path: corner $corner has width $previous twice"
            }
            set previous [dict get $row w_m]
        }
        dict set corners $corner $rows
    }
    set result [dict create corners $corners]
    dict set tables $path $result
    return $result
}
