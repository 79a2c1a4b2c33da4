# mesh6: DeMOR at ss_100C_1v40

The net mesh6 has 478 nodes and 16 ports. DeMOR models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method demor --cell sky130_fd_sc_hd__buf_8` at commit 4b1419e on 2026-12-20.

The reference's peak droop with all taps switching is 107.1 mV (7.65% of VDD) at sel_all_rise_10ps/tap14. The largest droop of the selection set is 107.1 mV at sel_all_rise_10ps/tap14.

The scaled RGA at each point, with the share of its entries at or above each threshold and the largest number of dominant inputs of any output:

| point | threshold | RGA sparsity | largest input set | thresholds with the same inputs |
|---|---|---|---|---|
| dc | 0.01 | 0.625 | 12 | 0.01 |
| dc | 0.03 | 0.219 | 5 | 0.03 |
| dc | 0.1 | 0.062 | 1 | 0.1, 0.3 |
| dc | 0.3 | 0.062 | 1 | 0.1, 0.3 |

The order of a DeMOR model is its shared block plus its largest submodel, as the paper counts it; states count every block.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set.

| threshold | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | thresholds | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 1 | dc | 1 | 16 | 0.14 | 0.10 | 0.16 | 0.08 | 15.98 | 1.22 | 16 | 32 | 288 | |  | 0.1, 0.3 | 0.194 | 8.2e+24 | -2.472 | 6.67e+11 | no | no, on the screen's 64 points |
| 0.3 | 2 | dc | 2 | 32 | 0.00 | 0.00 | 0.00 | 0.00 | 1.06 | 0.00 | 32 | 48 | 560 | 0.2443 | 2.32 | 0.1, 0.3 | 0.0186 | 2.75e+26 | 0.317 | 4.41e+12 | no | yes |
| 0.3 | 3 | dc | 3 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.36 | 0.00 | 48 | 64 | 832 | 0.3988 | 1.42 | 0.1, 0.3 | 0.00591 | 4.16e+26 | 0.2065 | 7.04e+12 | no | yes |
| 0.3 | 4 | dc | 4 | 64 | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | 0.00 | 64 | 80 | 1104 | 0.3832 | 1.48 | 0.1, 0.3 | 0.0937 | 9.84e+26 | -0.004902 | 2.14e+13 | no | yes |
| 0.03 | 1 | dc | 5 | 56 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.03 | 0.204 | -1.04e+25 | -0.262 | 6.91e+12 | no | not played |
| 0.03 | 2 | dc | 10 | 112 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.03 | 0.114 | 3.99e+26 | -0.992 | 5e+12 | no | not played |
| 0.01 | 1 | dc | 12 | 160 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01 | 0.0173 | -1.84e+25 | -0.4177 | 6.98e+11 | no | not played |
| 0.03 | 3 | dc | 15 | 168 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.03 | 0.115 | 3.34e+26 | -0.05188 | 3.27e+13 | no | not played |
| 0.03 | 4 | dc | 20 | 224 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.03 | 0.0702 | 3.98e+27 | -0.08877 | 5.56e+13 | no | not played |
| 0.01 | 2 | dc | 24 | 320 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01 | 0.0709 | 8.43e+26 | -0.08369 | 1.9e+13 | no | not played |
| 0.01 | 3 | dc | 36 | 480 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01 | 0.031 | 3.6e+27 | -0.01497 | 1.04e+14 | no | not played |
| 0.01 | 4 | dc | 48 | 640 | not played |  | not played |  | not played |  |  |  |  |  |  | 0.01 | 0.0324 | 1.77e+28 | -0.009894 | 2.12e+14 | no | not played |

The lowest order that meets the bound on the selection set is 2 (threshold = 0.3, moments = 2, point = dc), which is not passive.
No passive DeMOR model meets the bound, so none is written.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.5666 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
