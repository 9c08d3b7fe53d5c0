namespace eval gelda::pelgrom {}

proc gelda::pelgrom::characterise {kit command out runs workers} {
    error "the pelgrom part is not built yet"
}
