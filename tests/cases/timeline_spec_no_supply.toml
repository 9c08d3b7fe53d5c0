kind = "analog"
kit = "sky130"

[[spec]]
name = "settle_vl"
figure = "settle.vl_ns"
max = 100
unit = "ns"
