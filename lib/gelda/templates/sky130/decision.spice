* comparator decision time for inputs 1 mV apart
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
let pi = 3.14159265358979
let fs = %FS%
let k = 3
let vi = 0
let side = 0
let worst = 0
let half = 0
let unsettled = 0

* SLOWER OF THE TWO SIGNS AT V3 AND V4
while k <= 4
  let const.vi = fs*sin(k*pi/%DIVISIONS%)
  alter vvref dc = const.vi
  let const.worst = 0
  foreach sign -1 1
    alter vvin dc = vi + $sign*1e-3
    tran 0.02n 60n
    let const.half = 0.5*v(vdd)[0]
    meas tran decide trig v(lat) val=$&half rise=1 targ v(done) val=$&half rise=1

    * DONE can rise while both latch outputs still sit low, so the decision ends at the later
    * of DONE and the last instant that D and DB stood less than half a supply apart.
    let apart = abs(v(d) - v(db))
    let tlat = vecmin(time + 1*(v(lat) lt half))
    let settle = vecmax(time*(apart lt half)*(time gt tlat)) - tlat
    let const.unsettled = apart[length(apart)-1] lt half
    let const.side = decide
    if settle gt side
      let const.side = settle
    end
    destroy all
    if unsettled
      echo error: D and DB were not apart at the end of the run at $sign mV
    end
    if side gt worst
      let const.worst = side
    end
  end
  set index = "$&k"
  let const.worst = 1e9*worst
  echo t_v{$index}_ns = $&worst
  let const.k = k + 1
end
.endc
.end
