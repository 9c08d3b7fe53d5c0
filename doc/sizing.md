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

The decision time runs from LAT at half the supply until D and DB stand apart. The model adds five parts, each from the gm/ID tables and the kit's facts on the drawn devices and the extracted wiring.

- Common source. The tail's gate still rises over the second half of LAT's edge (0.5 ns in the decision bench). The tail then pulls the common source node (the pair's sources, the drains of the tail and its precharge device, 23.1 fF of wiring) from VDD down to the level where the tail, now in triode, carries what the pair passes.
- Gate droop. The gates float on Cs, so the charge that the pair's gates take from VGS = 0 to their operating VGS pulls them down by that charge over the gate node. The source level, the droop and the tail current I are solved together.
- Integration. Each side carries I/2. The tail first passes the pair's inversion charge, and the drains then fall by VTn until the latch NMOS turns on.
- Regeneration. Drains and outputs then fall together by |VTp| before the PMOS latch turns on, which takes (C_out + C_drain) |VTp| / (I/2). Meanwhile the latch NMOS carries the outputs' share of the side's current, (I/2) C_out / (C_out + C_drain), and grows the drains' difference alpha (gm/ID) VTn times the 1 mV input with tau = (C_out + C_drain)(1 + gm_n R) / gm_n, where R is one side of the pair in triode. If the outputs are not half a supply apart by then, the drains sit on the source and the latch NMOS carries all of I/2 on the outputs alone, with tau = C_out (1 + gm_n R) / gm_n. The PMOS latch is then only at its threshold and is left out. At ss_cold |VTp| is 1.08 V, so the latch decides before the PMOS turns on.
- Output logic. The output inverter charges two NOR inputs and 8.5 fF of wiring. The SR latch's NOR then pulls D down, and the other NOR pulls DB up through its two PMOS in series. Each swings half the supply on the bench's 10 fF, the wiring of D and twice its 3.0 fF coupling to DB.

## Supply target

Each comparator's share of the supply row is 3.5 uA at the fast corner (Gelda design review, R27). The least-area size is chosen for offset and decision time alone, and the tool then reports its supply from the charge model (lib/gelda/supply.tcl, doc/comparator.md, Supply) and the least supply of any size that meets the offset target: every length and plate side of the search at its least pair. On 23 December 2026 these were 11.32 uA and 10.52 uA (4 x 2 fingers of 2.23 um x 1 um, plates of 8 um), so no size of the search meets the target, and the row comparator_supply stays pending (doc/reference-path.md).

## Area model and search

The area model is the generator's floorplan itself: layout/sky130/floorplan.tcl computes the outline from the sizes, and the Magic script draws from the same procedures, so the predicted area is the drawn one by construction. A test holds it to signoff's LVS area.

For each pair length and plate side of the search, the tool bisects the total pair width on a 0.01 um finger grid for the least width that meets the offset bound at its worst corner. Every finger count that gives that width within 1 to 4 um a finger is a candidate. The least area wins, then the least gate area, then the least plate side, among candidates that also meet the decision bound. Where the floorplan is flat, the tool therefore picks the smallest pair that meets the target, which keeps the gate capacitance and the decision time down and buys no offset margin beyond the target. Lengths and sides are searched in the order of the area their smallest pair would need, and the search stops once that bound passes the best area found.

## Present sizes

`gelda size sky130` on 23 December 2026, with the mended decision model, printed the budget split and the same sizes as at commit b088152:

    offset sigma target 1.466 mV: offset_v1 at most 2.00 mV over 40 samples, band 1.221, prediction error 0.117 (design/sky130/agreement.json)
    pair 4 x 2 fingers of 3.10 um x 1.00 um a side, plates 4 of 6.0 um x 6.0 um a side
    offset sigma 1.465 mV at ff_hot, decision 5.94 ns at ss_cold, area 1067.4 um2 (45.04 um x 23.70 um)

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| offset sigma, mV | 1.362 | 1.324 | 1.298 | 1.465 |
| pair term, mV | 1.308 | 1.270 | 1.270 | 1.366 |
| latch term, mV | 0.350 | 0.354 | 0.241 | 0.506 |
| alpha | 0.746 | 0.769 | 0.769 | 0.715 |
| decision time, ns | 3.68 | 5.83 | 5.94 | 2.89 |

The offset is worst at ff_hot, where gm/ID and the MIM plates are lowest. The tables' Pelgrom coefficients are those of tt at every corner.

## Tests of the model

`make test` sizes the comparator again into build/sky130/size and holds sizes.json and predicted.json to the committed ones within 1e-5 (tests/size-fresh.test), so every change of the sizing shows. The unit group checks single points of the model against a direct ngspice operating point at tt. In its run of 23 December 2026 the tail current was 220.3 uA against 220.0 uA from ngspice, and the reset switches' junctions on the gate node 4.59 fF against 4.59 fF. It also checks that half the tail width slows the predicted decision at every corner and twice the width speeds it up, and that each Pelgrom deck runs the width, length and seed its job records. For the decision model it checks the droop against the gate charge, one side of the pair in triode against ngspice (1468 ohm against 1468 ohm at VGS = 0.7 V in the same run), the bench load's share of the logic delay, both cases of the regeneration (the PMOS latch turns on first at tt, the latch decides first at ss_cold), the fall without a LAT edge and a kit without a wiring or load fact, and that more droop and a slower edge slow the decision at every corner.

## Against measurement

- Offset and area: the agreement study (doc/agreement.md) measured the predictions 4 to 12 % low on five variants, and the area exactly.
- Decision time: `signoff sim signoff/stage1_sky130.toml decision --corner tt,ss_hot,ss_cold,ff_hot` on 23 December 2026 ran signoff's decision bench on the sized cell's extracted layout. Against it, at the committed sizes:

| corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| measured at V4, ns | 3.84 | 6.30 | 5.77 | 3.08 |
| earlier model, ns | 2.99 | 4.63 | 4.33 | 2.37 |
| present model, ns | 3.68 | 5.83 | 5.94 | 2.89 |
| present model over measured, V4 | 0.959 | 0.926 | 1.029 | 0.939 |
| present model over measured, V3 | 0.954 | 0.923 | 1.033 | 0.951 |

tests/agreement-decision.test holds every corner at V3 and V4 within 15 %. Waveforms of the same deck and netlist, probed at V4, show what the earlier model missed. Its droop of 31 to 59 mV counted only the gate charge beyond the capacitance at VGS = 0, against 85 to 134 mV measured when the latch NMOS turns on and 115 to 162 mV once the outputs have fallen by |VTp|, so it took the tail current 38 to 77 % high. It regenerated with both latch devices on half the tail current (tau of 46 to 71 ps, against 0.2 to 0.8 ns measured), because the PMOS stay near their threshold and the latch NMOS carry only part of the current while the drains still fall. It gave the output logic 37 to 47 ps, where the NOR path takes 0.4 to 0.75 ns after the inverter has switched. A common-source fall of 1.0 to 1.5 ns, against 0.6 to 0.9 ns measured, hid part of these errors. The present model's phases at tt and ss_cold, in ns from LAT, against the waveforms with VIN 1 mV below VREF:

| event | tt, measured | tt, model | ss_cold, measured | ss_cold, model |
|---|---|---|---|---|
| drains down by VTn | 1.44 | 1.46 | 2.06 | 2.37 |
| an output down by \|VTp\| | 2.89 | 3.12 | 4.93 | 6.05, after the decision |
| outputs half a supply apart | 3.66 | 3.34 | 5.56 | 5.46 |
| D and DB apart | 3.84 | 3.68 | 5.77 | 5.94 |

The sizing compares the prediction itself with the 10 ns share.

We also held the model against the decision bench on the schematic netlist with the kit's wiring added as lumped capacitors, at the present sizes and at three others, one run a corner on 23 December 2026 (decks made from those of the signoff run above). It reads within 13 % at the present sizes and 5 to 17 % low for one finger of 2 um x 0.5 um a unit. For four fingers of 4 um x 1 um, and for two of 3 um x 2 um with 8 um plates, it lies between 0.5 % low and 19 % high at tt, ss_hot and ff_hot, but 77 % and 29 % high at ss_cold. There the gates sit only about 0.3 V above the pair's threshold, and the model takes the droop at its final value from the start of the integration, while the waveforms show 73 to 84 % of it when the latch NMOS turns on. The model is therefore pessimistic for large gates at ss_cold, and the search can reject such a pair although it meets the share.

