# Comparator (SKY130)

Every comparator of the stage is the cell `gelda_comp`: a StrongARM latch behind a sampled capacitive input, with an SR latch on its outputs. The schematic is design/sky130/gelda_comp.sch, the layout is drawn by layout/sky130/gelda_comp.tcl, and the benches are benches/sky130/offset.spice, benches/sky130/decision.spice and benches/sky130/supply.spice. The schematic, its symbol and the benches are written by `gelda write sky130` from templates in lib/gelda/templates/sky130 and the sizes in design/sky130/sizes.json.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VIN | analog in | converter input, sampled when TRK falls and held until LAT has fired |
| VREF | analog in | the reference tap (Rk, or V4 for C1) |
| VCM | analog in | gate reset level, 0.55 VDD in the benches; the stage will generate it |
| TRK | in | high: VIN-side gate on VCM, VIN-side plate on VIN |
| REFT | in | high: reference-side gate on VCM, reference-side plate on VREF |
| XFER | in | high: both plates on VREF, and tied to each other |
| LAT | in | high: the StrongARM evaluates; low: it precharges |
| D, DB | out | D is high when VIN is above VREF plus the offset; held by the SR latch until the next decision |
| DONE | out | high once either StrongARM output has fallen (completion for the flash sequence); see Known weaknesses |

## Operation

Each side has an input capacitor Cs (four 6 um x 6 um MIM units, about 0.30 pF) between a plate node (PA, PB) and a latch gate (GA, GB). While TRK and REFT are high, both gates sit on VCM and the plates track VIN and VREF. In C1, TRK and REFT fall together at the clock edge. In the flash both fall together once Rk has settled. Neither VIN nor VREF may move from that fall until LAT has fired, because a step on either side while a gate floats moves the threshold. Each plate switch opens one inverter pair after its gate is released, so its charge lands on the plate, which is driven again later, and not on the gate. XFER then puts both plates on VREF and ties them to each other, so the gates differ by alpha (VREF - VIN) at a common mode near VCM, whatever the threshold. LAT fires the latch, and the SR latch holds D until the next decision.

While LAT is low, the common source node s of the input pair is held at VDD by a small pfet (m11, W = 1 um, L = 0.15 um), as the drains are by m7 to m10. The input pair is then off, and s no longer follows the gates. Without it, the charge of the VIN plate switch moved GA, and with it s, between the release of GA and the release of GB, so GB froze its charge against a displaced source. That gave up to -1.04 mV of offset without mismatch on the schematic, varying with the break voltage, and the same for a 2 ns or a 20 ns gap between TRK and REFT.

The outputs of the StrongARM each drive one inverter, so that both carry the same load. The SR latch and the completion gate hang behind those inverters. An earlier draft loaded OA and OB with NAND inputs at different stack positions and showed a systematic offset of about 7 mV.

## Plate switch

Both plates sit on the same tap while the latch fires, so its kickback is meant to be common mode. At ss_cold near 0.8 to 0.9 V the transfer switches are weak, and their mismatch let the kick reach the two plates unequally (Gelda design review, R13). The plate switch ties PA to PB from the transfer until the latch has decided: two LVT transmission gates of W = 4 um, gated by XFER, one drawn on each side as a third finger of that side's XFER gates, so that the two halves are point images and each plate carries the same load.

The width was chosen at ss_cold with `tclsh doc/studies/plate_switch.tcl 0 2 4 8`, which sets the W of each half in a copy of the schematic netlist and runs 40 samples at ss_cold and the four corners without mismatch (run of 23 December 2026, before the changes to the latch and to the bench below):

| plate switch W | sigma at ss_cold, V1 to V7 (mV) | worst offset without mismatch, V1 to V7 (mV) |
|---|---|---|
| none | 1.08, 1.07, 1.07, 1.09, 2.42, 2.21, 1.56 | -0.88, -1.11, -0.88, -0.61, -0.33, -0.10, +0.02 |
| 2 um | 1.07, 1.08, 1.08, 1.07, 1.57, 1.41, 1.17 | -0.88, -1.07, -0.84, -0.57, -0.29, -0.10, +0.02 |
| 4 um | 1.08, 1.08, 1.07, 1.07, 1.23, 1.17, 1.10 | -0.84, -1.04, -0.80, -0.57, -0.29, -0.10, +0.02 |
| 8 um | 1.08, 1.08, 1.08, 1.07, 1.10, 1.08, 1.07 | -0.80, -0.96, -0.76, -0.49, -0.25, -0.06, +0.06 |

4 um is the narrowest width that keeps every break below the sizing target of 1.3 mV (Gelda design review, R10). The XFER switches are twice as wide as the others for the same reason: at W = 4 um the offset sigma grew from 1.1 mV at V4 to 1.5 mV at V7 in an earlier schematic Monte Carlo of 40 samples.

## Switches

All switches are transmission gates of low-threshold devices (nfet_01v8_lvt, pfet_01v8_lvt) with their bodies on the rails. The plan asked for body-tied gates wherever a signal exceeds 0.6 V. We did not build those, for two reasons shown by `tclsh doc/studies/probes.tcl`:

- At ss, -40 C and 1.62 V, a gate of plain devices (W = 5 um each) measures 24.6 kOhm at 0.8 V and 300 kOhm at 0.9 V. The LVT gate of the same width measures 2.11 kOhm at 0.8 V and 4.41 kOhm at 0.9 V, close to the 3 kOhm that the plan reports for a body-tied gate of twice the width.
- A body-tied NMOS that is off still conducts through its well. With its p-well on a 0.707 V tap and its other side at 0 V, a W = 10 um device passes 14.8 uA at tt, 27 C and 293 uA at ff, 100 C. The LVT gate with rail bodies leaks 7.2 nA at ff, 100 C with 0.98 V across (W = 8 um).

So the comparator needs no deep N-well, and no off switch loads a tap through a junction.

## Sizing

The input pair and the input capacitors are sized by `gelda size sky130` (doc/sizing.md), which writes design/sky130/sizes.json. `gelda write sky130` writes the schematic, the symbol and both decks from it, and the Magic script draws the layout from the same file, so the three views cannot disagree on a size. The present sizes are four units a side of two fingers of W = 3.10 um, L = 1 um (24.8 um a side), and four MIM plates of 6 um x 6 um a side. They meet the offset target of 1.466 mV at every corner in the tool's model (1.465 mV at ff_hot, 1.362 mV at tt) and a predicted decision time of 5.94 ns at ss_cold, its slowest corner in the model. The hand-drawn cell before it had fingers of 4 um, which the model puts at 1.35 mV at ff_hot, in the same area, because the floorplan does not shrink below the cell as first drawn.

The earlier hand estimate scaled Pelgrom terms by sensitivities from `tclsh doc/studies/sensitivity.tcl` (an input pair sensitivity of 1.211, a latch NMOS one of 0.086). That study was run on the hand-drawn schematic and not again. The tool's alpha at tt, 0.746, and its latch gain give 1.34 and 0.090 for the same sensitivities at the present sizes.

## Offset bench

benches/sky130/offset.spice bisects the offset at each break voltage on a grid of 512 cells over +/-10 mV (0.039 mV a cell). The first break is bisected in full; each later one starts from a narrow bracket extrapolated from the two before, checks both ends, doubles a side that fails and bisects inside. It reads the cell that a plain bisection would, in 33 transient runs a sample at tt instead of 63.

A run counts as high once D is high and D and DB have stood apart for the last nanosecond of a 26 ns run, 13.75 ns after LAT. DONE is not used for this, because it can rise while both latch outputs still sit low. Near its threshold the latch regenerates at about 2 ns a decade at ss_cold (6.4 ns for 1 mV and 8.4 ns for 0.1 mV on the extracted layout, one sample), so a run still unsettled at the end saw an input within about a microvolt of its threshold and counts as low. The first version read D 8 ns after LAT, when many near-threshold decisions at ss had not been made: that alone read as +0.65 mV of offset at ss on the schematic.

## Measured offset

`signoff run signoff/stage1_sky130.toml` at commit b088152 on 23 December 2026 measures the offset rows on the extracted layout of the sized cell:

| sigma, mV | V1 | V2 | V3 | V4 | V5 | V6 | V7 |
|---|---|---|---|---|---|---|---|
| tt, 40 samples (offset_v1 to v7) | 1.54 | 1.54 | 1.55 | 1.54 | 1.54 | 1.54 | 1.54 |
| ss_cold, 40 samples (offset_cold_v1 to v7) | 1.42 | 1.42 | 1.42 | 1.41 | 1.47 | 1.47 | 1.45 |

Every row is met against 2 mV. The tool predicts 1.36 mV at tt, so the layout reads 1.13 times its prediction, close to the worst variant of the agreement study (doc/agreement.md). The stretch rows against 1 mV are missed. The cell as drawn by hand read 0.92 mV at tt over the same 40 seeds and 1.26 mV over 300 samples (`signoff sim signoff/stage1_sky130.toml offset --corner tt --samples 300`), which shows how far a 40-sample figure can lie from the true sigma. Before the plate switch, `signoff sim signoff/stage1_sky130.toml offset --corner ss_cold --seed 4242` read 2.05 mV at V5 on the hand-drawn cell (Gelda design review, R13).

Without mismatch (offset_nominal_v1 to v7, the same run), in mV:

| corner | V1 | V2 | V3 | V4 | V5 | V6 | V7 |
|---|---|---|---|---|---|---|---|
| tt | -0.10 | -0.14 | -0.10 | +0.02 | +0.21 | +0.37 | +0.49 |
| ss_hot | +0.02 | +0.06 | +0.06 | +0.18 | +0.29 | +0.45 | +0.53 |
| ss_cold | +0.02 | +0.02 | +0.06 | +0.02 | -0.18 | -0.14 | +0.02 |
| ff_hot | -0.18 | -0.10 | +0.06 | +0.25 | +0.45 | +0.64 | +0.76 |

Every figure lies within the rows' -1 to +1 mV, against -1.50 to +1.74 mV on the first layout (R14). On the hand-drawn cell the same rows read -0.49 to +0.37 mV. Most of what the layout adds there came from the 7.4 fF between GA and GB: when GB is released, part of the charge of its reset switch lands on GA, which is already floating. Taking that coupling out of the extracted netlist brought ff_hot to about -0.2 to 0 mV. A line of trkdb drawn under the B-side plate balances the charge that trkd puts on PB while it is held, and took ss_cold at V5 to V7 from -0.84 mV to -0.33 mV. The narrower pair of the sized cell moves V5 to V7 up by about 0.3 mV at tt, ss_hot and ff_hot, which was not traced further.

The second simulation is `gelda prove sky130`. For each of 40 seeds it runs, in one ngspice run and so on one mismatch draw of the schematic, a staircase (the phases at 20 ns, VIN rising 0.25 mV a conversion through V4) and the offset bench as signoff runs it. In the same run of `make test` the staircase read 1.172 mV and the bisection 1.180 mV, a ratio of 0.993 against the bound of sqrt(2) derived in tests/agreement-offset.md. signoff's layout figure at V4 (1.545 mV) is printed beside them and gates nothing, since its draws are other draws on another netlist.

## Offset behind source impedances

In the stage, VIN reaches the comparator through 1 kOhm and the reference through its ladder tap, for the flash also through a reference selector. When a gate's reset switch opens, its charge splits by the impedance on each side, so unequal source impedances on the two plates add an offset that the ideal sources of the offset bench do not show (Gelda design review, R25).

benches/sky130/offset_source.spice runs the search of the offset bench without mismatch in that setting. VIN comes from an ideal source through 1 kOhm. The reference comes from the signed-off `ladder` cell between VREFP = FS and VREFN = 0, so the tap's source resistance follows the corner. For V1 to V3 and V5 to V7 the tap passes through a selector transmission gate sized as the mux's selector, held on, and the off selector from the tap four breaks away sits on the same Rk node, as in the stage. C1 takes V4 directly, and its REFT falls with TRK, while the flash comparators' REFT falls 2 ns later. The offset is counted from the reference node's own DC voltage, so the ladder's tap error is left out. The rows offset_source_v1 to v7 hold it within -1 to +1 mV at every corner, next to offset_nominal_v1 to v7, which stay on the ideal sources.

The reference sees these source resistances at DC (tap and selector, from an operating point with 1 uA into the reference node on the extracted netlists):

| kOhm | V1 | V2 | V3 | V4 | V5 | V6 | V7 |
|---|---|---|---|---|---|---|---|
| tt | 1.75 | 2.62 | 2.75 | 2.24 | 1.65 | 0.94 | 0.45 |
| ss_hot | 2.04 | 3.04 | 3.22 | 2.58 | 2.20 | 1.56 | 0.98 |
| ss_cold | 2.01 | 3.00 | 3.17 | 2.58 | 2.70 | 2.13 | 1.21 |
| ff_hot | 1.50 | 2.23 | 2.34 | 1.91 | 1.38 | 0.75 | 0.29 |

`signoff sim signoff/stage1_sky130.toml offsetsource --corner tt,ss_hot,ss_cold,ff_hot` on 23 December 2026, on the extracted comparator and ladder (wire resistance in the ladder), in mV:

| corner | V1 | V2 | V3 | V4 | V5 | V6 | V7 |
|---|---|---|---|---|---|---|---|
| tt | -0.64 | -0.61 | -0.41 | +0.45 | +0.25 | +0.45 | +0.57 |
| ss_hot | -0.41 | -0.37 | -0.21 | +0.41 | +0.25 | +0.41 | +0.53 |
| ss_cold | -0.29 | -0.29 | -0.21 | +0.37 | -0.29 | -0.25 | -0.10 |
| ff_hot | -0.57 | -0.53 | -0.21 | +0.57 | +0.72 | +0.996 | +1.15 |

V7 at ff_hot misses offset_source_v7 by 0.15 mV, and V6 at ff_hot holds by one search cell (0.039 mV). The same command with `--schematic` gave -0.14 to +0.29 mV, worst at V7 at ff_hot, so most of the effect comes with the layout's parasitics. One sample took 102 to 122 CPU s a corner on the extracted netlists and 54 to 62 s on the schematic, against 5 to 9 s for the offset bench. The extra time goes to the ladder (149 resistor devices, and about 5,000 wire resistors on the extracted netlist) and the selectors, and was not split further.

The side that causes the miss was found by single-break runs of the same deck at V7 at ff_hot, each with one source replaced (the same date, extracted netlists):

| VIN | reference | offset at V7, ff_hot (mV) |
|---|---|---|
| ideal | ideal, at the tap's DC voltage | +0.76 |
| 1 kOhm | ideal | +1.31 |
| ideal | ladder and selector, 0.29 kOhm | +0.61 |
| 1 kOhm | ladder and selector | +1.15 |
| 1 kOhm | ladder, selector and 711 Ohm in series, 1.0 kOhm at DC | +0.96 |

Each side's source impedance pulls the threshold towards its own side, VIN's 1 kOhm by +0.55 mV and the stiff V7 reference by -0.16 mV. The two add to the measured figure within 0.01 mV. The miss therefore comes from the VIN side's share of its gate's reset charge, on top of the +0.76 mV that the cell already shows at V7 at ff_hot with ideal sources (Measured offset). At V1 at tt the reference's 1.75 kOhm dominates instead: -0.10 mV with ideal sources, +0.06 mV with VIN alone behind 1 kOhm, and -0.68 mV with the reference alone behind the ladder.

Matching the reference's DC source resistance to VIN's cut the imbalance at V7 only from +0.39 mV to +0.20 mV, because the tap's impedance over the nanoseconds of the release is not its DC resistance. A series resistor there would also slow the settling of Rk, which the time line cannot spare (Gelda design review, R28). We would rather shrink the charge that splits, with smaller or slower-turning reset switches on both gates, or lower the cell's own offset at V5 to V7 at ff_hot, which takes +0.45 to +0.76 mV of the 1 mV with ideal sources. Neither was tried, because the cell was left unchanged.

## Decision time

Decision time runs from the rise of LAT until DONE is high and D and DB stand apart, for VIN 1 mV above and below VREF, the slower sign taken, at V3 and V4 (Gelda design review, R3). The same `signoff run` gave, on the extracted layout:

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| at V3, ns | 3.86 | 6.32 | 5.75 | 3.04 |
| at V4, ns | 3.84 | 6.30 | 5.77 | 3.08 |

Against the same bench run again with `signoff sim signoff/stage1_sky130.toml decision --corner tt,ss_hot,ss_cold,ff_hot` on 23 December 2026, which gave the same figures, the tool's model predicts 3.68, 5.83, 5.94 and 2.89 ns, 0.923 to 1.033 times the measured time at V3 and V4 (Comparator sizing, Against measurement). The earlier model read 22 to 27 % low, because it took the gate droop too small and so the tail current too high, and regenerated the latch and drove the output logic far too fast. The hand-drawn cell, with its wider pair, took 7.10 ns at ss_hot.

The plan splits each conversion into 20 ns of decision and 80 ns of analog settling at ss_cold, and C1 and the flash decide in turn inside the 20 ns. The configuration therefore carries two rows of our own, decision_v3 and decision_v4, at most 10 ns each at every corner.

## Supply

benches/sky130/supply.spice runs the cell as C1 at 10 MS/s: VREF on V4 from an ideal source, and VIN behind 1 kOhm, moving between the centres of segments 0 and 7 while the cell tracks, so that D flips on every conversion. The phases follow the decision bench from each clock edge, and the cell resets from 50 ns (LAT falls, then XFER, then TRK and REFT rise). Each phase pin is driven through two inverters of the cell's own inverter size on the bench's VDD, because in the stage the phases come from logic on the same supply. i_ua is the mean current from VDD over 20 conversions after two of warm-up, and includes that drive. i_ref_ua is the mean current drawn from VREF, signed. The run fails when D does not follow VIN in every measured conversion. The row comparator_supply holds i_ua to the budget's 3.5 uA at every corner (Gelda design review, R27).

`signoff sim signoff/stage1_sky130.toml compsupply --corner tt,ss_hot,ss_cold,ff_hot` on the extracted layout, and the same command with --schematic one corner at a time, on 23 December 2026:

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| i_ua, layout | 8.91 | 8.22 | 7.52 | 12.08 |
| i_ref_ua, layout | 0.195 | 0.215 | 0.145 | 0.214 |
| i_ua, schematic | 5.19 | 4.81 | 4.22 | 8.07 |
| i_ref_ua, schematic | 0.062 | 0.133 | 0.046 | 0.086 |
| CPU seconds, layout | 5.0 | 3.7 | 3.9 | 4.4 |
| CPU seconds, schematic | 3.3 | 3.0 | 3.0 | 3.3 |

The row is missed at every corner by a factor of 2.1 to 3.5. The layout draws 3.3 to 4.0 uA more than the schematic, about what the extracted wiring accounts for: 83 fF on the phase nets (TRK, REFT, XFER, LAT and their copies, 47 fF of it on XFER and xferb), 74 fF on the latch nodes and 45 fF in the output logic, most of it swung by the full supply once a conversion.

`gelda::supply::comparator` predicts the figure from the charge that every node takes per conversion, with capacitances and off currents from the kit's tables and the wiring of the extracted cell as the kit lists it. At ff_hot it gives 11.32 uA against the 12.08 uA measured (0.94), and 9.33, 8.50 and 7.87 uA at tt, ss_hot and ss_cold (1.03 to 1.05 times the layout). The breakdown at ff_hot, per conversion:

| group | nodes | charge, fC |
|---|---|---|
| latch | common source s (156 fC of it the pair's channel) | 268 |
| latch | p, q | 156 |
| latch | oa, ob | 79 |
| switch gates | reset 45, track 44, transfer 87, plate tie 44 | 220 |
| switch gates | LAT on the tail and the five precharge devices | 14 |
| phases | wiring of the phase nets | 165 |
| phases | the cell's seven inverters, the bench's eight | 51 |
| output logic | buffers 27, SR latch 31, completion 24 | 82 |
| output logic | 10 fF on D or DB | 20 |
| total | | 1054 |

Leakage adds 0.78 uA, nearly all of it through the 0.15 um PMOS devices of the inverters, gates and precharge, so the 11.32 uA are 10.54 uA of switched charge and 0.78 uA of leakage. The common source carries the largest single share, because the pair's 49.6 um of gate width forms a channel on every evaluation and gives it back through the precharge device. The latch nodes take 48 % of the charge, the transmission gates 21 % and the phase wiring 16 %. The prediction leaves out the inverters' short-circuit current and reads the gm/ID tables, which are characterised at W = 5 um, for the narrow devices: a PMOS of W = 1 um, L = 0.15 um leaks 97.5 nA at ff_hot in one operating-point run against the table's 58 nA.

## Layout

layout/sky130/gelda_comp.tcl draws the cell from design/sky130/sizes.json, and layout/sky130/floorplan.tcl holds the arithmetic of its outline, which the sizing reads as its area model. signoff's LVS figure is 1067.4 um2 (45.04 um x 23.70 um) at the present sizes. The MIM array of eight units in ABBA over BAAB sets the height, and the transistors sit under it. The input pair is two rows, ABBA over BAAB, with its fingers per unit side by side and a dummy at each row end. The plate switch adds 1.12 um to each switch column.

The generator takes 1 to 4 fingers a unit, fingers of 1 to 4 um on a 0.01 um grid, L of 0.35, 0.5, 0.75, 1, 2 or 4 um, and plates of 4 to 8 um in 0.5 um steps, and refuses anything else. Shorter devices are refused because Magic's generator then alternates the gate contacts between top and bottom, which the row's gate wiring does not take. Everything beyond |x| = 7.95 um moves out when the pair's row or the capacitor array no longer fits, and everything beyond |y| = 6.7 um when the plates grow past 6 um. The cell never shrinks below 45.04 um x 23.70 um, because the latch, the output logic and the switch columns set that size. Nine size sets from the smallest to 4 fingers of 4 um x 2 um with 8 um plates passed DRC, LVS, extraction, the tap check and the pair check when the generator was made, with outlines equal to the floorplan's.

Every NMOS diffusion lies within 5 um of a substrate tap: strips run between the input rows, beside the switch nfets and under the phase inverters, and a grown cell adds a tap beside each latch nfet. `python3 checks/taps.py build/sky130/gds/gelda_comp.gds` reads the GDS and fails past 5 um. It gives 4.45 um at the present sizes.

The matched nets, from the netlist that `signoff extract signoff/stage1_sky130.toml gelda_comp` writes, printed by `./gelda pairs sky130` (total wiring capacitance of each net, the run at commit b088152):

| nets | fF | fF | difference |
|---|---|---|---|
| ga, gb | 43.30 | 44.13 | 1.9 % |
| pa, pb | 64.45 | 65.07 | 1.0 % |
| p, q | 16.90 | 16.64 | 1.5 % |
| oa, ob | 8.57 | 8.53 | 0.5 % |
| xa, xb | 8.49 | 8.46 | 0.4 % |

Our layout test fails when a pair differs by more than 5 %. xa carried 3.9 fF against 8.5 fF on xb before an open-ended line of xa was drawn beside xb's route as a matching load. In a grown cell the open end moves out by twice the growth, which held xa and xb within 0.4 % over the size sets.

Four comparators take about 4,270 um2 against the plan's 2,500 um2 share of a 5,000 um2 stage, and within the 20,000 um2 limit and the 10,000 um2 stretch target.

## Known weaknesses

- DONE can rise before D and DB have resolved: at ss both StrongARM outputs fall below the inverters' threshold before the latch has regenerated, so xa and xb both go high. On the schematic DONE led D by 0.5 ns at tt and 0.85 ns at ss_hot for a -0.3 mV input. The decision rows measure until D and DB stand apart, but the stage must not take DONE as a valid D. Skewed output inverters or a completion from xa differing from xb would mend it; neither was tried.
- When LAT falls at ff_hot, GA and GB rise about 0.17 V above VDD and push about 14 fC into VCM, which is taken back when TRK rises (schematic, two-cycle bench).
- The wiring extracted for CI is capacitance only, because wire resistance costs about 15 times the simulation time (doc/ci-budget.md). `tclsh doc/studies/wire_resistance.tcl` ran the present layout with it once, on 23 December 2026. Without mismatch it read -0.49 to +0.02 mV at tt, -0.25 to +0.18 mV at ss_hot, -0.76 to +0.14 mV at ff_hot and -0.68 to -1.07 mV at ss_cold, where V6 lies 0.07 mV outside the -1 to +1 mV of offset_nominal_v6. Decision time was 7.61 ns at the worst, at ss_cold. The ss_cold figures move by 0.4 to 0.8 mV against capacitance only, so the resistance of one side's plate or gate path differs from the other's; it was not traced further.
