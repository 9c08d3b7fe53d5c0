# Kit characterisation

`gelda characterise KIT` runs ngspice in batch mode on the kit's own models and writes the tables that the sizing reads into tables/KIT/. The kit's facts (model libraries, the four CI corners, devices, lengths and test sizes) are in kits/KIT.tcl. Every run has its own deck, every worker its own folder under build/KIT/characterise, and every ngspice run one thread. Monte Carlo decks carry fixed seeds, so a second run writes the same tables. `make test` writes them into build/KIT/tables and compares every number with the committed ones within 0.1 %.

A run that fails leaves the committed tables as they were. An unknown kit fails before anything is run or written.

| table | holds |
|---|---|
| gmid_DEVICE_CORNER.csv | ID/W, gm/ID, gds/ID, Cgg/W and Cdd/W over L, VDS and VGS |
| threshold.csv | constant-current threshold of each device, length and corner |
| pelgrom.csv, pelgrom_points.csv | A_VT and A_beta of each device and length, and the sigma of each gate area |
| resistor.csv, resistor_matching.csv | sheet and head resistance at the passive corners, temperature coefficients of the card and of ngspice, A_R |
| capacitor.csv, capacitor_matching.csv | MIM capacitance per area and per perimeter at the passive corners, A_C |
| switch.csv | conductance of each transmission-gate device over 0 to FS at the four corners, bodies on the rails and tied |

Every quantity is in SI units (V, A, m, F, ohm), so a Pelgrom coefficient is in V m and a gate area in m2. Both kits use their CI corners: tt, ss_hot, ss_cold and ff_hot on SKY130, tt, ss_hot, ss_cold and ff_cold on SG13G2.

## gm/ID tables

Each device (nfet_01v8 and pfet_01v8 on SKY130, sg13_lv_nmos and sg13_lv_pmos on SG13G2) is swept at W = 5 um with its source and bulk at 0, at nine lengths from the kit's minimum to 4 um. VGS runs from 0 to the highest supply of the kit's corners (2.0 V and 1.35 V) in 50 mV steps. VDS takes 0.05, 0.1, 0.2, 0.3 and 0.4 V and then steps of 0.2 V to the same top. A PMOS is tabulated by the magnitudes of its voltages and current. Cgg is the device's own cgg. Cdd adds the overlap and junction parts that the models report apart from the intrinsic cdd (BSIM4: cdd, cgdo, capbd with the xschem symbol's diffusion; PSP: cdd, cgdol, cjd).

A lookup takes a length of the grid and interpolates cubically in VGS and VDS, ID/W by its logarithm. It refuses a length off the grid and a point outside the sweep. Against a direct operating point between grid nodes (tests/characterise-gmid.test, make test at commit a2f6592) every quantity lies within 0.35 %, except gm/ID of sg13_lv_pmos at L = 0.13 um, ss_cold, which is 0.70 % off:

| point | ID/W | gm/ID | gds/ID | Cgg/W | Cdd/W |
|---|---|---|---|---|---|
| nfet_01v8, tt, L 0.5 um, VDS 0.7 V, VGS 0.675 V | -0.09 % | -0.02 % | -0.30 % | -0.01 % | -0.03 % |
| sg13_lv_pmos, ss_cold, L 0.13 um, VDS 0.5 V, VGS 0.575 V | -0.08 % | +0.70 % | +0.14 % | -0.23 % | -0.01 % |

The threshold is the VGS at which ID reaches 100 nA * W / L, with |VDS| at the corner's supply, from a 5 mV sweep of its own. The test reads ID/W from the gm/ID table at that VGS, and it lies within 2 % of the target at every length. At ss_cold and L = 0.5 um:

| device | threshold at ss_cold, L 0.5 um |
|---|---|
| nfet_01v8 | 0.637 V |
| pfet_01v8 | 1.100 V |
| sg13_lv_nmos | 0.310 V |
| sg13_lv_pmos | 0.451 V |

The SKY130 figures repeat the headroom finding of the Gelda design review (R3): neither pair would conduct usefully at V3 from a direct input at ss_cold.

## Pelgrom coefficients

Each device and length gets 80 matched pairs at each of four widths (2, 4, 8 and 16 um), at tt and 27 C with the kit's mismatch models. Every deck has a seed of its own, from 1000 upwards, and every instance draws its own mismatch. VT and beta come from the maximum-gm method at |VDS| = 50 mV: the tangent at the gm peak meets zero current at VT + VDS/2, and beta is the peak gm over VDS. A is fitted to sigma = A / sqrt(W L) by pooling sigma^2 * W L over the widths, weighted by their degrees of freedom. The table's spread column gives the worst ratio of one area's own A to the fit.

| device | A_VT at shortest L | A_VT at 1 um | A_VT at 4 um | A_beta at 1 um |
|---|---|---|---|---|
| nfet_01v8 | 6.86 mV um | 4.86 mV um | 4.89 mV um | 0.11 % um |
| pfet_01v8 | 6.15 mV um | 7.69 mV um | 8.39 mV um | 0.19 % um |
| sg13_lv_nmos | 7.37 mV um | 5.93 mV um | 5.89 mV um | 1.03 % um |
| sg13_lv_pmos | 3.43 mV um | 3.05 mV um | 3.17 mV um | 0.94 % um |

A separate Monte Carlo of 200 pairs at W = 6 um and L = 1 um, an area the fit did not run, gives sigma(dVT) at 0.95 (nfet_01v8), 0.98 (pfet_01v8), 0.98 (sg13_lv_nmos) and 1.08 (sg13_lv_pmos) times A_VT / sqrt(W L). The same pairs give sigma(dbeta/beta) at 0.87, 1.04, 0.95 and 0.89 times A_beta / sqrt(W L). The test's limit is 15 % for both, about 2.3 times the combined standard error of the fit (316 degrees of freedom, 4 %) and of a 200-pair sigma (5 %).

- The plan's first probe (100 samples, W = 2 um, L = 1 um) gave 9.8 mV um for pfet_01v8. The table gives 7.69 mV um, which agrees with the 200-pair check and with the kit's own parameter (5.86 mV um per device, 8.28 mV um for a pair). The other three devices agree with the probe within 4 %.
- SKY130's models carry no beta mismatch of their own. Its A_beta comes only from the threshold shift acting through mobility degradation, and its spread reaches 1.9 at short lengths.
- SG13G2's dW and dL terms do not scale with area, so its A_beta spread reaches 1.7 to 2.0.
- At L = 1 um a 60-pair probe with a constant-current threshold gave a dVGS 3 to 7 % above the maximum-gm dVT, so the table may understate the offset of a pair at its bias by a few percent.

## Resistors

res_xhigh_po (SKY130) and rppd (SG13G2) are swept as strips of four widths by seven lengths, with 10 mV across each strip, at each passive corner and at eight temperatures. At each width a line in length gives the body's resistance per length and the intercept. SKY130's heads come from the head element's own resistance, which splits the intercept into two heads and a body length offset (59 nm, as in the card). rppd has no head element, so its heads are half the intercept.

| figure, 27 C | res_xhigh_po | rppd |
|---|---|---|
| sheet, nominal passives (typ) | 1988 ohm/sq (fit over all widths, width offset 69 nm) | 260 ohm/sq (width offset -12 nm) |
| sheet, high (wcs) | 2286 ohm/sq | 286 ohm/sq |
| sheet, low (bcs) | 1690 ohm/sq | 234 ohm/sq |
| head, nominal | 112 ohm per end at 0.35 um, 44.8 ohm at 2.85 um | 70 ohm per end at 0.5 um (35 ohm um) |
| A_R, 200 pairs at each of four sizes | 6.77 % um | 2.41 % um |

The card's temperature coefficients are read from the kit's .model lines and evaluated by ngspice at each corner. The simulated ones are fitted to the runs over temperature.

| coefficient | res_xhigh_po card | res_xhigh_po ngspice | rppd card | rppd ngspice |
|---|---|---|---|---|
| body tc1 | -2.47e-3 (nominal), -2.62e-3 (high), -2.32e-3 (low) | 0 | 1.7e-4 | 1.7e-4 |
| body tc2 | 2.7e-6 | 0 | 4e-7 | 4e-7 |
| head tc1 | -4.3e-4 | -4.3e-4 | -9.5e-4 | -9.5e-4 |
| head tc2 | -1.3e-5 | -1.3e-5 | 0 | 0 |

ngspice drops the body's coefficients of res_xhigh_po and keeps its head's. The sizing scales SKY130 strips by the card's coefficients and SG13G2 strips by the simulated ones, which equal the card's. The table holds values at 27 C, and R(T) = R(27) * p(T) / p(27), with p the coefficients' polynomial about the card's tnom.

tests/characterise-resistor.test compares that scaling with a second simulation of plain ngspice resistors carrying the card's coefficients, body and heads apart. At -40 C and 100 C on all three corners they agree within 1e-5 (a 1 um by 6 um strip at nominal passives and -40 C: 1.175206 by the tool, 1.175195 by the fixed resistors). A strip off the fit agrees with a direct run at 27 C within 5e-6, and a 200-pair Monte Carlo at a size off the fit gives sigma(dR/R) at 0.92 (SKY130, 1 um by 3 um) and 0.94 (SG13G2) times the table's.

## MIM capacitors

The capacitance of 16 plates per corner (4 to 32 um on SKY130, 7 to 56 um on SG13G2) comes from the AC current at 1 MHz and is fitted to C = Ca W L + Cp 2 (W + L) + C0.

| figure | cap_mim_m3_1 | cap_cmim |
|---|---|---|
| Ca, nominal (typ) | 2.00 fF/um2 | 1.50 fF/um2 |
| Ca, high (wcs) | 2.23 fF/um2 | 1.65 fF/um2 |
| Ca, low (bcs) | 1.78 fF/um2 | 1.35 fF/um2 |
| Cp, nominal | 0.15 fF/um | 0.04 fF/um |
| A_C | 0.634 % um | 1.40 % um |

SKY130's Cp and C0 come from the model's width offset, not from a perimeter term. A plate off the fit agrees with a direct run within 1e-6, and a 200-pair Monte Carlo off the fit gives sigma(dC/C) at 1.01 (SKY130) and 0.93 (SG13G2) times the table's.

## Switches

The transmission gate is the mux's switch: nfet_01v8_lvt (L 0.15 um) and pfet_01v8_lvt (L 0.35 um) on SKY130, sg13_lv_nmos and sg13_lv_pmos (L 0.13 um) on SG13G2, with the gates at the corner's rails. A 1 mV drop centred on each signal level, from 0 to FS in 10 mV steps, gives each device's conductance. The bodies sit either on the rails (NMOS bulk at 0, PMOS bulk at VDD) or on the signal side, which needs an NMOS in an isolated p-well.

R * W changes too much with width for one figure to scale by 1/W: on SKY130 at ss_cold it moves by about 10 % between 5 and 10 um near the top of the range. The table therefore holds a grid of finger widths, 0.42 to 20 um on SKY130 and 0.3 to 10 um on SG13G2, and a width 1 % above each SKY130 model bin edge, where R * W jumps by up to 2.4 %. Lookups interpolate in the logarithm of width within one bin and in the signal level. A gate of several fingers scales by their count. Outside 0.3 to 10 um the SG13G2 models give unphysical results (a 20 um PMOS conducts backwards at tt), so wider SG13G2 gates must use fingers.

On-resistance of one gate of W = 5 um, equal widths:

| kit, corner, bodies | 0 | FS/2 | FS | highest over 0 to FS |
|---|---|---|---|---|
| SKY130, ss_cold, rails | 137 ohm | 268 ohm | 2926 ohm | 4465 ohm at 0.889 V |
| SKY130, ss_cold, tied | 137 ohm | 234 ohm | 2146 ohm | 2165 ohm at 0.983 V |
| SKY130, ff_hot, rails | 151 ohm | 191 ohm | 346 ohm | 346 ohm at FS |
| SG13G2, ss_cold, rails | 143 ohm | 1090 ohm | 1264 ohm | 20369 ohm at 0.566 V |
| SG13G2, ss_cold, tied | 143 ohm | 732 ohm | 1028 ohm | 3863 ohm at 0.578 V |
| SG13G2, ff_cold, rails | 100 ohm | 197 ohm | 661 ohm | 661 ohm at 0.794 V |

tests/characterise-switch.test compares the lookup with a direct run at ss_cold, at a level between table points, at 5 um and at a width between grid widths. The worst difference is 0.08 % (SG13G2, bodies on the rails, 0.565 V).

- SKY130 with bodies on the rails repeats the plan's probe at ss_cold: 2096 and 4418 ohm at 0.8 and 0.9 V for W = 5 um.
- The plan quotes 1.1, 3 and 5 kOhm at 0.8, 0.9 and 0.98 V for body-tied gates of W = 10 um. The table gives 331, 756 and 1043 ohm for LVT devices. Plain devices, body-tied, give 870 ohm, 4.0 kOhm and 6.2 kOhm, so the plan's probe most likely used plain devices.
- The SG13G2 gate with its bodies on the rails nearly opens in mid-range at ss_cold (20 kOhm at 5 um near 0.57 V). The SG13G2 mux must be sized against that peak or use tied bodies.

## Run time

Held to two cores with two workers (doc/ci-budget.md, Kit characterisation), `gelda characterise sky130` took 131 s of user time and 78 s of wall time, and `gelda characterise sg13g2` 65 s and 39 s. The Pelgrom part takes about 87 % of the wall time on both kits, nearly all of it in ngspice parsing about 7 ms for each instance. gm/ID and thresholds take 7 s and 3 s, and resistors, switches and capacitors together 3.5 s and 2.5 s.

## Not characterised

- The gm/ID tables hold one width (5 um). Narrow devices differ, and the sizing must not read them below about 1 um without a check of its own.
- The Pelgrom fits run at tt and 27 C only.
- Pelgrom widths start at 2 um, so sub-micron widths are outside the fit.
- The crossings outside CI (sf, fs, and ss with low passives) are not tabulated.
