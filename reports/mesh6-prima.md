# mesh6: PRIMA at ss_100C_1v40

The net mesh6 has 838 nodes and 16 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit 8fbac8e on 2026-12-20.

The reference's peak droop with all taps switching is 95.6 mV (6.83% of VDD) at sel_all_rise_10ps/tap10. The largest droop of the selection set is 95.6 mV at sel_all_rise_10ps/tap10.

Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model is written. Once a model has met the bound, the models above it that are not passive are not played.

Every candidate first plays the screen, the mixed patterns of a bus or the all-taps patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection set, so it plays no more, and its errors in the table are those of the screen's points alone. The others play the rest of the set.

| moments | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 0.09 | 0.03 | 0.06 | 0.02 | 12.55 | 0.73 | 16 | 32 | 528 | |  | 3.12e-16 | 3.3e+23 | 0.004651 | 1.34e+12 | yes | no, on the screen's 64 points |
| 2 | 32 | 32 | 0.00 | 0.00 | 0.00 | 0.00 | 0.41 | 0.00 | 32 | 48 | 1040 | 0.0991 | 1.98 | 1.4e-16 | 2.3e+25 | 0.002969 | 1.4e+13 | yes | yes |
| 3 | 48 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.24 | 0.00 | 48 | 64 | 1552 | 0.4074 | 0.48 | 2.18e-16 | 1.75e+26 | 0.0048 | 3.04e+13 | yes | yes |
| 4 | 64 | 64 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 | 0.00 | 64 | 80 | 2064 | 0.4057 | 0.48 | 1.42e-16 | 9.36e+26 | 0.004407 | 7.33e+13 | yes | yes |

The lowest order that meets the bound on the selection set is 32 (moments = 2), which is passive.
The lowest passive order that meets the bound is 32 (moments = 2). Its worst selection-set errors are 0.00% (delay), 0.00% (slew), 0.41% (droop). Played once on the check set with each driver cell, 1536 points in all, its worst errors are 0.00% (delay), 0.00% (slew), 0.51% (droop).

| driver cell | points | delay worst % | slew worst % | droop worst % |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 256 | 0.00 | 0.00 | 0.11 |
| sky130_fd_sc_hd__clkinv_4 | 256 | 0.00 | 0.00 | 0.51 |
| sky130_fd_sc_hd__nand3_1 | 256 | 0.00 | 0.00 | 0.12 |
| sky130_fd_sc_hd__a21oi_2 | 256 | 0.00 | 0.00 | 0.20 |
| sky130_fd_sc_hd__mux2i_1 | 256 | 0.00 | 0.00 | 0.02 |
| sky130_fd_sc_hd__o21ai_4 | 256 | 0.00 | 0.00 | 0.39 |

It is written to `models/ss_100C_1v40/mesh6/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.1964 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
