# Comparator (SKY130)

Every comparator of the stage is the cell `gelda_comp`: a StrongARM latch behind a sampled capacitive input, with an SR latch on its outputs. The schematic is design/sky130/gelda_comp.sch, the layout is drawn by layout/sky130/gelda_comp.tcl, and the benches are benches/sky130/offset.spice and benches/sky130/decision.spice. The schematic, its symbol and the benches are written by `gelda write sky130` from templates in lib/gelda/templates/sky130 and the sizes in design/sky130/sizes.json.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VIN | analog in | converter input, sampled when TRK falls |
| VREF | analog in | the reference tap (Rk, or V4 for C1) |
| VCM | analog in | gate reset level, 0.55 VDD in the benches; the stage will generate it |
| TRK | in | high: VIN-side gate on VCM, VIN-side plate on VIN |
| REFT | in | high: reference-side gate on VCM, reference-side plate on VREF |
| XFER | in | high: both plates on VREF, and tied to each other |
| LAT | in | high: the StrongARM evaluates; low: it precharges |
| D, DB | out | D is high when VIN is above VREF plus the offset; held by the SR latch until the next decision |
| DONE | out | high once either StrongARM output has fallen (completion for the flash sequence); see Known weaknesses |

## Operation

Each side has an input capacitor Cs (four 6 um x 6 um MIM units, about 0.30 pF) between a plate node (PA, PB) and a latch gate (GA, GB). While TRK and REFT are high, both gates sit on VCM and the plates track VIN and VREF. TRK falls at the clock edge and leaves GA floating. The VIN plate switch opens one inverter pair later, so its charge lands on the plate, which is driven again later, and not on the gate. REFT does the same for the reference side: with C1 it falls with TRK, and in the flash it falls once Rk has settled. XFER then puts both plates on VREF and ties them to each other, so the gates differ by alpha (VREF - VIN) at a common mode near VCM, whatever the threshold. LAT fires the latch, and the SR latch holds D until the next decision.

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

The input pair and the input capacitors are sized by `gelda size sky130` (doc/sizing.md), which writes design/sky130/sizes.json. `gelda write sky130` writes the schematic, the symbol and both decks from it, and the Magic script draws the layout from the same file, so the three views cannot disagree on a size. The present sizes are four units a side of two fingers of W = 3.10 um, L = 1 um (24.8 um a side), and four MIM plates of 6 um x 6 um a side. They meet the offset target of 1.466 mV at every corner in the tool's model (1.465 mV at ff_hot, 1.362 mV at tt) and a predicted decision time of 4.63 ns at ss_hot. The hand-drawn cell before it had fingers of 4 um, which the model puts at 1.35 mV at ff_hot, in the same area, because the floorplan does not shrink below the cell as first drawn.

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

## Decision time

Decision time runs from the rise of LAT until DONE is high and D and DB stand apart, for VIN 1 mV above and below VREF, the slower sign taken, at V3 and V4 (Gelda design review, R3). The same `signoff run` gave, on the extracted layout:

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| at V3, ns | 3.86 | 6.32 | 5.75 | 3.04 |
| at V4, ns | 3.84 | 6.30 | 5.77 | 3.08 |

The tool's model predicts 2.99, 4.63, 4.33 and 2.37 ns, 22 to 27 % low (doc/sizing.md). The hand-drawn cell, with its wider pair, took 7.10 ns at ss_hot.

The plan splits each conversion into 20 ns of decision and 80 ns of analog settling at ss_cold, and C1 and the flash decide in turn inside the 20 ns. The configuration therefore carries two rows of our own, decision_v3 and decision_v4, at most 10 ns each at every corner.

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
