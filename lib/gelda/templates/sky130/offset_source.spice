* comparator offset without mismatch behind the ladder, a reference selector and 1 kOhm on VIN
* %GENERATED%
* The extracted ladder's wire resistance adds about 5,000 nodes. KLU solves them in about half the
* time of the default solver, and its figures agreed with the default's within one search cell.
.option klu
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {0.55*vdd}
vtrk trk 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
vreft reft 0 pwl(0 {vdd} 4n {vdd} 4.5n 0)
vxfer xfer 0 pwl(0 0 6n 0 6.5n {vdd})
vlat lat 0 pwl(0 0 12n 0 12.5n {vdd})

* INPUT
vvin source 0 0.5
rvin source vin 1k

* LADDER
vvrefp vrefp 0 %FS%
vvrefn vrefn 0 0
xladder vrefp vrefn v1 v2 v3 v4 v5 v6 v7 vss ladder

* REFERENCE SELECTORS
* Rk takes Vk while D11 is low and V(k+4) while it is high, so every flash reference carries
* an on and an off selector as in the stage.
vd11 d11 0 0
vd11b d11b 0 {vdd}
xr1low_n v1 d11b r1 vss %NFET% L=%SELECTOR_NL% W=%SELECTOR_NW% nf=%SELECTOR_FINGERS%
xr1low_p v1 d11 r1 vdd %PFET% L=%SELECTOR_PL% W=%SELECTOR_PW% nf=%SELECTOR_FINGERS%
xr1high_n v5 d11 r1 vss %NFET% L=%SELECTOR_NL% W=%SELECTOR_NW% nf=%SELECTOR_FINGERS%
xr1high_p v5 d11b r1 vdd %PFET% L=%SELECTOR_PL% W=%SELECTOR_PW% nf=%SELECTOR_FINGERS%
xr2low_n v2 d11b r2 vss %NFET% L=%SELECTOR_NL% W=%SELECTOR_NW% nf=%SELECTOR_FINGERS%
xr2low_p v2 d11 r2 vdd %PFET% L=%SELECTOR_PL% W=%SELECTOR_PW% nf=%SELECTOR_FINGERS%
xr2high_n v6 d11 r2 vss %NFET% L=%SELECTOR_NL% W=%SELECTOR_NW% nf=%SELECTOR_FINGERS%
xr2high_p v6 d11b r2 vdd %PFET% L=%SELECTOR_PL% W=%SELECTOR_PW% nf=%SELECTOR_FINGERS%
xr3low_n v3 d11b r3 vss %NFET% L=%SELECTOR_NL% W=%SELECTOR_NW% nf=%SELECTOR_FINGERS%
xr3low_p v3 d11 r3 vdd %PFET% L=%SELECTOR_PL% W=%SELECTOR_PW% nf=%SELECTOR_FINGERS%
xr3high_n v7 d11 r3 vss %NFET% L=%SELECTOR_NL% W=%SELECTOR_NW% nf=%SELECTOR_FINGERS%
xr3high_p v7 d11b r3 vdd %PFET% L=%SELECTOR_PL% W=%SELECTOR_PW% nf=%SELECTOR_FINGERS%

* REFERENCE OF THE DEVICE UNDER TEST
* One of these joins vref to R1, R2, R3 or V4 for each break, the others stay open. 1 mOhm
* against the tap's 0.2 to 3 kOhm moves nothing.
rpick1 r1 vref 1e12
rpick2 r2 vref 1e12
rpick3 r3 vref 1e12
rpick4 v4 vref 1e12

xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
cd d 0 10f
cdb db 0 10f

.control
set num_threads=1

* SEARCH STATE
* As in the offset bench: a %STEPS%-step bisection grid of %CELLS% cells over +/-window, centred on the
* reference node's own DC voltage, so the ladder's tap error is not counted.
let pi = 3.14159265358979
let window = %WINDOW%
let steps = %STEPS%
let cells = 2^steps
let supply = @vdd[dc]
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
let flash = 0
let pick = 0

* SEARCH PER BREAK VOLTAGE
while k <= %LAST_BREAK%

  * reference path and phases of this break
  let const.flash = k ne %CENTRE%
  alter rpick1 = 1e12
  alter rpick2 = 1e12
  alter rpick3 = 1e12
  alter rpick4 = 1e12
  if flash
    if k lt %CENTRE%
      let const.pick = k
      alter vd11 dc = 0
      alter vd11b dc = supply
    else
      let const.pick = k - %CENTRE%
      alter vd11 dc = supply
      alter vd11b dc = 0
    end
    set pick = "$&pick"
    alter rpick{$pick} = 1e-3
    alter @vreft[pwl] = [ 0 $&supply 4e-9 $&supply 4.5e-9 0 ]
  else
    alter rpick4 = 1e-3
    alter @vreft[pwl] = [ 0 $&supply 2e-9 $&supply 2.5e-9 0 ]
  end
  op
  let const.vi = v(vref)
  destroy all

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

    * high once D is high and D and DB have stood apart for the last nanosecond
    tran 0.1n 26n
    let const.settled = vecmin(abs(v(d) - v(db)) + 10*v(vdd)[0]*(time lt 25e-9)) gt 0.5*v(vdd)[0]
    let const.high = settled and (v(d)[length(v(d))-1] gt 0.5*v(vdd)[length(v(vdd))-1])
    destroy all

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

  if lo gt 0 and hi lt cells
    let const.vos = 1e3*window*((lo + hi)/cells - 1)
    echo vos_v{$index}_mv = $&vos
  else
    echo error: offset at v{$index} lies outside the bisection window
  end
  echo reference of v{$index} at $&vi V
  let const.k = k + 1
end
.endc
.end
