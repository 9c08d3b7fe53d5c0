* comparator offset by bisection at each break voltage
* %GENERATED%
vdd vdd 0 {vdd}
vss vss 0 0
vvin vin 0 0.5
vvref vref 0 0.5
vvcm vcm 0 {0.55*vdd}
vtrk trk 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
vreft reft 0 pwl(0 {vdd} 4n {vdd} 4.5n 0)
vxfer xfer 0 pwl(0 0 6n 0 6.5n {vdd})
vlat lat 0 pwl(0 0 12n 0 12.5n {vdd})
xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
cd d 0 10f
cdb db 0 10f

.control
set num_threads=1

* SEARCH STATE
* Vectors made before the first analysis sit in the const plot, which every later plot reads.
* The search runs on the grid of a %STEPS%-step bisection of the window, in cells of 2*window/%CELLS%,
* so a comparator whose decision rises with VIN reads exactly the cell that plain bisection
* would. lo and hi are grid points, and the window edges 0 and cells count as low and high
* without a run.
let pi = 3.14159265358979
let fs = %FS%
let window = %WINDOW%
let steps = %STEPS%
let cells = 2^steps
let k = %FIRST_BREAK%
let vi = 0
let lo = 0
let hi = 0
let lowchecked = 0
let highchecked = 0
let m = 0
let high = 0
let guess = 0
let below = 0
let above = 0
let last = 0
let before = 0
let vos = 0
let settled = 0

* SEARCH PER BREAK VOLTAGE
* The first break bisects the whole window. Each later break extrapolates its cell from the
* two breaks before and brackets it by a quarter of the last change, one cell at least. Both
* ends are checked, the side that fails is doubled until it holds or meets the window, and
* the bracket is bisected.
while k <= %LAST_BREAK%
  let const.vi = fs*sin(k*pi/%DIVISIONS%)
  alter vvref dc = const.vi
  if k eq %FIRST_BREAK%
    let const.lo = 0
    let const.hi = cells
  else
    if k eq %SECOND_BREAK%
      let const.before = last
    end
    let const.guess = 2*last - before
    if guess lt 0
      let const.guess = 0
    end
    if guess gt cells - 1
      let const.guess = cells - 1
    end
    let const.below = floor(abs(last - before)/4)
    if below lt 1
      let const.below = 1
    end
    let const.above = below
    let const.lo = guess - below
    let const.hi = guess + 1 + above
  end
  if lo lt 0
    let const.lo = 0
  end
  if hi gt cells
    let const.hi = cells
  end
  let const.lowchecked = lo le 0
  let const.highchecked = hi ge cells

  while hi - lo gt 1 or not lowchecked or not highchecked
    if not lowchecked
      let const.m = lo
    else
      if not highchecked
        let const.m = hi
      else
        let const.m = floor((lo + hi)/2)
      end
    end
    alter vvin dc = vi + window*(2*m/cells - 1)
    * A run counts as high once D is high and D and DB have stood apart for the last
    * nanosecond. The latch regenerates at about 2 ns a decade at ss_cold, 6.4 ns for 1 mV and
    * 8.4 ns for 0.1 mV on the extracted layout, so one still unsettled 12.75 ns after LAT saw an
    * input within about a microvolt of its threshold, far inside one cell, and counts as low.
    tran 0.1n 26n
    let const.settled = vecmin(abs(v(d) - v(db)) + 10*v(vdd)[0]*(time lt 25e-9)) gt 0.5*v(vdd)[0]
    let const.high = settled and (v(d)[length(v(d))-1] gt 0.5*v(vdd)[length(v(vdd))-1])
    destroy all

    * A failed end still bounds the other side, so it becomes that side's end.
    if not lowchecked
      if high
        let const.hi = lo
        let const.highchecked = 1
        let const.below = 2*below
        let const.lo = guess - below
        if lo le 0
          let const.lo = 0
          let const.lowchecked = 1
        end
      else
        let const.lowchecked = 1
      end
    else
      if not highchecked
        if high
          let const.highchecked = 1
        else
          let const.lo = hi
          let const.above = 2*above
          let const.hi = guess + 1 + above
          if hi ge cells
            let const.hi = cells
            let const.highchecked = 1
          end
        end
      else
        if high
          let const.hi = m
        else
          let const.lo = m
        end
      end
    end
  end
  let const.before = last
  let const.last = lo
  set index = "$&k"

  * A bracket still touching the window means the offset lies outside it.
  if lo gt 0 and hi lt cells
    let const.vos = 1e3*window*((lo + hi)/cells - 1)
    echo vos_v{$index}_mv = $&vos
  else
    echo error: offset at v{$index} lies outside the bisection window
  end
  let const.k = k + 1
end
.endc
.end
