# pelgrom_no_sqrt: expected ratios

The patch drops the square root of the summed variances in the offset model, so the tool gives sigma^2 / alpha in V^2 where sigma in V belongs. The plan's other reading drops the root of W L in the pair term, A / (W L) for A / sqrt(W L). The tool keeps every quantity in SI units, so either reading moves every variant far beyond 25 % (Gelda design review, R9).

Predicted over measured offset sigma of the five variants at tt, against the measured figures of the study record (design/sky130/agreement.json, also given in doc/agreement.md):

| variant | unpatched | patched (root of the sum dropped) | other reading (root of W L dropped) |
|---|---|---|---|
| v1 | 0.959 | 0.000645 | 1.21e5 |
| v2 | 0.883 | 0.000803 | 1.52e5 |
| v3 | 0.910 | 0.00104 | 1.99e5 |
| v4 | 0.915 | 0.00154 | 2.93e5 |
| v5 | 0.950 | 0.00222 | 4.22e5 |

The patched column comes from `gelda agree sky130 -record design/sky130/agreement.json -out build/fault-agreement`, the fault's command, run in a copy with the patch applied on 23 December 2026 (the same ratios as the earlier run on the variants' folders). The other reading's column comes from the unpatched model with its pair term divided by sqrt(W L) in m, computed in a short Tcl script from the same offset terms and not kept. Under the patch the comparison prints 0 of 5 variants within 25 % and fails with 'agreement fails'.
