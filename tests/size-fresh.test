# FRESH SIZING
# make test sizes every kit that has committed sizes again into build/KIT/size, from the
# committed tables. Sizes and predictions must match the committed ones.
foreach path [lsort [glob -nocomplain design/*/sizes.json]] {
    set kitname [file tail [file dirname $path]]
    case size-fresh-$kitname [list apply {{kitname} {
        set context [gelda::size::context $kitname tables/$kitname]
        foreach {name objects} [list sizes.json {pair capacitor} \
                predicted.json [gelda::size::predicted_objects [gelda::size::corners $context]]] {
            set committed [gelda::batch::json design/$kitname/$name "committed record"]
            set fresh [gelda::batch::json build/$kitname/size/$name "fresh record"]
            set found [gelda::size::differences [dict remove $committed generated] \
                [dict remove $fresh generated] $objects 1e-5]
            check {$found eq {}} "$name: [join $found {; }]"
        }
    }} $kitname]
}
