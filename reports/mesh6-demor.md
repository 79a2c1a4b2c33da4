# mesh6: DeMOR at ss_100C_1v40

The net mesh6 has 478 nodes and 16 ports. DeMOR models were played back with sky130_fd_sc_hd__buf_8 on the 16 stimuli of the selection set and compared with the full extracted mesh at the output of every switching tap driver and at every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.

These figures were made by `ipmor study mesh6 --corner ss_100C_1v40 --method demor --cell sky130_fd_sc_hd__buf_8` at commit f9b4779 on 2026-12-20.

The reference's peak droop with all taps switching is 107.1 mV (7.65% of VDD) at sel_all_rise_100ps/tap14. The largest droop of the selection set is 107.1 mV at sel_all_rise_100ps/tap14.

The scaled RGA at each point, with the share of its entries at or above each threshold and the largest number of dominant inputs of any output:

| point | threshold | RGA sparsity | largest input set | thresholds with the same inputs |
|---|---|---|---|---|
| dc | 0.01 | 0.625 | 12 | 0.01 |
| dc | 0.03 | 0.219 | 5 | 0.03 |
| dc | 0.1 | 0.062 | 1 | 0.1, 0.3 |
| dc | 0.3 | 0.062 | 1 | 0.1, 0.3 |

The order of a DeMOR model is its shared block plus its largest submodel, as the paper counts it; states count every block. A model whose Hermitian part of Z(j omega) has a negative eigenvalue between 1 MHz and 100 GHz (40 points a decade) is not passive, is flagged below and is never written.

| threshold | moments | point | order | states | delay worst % | delay median % | slew worst % | slew median % | droop worst % | droop median % | C | R | VCCS | network s | speedup | thresholds | smallest eigenvalue of Re Z (Ohm) | passive | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 1 | dc | 1 | 16 | 0.13 | 0.01 | 0.16 | 0.06 | 5.65 | 0.23 | 16 | 32 | 288 | 0.0287 | 4.90 | 0.1, 0.3 | 14.9 | yes | no |
| 0.3 | 2 | dc | 2 | 32 | 0.00 | 0.00 | 0.00 | 0.00 | 0.35 | 0.01 | 32 | 48 | 560 | 0.0828 | 1.70 | 0.1, 0.3 | 46.04 | yes | yes |
| 0.3 | 3 | dc | 3 | 48 | 0.00 | 0.00 | 0.00 | 0.00 | 0.09 | 0.00 | 48 | 64 | 832 | 0.1138 | 1.24 | 0.1, 0.3 | 47.97 | yes | yes |
| 0.3 | 4 | dc | 4 | 64 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 | 0.00 | 64 | 80 | 1104 | 0.1399 | 1.01 | 0.1, 0.3 | 47.16 | yes | yes |
| 0.03 | 1 | dc | 5 | 56 | 0.07 | 0.01 | 0.07 | 0.04 | 3.35 | 0.17 | 56 | 72 | 968 | 0.1608 | 0.88 | 0.03 | 10.17 | yes | yes |
| 0.03 | 2 | dc | 10 | 112 | 0.00 | 0.00 | 0.00 | 0.00 | 0.17 | 0.00 | 112 | 128 | 1920 | 0.2868 | 0.49 | 0.03 | 45.32 | yes | yes |

The lowest passing order is 2 (threshold = 0.3, moments = 2, point = dc). Its worst selection-set errors are 0.00% (delay), 0.00% (slew), 0.35% (droop). Played once on the 256 points of the check set, its worst errors are 0.01% (delay), 0.00% (slew), 0.66% (droop).
It is written to `models/ss_100C_1v40/mesh6/demor.toml`.

Network time is the ngspice transient time per stimulus with ideal current steps of 0.4 mA at the switching taps and no transistor cells. The full network took 0.1407 s per stimulus, and speedup is that time over the model's. A speedup below 1 is reported as measured.
