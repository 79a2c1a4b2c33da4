# mesh6: SVDMOR at ss_100C_1v40

The net mesh6 has 478 nodes and 16 ports. SVDMOR models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method svdmor --cell sky130_fd_sc_hd__buf_8` at commit 4b1419e on 2026-12-20.

The reference's peak droop with all taps switching is 107.1 mV (7.65% of VDD) at sel_all_rise_10ps/tap14. The largest droop of the selection set is 107.1 mV at sel_all_rise_10ps/tap14.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set.

| rank | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | dc | 1 | 1 | 1.62 | 0.41 | 1.80 | 0.41 | 15.13 | 4.86 | 1 | 17 | 48 | |  | 2.16e-16 | -9.93e+08 | -9.223e-14 | 6.63e+09 | yes | no, on the screen's 64 points |
| 1 | 2 | dc | 2 | 2 | 1.62 | 0.42 | 1.81 | 0.41 | 14.52 | 5.37 | 2 | 18 | 80 | |  | 1.27e-16 | -3.83e+10 | -1.017e-13 | 2.7e+09 | yes | no, on the screen's 64 points |
| 2 | 1 | dc | 2 | 2 | 1.62 | 0.41 | 1.80 | 0.41 | 15.12 | 4.86 | 2 | 18 | 80 | |  | 1.84e-16 | -9.86e+09 | -6.853e-14 | 3.51e+09 | yes | no, on the screen's 64 points |
| 1 | 3 | dc | 3 | 3 | 1.62 | 0.42 | 1.81 | 0.41 | 14.52 | 5.36 | 3 | 19 | 112 | |  | 1.45e-16 | -2.56e+11 | -8.373e-14 | 4.54e+09 | yes | no, on the screen's 64 points |
| 3 | 1 | dc | 3 | 3 | 1.62 | 0.41 | 1.80 | 0.41 | 15.12 | 4.86 | 3 | 19 | 112 | |  | 1.23e-16 | -4.62e+10 | -8.041e-14 | 3.32e+09 | yes | no, on the screen's 64 points |
| 1 | 4 | dc | 4 | 4 | 1.62 | 0.42 | 1.81 | 0.41 | 14.54 | 5.34 | 4 | 20 | 144 | |  | 1.96e-16 | -4.59e+11 | -1.269e-13 | 3.4e+09 | yes | no, on the screen's 64 points |
| 2 | 2 | dc | 4 | 4 | 1.62 | 0.42 | 1.81 | 0.41 | 14.51 | 5.37 | 4 | 20 | 144 | |  | 1.32e-16 | -7.43e+10 | -7.745e-14 | 3.81e+09 | yes | no, on the screen's 64 points |
| 4 | 1 | dc | 4 | 4 | 1.72 | 0.38 | 1.91 | 0.36 | 16.31 | 4.84 | 4 | 20 | 144 | |  | 2.16e-16 | -9.26e+10 | -8.213e-14 | 1.24e+10 | yes | no, on the screen's 64 points |
| 5 | 1 | dc | 5 | 5 | 1.75 | 0.37 | 1.95 | 0.35 | 16.73 | 4.91 | 5 | 21 | 176 | |  | 2.24e-16 | -7.57e+10 | -7.028e-14 | 4.69e+09 | yes | no, on the screen's 64 points |
| 2 | 3 | dc | 6 | 6 | 1.62 | 0.42 | 1.81 | 0.41 | 14.51 | 5.36 | 6 | 22 | 208 | |  | 1.37e-16 | -1.8e+12 | -9.702e-14 | 2.87e+09 | yes | no, on the screen's 64 points |
| 3 | 2 | dc | 6 | 6 | 1.62 | 0.42 | 1.81 | 0.41 | 14.51 | 5.37 | 6 | 22 | 208 | |  | 1.22e-16 | -2.76e+11 | -9.492e-14 | 4.29e+09 | yes | no, on the screen's 64 points |
| 6 | 1 | dc | 6 | 6 | 1.75 | 0.37 | 1.95 | 0.35 | 16.73 | 4.91 | 6 | 22 | 208 | |  | 2.13e-16 | -6.31e+10 | -7.005e-14 | 4.17e+09 | yes | no, on the screen's 64 points |
| 7 | 1 | dc | 7 | 7 | 1.75 | 0.37 | 1.95 | 0.35 | 16.73 | 4.91 | 7 | 23 | 240 | |  | 1.79e-16 | -1.65e+11 | -8.116e-14 | 2.64e+09 | yes | no, on the screen's 64 points |
| 2 | 4 | dc | 8 | 8 | 1.62 | 0.42 | 1.81 | 0.41 | 14.53 | 5.34 | 8 | 24 | 272 | |  | 1.99e-16 | -2.07e+12 | -7.622e-14 | 4.54e+09 | yes | no, on the screen's 64 points |
| 4 | 2 | dc | 8 | 8 | 1.72 | 0.38 | 1.91 | 0.36 | 15.66 | 5.12 | 8 | 24 | 272 | |  | 1.46e-16 | -2.65e+11 | -1.04e-13 | 3.82e+09 | yes | no, on the screen's 64 points |
| 8 | 1 | dc | 8 | 8 | 1.76 | 0.36 | 1.96 | 0.34 | 16.85 | 4.88 | 8 | 24 | 272 | |  | 3.37e-16 | -1.54e+11 | -8.009e-14 | 4.68e+09 | yes | no, on the screen's 64 points |
| 3 | 3 | dc | 9 | 9 | 1.62 | 0.42 | 1.81 | 0.41 | 14.51 | 5.36 | 9 | 25 | 304 | |  | 1.35e-16 | -1.09e+12 | -8.547e-14 | 1.59e+10 | yes | no, on the screen's 64 points |
| 9 | 1 | dc | 9 | 9 | 1.58 | 0.07 | 2.18 | 0.12 | 28.86 | 1.27 | 9 | 25 | 304 | 0.1351 | 4.20 | 2.94e-16 | -9.68e+10 | -7.028e-14 | 7.79e+09 | yes | no |
| 5 | 2 | dc | 10 | 10 | 1.75 | 0.37 | 1.95 | 0.35 | 16.07 | 5.30 | 10 | 26 | 336 | |  | 3.65e-16 | -3.48e+11 | -5.661e-14 | 2.28e+09 | yes | no, on the screen's 64 points |
| 10 | 1 | dc | 10 | 10 | 1.58 | 0.07 | 2.18 | 0.09 | 26.85 | 0.99 | 10 | 26 | 336 | 0.1029 | 5.51 | 3.23e-16 | -2.75e+11 | -7.541e-14 | 2.94e+09 | yes | no |
| 11 | 1 | dc | 11 | 11 | 1.58 | 0.07 | 2.18 | 0.09 | 26.85 | 1.22 | 11 | 27 | 368 | 0.2121 | 2.67 | 1.66e-16 | -2.92e+11 | -8.481e-14 | 9.23e+09 | yes | no |
| 3 | 4 | dc | 12 | 12 | 1.62 | 0.42 | 1.81 | 0.41 | 14.53 | 5.34 | 12 | 28 | 400 | |  | 2.05e-16 | -3.35e+12 | -6.482e-14 | 5.4e+09 | yes | no, on the screen's 64 points |
| 4 | 3 | dc | 12 | 12 | 1.72 | 0.38 | 1.91 | 0.36 | 15.67 | 5.11 | 12 | 28 | 400 | |  | 1.56e-16 | -1.33e+12 | -7.072e-14 | 2.87e+09 | yes | no, on the screen's 64 points |
| 6 | 2 | dc | 12 | 12 | 1.75 | 0.37 | 1.95 | 0.35 | 16.07 | 5.30 | 12 | 28 | 400 | |  | 2.31e-16 | -5.36e+11 | -7.377e-14 | 9e+09 | yes | no, on the screen's 64 points |
| 12 | 1 | dc | 12 | 12 | 1.52 | 0.06 | 2.10 | 0.08 | 27.90 | 1.15 | 12 | 28 | 400 | 0.1371 | 4.13 | 1.46e-16 | -1.28e+11 | -5.204e-14 | 7.83e+09 | yes | no |
| 13 | 1 | dc | 13 | 13 | 1.52 | 0.06 | 2.10 | 0.08 | 27.90 | 1.14 | 13 | 29 | 432 | 0.1716 | 3.30 | 2.75e-16 | -7.16e+10 | -5.343e-14 | 2.44e+10 | yes | no |
| 7 | 2 | dc | 14 | 14 | 1.75 | 0.37 | 1.95 | 0.35 | 16.07 | 5.30 | 14 | 30 | 464 | |  | 1.79e-16 | -1.13e+12 | -7.606e-14 | 6.78e+09 | yes | no, on the screen's 64 points |
| 14 | 1 | dc | 14 | 14 | 1.88 | 0.01 | 2.56 | 0.01 | 28.29 | 0.51 | 14 | 30 | 464 | 0.1498 | 3.78 | 1.32e-16 | 1.26e+11 | -4.379e-14 | 6.21e+09 | yes | no |
| 5 | 3 | dc | 15 | 15 | 1.75 | 0.37 | 1.95 | 0.35 | 16.07 | 5.29 | 15 | 31 | 496 | |  | 1.32e-16 | -3.79e+12 | -1.002e-13 | 6.76e+09 | yes | no, on the screen's 64 points |
| 15 | 1 | dc | 15 | 15 | 1.88 | 0.01 | 2.56 | 0.01 | 28.29 | 0.56 | 15 | 31 | 496 | 0.1399 | 4.05 | 1.5e-16 | 1.81e+11 | -9.244e-14 | 2.18e+10 | yes | no |
| 4 | 4 | dc | 16 | 16 | 1.72 | 0.38 | 1.91 | 0.36 | 15.69 | 5.10 | 16 | 32 | 528 | |  | 1.31e-16 | -3.13e+12 | -7.823e-14 | 3.61e+09 | yes | no, on the screen's 64 points |
| 8 | 2 | dc | 16 | 16 | 1.76 | 0.37 | 1.96 | 0.34 | 16.19 | 5.33 | 16 | 32 | 528 | |  | 1.85e-16 | -3.51e+12 | -8.274e-14 | 1.52e+10 | yes | no, on the screen's 64 points |
| 16 | 1 | dc | 16 | 16 | 0.02 | 0.00 | 0.00 | 0.00 | 1.52 | 0.02 | 16 | 32 | 528 | 0.1950 | 2.91 | 2.57e-16 | 7.49e+24 | 0.002642 | 8.47e+12 | yes | yes |
| 6 | 3 | dc | 18 | 18 | 1.75 | 0.37 | 1.95 | 0.35 | 16.07 | 5.29 | 18 | 34 | 592 | |  | 1.26e-16 | -4.13e+12 | -7.947e-14 | 3.4e+09 | yes | no, on the screen's 64 points |
| 9 | 2 | dc | 18 | 18 | 1.58 | 0.07 | 2.18 | 0.12 | 28.85 | 1.12 | 18 | 34 | 592 | 0.2404 | 2.36 | 2.01e-16 | -3.08e+12 | -7.943e-14 | 2.87e+09 | yes | no |
| 5 | 4 | dc | 20 | 20 | 1.75 | 0.37 | 1.95 | 0.35 | 16.10 | 5.28 | 20 | 36 | 656 | |  | 2.23e-16 | -3.8e+12 | -9.117e-14 | 2.15e+09 | yes | no, on the screen's 64 points |

The lowest order that meets the bound on the selection set is 16 (rank = 16, moments = 1, point = dc), which is passive.
The lowest passive order that meets the bound is 16 (rank = 16, moments = 1, point = dc). Its worst selection-set errors are 0.02% (delay), 0.00% (slew), 1.52% (droop). Played once on the 256 points of the check set, its worst errors are 0.00% (delay), 0.00% (slew), 2.64% (droop).
It is written to `models/ss_100C_1v40/mesh6/svdmor.toml`.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.5666 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
