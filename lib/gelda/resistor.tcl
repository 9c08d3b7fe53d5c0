namespace eval gelda::resistor {}

proc gelda::resistor::characterise {kit command out runs workers} {
    error "the resistor part is not built yet"
}
