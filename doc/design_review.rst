Design review cases
===================

Every failing case raised by the reviews of the design is listed once below, under the key that the review gave it: R for the first review of the architecture, S for the second review, T for the review of the changed architecture, U for the fourth review's findings on the methods as built and V for its reading of the changed plan, W for the fifth review's findings and Y for its reading of the changed plan, and B for a case found while building. Severity is high where a gate could pass a wrong model or fail a right one, medium where a stage would crash, report a wrong figure outside a gate or break a budget, and low where only cost or clarity suffers. A case whose part is not built yet names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - key
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - A bus of 300 um cannot judge a model: the wire adds about 9 ps to a 300 ps stage, so a model with one node per wire passes the 5% bound.
     - high
     - The bus wires are 2.5 mm, so wire and driver resistance are of one size, and wire delay is gated too.
     - ``tests/test_playback.py::test_one_node_per_wire_fails_the_bus_bound``
   * - R2
     - The termination resistance decided the RGA and the SVD, and removing it with a negative VCCS left a realised G with a negative eigenvalue.
     - high
     - No termination is used. Every model projects the bare network, and SVDMOR and DeMOR take apart the DC moment of the remainder or the bare net at s_r. The later fix of U2 removed the termination from the Krylov spaces as well.
     - ``tests/test_prima.py::test_projection_is_of_the_bare_network`` and ``test_realised_matrices_are_positive_semidefinite``; ``tests/test_svdmor.py``; ``tests/test_demor.py``
   * - R3
     - DeMOR's order, counted as its total states, could never be the lowest.
     - medium
     - The order of a DeMOR model is its shared block plus its largest submodel, with total states, VCCS count and network time beside it.
     - ``reports/bus4-demor.md``, ``reports/mesh6-demor.md``
   * - R4
     - The planted fault "B in place of V'B" crashed on a shape mismatch, which is no catch.
     - medium
     - The patch keeps the shape by taking the first r rows of B.
     - ``tests/faults/projection_uses_b.patch``, caught by bus_delay in ``signoff run``
   * - R5
     - The planted fault "C in place of G" leaves PRIMA at m = 2 nearly unchanged, and a bench that chose the order again would pass.
     - high
     - The benches rebuild exactly the written models and print how far each order moved; the bus_order and mesh_order rows gate it. Every Krylov block of PRIMA solves through ``moment``, so PRIMA alone catches the fault.
     - ``tests/test_refusals.py::test_a_drifted_order_is_counted_and_printed``; ``tests/faults/dc_moment_uses_c.patch``, caught by bus_delay and mesh_delay
   * - R6
     - Magic's own DEF merges path points into one segment and turns a second port into an unwired net, so OpenRCX cannot read it.
     - high
     - The DEF is written from the net file with every port a pin of its net; Magic reads that DEF.
     - ``tests/test_layout.py``; ``tests/test_extract.py::test_openrcx_keeps_every_path_point_and_port``
   * - R7
     - A flipped coupling capacitor makes the reference C indefinite, and ngspice stops or diverges.
     - medium
     - The fault's build step asserts that C stays positive definite. No coupling of bus4 qualifies with a shift past the bound, so the fault stays open.
     - ``tests/faults/reference_positive.py``; ``ipmor:faults:flipped_coupling``
   * - R8
     - A Cholesky realisation makes G dense and plays back slower than the full network.
     - medium
     - Each block is realised in the eigenbasis of its pencil, every deck sets ``.options klu``, and speedup is timed on the networks alone.
     - ``ipmor/realise.py``; ``speedup`` of both benches
   * - R9
     - The kit Liberty has no timing ``when`` for the multi-input drivers, so their side inputs are undefined.
     - medium
     - Side inputs come from the cell's function and are held in one map; driver instances follow the cell's ``.subckt`` pin list. Only buf_8 is played back yet.
     - ``ipmor/sessions.py`` (``SIDE_INPUTS``); the ``unbuilt:cell:`` rows
   * - R10
     - SVDMOR's singular vectors within a group of equal values depend on rounding.
     - high
     - k is raised to the end of its group of singular values within a part in a million, and the rounded k is recorded. On the bus4 extraction the four largest values differ by up to 6e-4, so no two ranks fall in one group there.
     - ``tests/test_svdmor.py::test_rank_is_raised_to_the_end_of_its_group``
   * - R11
     - mesh_large with a transistor cell at every tap breaks the study budget.
     - medium
     - mesh_large is played back with ideal current pulses and no transistor cell; decks save only port vectors and delete raw files once measured, and workers are capped by memory.
     - ``ipmor compare mesh_large``, ``reports/mesh_large.md``; ``tests/test_stimuli_cache.py::test_worker_count_is_capped_by_memory``
   * - R12
     - A mesh_large bench breaks the CI budget.
     - medium
     - mesh_large never has a bench, and its net file says ``gated = false``, so no model of it is ever written.
     - ``signoff/ipmor.toml`` holds the bus and mesh benches only; ``tests/test_models.py``
   * - R13
     - Reading the kit Liberty in every session costs most of the study.
     - low
     - ``ipmor corner`` reads it once into the corner file.
     - ``tests/test_liberty.py``
   * - R14
     - A missed ramp fit would drop a cell from the bus and mesh gates.
     - medium
     - The gates play back transistor cells only, so a fitted driver left out of ``drivers.toml`` removes no cell from them.
     - ``ipmor bench bus`` and ``ipmor bench mesh``, which build their environments from the transistor cells alone
   * - R15
     - Receivers on quiet wires never cross and would count as failed points.
     - high
     - Receivers are measured on switching wires, and quiet mesh taps give a droop alone.
     - ``tests/test_playback.py::test_every_switching_receiver_is_measured``; ``ipmor/playback.py`` (``expected_points``)
   * - R16
     - The cache could return figures of older thresholds or measurement code.
     - high
     - The key holds the deck, its includes, the thresholds and the source of ``measure.py``. An entry that is cut short or lacks a point is named and run again.
     - ``tests/test_stimuli_cache.py``; ``tests/test_refusals.py::test_an_unreadable_cache_entry_is_named_and_not_used``
   * - R17
     - A coarse time step moves delays by more than the identity test's bound.
     - high
     - Reference and model use one step, chosen by halving on every net of the study and recorded with those nets.
     - ``tests/test_step.py``; ``tests/test_playback.py::test_identity_reproduces_the_reference``
   * - S1
     - OpenRCX lists each coupling under both nets, so a line-by-line reading doubles it in reference and model alike.
     - high
     - A capacitor listed under two nets is one element, and each net must sum to its ``*D_NET`` total in both readers.
     - ``tests/test_loaders.py``
   * - S2
     - A DeMOR bus model cannot start high: a far receiver's submodel has no constant mode of its wire, or repeats the driver's DC equation.
     - high
     - The constant modes form one shared block under PRIMA, SVDMOR and DeMOR, which reduce only the C-orthogonal remainder. Without it, an SVDMOR model of rank 4 at m = 2 held its receivers between -0.41 V and 0 V with the drivers high and drew 1.55 mA from the supply.
     - ``tests/test_svdmor.py::test_svdmor_below_the_port_count_starts_high_with_its_shared_block``; ``tests/test_demor.py::test_demor_bus_model_starts_high_at_the_far_receivers``
   * - S3
     - Mesh rows pass with an ideal supply, because a buf_8 through 20 Ohm of mesh moves its delay by 1% to 2%.
     - high
     - mesh6 is laid out for a peak droop of 7.65% of VDD with all taps switching, and the mesh_droop row gates droop. An ideal-supply model misses the delay row by 10.3%.
     - ``tests/test_mesh.py::test_ideal_supply_model_misses_the_mesh_delay_row`` and ``test_mesh6_reference_droops_at_every_tap_within_the_budget``
   * - S4
     - A selection set with quiet neighbours writes PRIMA m = 1 on bus4, which misses the check set's opposite neighbours.
     - high
     - The selection set carries opposite and same-direction neighbours, and the study plays its chosen model once on the check set and writes nothing when it misses. Since the Krylov blocks became bordered solves, m = 1 is order 16 and meets the opposite neighbours of the check set, and the test now plays it on the check set's fixed case of W6, which it misses by 18.5% in slew.
     - ``tests/test_playback.py::test_check_set_rule_on_a_quiet_only_selection``
   * - T1
     - The readers tie every node of a supply net to the reference, so the mesh has no free node and no droop.
     - high
     - The net file names the supply nets, the studied net may not stand among them, and only the pads of a mesh are tied to the reference.
     - ``tests/test_mesh.py::test_mesh6_keeps_its_loops_and_free_nodes`` and the mesh loader refusals
   * - T2
     - Projecting against the constant modes inside the Arnoldi loop deflates a driver's first vector and ends its chain.
     - high
     - Each finished column is projected against N and dropped only when its C-orthogonal part is below 1e-10 of its own norm. Since U2 every block is a bordered solve on the remainder, so its columns are C-orthogonal to N as they are made. PRIMA at m = 2 on bus4 keeps 4 + 24 states.
     - ``tests/test_svdmor.py::test_bus4_krylov_space_is_c_orthogonal_to_the_constant_modes``
   * - T3
     - With one driver grounded, the other wires float, so the Elmore delay behind the second RGA point does not exist.
     - medium
     - tau is the largest Elmore delay to any port with every driver port grounded, and SVDMOR takes s_r = 1/tau on the bus.
     - ``tests/test_svdmor.py::test_elmore_time_grounds_every_driver``
   * - T4
     - On bus4 at DC the scaled RGA is nearly block-diagonal per wire, so three thresholds build one model.
     - low
     - Thresholds that select the same dominant inputs share one model, played back once and reported for each. At DC on bus4, 0.01, 0.03 and 0.1 select the same inputs.
     - ``reports/bus4-demor.md``; ``tests/test_demor.py::test_scaling_and_the_threshold``
   * - T5
     - The session budget of 10 s for 12 stimuli was too tight at about 1.8 s of CPU per stimulus.
     - low
     - The budget row was restated from the measured figure in the architecture. This project has not timed such a session on its own.
     - none
   * - W1
     - One set of ramp time, start time and driver resistance per cell, edge and input slew cannot follow a cell over its loads. On 6,956 transistor runs of buf_8 and a21oi_2 the best such set misses by 17% to 20% (buf_8) and 19% to 54% (a21oi_2), because at small loads and slow inputs the cell's edge lies outside the shapes that a ramp behind a resistance can take.
     - high
     - The source is solved per point of a slew-by-load grid: R_d of a slew at its largest load, t0 and t_r at the point so that the 50% crossing and the 20% to 80% time are met exactly. A point whose edge lies outside the form's shapes keeps both figures exact.
     - ``tests/test_drivers.py::test_point_solve_meets_the_middle_crossing_and_span`` (shapes of 0.7 and 0.11 among its cases); ``ipmor drivers ss_100C_1v40`` (``reports/drivers-ss_100C_1v40.md``)
   * - W2
     - Interpolating the source's parameters between grid points misses by 6.1% at best, while interpolating the 20%, 50% and 80% crossing times and solving the source at the point misses by 1.74% to 9.06% at held-back points, from six slews and four loads a decade down to two slews a decade.
     - high
     - The grid has five slews and four loads a decade, the three crossings are interpolated bilinearly in linear slew and load and R_d linearly in slew, and t0 and t_r are solved at the point. At the midpoint of every grid cell the worst held-back error is 1.14% to 2.70% over the six cells.
     - ``tests/test_drivers.py::test_bilinear_off_the_grid_and_in_the_last_interval``; ``ipmor drivers ss_100C_1v40``
   * - W3
     - The lumped table does not hold on a resistive load. On the bus4 driver-side pi and 24 others the effective capacitance misses by up to 15.3% in delay and 27.8% in slew at the cell output, and one source fitted to each pi meets 3.5% in all 416 cases.
     - high
     - Each driver port of bus4 is trained on its own pi from three admittance moments. The pis meet the bound at held-back slews for every cell (1.97% to 4.99%). On the full bus4 the sources of clkinv_4 and a21oi_2 miss (5.21% and 8.67% in slew), and they stand on the pending list as ``drivers:CELL`` (see B9). The fast play-back stands as ``unbuilt:drivers:fast_playback``.
     - ``tests/test_drivers.py::test_moments_of_a_two_node_port_against_a_hand_calculation``; ``ipmor drivers ss_100C_1v40``; ``ipmor bench drivers``
   * - W4
     - Unit tests could not fail. ``pytest.approx`` keeps an absolute tolerance of 1e-12 and ``numpy.allclose`` one of 1e-8, so a capacitance in farads, a time in seconds or a moment in ohm-seconds passed whatever its value. A coupling stamped with the wrong sign off the diagonal moved the Elmore time from 1.2 ps to 2.1 ps and the Elmore test passed.
     - high
     - Every comparison of a value below 1e-6 in the tests gives ``abs=0`` or ``atol=0`` (58 comparisons in 12 test files). The wrong-sign stamp is kept as a must-fail patch.
     - ``tests/faults/unit/elmore_coupling_sign.patch``, which ``tests/test_unit_faults.py`` applies to a copy and requires ``tests/test_svdmor.py::test_elmore_time_grounds_every_driver`` to fail
   * - W5
     - Four planted mutations survived every test that was run: deflation at 1e-3 (the test imported the constant that it judged), the DeMOR passivity sweep ending at the largest pole, a sense conductance of 1 S, and the DeMOR order counting the smallest submodel. Submodels built on every input, a falling slew with swapped thresholds and a delay taken from the input's other edge were caught only by flow tests.
     - high
     - Each has a unit test and a must-fail patch. The deflation test states its limit (a column with 2e-10 of its norm left is kept, one with 0.5e-10 dropped). The grid case's DeMOR model at threshold 0.3, m = 1 and DC has its largest pole at 0.258 THz and is negative at the sweep's end, -0.308 Ohm at 2.58 THz, so the sweep refuses it by its own figure. The written series term is 1 mOhm, and the realised s^0 term with it left in matches the bare net to 1e-5 on three cases and misses it on wires_two, whose largest entry of 77.5 Ohm puts the series term at 1.29e-5 (a strict xfail). The grid's DeMOR model at threshold 0.1, m = 4 and DC has order 10 with submodels of 8, 8 and 10 states. The two measuring mutations are judged on synthetic ramps.
     - ``tests/test_unit_faults.py``: ``deflation_at_1e-3``, ``passivity_sweep_to_largest_pole``, ``sense_of_one_siemens``, ``demor_order_of_smallest``, ``demor_submodels_on_every_input``, ``fall_slew_thresholds_swapped`` and ``delay_from_other_input_edge`` under ``tests/faults/unit/``, each failing the test that its header names
   * - W6
     - The bus4 PRIMA model of order 16 met its check set at 4.87% wire delay and missed an unseen stimulus, rise quiet fall rise at 1922 ps behind buf_8, by 18.5% in slew at bus3_far (2.622 ns against 3.216 ns). The victim patterns had uniform neighbours and the covering array played each row at two slews, so a victim with one opposite and one quiet neighbour was seldom played.
     - high
     - The selection set plays every victim on both edges with every combination of its neighbours' edges at every index point (252 stimuli on bus4), both sets end with a fixed random part of 48 stimuli drawn once from a seed of each set by ``python -m ipmor.draws``, and the stimulus above is a fixed case of the check set. Chosen again, PRIMA at m = 1 misses the selection set by 48.94% in delay and 159.66% in wire delay at ``sel_w1_rise_so_3162ps/bus1_far``, a neighbour combination, after it had met the mixed patterns and the random part of the screen, and m = 2 (order 28) is written. Played on the new check set with buf_8 in a one-off run at commit 9331af7, the order-16 model meets the victim, mixed and random stimuli (4.87% at worst) and misses only the case, at 18.46% in slew. buf_8 plays the whole check set of 91 stimuli in the bus bench, and each other cell 17 of them (10 of the victim and mixed stimuli, 6 of the random part and the case), because with 12 of the random part the bus and mesh benches took 943 s side by side on two cores, past their 15 minutes.
     - ``tests/test_stimuli.py::test_every_victim_sees_every_neighbour_combination_on_both_edges_at_every_index_slew``, ``test_a_set_missing_one_neighbour_combination_is_refused``, ``test_the_random_parts_reproduce_from_their_seeds``, ``test_the_random_parts_share_no_stimulus_with_each_other_or_any_other_pattern`` and ``test_the_case_of_the_fifth_review_is_in_the_check_set_alone``; ``ipmor study bus4 --method prima`` at commit b44ed84 (``reports/bus4-prima.md``)
   * - Y1
     - OpenSTA 3.1 reading two libraries that define the same cells links each cell to the library read first and takes its tables from the one read last, with no warning, so the project's cells would be timed with the kit's tables.
     - high
     - Not built yet. OpenSTA will read only the project's library, with receivers as pin loads, under ``unbuilt:timing:opensta``.
     - none yet
   * - Y2
     - A median of the OpenSTA delay error at 25% could not fail on one wrong wire: with one wire switching at a time, a wire read in kilo-ohms spoils 2 of 8 receiver points and the median stays below 7.3%.
     - high
     - Not built yet. The row sta_delay is the worst over every receiver at 10%, under ``unbuilt:row:sta_delay``.
     - none yet
   * - Y3
     - A fitted Thevenin source at a mesh tap swings between ideal rails, so it cannot show the slowing of a drooped tap, and a mirrored current returns 140 fC per tap on falling edges.
     - medium
     - Not built yet. In the fast play-back each mesh tap will replay the cell's recorded supply current, and the droop error is printed and never gated, under ``unbuilt:drivers:fast_playback``.
     - none yet
   * - Y4
     - The drivers bench at every fourth held-back point of six cells and a whole table refresh would break the CI budget (about 13.6 minutes on two cores against 8).
     - medium
     - The bench plays every eighth lumped held-back point, the midpoint slews on every port's pi and bus0 and bus1 of the full bus4 for each written cell. With nand3_1 written it is 289 runs and took 88 s on two cores. The table refresh comes with the Liberty of the driver cells.
     - ``ipmor bench drivers`` in ``signoff run``
   * - Y5
     - A load axis to 5 pF for every cell needs windows the plan did not give: a21oi_2 at a 10 ns input and 2.32 pF crosses 80% 68 ns after its input, so a 35 ns window never crosses.
     - medium
     - Each cell's load axis ends at the first knot above its kit max_capacitance and the nets' largest driver-side load (5 pF for buf_8, 2.81 pF for clkinv_4, 889 fF for the others), and each window is three times the table's delay plus transition, taken on past the table in a straight line.
     - ``tests/test_drivers.py::test_load_axes_end_at_the_first_knot_above_the_need`` and ``test_kit_window_goes_on_past_the_table``
   * - B1
     - OpenRCX orders a net's wires into a tree and drops every segment that closes a loop, so mesh6 written as one net came out as a spanning tree of 507 segments on 508 nodes.
     - high
     - The mesh is written as one loop-free net per rail and per strap, and both readers join the two pins of each crossing into one node.
     - ``tests/test_mesh.py::test_mesh6_keeps_its_loops_and_free_nodes``
   * - B2
     - Bus receivers were measured on the input's edge, so behind an inverting cell the driver pin and the receivers never crossed (nand3_1 on bus4 reported no delay at chk_w0_rise_quiet_18ps/bus0_far).
     - high
     - The driver pin and the receivers are measured on the output edge, the opposite of the input's behind a negative-unate cell.
     - ``tests/test_measure.py::test_an_inverting_driver_is_measured_on_the_opposite_output_edge``
   * - B3
     - One maximum step served every input slew, so the 5.62 ns stimuli ran at the 2 ps that a 32 ps edge needs, and the five other cells on a quarter of the bus check set would have taken 3.5 times as long as buf_8 on the whole set (windows up to 48.8 ns behind mux2i_1).
     - medium
     - The step test runs per input slew of the selection sets and keeps the largest step at which halving moves no reference delay at that slew by more than 0.05%. A slew between two recorded slews takes the smaller of their steps.
     - ``tests/test_step.py::test_a_slew_between_points_takes_the_smaller_step_of_the_two``; ``ipmor corner``
   * - B4
     - A whole bus wire behind a small cell is a load past the cell's last index_2 point (mux2i_1 0.2 pF against about 0.57 pF on a bus4 wire), so the window of its stimuli was refused.
     - medium
     - Past the last point the delay and transition go on in a straight line from the last interval of the table.
     - ``tests/test_stimuli.py::test_a_load_past_the_table_goes_on_from_the_last_interval``
   * - B5
     - mux2i_1 has a negative-unate and a positive-unate arc from S, so a sense taken over all arcs of the cell refused it.
     - low
     - The play-back takes the sense of the arc from the switching input alone.
     - the six-cell check of ``ipmor study``
   * - B6
     - A window counted each bus wire's coupling once, so behind a21oi_2 the far receiver of a wire with both neighbours switching the other way never crossed its slew thresholds in the window (chk_w1_fall_opposite_56ps/bus1_far), and the study stopped there.
     - medium
     - The window's load adds the coupling to every neighbour that switches the other way a second time. buf_8's windows did not move, because its loads stay under the same index point.
     - ``tests/test_stimuli.py::test_a_neighbour_switching_the_other_way_adds_its_coupling_to_the_load``
   * - B7
     - The interrupt test hung when CI ran as a background job, whose children inherit an ignored SIGINT, and an ngspice run that started while the pool was being stopped was never killed.
     - medium
     - The test's runner puts Python's SIGINT handler back, and a run that finds the pool stopping once it is registered kills its own ngspice.
     - ``tests/test_refusals.py::test_an_interrupt_ends_the_ngspice_runs_and_removes_their_folders``
   * - B8
     - Behind an inverting cell the bus decks loaded each receiver with the pin capacitance of the driver input's edge, so the rise_capacitance and fall_capacitance of dfxtp_1 D (1.478 fF and 1.534 fF) were swapped there.
     - low
     - A receiver takes the capacitance of its wire's edge, the opposite of the input's behind a negative-unate cell, and a quiet wire the mean of both.
     - ``tests/test_playback.py::test_receivers_take_the_capacitance_of_their_wire_edge``
   * - B9
     - Sources trained on a pi whose other driver ports are grounded missed the full bus4 at held-back slews for every inverting cell (clkinv_4 7.07% in delay, a21oi_2 24.10% in slew), With clkinv_4 on bus2 at a 25 ps input, a quiet source held through the grid's mean R_d of 1983 Ohm left the middle receiver 8.6% early, and through half of it 1.7% early. Behind a weak holder a quiet neighbour moves with the victim, as the fifth review found for OpenSTA (W8).
     - high
     - A quiet source holds its rail through the cell's holding resistance, that of its output pushed 2% of the swing off the rail in an operating point. Each port's pi is built with the other driver ports grounded and with them held through that resistance, both are trained, and the form whose sources come closer on the full bus4 at the training slews is kept. The held-back bus4 figures of two earlier forms were seen before this choice was made: grounded pis with the quiet sources behind the port's fitted R_d, and pis held through the grid's mean R_d. clkinv_4 and a21oi_2 still miss (5.21% and 8.67% in slew) and stand as ``drivers:CELL``.
     - ``tests/test_drivers.py::test_the_load_with_the_smaller_worst_error_is_kept``, ``test_moments_with_a_held_neighbour_against_a_hand_calculation`` and ``test_holding_resistance_against_a_hand_value``; ``ipmor drivers ss_100C_1v40``
   * - B10
     - No document named ngspice's mode. Under the kit's spinit (``ngbehavior=hsa``) nand3_1 rises slower; its written driver fails 5% on the full bus4 at held-back slews.
     - low
     - The README names the default mode and this failure.
     - none; documents only
   * - U1
     - The passivity sweep of DeMOR ended at 100 GHz, below the fastest poles, and called the bus4 model of order 37 passive although its Hermitian part is negative from about 200 GHz. K = sum L'C^-1 B is not symmetric for any DeMOR setting of bus4.
     - high
     - A model is passive when K is symmetric to 1e-9 of its largest entry, the symmetric part of the 1/omega^2 term is positive semidefinite, and the Hermitian part of Z(j omega) has no negative eigenvalue from a tenth of the smallest nonzero pole to ten times the largest. The study writes only a passive model and reports the lowest order that meets the bound beside the lowest passive one.
     - ``tests/test_demor.py::test_passivity_on_the_nets``, ``test_a_negative_high_frequency_term_is_refused_where_the_sweep_is_positive`` and ``test_asymmetry_of_k_just_inside_and_just_past_rounding``; ``reports/bus4-demor.md``, ``reports/mesh6-demor.md``
   * - U2
     - Krylov spaces built on the net with 1 kOhm at each driver and projected afterwards missed the remainder's DC moment (6.1% for PRIMA m = 1 on bus4, up to 25% for DeMOR submodels).
     - high
     - Every Krylov block is the bordered solve [G CN; N'C 0] on the remainder, written once in ``moment``, and no termination is left in the code or the model files.
     - ``tests/test_moments.py``; ``tests/test_prima.py::test_bordered_solve_is_c_orthogonal_and_solves_the_remainder``
   * - U3
     - The moment test compared the Krylov routine with itself, so a second block taken at s = 1e9 passed every unit test.
     - high
     - The realised netlist is read back and its residue and block moments are compared to 1e-10 with those of the bare net from a dense eigendecomposition of (G, C), after the sense element's 1/g_s is taken off exactly. Two planted bugs, a second block at s = 1e9 and a border with N in place of CN, must fail it.
     - ``tests/test_moments.py::test_planted_fault_fails_the_moment_check`` and ``test_plain_copy_passes_the_moment_check``
   * - U4
     - Single victims with uniform neighbours at slews up to 562 ps let the rank-8 SVDMOR model of bus4 pass the check set at 2.8% and miss a random draw by 34.0%.
     - high
     - Both bus sets carry a strength-two covering array of wire edges beside the victim patterns, and every kind of pattern plays at two slews, so that the sets span the driver's input-slew index from 10 ps to 10 ns. Every study was run again on the new sets.
     - ``tests/test_stimuli.py``; ``reports/bus4-svdmor.md``
   * - U5
     - With transistor cells on both sides no written model makes a whole run faster (mesh6 PRIMA 1.00, DeMOR 1.53 of the full net's time; bus4 PRIMA 0.99).
     - medium
     - The fitted drivers are built, and the fast play-back that uses them stands on the pending list as ``unbuilt:drivers:fast_playback``.
     - none yet
   * - U6
     - The kit's ss_100C_1v40 tables are 17% to 28% slower than the six cells simulated with the combined models.
     - medium
     - ``ipmor kit`` simulates every point of every delay and transition table of the six cells in the study set-up and with the kit's older models and Magic-extracted layouts. A cell whose median misses 25% in the study set-up is left out of ``models/CORNER/kit.toml`` and listed as ``kit:CELL``; at ss_100C_1v40 buf_8, mux2i_1 and o21ai_4 miss, and the older set-up gives medians of 1.8% to 9.1%.
     - ``reports/kit-ss_100C_1v40.md``; ``tests/test_kit.py``; kit_delay and kit_slew in ``signoff run``
   * - U7
     - Net-file widths never reached the DEF, so mesh6 was drawn at the layer defaults and a strap below the met4 minimum passed DRC.
     - high
     - Every wire of another width than its layer's default names a nondefault rule of its width in the DEF, and Magic draws it at that width. The kit's OpenRCX rules hold one width per layer, so a net file of wide wires takes its resistance from the tech LEF's sheet resistance (``resistance = "tech_lef"``). The DRC step lists every error with the wire it touches, after the search box was found to miss an error strip beside a narrow wire. mesh6 was re-drawn for its droop window.
     - ``tests/test_widths.py``; the capacitance misses stand as ``check:capacitance:wide`` and ``check:capacitance:mesh6``
   * - U8
     - The cache served an edited delay as a figure and did not cover the measuring code in the play-back module.
     - high
     - The key covers the measuring functions of the play-back module beside the whole measuring module, each entry carries a SHA-256 of its points and seconds and runs again when they do not match, and a run served wholly from the cache says that no ngspice ran.
     - ``tests/test_stimuli_cache.py::test_an_entry_with_one_delay_changed_runs_again``, ``test_an_entry_with_its_seconds_changed_runs_again`` and ``test_a_change_to_the_measuring_code_of_playback_misses_the_cache``
   * - V1
     - A moment test of the plan would have failed SVDMOR, whose error at its point is sigma_(k+1) by design, and the 1 mOhm sense element, and would have passed a border written with N in place of CN.
     - high
     - SVDMOR is compared with V_k V_k' M_j V_k V_k', with the 2-norm of its error at DC equal to sigma_(k+1). The sense term is taken off exactly and tested alone, and the reference moments never come from ``moment``.
     - ``tests/test_moments.py::test_svdmor_matches_residue_and_projected_block_moments``, ``test_svdmor_at_dc_misses_h_by_the_next_singular_value`` and ``test_whole_net_written_adds_only_the_sense_term``
   * - V2
     - Driver fits trained a decade apart would miss every held-back slew by 16% to 21%.
     - high
     - The grid has five slews a decade, and every held-back slew lies midway between two of them, so no held-back point is a training point.
     - ``tests/test_drivers.py::test_held_back_list_on_the_training_grid_is_refused``
   * - V3
     - With the covering array, six cells and six faults that each replay a whole bench, signoff would need 63 to 95 minutes.
     - medium
     - The quick benches play buf_8 on a fixed sixteen stimuli of the check set, their rows bus_quick_delay, bus_quick_wire and mesh_quick_delay gate the clean run, and every planted fault points at them. The budgets are counted by stimulus runs in the closing note of the issue that made the change.
     - ``signoff run signoff/ipmor.toml`` in ``.ci/run``
   * - V4
     - A driver fit left out of the written list would take mux2i_1's slower A1 level with it.
     - medium
     - ``ipmor corner`` writes every cell's state to the corner file: switching input, side levels from the Liberty function, and for mux2i_1 the slower A1 level with the edge and point at which ngspice decided it (A1 = 1 at ss_100C_1v40, 36.3 ps slower on the output rise at 316 ps and 10 fF).
     - ``tests/test_kit.py::test_slower_level_kept_on_the_edge_that_differs_most`` and ``test_first_input_states``; ``tests/test_liberty.py::test_corner_verb``
   * - V5
     - Only PRIMA's first block solved through ``moment``, so the planted fault "C in place of G" left PRIMA at m = 2 with both moments.
     - high
     - Every Krylov block, the bordered solve and the transfer matrices of SVDMOR and DeMOR call ``moment``, so the fault moves every written model.
     - ``tests/faults/dc_moment_uses_c.patch``, caught by bus_quick_delay and mesh_quick_delay in ``signoff run``
