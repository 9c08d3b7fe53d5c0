namespace eval gelda::switch {}

proc gelda::switch::characterise {kit command out runs workers} {
    error "the switch part is not built yet"
}
