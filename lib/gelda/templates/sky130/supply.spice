* comparator supply as C1 at 10 MS/s
* %GENERATED%
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* VIN alternates between the centres of segments 0 and 7 while the comparator tracks, so every
* conversion flips D. VREF is V4 from an ideal source.
.param fs = %FS%
.param angle = {3.14159265358979/%DIVISIONS%}
.param low = {0.5*fs*sin(1*angle)}
.param high = {0.5*(fs*sin(7*angle) + fs)}
vvsource vsource 0 pulse({low} {high} 60n 0.5n 0.5n 99.5n 200n)
rvin vsource vin 1k
vvref vref 0 {fs*sin(4*angle)}
vvcm vcm 0 {0.55*vdd}

* PHASES
* Every conversion starts at a multiple of 100 ns: TRK falls at 2 ns, REFT at 4 ns, XFER rises at
* 6 ns and LAT at 12 ns, as in the decision bench. The comparator resets from 50 ns: LAT falls,
* then XFER, then TRK and REFT rise.
vtrk0 trk0 0 pulse({vdd} 0 2n 0.5n 0.5n 51.5n 100n)
vreft0 reft0 0 pulse({vdd} 0 4n 0.5n 0.5n 49.5n 100n)
vxfer0 xfer0 0 pulse(0 {vdd} 6n 0.5n 0.5n 45.5n 100n)
vlat0 lat0 0 pulse(0 {vdd} 12n 0.5n 0.5n 37.5n 100n)

* PHASE DRIVE
* In the stage the phases come from logic on VDD, so each pin is driven through an inverter pair
* on the bench's own VDD, and the charge that the pin takes counts in i_ua. Only the first
* inverter's input is charged by the ideal source.
xtrk1n trk1 trk0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xtrk1p trk1 trk0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xtrk2n trk trk1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xtrk2p trk trk1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xreft1n reft1 reft0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xreft1p reft1 reft0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xreft2n reft reft1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xreft2p reft reft1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xxfer1n xfer1 xfer0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xxfer1p xfer1 xfer0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xxfer2n xfer xfer1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xxfer2p xfer xfer1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xlat1n lat1 lat0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xlat1p lat1 lat0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xlat2n lat lat1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xlat2p lat lat1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1

xdut vdd vss vin vref vcm trk reft xfer lat d db done gelda_comp
cd d 0 10f
cdb db 0 10f

.control
set num_threads=1

* MEAN CURRENTS
* Two conversions of warm-up from the operating point, then the mean over 20 conversions.
* A current drawn from a source reads negative in ngspice, so each mean is negated.
tran 1n 2200n
let reached = time[length(time)-1]
if reached lt 2199e-9
  echo error: the supply run stopped at $&reached s
end
meas tran charge_vdd integ i(vdd) from=200n to=2200n
meas tran charge_vref integ i(vvref) from=200n to=2200n
meas tran charge_vcm integ i(vvcm) from=200n to=2200n
let i_ua = -1e6*charge_vdd/2000e-9
let i_ref_ua = -1e6*charge_vref/2000e-9
let i_vcm_ua = -1e6*charge_vcm/2000e-9
echo i_ua = $&i_ua
echo i_ref_ua = $&i_ref_ua
echo i_vcm_ua = $&i_vcm_ua

* DECISIONS
* D must follow VIN in every measured conversion, so a comparator that stopped deciding cannot
* pass for a lean one. Odd conversions sample segment 7, and D is read 40 ns into each.
let wrong = 0
let conversion = 2
while conversion < 22
  let at = conversion*100e-9 + 40e-9
  let after = floor(mean(time lt at)*length(time) + 0.5)
  let decided = v(d)[after] gt 0.5*v(vdd)[0]
  let expected = conversion - 2*floor(conversion/2)
  if decided ne expected
    let wrong = wrong + 1
  end
  let conversion = conversion + 1
end
if wrong gt 0
  echo error: D was wrong in $&wrong of 20 conversions
end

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
