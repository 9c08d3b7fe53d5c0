# Reference path and supply (SKY130)

The settle row (both 1 pF loads within 2 mV of the correct bounds 100 ns after the edge) and the supply row (100 uA at 10 MS/s) pull against each other through the ladder's current. The ladder and mux are sized for muxes that close 20 ns after the edge (doc/ladder-mux.md). This note gives the conversion's time line as the tool now computes it, the stage's supply budget built from measured per-block figures, and three attempts at a reference path that closes the muxes earlier. None of them meets both rows. The supply row, and with today's comparators the settle row too, stay in signoff/pending with the figures below.

## Time line

`gelda size sky130` computes the time line at every corner from the comparator's decision model, gate delays of the timing logic, the mux drivers and the reference-settling network, and prints it after the ladder and mux. The run of 23 December 2026 on the committed sizes gave, in ns from the clock edge (the card's RT at each corner):

| event | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| C1 latch fires (LAT) | 0.81 | 1.60 | 2.26 | 0.52 |
| D11 decided | 4.49 | 7.43 | 8.20 | 3.41 |
| completion from differing outputs (R19) | 4.67 | 7.66 | 8.45 | 3.54 |
| reference selectors driven | 5.54 | 8.84 | 9.45 | 4.42 |
| R1 to R3 within 0.2 mV | 31.18 | 39.89 | 55.68 | 21.28 |
| flash samples VIN and Rk together (R29) | 31.27 | 40.00 | 55.81 | 21.34 |
| flash decided | 35.68 | 47.32 | 63.88 | 24.69 |
| strobe | 36.03 | 47.78 | 64.38 | 24.95 |
| mux closed | 37.09 | 49.15 | 65.99 | 25.77 |
| comparators reset (R28) | 36.11 | 47.89 | 64.50 | 25.02 |

The comparators reset one gate after the strobe, on the stage's own completion. The replica-RC delay of the stage is taken to end exactly when the references have settled; its margin is set when the stage is drawn.

The reference settling takes 46 ns of the 66 ns at ss_cold. When D11 flips, all three Rk nodes step by up to 0.64 V. Each carries its comparator's reference pin and, through the tracking switch and the plate, Cs of 0.35 pF with the gate reset switch in series, since the gate sits on VCM. At ss_cold the 4 um tracking switch reads 4 to 5 kOhm near V5 to V7 and the reset switch 5.8 kOhm at VCM, so the plate path alone has a time constant near 3.5 ns. The three plates also pull their taps together, and at RT = 14.7 kOhm at ss_cold the ladder's slow mode sets the time: with the tracking and reset switches widened to 16 um the references still take 45.9 ns, and only at an RT near 1 kOhm do they drop to 13 ns. The model takes each switch's resistance from the switch table, weighted over the swing by the time a single RC would spend at each level (`gelda::timeline::effective`), because the gates conduct better away from their worst level.

With the muxes closing at 66.0 ns instead of 20 ns, the worst of the 56 steps (7 to 2) takes 143 ns at the chosen RT. At ss_cold the loads then still settle through the ladder at the next edge, so C1 already misreads inputs 4 mV from V4 in the conversion after a step from code 7 or 0 to code 3 (a transient of the extracted mux and C1 on a linear fit of the extracted ladder, which no bench keeps).

## Supply

The budget at ff_hot and 10 MS/s, with VIN alternating between the centres of segments 0 and 7, from the same run (uA; the ladder as signoff simulates it, and with the card's temperature coefficients):

| block | signoff's models | card's coefficients | basis |
|---|---|---|---|
| comparators, four | 45.3 | 45.3 | the tool's charge model, 11.32 uA each, against 12.08 uA measured on the extracted cell (doc/comparator.md, Supply) |
| reference plates from the ladder | 1.7 | 1.7 | C (V(k+4) - Vk)^2 / FS every two conversions |
| 1 pF loads from the ladder | 8.1 | 8.1 | the same for VL and VH |
| mux switch drive | 4.8 | 4.8 | gate charges simulated in ngspice (doc/ladder-mux.md) |
| reference selector drive | 1.9 | 1.9 | three fifths of the mux's D11M charge |
| timing logic | 7.9 | 7.9 | estimate: 40 nodes of one gate each swing once a conversion |
| VCM divider | 1.0 | 1.0 | estimate: 1.8 MOhm |
| ladder | 109.1 | 128.9 | FS / RT at ff_hot |
| total | 179.7 | 199.5 | limit 100 |

A node that moves between taps at positions x1 and x2 of the ladder takes C (V2 - V1) from it each way, and VREFP gives the share x of the tap it charges from. Over two conversions that is C (V2 - V1)^2 / FS, which gives 8.05 uA for the loads against the 9 uA of the plan's budget. The timing logic and VCM are estimates until the stage's logic is drawn. Even without the ladder the rest takes 70.5 uA, so the ladder could have 29.5 uA, which needs RT near 34 kOhm at ff_hot.

## Checks of the models

- Reference settling against ngspice (tests/size-reference.test): the written ladder and mux netlists, three reference selectors of the mux's selector size and four comparator netlists holding their plates on Rk, at ss_cold, D11 falling and rising. ngspice gave 40.63 and 39.81 ns and the model 40.97 ns (ratio 1.008) at the deck's RT of 12.40 kOhm. Before the swing weighting, with each switch at its final level, the model read 44.9 ns (1.105).
- Decision time against signoff's decision bench on the extracted cell: within 8 % at every corner at V3 and V4 (tests/agreement-decision.test, doc/sizing.md).
- Comparator supply against signoff's supply bench at ff_hot: 11.32 against 12.08 uA, ratio 0.937 (tests/agreement-supply.test).
- One gate of the timing logic against ngspice, an inverter of the comparator's size between like ones with the kit's diffusion: 87.0 against 75.7 ps at tt and 124.7 against 101.9 ps at ss_cold (tests/unit-timeline.test). The model takes each device's effective current, the mean of its current at full gate drive and half the supply across and at half the gate drive and the full supply across; with full gate drive alone it read 0.54 to 0.62 of ngspice.
- The load swing charge C (V2 - V1)^2 / FS against a hand calculation (tests/unit-timeline.test).

The plate transfer before each latch fires (0.1 to 1.5 ns), the mux and selector drivers' edges and the logic depths are not compared with a simulation, and the logic's supply is an estimate.

The schematic netlists that xschem writes carry no diffusion areas, so the schematic runs of the reference check have no junction capacitance on the comparator's and selectors' devices, while the model counts it. The agreement may therefore be partly fortuitous; the check has not been repeated on extracted cells.

## Three attempts

`tclsh doc/studies/reference_path.tcl` sizes each attempt's comparator for the offset target with the tool's search, runs the stage's sizing, time line and budget, and finds two points: the largest RT at ss_cold that settles by 100 ns with the mux closing when its own time line allows, and the RT at which the whole stage draws 100 uA. Run on 23 December 2026:

| attempt | pair a side | plate side | comparator at ff_hot | decision at ss_cold | references at ss_cold | mux close at ss_cold | RT settling by 100 ns | supply there | RT for 100 uA | settle there |
|---|---|---|---|---|---|---|---|---|---|---|
| as built | 4 x 2 x 3.10 / 1.00 um | 6.0 um | 11.32 uA | 5.94 ns | 46.2 ns | 66.0 ns | 6.57 kOhm | 315.1 uA | 54.5 kOhm | 398.1 ns |
| lighter plates | 4 x 2 x 3.69 / 1.00 um | 5.5 um | 11.86 uA | 7.22 ns | 41.6 ns | 64.0 ns | 7.23 kOhm | 294.7 uA | 58.4 kOhm | 402.5 ns |
| 16 um tracking, transfer and reset switches | 4 x 2 x 3.62 / 1.00 um | 6.0 um | 18.36 uA | 6.41 ns | 45.9 ns | 64.7 ns | 8.71 kOhm | 283.7 uA | 2,906 kOhm | 20,454 ns |
| both | 4 x 3 x 3.09 / 1.00 um | 5.5 um | 19.29 uA | 8.47 ns | 43.1 ns | 66.0 ns | 8.59 kOhm | 289.9 uA | none | none |

- Lighter plates. 5.5 um is the least plate side that still meets 1.466 mV with the pair free; 4 and 4.5 um meet no size, and 5 um none within the 10 ns decision share. The plate shrinks by 16 % and the pair grows by 19 %, so the references gain 4.6 ns and the decision loses 1.3 ns.
- Wider switches. Sixteen um gates cut the plate path's resistance by four, but at this RT the ladder sets the time, and their gate charge takes each comparator to 18.4 uA. The rest of the stage then takes 99.7 uA, which leaves the ladder 0.3 uA. With both changes it takes more than 100 uA, so no RT meets the supply row.
- The tool's own search for supply. `gelda size sky130` evaluates the charge model at every length and plate side of its search, each at the least pair that meets the offset target. The least is 10.52 uA at ff_hot (a pair of 4 x 2 fingers of 2.23 um x 1 um and plates of 8 um), against 11.32 uA at the least-area size and the target of 3.5 uA. Larger plates let the pair shrink, but they slow the references.
- A lean latch (doc/studies/lean_comparator.tcl, on the schematic with single-finger diffusion added). Its best variant, lean_e, removes the source precharge m11, lengthens the precharge devices and the phase inverters, and lightens the output logic and one XFER gate a side. It draws 5.00 uA against 6.57 uA at ff_hot (24 % less), decides in 4.08 ns at ss_cold against 4.32 ns, and keeps a 40-sample sigma of 1.214 mV against 1.202 mV at tt on the same draws. The latch's own precharged nodes still take about 3.3 uA, which grows with the pair that the offset needs, so a comparator of 3.5 uA is out of reach with this pair on SKY130. The variant was not drawn; with the ratio of today's extracted cell to its schematic it would draw about 9.3 uA with its phase drive.

The best trade found keeps the ladder and mux sized for a 20 ns close, which is what a reference path must deliver before any RT can meet both rows (R23). At that ladder the stage draws 180 uA at ff_hot on signoff's models, and with today's comparators the loads settle in 143 ns. Where the loads settle with today's time line, the stage draws at least 284 uA; where it draws 100 uA, they settle in 398 ns at best.

## What would close the gap

A close near 20 ns needs the references within 0.2 mV about 5 ns after D11, against 46 ns now. That is the ladder's slow mode with three 0.45 pF plates on taps of 2 to 3.6 kOhm, so the charge for the reference step must not come through the ladder at all, or the plates must shrink by an order of magnitude, which the offset target forbids with this pair. Neither the (1+2)-bit structure nor the limits change here, so the supply and settle rows stand in signoff/pending with the figures above, and the next step is a reference path of another kind.
