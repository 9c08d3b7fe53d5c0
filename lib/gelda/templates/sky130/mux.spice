* mux hold on 1 pF and switch-drive supply
* %GENERATED%
* Held charge moves by up to 0.3 mV with the default tolerance and a 1 ns step, against
* 0.03 mV at this tolerance.
.option reltol=1e-4
.param supply = 0
vdd vdd 0 {vdd}
vss vss 0 0

* TAPS
.param fs = %FS%
.param angle = {3.14159265358979/%DIVISIONS%}
vvrefn vrefn 0 0
vvrefp vrefp 0 {fs}
vv1 v1 0 {fs*sin(1*angle)}
vv2 v2 0 {fs*sin(2*angle)}
vv3 v3 0 {fs*sin(3*angle)}
vv4 v4 0 {fs*sin(4*angle)}
vv5 v5 0 {fs*sin(5*angle)}
vv6 v6 0 {fs*sin(6*angle)}
vv7 v7 0 {fs*sin(7*angle)}

* SELECTS
* Hold runs every code for two conversions, 0 up to 7, and the second of each pair keeps its
* code, so only the opening of the 4:1 switches moves the held loads. Supply alternates 0 and 7.
* Every S falls at the clock edge, D11M moves at 19 ns and the new S rises at 20 ns. The hold
* and supply sources sit in series, and supply zeroes one set or the other.
.param hold = {vdd*(1 - supply)}
vs0h s0 s0x pwl(0 0 20n 0 20.5n {hold} 100n {hold} 100.5n 0 120n 0 120.5n {hold} 200n {hold} 200.5n 0 820n 0 820.5n {hold} 900n {hold} 900.5n 0 920n 0 920.5n {hold} 1000n {hold} 1000.5n 0)
vs0s s0x 0 pulse(0 {vdd*supply} 20n 0.5n 0.5n 79.5n 200n)
vs1h s1 s1x pwl(0 0 220n 0 220.5n {hold} 300n {hold} 300.5n 0 320n 0 320.5n {hold} 400n {hold} 400.5n 0 1020n 0 1020.5n {hold} 1100n {hold} 1100.5n 0 1120n 0 1120.5n {hold} 1200n {hold} 1200.5n 0)
vs1s s1x 0 0
vs2h s2 s2x pwl(0 0 420n 0 420.5n {hold} 500n {hold} 500.5n 0 520n 0 520.5n {hold} 600n {hold} 600.5n 0 1220n 0 1220.5n {hold} 1300n {hold} 1300.5n 0 1320n 0 1320.5n {hold} 1400n {hold} 1400.5n 0)
vs2s s2x 0 0
vs3h s3 s3x pwl(0 0 620n 0 620.5n {hold} 700n {hold} 700.5n 0 720n 0 720.5n {hold} 800n {hold} 800.5n 0 1420n 0 1420.5n {hold} 1500n {hold} 1500.5n 0 1520n 0 1520.5n {hold} 1600n {hold} 1600.5n 0)
vs3s s3x 0 pulse(0 {vdd*supply} 120n 0.5n 0.5n 79.5n 200n)
vd11mh d11m d11mx pwl(0 0 819n 0 819.5n {hold} 1700n {hold})
vd11ms d11mx 0 pulse(0 {vdd*supply} 119n 0.5n 0.5n 99.5n 200n)

xdut vdd vss vrefn vrefp v1 v2 v3 v4 v5 v6 v7 d11m s0 s1 s2 s3 vl vh mux
cvl vl 0 1p
cvh vh 0 1p

.control
set num_threads=1

* HOLD
* Each hold runs from the clock edge that opens the muxes in the second conversion of a code
* to the rise of its S again, and the greatest move is kept with its sign. Both instants are pulse corners and fall on time
* points, and the interpolation only covers a point placed just beside one.
tran 1n 1600n
let reached = time[length(time)-1]
if reached lt 1599e-9
  echo error: the hold run stopped at $&reached s
end
let worst_vl = 0
let worst_vh = 0
let code = 0
while code <= 7
  let open = (2*code + 1)*100e-9
  let close = open + 20e-9
  foreach edge open close
    let at = $edge
    let after = floor(mean(time lt at)*length(time) + 0.5)
    let share = (at - time[after-1])/(time[after] - time[after-1])
    let vl_$edge = v(vl)[after-1] + share*(v(vl)[after] - v(vl)[after-1])
    let vh_$edge = v(vh)[after-1] + share*(v(vh)[after] - v(vh)[after-1])
  end
  let move_vl = 1e3*(vl_close - vl_open)
  let move_vh = 1e3*(vh_close - vh_open)
  if abs(move_vl) gt abs(worst_vl)
    let worst_vl = move_vl
  end
  if abs(move_vh) gt abs(worst_vh)
    let worst_vh = move_vh
  end
  let code = code + 1
end
echo hold_vl_mv = $&worst_vl
echo hold_vh_mv = $&worst_vh

* SUPPLY
* Ten pairs of codes 0 and 7 after the first conversion, which starts from the operating point.
alterparam supply = 1
reset
tran 1n 2100n
let reached = time[length(time)-1]
if reached lt 2099e-9
  echo error: the supply run stopped at $&reached s
end
let charge = integ(i(vdd))
let at = 100e-9
let after = floor(mean(time lt at)*length(time) + 0.5)
let share = (at - time[after-1])/(time[after] - time[after-1])
let start = charge[after-1] + share*(charge[after] - charge[after-1])
let i_ua = -1e6*(charge[length(charge)-1] - start)/(reached - at)
echo i_ua = $&i_ua

* CPU TIME
* ngspice keeps its process times to itself, so they are read from the kernel. The set and let
* commands lower the case of their line, hence the detour for CLK_TCK.
let hertz = `echo clk_tck | tr '[:lower:]' '[:upper:]' | xargs getconf`
let process = `cut -d' ' -f4 /proc/self/stat | xargs -I@ cut -d' ' -f4 /proc/@/stat`
let user = `cut -d' ' -f14 /proc/$&process/stat`
let system = `cut -d' ' -f15 /proc/$&process/stat`
let cpu_s = (user + system)/hertz
echo cpu_s = $&cpu_s
.endc
.end
