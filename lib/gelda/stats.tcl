namespace eval gelda::stats {}

proc gelda::stats::mean {values} {
    if {[llength $values] < 1} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation (n - 1).
proc gelda::stats::sigma {values} {
    if {[llength $values] < 2} {
        error "a deviation needs two values or more, got [llength $values]"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# AGREEMENT
# Two estimates agree when their ratio lies within [1/factor, factor], in either order.
proc gelda::stats::agree {measured reference factor} {
    foreach value [list $measured $reference $factor] {
        if {![string is double -strict $value] || $value <= 0} {
            error "agreement needs positive numbers, got '$value'"
        }
    }
    if {$factor < 1} {
        error "factor must be at least 1, got $factor"
    }
    set ratio [expr {double($measured) / $reference}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}
