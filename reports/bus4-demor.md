# bus4: DeMOR at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. DeMOR models were played back with sky130_fd_sc_hd__buf_8 on the 311 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method demor --cell sky130_fd_sc_hd__buf_8` at commit 9331af7 on 2026-12-20.

The scaled RGA at each point, with the share of its entries at or above each threshold and the largest number of dominant inputs of any output:

| point | threshold | RGA sparsity | largest input set | thresholds with the same inputs |
|---|---|---|---|---|
| dc | 0.01 | 0.250 | 3 | 0.01, 0.03, 0.1 |
| dc | 0.03 | 0.250 | 3 | 0.01, 0.03, 0.1 |
| dc | 0.1 | 0.250 | 3 | 0.01, 0.03, 0.1 |
| dc | 0.3 | 0.139 | 2 | 0.3 |
| sr | 0.01 | 0.486 | 9 | 0.01, 0.03 |
| sr | 0.03 | 0.486 | 9 | 0.01, 0.03 |
| sr | 0.1 | 0.236 | 5 | 0.1 |
| sr | 0.3 | 0.194 | 3 | 0.3 |

The order of a DeMOR model is its shared block plus its largest submodel, as the paper counts it; states count every block.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played, and once a passive model has met it, no model above it plays past the screen.

Every candidate first plays the screen, the mixed patterns and the random part of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set. The worst point is that of the figure with the largest worst error.

| threshold | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | thresholds | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets | worst point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 1 | dc | 6 | 24 | 18.36 | 1.17 | 47.11 | 2.97 | 38.36 | 5.35 | 24 | 32 | 332 | |  | 0.3 | 0.0228 | 5.15e+22 | -0.3628 | 5.52e+10 | no | no, on the screen's 342 points | sel_random46_ffff_1681ps/bus1_far (slew) |
| 0.3 | 1 | sr | 7 | 32 | 16.39 | 1.04 | 40.54 | 3.28 | 34.36 | 4.56 | 32 | 40 | 436 | |  | 0.3 | 0.432 | -2.05e+23 | -11.56 | 3.29e+10 | no | no, on the screen's 342 points | sel_random33_frff_57ps/bus2_mid (slew) |
| 0.1 | 1 | dc | 7 | 40 | 18.36 | 1.07 | 46.87 | 2.88 | 37.92 | 5.35 | 40 | 48 | 540 | |  | 0.01, 0.03, 0.1 | 0.037 | 4.95e+22 | -0.6297 | 1.46e+11 | no | no, on the screen's 342 points | sel_random46_ffff_1681ps/bus1_far (slew) |
| 0.3 | 2 | dc | 8 | 44 | 3.66 | 0.19 | 5.33 | 0.32 | 10.18 | 0.87 | 44 | 52 | 592 | |  | 0.3 | 0.11 | -2.97e+22 | -9.784 | 2.79e+10 | no | no, on the screen's 342 points | sel_random28_rrff_222ps/bus0_mid (wire) |
| 0.1 | 1 | sr | 9 | 38 | 16.39 | 1.05 | 40.29 | 3.29 | 35.92 | 4.57 | 38 | 46 | 514 | |  | 0.1 | 0.293 | -5.23e+23 | -23.54 | 2.68e+10 | no | no, on the screen's 342 points | sel_random33_frff_57ps/bus2_mid (slew) |
| 0.3 | 2 | sr | 10 | 60 | 3.62 | 0.23 | 6.68 | 0.38 | 11.87 | 0.94 | 60 | 68 | 800 | |  | 0.3 | 0.337 | -8.28e+23 | -9.606 | 5.34e+10 | no | no, on the screen's 342 points | sel_random28_rrff_222ps/bus0_mid (wire) |
| 0.3 | 3 | dc | 10 | 64 | 1.89 | 0.05 | 2.37 | 0.08 | 2.49 | 0.20 | 64 | 72 | 852 | 0.1899 | 0.84 | 0.3 | 0.105 | 2.45e+23 | -3.633 | 1.38e+11 | no | yes | sel_random47_rfff_898ps/bus3_far (wire) |
| 0.1 | 2 | dc | 10 | 76 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03, 0.1 | 0.127 | -6.95e+22 | -4.435 | 1.01e+11 | no | not played | |
| 0.3 | 4 | dc | 12 | 84 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.3 | 0.131 | 1.38e+24 | -2.856 | 2.95e+11 | no | not played | |
| 0.03 | 1 | sr | 13 | 74 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03 | 0.447 | -1.29e+24 | -30.06 | 4.3e+09 | no | not played | |
| 0.3 | 3 | sr | 13 | 88 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.3 | 0.298 | -1.28e+24 | -6.838 | 1.04e+11 | no | not played | |
| 0.1 | 3 | dc | 13 | 112 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03, 0.1 | 0.114 | 4.99e+23 | -1.467 | 2.07e+11 | no | not played | |
| 0.1 | 2 | sr | 14 | 72 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.1 | 0.204 | -4.31e+23 | -5.462 | 1.1e+11 | no | not played | |
| 0.3 | 4 | sr | 16 | 116 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.3 | 0.28 | -8.38e+23 | -6.189 | 1.88e+11 | no | not played | |
| 0.1 | 4 | dc | 16 | 148 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03, 0.1 | 0.0554 | 4.93e+24 | -0.6604 | 5.59e+11 | no | not played | |
| 0.1 | 3 | sr | 19 | 106 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.1 | 0.224 | -1.86e+24 | -5.778 | 1.7e+11 | no | not played | |
| 0.03 | 2 | sr | 22 | 144 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03 | 0.368 | -7.11e+24 | -13.33 | 1.05e+11 | no | not played | |
| 0.1 | 4 | sr | 24 | 140 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.1 | 0.114 | -1.37e+24 | -3.908 | 1.7e+11 | no | not played | |
| 0.03 | 3 | sr | 31 | 214 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03 | 0.235 | -8.76e+23 | -6.121 | 3.27e+11 | no | not played | |
| 0.03 | 4 | sr | 40 | 284 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01, 0.03 | 0.136 | 3.93e+24 | -3.749 | 5.35e+11 | no | not played | |

The lowest order that meets the bound on the selection set is 10 (threshold = 0.3, moments = 3, point = dc), which is not passive.
No passive DeMOR model meets the bound, so none is written.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.1593 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
