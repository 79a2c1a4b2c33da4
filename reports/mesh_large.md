# mesh_large: PRIMA and DeMOR on a large supply mesh

mesh_large is drawn and extracted as mesh6 is, with 5366 free nodes and 48 taps. As in the paper, every tap is an ideal current source: each pattern pulses its taps with 0.4 mA for 50 ps between ramps of 20 ps. A model meets the bound when the peak droop of every tap lies within 5% of the largest peak droop of the reference, on every pattern. This comparison gates nothing.

These figures were made by `ipmor compare mesh_large --corner ss_100C_1v40` at commit bfd3612 on 2026-12-20. The reference took 8.35 s of transient time per pattern.

| method | settings | order | states | VCCS | worst droop error % | network s | smallest eigenvalue of Re Z (Ohm) | passive | meets |
|---|---|---|---|---|---|---|---|---|---|
| prima | moments = 1 | 48 | 48 | 4656 | 0.69 | 1.4304 | 2.642 | yes | yes |
| demor | threshold = 0.1, moments = 1, point = dc | 2 | 52 | 2596 | 2.48 | 0.3376 | -0.3097 | no | yes |

| method | order that meets the bound here | order in the paper |
|---|---|---|
| PRIMA | 48 | 200 |
| DeMOR | 2 | 24 |

The order of a DeMOR model is its largest submodel, as the paper counts it, and its states count every submodel. Meeting the droop bound says nothing of passivity: a DeMOR model whose Hermitian part of Z(j omega) has a negative eigenvalue between 1 MHz and 100 GHz is marked not passive above.
