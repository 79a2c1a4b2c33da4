# mesh_large: PRIMA and DeMOR on a large supply mesh

mesh_large is drawn and extracted as mesh6 is, with 5366 free nodes and 48 taps. As in the paper, every tap is an ideal current source: each pattern pulses its taps with 0.4 mA for 50 ps between ramps of 20 ps. A model meets the bound when the peak droop of every tap lies within 5% of the largest peak droop of the reference, on every pattern. This comparison gates nothing.

These figures were made by `ipmor compare mesh_large --corner ss_100C_1v40` at commit 2ed0e5f on 2026-12-21. The reference took 7.24 s of transient time per pattern.

| method | settings | order | states | VCCS | worst droop error % | network s | smallest eigenvalue of Re Z (Ohm) | passive | meets |
|---|---|---|---|---|---|---|---|---|---|
| prima | moments = 1 | 48 | 48 | 4656 | 0.04 | 1.5430 | 1.479e-05 | yes | yes |
| demor | threshold = 0.1, moments = 1, point = dc | 1 | 48 | 2400 | 0.04 | 0.3306 | -0.649 | no | yes |

| method | order that meets the bound here | order in the paper |
|---|---|---|
| PRIMA | 48 | 200 |
| DeMOR | 1 | 24 |

PRIMA at its least order (moments = 1, order 48) has a worst droop error of 0.04%, and the DeMOR models above have 0.04% (order 1). The 5% bound does not separate them here.

The order of a DeMOR model is its largest submodel, as the paper counts it, and its states count every submodel. Meeting the droop bound says nothing of passivity, which is judged on the whole axis as in the study: K symmetric, the 1/omega^2 term positive semidefinite, and no negative eigenvalue of the Hermitian part of Z(j omega) from a tenth of the smallest nonzero pole to ten times the largest.
