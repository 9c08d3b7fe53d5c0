namespace eval gelda::capacitor {}

proc gelda::capacitor::characterise {kit command out runs workers} {
    error "the capacitor part is not built yet"
}
