# Design review findings in the project

The design review of the architecture found R1 to R17. The table gives, for each, the test, run or file of this project that covers it, or the part that will cover it where it is not built yet.

| id | finding | covered by |
|---|---|---|
| R1 | a short bus cannot judge a model | bus4 wires are 2.5 mm (`nets/bus4.toml`); `tests/test_playback.py::test_one_node_per_wire_fails_the_bus_bound` plays back one node per wire on the check set and requires it to miss the bound on delay and wire delay |
| R2 | the termination decided the RGA and the SVD | every model projects the bare network: `tests/test_prima.py::test_projection_is_of_the_bare_network`; the positive semidefinite test runs on the realised matrices (`test_realised_matrices_are_positive_semidefinite`). The RGA and SVD at s_r are not built yet (SVDMOR, DeMOR) |
| R3 | DeMOR's order could never be lowest | not built yet (DeMOR); `reports/bus4-prima.md` already gives states, capacitor, resistor and VCCS counts and network time beside the order |
| R4 | the fault "B in place of V'B" crashed | `tests/faults/projection_uses_b.patch` keeps the shape (the first r rows of B) and is caught by bus_delay in signoff's faults check |
| R5 | the fault "C in place of G" vanished at m >= 2 | `ipmor/bench.py` rebuilds exactly the written model from its settings and prints a drifted order; `tests/test_models.py` requires the rebuilt order to equal the written one. Every Krylov block of PRIMA solves through `moment`, so `tests/faults/dc_moment_uses_c.patch` is caught by bus_delay with PRIMA alone |
| R6 | Magic's DEF cannot feed OpenRCX | `ipmor/layout.py` writes the DEF from the net file (`tests/test_layout.py`); `tests/test_extract.py::test_openrcx_keeps_every_path_point_and_port`; the loader refuses a net without a receiver (`tests/test_loaders.py`) |
| R7 | the flipped coupling capacitor made the reference unstable | `tests/faults/reference_positive.py` is the fault's build step and asserts that C stays positive definite. No coupling of bus4 qualifies, so the fault stands in `signoff/pending` with the measured reason |
| R8 | realised models ran slower than the full nets | eigenbasis realisation in `ipmor/realise.py`, `.options klu` in `decks/bus.sp`, network-only timing in `ipmor/bench.py` (`speedup`) |
| R9 | the kit Liberty has no timing `when` for the multi-input drivers | not built yet (the other five driver cells); the corner file already records each driver's function and input pins, and `ipmor/liberty.py` refuses an arc with a `when` |
| R10 | SVDMOR's chosen vectors depended on rounding | not built yet (SVDMOR); the selection set switches every wire (`tests/test_stimuli_cache.py`) |
| R11 | mesh_large with transistor taps broke the study budget | not built yet (mesh_large); decks save only port vectors and raw files are deleted once measured (`ipmor/playback.py`), and workers are capped by memory (`test_worker_count_is_capped_by_memory`) |
| R12 | a mesh_large bench broke the CI budget | not built yet (mesh_large has no bench by design); every deck sets `.options klu` |
| R13 | reading the kit Liberty in every session | `ipmor corner` reads it once into `build/corners/CORNER.json` (`tests/test_liberty.py`) |
| R14 | a missed ramp fit would drop a cell from the gates | not built yet (ramp-plus-resistance drivers); the bus gate plays back transistor cells only |
| R15 | quiet wires would count as failed points | receivers are measured on switching wires only: `tests/test_playback.py::test_every_switching_receiver_is_measured` |
| R16 | the cache could return stale figures | the key holds the deck, its includes, the thresholds and the source of `measure.py`: `tests/test_stimuli_cache.py` |
| R17 | the time step could exceed the identity test's bound | `ipmor/step.py` chooses the step by halving (`tests/test_step.py`); `tests/test_playback.py::test_identity_reproduces_the_reference` runs at the recorded step |
