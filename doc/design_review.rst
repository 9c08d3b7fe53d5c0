Design review table
===================

The plan of the stage went through reviews before and during design. The first, of twelve
findings (R1 to R12), is kept with the plan as the Gelda design review. The second added four
cases (S1 to S4). The review of the first SKY130 comparator added R13 to R17, from runs on its
extracted layout, and the kit characterisation added R18. R23 and R30, from the later reviews of
the sized comparator and of the time line, came with the ladder and mux, and R22, R25 and R27 to
R29 with the reference-path work (doc/reference-path.md); the other findings of those reviews are
added with the work that closes them. Each row below names the finding, the fix the project
carries and where it is checked. Status is one of: built and checked, built, or
not built yet (with the pending row).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix
     - checked by, status
   * - R1
     - D11 throws the held 1 pF loads onto the flash taps before the flash decides
     - break before make: the 4:1 muxes open at the clock edge and close after one strobe loads the select register
     - threshold_steps, ramp and settle rows; not built yet (stage1_sky130:spec rows)
   * - R2
     - settling ignores the coupling of the two loads through the ladder
     - settling predicted from the full RC network over all 56 ordered steps
     - the tool's model (lib/gelda/settle.tcl) reproduces R23's table within 0.08 % and its 7 to
       2 step on the written ladder and mux is 1.3 % off ngspice (tests/size-settle.test); built and
       checked. Settle rows; stage not built yet
   * - R3
     - no input pair conducts at V3 on SKY130 at ss, -40 C, 1.62 V
     - sampled capacitive input, gates reset to VCM near mid-supply
     - own rows decision_v3 and decision_v4 (at most 10 ns, 7.1 ns at ss_cold on the extracted layout); built and checked
   * - R4
     - kickback lands unequally on VIN and on the taps
     - both plates on the same tap through equal switches when the latch fires
     - threshold rows on the extracted stage; comparator built, stage not built yet
   * - R5
     - a fixed flash delay does not track the reference time constant
     - flash starts from C1's completion (DONE), then a replica RC of the ladder's resistor
     - settle rows and threshold_steps; not built yet
   * - R6
     - res_xhigh_po temperature coefficient missing from the RT window
     - the tool sizes RT with the model card's coefficients; fast corner ff, 1.98 V, 100 C
     - card and ngspice coefficients side by side in tables/sky130/resistor.csv, the card's
       scaling against plain resistors carrying its coefficients (tests/characterise-resistor.test,
       within 1e-5); built and checked. The ladder's RT spread is 1.899 with the card's coefficients
       and 1.353 as ngspice simulates it, and `gelda size` prints the fast-corner current both ways
       (doc/ladder-mux.md). Supply row at ff_hot; not built yet
   * - R7
     - unequal head share makes the taps drift with temperature
     - every segment from strips of at least two squares, heads in equal share
     - the sized ladder's strips lie within 10 % of one length, and its taps drift 0.011 mV over
       -40 to 100 C on both passive corners with the card's coefficients; the tool's taps agree with
       fixed resistors carrying those coefficients in ngspice (tests/characterise-ladder.test);
       built and checked. Threshold rows; stage not built yet
   * - R8
     - SKY130 transmission gates are open for 0.8 V to 1.0 V at ss, -40 C
     - LVT transmission gates with bodies on the rails (2.1 and 4.4 kOhm at 0.8 and 0.9 V, W = 5 um); see S1 for why not body-tied gates
     - offset rows at every threshold, doc/comparator.md; built in the comparator. Switch
       tables of both kits over 0 to FS at four corners, bodies on the rails and tied, one point
       against ngspice (doc/characterisation.md); built and checked. The mux's gates are sized
       over 0 to FS at ss_cold from the table, with their junctions (doc/ladder-mux.md); built
   * - R9
     - pelgrom_no_sqrt can pass the agreement test
     - SI units inside the tool, variant targets chosen to expose either reading
     - Pelgrom tables in V m and m (tables/KIT/pelgrom.csv); built. pelgrom_no_sqrt fault against
       the agreement study, expected ratios in tests/faults/pelgrom_no_sqrt.md (every variant off
       by a factor of more than 400 in either reading); built and checked on SKY130
   * - R10
     - a 1.6 mV offset target leaves a binding row to the seed
     - size to 1.3 mV until the prediction error is measured
     - offset rows. gelda size targets 2 mV / (1.221 (1 + e)) with e = 0.117 measured by the
       agreement study (doc/agreement.md), 1.466 mV; the sized cell measures 1.54 mV at tt and at
       most 1.47 mV at ss_cold over 40 samples (doc/comparator.md); built and checked on SKY130
   * - R11
     - CI does not fit 60 minutes on two cores
     - 100 CPU minutes, full ramp at tt only, short ramp elsewhere
     - doc/ci-budget.md; held for what is built
   * - R12
     - reference node capacitance against the flash delay
     - the tool budgets each Rk node
     - threshold_steps at ss_cold; not built yet
   * - S1
     - a body-tied switch that is off conducts through its well diode into its tap
     - no well tied to a tap while its switch is off; the comparator uses rail-tied LVT gates (an off body-tied NMOS passed 14.8 uA at tt and 293 uA at ff, 100 C)
     - own row isolation_tap in the SKY130 configuration; comparator and mux built with every
       body on a rail, stage bench not built yet
   * - S2
     - the two comparator sides sample VCM at different times while the references move VCM
     - to be closed in the stage: the VCM source must hold the reference-side sampling error within the 0.5 mV kickback line; the comparator has separate TRK and REFT, so both gates can also be released together
     - own row vcm_hold; not built yet
   * - S3
     - reference settling with every Cs attached does not fit the decision budget, so settling and supply cannot both be met
     - budget Rk settling with every Cs, and check the supply at ff_hot with the card's resistor coefficients, which ngspice drops
     - own row supply_card; not built yet
   * - S4
     - the settling row can pass although a held bound is wrong by more than 2 mV
     - hold VIN for a second conversion and require 2 mV until its strobe
     - own rows settle_hold_vl and settle_hold_vh; not built yet
   * - R13
     - offset at ss_cold: with seed 4242 the extracted layout read 2.05 mV at V5, because the
       transfer switches are weak and mismatched near 0.8 to 0.9 V and the latch's kick reached
       the two plates unequally
     - plate switch: a third finger on each side's XFER gates ties PA to PB from the transfer
       until the latch has decided (two LVT gates of W = 4 um, one a side, point images); W
       chosen at ss_cold by doc/studies/plate_switch.tcl
     - own rows offset_cold_v1 to offset_cold_v7 (40 samples at ss_cold, at most 2 mV); 0.87 to 0.95 mV at ss_cold and 0.91 to 0.92 mV at tt on the extracted layout (1.26 mV at tt over 300 samples); built and checked
   * - R14
     - systematic offset over corners: -1.50 mV (ff_hot, V1) to +1.74 mV (ss_hot, V7) on the
       layout
     - three causes, each mended: GB was released while the VIN plate switch's charge still held
       the input pair's source node away from rest (the source is now precharged to VDD while
       LAT is low); the bench read decisions that the slow latch had not finished at ss (the
       latch is faster and the bench reads D only once D and DB stand apart); unequal wiring
       (every matched pair within 5 %)
     - own rows offset_nominal_v1 to offset_nominal_v7 (no mismatch, every corner, -1 to +1 mV),
       and our layout test of matched nets; -0.49 to +0.37 mV on the extracted layout with capacitance; built and checked. With wire resistance, outside CI, ss_cold V6 read -1.07 mV (doc/comparator.md, Known weaknesses)
   * - R15
     - the agreement test stood at 1.44 against its bound of 1.5, with independent draws of 40
       samples on each side
     - no bound can meet both probabilities with 40 signoff samples, so the test compares two
       methods on the same 40 draws, against sqrt(2); calculation in tests/agreement-offset.md
     - agreement test; built and checked
   * - R16
     - reference settling from a D11 step against the supply row (S3)
     - none in the comparator; the tool computes the reference settling of all three plates
       through selectors, ladder and the comparator's own tracking and reset switches, and prints
       the time line and supply_card's figure
     - the model against ngspice of the written ladder, mux, selectors and four comparators at
       ss_cold, 40.97 against 40.63 ns (tests/size-reference.test); threshold_steps and settle
       rows at ss_cold, own row supply_card; not built yet
   * - R17
     - floating plates while the latch fires slow the decision to 11 to 31 ns and add threshold
       errors of tens of mV
     - the plates stay driven from one tap through the latch; the plate switch of R13
     - decision_v3 and decision_v4 at every corner with driven plates; built and checked
   * - R18
     - an SG13G2 transmission gate with its bodies on the rails nearly opens in mid-range at
       ss_cold: 20 kOhm at 0.57 V for W = 5 um, against 1.1 kOhm at 0.4 V (gelda characterise
       sg13g2)
     - none yet; the SG13G2 mux must be sized against the peak or use tied bodies
     - switch tables of SG13G2; not built yet (unbuilt:sg13g2:mux)
   * - R22
     - the decision-time model read 22 to 27 % low and was used raw
     - mended: the pair's full gate charge in the droop, the inversion charge before the drains
       fall, regeneration in two phases with one side of the pair in triode, and the output
       logic's NOR gates (doc/sizing.md)
     - tests/agreement-decision.test against signoff's decision bench at every corner, V3 and V4,
       within 15 %: 0.923 to 1.033; built and checked
   * - R23
     - on SKY130 the 1 pF settling and the supply row cannot both hold while the muxes close 50 ns
       after the edge
     - the tool prints the largest RT that settles over T_close and R_mux with the fast-corner
       current both ways, and sizes the mux and ladder at T_close = 20 ns; R23's 1 kOhm with 80 fF
       of junction on each load does not exist in this kit (the least path within 80 fF is 4.5 kOhm)
     - `gelda size sky130` (doc/ladder-mux.md): the ladder sized for 20 ns draws 109 uA at ff_hot
       on signoff's models and 129 uA with the card's, and the stage 180 uA
       (doc/reference-path.md); supply and supply_card rows; not built yet (stage1_sky130:spec:supply)
   * - R25
     - the reference tap's source resistance moves the comparator's threshold by about 0.9 mV
     - none in the cell yet; the offset without mismatch is measured with VIN behind 1 kOhm and
       the reference from the ladder through a selector
     - own rows offset_source_v1 to v7 at every corner: -0.64 to +0.996 mV, and +1.15 mV at V7 at
       ff_hot (doc/comparator.md); not met (stage1_sky130:spec:offset_source_v7)
   * - R27
     - the supply budget leaves out the comparators' and switches' own charge
     - the comparator's supply bench and the tool's charge model; the stage's budget takes every
       block's figure and leaves the ladder the rest
     - own row comparator_supply, 12.08 uA at ff_hot against 3.5 uA, and the prediction within
       15 % of it (tests/agreement-supply.test, 0.937); not met
       (stage1_sky130:spec:comparator_supply)
   * - R28
     - four comparators in sequence cannot close the muxes by 25 ns as drawn
     - the tool's time line at every corner with the reset on the stage's completion; three
       attempts at a faster reference path (doc/reference-path.md)
     - `gelda size sky130` prints the mux closing at 66.0 ns at ss_cold, the references taking 46 ns
       of it; settle and supply rows; not met (stage1_sky130:spec:settle_* and supply)
   * - R29
     - a flash VIN gate released at the edge floats while the reference step moves VCM and the
       threshold (up to 8.7 mV)
     - both gates released after Rk settles, inputs held until LAT
     - vcm_hold and threshold rows; not built yet
   * - R30
     - opening a mux switch kicks the held bound by 13 to 18 mV
     - half-size dummies on the load side of every 4:1 switch, driven by the complements
     - own rows mux_hold_vl and mux_hold_vh of the mux bench at every corner, -0.61 to +0.54 mV on the
       extracted cell (doc/ladder-mux.md); built and checked
