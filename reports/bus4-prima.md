# bus4: PRIMA at ss_100C_1v40

The net bus4 has 204 nodes and 12 ports. PRIMA models were played back with sky130_fd_sc_hd__buf_8 on the 32 stimuli of the selection set and compared with the full extracted network at every switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method prima --cell sky130_fd_sc_hd__buf_8` at commit f379200 on 2026-12-20.

| moments | order | delay worst % | delay median % | slew worst % | slew median % | wire worst % | wire median % | C | R | VCCS | network s | speedup | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 12 | 6.79 | 1.93 | 6.58 | 2.65 | 6.25 | 0.94 | 12 | 20 | 300 | 0.0390 | 3.34 | no |
| 2 | 24 | 0.02 | 0.00 | 0.06 | 0.00 | 0.12 | 0.02 | 24 | 32 | 588 | 0.0757 | 1.72 | yes |
| 3 | 36 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 36 | 44 | 876 | 0.1370 | 0.95 | yes |
| 4 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 48 | 56 | 1164 | 0.1480 | 0.88 | yes |
| 5 | 60 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 60 | 68 | 1452 | 0.2038 | 0.64 | yes |
| 6 | 72 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 72 | 80 | 1740 | 0.2749 | 0.47 | yes |

The lowest passing order is 24 (moments = 2). Its worst selection-set errors are 0.02% (delay), 0.06% (slew), 0.12% (wire). Played once on the 72 points of the check set, its worst errors are 0.01% (delay), 0.02% (slew), 0.12% (wire).
It is written to `models/ss_100C_1v40/bus4/prima.toml`.

Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and no transistor cells. The full network took 0.1303 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
