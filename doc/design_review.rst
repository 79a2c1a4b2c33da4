Second review of the plan
=========================

The cases below were raised by reading the plan. Each entry says whether the case held for the plan, the shortest run that showed it, and where the project now handles it.

Coupling capacitors counted twice
---------------------------------

Held. OpenRCX lists every bus-to-bus coupling capacitor under both of its nets (594 coupling lines for 297 capacitors in ``build/nets/bus4/max.spef``), so a line-by-line reading would double the coupling in the reference and the model alike, and the bus rows would not see it. Each ``*D_NET`` total equals its own ground capacitance plus each coupling counted once. Both readers now write a capacitor listed under two nets once, and the model-path loader refuses a SPEF in which a net's summed capacitance differs from its ``*D_NET`` total (``tests/test_loaders.py``, which also sums the reference netlist).

A DeMOR bus model cannot start high
-----------------------------------

Held by reasoning, not simulated, because DeMOR is not built yet. A floating wire's constant mode lies in the null space of G. A submodel that lacks it cannot hold a settled high level, and one that has it repeats the DC equation of the driver's submodel. When DeMOR and SVDMOR are built, each wire's constant mode is to be kept in one block shared by all outputs with its full port map, and only the C-orthogonal remainder reduced. The case stands in ``signoff/pending`` as ``unbuilt:case:demor_constant_mode``.

Mesh rows that pass with an ideal supply
----------------------------------------

Held by the plan's own figures, not simulated, because mesh6 is not built yet. A buf_8 draws too little current through 20 Ohm of mesh to move its delay past the bound, so an ideal supply would pass the mesh rows. Mesh resistance and tap loads are to be chosen so that an ideal-supply model fails, with a test that shows it, and peak tap droop is to get a bounded row. Both stand in ``signoff/pending`` (``unbuilt:case:mesh_ideal_supply`` and ``unbuilt:row:mesh_droop``).

Selection with quiet neighbours, gate with switching ones
---------------------------------------------------------

Held. On bus4 at ss_100C_1v40 with buf_8, PRIMA with one block moment (order 12) stays within the bound on the quiet-neighbour selection stimuli but misses it on the check set's opposite-neighbour stimuli, so the plan's selection set would have written a model that fails bus_delay and bus_wire. The selection set now also switches both neighbours opposite (at 31.6 ps) and in the same direction (at 1 ns), and selects on wire delay as well as stage delay and slew. The order-12 model then misses the selection set and order 24 is written. ``tests/test_playback.py::test_quiet_selection_alone_would_write_a_model_that_fails_the_check_set`` plays this case back in every CI run.
