# Ipmor

Ipmor is a study of interconnect model order reduction for a sky130_fd_sc_hd design at a reduced supply (ss_100C_1v40). Small multi-port RC networks are drawn from a net definition, extracted with OpenRCX, reduced, realised as SPICE subcircuits of capacitors and VCCS elements, and played back in ngspice with transistor-level drivers. Each reduced model is judged against the full extracted network driven by the same transistor cells, and the study reports the lowest order at which stage delay, wire delay and slew stay within 5% or 2 ps.

This release builds the method end to end on two nets and six driver cells: the readout bus bus4 and the local supply mesh mesh6, each reduced by PRIMA, SVDMOR and DeMOR beside the Elmore baseline. The order of each method is chosen with sky130_fd_sc_hd__buf_8, and the chosen model is then played on the check set with each of buf_8, clkinv_4, nand3_1, a21oi_2, mux2i_1 and o21ai_4. A third net, mesh_large, compares PRIMA and DeMOR with the paper's power-grid result and gates nothing. The other corners and parts of the design stand in `signoff/pending` under `unbuilt:` keys.

## Commands

On a fresh machine with the tools below on PATH and the sky130A PDK in `$PDK_ROOT`:

```
make study              # set up, then the bus4 study at ss_100C_1v40 with PRIMA and buf_8
make study NET=mesh6     # the same for the supply mesh
make study NET=bus4 METHOD=svdmor   # svdmor, demor or elmore in place of prima
make compare             # PRIMA and DeMOR on mesh_large with ideal current pulses
make drivers             # the fitted drivers: slew-by-load grid, port fits and held-back points
make bench               # the bus and mesh benches on the check set
make test                # set up, then pytest and signoff run signoff/ipmor.toml
```

Each sets up a virtual environment in `.venv` and builds what it needs under `build/`, and a stage draws and extracts only the nets that it reads. `JOBS=N` sets the number of ngspice workers (default: the cores that the process may run on, which `taskset` narrows), which is capped at one worker for each 2 GB of memory. Every long stage prints a line as each of its ngspice sessions ends. The tests that need the kit, a tool or the built nets carry the marker `flow`, so `.venv/bin/python -m pytest -m "not flow"` runs the unit layer alone in about half a minute on two cores.

The long stages took these times in runs from a clean clone with an empty cache on 2026-12-21: `make study` pinned to three cores at commit d6e7ffa, `.ci/run` pinned to two cores at commit 21a1211, `make compare` and `ipmor kit` pinned to six cores at commit 2ed0e5f beside a CI run on the other two, `ipmor drivers` pinned to six cores at commit 969fd4f, whose figures are those of the committed drivers file, and the drivers bench pinned to two cores at commit d14a541. The studies of the other methods and the benches were timed on 2026-12-20 at the commits named.

| stage | cores | time | run |
|---|---|---|---|
| set-up of `.venv` | 3 | 74 s | `make study` at d6e7ffa |
| draw and extract bus4 and mesh6 | 3 | 10 s | `make study` at d6e7ffa |
| corner | 3 | 6 min 12 s | `make study` at d6e7ffa |
| corner | 2 | 7 min 16 s | `.ci/run` at 21a1211 |
| study bus4, PRIMA | 3 | 25 min 47 s | `make study` at d6e7ffa |
| study bus4, PRIMA | 8 | 21.8 min | `ipmor study bus4` at b44ed84 |
| study bus4, SVDMOR | 8 | 30.8 min | `ipmor study bus4 --method svdmor` at 9331af7 |
| study bus4, DeMOR | 8 | 4.6 min | `ipmor study bus4 --method demor` at 9331af7 |
| draw and extract mesh_large | 2 | 50 s | `.ci/run` at 21a1211 |
| compare mesh_large | 6 | 50 s | `make compare` at 2ed0e5f |
| kit, 4116 runs | 6 | 7 min 9 s | `ipmor kit ss_100C_1v40` at 2ed0e5f |
| drivers, 8,320 cell runs and 1,488 bus4 stimuli with the cells | 6 | 24 min 14 s | `ipmor drivers ss_100C_1v40` at 969fd4f |
| drivers bench, nand3_1, 289 runs | 2 | 1 min 35 s | `ipmor bench drivers` at d14a541 |
| pytest | 2 | 3 min 16 s | `.ci/run` at 21a1211 |
| bus and mesh benches side by side | 2 | 12 min 57 s | `ipmor bench bus` and `mesh` at da5ab09 |
| `signoff run`, spec rows | 2 | 15 min 11 s | `.ci/run` at 21a1211 |
| `signoff run`, faults | 2 | 3 min 13 s | `.ci/run` at 21a1211 |
| `.ci/run` whole | 2 | 31 min 14 s | `.ci/run` at 21a1211 |

To study another net, write its definition to `nets/NAME.toml` in the form of `nets/bus4.toml` (a bus: wires, a driver and receivers on each) or `nets/mesh6.toml` (a mesh: rails, straps, pads and taps) and run `make study NET=NAME`. The net is drawn and extracted, the corner's time steps are chosen again with the net among bus4 and mesh6, and the study runs on it. A bus of other than four wires has no random part and no fixed case in its stimulus sets, because the generator draws them for four wires only.

## Tools

| tool | used for |
|---|---|
| Magic | reads the DEF, runs DRC, saves `nets/NAME.mag`, writes the GDS and the lumped capacitance |
| OpenROAD (OpenRCX) | extraction with the kit's rules `rules.openrcx.sky130A.max.calibre` |
| ngspice | every play-back, with KLU, one thread per run and ngspice's default mode (each run folder's `.spiceinit` selects no compatibility mode, so the kit's spinit with `ngbehavior=hsa` is not read) |
| signoff | the project's sign-off; `make test` ends with `signoff run signoff/ipmor.toml` |

Only a last line of `SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `.ci/run` prints.

## Stages

Every stage reads files written by the stage before it, so each can be rerun alone.

| stage | command | writes |
|---|---|---|
| draw | `ipmor draw NET` | `build/nets/NET.def`, `nets/NET.mag`, `build/nets/NET.gds`, Magic's lumped netlist |
| extract | `ipmor extract NET` | `build/nets/NET/max.spef`, `build/nets/NET/capacitance.json` |
| corner | `ipmor corner ss_100C_1v40 --net bus4 --net mesh6` | `build/corners/ss_100C_1v40.json`: thresholds, slew derate, receiver capacitances, driver tables, maximum time step and the nets it was chosen on |
| reference | `ipmor reference NET` | `build/nets/NET/max.spice`, a viewing aid: the study and the benches write the same netlist into each run folder |
| study | `ipmor study NET --method prima` | `models/ss_100C_1v40/NET/prima.toml`, `reports/NET-prima.md`, `build/study/ss_100C_1v40/NET-prima.csv` |
| compare | `ipmor compare mesh_large` | `reports/mesh_large.md` |
| kit | `ipmor kit ss_100C_1v40` | `models/ss_100C_1v40/kit.toml`, `reports/kit-ss_100C_1v40.md` |
| drivers | `ipmor drivers ss_100C_1v40` | `models/ss_100C_1v40/drivers.toml`, `reports/drivers-ss_100C_1v40.md` |
| bench | `ipmor bench bus`, `mesh`, `bus_quick`, `mesh_quick`, `kit`, `drivers` | `name = value` lines for signoff |

The corner stage reads the kit Liberty once. For each input slew of the selection sets, its maximum time step is the largest of 16, 8, 4, 2, 1, 0.5 and 0.25 ps at which halving the step moves no reference delay of any net it is given at that slew by more than 0.05% (with the 40 ps floor of the error measure). The ladder plays the victim kinds and mixed patterns of a bus (42 stimuli of bus4) and the tap patterns of a mesh, which cover every index point, and not the neighbour combinations or the random part, which would multiply its runs on a bus by about seven. A stimulus between two of those slews takes the smaller of their two steps. The corner file names the nets, and a stage refuses a net that is not among them. The corner file also records the state of each driver cell: its switching input (the first in pin order), the side-input levels that make the output follow it, and for mux2i_1 the level of A1 that simulation found slower, with the edge and point at which it was decided.

The study plays the models of a method on the selection set with buf_8 in order of increasing order until one meets the bound on every figure, and plays that model once on the check set with each of the six driver cells. A model that meets the check set with every cell is written to `models/CORNER/NET/METHOD.toml` with its settings, its order, the driver cell that chose it, the selection errors and the check errors per cell. A model that misses the check set is not written, and the net and method stand on `signoff/pending` under `study:NET:METHOD` with the measured error, because choosing another order on the check set would end its use as unseen data. The benches rebuild exactly the written models and gate each on the check set, with buf_8 on the whole set and with each other cell on a fixed share of it (every fourth stimulus, taken down the diagonal of each run of four, which holds every bus kind and both edges and slews of every mesh pattern, less every other stimulus of the random part among them). The quick benches play buf_8 alone.

## The net bus4

Four met2 wires of 2.5 mm, 0.14 um wide at a 0.28 um pitch, run west to east over met1 supply rails that cross under them every 2.72 um. The DEF is written from `nets/bus4.toml` with path points 50 um apart, so OpenRCX keeps 51 nodes per wire.

| port | role | position |
|---|---|---|
| busN_drv | driver (output of the driver cell) | west end |
| busN_mid | receiver (dfxtp_1 D) | 1.25 mm |
| busN_far | receiver (dfxtp_1 D) | 2.5 mm |

Receivers are capacitors of the kit Liberty's rise or fall capacitance of sky130_fd_sc_hd__dfxtp_1 pin D, taken by the edge of their wire, which behind an inverting cell is the opposite of the driver input's edge.

## The net mesh6

mesh6 is the VPWR net of a block 3000 um by 109 um. Six met1 rails, 0.48 um wide and 21.76 um (eight cell rows) apart, run west to east under six met4 straps, 1.6 um wide and 600 um apart, which reach 5 um past the outer rails. Every one of the 36 crossings carries a via stack of the kit's tech LEF vias M1M2_PR, M2M3_PR and M3M4_PR, with a short met3 patch because a lone via landing is below the met3 minimum area. Two pads on met4, at diagonal strap ends, are tied to the ideal supply. Sixteen taps sit on the four inner rails midway between straps. Every tap is the VPWR and VPB pin of a driver cell (buf_8 in the selection set, each of the six cells in turn on the check set) whose output drives 100 fF and whose VGND is the ideal ground. A side input held high is tied to the tap as well. The DEF path points are at most 25 um apart.

| port | role | position (um) |
|---|---|---|
| pad0 | pad, met4, tied to VDD | (0, 113.8) |
| pad1 | pad, met4, tied to VDD | (3000, -5) |
| tap0 to tap3 | tap, met1 | x = 300, 900, 2100, 2700 at y = 21.76 |
| tap4 to tap7 | tap, met1 | the same x at y = 43.52 |
| tap8 to tap11 | tap, met1 | the same x at y = 65.28 |
| tap12 to tap15 | tap, met1 | the same x at y = 87.04 |

A regular route in DEF takes its layer's default width, so each rail and strap names a nondefault rule of its width (`met1_w480`, `met4_w1600`) in the DEF's NONDEFAULTRULES section, which lists every routing layer. Magic's DEF reader honours the rule and draws the rails at 0.48 um and the straps at 1.6 um, so its DRC judges the drawn widths. OpenRCX stores the width, but the kit's rules files hold one width per layer (met1 0.14 um) with neither a width term for resistance nor an area term for capacitance. The mesh's net file therefore sets `resistance = "tech_lef"`, and OpenRCX takes the resistance of its wires from the max tech LEF's sheet resistance and drawn width (met1 0.145 Ohm per square, met4 0.056), while the capacitance stays that of the rules. Each 25 um segment of a rail is 7.70 Ohm, 0.145 Ohm per square over 25.48 um by 0.48 um, because OpenRCX counts half a width past both ends of every segment. The bus keeps the rules' resistance, because its wires are of minimum width.

OpenRCX orders the wires of a net into a tree and drops every segment that closes a loop, without a warning. The DEF therefore holds the mesh as twelve loop-free regular nets, one per rail with its via stacks and one per strap, and each crossing carries one pin on each of its two nets. Both readers join those two pins into one node, tie the pads to the reference terminal, and keep the taps as ports. The joined net has 838 free nodes and 862 resistors. Magic's lumped capacitance of the wide wires (2172.4 fF) is 16.7% above OpenRCX's total (1861.6 fF), past the 15% bound, because the rules have no area term, and the miss stands on the pending list.

Drawn at its widths, the earlier mesh6 (straps 100 um apart) drooped 38.3 mV (2.74% of VDD) with all sixteen taps switching on a 10 ps input, below the 5% to 10% budget. The strap pitch was chosen again at fixed rail and strap widths: 400 um gave 5.51%, 500 um 6.27% and 600 um 6.95% in one-off runs with path points 10 um apart (`ipmor draw` and `ipmor extract` of variants, played by the reference session), and 600 um with points 25 um apart gave 6.82%. In the study's reference (`ipmor study mesh6`, commit bc89da2), the peak droop with all sixteen taps switching on a rising input of 10 ps is 95.4 mV (6.82% of VDD) at tap10, within the budget, and a model with an ideal supply misses the delay row of the check set (tests/test_mesh.py).

## The net mesh_large

mesh_large is written by `nets/mesh_large.py` in the style of mesh6, with its widths drawn and its resistance from the tech LEF: 30 met1 rails 0.48 um wide and 10.88 um apart under 30 met4 straps 1.6 um wide and 20 um apart, a via stack at each of the 900 crossings, four pads at the corner strap ends, and 48 taps between straps on eight rails. It extracts to 5366 free nodes, and Magic's lumped capacitance lies 0.04% above OpenRCX's total. Its net file says `gated = false`: it is played back with ideal current pulses at the taps, as in the paper, never with transistor cells and never in a bench, and no model of it is written.

## Driver cells and the kit's tables

The six driver cells come from the kit's plain SPICE netlists with the corner header of the combined models. `ipmor kit` drives each cell at every point of every delay and transition table of every arc in the kit Liberty of the corner, with a linear ramp of the table's input transition (by the header's slew thresholds and derate) and a lumped load of the table's capacitance, in the slowest side state that the cell's function allows. A cell whose median absolute error over its delay tables or over its transition tables misses 25% is left out of `models/ss_100C_1v40/kit.toml` and stands on `signoff/pending` as `kit:CELL`. The same decks run with the kit's older ngspice models (section ss) and each cell's layout extracted by Magic with resistance, which gates nothing. The kit bench plays every table point of the written cells again and prints the worst cell medians for the rows kit_delay and kit_slew.

| cell | study set-up delay % | transition % | older models with extracted layouts delay % | transition % | written |
|---|---|---|---|---|---|
| buf_8 | 27.6 | 28.4 | 1.8 | 5.0 | no |
| clkinv_4 | 17.6 | 17.0 | 3.3 | 3.2 | yes |
| nand3_1 | 24.6 | 21.1 | 7.7 | 8.2 | yes |
| a21oi_2 | 21.5 | 18.2 | 3.4 | 3.5 | yes |
| mux2i_1 | 26.1 | 18.4 | 7.4 | 9.1 | no |
| o21ai_4 | 28.5 | 26.9 | 3.1 | 4.7 | no |

The figures are median absolute errors from `ipmor kit ss_100C_1v40` at commit 83fab2c (`reports/kit-ss_100C_1v40.md`). In the study set-up ngspice is faster than the tables, and with the older models and extracted layouts every cell comes within 9.1%, so the offset lies in the device models and netlists of the study set-up, not in the decks. A cell left out of the kit list still drives the study and the benches, because the reference and the models are played with the same transistor cells.

## Fitted drivers

A fitted driver is a Thevenin source that ramps from one rail to the other, starting t0 after the input crosses its threshold and lasting t_r, behind a resistance R_d. `ipmor drivers` simulates each of the six cells with its switching input in the corner file's side state at sixteen input slews (five a decade from 10 ps to 10 ns) and at four loads a decade from 0.5 fF to the first knot above both the cell's max_capacitance and the largest driver-side load of the corner's nets (5 pF for buf_8, 2.81 pF for clkinv_4 and 889 fF for the four small cells), both output edges. Each run's window is three times the kit table's delay plus transition at its point, taken on in a straight line past the table. The 20%, 50% and 80% crossings of the output and the supply current are kept per point. R_d of a slew is solved at its largest load, and at any point between knots the three crossings are interpolated bilinearly in linear slew and load, R_d linearly in slew, and t0 and t_r are solved so that the source into the load meets the 50% crossing and the 20% to 80% time exactly. The source's response into a capacitance or a pi is computed in closed form from the load's modes (`ipmor/source.py`).

Every driver port of bus4 is trained on its own pi, which matches the first three moments of the port's driving-point admittance (O'Brien and Savarino, through `moment`) with the receivers' pin capacitance on. The cell drives the pi at the sixteen slews, and (t0, t_r, R_d) are fitted by least squares on the 50% crossing and 20% to 80% time at both nodes, each residual over max(value, 40 ps). Between slews the fitted sources' crossings at the near node are interpolated and the source is solved there. A quiet cell holds its wire through its holding resistance, the resistance of its output pushed 2% of the swing off its rail (an operating point in ngspice, 351 Ohm for buf_8 to 14.8 kOhm for mux2i_1), and a quiet source holds its rail through the same resistance. Each port's pi is built twice, with the other driver ports grounded and with them held through that resistance. Both are trained, both sets of sources are played on the full bus4 at the sixteen training slews, and the form with the smaller worst error there is kept. The strong cells keep the grounded pi and the four small cells the held one, because behind a weak holder a quiet neighbour moves with the victim, and with grounded neighbours their sources miss the bus at the training slews by 12.2% to 38.3% (nand3_1 14.9%).

The held-back points, which no fit and no choice of form saw, are the midpoint of every cell of the lumped grid in both axes, the fifteen midpoint slews on each port's pi (near and far node), and the full extracted bus4 with the fitted source at every driver port against the transistor cells, each wire switching alone with its neighbours quiet, both edges, at the midpoint slews, at every receiver. The held-back bus4 figures of two earlier forms were seen before the choice of form was built (Design review cases, B9). A cell whose worst held-back delay or slew error of any kind misses 5% or 2 ps is left out of `models/ss_100C_1v40/drivers.toml` and stands on `signoff/pending` as `drivers:CELL`, and so is a cell that the kit list leaves out.

| cell | lumped delay % | slew % | pi delay % | slew % | bus4 delay % | slew % | port pi | written |
|---|---|---|---|---|---|---|---|---|
| buf_8 | 1.35 | 1.29 | 3.64 | 4.40 | 4.00 | 4.11 | grounded | no, not in the kit list |
| clkinv_4 | 1.84 | 1.99 | 3.51 | 4.99 | 3.75 | 5.21 | grounded | no |
| nand3_1 | 2.38 | 1.94 | 3.95 | 2.18 | 4.71 | 3.08 | held | yes |
| a21oi_2 | 1.94 | 1.56 | 3.36 | 2.21 | 7.95 | 8.67 | held | no |
| mux2i_1 | 2.70 | 1.58 | 3.59 | 1.97 | 7.28 | 9.32 | held | no, not in the kit list |
| o21ai_4 | 1.80 | 1.14 | 3.90 | 2.84 | 7.72 | 6.08 | held | no, not in the kit list |

These figures hold in ngspice's default mode. Under the kit's spinit (`ngbehavior=hsa`) the cells' rising edges are slower, and the written nand3_1 driver fails the 5% bound on the full bus4 at held-back slews.

The figures are worst held-back errors from `ipmor drivers ss_100C_1v40` at commit 26696e5 (`reports/drivers-ss_100C_1v40.md`, which gives the points, the training errors, the pis and the choice of each cell). The lumped grid meets the bound for every cell, and so do the port pis. The full bus4 is where the form falls short, and the figure that misses of every cell that misses there is worst at one of the two fastest midpoint slews (12.92 ps and 20.48 ps). The drivers bench plays every eighth lumped held-back point, the midpoint slews on every port's pi and bus0 and bus1 of the full bus4 (bus2 and bus3 mirror them) for every written cell, and prints the worst delay and slew errors for the rows driver_delay and driver_slew. It fails when no cell is written. The bus and mesh gates always use the transistor cells, so a cell left out here leaves them unchanged.

## Model path

The SPEF is read into a network (`ipmor/spef.py`), whose MNA matrices (`ipmor/network.py`) have every port in impedance form. Supply nets of the net definition and the pads of a mesh are the reference. A coupling capacitor that OpenRCX lists under both of its nets is one element, and each net's summed capacitance must equal its `*D_NET` total. The methods are registered in `ipmor/reduce/methods.py`, each with its build function, its settings and the order in which the study sweeps them. PRIMA (`ipmor/reduce/prima.py`) builds a block Krylov space at s0 = 0 and projects the bare network onto it. Every solve of (G + sC)M = B goes through `moment` in `ipmor/network.py`, the Krylov blocks of every method and the transfer matrices of SVDMOR and DeMOR included. On a net with floating wires `moment` solves the bordered system [G + sC, CN; N'C, 0][M; Y] = [B; 0], which is G on the part of the net that is C-orthogonal to the constant modes N, so each Krylov space holds the block moments of that remainder exactly. No termination is used. The mesh has a DC path through its pads and no border. A model is one or more blocks, each naming the ports that it takes current from and the ports whose voltage it adds to. Each block is realised in the eigenbasis of its pencil with one capacitor and one conductance per state, and every port has one sense node into which each block that drives it adds its output (`ipmor/realise.py`).

The reference netlist (`ipmor/reference.py`) turns the SPEF into SPICE line by line and shares no code with the model path.

## Methods

| method | module | settings | order |
|---|---|---|---|
| Elmore | `ipmor/reduce/elmore.py` | none | no model |
| PRIMA | `ipmor/reduce/prima.py` | block moments m | shared states plus the remainder's |
| SVDMOR | `ipmor/reduce/svdmor.py` | rank k, block moments m, point (dc or sr) | shared states plus the remainder's |
| DeMOR | `ipmor/reduce/demor.py` | threshold, block moments m, point (dc or sr) | shared states plus the largest submodel |

A bus wire has no DC path to the reference, so G of bus4 has one constant mode per wire. These modes form one shared block with C = N'CN, G = 0 and the full port map, and each method reduces only the part of its Krylov space that is C-orthogonal to them (`ipmor/reduce/shared.py`). A column is dropped only when less than 1e-10 of its own norm is left after it is made orthogonal to the columns before it. PRIMA at m = 1 on bus4 keeps 4 + 12 states and at m = 2 4 + 24. The mesh has no constant mode and no shared block.

SVDMOR takes apart the transfer matrix at one point: the DC moment B'G⁻¹B of the part of the net that is C-orthogonal to its constant modes (`dc`), or, on a bus, the bare net at s_r = 1/tau (`sr`), where tau is the largest Elmore delay to any port with every driver port grounded (`ipmor/reduce/transfer.py`). It keeps the k largest singular values, with k raised to the end of a group of values within a part in a million, runs PRIMA on the input B V_k, and maps the ports of the reduced block by V_k V_k', so the model is a congruence and passive. The study sweeps every rank group with m = 1 to 4, at both points on bus4 and at DC on mesh6, in order of increasing model order.

DeMOR takes the relative gain array of the same transfer matrix, scales each entry to |λ| or 1/|λ|, and gives each output its own submodel, projected onto the Krylov space of the inputs whose scaled entry reaches the threshold. Each submodel keeps every input and only its own output, so the combined model has L ≠ B and its passivity is judged on the whole frequency axis (`passivity` in `ipmor/reduce/demor.py`). K = ΣL̃ᵀC̃⁻¹B̃ over the blocks must be symmetric to 1e-9 of its largest entry, the symmetric part of the 1/ω² term ΣL̃ᵀC̃⁻¹G̃C̃⁻¹B̃ must be positive semidefinite, and the Hermitian part of Z̃(jω) must have no negative eigenvalue on a sweep from a tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. The study judges every model of every method this way and writes only a passive one.

The Elmore baseline takes the wire delay at each receiver from the first moment of the transfer from its driver port, with that port forced and the other driver ports grounded, and the receiver slew from the driver pin's slew and the root of the second central moment times ln 4, added in quadrature. It is compared with the reference on the check set (`ipmor study bus4 --method elmore`, `reports/bus4-elmore.md`).

## Stimuli and error

Every set plays each kind of pattern at two input slews, and the kinds together span the driver's input-slew index, 10 ps to 10 ns for every driver cell (`ipmor/stimuli.py`). The bus kinds are single victims with quiet, same-direction and opposite neighbours, which drive the even wires rising and the odd wires falling at their first slew and the reverse at their second, and the mixed patterns, the rows of a covering array of strength two. Every pair of wires sees each of the nine pairs of rise, fall and quiet at least once in a set, and a set that lacks one is refused.

The bus selection set also plays every wire as victim on both edges with every combination of its neighbours' edges (quiet, same or opposite on each side, three combinations for an edge wire and nine for an inner one), the other wires quiet, at all seven index points. A set that lacks one combination at one index point is refused. On bus4 these are 336 combinations but 252 stimuli, because a victim with an opposite neighbour is that neighbour's victim too, and 31 of them are already victim or mixed stimuli of the set. Such a stimulus is named after its victim, its edge and its neighbours' letters (`sel_w1_rise_qo_1000ps`: the left neighbour quiet and the right one opposite).

Both bus sets end with a fixed random part of 48 stimuli: each wire's edge drawn from rise, fall and quiet with at least one wire switching, and the slew log-uniform over 10 ps to 10 ns in whole picoseconds. The lists were drawn once by `python -m ipmor.draws` from a seed of each set, are written out in `ipmor/stimuli.py` between the generator's marker lines, and are never drawn at run time. A draw that lands on an index point or a midpoint, on an earlier draw, or on a fixed case is drawn again, so no random stimulus is another stimulus of either set. The check set then ends with its fixed case, rise quiet fall rise at 1922 ps (`chk_case0_rqfr_1922ps`), an unseen stimulus on which the bus4 PRIMA model of order 16 missed by 18.5% in slew at bus3_far (fifth review W6). The random parts and the case are drawn for four wires, so a bus of another width has neither until the generator draws for it.

| set | use | bus4 | mesh6 |
|---|---|---|---|
| selection | chooses the lowest passing order | 311 stimuli: the victim kinds at the index points (quiet 10 ps and 316 ps, same 31.6 ps and 1 ns, opposite 100 ps and 3.16 ns) and the mixed patterns at 316 ps and 10 ns, 42 in all; 221 further neighbour combinations; the random part of 48 | 16 stimuli: all taps, the quadrant of tap0, alternate taps and the single tap9, both edges, each pattern at two index points from 10 ps to 10 ns |
| check | gates the written models in signoff, never chooses | 91 stimuli: the victim kinds and mixed patterns at the geometric midpoints (quiet 17.8 ps and 562 ps, same and opposite 56 ps and 1.78 ns, mixed 178 ps and 5.62 ns), 42 in all; the random part of 48; the case | 16 stimuli: the quadrant of tap15, the diagonal, every third tap and the single corner tap3, both edges, each at two midpoints from 17.8 ps to 5.62 ns |
| quick | the quick benches and the planted faults | 16 of the check set: the mixed patterns at 5.62 ns, the opposite neighbours at 1.78 ns and three mixed patterns at 178 ps | the whole check set |

The other five cells' share of the bus4 check set holds 17 stimuli: 10 of the 42, 6 of the random part and the case. With all 12 random stimuli of the quarter (23 stimuli a cell), the bus and mesh benches took 943 s side by side on two cores with an empty cache (commit 4338f78), past their 15 minutes, so only the five cells' share was cut, and buf_8 keeps the whole set. In the selection set, `sel_mixed6_316ps` repeats the single victim `sel_w1_rise_quiet_316ps`, as in the earlier set. An ngspice session plays at most 16 stimuli, so a longer list is cut into near-equal parts that run on the workers side by side and are joined again.

Each stimulus runs for a window after its last input crossing that holds its slowest edge: the driving cell's delay and output transition from its Liberty tables at the next index point up in slew and in load, plus 2 ns. The load is the wire's total capacitance with its receivers (bus4 about 0.57 pF), with the coupling to each neighbour that switches the other way added once more, or the tap load (mesh6, 100 fF). A load past the last index point, such as a bus wire behind nand3_1, mux2i_1 or a21oi_2, goes on in a straight line from the last interval of the table. The longest window on bus4 is 10.45 ns behind buf_8 and 86.2 ns behind mux2i_1, and a stimulus whose window is shorter than its edge needs is refused.

Behind an inverting cell the driver pin and the receivers switch on the opposite edge to the input, and they are measured on that edge.

Input slews are Liberty values (20% to 80% with a derate of 1). On the bus, stage delay runs from the driver input to a receiver, and wire delay from the driver output to a receiver. On the mesh, stage delay and slew are taken at the output of every switching tap driver, and the peak droop (VDD less the lowest tap voltage in the window) at every tap. Quiet tap drivers hold their input low. Error at one point is |model − reference| / max(|reference|, 40 ps), and droop error is |model − reference| / max(reference droop, 2% of VDD).

## Results

Each sweep is in `reports/NET-METHOD.md`, which names the run that made it, and each written model in `models/ss_100C_1v40/NET/METHOD.toml`. The studies below ran on 2026-12-20 at the maximum steps per input slew that the corner stage chose (`ipmor study`; bus4 PRIMA at commit b44ed84 and SVDMOR, DeMOR and Elmore at 9331af7 on the stimulus sets above, eight workers each; mesh6 PRIMA at 8fbac8e and SVDMOR at 818d620, four workers each; each report names its run). The order was chosen with buf_8 on the selection set, and the errors are the worst over the check set with each driver cell.

| net | method | written model | order | states | selection delay, slew, wire or droop % | check delay, slew, wire or droop % with buf_8 | worst of the other five cells |
|---|---|---|---|---|---|---|---|
| bus4 | PRIMA | m = 2 | 28 | 28 | 0.03, 0.09, 0.18 | 0.03, 0.09, 0.10 | 0.009, 0.007, 0.027 (clkinv_4) |
| bus4 | SVDMOR | k = 12, m = 2, dc (every port, the PRIMA model) | 28 | 28 | 0.03, 0.09, 0.18 | 0.03, 0.09, 0.10 | 0.009, 0.007, 0.027 |
| bus4 | DeMOR | none: no passive model meets the bound | | | | | |
| mesh6 | PRIMA | m = 2 | 32 | 32 | 0.0003, 0.0007, 0.41 | 0.0003, 0.0001, 0.11 | 0.0039, 0.0032, 0.51 (o21ai_4, clkinv_4) |
| mesh6 | SVDMOR | k = 16, m = 2, dc (every port, the PRIMA model) | 32 | 32 | 0.0003, 0.0007, 0.41 | 0.0003, 0.0001, 0.11 | 0.0039, 0.0032, 0.51 |
| mesh6 | DeMOR | none: no passive model meets the bound | | | | | |

| cell | bus4 PRIMA check delay % | slew % | wire % | mesh6 PRIMA check delay % | slew % | droop % |
|---|---|---|---|---|---|---|
| buf_8 | 0.034 | 0.087 | 0.099 | 0.0003 | 0.0001 | 0.11 |
| clkinv_4 | 0.0090 | 0.0072 | 0.027 | 0.0010 | 0.0004 | 0.51 |
| nand3_1 | 0.0007 | 0.0005 | 0.0050 | below 0.0001 | below 0.0001 | 0.12 |
| a21oi_2 | 0.0023 | 0.0017 | 0.0067 | 0.0015 | 0.0004 | 0.20 |
| mux2i_1 (A1 = 1) | 0.0007 | 0.0006 | 0.0023 | below 0.0001 | below 0.0001 | 0.02 |
| o21ai_4 | 0.0031 | 0.0030 | 0.012 | 0.0039 | 0.0032 | 0.39 |

These runs loaded the receivers behind an inverting cell with the pin capacitance of the driver input's edge, so the rise_capacitance (1.478 fF) and fall_capacitance (1.534 fF) of dfxtp_1 D were swapped there, on a wire of about 570 fF. From commit 969fd4f the receivers take their wire's edge, and the benches play them so.

buf_8, the strongest cell and the one whose output resistance is closest to the wire's, sets every written model's worst error. Behind the weaker cells the driver's own resistance rules the stage, and the same models are four to several hundred times closer to the reference. Each bus4 cell plays 452 points of the check set, 2712 in all.

On bus4, PRIMA at m = 1 (order 16, 4 shared states and 12 of the remainder) meets the screen, the mixed patterns and the random part, and misses the rest of the selection set by 48.94% in delay and 159.66% in wire delay at sel_w1_rise_so_3162ps/bus1_far: bus1 rises at 3.16 ns with bus0 rising beside it and bus2 falling, and the model's far receiver crosses 50% 667 ps after the full net's (2.032 ns against 1.364 ns of stage delay) while its slew is within 0.2%. PRIMA at m = 2 (order 28, 4 + 24) is the lowest passing order of every method. On the check set with buf_8 in a one-off run at commit 9331af7, the order-16 model meets the victim, mixed and random stimuli (4.87% at worst) and misses only the case, by 18.46% in slew at bus3_far (2.622 ns against 3.216 ns). SVDMOR again needs every port. Rank 11 at DC with m = 1 (order 15) misses the screen by 16.25% in slew, and rank 8 with m = 2 and m = 3 and rank 9 with m = 2 (orders 20 to 28) meet the screen and miss the neighbour combinations by 45.5% to 46.3% in delay and 173% to 185% in wire delay. Rank 12 with m = 2 is the PRIMA model of order 28. At s_r the SVDMOR models miss far more, because the constant modes, which the shared block already holds, rule the bare net's transfer matrix there. The lowest DeMOR order that meets the bound is 10 (threshold 0.3 at DC, m = 3, 64 states; 1.89% delay, 2.37% slew, 2.49% wire), and it is not passive: K is asymmetric by 0.105 of its largest entry and the Hermitian part of Z̃(jω) reaches −3.63 Ω at 138 GHz. No DeMOR setting of bus4 is passive, so none is written, and `study:bus4:demor` holds the figures.

On mesh6, PRIMA at m = 1 (order 16) misses the droop row by 12.55% on the all-taps patterns of the screen, and m = 2 (order 32) is the lowest passing order. SVDMOR again needs every port: from rank 9 up its models with m = 2 or more pass the screen and miss the rest of the selection set by 31.6% to 37.0% in droop, and rank 16 with m = 2 is the PRIMA model of order 32. DeMOR at threshold 0.3 meets the bound from order 2 (m = 2, 32 states, 1.88% droop), but no DeMOR model of mesh6 is passive. At order 2 the Hermitian part of Z̃(jω) stays positive on the sweep (0.319 Ω at its lowest) and the 1/ω² term is positive semidefinite, and K is asymmetric by 0.0066 of its largest entry, so the model is refused and `study:mesh6:demor` holds it.

The Elmore baseline misses the bound on the check set of bus4 by far (`reports/bus4-elmore.md`, commit 9331af7): 498.87% in wire delay at chk_random36_rrrr_7388ps/bus1_mid, where all four wires rise together and the measured wire delay is a few picoseconds, and 409.87% in slew at chk_w1_fall_same_56ps/bus1_far, where the neighbours switch with the victim and its coupling does not load it.

On mesh_large with ideal current pulses (`reports/mesh_large.md`, `ipmor compare mesh_large` at commit 2ed0e5f), PRIMA at its least order (m = 1, order 48) and DeMOR at threshold 0.1 (m = 1, order 1, 48 states) are both within 0.04% of the peak droop at every tap, against orders 200 and 24 in the paper. An earlier run at commit 1755e3e, before the corner's steps were chosen per input slew, gave 0.08% and 0.02%. The 5% bound does not separate the two. That DeMOR model is not passive. The comparison gates nothing.

## Open items

`signoff/pending` lists every figure not met yet and every part of the design not built yet. Beside the unbuilt parts, these items are open. No coupling capacitor of bus4 can be flipped with the reference C positive definite and a delay shift past the bound, so the flipped-coupling fault is not caught. Magic's lumped capacitance with its high-capacitance style is about 40% above OpenRCX's total with the kit's max rules on bus4, 16.7% above it on mesh6 and 27.5% above it on a 1.0 um met1 wire, all past the 15% bound, because the rules hold one width per layer and no area term. buf_8, mux2i_1 and o21ai_4 miss the 25% bound against the kit's tables in the study set-up (`kit:CELL`). The fitted drivers of clkinv_4 and a21oi_2 miss 5% on the full bus4 at held-back slews (`drivers:CELL`), so nand3_1 is the one written cell. DeMOR writes no model on either net, because none of its models is passive (`study:bus4:demor`, `study:mesh6:demor`), and the Elmore baseline misses the bus bound (`study:bus4:elmore`). The corner's steps are chosen on the 42 victim and mixed stimuli of bus4, and halving them moves a reference delay of the neighbour combinations by up to 0.139% and of the random part by up to 0.084%, past the ladder's 0.05% (`step:bus4:selection`, one-off run at commit 9331af7).
