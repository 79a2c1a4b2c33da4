# bus4: SVDMOR at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. SVDMOR models were played back with sky130_fd_sc_hd__buf_8 on the 42 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method svdmor --cell sky130_fd_sc_hd__buf_8` at commit ab471a6 on 2026-12-20.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set.

| rank | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | dc | 5 | 5 | 65.76 | 11.29 | 255.11 | 36.62 | 119.19 | 94.08 | 5 | 13 | 96 | |  | 1.85e-16 | -1.91e+06 | -3.419e-12 | 7.47e+07 | yes | no, on the screen's 96 points |
| 1 | 1 | sr | 5 | 5 | 58.57 | 14.55 | 92.91 | 46.85 | 100.03 | 99.98 | 5 | 13 | 96 | |  | 1.59e-16 | -4.49e+09 | -1.135e-13 | 4.61e+09 | yes | no, on the screen's 96 points |
| 1 | 2 | dc | 6 | 6 | 64.09 | 11.29 | 253.41 | 36.63 | 119.82 | 94.04 | 6 | 14 | 120 | |  | 1.15e-16 | -1.06e+08 | -5.72e-12 | 4.52e+07 | yes | no, on the screen's 96 points |
| 2 | 1 | dc | 6 | 6 | 66.72 | 8.75 | 76.90 | 20.80 | 196.68 | 77.03 | 6 | 14 | 120 | |  | 1.48e-16 | -1.05e+07 | -4.681e-12 | 4.99e+07 | yes | no, on the screen's 96 points |
| 1 | 2 | sr | 6 | 6 | 58.57 | 14.55 | 92.91 | 46.85 | 100.03 | 99.98 | 6 | 14 | 120 | |  | 1.51e-16 | -2.86e+09 | -1.249e-12 | 1.26e+08 | yes | no, on the screen's 96 points |
| 2 | 1 | sr | 6 | 6 | 58.81 | 15.08 | 92.84 | 47.00 | 100.17 | 99.93 | 6 | 14 | 120 | |  | 2.71e-16 | -9.33e+08 | -1.234e-13 | 3.13e+09 | yes | no, on the screen's 96 points |
| 1 | 3 | dc | 7 | 7 | 64.09 | 11.29 | 253.41 | 36.63 | 119.81 | 94.04 | 7 | 15 | 144 | |  | 1.38e-16 | -2.72e+08 | -6.267e-12 | 4.03e+07 | yes | no, on the screen's 96 points |
| 3 | 1 | dc | 7 | 7 | 65.16 | 6.29 | 71.01 | 13.71 | 209.56 | 47.35 | 7 | 15 | 144 | |  | 1.02e-16 | -1.3e+07 | -4.751e-12 | 4.9e+07 | yes | no, on the screen's 96 points |
| 1 | 3 | sr | 7 | 7 | 58.57 | 14.55 | 92.91 | 46.85 | 100.03 | 99.98 | 7 | 15 | 144 | |  | 1.78e-16 | -1.19e+10 | -2.24e-12 | 6.08e+07 | yes | no, on the screen's 96 points |
| 3 | 1 | sr | 7 | 7 | 59.20 | 15.59 | 92.61 | 46.11 | 101.51 | 99.65 | 7 | 15 | 144 | |  | 2.36e-16 | -1.19e+09 | -1.447e-13 | 9.12e+08 | yes | no, on the screen's 96 points |
| 1 | 4 | dc | 8 | 8 | 64.10 | 11.29 | 253.41 | 36.63 | 119.81 | 94.04 | 8 | 16 | 168 | |  | 1.21e-16 | -3.24e+08 | -4.619e-12 | 4.03e+07 | yes | no, on the screen's 96 points |
| 2 | 2 | dc | 8 | 8 | 66.48 | 9.21 | 78.37 | 21.04 | 195.83 | 75.75 | 8 | 16 | 168 | |  | 1.72e-16 | -2.07e+08 | -6.828e-12 | 4.04e+07 | yes | no, on the screen's 96 points |
| 4 | 1 | dc | 8 | 8 | 63.79 | 4.00 | 55.43 | 11.39 | 207.76 | 15.18 | 8 | 16 | 168 | |  | 2.58e-16 | -1.46e+08 | -4.154e-12 | 4.9e+07 | yes | no, on the screen's 96 points |
| 1 | 4 | sr | 8 | 8 | 58.57 | 14.55 | 92.91 | 46.85 | 100.03 | 99.98 | 8 | 16 | 168 | |  | 1.7e-16 | -1.54e+10 | -1.565e-12 | 8.09e+07 | yes | no, on the screen's 96 points |
| 2 | 2 | sr | 8 | 8 | 58.81 | 15.08 | 92.84 | 47.00 | 100.17 | 99.93 | 8 | 16 | 168 | |  | 2.36e-16 | -1.3e+09 | -4.783e-13 | 1.19e+08 | yes | no, on the screen's 96 points |
| 4 | 1 | sr | 8 | 8 | 56.12 | 10.09 | 87.93 | 43.38 | 105.56 | 80.99 | 8 | 16 | 168 | |  | 1.74e-16 | -1.53e+09 | -4.27e-13 | 2.25e+09 | yes | no, on the screen's 96 points |
| 5 | 1 | dc | 9 | 9 | 61.77 | 2.34 | 54.52 | 10.19 | 203.27 | 9.06 | 9 | 17 | 192 | |  | 1.25e-16 | -9.31e+07 | -4.151e-12 | 5.19e+07 | yes | no, on the screen's 96 points |
| 5 | 1 | sr | 9 | 9 | 55.17 | 8.08 | 88.19 | 36.88 | 98.84 | 62.24 | 9 | 17 | 192 | |  | 2.22e-16 | -7.06e+08 | -5.002e-13 | 4.59e+08 | yes | no, on the screen's 96 points |
| 2 | 3 | dc | 10 | 10 | 66.49 | 9.21 | 78.34 | 21.05 | 195.84 | 75.83 | 10 | 18 | 216 | |  | 2.07e-16 | -5.73e+08 | -3.93e-12 | 4.27e+07 | yes | no, on the screen's 96 points |
| 3 | 2 | dc | 10 | 10 | 64.57 | 6.29 | 71.16 | 13.98 | 207.45 | 47.93 | 10 | 18 | 216 | |  | 1.69e-16 | -1.77e+09 | -6.506e-12 | 4.27e+07 | yes | no, on the screen's 96 points |
| 6 | 1 | dc | 10 | 10 | 63.21 | 1.90 | 53.92 | 5.94 | 212.28 | 6.86 | 10 | 18 | 216 | |  | 1.5e-16 | -6.01e+07 | -3.757e-12 | 4.9e+07 | yes | no, on the screen's 96 points |
| 2 | 3 | sr | 10 | 10 | 58.81 | 15.08 | 92.84 | 47.00 | 100.17 | 99.93 | 10 | 18 | 216 | |  | 3.06e-16 | -1.13e+10 | -1.56e-12 | 5.1e+07 | yes | no, on the screen's 96 points |
| 3 | 2 | sr | 10 | 10 | 59.20 | 15.59 | 92.62 | 46.10 | 101.48 | 99.65 | 10 | 18 | 216 | |  | 1.67e-16 | -1.38e+09 | -1.954e-13 | 9.78e+08 | yes | no, on the screen's 96 points |
| 6 | 1 | sr | 10 | 10 | 60.04 | 9.30 | 88.03 | 34.42 | 98.76 | 60.61 | 10 | 18 | 216 | |  | 2.9e-16 | -1.33e+09 | -3.286e-13 | 7.67e+08 | yes | no, on the screen's 96 points |
| 7 | 1 | dc | 11 | 11 | 20.62 | 1.31 | 58.12 | 2.59 | 47.80 | 3.36 | 11 | 19 | 240 | |  | 1.29e-16 | -2.21e+08 | -2.647e-12 | 7.76e+07 | yes | no, on the screen's 96 points |
| 7 | 1 | sr | 11 | 11 | 53.92 | 6.64 | 160.69 | 21.62 | 95.48 | 37.89 | 11 | 19 | 240 | |  | 1.38e-16 | -6.52e+08 | -4.726e-13 | 5.49e+08 | yes | no, on the screen's 96 points |
| 2 | 4 | dc | 12 | 12 | 66.49 | 9.21 | 78.34 | 21.05 | 195.84 | 75.83 | 12 | 20 | 264 | |  | 1.45e-16 | -1.17e+09 | -4.427e-12 | 6.38e+07 | yes | no, on the screen's 96 points |
| 4 | 2 | dc | 12 | 12 | 61.97 | 3.78 | 55.46 | 11.32 | 201.42 | 13.67 | 12 | 20 | 264 | |  | 1.89e-16 | -8.88e+09 | -5.046e-12 | 7.16e+07 | yes | no, on the screen's 96 points |
| 8 | 1 | dc | 12 | 12 | 4.59 | 0.60 | 7.42 | 0.67 | 5.08 | 2.13 | 12 | 20 | 264 | |  | 1.94e-16 | -4.64e+08 | -2.486e-12 | 5.18e+07 | yes | no, on the screen's 96 points |
| 2 | 4 | sr | 12 | 12 | 58.81 | 15.08 | 92.84 | 47.00 | 100.17 | 99.93 | 12 | 20 | 264 | |  | 2.43e-16 | -1.81e+10 | -2.133e-12 | 5.69e+07 | yes | no, on the screen's 96 points |
| 4 | 2 | sr | 12 | 12 | 56.13 | 10.10 | 87.84 | 43.38 | 105.59 | 81.09 | 12 | 20 | 264 | |  | 1.82e-16 | -4.23e+09 | -4.554e-13 | 1.31e+08 | yes | no, on the screen's 96 points |
| 8 | 1 | sr | 12 | 12 | 26.60 | 2.96 | 61.18 | 6.61 | 48.60 | 8.89 | 12 | 20 | 264 | |  | 2.72e-16 | -9e+08 | -7.936e-13 | 1.94e+08 | yes | no, on the screen's 96 points |
| 3 | 3 | dc | 13 | 13 | 64.57 | 6.29 | 71.17 | 13.98 | 207.46 | 47.90 | 13 | 21 | 288 | |  | 1.86e-16 | -6.38e+09 | -5.159e-12 | 5.07e+07 | yes | no, on the screen's 96 points |
| 9 | 1 | dc | 13 | 13 | 4.92 | 0.51 | 7.14 | 0.55 | 5.57 | 1.42 | 13 | 21 | 288 | |  | 2.04e-16 | -3.52e+08 | -2.07e-12 | 1.03e+08 | yes | no, on the screen's 96 points |
| 3 | 3 | sr | 13 | 13 | 59.20 | 15.59 | 92.62 | 46.10 | 101.48 | 99.65 | 13 | 21 | 288 | |  | 2.2e-16 | -2.03e+10 | -2.223e-13 | 6.79e+07 | yes | no, on the screen's 96 points |
| 9 | 1 | sr | 13 | 13 | 25.96 | 2.46 | 60.35 | 5.66 | 41.92 | 5.19 | 13 | 21 | 288 | |  | 1.92e-16 | -8.58e+08 | -4.589e-13 | 3.07e+08 | yes | no, on the screen's 96 points |
| 5 | 2 | dc | 14 | 14 | 30.58 | 2.31 | 54.54 | 10.07 | 52.46 | 8.60 | 14 | 22 | 312 | |  | 1.41e-16 | -5.46e+09 | -4.556e-12 | 5.37e+07 | yes | no, on the screen's 96 points |
| 10 | 1 | dc | 14 | 14 | 5.11 | 0.33 | 7.32 | 0.46 | 5.84 | 1.16 | 14 | 22 | 312 | |  | 1.77e-16 | -3.07e+08 | -1.663e-12 | 1.03e+08 | yes | no, on the screen's 96 points |
| 5 | 2 | sr | 14 | 14 | 55.19 | 8.12 | 88.22 | 37.01 | 98.85 | 62.53 | 14 | 22 | 312 | |  | 1.41e-16 | -1.02e+10 | -4.688e-13 | 8.79e+07 | yes | no, on the screen's 96 points |
| 10 | 1 | sr | 14 | 14 | 26.69 | 2.10 | 60.39 | 4.09 | 42.87 | 5.09 | 14 | 22 | 312 | |  | 1.81e-16 | -9.19e+07 | -4.712e-13 | 8.69e+07 | yes | no, on the screen's 96 points |
| 11 | 1 | dc | 15 | 15 | 4.54 | 0.25 | 16.25 | 0.33 | 5.47 | 0.95 | 15 | 23 | 336 | |  | 1.72e-16 | -1.24e+09 | -1.129e-12 | 7.75e+07 | yes | no, on the screen's 96 points |
| 11 | 1 | sr | 15 | 15 | 21.87 | 0.79 | 63.14 | 1.88 | 44.40 | 3.26 | 15 | 23 | 336 | |  | 2.6e-16 | -1.18e+08 | -6.44e-13 | 6.91e+07 | yes | no, on the screen's 96 points |
| 3 | 4 | dc | 16 | 16 | 64.57 | 6.29 | 71.17 | 13.98 | 207.46 | 47.90 | 16 | 24 | 360 | |  | 2.39e-16 | -5.82e+09 | -4.782e-12 | 4.27e+07 | yes | no, on the screen's 96 points |
| 4 | 3 | dc | 16 | 16 | 61.98 | 3.78 | 55.46 | 11.31 | 201.46 | 13.67 | 16 | 24 | 360 | |  | 2.47e-16 | -9.01e+09 | -3.906e-12 | 4.27e+07 | yes | no, on the screen's 96 points |
| 6 | 2 | dc | 16 | 16 | 61.01 | 1.81 | 53.93 | 5.81 | 204.80 | 5.99 | 16 | 24 | 360 | |  | 1.23e-16 | -1.48e+09 | -3.934e-12 | 4.27e+07 | yes | no, on the screen's 96 points |
| 12 | 1 | dc | 16 | 16 | 3.89 | 0.19 | 2.86 | 0.27 | 4.47 | 0.61 | 16 | 24 | 360 | 0.0789 | 2.56 | 2.14e-16 | 1.96e+22 | 0.000789 | 7.94e+11 | yes | yes |
| 3 | 4 | sr | 16 | 16 | 59.20 | 15.59 | 92.62 | 46.10 | 101.48 | 99.65 | 16 | 24 | 360 | |  | 2.92e-16 | -1.08e+11 | -2.428e-13 | 4.52e+07 | yes | no, on the screen's 96 points |
| 4 | 3 | sr | 16 | 16 | 56.13 | 10.10 | 87.84 | 43.38 | 105.59 | 81.09 | 16 | 24 | 360 | |  | 1.78e-16 | -2.51e+10 | -5.012e-13 | 4.55e+07 | yes | no, on the screen's 96 points |

The lowest order that meets the bound on the selection set is 16 (rank = 12, moments = 1, point = dc), which is passive.
The lowest passive order that meets the bound is 16 (rank = 12, moments = 1, point = dc). Its worst selection-set errors are 3.89% (delay), 2.86% (slew), 4.47% (wire). Played once on the check set with each driver cell, 1152 points in all, its worst errors are 3.98% (delay), 2.84% (slew), 4.87% (wire).

| driver cell | points | delay worst % | slew worst % | wire worst % |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 192 | 3.98 | 2.84 | 4.87 |
| sky130_fd_sc_hd__clkinv_4 | 192 | 0.90 | 0.89 | 1.97 |
| sky130_fd_sc_hd__nand3_1 | 192 | 0.01 | 0.04 | 0.12 |
| sky130_fd_sc_hd__a21oi_2 | 192 | 0.10 | 0.14 | 0.83 |
| sky130_fd_sc_hd__mux2i_1 | 192 | 0.02 | 0.04 | 0.24 |
| sky130_fd_sc_hd__o21ai_4 | 192 | 0.84 | 0.70 | 1.98 |

It is written to `models/ss_100C_1v40/bus4/svdmor.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.2019 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
