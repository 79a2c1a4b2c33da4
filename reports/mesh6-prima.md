# mesh6: PRIMA at ss_100C_1v40

The net mesh6 has 478 nodes and 16 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit f9b4779 on 2026-12-20.

The reference's peak droop with all taps switching is 107.1 mV (7.65% of VDD) at sel_all_rise_100ps/tap14. The largest droop of the selection set is 107.1 mV at sel_all_rise_100ps/tap14.

| moments | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 0.01 | 0.00 | 0.00 | 0.00 | 0.75 | 0.03 | 16 | 32 | 528 | 0.0305 | 4.62 | yes |
| 2 | 32 | 32 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 0.00 | 32 | 48 | 1040 | 0.0719 | 1.96 | yes |
| 3 | 48 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 | 0.00 | 48 | 64 | 1552 | 0.1205 | 1.17 | yes |
| 4 | 64 | 64 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 64 | 80 | 2064 | 0.1700 | 0.83 | yes |
| 5 | 80 | 80 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 80 | 96 | 2576 | 0.3299 | 0.43 | yes |
| 6 | 96 | 96 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 96 | 112 | 3088 | 0.5104 | 0.28 | yes |

The lowest passing order is 16 (moments = 1). Its worst selection-set errors are 0.01% (delay), 0.00% (slew), 0.75% (droop). Played once on the 256 points of the check set, its worst errors are 0.00% (delay), 0.00% (slew), 0.98% (droop).
It is written to `models/ss_100C_1v40/mesh6/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.1407 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
