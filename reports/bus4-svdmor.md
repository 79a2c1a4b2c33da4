# bus4: SVDMOR at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. SVDMOR models were played back with sky130_fd_sc_hd__buf_8 on the 311 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method svdmor --cell sky130_fd_sc_hd__buf_8` at commit 9331af7 on 2026-12-20.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played, and once a passive model has met it, no model above it plays past the screen.

Every candidate first plays the screen, the mixed patterns and the random part of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set. The worst point is that of the figure with the largest worst error.

| rank | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets | worst point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | dc | 5 | 5 | 65.76 | 16.15 | 261.93 | 37.29 | 123.73 | 92.78 | 5 | 13 | 96 | |  | 1.85e-16 | -1.91e+06 | -3.419e-12 | 7.47e+07 | yes | no, on the screen's 342 points | sel_random33_frff_57ps/bus2_mid (slew) |
| 1 | 1 | sr | 5 | 5 | 67.24 | 19.86 | 92.97 | 48.97 | 100.06 | 99.99 | 5 | 13 | 96 | |  | 1.59e-16 | -4.49e+09 | -1.135e-13 | 4.61e+09 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 1 | 2 | dc | 6 | 6 | 64.09 | 16.13 | 260.23 | 37.52 | 125.69 | 92.65 | 6 | 14 | 120 | |  | 1.15e-16 | -1.06e+08 | -5.72e-12 | 4.52e+07 | yes | no, on the screen's 342 points | sel_random33_frff_57ps/bus2_mid (slew) |
| 2 | 1 | dc | 6 | 6 | 66.72 | 12.25 | 76.90 | 17.54 | 196.68 | 71.05 | 6 | 14 | 120 | |  | 1.48e-16 | -1.05e+07 | -4.681e-12 | 4.99e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 1 | 2 | sr | 6 | 6 | 67.24 | 19.86 | 92.97 | 48.97 | 100.06 | 99.99 | 6 | 14 | 120 | |  | 1.51e-16 | -2.86e+09 | -1.249e-12 | 1.26e+08 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 2 | 1 | sr | 6 | 6 | 67.42 | 20.40 | 92.91 | 48.60 | 100.84 | 99.92 | 6 | 14 | 120 | |  | 2.71e-16 | -9.33e+08 | -1.234e-13 | 3.13e+09 | yes | no, on the screen's 342 points | sel_random9_fqff_127ps/bus0_mid (wire) |
| 1 | 3 | dc | 7 | 7 | 64.09 | 16.13 | 260.22 | 37.51 | 125.60 | 92.68 | 7 | 15 | 144 | |  | 1.38e-16 | -2.72e+08 | -6.267e-12 | 4.03e+07 | yes | no, on the screen's 342 points | sel_random33_frff_57ps/bus2_mid (slew) |
| 3 | 1 | dc | 7 | 7 | 65.16 | 7.80 | 71.01 | 13.22 | 209.56 | 40.82 | 7 | 15 | 144 | |  | 1.02e-16 | -1.3e+07 | -4.751e-12 | 4.9e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 1 | 3 | sr | 7 | 7 | 67.24 | 19.86 | 92.97 | 48.97 | 100.06 | 99.99 | 7 | 15 | 144 | |  | 1.78e-16 | -1.19e+10 | -2.24e-12 | 6.08e+07 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 3 | 1 | sr | 7 | 7 | 68.39 | 22.29 | 92.68 | 48.10 | 107.03 | 99.54 | 7 | 15 | 144 | |  | 2.36e-16 | -1.19e+09 | -1.447e-13 | 9.12e+08 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 1 | 4 | dc | 8 | 8 | 64.10 | 16.13 | 260.21 | 37.51 | 125.60 | 92.67 | 8 | 16 | 168 | |  | 1.21e-16 | -3.24e+08 | -4.619e-12 | 4.03e+07 | yes | no, on the screen's 342 points | sel_random33_frff_57ps/bus2_mid (slew) |
| 2 | 2 | dc | 8 | 8 | 66.48 | 12.21 | 78.37 | 18.43 | 195.83 | 70.67 | 8 | 16 | 168 | |  | 1.72e-16 | -2.07e+08 | -6.828e-12 | 4.04e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 4 | 1 | dc | 8 | 8 | 63.79 | 5.81 | 55.43 | 12.38 | 207.76 | 13.54 | 8 | 16 | 168 | |  | 2.58e-16 | -1.46e+08 | -4.154e-12 | 4.9e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 1 | 4 | sr | 8 | 8 | 67.24 | 19.86 | 92.97 | 48.97 | 100.06 | 99.99 | 8 | 16 | 168 | |  | 1.7e-16 | -1.54e+10 | -1.565e-12 | 8.09e+07 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 2 | 2 | sr | 8 | 8 | 67.42 | 20.40 | 92.91 | 48.60 | 100.83 | 99.92 | 8 | 16 | 168 | |  | 2.36e-16 | -1.3e+09 | -4.783e-13 | 1.19e+08 | yes | no, on the screen's 342 points | sel_random9_fqff_127ps/bus0_mid (wire) |
| 4 | 1 | sr | 8 | 8 | 66.63 | 15.95 | 88.03 | 42.82 | 110.82 | 88.03 | 8 | 16 | 168 | |  | 1.74e-16 | -1.53e+09 | -4.27e-13 | 2.25e+09 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 5 | 1 | dc | 9 | 9 | 61.77 | 4.64 | 54.52 | 10.44 | 203.27 | 9.11 | 9 | 17 | 192 | |  | 1.25e-16 | -9.31e+07 | -4.151e-12 | 5.19e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 5 | 1 | sr | 9 | 9 | 65.79 | 11.92 | 88.33 | 37.40 | 111.45 | 65.70 | 9 | 17 | 192 | |  | 2.22e-16 | -7.06e+08 | -5.002e-13 | 4.59e+08 | yes | no, on the screen's 342 points | sel_random3_rqrr_3867ps/bus0_far (wire) |
| 2 | 3 | dc | 10 | 10 | 66.49 | 12.19 | 78.34 | 18.45 | 195.84 | 70.66 | 10 | 18 | 216 | |  | 2.07e-16 | -5.73e+08 | -3.93e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 3 | 2 | dc | 10 | 10 | 64.57 | 8.03 | 71.16 | 13.25 | 207.45 | 42.56 | 10 | 18 | 216 | |  | 1.69e-16 | -1.77e+09 | -6.506e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 6 | 1 | dc | 10 | 10 | 63.21 | 3.66 | 57.41 | 7.11 | 212.28 | 7.28 | 10 | 18 | 216 | |  | 1.5e-16 | -6.01e+07 | -3.757e-12 | 4.9e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 2 | 3 | sr | 10 | 10 | 67.42 | 20.40 | 92.91 | 48.60 | 100.83 | 99.92 | 10 | 18 | 216 | |  | 3.06e-16 | -1.13e+10 | -1.56e-12 | 5.1e+07 | yes | no, on the screen's 342 points | sel_random9_fqff_127ps/bus0_mid (wire) |
| 3 | 2 | sr | 10 | 10 | 68.38 | 22.27 | 92.69 | 48.10 | 106.91 | 99.55 | 10 | 18 | 216 | |  | 1.67e-16 | -1.38e+09 | -1.954e-13 | 9.78e+08 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 6 | 1 | sr | 10 | 10 | 68.32 | 12.62 | 88.19 | 34.83 | 141.02 | 65.82 | 10 | 18 | 216 | |  | 2.9e-16 | -1.33e+09 | -3.286e-13 | 7.67e+08 | yes | no, on the screen's 342 points | sel_random0_frqq_4894ps/bus1_far (wire) |
| 7 | 1 | dc | 11 | 11 | 43.21 | 2.40 | 58.12 | 3.69 | 81.57 | 4.41 | 11 | 19 | 240 | |  | 1.29e-16 | -2.21e+08 | -2.647e-12 | 7.76e+07 | yes | no, on the screen's 342 points | sel_random24_rfrq_6469ps/bus2_mid (wire) |
| 7 | 1 | sr | 11 | 11 | 63.23 | 10.45 | 175.04 | 26.06 | 145.04 | 42.61 | 11 | 19 | 240 | |  | 1.38e-16 | -6.52e+08 | -4.726e-13 | 5.49e+08 | yes | no, on the screen's 342 points | sel_random47_rfff_898ps/bus2_far (slew) |
| 2 | 4 | dc | 12 | 12 | 66.49 | 12.19 | 78.34 | 18.45 | 195.84 | 70.67 | 12 | 20 | 264 | |  | 1.45e-16 | -1.17e+09 | -4.427e-12 | 6.38e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 4 | 2 | dc | 12 | 12 | 61.97 | 5.41 | 55.46 | 12.22 | 201.42 | 13.31 | 12 | 20 | 264 | |  | 1.89e-16 | -8.88e+09 | -5.046e-12 | 7.16e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 8 | 1 | dc | 12 | 12 | 4.90 | 1.05 | 7.42 | 0.65 | 5.08 | 2.00 | 12 | 20 | 264 | |  | 1.94e-16 | -4.64e+08 | -2.486e-12 | 5.18e+07 | yes | no, on the screen's 342 points | sel_mixed3_316ps/bus2_mid (slew) |
| 2 | 4 | sr | 12 | 12 | 67.42 | 20.40 | 92.91 | 48.60 | 100.83 | 99.92 | 12 | 20 | 264 | |  | 2.43e-16 | -1.81e+10 | -2.133e-12 | 5.69e+07 | yes | no, on the screen's 342 points | sel_random9_fqff_127ps/bus0_mid (wire) |
| 4 | 2 | sr | 12 | 12 | 66.62 | 15.93 | 87.95 | 42.91 | 110.72 | 88.04 | 12 | 20 | 264 | |  | 1.82e-16 | -4.23e+09 | -4.554e-13 | 1.31e+08 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 8 | 1 | sr | 12 | 12 | 45.38 | 4.34 | 61.18 | 6.77 | 83.08 | 8.89 | 12 | 20 | 264 | |  | 2.72e-16 | -9e+08 | -7.936e-13 | 1.94e+08 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 3 | 3 | dc | 13 | 13 | 64.57 | 8.02 | 71.17 | 13.25 | 207.46 | 42.55 | 13 | 21 | 288 | |  | 1.86e-16 | -6.38e+09 | -5.159e-12 | 5.07e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 9 | 1 | dc | 13 | 13 | 4.95 | 0.86 | 7.14 | 0.59 | 5.57 | 1.60 | 13 | 21 | 288 | |  | 2.04e-16 | -3.52e+08 | -2.07e-12 | 1.03e+08 | yes | no, on the screen's 342 points | sel_mixed3_316ps/bus2_mid (slew) |
| 3 | 3 | sr | 13 | 13 | 68.38 | 22.27 | 92.69 | 48.10 | 106.93 | 99.55 | 13 | 21 | 288 | |  | 2.2e-16 | -2.03e+10 | -2.223e-13 | 6.79e+07 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 9 | 1 | sr | 13 | 13 | 43.80 | 4.04 | 60.35 | 5.98 | 79.85 | 7.66 | 13 | 21 | 288 | |  | 1.92e-16 | -8.58e+08 | -4.589e-13 | 3.07e+08 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 5 | 2 | dc | 14 | 14 | 42.90 | 4.20 | 54.54 | 10.21 | 81.23 | 9.78 | 14 | 22 | 312 | |  | 1.41e-16 | -5.46e+09 | -4.556e-12 | 5.37e+07 | yes | no, on the screen's 342 points | sel_random24_rfrq_6469ps/bus2_mid (wire) |
| 10 | 1 | dc | 14 | 14 | 5.11 | 0.67 | 7.32 | 0.50 | 5.84 | 1.24 | 14 | 22 | 312 | |  | 1.77e-16 | -3.07e+08 | -1.663e-12 | 1.03e+08 | yes | no, on the screen's 342 points | sel_mixed3_316ps/bus2_mid (slew) |
| 5 | 2 | sr | 14 | 14 | 65.80 | 11.85 | 88.35 | 37.49 | 111.00 | 65.78 | 14 | 22 | 312 | |  | 1.41e-16 | -1.02e+10 | -4.688e-13 | 8.79e+07 | yes | no, on the screen's 342 points | sel_random3_rqrr_3867ps/bus0_far (wire) |
| 10 | 1 | sr | 14 | 14 | 44.45 | 2.95 | 60.39 | 4.65 | 81.20 | 5.78 | 14 | 22 | 312 | |  | 1.81e-16 | -9.19e+07 | -4.712e-13 | 8.69e+07 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 11 | 1 | dc | 15 | 15 | 5.08 | 0.49 | 16.25 | 0.44 | 5.56 | 1.03 | 15 | 23 | 336 | |  | 1.72e-16 | -1.24e+09 | -1.129e-12 | 7.75e+07 | yes | no, on the screen's 342 points | sel_mixed3_316ps/bus2_mid (slew) |
| 11 | 1 | sr | 15 | 15 | 44.40 | 2.03 | 63.14 | 2.65 | 81.17 | 3.59 | 15 | 23 | 336 | |  | 2.6e-16 | -1.18e+08 | -6.44e-13 | 6.91e+07 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 3 | 4 | dc | 16 | 16 | 64.57 | 8.02 | 71.17 | 13.25 | 207.46 | 42.55 | 16 | 24 | 360 | |  | 2.39e-16 | -5.82e+09 | -4.782e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 4 | 3 | dc | 16 | 16 | 61.98 | 5.40 | 55.46 | 12.22 | 201.46 | 13.31 | 16 | 24 | 360 | |  | 2.47e-16 | -9.01e+09 | -3.906e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 6 | 2 | dc | 16 | 16 | 61.01 | 3.45 | 59.12 | 7.25 | 204.80 | 7.11 | 16 | 24 | 360 | |  | 1.23e-16 | -1.48e+09 | -3.934e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 12 | 1 | dc | 16 | 16 | 48.94 | 0.23 | 2.86 | 0.32 | 159.66 | 0.69 | 16 | 24 | 360 | 0.0833 | 1.91 | 2.14e-16 | 1.96e+22 | 0.000789 | 7.94e+11 | yes | no | sel_w1_rise_so_3162ps/bus1_far (wire) |
| 3 | 4 | sr | 16 | 16 | 68.38 | 22.27 | 92.69 | 48.10 | 106.93 | 99.55 | 16 | 24 | 360 | |  | 2.92e-16 | -1.08e+11 | -2.428e-13 | 4.52e+07 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 4 | 3 | sr | 16 | 16 | 66.63 | 15.91 | 87.95 | 42.91 | 110.75 | 88.04 | 16 | 24 | 360 | |  | 1.78e-16 | -2.51e+10 | -5.012e-13 | 4.55e+07 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 6 | 2 | sr | 16 | 16 | 68.25 | 12.70 | 88.17 | 35.27 | 141.12 | 65.91 | 16 | 24 | 360 | |  | 1.26e-16 | -4.61e+09 | -5.558e-13 | 1.43e+08 | yes | no, on the screen's 342 points | sel_random0_frqq_4894ps/bus1_far (wire) |
| 12 | 1 | sr | 16 | 16 | 48.94 | 0.23 | 2.86 | 0.32 | 159.66 | 0.69 | 16 | 24 | 360 | 0.0833 | 1.91 | 2.14e-16 | 1.96e+22 | 0.000789 | 7.94e+11 | yes | no | sel_w1_rise_so_3162ps/bus1_far (wire) |
| 7 | 2 | dc | 18 | 18 | 43.22 | 2.07 | 58.15 | 3.16 | 81.38 | 4.29 | 18 | 26 | 408 | |  | 1.94e-16 | -3.06e+09 | -4.031e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_random24_rfrq_6469ps/bus2_mid (wire) |
| 7 | 2 | sr | 18 | 18 | 63.33 | 10.50 | 175.25 | 26.03 | 144.11 | 42.39 | 18 | 26 | 408 | |  | 2.19e-16 | -1.1e+10 | -4.987e-13 | 2.01e+08 | yes | no, on the screen's 342 points | sel_random47_rfff_898ps/bus2_far (slew) |
| 5 | 3 | dc | 19 | 19 | 42.90 | 4.20 | 54.54 | 10.21 | 81.23 | 9.78 | 19 | 27 | 432 | |  | 2.03e-16 | -6.07e+10 | -4.57e-12 | 4.03e+07 | yes | no, on the screen's 342 points | sel_random24_rfrq_6469ps/bus2_mid (wire) |
| 5 | 3 | sr | 19 | 19 | 65.80 | 11.85 | 88.35 | 37.49 | 111.00 | 65.80 | 19 | 27 | 432 | |  | 1.56e-16 | -4.5e+10 | -4.519e-13 | 2.14e+08 | yes | no, on the screen's 342 points | sel_random3_rqrr_3867ps/bus0_far (wire) |
| 4 | 4 | dc | 20 | 20 | 61.98 | 5.40 | 55.46 | 12.22 | 201.46 | 13.31 | 20 | 28 | 456 | |  | 4.79e-16 | -1.21e+10 | -4.65e-12 | 7.14e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 8 | 2 | dc | 20 | 20 | 45.50 | 0.52 | 4.12 | 0.59 | 173.49 | 0.92 | 20 | 28 | 456 | 0.0869 | 1.83 | 2.54e-16 | -6.83e+09 | -3.307e-12 | 6.76e+07 | yes | no | sel_w2_rise_so_3162ps/bus2_mid (wire) |
| 4 | 4 | sr | 20 | 20 | 66.63 | 15.91 | 87.95 | 42.91 | 110.75 | 88.04 | 20 | 28 | 456 | |  | 2.32e-16 | -7.22e+10 | -4.666e-13 | 3e+08 | yes | no, on the screen's 342 points | sel_random12_rrfq_1637ps/bus1_mid (wire) |
| 8 | 2 | sr | 20 | 20 | 45.39 | 3.80 | 61.20 | 6.79 | 82.84 | 8.37 | 20 | 28 | 456 | |  | 2.1e-16 | -2.97e+09 | -7.233e-13 | 1.2e+08 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 6 | 3 | dc | 22 | 22 | 61.03 | 3.46 | 59.11 | 7.25 | 204.86 | 7.12 | 22 | 30 | 504 | |  | 2.18e-16 | -1.92e+10 | -3.994e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 9 | 2 | dc | 22 | 22 | 46.29 | 0.48 | 3.92 | 0.49 | 184.78 | 0.70 | 22 | 30 | 504 | 0.1022 | 1.56 | 2.69e-16 | 2.2e+08 | -4.302e-12 | 4.03e+07 | yes | no | sel_w2_rise_so_3162ps/bus2_mid (wire) |
| 6 | 3 | sr | 22 | 22 | 68.27 | 12.70 | 88.20 | 35.24 | 141.13 | 65.90 | 22 | 30 | 504 | |  | 1.58e-16 | -6.09e+10 | -6.16e-13 | 9.01e+07 | yes | no, on the screen's 342 points | sel_random0_frqq_4894ps/bus1_far (wire) |
| 9 | 2 | sr | 22 | 22 | 43.82 | 3.41 | 60.36 | 5.79 | 79.62 | 6.59 | 22 | 30 | 504 | |  | 2.02e-16 | -1.17e+10 | -6.378e-13 | 9.52e+07 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 5 | 4 | dc | 24 | 24 | 42.90 | 4.20 | 54.54 | 10.21 | 81.23 | 9.78 | 24 | 32 | 552 | |  | 2.82e-16 | -4.04e+10 | -4.532e-12 | 4.52e+07 | yes | no, on the screen's 342 points | sel_random24_rfrq_6469ps/bus2_mid (wire) |
| 10 | 2 | dc | 24 | 24 | 3.77 | 0.32 | 4.07 | 0.30 | 5.08 | 0.45 | 24 | 32 | 552 | |  | 2.13e-16 | -5.45e+09 | -1.535e-12 | 6.38e+07 | yes | no, on the screen's 342 points | sel_mixed8_316ps/bus2_mid (wire) |
| 5 | 4 | sr | 24 | 24 | 65.80 | 11.85 | 88.35 | 37.49 | 111.00 | 65.80 | 24 | 32 | 552 | |  | 1.85e-16 | -9.46e+10 | -5.538e-13 | 9e+07 | yes | no, on the screen's 342 points | sel_random3_rqrr_3867ps/bus0_far (wire) |
| 10 | 2 | sr | 24 | 24 | 44.48 | 2.66 | 60.40 | 4.55 | 80.99 | 5.07 | 24 | 32 | 552 | |  | 2.53e-16 | -2.48e+10 | -3.829e-13 | 4.03e+07 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 7 | 3 | dc | 25 | 25 | 43.22 | 2.07 | 58.15 | 3.17 | 81.39 | 4.30 | 25 | 33 | 576 | |  | 2.05e-16 | -3.09e+10 | -4.048e-12 | 4.27e+07 | yes | no, on the screen's 342 points | sel_random24_rfrq_6469ps/bus2_mid (wire) |
| 7 | 3 | sr | 25 | 25 | 63.34 | 10.50 | 175.22 | 26.03 | 143.42 | 42.24 | 25 | 33 | 576 | |  | 3.11e-16 | -5.22e+10 | -5.903e-13 | 6.03e+07 | yes | no, on the screen's 342 points | sel_random47_rfff_898ps/bus2_far (slew) |
| 11 | 2 | dc | 26 | 26 | 3.66 | 0.21 | 12.25 | 0.19 | 6.07 | 0.29 | 26 | 34 | 600 | |  | 2.42e-16 | 9.38e+09 | -1.38e-12 | 4.52e+07 | yes | no, on the screen's 342 points | sel_mixed3_316ps/bus2_mid (slew) |
| 11 | 2 | sr | 26 | 26 | 44.43 | 1.83 | 63.16 | 2.39 | 80.98 | 3.55 | 26 | 34 | 600 | |  | 2.38e-16 | 1.27e+10 | -1.109e-12 | 5.07e+07 | yes | no, on the screen's 342 points | sel_random43_qrfr_6490ps/bus1_mid (wire) |
| 6 | 4 | dc | 28 | 28 | 61.03 | 3.46 | 59.12 | 7.25 | 204.86 | 7.12 | 28 | 36 | 648 | |  | 2.09e-16 | -1.5e+11 | -3.826e-12 | 4.52e+07 | yes | no, on the screen's 342 points | sel_mixed8_10000ps/bus3_far (wire) |
| 8 | 3 | dc | 28 | 28 | 45.58 | 0.52 | 4.13 | 0.60 | 173.29 | 0.92 | 28 | 36 | 648 | 0.2335 | 0.68 | 1.78e-16 | -4.71e+10 | -2.623e-12 | 5.69e+07 | yes | no | sel_w2_rise_so_3162ps/bus2_mid (wire) |
| 12 | 2 | dc | 28 | 28 | 0.03 | 0.00 | 0.09 | 0.00 | 0.18 | 0.01 | 28 | 36 | 648 | 0.1877 | 0.85 | 2.26e-16 | 6.93e+23 | 0.000856 | 4.53e+12 | yes | yes | sel_w2_fall_oo_1000ps/bus3_mid (wire) |
| 6 | 4 | sr | 28 | 28 | not played |  | not played |  | not played |  |  |  |  |  |  | 2.41e-16 | -1.03e+11 | -4.965e-13 | 1.06e+09 | yes | not played | |
| 8 | 3 | sr | 28 | 28 | not played |  | not played |  | not played |  |  |  |  |  |  | 1.82e-16 | -4.59e+10 | -7.095e-13 | 1.07e+08 | yes | not played | |
| 12 | 2 | sr | 28 | 28 | not played |  | not played |  | not played |  |  |  |  |  |  | 2.26e-16 | 6.93e+23 | 0.000856 | 4.53e+12 | yes | not played | |
| 9 | 3 | dc | 31 | 31 | not played |  | not played |  | not played |  |  |  |  |  |  | 1.75e-16 | -2.57e+10 | -3.932e-12 | 4.03e+07 | yes | not played | |
| 9 | 3 | sr | 31 | 31 | not played |  | not played |  | not played |  |  |  |  |  |  | 1.97e-16 | -1.11e+11 | -4.537e-13 | 1.27e+08 | yes | not played | |
| 7 | 4 | dc | 32 | 32 | not played |  | not played |  | not played |  |  |  |  |  |  | 1.33e-16 | -2.16e+11 | -3.346e-12 | 6.02e+07 | yes | not played | |
| 7 | 4 | sr | 32 | 32 | not played |  | not played |  | not played |  |  |  |  |  |  | 2.43e-16 | -2e+11 | -5.583e-13 | 4.52e+07 | yes | not played | |

The lowest order that meets the bound on the selection set is 28 (rank = 12, moments = 2, point = dc), which is passive.
The lowest passive order that meets the bound is 28 (rank = 12, moments = 2, point = dc). Its worst selection-set errors are 0.03% (delay), 0.09% (slew), 0.18% (wire). Played once on the check set with each driver cell, 2712 points in all, its worst errors are 0.03% (delay), 0.09% (slew), 0.10% (wire).

| driver cell | points | delay worst % | slew worst % | wire worst % |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 452 | 0.03 | 0.09 | 0.10 |
| sky130_fd_sc_hd__clkinv_4 | 452 | 0.01 | 0.01 | 0.03 |
| sky130_fd_sc_hd__nand3_1 | 452 | 0.00 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | 452 | 0.00 | 0.00 | 0.01 |
| sky130_fd_sc_hd__mux2i_1 | 452 | 0.00 | 0.00 | 0.00 |
| sky130_fd_sc_hd__o21ai_4 | 452 | 0.00 | 0.00 | 0.01 |

It is written to `models/ss_100C_1v40/bus4/svdmor.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.1593 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
