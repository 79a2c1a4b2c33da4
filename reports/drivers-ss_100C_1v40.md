# Fitted drivers at ss_100C_1v40

Each driver cell is modelled as a Thevenin source that ramps from rail to rail, starting t0 after the input crosses its threshold and lasting t_r, behind a resistance R_d. The cell was simulated with its switching input in the corner file's side state at sixteen input slews (five a decade from 10 ps to 10 ns) and at four loads a decade from 0.5 fF to the end of its load axis, both output edges. At every grid point the 20%, 50% and 80% crossings are kept. R_d of a slew is solved at its largest load, and t0 and t_r at any point so that the source into the load meets the interpolated 50% crossing and 20% to 80% time exactly. Every driver port of bus4 is fitted on its own pi at the sixteen slews, by least squares on the 50% crossing and the 20% to 80% time at both nodes of the pi.

Each pi matches the first three moments of the port's driving-point admittance with the receivers' pin capacitance on, in one of two forms: with every other driver port grounded, or with every other driver port held at its quiet rail through the cell's holding resistance (the resistance of the quiet cell's output pushed 2% of the swing off its rail, from an operating point in ngspice). A quiet source on bus4 holds its rail through the same resistance. For each cell both forms are trained and fitted, both are played on the full bus4 at the sixteen training slews, and the form whose worst delay or slew error there is the smaller is kept. The training slews are not held-back points, so this choice sees no held-back point.

Held-back points were never seen by a fit: the midpoint of every grid cell in both axes, the midpoint slews on each port's pi (near and far node), and the full extracted bus4 with the fitted source at every driver port against the transistor cells, each wire switching alone with its neighbours quiet, at every receiver. Error is |fit - transistor| over max(transistor, 40 ps). A cell whose worst held-back error of any kind is above 5% is left out of `models/ss_100C_1v40/drivers.toml`, and so is a cell left out of the kit list.

This report was written by `ipmor drivers ss_100C_1v40` at commit 26696e5 on 2026-12-21, on 6 workers in 6.3 min, of which the grid, the held-back lumped points and the transistor-driven bus4 took 0.1 min; 726 of its 726 sessions came from the cache.

## Cells

| cell | loads | end of load axis | grid and pi runs | bus4 stimuli | fit CPU s | lumped delay % | lumped slew % | pi delay % | pi slew % | bus4 delay % | bus4 slew % | written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | 17 | 5000 fF | 1521 | 248 | 43 | 1.35 | 1.29 | 3.64 | 4.40 | 4.00 | 4.11 | no, not in the kit list |
| clkinv_4 | 16 | 2812 fF | 1459 | 248 | 49 | 1.84 | 1.99 | 3.51 | 4.99 | 3.75 | 5.21 | no |
| nand3_1 | 14 | 889.1 fF | 1335 | 248 | 59 | 2.38 | 1.94 | 3.95 | 2.18 | 4.71 | 3.08 | yes |
| a21oi_2 | 14 | 889.1 fF | 1335 | 248 | 46 | 1.94 | 1.56 | 3.36 | 2.21 | 7.95 | 8.67 | no |
| mux2i_1 | 14 | 889.1 fF | 1335 | 248 | 84 | 2.70 | 1.58 | 3.59 | 1.97 | 7.28 | 9.32 | no, not in the kit list |
| o21ai_4 | 14 | 889.1 fF | 1335 | 248 | 43 | 1.80 | 1.14 | 3.90 | 2.84 | 7.72 | 6.08 | no, not in the kit list |

## Port load

Worst error of the fitted sources on the full bus4 at the training slews, every wire switching alone with its neighbours quiet, every receiver, for each form of the port's pi.

| cell | holding Ohm | grounded delay % | grounded slew % | held delay % | held slew % | kept |
|---|---|---|---|---|---|---|
| buf_8 | 351 | 3.80 | 4.11 | 5.14 | 3.30 | grounded |
| clkinv_4 | 1229 | 3.68 | 5.51 | 7.24 | 4.01 | grounded |
| nand3_1 | 7373 | 14.93 | 7.66 | 4.71 | 3.08 | held |
| a21oi_2 | 7376 | 19.06 | 21.32 | 7.98 | 8.67 | held |
| mux2i_1 | 14752 | 38.29 | 28.40 | 7.29 | 9.32 | held |
| o21ai_4 | 3688 | 9.69 | 12.19 | 7.73 | 6.08 | held |

## Worst points

Per output edge. The lumped grid is solved exactly at its knots, and the full bus4 is not trained on.

| cell | edge | kind | figure | training worst % | held-back worst % | at |
|---|---|---|---|---|---|---|
| buf_8 | rise | lumped | delay | 0 | 1.35 | rise 8155 ps 39.06 fF |
| buf_8 | rise | lumped | slew | 0 | 1.29 | rise 8155 ps 123.5 fF |
| buf_8 | rise | pi | delay | 3.62 | 3.64 | bus3_drv far rise 20.48 ps |
| buf_8 | rise | pi | slew | 4.40 | 4.40 | bus2_drv far rise 12.92 ps |
| buf_8 | rise | bus | delay | none | 4.00 | bus1_rise_1292ps/bus1_mid |
| buf_8 | rise | bus | slew | none | 4.11 | bus1_rise_12.92ps/bus1_far |
| buf_8 | fall | lumped | delay | 0 | 0.79 | fall 8155 ps 123.5 fF |
| buf_8 | fall | lumped | slew | 0 | 1.13 | fall 514.5 ps 21.96 fF |
| buf_8 | fall | pi | delay | 0.92 | 0.92 | bus2_drv far fall 20.48 ps |
| buf_8 | fall | pi | slew | 0.66 | 0.66 | bus2_drv far fall 12.92 ps |
| buf_8 | fall | bus | delay | none | 3.13 | bus0_fall_12.92ps/bus0_mid |
| buf_8 | fall | bus | slew | none | 1.03 | bus0_fall_3246ps/bus0_mid |
| clkinv_4 | rise | lumped | delay | 0 | 1.84 | rise 8155 ps 21.96 fF |
| clkinv_4 | rise | lumped | slew | 0 | 1.99 | rise 2048 ps 219.6 fF |
| clkinv_4 | rise | pi | delay | 2.36 | 2.43 | bus0_drv far rise 1292 ps |
| clkinv_4 | rise | pi | slew | 4.60 | 4.60 | bus3_drv far rise 12.92 ps |
| clkinv_4 | rise | bus | delay | none | 3.59 | bus2_fall_32.46ps/bus2_mid |
| clkinv_4 | rise | bus | slew | none | 4.96 | bus1_fall_12.92ps/bus1_far |
| clkinv_4 | fall | lumped | delay | 0 | 1.82 | fall 8155 ps 21.96 fF |
| clkinv_4 | fall | lumped | slew | 0 | 1.81 | fall 3246 ps 390.6 fF |
| clkinv_4 | fall | pi | delay | 3.59 | 3.51 | bus3_drv far fall 815.5 ps |
| clkinv_4 | fall | pi | slew | 4.99 | 4.99 | bus0_drv far fall 12.92 ps |
| clkinv_4 | fall | bus | delay | none | 3.75 | bus2_rise_3246ps/bus2_mid |
| clkinv_4 | fall | bus | slew | none | 5.21 | bus1_rise_20.48ps/bus1_mid |
| nand3_1 | rise | lumped | delay | 0 | 1.48 | rise 8155 ps 21.96 fF |
| nand3_1 | rise | lumped | slew | 0 | 1.94 | rise 2048 ps 39.06 fF |
| nand3_1 | rise | pi | delay | 3.95 | 3.95 | bus0_drv far rise 81.55 ps |
| nand3_1 | rise | pi | slew | 2.18 | 2.18 | bus1_drv far rise 12.92 ps |
| nand3_1 | rise | bus | delay | none | 4.71 | bus2_fall_81.55ps/bus2_mid |
| nand3_1 | rise | bus | slew | none | 3.08 | bus0_fall_12.92ps/bus0_mid |
| nand3_1 | fall | lumped | delay | 0 | 2.38 | fall 8155 ps 0.6946 fF |
| nand3_1 | fall | lumped | slew | 0 | 1.50 | fall 5145 ps 123.5 fF |
| nand3_1 | fall | pi | delay | 2.57 | 2.58 | bus0_drv far fall 51.45 ps |
| nand3_1 | fall | pi | slew | 1.81 | 1.80 | bus1_drv far fall 32.46 ps |
| nand3_1 | fall | bus | delay | none | 1.26 | bus3_rise_12.92ps/bus3_mid |
| nand3_1 | fall | bus | slew | none | 1.03 | bus0_rise_12.92ps/bus0_far |
| a21oi_2 | rise | lumped | delay | 0 | 1.35 | rise 8155 ps 21.96 fF |
| a21oi_2 | rise | lumped | slew | 0 | 1.46 | rise 204.8 ps 0.6946 fF |
| a21oi_2 | rise | pi | delay | 2.94 | 2.96 | bus0_drv far rise 81.55 ps |
| a21oi_2 | rise | pi | slew | 2.21 | 2.21 | bus1_drv far rise 204.8 ps |
| a21oi_2 | rise | bus | delay | none | 4.12 | bus2_fall_81.55ps/bus2_far |
| a21oi_2 | rise | bus | slew | none | 3.19 | bus0_fall_51.45ps/bus0_mid |
| a21oi_2 | fall | lumped | delay | 0 | 1.94 | fall 8155 ps 12.35 fF |
| a21oi_2 | fall | lumped | slew | 0 | 1.56 | fall 3246 ps 219.6 fF |
| a21oi_2 | fall | pi | delay | 3.36 | 3.36 | bus2_drv far fall 81.55 ps |
| a21oi_2 | fall | pi | slew | 2.03 | 2.03 | bus2_drv far fall 12.92 ps |
| a21oi_2 | fall | bus | delay | none | 7.95 | bus0_rise_12.92ps/bus0_mid |
| a21oi_2 | fall | bus | slew | none | 8.67 | bus2_rise_12.92ps/bus2_far |
| mux2i_1 | rise | lumped | delay | 0 | 1.40 | rise 8155 ps 39.06 fF |
| mux2i_1 | rise | lumped | slew | 0 | 1.58 | rise 3246 ps 39.06 fF |
| mux2i_1 | rise | pi | delay | 2.34 | 2.35 | bus0_drv far rise 81.55 ps |
| mux2i_1 | rise | pi | slew | 0.29 | 0.29 | bus0_drv near rise 12.92 ps |
| mux2i_1 | rise | bus | delay | none | 2.10 | bus2_fall_324.6ps/bus2_far |
| mux2i_1 | rise | bus | slew | none | 2.62 | bus0_fall_12.92ps/bus0_mid |
| mux2i_1 | fall | lumped | delay | 0 | 2.70 | fall 8155 ps 0.6946 fF |
| mux2i_1 | fall | lumped | slew | 0 | 1.57 | fall 2048 ps 69.46 fF |
| mux2i_1 | fall | pi | delay | 3.59 | 3.59 | bus2_drv far fall 51.45 ps |
| mux2i_1 | fall | pi | slew | 1.97 | 1.97 | bus2_drv far fall 12.92 ps |
| mux2i_1 | fall | bus | delay | none | 7.28 | bus2_rise_12.92ps/bus2_mid |
| mux2i_1 | fall | bus | slew | none | 9.32 | bus2_rise_12.92ps/bus2_far |
| o21ai_4 | rise | lumped | delay | 0 | 1.19 | rise 8155 ps 69.46 fF |
| o21ai_4 | rise | lumped | slew | 0 | 1.14 | rise 5145 ps 219.6 fF |
| o21ai_4 | rise | pi | delay | 3.90 | 3.90 | bus0_drv far rise 81.55 ps |
| o21ai_4 | rise | pi | slew | 2.83 | 2.84 | bus1_drv far rise 12.92 ps |
| o21ai_4 | rise | bus | delay | none | 5.88 | bus2_fall_129.2ps/bus2_mid |
| o21ai_4 | rise | bus | slew | none | 3.31 | bus0_fall_514.5ps/bus0_mid |
| o21ai_4 | fall | lumped | delay | 0 | 1.80 | fall 8155 ps 39.06 fF |
| o21ai_4 | fall | lumped | slew | 0 | 1.08 | fall 5145 ps 694.6 fF |
| o21ai_4 | fall | pi | delay | 2.69 | 2.70 | bus2_drv far fall 20.48 ps |
| o21ai_4 | fall | pi | slew | 1.74 | 1.74 | bus2_drv far fall 12.92 ps |
| o21ai_4 | fall | bus | delay | none | 7.72 | bus0_rise_12.92ps/bus0_mid |
| o21ai_4 | fall | bus | slew | none | 6.08 | bus2_rise_12.92ps/bus2_mid |

## Grid shape

A slew whose largest-load edge lies outside the shapes that the form can make is held at the nearest shape, and a grid point whose edge is faster than a step behind its slew's R_d gets a lower R_d there.

| cell | edge | slews held | points with a lowered R_d | R_d at 10 ps | R_d at 10 ns |
|---|---|---|---|---|---|
| buf_8 | rise | 0 | 0 | 1488 | 1488 |
| buf_8 | fall | 0 | 0 | 591 | 591 |
| clkinv_4 | rise | 0 | 0 | 1983 | 1983 |
| clkinv_4 | fall | 0 | 0 | 2094 | 2092 |
| nand3_1 | rise | 0 | 0 | 11904 | 11905 |
| nand3_1 | fall | 0 | 0 | 13138 | 13142 |
| a21oi_2 | rise | 0 | 0 | 12157 | 12159 |
| a21oi_2 | fall | 0 | 0 | 4454 | 4286 |
| mux2i_1 | rise | 0 | 0 | 24290 | 24293 |
| mux2i_1 | fall | 0 | 0 | 8918 | 8918 |
| o21ai_4 | rise | 0 | 0 | 6097 | 6083 |
| o21ai_4 | fall | 1 | 0 | 2232 | 8 |

## Port pis

The pi that each cell's ports were trained on, by the receivers' edge.

| cell | form | net | port | edge | C_near fF | R Ohm | C_far fF |
|---|---|---|---|---|---|---|---|
| buf_8 | grounded | bus4 | bus0_drv | rise | 124.84 | 3932.1 | 292.28 |
| buf_8 | grounded | bus4 | bus0_drv | fall | 124.85 | 3931.4 | 292.38 |
| buf_8 | grounded | bus4 | bus1_drv | rise | 132.83 | 3361.3 | 437.04 |
| buf_8 | grounded | bus4 | bus1_drv | fall | 132.85 | 3361.2 | 437.14 |
| buf_8 | grounded | bus4 | bus2_drv | rise | 132.83 | 3361.3 | 437.04 |
| buf_8 | grounded | bus4 | bus2_drv | fall | 132.85 | 3361.2 | 437.14 |
| buf_8 | grounded | bus4 | bus3_drv | rise | 124.85 | 3932.3 | 292.27 |
| buf_8 | grounded | bus4 | bus3_drv | fall | 124.86 | 3931.6 | 292.37 |
| clkinv_4 | grounded | bus4 | bus0_drv | rise | 124.84 | 3932.1 | 292.28 |
| clkinv_4 | grounded | bus4 | bus0_drv | fall | 124.85 | 3931.4 | 292.38 |
| clkinv_4 | grounded | bus4 | bus1_drv | rise | 132.83 | 3361.3 | 437.04 |
| clkinv_4 | grounded | bus4 | bus1_drv | fall | 132.85 | 3361.2 | 437.14 |
| clkinv_4 | grounded | bus4 | bus2_drv | rise | 132.83 | 3361.3 | 437.04 |
| clkinv_4 | grounded | bus4 | bus2_drv | fall | 132.85 | 3361.2 | 437.14 |
| clkinv_4 | grounded | bus4 | bus3_drv | rise | 124.85 | 3932.3 | 292.27 |
| clkinv_4 | grounded | bus4 | bus3_drv | fall | 124.86 | 3931.6 | 292.37 |
| nand3_1 | held | bus4 | bus0_drv | rise | 242.50 | 25942.5 | 174.62 |
| nand3_1 | held | bus4 | bus0_drv | fall | 242.58 | 25940.2 | 174.65 |
| nand3_1 | held | bus4 | bus1_drv | rise | 226.94 | 13199.3 | 342.94 |
| nand3_1 | held | bus4 | bus1_drv | fall | 227.04 | 13200.8 | 342.94 |
| nand3_1 | held | bus4 | bus2_drv | rise | 226.94 | 13199.3 | 342.94 |
| nand3_1 | held | bus4 | bus2_drv | fall | 227.04 | 13200.8 | 342.94 |
| nand3_1 | held | bus4 | bus3_drv | rise | 242.50 | 25943.3 | 174.62 |
| nand3_1 | held | bus4 | bus3_drv | fall | 242.59 | 25941.0 | 174.64 |
| a21oi_2 | held | bus4 | bus0_drv | rise | 242.52 | 25955.8 | 174.60 |
| a21oi_2 | held | bus4 | bus0_drv | fall | 242.60 | 25953.5 | 174.63 |
| a21oi_2 | held | bus4 | bus1_drv | rise | 226.96 | 13204.8 | 342.91 |
| a21oi_2 | held | bus4 | bus1_drv | fall | 227.07 | 13206.3 | 342.92 |
| a21oi_2 | held | bus4 | bus2_drv | rise | 226.96 | 13204.8 | 342.91 |
| a21oi_2 | held | bus4 | bus2_drv | fall | 227.07 | 13206.3 | 342.92 |
| a21oi_2 | held | bus4 | bus3_drv | rise | 242.52 | 25956.6 | 174.59 |
| a21oi_2 | held | bus4 | bus3_drv | fall | 242.61 | 25954.3 | 174.62 |
| mux2i_1 | held | bus4 | bus0_drv | rise | 270.70 | 58149.8 | 146.42 |
| mux2i_1 | held | bus4 | bus0_drv | fall | 270.81 | 58153.3 | 146.42 |
| mux2i_1 | held | bus4 | bus1_drv | rise | 262.59 | 26088.7 | 307.29 |
| mux2i_1 | held | bus4 | bus1_drv | fall | 262.72 | 26094.4 | 307.27 |
| mux2i_1 | held | bus4 | bus2_drv | rise | 262.59 | 26088.6 | 307.29 |
| mux2i_1 | held | bus4 | bus2_drv | fall | 262.72 | 26094.4 | 307.27 |
| mux2i_1 | held | bus4 | bus3_drv | rise | 270.70 | 58151.2 | 146.41 |
| mux2i_1 | held | bus4 | bus3_drv | fall | 270.81 | 58154.6 | 146.42 |
| o21ai_4 | held | bus4 | bus0_drv | rise | 206.41 | 12694.4 | 210.70 |
| o21ai_4 | held | bus4 | bus0_drv | fall | 206.47 | 12691.9 | 210.76 |
| o21ai_4 | held | bus4 | bus1_drv | rise | 188.58 | 7548.0 | 381.30 |
| o21ai_4 | held | bus4 | bus1_drv | fall | 188.65 | 7548.2 | 381.33 |
| o21ai_4 | held | bus4 | bus2_drv | rise | 188.58 | 7547.9 | 381.30 |
| o21ai_4 | held | bus4 | bus2_drv | fall | 188.65 | 7548.1 | 381.33 |
| o21ai_4 | held | bus4 | bus3_drv | rise | 206.42 | 12694.9 | 210.70 |
| o21ai_4 | held | bus4 | bus3_drv | fall | 206.48 | 12692.4 | 210.75 |
