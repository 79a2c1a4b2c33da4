# bus4: PRIMA at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 32 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit f9b4779 on 2026-12-20.

| moments | order | states | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 12 | 12 | 6.79 | 1.93 | 6.58 | 2.65 | 6.25 | 0.94 | 12 | 20 | 264 | 0.0524 | 4.42 | no |
| 2 | 24 | 24 | 0.02 | 0.00 | 0.06 | 0.00 | 0.12 | 0.02 | 24 | 32 | 552 | 0.1622 | 1.43 | yes |
| 3 | 36 | 36 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 36 | 44 | 840 | 0.2511 | 0.92 | yes |
| 4 | 48 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 48 | 56 | 1128 | 0.3336 | 0.69 | yes |
| 5 | 60 | 60 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 60 | 68 | 1416 | 0.3249 | 0.71 | yes |
| 6 | 72 | 72 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 72 | 80 | 1704 | 0.4758 | 0.49 | yes |

The lowest passing order is 24 (moments = 2). Its worst selection-set errors are 0.02% (delay), 0.06% (slew), 0.12% (wire). Played once on the 72 points of the check set, its worst errors are 0.01% (delay), 0.02% (slew), 0.12% (wire).
It is written to `models/ss_100C_1v40/bus4/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.2312 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
