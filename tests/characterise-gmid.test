# LOOKUP AGAINST A DIRECT OPERATING POINT
# Points between the grid's nodes in VGS and VDS, in the committed tables.
foreach {kitname device corner length vds vgs} {
    sky130 nfet tt 0.5e-6 0.7 0.675
    sg13g2 pfet ss_cold 0.13e-6 0.5 0.575
} {
    case characterise-gmid-lookup-$kitname [list apply {{kitname device corner length vds vgs} {
        set kit [gelda::kit::load $kitname]
        set direct [gelda::gmid::operating_point $kit $device $corner $length $vds $vgs \
            build/tests/operating_point_$kitname]
        set path tables/$kitname/gmid_${device}_$corner.csv
        set report {}
        foreach quantity {id_w gm_id gds_id cgg_w cdd_w} {
            set table [gelda::gmid::lookup $path $length $vds $vgs $quantity]
            set error [expr {$table / [dict get $direct $quantity] - 1}]
            lappend report [format "%s %+.3f %%" $quantity [expr {100 * $error}]]
            check {abs($error) <= 0.01} "$quantity: table $table, ngspice [dict get $direct $quantity]"
        }
        puts "      $kitname $device $corner: [join $report {, }]"
    }} $kitname $device $corner $length $vds $vgs]
}

# THRESHOLD AGAINST THE GM/ID TABLE
# The threshold comes from a 5 mV sweep of its own; at that VGS the 50 mV table must give the
# target current.
foreach {kitname device corner} {sky130 pfet ss_cold sg13g2 nfet ff_cold} {
    case characterise-gmid-threshold-$kitname [list apply {{kitname device corner} {
        set table [gelda::table::read tables/$kitname/threshold.csv]
        set found 0
        foreach row [dict get $table rows] {
            lassign $row name where length vds vt
            if {$name ne $device || $where ne $corner} {
                continue
            }
            incr found
            set current [gelda::gmid::lookup tables/$kitname/gmid_${device}_$corner.csv $length $vds $vt id_w]
            set target [expr {$::gelda::gmid::square_current / $length}]
            check {abs($current / $target - 1) <= 0.02} "L $length: ID/W $current at VT $vt, target $target"
        }
        check {$found == 9} "$found lengths for $device at $corner"
    }} $kitname $device $corner]
}
