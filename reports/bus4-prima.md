# bus4: PRIMA at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 42 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit 4a078a5 on 2026-12-20.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

| moments | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 3.89 | 0.19 | 2.87 | 0.26 | 4.48 | 0.62 | 16 | 24 | 360 | 0.3097 | 2.67 | 2.14e-16 | 1.96e+22 | 0.000789 | 7.94e+11 | yes | yes |
| 2 | 28 | 28 | 0.03 | 0.00 | 0.09 | 0.00 | 0.10 | 0.01 | 28 | 36 | 648 | 0.8262 | 1.00 | 2.26e-16 | 6.93e+23 | 0.000856 | 4.53e+12 | yes | yes |
| 3 | 40 | 40 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 40 | 48 | 936 | 1.1626 | 0.71 | 1.62e-16 | 4.96e+24 | 0.0009073 | 1.18e+13 | yes | yes |
| 4 | 52 | 52 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 52 | 60 | 1224 | 1.2303 | 0.67 | 1.41e-16 | 2.14e+25 | 0.002058 | 1.62e+13 | yes | yes |
| 5 | 64 | 64 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 64 | 72 | 1512 | 1.6810 | 0.49 | 1.58e-16 | 3.12e+25 | 0.001559 | 2.25e+13 | yes | yes |
| 6 | 76 | 76 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 76 | 84 | 1800 | 1.8721 | 0.44 | 2.22e-16 | 3.62e+25 | 0.00112 | 2.86e+13 | yes | yes |

The lowest order that meets the bound on the selection set is 16 (moments = 1), which is passive.
The lowest passive order that meets the bound is 16 (moments = 1). Its worst selection-set errors are 3.89% (delay), 2.87% (slew), 4.48% (wire). Played once on the 192 points of the check set, its worst errors are 3.98% (delay), 2.84% (slew), 4.87% (wire).
It is written to `models/ss_100C_1v40/bus4/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.8263 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
