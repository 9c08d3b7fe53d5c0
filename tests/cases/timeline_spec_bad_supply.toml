kind = "analog"
kit = "sky130"

[[spec]]
name = "supply"
figure = "supply.i_ua"
max = "lots"
unit = "uA"
