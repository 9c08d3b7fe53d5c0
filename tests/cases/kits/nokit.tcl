# A made-up kit that leaves out its transistors
set name nokit
set title "no kit"
set library sky130A/libs.tech/combined
set spiceinit {}
set length_unit 1e-6
set corners {tt {process tt vdd 1.8 temp 27 passives nom}}
set passive_corners {nom}
set mismatch_corner tt
set fs 1.0
set switches {}
set resistor {}
set capacitor {}
