Second review of the plan
=========================

The cases below were raised by reading the plan or found while building it. Each entry says whether the case held for the plan, the shortest run that showed it, and where the project now handles it.

Coupling capacitors counted twice
---------------------------------

Held. OpenRCX lists every bus-to-bus coupling capacitor under both of its nets (594 coupling lines for 297 capacitors in ``build/nets/bus4/max.spef``), so a line-by-line reading would double the coupling in the reference and the model alike, and the bus rows would not see it. Each ``*D_NET`` total equals its own ground capacitance plus each coupling counted once. Both readers now write a capacitor listed under two nets once, and the model-path loader refuses a SPEF in which a net's summed capacitance differs from its ``*D_NET`` total (``tests/test_loaders.py``, which also sums the reference netlist).

A DeMOR bus model cannot start high
-----------------------------------

Held by reasoning, not simulated, because DeMOR is not built yet. A floating wire's constant mode lies in the null space of G. A submodel that lacks it cannot hold a settled high level, and one that has it repeats the DC equation of the driver's submodel. When DeMOR and SVDMOR are built, each wire's constant mode is to be kept in one block shared by all outputs with its full port map, and only the C-orthogonal remainder reduced. The case stands in ``signoff/pending`` as ``unbuilt:case:demor_constant_mode``.

Mesh rows that pass with an ideal supply
----------------------------------------

Held for the plan's figures, which were not simulated: a buf_8 draws too little current through 20 Ohm of mesh to move its delay past the bound. mesh6 was laid out so that all sixteen taps switching together droop its worst tap by 107.1 mV (7.65% of VDD) at ss_100C_1v40, and a model that ties every tap to VDD misses the mesh delay row on the check set by 10.3% and the slew row by 14.3%. ``tests/test_mesh.py::test_ideal_supply_model_misses_the_mesh_delay_row`` plays this case back, and ``test_mesh6_reference_droops_at_every_tap_within_the_budget`` holds the droop between 5% and 10% of VDD. The mesh_droop row gates the droop of every written mesh model.

The mesh read as all reference
------------------------------

Held. Both readers tied every node of a supply net to the reference, so mesh6 as the VPWR net would have had no free node and no droop. The net definition now names the supply nets, the studied net may not stand on that list, and only the pads of a mesh are tied to the reference. mesh6 keeps 478 free nodes (``tests/test_mesh.py::test_mesh6_keeps_its_loops_and_free_nodes``), and every tap droops on the all-taps stimulus (``test_mesh6_reference_droops_at_every_tap_within_the_budget``).

OpenRCX cuts the loops of a mesh
--------------------------------

Found while drawing mesh6. OpenRCX orders the wires of one net into a tree and drops every segment that closes a loop, with no warning: mesh6 written as one net gave 507 segments on 508 nodes. The mesh is written as one loop-free net per rail and per strap, and both readers join the two pins of each crossing into one node. The joined mesh has 504 resistors on 478 free nodes (``tests/test_mesh.py::test_mesh6_keeps_its_loops_and_free_nodes`` requires at least 25 more than a tree).

Selection with quiet neighbours, gate with switching ones
---------------------------------------------------------

Held. On bus4 at ss_100C_1v40 with buf_8, PRIMA with one block moment (order 12) stays within the bound on the quiet-neighbour selection stimuli but misses it on the check set's opposite-neighbour stimuli, so the plan's selection set would have written a model that fails bus_delay and bus_wire. The selection set now also switches both neighbours opposite (at 31.6 ps) and in the same direction (at 1 ns), and selects on wire delay as well as stage delay and slew. The order-12 model then misses the selection set and order 24 is written. ``tests/test_playback.py::test_quiet_selection_alone_would_write_a_model_that_fails_the_check_set`` plays this case back in every CI run.
