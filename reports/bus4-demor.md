# bus4: DeMOR at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. DeMOR models were played back with sky130_fd_sc_hd__buf_8 on the 32 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method demor --cell sky130_fd_sc_hd__buf_8` at commit f9b4779 on 2026-12-20.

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

The order of a DeMOR model is its shared block plus its largest submodel, as the paper counts it; states count every block. A model whose Hermitian part of Z(j omega) has a negative eigenvalue between 1 MHz and 100 GHz (40 points a decade) is not passive, is flagged below and is never written.

| threshold | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | thresholds | smallest eigenvalue of Re Z (Ohm) | passive | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 1 | dc | 5 | 16 | 20.32 | 5.72 | 27.16 | 11.02 | 36.88 | 8.71 | 16 | 24 | 228 | 0.0650 | 3.56 | 0.3 | -51.15 | no | no |
| 0.3 | 1 | sr | 6 | 24 | 8.94 | 2.04 | 29.78 | 9.80 | 26.59 | 6.47 | 24 | 32 | 332 | 0.0919 | 2.52 | 0.3 | -7.609 | no | no |
| 0.1 | 1 | dc | 6 | 28 | 14.63 | 3.18 | 35.76 | 5.02 | 27.47 | 7.57 | 28 | 36 | 384 | 0.1360 | 1.70 | 0.01, 0.03, 0.1 | -0.1134 | no | no |
| 0.3 | 2 | dc | 7 | 36 | 11.06 | 3.34 | 18.96 | 4.10 | 16.13 | 4.78 | 36 | 44 | 488 | 0.1703 | 1.36 | 0.3 | -76.85 | no | no |
| 0.1 | 1 | sr | 8 | 30 | 8.66 | 2.08 | 29.82 | 9.78 | 28.99 | 6.46 | 30 | 38 | 410 | 0.1199 | 1.93 | 0.1 | -34.58 | no | no |
| 0.3 | 2 | sr | 9 | 52 | 6.34 | 1.40 | 20.16 | 5.39 | 16.43 | 6.12 | 52 | 60 | 696 | 0.1833 | 1.26 | 0.3 | -32.2 | no | no |
| 0.3 | 3 | dc | 9 | 56 | 5.77 | 1.47 | 24.03 | 2.16 | 11.23 | 3.72 | 56 | 64 | 748 | 0.2065 | 1.12 | 0.3 | -32.4 | no | no |
| 0.1 | 2 | dc | 9 | 64 | 3.51 | 1.62 | 9.94 | 1.80 | 6.77 | 2.02 | 64 | 72 | 852 | 0.2453 | 0.94 | 0.01, 0.03, 0.1 | -3.529 | no | no |
| 0.03 | 1 | sr | 10 | 54 | 4.33 | 1.14 | 14.96 | 8.92 | 15.49 | 1.85 | 54 | 62 | 722 | 0.1925 | 1.20 | 0.01, 0.03 | -42.76 | no | no |
| 0.3 | 4 | dc | 11 | 76 | 5.31 | 0.60 | 12.38 | 1.14 | 13.54 | 1.22 | 76 | 84 | 1008 | 0.2494 | 0.93 | 0.3 | -7.414 | no | no |
| 0.3 | 3 | sr | 12 | 80 | 5.51 | 1.38 | 19.28 | 2.28 | 14.33 | 4.49 | 80 | 88 | 1060 | 0.2262 | 1.02 | 0.3 | -11.39 | no | no |
| 0.1 | 3 | dc | 12 | 100 | 3.25 | 0.76 | 11.56 | 1.24 | 7.88 | 1.99 | 100 | 108 | 1320 | 0.2314 | 1.00 | 0.01, 0.03, 0.1 | -1.631 | no | no |
| 0.1 | 2 | sr | 13 | 64 | 7.77 | 1.86 | 26.54 | 5.52 | 22.49 | 7.55 | 64 | 72 | 852 | 0.2331 | 0.99 | 0.1 | -26.41 | no | no |
| 0.3 | 4 | sr | 15 | 108 | 4.55 | 0.59 | 8.51 | 1.00 | 11.33 | 1.51 | 108 | 116 | 1424 | 0.2795 | 0.83 | 0.3 | -8.879 | no | no |
| 0.1 | 4 | dc | 15 | 136 | 3.78 | 0.52 | 7.73 | 0.71 | 10.05 | 0.94 | 136 | 144 | 1788 | 0.2840 | 0.81 | 0.01, 0.03, 0.1 | -2.721 | no | no |
| 0.1 | 3 | sr | 18 | 98 | 9.20 | 1.89 | 22.46 | 2.31 | 23.29 | 6.02 | 98 | 106 | 1294 | 0.2464 | 0.94 | 0.1 | -9.65 | no | no |
| 0.03 | 2 | sr | 19 | 124 | 4.16 | 0.61 | 11.15 | 1.28 | 11.23 | 2.48 | 124 | 132 | 1632 | 0.2834 | 0.82 | 0.01, 0.03 | -14.09 | no | no |
| 0.1 | 4 | sr | 23 | 132 | 5.22 | 0.80 | 12.89 | 1.04 | 20.06 | 1.12 | 132 | 140 | 1736 | 0.2817 | 0.82 | 0.1 | -7.214 | no | no |
| 0.03 | 3 | sr | 28 | 194 | 1.93 | 0.20 | 3.98 | 0.39 | 4.76 | 0.52 | 194 | 202 | 2542 | 0.4999 | 0.46 | 0.01, 0.03 | -4.892 | no | no |
| 0.03 | 4 | sr | 37 | 264 | 0.02 | 0.00 | 0.35 | 0.00 | 0.12 | 0.00 | 264 | 272 | 3452 | 0.6926 | 0.33 | 0.01, 0.03 | 15.96 | yes | yes |

The lowest passing order is 37 (threshold = 0.03, moments = 4, point = sr). Its worst selection-set errors are 0.02% (delay), 0.35% (slew), 0.12% (wire). Played once on the 72 points of the check set, its worst errors are 0.01% (delay), 0.02% (slew), 0.02% (wire).
It is written to `models/ss_100C_1v40/bus4/demor.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.2312 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
