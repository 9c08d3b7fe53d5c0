# The offset sigma at V4 from signoff's bisection on the extracted layout, against the plain
# ngspice Monte Carlo of 'gelda prove' on the schematic with a staircase input. Both use 40
# samples, whose ratio lies within 0.73 to 1.37 with 95 % probability for equal true sigmas,
# so a factor of 1.5 either way still catches a factor of 2.
case agreement-offset-v4 {
    set signed [gelda::prove::signoff_value build/signoff/stage1_sky130/spec/values.csv offset_v4 layout]
    set own [gelda::stats::sigma [gelda::prove::own_values build/sky130/prove/offset.csv]]
    puts [format "      signoff %.3f mV on the extracted layout, gelda prove %.3f mV on the schematic" $signed $own]
    check {[gelda::stats::agree $signed $own 1.5]} "the two sigmas differ by more than a factor of 1.5"
}
