# Ladder, muxes and the settling trade-off

The ladder and the two 4:1 muxes hand VL and VH to the fine stage. Both loads of 1 pF must settle within 2 mV of their bounds 100 ns after the clock edge at ss_cold, while the supply row holds the ladder's current at the fast corner. `gelda size sky130` sizes both cells together with the comparator and prints the trade-off. The figures below are from its run of 23 December 2026 (37 s), which wrote the committed design/sky130/sizes.json and predicted.json.

## Break voltages

Vi = FS f(i/8) for i = 1 to 7, where f is the sensor curve, a Tcl expression of x that must rise strictly and stay within 0 to 1 (checked at 1024 points). The rotary encoder's curve is sin(pi x / 2), which gives the table of the architecture (195.09 to 980.79 mV at FS = 1.0 V).

## Ladder

Each of the eight segments is a number of equal res_xhigh_po strips in parallel, and every strip of the array is about equally long (at most 10 % apart) and at least two squares, so heads take the same share everywhere (R7). The tool searches the four strip widths of the resistor table and the strip length for the least drawn area of the cell, with the floorplan rules that the Magic generator reads (layout/sky130/floorplan.tcl). The strip counts follow from the length and the segment shares, and the search keeps only ladders whose taps have a mismatch sigma of at most 1 mV. That bound is half of the 2 mV offset row, so a tap adds at most 12 % in quadrature to a comparator at that row. A strip's sigma is A_R / sqrt(2 W L), because the table's A_R is that of a pair's difference.

The lengths are then solved with the kit's model in ngspice at 27 C and nominal passives, on the 10 nm steps in which Magic draws a strip, until every tap lies within 0.1 mV of Vi. The taps are checked at -40 C and 100 C on both passive corners with the card's temperature coefficients, which ngspice drops for the body (R6), and their drift from 27 C must stay below 0.05 mV.

| figure | value |
|---|---|
| device | sky130_fd_pr__res_xhigh_po_1p41, strips of 1.41 um |
| strips, bottom segment first | 7, 7, 8, 9, 11, 14, 23, 68, one dummy at each end |
| strip length | 9.42 to 10.07 um |
| RT at 27 C | 10.79 kOhm |
| RT at ss_cold, at the fast corner (card's coefficients) | 14.71 kOhm, 7.76 kOhm |
| spread ss_cold over ff_hot | 1.899 with the card's coefficients, 1.353 as ngspice simulates it |
| worst tap error at 27 C | 0.016 mV |
| worst drift over temperature and passives | 0.011 mV |
| worst tap mismatch sigma | 0.93 mV |
| cell | 4595 um2 (strips 2021 um2), the same as signoff's LVS figure |

The matching bound sets the area, not RT. A 0.62 mV bound (three sigma in the threshold budget's margin) needed about 4700 um2 of strips alone, which we judged too much for a figure that no row measures.

## Switches

Every switch is a transmission gate of nfet_01v8_lvt (L 0.15 um) and pfet_01v8_lvt (L 0.35 um) with the bodies on the rails, so no off switch ties a well to its tap (S1). The switch table now holds each device's capacitance on one end, off and on, and its gate capacitance, from a 1 MHz probe at every level and corner. A path from a tap to a load is a mux-side selector (or a bound extender) and a 4:1 switch in series. The tool sizes the pair for least gate area against a path resistance, worst over 0 to FS at ss_cold, and each 4:1 switch gets a dummy of half its charge on the load side. The driver inverter is sized to reach mid-rail within 1 ns at ss_cold. D11M drives its gates through one such inverter, and each select through the matched phases described under Held bounds.

R23 asked for at most 1 kOhm with at most 80 fF of junction on each load. With these devices the two do not go together: a 4:1 switch of 4.4 kOhm already puts about 80 fF on its load, and the cheapest path within 80 fF is 4.5 kOhm. The tool therefore lets the settling model choose.

## Settling model

The model solves the linear RC network of ladder, tap capacitance, the two switches of each path with their intermediate node, and both loads exactly, from the eigenvalues of its symmetric form, and finds the last instant at which either load is 2 mV off its bound. Before T_close the loads hold the old code's bounds and the taps sit at DC. It runs all 56 ordered steps. On the idealised network of R23 (0.34 pF on every tap, 0.64 pF on V4, one resistance a path) it gives, at T_close = 20 ns and 2 kOhm, 21.517 kOhm with (7,2) the worst step, against 21.52 kOhm in R23. The other five points of that table agree within 0.08 %.

Every tap of the stage carries one comparator plate (Cs at ss_cold) and the open ends of a mux-side selector and of a reference selector, taken at the mux-side selector's size until the reference path is sized. The load carries the 4:1 switches and dummies as the worse of settling and holding.

## Trade-off

Largest RT at ss_cold (with the card's coefficients) that settles both loads in 100 ns, and the ladder current at the fast corner on signoff's models and with the card's coefficients (`gelda size sky130`, 23 December 2026; the first column of currents was computed with signoff's own RT spread before that date and read about 20 % low):

| T_close | ideal 1 kOhm | ideal 2 kOhm | ideal 4 kOhm |
|---|---|---|---|
| 10 ns | 22.21 kOhm, 72.3 / 85.5 uA | 20.80 kOhm, 77.2 / 91.3 uA | 17.84 kOhm, 90.1 / 106.5 uA |
| 20 ns | 19.59 kOhm, 82.0 / 97.0 uA | 18.17 kOhm, 88.4 / 104.5 uA | 15.16 kOhm, 106.0 / 125.3 uA |
| 30 ns | 16.96 kOhm, 94.7 / 112.0 uA | 15.54 kOhm, 103.4 / 122.2 uA | 12.47 kOhm, 128.9 / 152.4 uA |
| 40 ns | 14.34 kOhm, 112.0 / 132.4 uA | 12.90 kOhm, 124.5 / 147.2 uA | 9.74 kOhm, 164.8 / 194.9 uA |
| 50 ns | 11.72 kOhm, 137.1 / 162.1 uA | 10.25 kOhm, 156.7 / 185.3 uA | 6.98 kOhm, 230.2 / 272.2 uA |
| 60 ns | 9.09 kOhm, 176.8 / 209.0 uA | 7.58 kOhm, 211.9 / 250.6 uA | 4.12 kOhm, 389.6 / 460.6 uA |

These rows take the chosen switches' junctions on taps and loads with an ideal path resistance. With the kit's switches at T_close = 20 ns a path of lower resistance brings more junction onto the loads:

| selector, then 4:1 switch | path at ss_cold | junction on each load | largest RT | fast-corner ladder current |
|---|---|---|---|---|
| 8 x 6 um, 2 x 20 um | 988 ohm | 624 fF | 12.66 kOhm | 126.9 / 150.1 uA |
| 3 x 10 um, 2 x 14 um | 1479 ohm | 437 fF | 14.25 kOhm | 112.7 / 133.2 uA |
| 4 x 6 um, 1 x 20 um | 1976 ohm | 312 fF | 15.24 kOhm | 105.4 / 124.6 uA |
| 4 x 4 um, 1 x 14 um | 2980 ohm | 219 fF | 15.50 kOhm | 103.6 / 122.5 uA |
| 2 x 6 um, 1 x 10 um | 3981 ohm | 156 fF | 15.31 kOhm | 105.0 / 124.1 uA |

The tool takes the path of largest RT, here 4 x 4 um selectors and extenders and 1 x 14 um 4:1 switches with 1 x 7 um dummies, and sizes the ladder 5 % below that RT. The worst step, 7 to 2, then settles in 96.8 ns at ss_cold with the card's coefficients.

At T_close = 20 ns the chosen ladder, sized 5 % below the largest RT with the card's coefficients at ss_cold, draws 109 uA at the fast corner on signoff's models and 129 uA with the card's (predicted.json, stage.supply). The ladder alone therefore exceeds the supply row, and supply_card cannot hold (doc/reference-path.md). Even T_close near 10 ns with switches near 1 kOhm and little junction leaves the ladder at 72 uA. doc/reference-path.md gives the time line that sets T_close, and the supply rows stay pending.

## Checks against a second simulation

| figure | tool | second simulation |
|---|---|---|
| 7 to 2 step at ss_cold, written ladder and mux netlisted by xschem (tests/size-settle.test) | 68.69 ns | 67.83 ns in ngspice (RT 12.40 kOhm as ngspice simulates ss_cold) |
| 7 to 2 step of the idealised network at 21.5 kOhm (tests/unit-settle.test) | 99.9407 ns | 99.9412 ns |
| taps at -40, 27 and 100 C on both passive corners (tests/characterise-ladder.test) | card's scaling | fixed resistors carrying the card's tc1 and tc2, within 1e-6 mV |
| on-resistance of the 2 x 20 um gate at ss_cold, 0.9 V (tests/unit-mux.test) | 526.5 ohm | 526.5 ohm |

## Cells

| cell | contents | area (signoff's LVS figure) |
|---|---|---|
| ladder | one row of strips, serpentine segments, a dummy strip at each end, taps taken at the junctions on their own metal, closed ring of substrate tap on VSS | 4595 um2 |
| mux | selectors, extenders, two 4:1 muxes with dummies, the D11M inverter and four select drivers with matched phases | 3769 um2 |

Both pass drc, lvs and pex with wire resistance (parasitics = "rc"). checks/layout.py finds the ladder's ring closed around all 150 strips.

## Held bounds

Opening a 4:1 switch at the clock edge must leave its held 1 pF bound within 2 mV until the new selects close it again (R30). The mux bench (benches/sky130/mux.spice) runs every code for two conversions and measures the second, in which D11M does not move, from the edge until the same select closes 20 ns later. It also prints the switch drive's mean I(VDD) at 10 MS/s with the code alternating between 0 and 7, and its own CPU time.

A dummy cancels its switch's channel charge only when it turns on as the switch turns off. With one inverter a control, the complement lagged the select by an inverter delay, and the dummies left 2.7 to 4.3 mV on the schematic at the low bounds. An ideal complement in a probe gave -0.85 to 0.86 mV. Each select now drives its switches through a true phase of two inverters and a complement of a least-width pass gate and one inverter, with a cross-coupled pair of single fingers that pulls the two edges together. These drivers are standard-threshold devices, because 24 more LVT inverters leaked about 0.6 uA each at ff_hot and took the drive to 20 uA. In the layout, met3 shields run beside the VL and VH trunks, so that each load couples about equally to a select and its complement (1.38 and 1.46 fF on VL).

Four attempts were recorded: buffered LVT phases (met on the schematic, 20.4 uA at ff_hot), standard-threshold phases (met, but VL took 2.51 fF from S3 against 1.48 fF from its complement and 10.4 uA at ff_hot extracted), a lighter pair with the select trunks moved (3.87 against 1.62 fF, not simulated), and the drawn cell with the shields. `signoff run signoff/stage1_sky130.toml` on the extracted cell of the last one, on 23 December 2026, gave:

| corner | hold VL, mV | hold VH, mV | switch drive, uA | CPU of the bench |
|---|---|---|---|---|
| tt | -0.41 | -0.54 | 6.76 | 332 s |
| ss_hot | -0.35 | -0.48 | 6.30 | 312 s |
| ss_cold | +0.54 | -0.50 | 5.90 | 347 s |
| ff_hot | -0.55 | -0.61 | 8.59 | 334 s |

The limits are -2 to 2 mV and 10 uA. On the schematic the same cell holds within -1.14 to -0.90 mV and draws 3.6 to 6.0 uA. One run of the bench on the extracted cell with wire resistance costs 312 to 347 CPU s, against about 3 s on the schematic.

The tool's drive-supply figure (4.81 uA at ff_hot) still counts one inverter a control and no pass gate or cross-coupled pair, so it reads low against the bench. The bench's mux_supply row judges the drive instead.
