# REGENERATED TABLES
# make test writes each kit's tables into build/KIT/tables; they must match the committed ones.
foreach kitname {sky130 sg13g2} {
    case characterise-tables-$kitname [list apply {{kitname} {
        set committed [lsort [glob -nocomplain -tails -directory tables/$kitname *.csv]]
        set regenerated [lsort [glob -nocomplain -tails -directory build/$kitname/tables *.csv]]
        check {[llength $committed] > 0} "no committed tables for $kitname"
        check {$committed eq $regenerated} "tables differ: committed $committed, regenerated $regenerated"
        foreach name $committed {
            set differences [gelda::table::compare [gelda::table::read tables/$kitname/$name] \
                [gelda::table::read build/$kitname/tables/$name]]
            check {$differences eq {}} "$name: [join $differences {; }]"
        }
    }} $kitname]
}
