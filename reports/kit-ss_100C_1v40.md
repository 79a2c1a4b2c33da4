# Driver cells against the kit's tables at ss_100C_1v40

The six driver cells were simulated in ngspice at every point of the delay and transition tables (cell_rise, cell_fall, rise_transition, fall_transition) of every arc in the kit Liberty of the corner, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib. The related pin is driven by a linear ramp whose 0% to 100% time is the table's input transition times the slew derate over the span of the slew thresholds, and the output is loaded by a lumped capacitance of the table's load. Every side state that sensitises the arc with the arc's sense is simulated, and at each point the slowest is kept, that with the largest delay for a delay table and the largest transition for a transition table. Delay and transition are measured with the thresholds and derate of the corner file. Error is (ngspice - table) / table, so a negative error means that ngspice is faster than the table.

A cell whose delay or transition median misses 25% in the study set-up is left out of `models/ss_100C_1v40/kit.toml` and stands on the pending list with both medians. The older set-up gates nothing and the study never uses it.

This report was written by `ipmor kit ss_100C_1v40` at commit 83fab2c on 2026-12-20.

## Set-ups

| set-up | device models and netlists |
|---|---|
| study | the corner header's combined models and the kit's plain SPICE netlists |
| older | the kit's older ngspice models (section ss) and the cell layouts extracted by Magic with resistance |

The older set-up's header includes the section ss of the kit's older ngspice library with the corner's temperature and supply, and each layout is extracted with Magic's extraction style ngspice(), whose typical resistance and capacitance match that section.

## Medians

| cell | study delay % | study transition % | older delay % | older transition % | points per kind | written |
|---|---|---|---|---|---|---|
| buf_8 | 27.6 | 28.4 | 1.8 | 5.0 | 98 | no |
| clkinv_4 | 17.6 | 17.0 | 3.3 | 3.2 | 98 | yes |
| nand3_1 | 24.6 | 21.1 | 7.7 | 8.2 | 294 | yes |
| a21oi_2 | 21.5 | 18.2 | 3.4 | 3.5 | 294 | yes |
| mux2i_1 | 26.1 | 18.4 | 7.4 | 9.1 | 392 | no |
| o21ai_4 | 28.5 | 26.9 | 3.1 | 4.7 | 294 | no |

In the study set-up ngspice is faster than the kit's tables (median signed error -23.3%), with cell medians of 17.6% to 28.5% for delay and 17.0% to 28.4% for transition, and 3 of 6 cells meet the 25% bound. With the kit's older models and the extracted layouts the cell medians are 1.8% to 7.7% for delay and 3.2% to 9.1% for transition, lower than in the study set-up for every cell, so the offset lies in the study's device models and plain netlists and not in the decks or their measurement, which both set-ups share.

## Tables

Each row gives the median absolute error of one table kind over every arc of the cell and the most negative and most positive signed errors with their points (arc, row and column, input transition, load).

### buf_8

| table | set-up | median % | most negative % | at | most positive % | at |
|---|---|---|---|---|---|---|
| cell_rise | study | 29.4 | -48.4 | A to X (positive_unate) [6][0], 10 ns, 0.5 fF | -24.6 | A to X (positive_unate) [4][6], 1 ns, 5000 fF |
| cell_rise | older | 2.3 | -8.0 | A to X (positive_unate) [3][6], 0.3162 ns, 5000 fF | +0.4 | A to X (positive_unate) [4][0], 1 ns, 0.5 fF |
| cell_fall | study | 24.6 | -39.7 | A to X (positive_unate) [0][0], 0.01 ns, 0.5 fF | -12.5 | A to X (positive_unate) [6][2], 10 ns, 10.77 fF |
| cell_fall | older | 1.8 | -4.6 | A to X (positive_unate) [2][6], 0.1 ns, 5000 fF | +3.4 | A to X (positive_unate) [6][0], 10 ns, 0.5 fF |
| rise_transition | study | 25.1 | -49.2 | A to X (positive_unate) [1][0], 0.03162 ns, 0.5 fF | -14.0 | A to X (positive_unate) [6][2], 10 ns, 10.77 fF |
| rise_transition | older | 7.3 | -8.0 | A to X (positive_unate) [1][5], 0.03162 ns, 1077 fF | +15.7 | A to X (positive_unate) [0][0], 0.01 ns, 0.5 fF |
| fall_transition | study | 28.8 | -42.8 | A to X (positive_unate) [2][0], 0.1 ns, 0.5 fF | -14.1 | A to X (positive_unate) [6][2], 10 ns, 10.77 fF |
| fall_transition | older | 4.6 | -6.6 | A to X (positive_unate) [6][4], 10 ns, 232.1 fF | +17.2 | A to X (positive_unate) [1][0], 0.03162 ns, 0.5 fF |

### clkinv_4

| table | set-up | median % | most negative % | at | most positive % | at |
|---|---|---|---|---|---|---|
| cell_rise | study | 17.2 | -43.8 | A to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | -3.3 | A to Y (negative_unate) [6][4], 10 ns, 138.1 fF |
| cell_rise | older | 4.1 | +0.3 | A to Y (negative_unate) [0][6], 0.01 ns, 2295 fF | +30.8 | A to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| cell_fall | study | 18.6 | -55.1 | A to Y (negative_unate) [6][0], 10 ns, 0.5 fF | -10.8 | A to Y (negative_unate) [5][5], 3.162 ns, 563 fF |
| cell_fall | older | 3.1 | -3.4 | A to Y (negative_unate) [1][6], 0.03162 ns, 2295 fF | +13.4 | A to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF |
| rise_transition | study | 17.4 | -51.3 | A to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF | -5.5 | A to Y (negative_unate) [6][3], 10 ns, 33.87 fF |
| rise_transition | older | 2.5 | -2.5 | A to Y (negative_unate) [5][3], 3.162 ns, 33.87 fF | +42.5 | A to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF |
| fall_transition | study | 16.6 | -52.9 | A to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF | -4.1 | A to Y (negative_unate) [5][4], 3.162 ns, 138.1 fF |
| fall_transition | older | 3.3 | -3.8 | A to Y (negative_unate) [0][4], 0.01 ns, 138.1 fF | +39.7 | A to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF |

### nand3_1

| table | set-up | median % | most negative % | at | most positive % | at |
|---|---|---|---|---|---|---|
| cell_rise | study | 7.2 | -39.8 | B to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | +11.7 | A to Y (negative_unate) [6][2], 10 ns, 4.28 fF |
| cell_rise | older | 16.8 | +3.9 | B to Y (negative_unate) [6][5], 10 ns, 107.2 fF | +53.2 | A to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| cell_fall | study | 31.4 | -82.4 | A to Y (negative_unate) [6][0], 10 ns, 0.5 fF | -19.9 | B to Y (negative_unate) [6][5], 10 ns, 107.2 fF |
| cell_fall | older | 4.7 | -6.7 | C to Y (negative_unate) [0][6], 0.01 ns, 313.6 fF | +15.5 | A to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF |
| rise_transition | study | 10.5 | -47.7 | A to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF | +1.1 | C to Y (negative_unate) [2][6], 0.1 ns, 313.6 fF |
| rise_transition | older | 15.5 | -0.9 | B to Y (negative_unate) [6][4], 10 ns, 36.63 fF | +57.2 | A to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF |
| fall_transition | study | 28.2 | -58.7 | C to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF | -6.5 | C to Y (negative_unate) [6][2], 10 ns, 4.28 fF |
| fall_transition | older | 6.4 | -6.7 | C to Y (negative_unate) [5][6], 3.162 ns, 313.6 fF | +27.2 | A to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF |

### a21oi_2

| table | set-up | median % | most negative % | at | most positive % | at |
|---|---|---|---|---|---|---|
| cell_rise | study | 16.1 | -43.5 | A1 to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | -3.4 | B1 to Y (negative_unate) [6][4], 10 ns, 41.91 fF |
| cell_rise | older | 4.7 | -0.5 | A1 to Y (negative_unate) [6][5], 10 ns, 126.8 fF | +10.9 | B1 to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| cell_fall | study | 25.9 | -99.1 | B1 to Y (negative_unate) [6][0], 10 ns, 0.5 fF | -12.6 | B1 to Y (negative_unate) [5][6], 3.162 ns, 383.8 fF |
| cell_fall | older | 1.6 | -0.7 | B1 to Y (negative_unate) [0][5], 0.01 ns, 126.8 fF | +9.5 | B1 to Y (negative_unate) [5][0], 3.162 ns, 0.5 fF |
| rise_transition | study | 16.5 | -44.9 | A1 to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | +2.4 | A1 to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| rise_transition | older | 5.1 | -0.4 | A1 to Y (negative_unate) [6][4], 10 ns, 41.91 fF | +21.3 | A1 to Y (negative_unate) [2][0], 0.1 ns, 0.5 fF |
| fall_transition | study | 20.6 | -48.5 | A2 to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF | +0.0 | B1 to Y (negative_unate) [3][0], 0.3162 ns, 0.5 fF |
| fall_transition | older | 1.4 | -1.6 | A1 to Y (negative_unate) [6][5], 10 ns, 126.8 fF | +18.7 | B1 to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF |

### mux2i_1

| table | set-up | median % | most negative % | at | most positive % | at |
|---|---|---|---|---|---|---|
| cell_rise | study | 14.2 | -67.4 | S to Y (positive_unate) [6][0], 10 ns, 0.5 fF | +4.3 | A0 to Y (negative_unate) [6][2], 10 ns, 3.688 fF |
| cell_rise | older | 10.6 | -20.3 | S to Y (positive_unate) [6][0], 10 ns, 0.5 fF | +32.5 | S to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF |
| cell_fall | study | 33.8 | -69.5 | A1 to Y (negative_unate) [6][0], 10 ns, 0.5 fF | +22.0 | S to Y (positive_unate) [6][0], 10 ns, 0.5 fF |
| cell_fall | older | 6.8 | -12.9 | A0 to Y (negative_unate) [6][0], 10 ns, 0.5 fF | +57.2 | S to Y (positive_unate) [6][0], 10 ns, 0.5 fF |
| rise_transition | study | 13.6 | -37.7 | S to Y (positive_unate) [0][0], 0.01 ns, 0.5 fF | +20.8 | A0 to Y (negative_unate) [5][0], 3.162 ns, 0.5 fF |
| rise_transition | older | 12.8 | -4.6 | S to Y (negative_unate) [6][2], 10 ns, 3.688 fF | +58.0 | A1 to Y (negative_unate) [5][0], 3.162 ns, 0.5 fF |
| fall_transition | study | 33.2 | -53.4 | S to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | +20.4 | A0 to Y (negative_unate) [5][0], 3.162 ns, 0.5 fF |
| fall_transition | older | 7.4 | -9.9 | S to Y (positive_unate) [5][6], 3.162 ns, 200.7 fF | +51.0 | A0 to Y (negative_unate) [6][0], 10 ns, 0.5 fF |

### o21ai_4

| table | set-up | median % | most negative % | at | most positive % | at |
|---|---|---|---|---|---|---|
| cell_rise | study | 23.4 | -45.9 | B1 to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | -6.0 | B1 to Y (negative_unate) [6][4], 10 ns, 62.05 fF |
| cell_rise | older | 2.8 | -6.3 | A2 to Y (negative_unate) [1][6], 0.03162 ns, 691.2 fF | +8.3 | B1 to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| cell_fall | study | 31.1 | -78.1 | A2 to Y (negative_unate) [6][0], 10 ns, 0.5 fF | -18.1 | A2 to Y (negative_unate) [6][6], 10 ns, 691.2 fF |
| cell_fall | older | 3.9 | +0.5 | A2 to Y (negative_unate) [1][6], 0.03162 ns, 691.2 fF | +22.3 | A2 to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| rise_transition | study | 26.1 | -48.7 | A2 to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | +0.8 | B1 to Y (negative_unate) [4][0], 1 ns, 0.5 fF |
| rise_transition | older | 5.0 | -6.1 | A2 to Y (negative_unate) [3][6], 0.3162 ns, 691.2 fF | +18.9 | B1 to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF |
| fall_transition | study | 29.8 | -55.8 | A2 to Y (negative_unate) [0][0], 0.01 ns, 0.5 fF | -2.2 | A2 to Y (negative_unate) [6][0], 10 ns, 0.5 fF |
| fall_transition | older | 4.2 | -1.1 | A2 to Y (negative_unate) [6][6], 10 ns, 691.2 fF | +30.9 | A2 to Y (negative_unate) [1][0], 0.03162 ns, 0.5 fF |

## Side states

| cell | arc | side states simulated |
|---|---|---|
| buf_8 | A to X (positive_unate) | none |
| clkinv_4 | A to Y (negative_unate) | none |
| nand3_1 | A to Y (negative_unate) | B = 1, C = 1 |
| nand3_1 | B to Y (negative_unate) | A = 1, C = 1 |
| nand3_1 | C to Y (negative_unate) | A = 1, B = 1 |
| a21oi_2 | A1 to Y (negative_unate) | A2 = 1, B1 = 0 |
| a21oi_2 | A2 to Y (negative_unate) | A1 = 1, B1 = 0 |
| a21oi_2 | B1 to Y (negative_unate) | A1 = 0, A2 = 0; A1 = 0, A2 = 1; A1 = 1, A2 = 0 |
| mux2i_1 | A0 to Y (negative_unate) | A1 = 0, S = 0; A1 = 1, S = 0 |
| mux2i_1 | A1 to Y (negative_unate) | A0 = 0, S = 1; A0 = 1, S = 1 |
| mux2i_1 | S to Y (negative_unate) | A0 = 0, A1 = 1 |
| mux2i_1 | S to Y (positive_unate) | A0 = 1, A1 = 0 |
| o21ai_4 | A1 to Y (negative_unate) | A2 = 0, B1 = 1 |
| o21ai_4 | A2 to Y (negative_unate) | A1 = 0, B1 = 1 |
| o21ai_4 | B1 to Y (negative_unate) | A1 = 0, A2 = 1; A1 = 1, A2 = 0; A1 = 1, A2 = 1 |
