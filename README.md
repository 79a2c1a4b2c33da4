# Ipmor

Ipmor is a study of interconnect model order reduction for a sky130_fd_sc_hd design at a reduced supply (ss_100C_1v40). Small multi-port RC networks are drawn from a net definition, extracted with OpenRCX, reduced, realised as SPICE subcircuits of capacitors and VCCS elements, and played back in ngspice with transistor-level drivers. Each reduced model is judged against the full extracted network driven by the same transistor cells, and the study reports the lowest order at which stage delay, wire delay and slew stay within 5% or 2 ps.

This release builds the method end to end on its first net and first cell: the readout bus bus4, reduced by PRIMA, driven by sky130_fd_sc_hd__buf_8. The other nets, methods and cells of the design stand in `signoff/pending` under `unbuilt:` keys.

## Commands

On a fresh machine with the tools below on PATH and the sky130A PDK in `$PDK_ROOT`:

```
make study    # set up, then the bus4 study at ss_100C_1v40 with PRIMA and buf_8
make test     # set up, then pytest and signoff run signoff/ipmor.toml
```

Both set up a virtual environment in `.venv` and build what they need under `build/`. `JOBS=N` sets the number of ngspice workers (default: the core count), which is capped at one worker for each 2 GB of memory.

## Tools

| tool | used for |
|---|---|
| Magic | reads the DEF, runs DRC, saves `nets/NAME.mag`, writes the GDS and the lumped capacitance |
| OpenROAD (OpenRCX) | extraction with the kit's rules `rules.openrcx.sky130A.max.calibre` |
| ngspice | every play-back, with KLU and one thread per run |
| signoff | the project's sign-off; `make test` ends with `signoff run signoff/ipmor.toml` |

Only a last line of `SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `.ci/run` prints.

## Stages

Every stage reads files written by the stage before it, so each can be rerun alone.

| stage | command | writes |
|---|---|---|
| draw | `ipmor draw bus4` | `build/nets/bus4.def`, `nets/bus4.mag`, `build/nets/bus4.gds`, Magic's lumped netlist |
| extract | `ipmor extract bus4` | `build/nets/bus4/max.spef`, `build/nets/bus4/capacitance.json` |
| corner | `ipmor corner ss_100C_1v40` | `build/corners/ss_100C_1v40.json`: thresholds, slew derate, receiver capacitances, driver tables, maximum time step |
| reference | `ipmor reference bus4` | `build/nets/bus4/max.spice` |
| study | `ipmor study bus4 --method prima` | `models/ss_100C_1v40/bus4.toml`, `reports/bus4-prima.md`, `build/study/ss_100C_1v40/results.csv` |
| bench | `ipmor bench bus` | `name = value` lines for signoff |

The corner stage reads the kit Liberty once. Its time step is the largest of 16, 8, 4, 2, 1, 0.5 and 0.25 ps at which halving the step moves no reference delay of bus4 on the selection set by more than 0.05% (with the 40 ps floor of the error measure).

## The net bus4

Four met2 wires of 2.5 mm, 0.14 um wide at a 0.28 um pitch, run west to east over met1 supply rails that cross under them every 2.72 um. The DEF is written from `nets/bus4.toml` with path points 50 um apart, so OpenRCX keeps 51 nodes per wire.

| port | role | position |
|---|---|---|
| busN_drv | driver (buf_8 output) | west end |
| busN_mid | receiver (dfxtp_1 D) | 1.25 mm |
| busN_far | receiver (dfxtp_1 D) | 2.5 mm |

Receivers are capacitors of the kit Liberty's rise or fall capacitance of sky130_fd_sc_hd__dfxtp_1 pin D, taken by the edge of their wire.

## Model path

The SPEF is read into a network (`ipmor/spef.py`), whose MNA matrices (`ipmor/network.py`) have every port in impedance form. A coupling capacitor that OpenRCX lists under both of its nets is one element, and each net's summed capacitance must equal its `*D_NET` total. PRIMA (`ipmor/reduce/prima.py`) builds a block Krylov space at s0 = 0 on the network terminated by 1 kOhm at each driver port, and projects the bare network onto it. Every solve of (G + sC)M = B goes through `moment` in `ipmor/network.py`. The model is realised in the eigenbasis of its reduced pencil with one capacitor and one conductance per state (`ipmor/realise.py`).

The reference netlist (`ipmor/reference.py`) turns the SPEF into SPICE line by line and shares no code with the model path.

## Stimuli and error

| set | use | bus stimuli |
|---|---|---|
| selection | chooses the lowest passing order | every wire as victim on both edges at input slews of 100 ps and 316 ps with quiet neighbours, with opposite neighbours at 31.6 ps and with same-direction neighbours at 1 ns |
| check | gates the written model in signoff | every wire as victim on both edges at 56 ps and 178 ps with quiet neighbours, and with opposite neighbours at 562 ps |

Input slews are Liberty values (20% to 80% with a derate of 1). Stage delay runs from the driver input to a receiver, and wire delay from the driver output to a receiver. Error at one point is |model − reference| / max(|reference|, 40 ps).

## Results

The order sweep is in `reports/bus4-prima.md`, which names the run that made it. The written model is `models/ss_100C_1v40/bus4.toml`. The check-set figures below were printed by the bus bench in `signoff run signoff/ipmor.toml`, run by `.ci/run` on a clean clone at commit 8e09688 on 2026-12-19, on two cores.

| net | method | order | states | VCCS | delay error % | slew error % | wire delay error % | speedup |
|---|---|---|---|---|---|---|---|---|
| bus4 | PRIMA, m = 2 | 24 | 24 | 588 | 0.0135 | 0.0219 | 0.1184 | 2.27 |

The full network has 204 nodes, 200 resistors and 501 capacitors. Speedup is the ngspice transient time of the full network over that of the model, both driven by ideal ramps at the driver ports, with the recorded 8 ps maximum step.

## Open items

`signoff/pending` lists every figure not met yet and every part of the design not built yet. Two items are open in this release. No coupling capacitor of bus4 can be flipped with the reference C positive definite and a delay shift past the bound, so the flipped-coupling fault is not caught. Magic's lumped capacitance with its high-capacitance style is about 40% above OpenRCX's total with the kit's max rules, past the 15% bound.
