# bus4: PRIMA at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 311 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit b44ed84 on 2026-12-20.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns and the random part of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set. The worst point is that of the figure with the largest worst error.

| moments | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets | worst point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 48.94 | 0.23 | 2.86 | 0.32 | 159.66 | 0.69 | 16 | 24 | 360 | 0.0833 | 1.91 | 2.14e-16 | 1.96e+22 | 0.000789 | 7.94e+11 | yes | no | sel_w1_rise_so_3162ps/bus1_far (wire) |
| 2 | 28 | 28 | 0.03 | 0.00 | 0.09 | 0.00 | 0.18 | 0.01 | 28 | 36 | 648 | 0.1877 | 0.85 | 2.26e-16 | 6.93e+23 | 0.000856 | 4.53e+12 | yes | yes | sel_w2_fall_oo_1000ps/bus3_mid (wire) |
| 3 | 40 | 40 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 40 | 48 | 936 | 0.2458 | 0.65 | 1.62e-16 | 4.96e+24 | 0.0009073 | 1.18e+13 | yes | yes | sel_mixed3_10000ps/bus2_far (slew) |
| 4 | 52 | 52 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 52 | 60 | 1224 | 0.2975 | 0.54 | 1.41e-16 | 2.14e+25 | 0.002058 | 1.62e+13 | yes | yes | sel_mixed3_10000ps/bus2_far (slew) |
| 5 | 64 | 64 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 64 | 72 | 1512 | 0.3500 | 0.46 | 1.58e-16 | 3.12e+25 | 0.001559 | 2.25e+13 | yes | yes | sel_mixed3_10000ps/bus2_far (slew) |
| 6 | 76 | 76 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 76 | 84 | 1800 | 0.4103 | 0.39 | 2.22e-16 | 3.62e+25 | 0.00112 | 2.86e+13 | yes | yes | sel_mixed3_10000ps/bus2_far (slew) |
| 7 | 88 | 88 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 88 | 96 | 2088 | 0.4953 | 0.32 | 2.26e-16 | 3.76e+25 | 0.0009107 | 3.23e+13 | yes | yes | sel_mixed3_10000ps/bus2_far (slew) |
| 8 | 100 | 100 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 | 100 | 108 | 2376 | 0.5902 | 0.27 | 2.33e-16 | 3.79e+25 | 0.0008142 | 3.44e+13 | yes | yes | sel_mixed3_10000ps/bus2_far (slew) |

The lowest order that meets the bound on the selection set is 28 (moments = 2), which is passive.
The lowest passive order that meets the bound is 28 (moments = 2). Its worst selection-set errors are 0.03% (delay), 0.09% (slew), 0.18% (wire). Played once on the check set with each driver cell, 2712 points in all, its worst errors are 0.03% (delay), 0.09% (slew), 0.10% (wire).

| driver cell | points | delay worst % | slew worst % | wire worst % |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 452 | 0.03 | 0.09 | 0.10 |
| sky130_fd_sc_hd__clkinv_4 | 452 | 0.01 | 0.01 | 0.03 |
| sky130_fd_sc_hd__nand3_1 | 452 | 0.00 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | 452 | 0.00 | 0.00 | 0.01 |
| sky130_fd_sc_hd__mux2i_1 | 452 | 0.00 | 0.00 | 0.00 |
| sky130_fd_sc_hd__o21ai_4 | 452 | 0.00 | 0.00 | 0.01 |

It is written to `models/ss_100C_1v40/bus4/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.1593 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
