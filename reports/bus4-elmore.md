# bus4: Elmore baseline at ss_100C_1v40

The Elmore baseline takes the wire delay at each receiver from the first moment of the transfer from its driver port, with that port forced and every other driver port grounded, and the receiver slew from the slew at the driver pin and the root of the second central moment, added in quadrature. It has no order and writes no model. Both figures are compared with the full extracted network driven by sky130_fd_sc_hd__buf_8 on the 452 switching receivers of the check set. Error is |estimate - reference| / max(|reference|, 40 ps), and the bound is 5%.

These figures were made by `ipmor study bus4 --corner ss_100C_1v40 --method elmore --cell sky130_fd_sc_hd__buf_8` at commit 9331af7 on 2026-12-20.

| stimuli | wire delay worst % | wire delay median % | slew worst % | slew median % |
|---|---|---|---|---|
| all | 498.87 | 68.26 | 409.87 | 35.52 |
| quiet neighbours | 76.07 | 30.31 | 15.66 | 7.37 |
| opposite neighbours | 85.73 | 32.87 | 51.93 | 29.65 |

The baseline misses the bound. Its worst wire delay error is at chk_random36_rrrr_7388ps/bus1_mid and its worst slew error at chk_w1_fall_same_56ps/bus1_far. The reference took 1.57 s of transient time per stimulus with the transistor drivers.
