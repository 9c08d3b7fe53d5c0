# Comparator (SKY130)

Every comparator of the stage is the cell `gelda_comp`: a StrongARM latch behind a sampled capacitive input, with an SR latch on its outputs. The schematic is design/sky130/gelda_comp.sch, the layout is drawn by layout/sky130/gelda_comp.tcl, and the benches are benches/sky130/offset.spice and benches/sky130/decision.spice.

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

## Offset sizing

The offset is estimated from Pelgrom terms scaled by each device group's input-referred sensitivity. The sensitivities come from `tclsh doc/studies/sensitivity.tcl`, which adds a gate step to one group at a time and repeats the offset bisection at V4 at tt without mismatch (run of 23 December 2026 on the present schematic). The coefficients are the plan's first probe (Gelda architecture, Comparator, Offset model): A_VT of 4.7 mV um for nfet_01v8 and 9.8 mV um for pfet_01v8. The kit tables now give 4.86 and 7.69 mV um at L = 1 um (doc/characterisation.md). The estimate below was not re-run with them, so its PMOS terms are pessimistic.

| group | devices | W x L per side | sigma(dVT) | sensitivity | input-referred |
|---|---|---|---|---|---|
| input pair | xm1*, xm2* | 4 x 8 um x 1 um | 0.831 mV | 1.211 | 1.006 mV |
| latch NMOS | xm3, xm4 | 4 um x 0.5 um | 3.323 mV | 0.086 | 0.286 mV |
| latch PMOS | xm5, xm6 | 3 um x 0.35 um | 9.564 mV | 0.004 | 0.037 mV |
| sum of squares | | | | | 1.046 mV |

The pair's sensitivity of 1.21 is 1/alpha at the moment of decision. The latch PMOS step of 10 mV moved the offset by one bisection cell (0.039 mV), so its sensitivity is known only to that cell. The latch is shorter than in the first draft (NMOS 3 um x 1 um, PMOS 3 um x 1 um): at ss its outputs both fell below the inverters' threshold before it had regenerated, and at 2 ns a decade it left near-threshold inputs undecided for well over 8 ns. The shorter latch regenerates faster, and its larger sigma(dVT) is divided by a lower sensitivity, so the sum is almost unchanged. The switches' charge injection and the MIM mismatch are left out, so the estimate is a lower bound. The least-area search belongs to the tool.

## Offset bench

benches/sky130/offset.spice bisects the offset at each break voltage on a grid of 512 cells over +/-10 mV (0.039 mV a cell). The first break is bisected in full; each later one starts from a narrow bracket extrapolated from the two before, checks both ends, doubles a side that fails and bisects inside. It reads the cell that a plain bisection would, in 33 transient runs a sample at tt instead of 63.

A run counts as high once D is high and D and DB have stood apart for the last nanosecond of a 26 ns run, 13.75 ns after LAT. DONE is not used for this, because it can rise while both latch outputs still sit low. Near its threshold the latch regenerates at about 2 ns a decade at ss_cold (6.4 ns for 1 mV and 8.4 ns for 0.1 mV on the extracted layout, one sample), so a run still unsettled at the end saw an input within about a microvolt of its threshold and counts as low. The first version read D 8 ns after LAT, when many near-threshold decisions at ss had not been made: that alone read as +0.65 mV of offset at ss on the schematic.

## Measured offset

`signoff run signoff/stage1_sky130.toml`, inside `make test` at commit c9546c8 on 23 December 2026, measures the offset rows on the extracted layout:

| sigma, mV | V1 | V2 | V3 | V4 | V5 | V6 | V7 |
|---|---|---|---|---|---|---|---|
| tt, 40 samples (offset_v1 to v7) | 0.92 | 0.92 | 0.92 | 0.92 | 0.92 | 0.92 | 0.91 |
| ss_cold, 40 samples (offset_cold_v1 to v7) | 0.90 | 0.91 | 0.91 | 0.91 | 0.95 | 0.88 | 0.87 |
| tt, 300 samples | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.27 |

The last row comes from `signoff sim signoff/stage1_sky130.toml offset --corner tt --samples 300` on the same layout. Every row is met against 2 mV. The stretch rows against 1 mV pass with the 40 fixed samples, but the 300-sample figure of 1.26 mV shows that the 40 draws lie low, at 0.73 of it, just outside the 0.78 to 1.22 band that holds 95 % of 40-sample estimates. The stretch target is therefore not met by the design, only by the draw. Before the plate switch, `signoff sim signoff/stage1_sky130.toml offset --corner ss_cold --seed 4242` read 2.05 mV at V5 (Gelda design review, R13).

Without mismatch (offset_nominal_v1 to v7, the same run), in mV:

| corner | V1 | V2 | V3 | V4 | V5 | V6 | V7 |
|---|---|---|---|---|---|---|---|
| tt | -0.33 | -0.33 | -0.33 | -0.21 | -0.06 | +0.10 | +0.18 |
| ss_hot | -0.18 | -0.18 | -0.14 | -0.02 | +0.10 | +0.18 | +0.29 |
| ss_cold | -0.10 | -0.10 | -0.10 | -0.14 | -0.29 | -0.25 | -0.14 |
| ff_hot | -0.49 | -0.41 | -0.29 | -0.10 | +0.06 | +0.25 | +0.37 |

Every figure lies within the rows' -1 to +1 mV, against -1.50 to +1.74 mV before (R14). The schematic reads -0.02 to +0.10 mV. Most of what the layout adds comes from the 7.4 fF between GA and GB: when GB is released, part of the charge of its reset switch lands on GA, which is already floating. Taking that coupling out of the extracted netlist brought ff_hot to about -0.2 to 0 mV. Equalising every other coupling between the two sides changed almost nothing. A line of trkdb drawn under the B-side plate balances the charge that trkd puts on PB while it is held, and took ss_cold at V5 to V7 from -0.84 mV to -0.33 mV.

The second simulation is `gelda prove sky130`. For each of 40 seeds it runs, in one ngspice run and so on one mismatch draw of the schematic, a staircase (the phases at 20 ns, VIN rising 0.25 mV a conversion through V4) and the offset bench as signoff runs it. In the same `make test` the staircase read 1.086 mV and the bisection 1.079 mV, a ratio of 1.006 against the bound of sqrt(2) derived in tests/agreement-offset.md. signoff's layout figure at V4 (0.917 mV) is printed beside them and gates nothing, since its draws are other draws on another netlist.

## Decision time

Decision time runs from the rise of LAT until DONE is high and D and DB stand apart, for VIN 1 mV above and below VREF, the slower sign taken, at V3 and V4 (Gelda design review, R3). The same `signoff run` gave, on the extracted layout:

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| at V3, ns | 4.36 | 7.14 | 6.42 | 3.34 |
| at V4, ns | 4.34 | 7.10 | 6.46 | 3.36 |

The plan splits each conversion into 20 ns of decision and 80 ns of analog settling at ss_cold, and C1 and the flash decide in turn inside the 20 ns. The configuration therefore carries two rows of our own, decision_v3 and decision_v4, at most 10 ns each at every corner.

## Layout

signoff's LVS figure is 1067.4 um2 (45.0 um x 23.7 um). The MIM array of eight 6 um x 6 um units in ABBA over BAAB sets the height, and the transistors sit under it. The input pair is two rows, ABBA over BAAB, with two fingers of W = 4 um per unit and a dummy at each row end. The plate switch adds 1.12 um to each switch column.

Every NMOS diffusion lies within 5 um of a substrate tap: strips run between the input rows, beside the switch nfets and under the phase inverters. `python3 checks/taps.py build/sky130/gds/gelda_comp.gds` reads the GDS and fails past 5 um. It gives 4.87 um, in the input pair, against 7.50 um before the strips.

The matched nets, from the netlist that `signoff extract signoff/stage1_sky130.toml gelda_comp` writes, printed by `./gelda pairs sky130` (total wiring capacitance of each net, the same run):

| nets | fF | fF | difference |
|---|---|---|---|
| ga, gb | 44.42 | 45.24 | 1.8 % |
| pa, pb | 65.03 | 65.64 | 0.9 % |
| p, q | 20.06 | 19.68 | 1.9 % |
| oa, ob | 8.57 | 8.53 | 0.5 % |
| xa, xb | 8.49 | 8.46 | 0.4 % |

Our layout test fails when a pair differs by more than 5 %. xa carried 3.9 fF against 8.5 fF on xb before an open-ended line of xa was drawn beside xb's route as a matching load.

Four comparators take about 4,270 um2 against the plan's 2,500 um2 share of a 5,000 um2 stage, and within the 20,000 um2 limit and the 10,000 um2 stretch target.

## Known weaknesses

- DONE can rise before D and DB have resolved: at ss both StrongARM outputs fall below the inverters' threshold before the latch has regenerated, so xa and xb both go high. On the schematic DONE led D by 0.5 ns at tt and 0.85 ns at ss_hot for a -0.3 mV input. The decision rows measure until D and DB stand apart, but the stage must not take DONE as a valid D. Skewed output inverters or a completion from xa differing from xb would mend it; neither was tried.
- When LAT falls at ff_hot, GA and GB rise about 0.17 V above VDD and push about 14 fC into VCM, which is taken back when TRK rises (schematic, two-cycle bench).
- The wiring extracted for CI is capacitance only, because wire resistance costs about 15 times the simulation time (doc/ci-budget.md). `tclsh doc/studies/wire_resistance.tcl` ran the present layout with it once, on 23 December 2026. Without mismatch it read -0.49 to +0.02 mV at tt, -0.25 to +0.18 mV at ss_hot, -0.76 to +0.14 mV at ff_hot and -0.68 to -1.07 mV at ss_cold, where V6 lies 0.07 mV outside the -1 to +1 mV of offset_nominal_v6. Decision time was 7.61 ns at the worst, at ss_cold. The ss_cold figures move by 0.4 to 0.8 mV against capacitance only, so the resistance of one side's plate or gate path differs from the other's; it was not traced further.
