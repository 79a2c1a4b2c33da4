# mesh6: PRIMA at ss_100C_1v40

The net mesh6 has 478 nodes and 16 ports. PRIMA models of block moments m were played back with the transistor-level driver on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method prima` at commit 3039820 on 2026-12-20.

The reference's peak droop with all taps switching is 107.1 mV (7.65% of VDD) at sel_all_rise_100ps/tap14. The largest droop of the selection set is 107.1 mV at sel_all_rise_100ps/tap14.

| m | order | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 0.01 | 0.00 | 0.00 | 0.00 | 0.75 | 0.03 | 16 | 32 | 528 | 0.0611 | 2.69 | yes |
| 2 | 32 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 0.00 | 32 | 48 | 1040 | 0.1147 | 1.44 | yes |
| 3 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 | 0.00 | 48 | 64 | 1552 | 0.1774 | 0.93 | yes |
| 4 | 64 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 64 | 80 | 2064 | 0.2787 | 0.59 | yes |
| 5 | 80 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 80 | 96 | 2576 | 0.5775 | 0.29 | yes |
| 6 | 96 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 96 | 112 | 3088 | 0.6262 | 0.26 | yes |

The lowest passing order is 16 (m = 1), which is written to `models/ss_100C_1v40/mesh6.toml`. Its worst selection-set errors are 0.01% (delay), 0.00% (slew), 0.75% (droop).

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.1647 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
