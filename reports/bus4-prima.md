# bus4: PRIMA at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 42 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit 598a710 on 2026-12-20.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set.

| moments | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 3.89 | 0.19 | 2.86 | 0.27 | 4.47 | 0.61 | 16 | 24 | 360 | 0.0789 | 2.56 | 2.14e-16 | 1.96e+22 | 0.000789 | 7.94e+11 | yes | yes |
| 2 | 28 | 28 | 0.03 | 0.00 | 0.09 | 0.00 | 0.09 | 0.01 | 28 | 36 | 648 | 0.1642 | 1.23 | 2.26e-16 | 6.93e+23 | 0.000856 | 4.53e+12 | yes | yes |
| 3 | 40 | 40 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 40 | 48 | 936 | 0.2465 | 0.82 | 1.62e-16 | 4.96e+24 | 0.0009073 | 1.18e+13 | yes | yes |
| 4 | 52 | 52 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 52 | 60 | 1224 | 0.2970 | 0.68 | 1.41e-16 | 2.14e+25 | 0.002058 | 1.62e+13 | yes | yes |

The lowest order that meets the bound on the selection set is 16 (moments = 1), which is passive.
The lowest passive order that meets the bound is 16 (moments = 1). Its worst selection-set errors are 3.89% (delay), 2.86% (slew), 4.47% (wire). Played once on the check set with each driver cell, 1152 points in all, its worst errors are 3.98% (delay), 2.84% (slew), 4.87% (wire).

| driver cell | points | delay worst % | slew worst % | wire worst % |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 192 | 3.98 | 2.84 | 4.87 |
| sky130_fd_sc_hd__clkinv_4 | 192 | 0.90 | 0.89 | 1.97 |
| sky130_fd_sc_hd__nand3_1 | 192 | 0.01 | 0.04 | 0.12 |
| sky130_fd_sc_hd__a21oi_2 | 192 | 0.10 | 0.14 | 0.83 |
| sky130_fd_sc_hd__mux2i_1 | 192 | 0.02 | 0.04 | 0.24 |
| sky130_fd_sc_hd__o21ai_4 | 192 | 0.84 | 0.70 | 1.98 |

It is written to `models/ss_100C_1v40/bus4/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.2019 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
