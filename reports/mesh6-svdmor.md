# mesh6: SVDMOR at ss_100C_1v40

The net mesh6 has 478 nodes and 16 ports. SVDMOR models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method svdmor --cell sky130_fd_sc_hd__buf_8` at commit f9b4779 on 2026-12-20.

The reference's peak droop with all taps switching is 107.1 mV (7.65% of VDD) at sel_all_rise_100ps/tap14. The largest droop of the selection set is 107.1 mV at sel_all_rise_100ps/tap14.

| rank | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | dc | 1 | 1 | 4.64 | 0.70 | 6.73 | 0.66 | 64.98 | 6.90 | 1 | 17 | 48 | 0.0135 | 10.44 | no |
| 1 | 2 | dc | 2 | 2 | 4.65 | 0.69 | 6.73 | 0.66 | 64.99 | 6.94 | 2 | 18 | 80 | 0.0118 | 11.97 | no |
| 2 | 1 | dc | 2 | 2 | 3.07 | 0.57 | 4.54 | 0.53 | 55.16 | 5.67 | 2 | 18 | 80 | 0.0129 | 10.90 | no |
| 1 | 3 | dc | 3 | 3 | 4.65 | 0.69 | 6.73 | 0.66 | 64.99 | 6.94 | 3 | 19 | 112 | 0.0165 | 8.51 | no |
| 3 | 1 | dc | 3 | 3 | 2.94 | 0.51 | 4.35 | 0.53 | 52.80 | 6.07 | 3 | 19 | 112 | 0.0182 | 7.75 | no |
| 1 | 4 | dc | 4 | 4 | 4.65 | 0.69 | 6.73 | 0.66 | 64.99 | 6.94 | 4 | 20 | 144 | 0.0202 | 6.96 | no |
| 2 | 2 | dc | 4 | 4 | 3.07 | 0.56 | 4.54 | 0.53 | 55.18 | 5.64 | 4 | 20 | 144 | 0.0154 | 9.14 | no |
| 4 | 1 | dc | 4 | 4 | 2.83 | 0.40 | 4.18 | 0.39 | 50.64 | 4.94 | 4 | 20 | 144 | 0.0192 | 7.31 | no |
| 5 | 1 | dc | 5 | 5 | 2.58 | 0.40 | 3.82 | 0.38 | 46.10 | 5.07 | 5 | 21 | 176 | 0.0154 | 9.16 | no |
| 2 | 3 | dc | 6 | 6 | 3.07 | 0.56 | 4.54 | 0.53 | 55.18 | 5.64 | 6 | 22 | 208 | 0.0228 | 6.16 | no |
| 3 | 2 | dc | 6 | 6 | 2.94 | 0.51 | 4.35 | 0.53 | 52.81 | 6.06 | 6 | 22 | 208 | 0.0247 | 5.69 | no |
| 6 | 1 | dc | 6 | 6 | 2.15 | 0.35 | 3.16 | 0.27 | 38.10 | 4.90 | 6 | 22 | 208 | 0.0166 | 8.50 | no |
| 7 | 1 | dc | 7 | 7 | 2.12 | 0.35 | 2.98 | 0.27 | 34.36 | 5.08 | 7 | 23 | 240 | 0.0156 | 9.01 | no |
| 2 | 4 | dc | 8 | 8 | 3.07 | 0.56 | 4.54 | 0.53 | 55.18 | 5.64 | 8 | 24 | 272 | 0.0194 | 7.25 | no |
| 4 | 2 | dc | 8 | 8 | 2.83 | 0.40 | 4.18 | 0.39 | 50.66 | 4.94 | 8 | 24 | 272 | 0.0246 | 5.72 | no |
| 8 | 1 | dc | 8 | 8 | 1.85 | 0.25 | 2.62 | 0.23 | 33.58 | 3.50 | 8 | 24 | 272 | 0.0288 | 4.89 | no |
| 3 | 3 | dc | 9 | 9 | 2.94 | 0.51 | 4.35 | 0.53 | 52.81 | 6.06 | 9 | 25 | 304 | 0.0191 | 7.38 | no |
| 9 | 1 | dc | 9 | 9 | 1.58 | 0.08 | 2.18 | 0.12 | 29.21 | 1.13 | 9 | 25 | 304 | 0.0248 | 5.67 | no |
| 5 | 2 | dc | 10 | 10 | 2.58 | 0.40 | 3.82 | 0.38 | 46.12 | 5.04 | 10 | 26 | 336 | 0.0307 | 4.59 | no |
| 10 | 1 | dc | 10 | 10 | 1.58 | 0.07 | 2.18 | 0.09 | 26.85 | 0.97 | 10 | 26 | 336 | 0.0321 | 4.38 | no |
| 11 | 1 | dc | 11 | 11 | 1.58 | 0.07 | 2.18 | 0.09 | 26.85 | 1.18 | 11 | 27 | 368 | 0.0424 | 3.32 | no |
| 3 | 4 | dc | 12 | 12 | 2.94 | 0.51 | 4.35 | 0.53 | 52.81 | 6.06 | 12 | 28 | 400 | 0.0425 | 3.31 | no |
| 4 | 3 | dc | 12 | 12 | 2.83 | 0.40 | 4.18 | 0.39 | 50.66 | 4.94 | 12 | 28 | 400 | 0.0335 | 4.20 | no |
| 6 | 2 | dc | 12 | 12 | 2.15 | 0.35 | 3.16 | 0.27 | 38.11 | 4.86 | 12 | 28 | 400 | 0.0435 | 3.23 | no |
| 12 | 1 | dc | 12 | 12 | 1.52 | 0.06 | 2.10 | 0.09 | 27.90 | 1.14 | 12 | 28 | 400 | 0.0340 | 4.13 | no |
| 13 | 1 | dc | 13 | 13 | 1.52 | 0.06 | 2.10 | 0.08 | 27.90 | 1.14 | 13 | 29 | 432 | 0.0514 | 2.74 | no |
| 7 | 2 | dc | 14 | 14 | 2.13 | 0.35 | 2.98 | 0.27 | 34.38 | 5.05 | 14 | 30 | 464 | 0.0380 | 3.70 | no |
| 14 | 1 | dc | 14 | 14 | 1.88 | 0.01 | 2.56 | 0.01 | 28.28 | 0.35 | 14 | 30 | 464 | 0.0567 | 2.48 | no |
| 5 | 3 | dc | 15 | 15 | 2.58 | 0.40 | 3.82 | 0.38 | 46.11 | 5.04 | 15 | 31 | 496 | 0.0413 | 3.41 | no |
| 15 | 1 | dc | 15 | 15 | 1.88 | 0.01 | 2.56 | 0.01 | 28.28 | 0.53 | 15 | 31 | 496 | 0.0480 | 2.93 | no |
| 4 | 4 | dc | 16 | 16 | 2.83 | 0.40 | 4.18 | 0.39 | 50.66 | 4.94 | 16 | 32 | 528 | 0.0575 | 2.45 | no |
| 8 | 2 | dc | 16 | 16 | 1.85 | 0.25 | 2.62 | 0.23 | 33.56 | 3.48 | 16 | 32 | 528 | 0.0557 | 2.53 | no |
| 16 | 1 | dc | 16 | 16 | 0.01 | 0.00 | 0.00 | 0.00 | 0.75 | 0.03 | 16 | 32 | 528 | 0.0538 | 2.62 | yes |
| 6 | 3 | dc | 18 | 18 | 2.15 | 0.35 | 3.16 | 0.27 | 38.11 | 4.86 | 18 | 34 | 592 | 0.0956 | 1.47 | no |
| 9 | 2 | dc | 18 | 18 | 1.58 | 0.09 | 2.18 | 0.12 | 29.19 | 1.13 | 18 | 34 | 592 | 0.0573 | 2.45 | no |
| 5 | 4 | dc | 20 | 20 | 2.58 | 0.40 | 3.82 | 0.38 | 46.12 | 5.04 | 20 | 36 | 656 | 0.0696 | 2.02 | no |

The lowest passing order is 16 (rank = 16, moments = 1, point = dc). Its worst selection-set errors are 0.01% (delay), 0.00% (slew), 0.75% (droop). Played once on the 256 points of the check set, its worst errors are 0.00% (delay), 0.00% (slew), 0.98% (droop).
It is written to `models/ss_100C_1v40/mesh6/svdmor.toml`.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.1407 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
