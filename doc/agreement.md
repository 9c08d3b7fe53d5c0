# Agreement of predictions with measurement (SKY130)

The sizing tool's offset and area predictions are held against five comparator variants. Each is sized by `gelda size sky130 -target T` for its own offset target, written by `gelda write`, drawn by the Magic script from its sizes, and run by `signoff run signoff/agreement_sky130.toml -D variant=vN`: DRC, LVS, extraction and a 40-sample Monte Carlo of the offset at V4 on the extracted layout at tt. `gelda agree sky130` then predicts each variant's sizes again and compares. A variant agrees when both its offset sigma and its area lie within 25 % of the measured ones, and the study passes when four of five agree. `make agreement KIT=sky130` runs all of it, and `make test` runs it on every commit.

The targets are in design/sky130/variants.txt. They give pair gate areas from 4.7 to 57 um2 a side. With SI units inside the tool, dropping a square root in either reading moves every variant by a factor of more than 400 (tests/faults/pelgrom_no_sqrt.md), so the pelgrom_no_sqrt fault fails the comparison.

The study record, design/sky130/agreement.json, is written by `gelda agree sky130` and holds each variant's sizes beside its measured sigma and area. The pelgrom_no_sqrt fault predicts those sizes again from the record (`gelda agree sky130 -record design/sky130/agreement.json`), so the sign-off of a plain `make` needs no run of the study. In `make test`, the case agreement-study-record holds a fresh study to the record: the same sizes, and sigmas and areas within 0.1 %.

## Results

`make agreement KIT=sky130` at commit 5c5cda1 on 23 December 2026, the same run that `make test` made there:

| variant | target, mV | pair a side | plates | predicted sigma, mV | measured sigma, mV | ratio | predicted area, um2 | measured area, um2 | agrees |
|---|---|---|---|---|---|---|---|---|---|
| v1 | 1.00 | 4 x 4 x 3.58 um / 1.00 um | 4 x 7.5 um | 0.922 | 0.961 | 0.959 | 1478.1 | 1478.1 | yes |
| v2 | 1.30 | 4 x 2 x 3.87 um / 1.00 um | 4 x 6.5 um | 1.209 | 1.369 | 0.883 | 1161.9 | 1161.9 | yes |
| v3 | 1.60 | 4 x 2 x 2.43 um / 1.00 um | 4 x 6.0 um | 1.492 | 1.640 | 0.910 | 1067.4 | 1067.4 | yes |
| v4 | 2.20 | 4 x 1 x 2.26 um / 1.00 um | 4 x 6.0 um | 2.061 | 2.252 | 0.915 | 1067.4 | 1067.4 | yes |
| v5 | 3.00 | 4 x 1 x 1.17 um / 1.00 um | 4 x 6.0 um | 2.800 | 2.949 | 0.949 | 1067.4 | 1067.4 | yes |

Five of five agree. The worst offset prediction error is 0.117, at v2, and design/sky130/agreement.json records it for the sizing, which then targets 2 mV / (1.221 * 1.117) = 1.466 mV instead of 1.31 mV.

Every variant measures 4 to 12 % above its prediction. The model leaves out the mismatch of the transfer and plate switches and of the MIM plates, and its latch term takes only the NMOS pair, so a low reading is the expected direction. The measured sigmas are 40-sample estimates, each within 0.78 to 1.22 of its true value with 95 % probability, and signoff draws the same seeds (1 to 40) for every variant, so their sampling errors need not be independent.

The area agrees exactly, because the area model is the generator's floorplan. Note that the floorplan never shrinks below the first drawn cell (45.04 um x 23.70 um), so three of the variants share one area. The study does not test an area model of smaller cells.

## Decision time

The decision-time model is compared with signoff's decision bench on the extracted layout of the sized comparator (tests/agreement-decision.test). Since the model was mended (doc/sizing.md, Decision-time model) the test holds it within 15 % at every corner at V3 and V4. After `signoff run signoff/stage1_sky130.toml` on 23 December 2026 it predicted 5.94 ns at ss_cold and V4 against 5.77 ns measured (1.029), and 0.939 to 1.033 over the four corners.
