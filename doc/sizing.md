# Comparator sizing

`gelda size sky130` sizes the comparator's input pair and input capacitors for least layout area. It reads the kit tables in tables/sky130, the offset rows of the specification (signoff/stage1_sky130.limits.toml), the agreement study's measured prediction error (design/sky130/agreement.json) and the layout generator's floorplan rules (layout/sky130/floorplan.tcl). It writes design/sky130/sizes.json and predicted.json and prints the stage's budget split. `gelda write sky130` then writes the schematic, symbol and bench decks from sizes.json, and the Magic script draws the layout from the same file. Every other device of the cell keeps the size it was drawn with; kits/sky130.tcl lists them under `comparator`.

The tool works in SI units throughout (V, m, F, s), so sigma, sigma squared and W L are never near one.

## Constraints

| constraint | bound | source |
|---|---|---|
| offset sigma at every break and every corner | 2 mV / (b (1 + e)) | the least max of the offset rows, their sample count |
| decision time at the slowest corner | 10 ns | half of the 20 ns decision budget, shared by C1 and the flash |

b is the top of the band that holds 95 % of sigma estimates from the rows' sample count, sqrt(chi-square(0.975, n - 1) / (n - 1)), which is 1.221 for 40 samples (Gelda design review, R10). e is the worst offset prediction error measured by the agreement study, |predicted / measured - 1| over its five variants, or 0.25 while none is recorded.

## Offset model

    sigma_vos^2 = [ (A_VT^2 + (A_beta Vov / 2)^2) / (W L) + (sigma_latch / G_int)^2 + sigma_inj^2 ] / alpha^2

- A_VT and A_beta are the pooled Pelgrom coefficients of nfet_01v8 at the pair's length (doc/characterisation.md). They were fitted at tt and are used at every corner.
- Vov = 2 / (gm/ID) of one pair device carrying half the tail current, from the gm/ID table at the corner.
- The latch term is the latch NMOS pair's A_VT / sqrt(W L). The pair integrates until its drains have fallen by the latch NMOS threshold and the latch outputs by the PMOS threshold, so G_int = (gm/ID) (VTn + |VTp|), with the constant-current thresholds of the table.
- sigma_inj is the mismatch of the channel charge that the reset switches of one gate leave on it, (Cox / 2) A_VT sqrt(W L) per device over the gate node's capacitance. Cox is Cgg / (W L) of a 4 um long device in strong inversion, and the LVT switches take the mismatch of the plain devices of the same length.
- alpha = Cs / (Cs + Cgg + Cpar) is set while the plates move. The pair is then off, with its source precharged to VDD, so its gate capacitance is taken at VGS = 0, which reads high because the gate sits below its source. Cs is four MIM plates from the capacitor table at the corner's passives. Cpar is the gate net's wiring of the first layout (44.4 fF) and the reset switches' junctions.

The model has no term that depends on the break voltage, because the gates sit near VCM at every threshold, so predicted.json gives the same sigma at V1 to V7. The MIM mismatch is left out: it scales the gain but leaves the threshold, since both plates end on the same tap.

## Decision-time model

LAT first pulls the common source down from its precharge. The tail then sits in triode and carries what the pair passes with its gates near VCM, less the droop that the pair's channel charge pulls from the floating gates. The tool finds that level from the gm/ID tables. Each side then carries half the tail current: the drains fall by VTn, then drains and outputs together by |VTp|, and the latch regenerates from alpha G_int times the 1 mV input to half the supply with tau = C_out / (gm_n + gm_p). Three inverter delays are added for the output logic.

## Area model and search

The area model is the generator's floorplan itself: layout/sky130/floorplan.tcl computes the outline from the sizes, and the Magic script draws from the same procedures, so the predicted area is the drawn one by construction. A test holds it to signoff's LVS area.

For each pair length and plate side of the search, the tool bisects the total pair width on a 0.01 um finger grid for the least width that meets the offset bound at its worst corner. Every finger count that gives that width within 1 to 4 um a finger is a candidate. The least area wins, then the least gate area, then the least plate side, among candidates that also meet the decision bound. Where the floorplan is flat, the tool therefore picks the smallest pair that meets the target, which keeps the gate capacitance and the decision time down and buys no offset margin beyond the target. Lengths and sides are searched in the order of the area their smallest pair would need, and the search stops once that bound passes the best area found.

## Present sizes

`gelda size sky130` at commit b088152 took 1.8 s. It printed the budget split and:

    offset sigma target 1.466 mV: offset_v1 at most 2.00 mV over 40 samples, band 1.221, prediction error 0.117 (design/sky130/agreement.json)
    pair 4 x 2 fingers of 3.10 um x 1.00 um a side, plates 4 of 6.0 um x 6.0 um a side
    offset sigma 1.465 mV at ff_hot, decision 4.63 ns at ss_hot, area 1067.4 um2 (45.04 um x 23.70 um)

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| offset sigma, mV | 1.362 | 1.324 | 1.298 | 1.465 |
| pair term, mV | 1.308 | 1.270 | 1.270 | 1.366 |
| latch term, mV | 0.350 | 0.354 | 0.241 | 0.506 |
| alpha | 0.746 | 0.769 | 0.769 | 0.715 |
| decision time, ns | 2.99 | 4.63 | 4.33 | 2.37 |

The offset is worst at ff_hot, where gm/ID and the MIM plates are lowest. The tables' Pelgrom coefficients are those of tt at every corner.

## Tests of the model

`make test` sizes the comparator again into build/sky130/size and holds sizes.json and predicted.json to the committed ones within 1e-5 (tests/size-fresh.test), so every change of the sizing shows. The unit group checks single points of the model against a direct ngspice operating point at tt. In its run of 23 December 2026 the tail current was 220.3 uA against 220.0 uA from ngspice, and the reset switches' junctions on the gate node 4.59 fF against 4.59 fF. It also checks that half the tail width slows the predicted decision at every corner and twice the width speeds it up, and that each Pelgrom deck runs the width, length and seed its job records.

## Against measurement

- Offset and area: the agreement study (doc/agreement.md) measured the predictions 4 to 12 % low on five variants, and the area exactly.
- Decision time: signoff's decision bench on the sized cell's extracted layout (doc/comparator.md, Decision time) gave 3.84, 6.30, 5.77 and 3.08 ns at V4, against predictions 22 to 27 % low at every corner. tests/agreement-decision.test holds the ss_cold figure within 35 %. The model's source fall and integration take most of the time, and its gate droop (31 to 59 mV at the present sizes) is below the 140 mV that a waveform of the hand-drawn cell showed at tt, so the pair's current is taken too high. The sizing compares the prediction itself with the 10 ns share. At the present sizes the measured 6.30 ns still lies within it, but a pair near the decision bound could pass the model and miss the row.

