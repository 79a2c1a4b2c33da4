# mesh6: SVDMOR at ss_100C_1v40

The net mesh6 has 838 nodes and 16 ports. SVDMOR models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method svdmor --cell sky130_fd_sc_hd__buf_8` at commit 818d620 on 2026-12-20.

The reference's peak droop with all taps switching is 95.6 mV (6.83% of VDD) at sel_all_rise_10ps/tap10. The largest droop of the selection set is 95.6 mV at sel_all_rise_10ps/tap10.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set.

| rank | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | dc | 1 | 1 | 1.91 | 0.55 | 2.16 | 0.60 | 38.89 | 6.03 | 1 | 17 | 48 | |  | 1.28e-16 | -4.13e+07 | -6.997e-14 | 1.24e+09 | yes | no, on the screen's 64 points |
| 1 | 2 | dc | 2 | 2 | 1.95 | 0.56 | 2.19 | 0.59 | 28.76 | 8.59 | 2 | 18 | 80 | |  | 3.11e-16 | -3.33e+09 | -9.16e-14 | 9.33e+08 | yes | no, on the screen's 64 points |
| 2 | 1 | dc | 2 | 2 | 1.91 | 0.55 | 2.16 | 0.60 | 38.84 | 6.00 | 2 | 18 | 80 | |  | 2.06e-16 | -2.24e+08 | -6.466e-14 | 5.88e+08 | yes | no, on the screen's 64 points |
| 1 | 3 | dc | 3 | 3 | 1.95 | 0.56 | 2.19 | 0.59 | 28.22 | 9.05 | 3 | 19 | 112 | |  | 1.6e-16 | -7.11e+09 | -1.105e-13 | 8.3e+08 | yes | no, on the screen's 64 points |
| 3 | 1 | dc | 3 | 3 | 1.91 | 0.55 | 2.16 | 0.60 | 38.84 | 6.00 | 3 | 19 | 112 | |  | 1.62e-16 | -1.35e+09 | -6.241e-14 | 5.88e+08 | yes | no, on the screen's 64 points |
| 1 | 4 | dc | 4 | 4 | 1.95 | 0.67 | 2.19 | 0.61 | 27.27 | 9.64 | 4 | 20 | 144 | |  | 2.19e-16 | -2.88e+10 | -6.476e-14 | 7.85e+08 | yes | no, on the screen's 64 points |
| 2 | 2 | dc | 4 | 4 | 1.95 | 0.56 | 2.19 | 0.59 | 28.78 | 8.57 | 4 | 20 | 144 | |  | 1.58e-16 | -2.42e+09 | -8.328e-14 | 5.25e+08 | yes | no, on the screen's 64 points |
| 4 | 1 | dc | 4 | 4 | 1.92 | 0.55 | 2.17 | 0.60 | 39.06 | 5.95 | 4 | 20 | 144 | |  | 1.79e-16 | -2.8e+09 | -5.483e-14 | 8.31e+08 | yes | no, on the screen's 64 points |
| 5 | 1 | dc | 5 | 5 | 1.92 | 0.55 | 2.17 | 0.60 | 39.06 | 5.95 | 5 | 21 | 176 | |  | 2.22e-16 | -3.26e+09 | -6.754e-14 | 9.33e+08 | yes | no, on the screen's 64 points |
| 2 | 3 | dc | 6 | 6 | 1.95 | 0.56 | 2.19 | 0.59 | 28.22 | 9.05 | 6 | 22 | 208 | |  | 1.56e-16 | -5.21e+10 | -7.302e-14 | 6.24e+08 | yes | no, on the screen's 64 points |
| 3 | 2 | dc | 6 | 6 | 1.95 | 0.56 | 2.19 | 0.59 | 28.79 | 8.57 | 6 | 22 | 208 | |  | 1.44e-16 | -1.15e+10 | -6.042e-14 | 7.41e+08 | yes | no, on the screen's 64 points |
| 6 | 1 | dc | 6 | 6 | 1.98 | 0.53 | 2.23 | 0.58 | 39.84 | 5.74 | 6 | 22 | 208 | |  | 1.6e-16 | -5.66e+09 | -6.026e-14 | 1.17e+09 | yes | no, on the screen's 64 points |
| 7 | 1 | dc | 7 | 7 | 1.98 | 0.53 | 2.23 | 0.58 | 39.84 | 5.74 | 7 | 23 | 240 | |  | 1.33e-16 | -3.88e+09 | -5.285e-14 | 3.93e+09 | yes | no, on the screen's 64 points |
| 2 | 4 | dc | 8 | 8 | 1.95 | 0.55 | 2.19 | 0.57 | 28.16 | 9.09 | 8 | 24 | 272 | |  | 2.03e-16 | -1.33e+11 | -5.285e-14 | 7e+08 | yes | no, on the screen's 64 points |
| 4 | 2 | dc | 8 | 8 | 1.96 | 0.55 | 2.20 | 0.59 | 28.98 | 8.50 | 8 | 24 | 272 | |  | 2.18e-16 | -1.17e+10 | -4.651e-14 | 7.86e+08 | yes | no, on the screen's 64 points |
| 8 | 1 | dc | 8 | 8 | 1.98 | 0.53 | 2.23 | 0.58 | 39.86 | 5.77 | 8 | 24 | 272 | |  | 2.54e-16 | -4.89e+09 | -8.822e-14 | 1.24e+09 | yes | no, on the screen's 64 points |
| 3 | 3 | dc | 9 | 9 | 1.95 | 0.56 | 2.19 | 0.59 | 28.22 | 9.05 | 9 | 25 | 304 | |  | 1.49e-16 | -2.56e+11 | -6.024e-14 | 1.05e+09 | yes | no, on the screen's 64 points |
| 9 | 1 | dc | 9 | 9 | 0.16 | 0.04 | 0.13 | 0.01 | 12.71 | 0.89 | 9 | 25 | 304 | |  | 2.07e-16 | -3.79e+09 | -6.309e-14 | 1.64e+09 | yes | no, on the screen's 64 points |
| 5 | 2 | dc | 10 | 10 | 1.96 | 0.55 | 2.20 | 0.59 | 28.98 | 8.50 | 10 | 26 | 336 | |  | 2.04e-16 | -2.46e+10 | -6.554e-14 | 5.9e+08 | yes | no, on the screen's 64 points |
| 10 | 1 | dc | 10 | 10 | 0.16 | 0.04 | 0.13 | 0.01 | 12.70 | 0.89 | 10 | 26 | 336 | |  | 1.76e-16 | -7.04e+09 | -7.195e-14 | 1.23e+09 | yes | no, on the screen's 64 points |
| 11 | 1 | dc | 11 | 11 | 0.16 | 0.04 | 0.13 | 0.01 | 12.70 | 0.89 | 11 | 27 | 368 | |  | 1.48e-16 | -5.89e+09 | -6.489e-14 | 1.55e+09 | yes | no, on the screen's 64 points |
| 3 | 4 | dc | 12 | 12 | 1.95 | 0.56 | 2.19 | 0.59 | 28.32 | 8.96 | 12 | 28 | 400 | |  | 2.29e-16 | -2.19e+11 | -5.908e-14 | 8.31e+08 | yes | no, on the screen's 64 points |
| 4 | 3 | dc | 12 | 12 | 1.96 | 0.55 | 2.20 | 0.59 | 28.40 | 8.98 | 12 | 28 | 400 | |  | 1.16e-16 | -3.73e+10 | -5.595e-14 | 3.49e+09 | yes | no, on the screen's 64 points |
| 6 | 2 | dc | 12 | 12 | 2.02 | 0.53 | 2.26 | 0.54 | 29.95 | 8.17 | 12 | 28 | 400 | |  | 2.57e-16 | -2.57e+10 | -6.697e-14 | 5.9e+08 | yes | no, on the screen's 64 points |
| 12 | 1 | dc | 12 | 12 | 0.15 | 0.03 | 0.12 | 0.01 | 12.76 | 0.92 | 12 | 28 | 400 | |  | 1.67e-16 | -4.3e+09 | -6.117e-14 | 6.19e+08 | yes | no, on the screen's 64 points |
| 13 | 1 | dc | 13 | 13 | 0.15 | 0.03 | 0.12 | 0.01 | 12.76 | 0.92 | 13 | 29 | 432 | |  | 1.62e-16 | -3.37e+09 | -4.681e-14 | 9.25e+08 | yes | no, on the screen's 64 points |
| 7 | 2 | dc | 14 | 14 | 2.02 | 0.54 | 2.26 | 0.57 | 29.94 | 8.21 | 14 | 30 | 464 | |  | 1.21e-16 | -5.63e+10 | -5.614e-14 | 5.21e+09 | yes | no, on the screen's 64 points |
| 14 | 1 | dc | 14 | 14 | 0.09 | 0.04 | 0.06 | 0.02 | 12.57 | 0.74 | 14 | 30 | 464 | |  | 1.14e-16 | 1.42e+09 | -4.978e-14 | 4.6e+09 | yes | no, on the screen's 64 points |
| 5 | 3 | dc | 15 | 15 | 1.96 | 0.55 | 2.20 | 0.59 | 28.40 | 8.98 | 15 | 31 | 496 | |  | 2.17e-16 | -7.29e+10 | -8.562e-14 | 1.86e+09 | yes | no, on the screen's 64 points |
| 15 | 1 | dc | 15 | 15 | 0.09 | 0.04 | 0.06 | 0.02 | 12.57 | 0.74 | 15 | 31 | 496 | |  | 1.3e-16 | 6.49e+09 | -8.114e-14 | 5.47e+09 | yes | no, on the screen's 64 points |
| 4 | 4 | dc | 16 | 16 | 1.96 | 0.55 | 2.20 | 0.59 | 28.50 | 8.90 | 16 | 32 | 528 | |  | 3.61e-16 | -1.37e+11 | -7.731e-14 | 1.96e+09 | yes | no, on the screen's 64 points |
| 8 | 2 | dc | 16 | 16 | 2.02 | 0.54 | 2.26 | 0.57 | 29.98 | 8.20 | 16 | 32 | 528 | |  | 1.9e-16 | -1.11e+11 | -7.385e-14 | 7.85e+08 | yes | no, on the screen's 64 points |
| 16 | 1 | dc | 16 | 16 | 0.09 | 0.03 | 0.06 | 0.02 | 12.55 | 0.73 | 16 | 32 | 528 | |  | 3.12e-16 | 3.3e+23 | 0.004651 | 1.34e+12 | yes | no, on the screen's 64 points |
| 6 | 3 | dc | 18 | 18 | 2.02 | 0.54 | 2.26 | 0.57 | 29.33 | 8.69 | 18 | 34 | 592 | |  | 3.27e-16 | -2.09e+11 | -6.569e-14 | 9.9e+08 | yes | no, on the screen's 64 points |
| 9 | 2 | dc | 18 | 18 | 1.71 | 0.03 | 2.34 | 0.03 | 31.75 | 0.80 | 18 | 34 | 592 | 0.0488 | 4.03 | 1.69e-16 | -1.7e+11 | -7.67e-14 | 1.75e+09 | yes | no |
| 5 | 4 | dc | 20 | 20 | 1.96 | 0.55 | 2.20 | 0.59 | 28.50 | 8.90 | 20 | 36 | 656 | |  | 3.38e-16 | -2.17e+11 | -6.679e-14 | 3.9e+09 | yes | no, on the screen's 64 points |
| 10 | 2 | dc | 20 | 20 | 1.71 | 0.03 | 2.34 | 0.05 | 31.75 | 0.55 | 20 | 36 | 656 | 0.0797 | 2.46 | 2.25e-16 | -3.71e+10 | -7.042e-14 | 7e+08 | yes | no |
| 7 | 3 | dc | 21 | 21 | 2.02 | 0.54 | 2.26 | 0.57 | 29.33 | 8.69 | 21 | 37 | 688 | |  | 2.77e-16 | -1.97e+11 | -6.866e-14 | 5.56e+08 | yes | no, on the screen's 64 points |
| 11 | 2 | dc | 22 | 22 | 1.71 | 0.03 | 2.34 | 0.05 | 31.75 | 0.81 | 22 | 38 | 720 | 0.0767 | 2.56 | 1.71e-16 | -9.83e+10 | -5.678e-14 | 4.96e+08 | yes | no |
| 6 | 4 | dc | 24 | 24 | 2.02 | 0.54 | 2.26 | 0.57 | 29.45 | 8.60 | 24 | 40 | 784 | |  | 3.79e-16 | -2.05e+11 | -6.851e-14 | 1.11e+09 | yes | no, on the screen's 64 points |
| 8 | 3 | dc | 24 | 24 | 2.01 | 0.54 | 2.26 | 0.58 | 29.36 | 8.68 | 24 | 40 | 784 | |  | 3.8e-16 | -1.87e+11 | -5.76e-14 | 2.93e+09 | yes | no, on the screen's 64 points |
| 12 | 2 | dc | 24 | 24 | 1.71 | 0.03 | 2.33 | 0.05 | 31.63 | 0.84 | 24 | 40 | 784 | 0.0942 | 2.09 | 1.97e-16 | -4.91e+10 | -6.603e-14 | 2.06e+10 | yes | no |
| 13 | 2 | dc | 26 | 26 | 1.71 | 0.05 | 2.33 | 0.07 | 31.63 | 0.89 | 26 | 42 | 848 | 0.1152 | 1.70 | 1.39e-16 | -7.42e+10 | -8.146e-14 | 1.05e+09 | yes | no |
| 9 | 3 | dc | 27 | 27 | 1.71 | 0.03 | 2.34 | 0.03 | 31.75 | 0.76 | 27 | 43 | 880 | 0.1459 | 1.35 | 2.12e-16 | -2.19e+11 | -6.301e-14 | 1.65e+09 | yes | no |
| 7 | 4 | dc | 28 | 28 | 2.02 | 0.54 | 2.26 | 0.57 | 29.45 | 8.60 | 28 | 44 | 912 | |  | 2.15e-16 | -5.38e+11 | -6.768e-14 | 1.48e+09 | yes | no, on the screen's 64 points |
| 14 | 2 | dc | 28 | 28 | 2.08 | 0.00 | 2.83 | 0.00 | 37.00 | 0.34 | 28 | 44 | 912 | 0.1294 | 1.52 | 1.02e-16 | -1.98e+10 | -7.023e-14 | 2.34e+09 | yes | no |
| 10 | 3 | dc | 30 | 30 | 1.71 | 0.03 | 2.34 | 0.05 | 31.75 | 0.50 | 30 | 46 | 976 | 0.1476 | 1.33 | 9.96e-17 | -1.77e+11 | -8.044e-14 | 8.31e+08 | yes | no |
| 15 | 2 | dc | 30 | 30 | 2.08 | 0.00 | 2.83 | 0.00 | 37.00 | 0.35 | 30 | 46 | 976 | 0.1673 | 1.17 | 9.97e-17 | 3.33e+10 | -9.591e-14 | 9.35e+09 | yes | no |
| 8 | 4 | dc | 32 | 32 | 2.02 | 0.54 | 2.26 | 0.57 | 29.49 | 8.59 | 32 | 48 | 1040 | |  | 1.97e-16 | -3.32e+11 | -7.905e-14 | 7.86e+08 | yes | no, on the screen's 64 points |
| 16 | 2 | dc | 32 | 32 | 0.00 | 0.00 | 0.00 | 0.00 | 0.41 | 0.00 | 32 | 48 | 1040 | 0.0991 | 1.98 | 1.4e-16 | 2.3e+25 | 0.002969 | 1.4e+13 | yes | yes |
| 11 | 3 | dc | 33 | 33 | 1.71 | 0.03 | 2.34 | 0.05 | 31.75 | 0.78 | 33 | 49 | 1072 | 0.0895 | 2.19 | 2.45e-16 | -2.78e+10 | -7.757e-14 | 1.17e+09 | yes | no |
| 9 | 4 | dc | 36 | 36 | 1.71 | 0.03 | 2.34 | 0.03 | 31.76 | 0.76 | 36 | 52 | 1168 | 0.2114 | 0.93 | 2.47e-16 | -4.04e+11 | -7.321e-14 | 6.25e+08 | yes | no |

The lowest order that meets the bound on the selection set is 32 (rank = 16, moments = 2, point = dc), which is passive.
The lowest passive order that meets the bound is 32 (rank = 16, moments = 2, point = dc). Its worst selection-set errors are 0.00% (delay), 0.00% (slew), 0.41% (droop). Played once on the check set with each driver cell, 1536 points in all, its worst errors are 0.00% (delay), 0.00% (slew), 0.51% (droop).

| driver cell | points | delay worst % | slew worst % | droop worst % |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 256 | 0.00 | 0.00 | 0.11 |
| sky130_fd_sc_hd__clkinv_4 | 256 | 0.00 | 0.00 | 0.51 |
| sky130_fd_sc_hd__nand3_1 | 256 | 0.00 | 0.00 | 0.12 |
| sky130_fd_sc_hd__a21oi_2 | 256 | 0.00 | 0.00 | 0.20 |
| sky130_fd_sc_hd__mux2i_1 | 256 | 0.00 | 0.00 | 0.02 |
| sky130_fd_sc_hd__o21ai_4 | 256 | 0.00 | 0.00 | 0.39 |

It is written to `models/ss_100C_1v40/mesh6/svdmor.toml`.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.1964 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
