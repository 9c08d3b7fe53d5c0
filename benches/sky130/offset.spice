* comparator offset by bisection at each break voltage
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
let pi = 3.14159265358979
let fs = 1.0
let window = 10e-3
let steps = 9
let k = 1
let vi = 0
let lo = 0
let hi = 0
let high = 0
let n = 0
let vos = 0

* BISECTION PER BREAK VOLTAGE
while k <= 7
  let const.vi = fs*sin(k*pi/16)
  alter vvref dc = const.vi
  let const.lo = -window
  let const.hi = window
  let const.n = 0
  while n < steps
    alter vvin dc = vi + (lo + hi)/2
    tran 0.1n 20n
    let const.high = v(d)[length(v(d))-1] gt 0.5*v(vdd)[length(v(vdd))-1]
    destroy all
    if high
      let const.hi = (lo + hi)/2
    else
      let const.lo = (lo + hi)/2
    end
    let const.n = n + 1
  end
  set index = "$&k"

  * A bracket still touching the window means the offset lies outside it.
  if lo gt -window and hi lt window
    let const.vos = 1e3*(lo + hi)/2
    echo vos_v{$index}_mv = $&vos
  else
    echo error: offset at v{$index} lies outside the bisection window
  end
  let const.k = k + 1
end
.endc
.end
