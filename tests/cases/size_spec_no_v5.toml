kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 100
res = "low"
cap = "low"

# THRESHOLDS
[[spec]]
name = "threshold_v1"
figure = "thresholds.err_v1_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 1 minus its target, DC bisection"

[[spec]]
name = "threshold_v2"
figure = "thresholds.err_v2_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 2 minus its target, DC bisection"

[[spec]]
name = "threshold_v3"
figure = "thresholds.err_v3_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 3 minus its target, DC bisection"

[[spec]]
name = "threshold_v4"
figure = "thresholds.err_v4_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 4 minus its target, DC bisection"

[[spec]]
name = "threshold_v5"
figure = "thresholds.err_v5_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 5 minus its target, DC bisection"

[[spec]]
name = "threshold_v6"
figure = "thresholds.err_v6_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 6 minus its target, DC bisection"

[[spec]]
name = "threshold_v7"
figure = "thresholds.err_v7_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "effective threshold 7 minus its target, DC bisection"

[[spec]]
name = "threshold_steps"
figure = "steps.code_errors"
max = 0
cell = "stage1"
about = "wrong codes at 5 mV either side of each break voltage, stepped from segments 0 and 7"

# SLOW RAMP
[[spec]]
name = "ramp_v1"
figure = "ramp.err_v1_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 1 of a slow ramp minus its target"

[[spec]]
name = "ramp_v2"
figure = "ramp.err_v2_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 2 of a slow ramp minus its target"

[[spec]]
name = "ramp_v3"
figure = "ramp.err_v3_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 3 of a slow ramp minus its target"

[[spec]]
name = "ramp_v4"
figure = "ramp.err_v4_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 4 of a slow ramp minus its target"

[[spec]]
name = "ramp_v5"
figure = "ramp.err_v5_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 5 of a slow ramp minus its target"

[[spec]]
name = "ramp_v6"
figure = "ramp.err_v6_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 6 of a slow ramp minus its target"

[[spec]]
name = "ramp_v7"
figure = "ramp.err_v7_mv"
min = -4
max = 4
unit = "mV"
cell = "stage1"
about = "transition 7 of a slow ramp minus its target"

[[spec]]
name = "ramp_monotonic"
figure = "ramp.backsteps"
max = 0
cell = "stage1"
about = "code decreases during the rising ramp"

[[spec]]
name = "ramp_codes"
figure = "ramp.codes"
min = 8
cell = "stage1"
about = "distinct codes seen during the ramp"

# OFFSET
[[spec]]
name = "offset_v1"
figure = "offset.vos_v1_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V1"

[[spec]]
name = "offset_v2"
figure = "offset.vos_v2_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V2"

[[spec]]
name = "offset_v3"
figure = "offset.vos_v3_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V3"

[[spec]]
name = "offset_v4"
figure = "offset.vos_v4_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V4"

[[spec]]
name = "offset_vx"
figure = "offset.vos_v5_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V5"

[[spec]]
name = "offset_v6"
figure = "offset.vos_v6_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V6"

[[spec]]
name = "offset_v7"
figure = "offset.vos_v7_mv"
samples = 40
statistic = "sigma"
max = 2
unit = "mV"
about = "offset of the comparator deciding V7"

[[spec]]
name = "offset_v1_stretch"
figure = "offset.vos_v1_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "offset_v2_stretch"
figure = "offset.vos_v2_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "offset_v3_stretch"
figure = "offset.vos_v3_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "offset_v4_stretch"
figure = "offset.vos_v4_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "offset_v5_stretch"
figure = "offset.vos_v5_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "offset_v6_stretch"
figure = "offset.vos_v6_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "offset_v7_stretch"
figure = "offset.vos_v7_mv"
samples = 40
statistic = "sigma"
max = 1
unit = "mV"
stretch = true

# SETTLING
[[spec]]
name = "settle_vl"
figure = "settle.vl_ns"
max = 100
unit = "ns"
cell = "stage1"
about = "clock edge to VL within 2 mV of the correct bound, 1 pF, worst of 56 segment steps"

[[spec]]
name = "settle_vh"
figure = "settle.vh_ns"
max = 100
unit = "ns"
cell = "stage1"
about = "clock edge to VH within 2 mV of the correct bound, 1 pF, worst of 56 segment steps"

# SUPPLY
[[spec]]
name = "supply"
figure = "supply.i_ua"
max = 100
unit = "uA"
cell = "stage1"
about = "mean I(VDD) plus I(VREFP) at 10 MS/s, input alternating between segments 0 and 7"

# AREA
[[spec]]
name = "area"
figure = "stage1.area_um2"
max = 20000
unit = "um2"

[[spec]]
name = "area_stretch"
figure = "stage1.area_um2"
max = 10000
unit = "um2"
stretch = true
