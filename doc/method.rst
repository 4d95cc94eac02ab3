Measurement method
==================

TRIPS characterises the pad cells of the kit library sg13g2_io (kit ihp-sg13g2) with ngspice 45 and writes one Liberty file per named corner. Data flows in one direction, and every stage reads only what the kit or the stage before it wrote under ``build/``.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Stage
     - Reads
     - Writes
   * - Kit reader
     - the kit's Liberty of the corner, ``sg13g2_io.lef``, ``sg13g2_io.spi``
     - grids, pins and header items, in memory
   * - Errata netlist
     - ``sg13g2_io.spi``
     - ``build/netlist/sg13g2_io.sp``
   * - Merged netlist
     - errata netlist
     - ``build/netlist/sg13g2_io_merged.sp``
   * - Decks and runs
     - merged netlist, kit device models, corner
     - ``build/runs/CORNER/CELL/FAMILY/STEP/ATTEMPT/deckK/`` with ``deck.sp``, ``run.log`` and ``.spiceinit``, where STEP is ``pilot`` or ``stepN``
   * - Tables and refinement
     - values printed by ngspice
     - ``build/trips/CORNER/arcs.json`` and ``misses.txt``
   * - Pin capacitance
     - merged netlist, kit device models, corner
     - ``build/trips/CORNER/capacitance.json``
   * - Liberty writer
     - the three files above, the kit's Liberty and LEF
     - ``build/liberty/trips_CORNER.lib``
   * - Checks
     - the library and the netlist the sign-off simulates
     - ``build/signoff/trips/report.json``

``trips characterise --corner NAME`` runs every stage for the built cells. Every ngspice process is single-threaded, and at most as many run at once as there are cores (``--cores N``, by default the cores the process may run on, which a cpuset or taskset can make fewer than the machine's). The command ends with one line giving the number of arcs, pin capacitances, transients, ngspice runs, decks served from the cache, the points that gave a number on their first try and how many of the rest were rerun only for a longer hold or release wait, the wall time, the core count and the core use. The core use is the CPU time of all ngspice processes over the wall time times the cores. ``trips liberty --corner NAME`` writes the library again from ``build/trips``.

The netlist the sign-off simulates is the kit's ``sg13g2_io.spi`` with the antenna diode errata described in "Model errata". TRIPS characterises a copy of it in which each group of equal finger instances is one instance with m (section Merged fingers of "Model errata"), which halves the CPU time of the wide drivers. The SHA-256 of both files is stored in ``build/trips/CORNER/netlist.json`` and in the library header, the errata netlist first, and the checks that tie a library to the sign-off's netlist read that first hash.

Cells and arcs
--------------

A deck holds points of one cell, arc family and corner and steps through them in a ``.control`` loop, so the models are loaded once per deck. The points of one step (the grid, or the check points of a refinement round) are dealt in turn over as many decks as there are cores, with no deck holding fewer points than the family's floor, 7 for receive and 1 for the other families. A step with fewer points than the floor is one deck. The floor keeps one model load to about a quarter of a deck's CPU time or less (see Benchmark). The split depends only on the point list and the core count, so a rerun with the same count finds every deck in the cache.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 8 44

   * - Cell
     - Family
     - Related pin
     - Pin
     - State in this release
   * - sg13g2_IOPadIn
     - receive
     - pad
     - p2c
     - built, combinational, positive_unate
   * - sg13g2_IOPadOut16mA
     - drive
     - c2p
     - pad
     - built, combinational, positive_unate
   * - sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut30mA
     - drive, enable, disable
     - c2p, c2p_en
     - pad
     - built, combinational positive_unate, three_state_enable positive_unate, three_state_disable negative_unate
   * - sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA
     - drive, enable, disable, receive
     - c2p, c2p_en, pad
     - pad, p2c
     - built, as the TriOut cells, and receive combinational positive_unate

Side inputs are held by sources. A drive deck holds c2p_en at vdd. A receive deck holds c2p_en and c2p at 0 V. The enable and disable decks move c2p themselves (see Enable and disable measurement). The receive arc of an InOut cell carries no when condition (see Receive with the driver on).

The sense of the enable and disable arcs is derived from the pad pin's three_state string in the kit's Liberty, following the timing-type table of the liberty-db timing type reference (section "Combinational Timing Arcs"). The string must name the related pin alone, plain or inverted by a trailing quote or a leading ``!``, and any other string stops the characterisation. The enable and disable decks turn the driver on with c2p_en high, so a deck is refused for an arc whose sense says the enable is active low. The kit's ``c2p_en'`` puts pad in Z while c2p_en is low, so c2p_en enables the driver when high. The enable arc then follows c2p_en (positive_unate) and the disable arc opposes it (negative_unate). An enable that is active low inverts both, as ``tests/cases/kit_active_low_enable.lib`` shows in ``tests/test_cells.py``. Each edge is stored under the name OpenSTA gives it (OpenSTA Liberty builder, sections "makeTristateEnableArcs" and "makeTristateDisableArcs"): Z1 as cell_rise and Z0 as cell_fall of the enable arc, 0Z as cell_rise and 1Z as cell_fall of the disable arc.

Grids
-----

Every arc is simulated on the grid of the same arc in the kit's Liberty of the same corner, read per cell and arc and never assumed. The reader takes index_1 and index_2 from the four delay and transition tables, or from their template where a table has none, and refuses an arc whose tables disagree. The kit's time_unit and capacitive_load_unit convert them to seconds and farads. The kit's nominal library holds these grids, and ``tests/test_kit.py::test_grid`` checks the reader against them for all six cells.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Cells and arc family
     - index_1, input transition (ns)
     - index_2, load (pF)
   * - sg13g2_IOPadOut16mA drive
     - 0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5
     - 1, 3, 7, 9, 12, 15
   * - TriOut and InOut drive, enable, disable
     - 0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5
     - 1, 2, 3, 4, 7, 10
   * - receive (sg13g2_IOPadIn and both InOut cells)
     - 0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5
     - 0.024, 0.048, 0.096, 0.144, 0.192, 0.24

Transition measurement
----------------------

One transient measures both edges of a grid point. The input is a straight ramp from 0 V to the swing of the related pin, and the ramp lasts index_1/0.8, so its 10 % to 90 % time equals index_1. The rising ramp starts at 0.1 ns. The input then holds for the hold time, falls with the same ramp and holds again, and the run stops at the end of the second hold. The load is a capacitor from the pin to ground. Its value is index_2 less the capacitance written on the pin (see Liberty writer), which is the pad's capacitance for the drive and enable arcs of the TriOut and InOut cells and zero for every other arc.

Before the grid of an arc is simulated, a pilot simulates two points at the smallest index_1 and the smallest and largest index_2 of the grid, at the family's chosen option set with the maximum step taken from the input slew alone (see Time step). From the pilot, each load is given an expected delay (the larger of cell_rise and cell_fall), an expected fast transition (the smaller of rise_transition and fall_transition) and an expected slow transition (the larger), interpolated linearly in load and held constant beyond the two loads. The pilot is rerun at every corner, so the hold follows the pad's time constant there.

The hold of a point is one input ramp, plus the expected delay where it is positive, plus 9.2 time constants of the slow transition, where a time constant is the 10 % to 90 % time over ln 9. A single pole settles to 0.1 % of the swing in 6.9 time constants. With 4.6 time constants, sg13g2_IOPadTriOut4mA at burn-in, 0.02 ns and 10 pF kept 0.078 % of its swing before the falling edge, which moved cell_fall by 6.95 ps (0.083 %), in a run of the review of this change (finding R4 of "Design review findings"). The expected delay is added because some delays do not depend on the load, such as the kit's disable delays of sg13g2_IOPadTriOut30mA at burn-in (3.45 ns to 3.90 ns at every load, against 0.74 ns for the pad's transition at 1 pF). The pilot points themselves start with a hold of a base plus a share per unit of load plus one ramp, and are rerun up to four times, each time with the hold doubled if they did not settle, because a weak driver at a slow corner can need several times that hold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Family
     - Base of the pilot hold
     - Share of load
   * - drive
     - 3 ns
     - 0.6 ns per pF
   * - receive
     - 2 ns
     - 4 ns per pF
   * - enable
     - 3 ns
     - 2 ns per pF
   * - disable
     - 4 ns
     - none

Each pin is measured against its own swing, which is iovdd for pad and vdd for every other pin.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Definition
   * - cell_rise
     - output at 50 % rising, less input at 50 % rising
   * - cell_fall
     - output at 50 % falling, less input at 50 % falling
   * - rise_transition
     - output from 10 % to 90 % on its rising edge
   * - fall_transition
     - output from 90 % to 10 % on its falling edge
   * - settled high
     - output at the start of the falling input ramp
   * - settled low
     - output at 99 % of the last hold

The output must have settled within 0.1 % of its swing before the next edge, that is at its high rail when the input starts to fall and at 0 V near the end of the run. A residue before an edge moves that edge's crossing by about the same share of its transition, so the level is that of the step check (see Time step). A point that misses either level, or whose output crossing lies outside the run, gives no number and is retried with a longer hold (see Failed points and retries). The thresholds of 50 %, 10 % and 90 % are fixed in the deck. The kit's nominal library states the same thresholds and slew_derate_from_library 1.0, and the writer copies the kit's values into the header.

Enable and disable measurement
------------------------------

The enable and disable arcs run from c2p_en to pad. The related pin's ramp and the delay and slew thresholds are those of Transition measurement. Each transient measures both edges of a grid point, and the edges that only set up a state use a ramp of 25 ps. In the gate decoder of these cells c2p reaches the output stage only through a NOR and a NAND gated by c2p_en, so c2p can change 0.5 ns after c2p_en has fallen without moving the pad.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Phase
     - Enable deck
     - Disable deck
   * - start
     - c2p at 0 V and c2p_en high, so the driver holds pad at 0 V
     - c2p and c2p_en high, pad held at iovdd/2 by an ideal source, so the driver sources a steady current into it
   * - first edge
     - c2p_en falls and a pull to 0 V ramps on, c2p rises 0.5 ns later, the pull lets go, and at the end of the release wait c2p_en rises with the point's ramp (Z1)
     - c2p_en falls with the point's ramp (1Z)
   * - hold
     - the point's hold
     - the point's hold
   * - second edge
     - c2p_en falls and a pull to iovdd ramps on, c2p falls 0.5 ns later, the pull lets go, and at the end of the release wait c2p_en rises with the point's ramp (Z0)
     - c2p falls, c2p_en rises 0.5 ns later, and after the release wait c2p_en falls with the point's ramp (0Z)
   * - end
     - the point's hold
     - the point's hold

For enable, a pull holds the pad at the rail it starts from until just before c2p_en rises. The pull is a conductance to that rail (a behavioural current source whose current is the conductance times the pad's distance from the rail), so switching it injects no charge. It ramps on over 0.2 ns at the disable, after the level at the end of the previous hold has been sampled, stays on while c2p is set, and ramps off over 0.2 ns, ending 0.3 ns before the ramp of c2p_en starts. Its conductance is (load + 0.3 pF) / 0.3 ns, where the load is the capacitor outside the cell, so 4.33 mS for 1 pF and 34.3 mS for 10 pF. 0.3 pF is taken for every cell, above the largest pad capacitance measured (236 fF, sg13g2_IOPadInOut30mA at nominal), so the pull's time constant is at most 0.3 ns. The release is tied to the edge, so a retry with a longer release wait holds the pull longer too. When c2p_en rises, the pad is held only by its own charge and the load, and no termination is connected. The delay and transition are those of the pad, measured only on crossings after the start of the measured ramp.

Without the pull the pad floated from the disable to the edge, and the disabled driver's gates kept coupling charge into it for most of the release wait, so the edge started beyond the rail. The table gives the pad's level when c2p_en starts to rise, over every enable point of each cell. The levels without the pull come from the enable arcs characterised with the code of commit 24e8d59 (``trips.characterise.characterise_arc`` on the four enable arcs at each corner). The levels with the pull come from ``trips characterise --corner nominal`` and ``trips characterise --corner burn-in`` at commit f83482e and, at cold-start, from the four enable arcs characterised alone with the same code. ngspice prints the levels to six digits, so a level near iovdd is known to within about 5 uV.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Cell
     - Corner
     - Before Z1, from 0 V
     - Before Z0, from iovdd
     - With the pull, Z1
     - With the pull, Z0
   * - sg13g2_IOPadTriOut4mA
     - nominal
     - -27.3 to -3.7 mV
     - +9.6 to +68.3 mV
     - within 0.1 uV
     - within 5 uV
   * - sg13g2_IOPadTriOut30mA
     - nominal
     - -63.3 to -18.5 mV
     - +31.0 to +84.1 mV
     - within 0.1 uV
     - within 5 uV
   * - sg13g2_IOPadInOut16mA
     - nominal
     - -54.9 to -12.6 mV
     - +28.0 to +85.5 mV
     - within 0.1 uV
     - within 5 uV
   * - sg13g2_IOPadInOut30mA
     - nominal
     - -62.7 to -18.4 mV
     - +30.9 to +83.3 mV
     - within 0.1 uV
     - within 5 uV
   * - sg13g2_IOPadTriOut4mA
     - burn-in
     - -23.7 to -3.1 mV
     - +8.1 to +56.6 mV
     - within 0.2 uV
     - within 5 uV
   * - sg13g2_IOPadTriOut30mA
     - burn-in
     - -59.2 to -16.7 mV
     - +26.6 to +69.0 mV
     - within 1.6 uV
     - within 160 uV
   * - sg13g2_IOPadInOut16mA
     - burn-in
     - -50.5 to -11.0 mV
     - +24.0 to +72.2 mV
     - within 0.9 uV
     - within 5 uV
   * - sg13g2_IOPadInOut30mA
     - burn-in
     - -58.7 to -16.7 mV
     - +26.6 to +68.4 mV
     - within 1.6 uV
     - within 170 uV
   * - sg13g2_IOPadTriOut4mA
     - cold-start
     - -30.8 to -4.3 mV
     - +11.2 to +81.0 mV
     - within 0.1 uV
     - within 5 uV
   * - sg13g2_IOPadTriOut30mA
     - cold-start
     - -65.3 to -19.9 mV
     - +35.3 to +96.4 mV
     - within 0.2 uV
     - within 5 uV
   * - sg13g2_IOPadInOut16mA
     - cold-start
     - -58.0 to -14.2 mV
     - +32.4 to +97.5 mV
     - within 0.1 uV
     - within 5 uV
   * - sg13g2_IOPadInOut30mA
     - cold-start
     - -64.7 to -19.9 mV
     - +35.3 to +95.5 mV
     - within 0.2 uV
     - within 5 uV

With the pull, the largest drift of the pad between the end of the ramp-off and the start of c2p_en's ramp was 38 uV (sg13g2_IOPadTriOut30mA at burn-in), against the limit of 0.1 % of the swing (3.0 mV there). The pad then moves under the driver alone, and no pull or termination acts on it up to its 10 % crossing. The start bias changed the enable tables at nominal by up to 24.4 ps (cell_fall of sg13g2_IOPadTriOut4mA at 0.64 ns and 10 pF) and by up to 3.28 % (fall_transition of sg13g2_IOPadTriOut30mA at 0.17 ns and 1 pF, 10.7 ps), where the floating start had made the delays longer and the transitions shorter (section Change at the enable start and the charge window).

For disable, the driver current is the current into the ideal source, so the load capacitor in parallel carries none. Each measured edge divides that current by its value at the start of the edge. The delay runs from the 50 % crossing of c2p_en to the first crossing of 10 % after the start of the ramp, and the transition from the 90 % crossing to the 10 % crossing. Because the load does not change these values, each input transition is simulated once, at the first load of the grid, and its values are written at every load of the table. The pilot of the disable family uses that load only.

The disable transition is a time of the driver current, not a slew of the pad. OpenSTA keeps at each pin the largest slew of all arcs into it. Where c2p_en is a net, even one held high by set_case_analysis, the enable and disable arcs count among them, so the slew that OpenSTA reports at the pad for a data edge is the largest of the drive, enable and disable transitions at that load. A max_transition on the pad port is checked against that slew. The enable transitions are slews of the pad, but of an enable edge. Arrivals at the pad are not affected. Where c2p_en is tied to a constant in the netlist (1'b1 in Verilog), only the drive arc sets the pad's slew.

The table lists the cases found by OpenSTA 3.1.0 on the nominal library of commit ab4c755, with c2p driven by a sg13g2_dfrbp_1 of the kit's typical 1.20 V library, c2p_en from a port without an input transition held at 1 by set_case_analysis, and a set_load of 1, 2, 3, 4, 5, 7 and 10 pF on each pad. The excess is the reported slew over the one reported with the enable and disable groups removed from a copy of the library. No arrival at the pad changed, and sg13g2_IOPadTriOut4mA was affected by less than 0.2 % (rise at 1 pF).

.. list-table::
   :header-rows: 1
   :widths: 34 10 18 14 24

   * - Cells
     - Pad edge
     - Arc that sets the slew
     - set_load
     - Excess
   * - sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut30mA
     - fall
     - disable (1142.0 ps)
     - 1 pF to 4 pF
     - 28.4 % to 28.5 % at 1 pF, 5.9 % to 6.0 % at 4 pF
   * - sg13g2_IOPadInOut16mA
     - fall
     - disable (642.0 ps)
     - 1 pF
     - 15.8 %
   * - sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut30mA
     - rise
     - enable
     - 1 pF to 10 pF
     - 8.7 % to 8.9 % at 1 pF, 0.6 % at 10 pF
   * - sg13g2_IOPadInOut16mA
     - rise
     - enable
     - 1 pF to 10 pF
     - 2.7 % at 1 pF to 0.1 % at 10 pF

The release wait is 8 ns at every corner. In it the driver lets go of the pad while the pull holds it (enable), or turns on into the source (disable). At burn-in the current of sg13g2_IOPadTriOut30mA into the source still moved by 0.28 % over the last quarter of a 6 ns wait. A point gives no number, and is retried with a longer wait, where the state before a measured edge is not reached:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Family
     - State required before each measured edge
   * - enable
     - pad within 0.1 % of the swing of the rail it starts from, on either side, when c2p_en starts to rise, and moved by no more than 0.1 % of the swing between the end of the pull's ramp-off and that instant
   * - disable
     - the driver current moved by no more than 0.1 % of its value over the last quarter of the release wait before 0Z

The state at the end of each hold is checked as for the other families. For enable the pad must lie within 0.1 % of the swing of its rail. For disable the driver current must have fallen below 1 % of its value before the edge, because a window that ends earlier may miss the delay of a driver that lets go late, such as the kit's 1Z delay of 3.45 ns at every load of sg13g2_IOPadTriOut30mA at burn-in.

Receive with the driver on
--------------------------

The receive arc of an InOut cell is measured with c2p_en and c2p at 0 V, as for sg13g2_IOPadIn, and written without a when condition. A condition ``when : "!c2p_en"`` would drop the arc while the driver is on, so OpenSTA would not time a path from the pad to p2c with c2p_en tied high, as ``tests/test_readback_path.py`` shows on a copy of the library with that condition. Before the arc is written, the receiver is compared across the two enable states on the same pad waveform:

1. With c2p_en at vdd, c2p rises and falls with the fastest drive slew of the grid (0.02 ns), the cell's own driver moves pad into the smallest drive load (1 pF), and p2c drives the smallest receive load (24 fF). The pad voltage is printed at every time point of the run.
2. That waveform is replayed as a PWL source on pad with c2p_en and c2p at 0 V, with the same p2c load and the receive family's option set, its maximum step taken from the smaller of the driven pad's and p2c's transitions. Time points closer than 0.1 ps to the last one kept are dropped from the PWL, because under reltol 1e-5 the driven run restarts after each source corner with steps of about 1 fs, and a PWL with corners that close stopped the replay with "timestep too small".
3. Delays and transitions from pad to p2c of both runs are compared. If all four agree within the off-grid bound (5 % or 2 ps, whichever is larger), the arc is written. If not, or if either run fails, the arc is left out and listed with the difference.

The driven edge is not a ramp, and the receiver switches far from the pad's 50 % point, so a ramp would not isolate the enable state. A ramp through the 10 % and 90 % points of the driven edge moved the delays by 12.9 ps (cell_rise) and 61.1 ps (cell_fall) on sg13g2_IOPadInOut16mA and by 6.8 ps and 164.1 ps on sg13g2_IOPadInOut30mA (``tests/test_readback.py::test_replay_tells_the_driven_edge_from_a_ramp_of_the_same_slew``). A table measured in the driven state cannot be placed on the index grid either, because the driver sets the pad's slew.

In the kit's netlist the receiver of an InOut cell is connected to the pad node alone, and the supplies of both runs are ideal, so the comparison can only confirm that p2c has no path from c2p_en other than through the pad. A replay in which c2p_en was held high, so that the driver fought the source, moved no delay by more than 0.003 ps (review finding R16). Supply bounce from the driver's current is not part of either run.

The comparison of the nominal corner (CI run of commit 7f3a92f) found no difference beyond 0.073 ps, 0.023 of the bound, so both receive arcs are written without a when condition.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell, quantity
     - c2p_en high
     - c2p_en low, replayed
     - Difference
     - Share of bound
   * - sg13g2_IOPadInOut16mA cell_rise
     - 35.625 ps
     - 35.583 ps
     - 0.042 ps
     - 0.021
   * - sg13g2_IOPadInOut16mA rise_transition
     - 62.979 ps
     - 62.906 ps
     - 0.073 ps
     - 0.023
   * - sg13g2_IOPadInOut16mA cell_fall
     - 692.585 ps
     - 692.597 ps
     - 0.012 ps
     - 0.000
   * - sg13g2_IOPadInOut16mA fall_transition
     - 128.987 ps
     - 128.947 ps
     - 0.040 ps
     - 0.006
   * - sg13g2_IOPadInOut30mA cell_rise
     - 32.418 ps
     - 32.376 ps
     - 0.042 ps
     - 0.021
   * - sg13g2_IOPadInOut30mA rise_transition
     - 63.475 ps
     - 63.414 ps
     - 0.061 ps
     - 0.019
   * - sg13g2_IOPadInOut30mA cell_fall
     - 965.069 ps
     - 965.080 ps
     - 0.011 ps
     - 0.000
   * - sg13g2_IOPadInOut30mA fall_transition
     - 151.283 ps
     - 151.248 ps
     - 0.035 ps
     - 0.005

The comparison also looks the receive table up at the driven pad's own 10 % to 90 % times and the same p2c load. The difference is what the shape of a driven edge does to a table measured with ramps, and it is printed by ``trips characterise`` and kept in ``arcs.json``. It is large on the falling edge:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Driven pad rise and fall
     - cell_rise, driven less table
     - cell_fall, driven less table
     - fall_transition, driven less table
   * - sg13g2_IOPadInOut16mA
     - 475.2 ps, 548.3 ps
     - +13.0 ps
     - +61.0 ps
     - +6.2 ps
   * - sg13g2_IOPadInOut30mA
     - 459.5 ps, 868.2 ps
     - +6.9 ps
     - +164.1 ps
     - +28.5 ps

The receive tables therefore hold for a pad driven by a ramp, as a board or a tester drives it. A read-back of the cell's own driven edge through these tables reads up to 164 ps (17 %) early, and no table on the index grid can hold that edge. This stands in ``signoff/pending`` with the c2p to p2c arc (arc:inout_readback). The driven cell_fall is long (0.69 ns and 0.97 ns), because the receiver switches low only late in the pad's tail. On sg13g2_IOPadInOut16mA p2c crossed its 50 % point 0.37 ns after the pad had fallen below 0.2 V. The receive tables give 0.43 ns at their fastest ramp. OpenSTA does not time a path that leaves a flip-flop through c2p and comes back through p2c of the same instance, because it does not connect the driver side of an inout pin to its own receiver, and the library has no c2p to p2c arc. The read-back that OpenSTA times is the one from a pad input delay to p2c, which the missing when condition keeps (``tests/test_readback_path.py``). The c2p to p2c arc stands in ``signoff/pending`` as arc:inout_readback.

Pin capacitance
---------------

The capacitance of every input and inout pin of the cell, and of every output pin with a three_state string, is measured by charge over swing. In this release these are the pads of sg13g2_IOPadIn and of the TriOut and InOut cells (swing iovdd), and c2p and c2p_en (swing vdd). The pins and their classes come from the project's cell table: the input pad of sg13g2_IOPadIn, the three-state output pads of the TriOut cells, the bidirectional pads of the InOut cells, and the core inputs c2p (cells with a drive arc) and c2p_en (cells with an enable arc). A core input is measured twice, with the other core input at 0 V and at vdd, because the latch it sets changes the load (c2p of the TriOut cells is about a third larger with c2p_en high, where the drive arcs are timed), and the larger mean is written. The pad of a three-state cell is measured with the driver off (c2p_en at 0 V) twice, with c2p at 0 V and at vdd. The larger mean is written here too, the first of equal ones. Both are stored in ``capacitance.json`` and printed by ``trips characterise``, and ``trips capacitance --corner NAME --cell CELL --pin PIN`` measures one pin in each of its states. The drive and enable arcs of a TriOut or InOut cell start once its pad is measured, because their loads are set from the written pad capacitance (see Liberty writer). The pad runs once however many arcs wait for it.

A source ramps the pin from 0 V to its swing in 3 ns, starting at 1 ns, holds it for 5 ns, ramps it back in 3 ns and holds it for 5 ns more. It then makes the same cycle again, and only the second cycle is measured. From the operating point the inner node of a stacked gate in the decoder can sit where no later cycle leaves it, and it kept part of the first edge's charge (1.2 % on c2p and 2.6 % on c2p_en of sg13g2_IOPadTriOut30mA at nominal, c2p_en then reading 26.77 fF rising against 27.50 fF on later edges).

The charge of each edge is the current into the pin integrated over its 3 ns ramp and a window of 5 ns after it, less the leakage. The leakage of each level is that level's DC current from an operating point of the cell with the pin at that level, taken in the same deck after the transient (``alter`` of the pin source's DC value, then ``op``; ngspice 45 then uses the DC value and not the PWL value at time 0). Across a ramp the leakage is the mean of the two levels. The rising and falling charges over the swing give rise_capacitance and fall_capacitance, and their mean gives capacitance.

The current of a core input does not settle within the window, nor within any practical hold. The node between the series transistors of the core-side NAND2 and NOR2 of the gate decoder is charged below threshold by the transistor that c2p_en or its inverse gates, about 24 mV per doubling of time, and it couples back into the pin through the overlap capacitance of the transistor that c2p gates. The pin current therefore falls about as 1/t after the ramp, and c2p_en shows the same tail at its high level. A rule that took the current at the end of a hold as the leakage refused these runs at any hold length (at burn-in the c2p runs with c2p_en high of all four three-state cells missed it by 9 % to 10 %). The tail arrives far later than any edge that the library's delay calculation models, so the window leaves it out. The table gives the share of the edge charge that the tail beyond the window carries, measured to the operating point, on the core inputs of sg13g2_IOPadTriOut4mA, whose gate decoder is the same circuit in the other three-state cells.

The shares are given rising and falling, from ``python -m trips.charge_tail --corner NAME --cell sg13g2_IOPadTriOut4mA`` at commit f83482e, which runs the production deck for the window and a second deck that holds each level for 5 ms (low) and 0.5 ms (high) after the measured edge, integrates the current less the operating point's DC current beyond the window, and refuses a tail whose current has not returned to the DC value. The two decks' windows agreed within 0.04 %.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - c2p, c2p_en low
     - c2p, c2p_en high
     - c2p_en, c2p low
     - c2p_en, c2p high
   * - nominal
     - 1.06 % and 1.27 %
     - 0.77 % and 0.88 %
     - -1.06 % and -3.11 %
     - 0.00 % and 0.00 %
   * - burn-in
     - 0.99 % and 1.27 %
     - 0.64 % and 0.81 %
     - -0.88 % and -3.36 %
     - 0.00 % and 0.00 %
   * - cold-start
     - 0.98 % and 1.15 %
     - 0.64 % and 0.78 %
     - -1.00 % and -2.93 %
     - 0.00 % and 0.00 %
   * - 150 C (``tests/cases/corners_hot.toml``)
     - 0.84 % and 1.14 %
     - 0.43 % and 0.64 %
     - -0.67 % and -3.50 %
     - 0.00 % and 0.00 %

The largest tail is that of c2p_en with c2p low, and it runs the other way: the node between the series transistors of the decoder's NAND2 falls from about 0.50 V to 0.05 V over about 100 us after c2p_en falls, so the window holds up to 3.5 % more charge than the edge moves to the operating point. That case is not the one written, because c2p_en is written with c2p high, the larger of its two states, which has no tail. Of the written cases c2p with c2p_en high carries the most, 0.88 % at nominal. c2p of sg13g2_IOPadOut16mA, which has no c2p_en, has no tail (below 0.001 %). Every share lies inside the specification's 5 %, and the figures of the review of the plan (0.44 % to 1.19 %, c2p only) do not cover the c2p_en case.

Each operating point is compared with the state the transient reaches, because the level shifters hold latches. The output pins that are driven in that state (p2c where the pad is driven or is the pin, and the pad where the driver is on and the pad is not the pin) must lie within half their swing of their level at the end of the matching hold. A latch whose state reaches no pin is not compared. A pad whose driver is off floats, and its operating point lies where leakage puts it (1.97 V on sg13g2_IOPadInOut30mA with c2p_en and c2p low at nominal, against -0.16 V at the end of the transient's hold), so it is not compared either. The DC current of c2p_en at that level does not follow the pad: with the pad tied to 0 V it is the same to 0.1 % (``tests/test_capacitance.py::test_core_input_leakage_does_not_follow_a_floating_pad``).

A measurement is refused in these cases, judged in this order:

- the two charges have opposite signs. A driver that is on fights the source on the pad, so its charges come out of opposite sign (sg13g2_IOPadTriOut4mA with c2p_en high at nominal: +3.92 pC rising, -3.11 pC falling). This refusal stops the characterisation of the corner, and no library is written,
- either charge is zero or negative,
- the DC current at either level, from the operating point and without any subtraction, exceeds 1 uA. The largest DC current of a legitimate run was 0.28 nA at nominal (c2p_en with c2p high), 2.77 nA at burn-in and 12.43 nA at 150 C (the pad of sg13g2_IOPadInOut30mA), while a driver left on draws 4.0 mA at nominal at the level where it fights the source and only leakage at the other (15 pA). A window-end current less the DC current cannot serve as this guard, because a driver that is on is a DC path and reads zero there,
- the two charges differ by more than 1 % of their mean, which is how a window outside the run shows, because ngspice integrates it to 0,
- an operating point is not in the state the transient reaches.

A refusal other than opposite charges leaves the cell out of the corner's library, with its arcs, and the refused run stands in the corner's ``misses.txt`` as ``CELL/capacitance/CORNER`` with its reason, its figure and its run folder, so that it must stand in ``signoff/pending``. Every refusal is printed by ``trips characterise`` as one line on stderr.

A capacitance deck runs at a maximum step of 10 ps with an expected CPU time of 2 s, and it is not retried.

Simulation set-up
-----------------

Every deck has the same frame.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Setting
   * - Title line
     - ``* trips CELL FAMILY RELATED to PIN at CORNER``
   * - Device models
     - ``.lib`` of the corner's sections (see Corners) and ``.include sg13g2_bondpad.lib``
   * - Temperature
     - ``.temp`` of the corner
   * - Cell
     - ``.include`` of the merged netlist and ``xdut`` with the port order of its ``.subckt`` line
   * - Supplies
     - vss and iovss at 0 V, vdd and iovdd at the corner's voltages
   * - Substrate
     - tied to ground inside the errata netlist
   * - Options
     - ``.option method=gear trtol=0.15`` with the reltol of the family's chosen set (section Time step), repeated by ``option`` before each point's ``tran``, so that a retried point can run at its own set
   * - Threads
     - ``set num_threads=1`` in ``.control``, and OMP_NUM_THREADS=1
   * - Environment
     - PDK=ihp-sg13g2 and PDK_ROOT the folder that holds the kit
   * - Initialisation
     - the kit's ``.spiceinit`` copied beside each deck, which sets the source path and loads the OSDI models

The rppd resistors of the cells connect to a substrate node sub!. ngspice has no global nodes by the '!' suffix, so the node is local to each subcircuit and floats, which shows as singular-matrix and gmin-stepping notes, and a top-level ``vsub sub! 0 0`` in a deck ties nothing inside the cell. The errata netlist therefore connects the rppd instances to node 0 in place of sub!, so the sign-off, which includes the same netlist, simulates the same circuit.

Time step
---------

Each transient leaves its time step to ngspice's truncation-error control under a tight reltol and bounds it only by a maximum step that follows the point's own time scales, so that the holds, in which nothing moves, are crossed in a few long steps. The transient runs with ``tran STEP STOP 0 STEP``, where STEP is the point's maximum step: a share of the smaller of its input slew (index_1) and the expected fast transition of its load from the pilot, never below 0.4 ps. The output transition enters because a slow ramp can drive a fast output, as on sg13g2_IOPadIn, where a 3.5 ns pad ramp into 24 fF gives a p2c edge of about 0.13 ns. The pilot has no expected transition yet and takes the share of its input slew. Every option set is defined in ``trips/options.py``, and the library header lists the set of each kind of deck.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 58

   * - Family
     - reltol
     - Share
     - Retry sets
   * - drive
     - 3e-5
     - 3
     - reltol 1e-5 and share 1.5, then reltol 1e-5 at 0.3 ps
   * - receive
     - 1e-5
     - 1
     - reltol 1e-5 and share 0.5, then reltol 1e-5 at 0.3 ps
   * - enable
     - 3e-5
     - 1
     - reltol 1e-5 and share 0.5, then reltol 1e-5 at 0.3 ps
   * - disable
     - 1e-5
     - 3
     - reltol 1e-5 and share 1.5, then reltol 1e-5 at 0.3 ps

Every set uses ``method=gear trtol=0.15``. The charge-over-swing capacitance decks keep a fixed 10 ps step at reltol 1e-3, at which halving the step moved no pin or capacitor result by more than 0.01 %, and the AC sweeps of the pad capacitance run at reltol 1e-3. The periodic deck of the core-input check runs at reltol 1e-3 with a fixed 1 ns maximum step, at which halving the step moved no core-input result by more than 0.13 % and none lay more than 0.29 % from a run at reltol 1e-5 and 0.25 ns. The own checks take the set of the family they re-simulate (off-grid, second decks, read-back). The Z check takes the disable set's reltol with its own step of a 400th of the pull's time constant, and the timed path takes the set of least reltol with a maximum step of at most 10 ps.

The sets were chosen by the step study, ``make step-study``. For each arc of the six cells at nominal, burn-in and cold-start it runs the four corners and the middle of the arc's kit grid (the disable family at its first load only, since its table does not depend on load) at each candidate set, at the set used before it (reltol 1e-3 and a maximum step of 0.015 of the same time scale, at least 5 ps for drive, enable and disable and 2 ps for receive) and at the reference set (a fixed 0.4 ps maximum step, reltol 1e-5). All sets of a point share the hold from one pilot at the set before, so that only the step differs. The candidates are reltol 1e-4, 3e-5 and 1e-5 with shares of 0.1, 0.3, 1 and 3. A set passes a family when every delay and transition of every point lies within 0.5 ps or 0.1 % of the reference, whichever is larger, at all three corners, and every point completed on its first try, and the passing set with the fewest ngspice CPU seconds over the family is chosen. A failed point is run once more at its set with the input edge moved by a third of its step, and a failed reference point again at 0.3 ps.

The table gives the chosen set of each family at each corner with its CPU seconds over the family's arcs (five points each) against the set before, its worst difference from the reference as a share of the bound, and the point of that difference. It comes from ``make step-study`` at commit d3b8797, which found every deck in the cache and took the CPU seconds of the runs that made them. Those runs were two earlier runs of the same decks on the working tree before commit c01c970, the first with shares up to 1 (3457 s on 7 cores) and the second with the shares of 3 added (174 s on 8 cores), so the CPU seconds were measured with 7 or 8 ngspice processes at once. The whole printout is in ``doc/step_study.txt``, which ``make step-study`` writes as ``build/step_study/report.txt``.

.. list-table::
   :header-rows: 1
   :widths: 10 11 9 9 7 14 40

   * - Family
     - Corner
     - CPU s
     - CPU s before
     - Ratio
     - Worst (share of bound)
     - Point
   * - drive
     - nominal
     - 41.2
     - 75.8
     - 0.54
     - 1.44 ps (0.42)
     - sg13g2_IOPadTriOut4mA, 0.33 ns, 4 pF, fall_transition
   * - drive
     - burn-in
     - 40.6
     - 95.6
     - 0.42
     - 1.52 ps (0.67)
     - sg13g2_IOPadOut16mA, 0.02 ns, 1 pF, cell_fall
   * - drive
     - cold-start
     - 45.4
     - 58.7
     - 0.77
     - 0.87 ps (0.47)
     - sg13g2_IOPadOut16mA, 2.5 ns, 1 pF, cell_rise
   * - receive
     - nominal
     - 14.6
     - 41.8
     - 0.35
     - 0.26 ps (0.52)
     - sg13g2_IOPadIn, 3.5 ns, 0.24 pF, fall_transition
   * - receive
     - burn-in
     - 11.2
     - 38.5
     - 0.29
     - 0.30 ps (0.61)
     - sg13g2_IOPadInOut30mA, 0.6 ns, 0.144 pF, fall_transition
   * - receive
     - cold-start
     - 13.7
     - 40.4
     - 0.34
     - 0.27 ps (0.54)
     - sg13g2_IOPadInOut30mA, 3.5 ns, 0.24 pF, fall_transition
   * - enable
     - nominal
     - 58.7
     - 116.2
     - 0.51
     - 0.35 ps (0.53)
     - sg13g2_IOPadTriOut30mA, 0.33 ns, 4 pF, fall_transition
   * - enable
     - burn-in
     - 64.6
     - 135.1
     - 0.48
     - 0.39 ps (0.75)
     - sg13g2_IOPadTriOut30mA, 2.5 ns, 1 pF, fall_transition
   * - enable
     - cold-start
     - 58.5
     - 97.4
     - 0.60
     - 0.27 ps (0.54)
     - sg13g2_IOPadTriOut30mA, 0.33 ns, 4 pF, fall_transition
   * - disable
     - nominal
     - 29.5
     - 43.3
     - 0.68
     - 0.19 ps (0.38)
     - sg13g2_IOPadTriOut4mA, 2.5 ns, fall_transition
   * - disable
     - burn-in
     - 29.7
     - 53.3
     - 0.56
     - 0.39 ps (0.75)
     - sg13g2_IOPadTriOut4mA, 0.33 ns, fall_transition
   * - disable
     - cold-start
     - 31.3
     - 40.1
     - 0.78
     - 0.13 ps (0.25)
     - sg13g2_IOPadInOut16mA, 0.33 ns, fall_transition

Over the three corners the chosen sets take 0.55 of the CPU time of the set before for drive, 0.33 for receive, 0.52 for enable and 0.66 for disable. reltol 1e-4 missed the bound in every family (up to 3.3 times it for receive at burn-in), and reltol 3e-5 missed it for receive (1.5 times at burn-in) and disable (1.6 times at burn-in), so those two families run at 1e-5. Beyond a share of 1 the maximum step no longer sets the step in the edges, and shares of 1 and 3 differ by less than 3 % in CPU time, which is less than the spread of repeated runs of one deck (11 % on an enable deck of sg13g2_IOPadTriOut30mA), so the choice between them is a matter of cost, not of accuracy. For disable, reltol 1e-5 with a share of 1 was cheaper by 2 %, but one point of sg13g2_IOPadInOut30mA at nominal stopped with "timestep too small" on its first try, and the same set stopped at the 0.02 ns point of sg13g2_IOPadInOut16mA in the nominal characterisation, so the share of 3, which completed both, is chosen. The reference runs of the study took 1453 s (drive), 342 s (receive), 1943 s (enable) and 638 s (disable) of CPU time at nominal alone. Three reference points of sg13g2_IOPadIn and the InOut cells stopped with "timestep too small" at the end of the 4.375 ns pad ramp at 0.4 ps, with the edge moved or not, and completed at 0.3 ps, which agreed with 0.5 ps to 1 fs at one of them. At burn-in one disable point stopped in the same way at reltol 1e-5 and a share of 0.3, also after its edge was moved.

``tests/test_step.py`` keeps the smallest slew into the smallest load of each family (sg13g2_IOPadOut16mA drive, sg13g2_IOPadIn receive, sg13g2_IOPadTriOut30mA enable and disable) within the bound of the reference at each of the three corners, and a value just past the bound fails its comparison. The expected CPU time of a transient per family, which sets the stall guard, stays 3.0 s for drive, enable and disable and 1.5 s for receive.

The stop time lies a whole number of maximum steps and a quarter after the last input corner, both as written to the deck. A stop a whole number of steps and a half after that corner makes ngspice end the transient with "timestep too small" at the stop time, which stopped 17 points of the first nominal runs. With the stop placed so, the nominal characterisation needs no retry.

Failed points and retries
-------------------------

Every point echoes a mark before its transient, and the log is cut into one section per point. A point gives no number in these cases:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Points affected
   * - a value is missing, printed twice, unparsable or not finite
     - that point
   * - its section holds a line starting with "error", or "timestep too small", "simulation(s) aborted" or "fatal"
     - that point
   * - the run never reaches its mark
     - that point
   * - the output has not settled (see Transition measurement), or the state before a measured edge of enable or disable is not reached
     - that point
   * - a failure in the log ahead of the first mark, or a non-zero exit of ngspice
     - every point of the run
   * - the stall guard stops the run
     - every point without values

The stall guard reads the CPU time of the ngspice process every 0.1 s and kills its process group beyond 50 times the expected CPU time. The expected time of a point is the family's time per transient, scaled up where the run holds more than 4000 maximum steps, and a deck expects the sum over its points. The CPU time of a finished process is read when it is reaped.

Failed points are rerun together, split over decks as on the first try, at most twice, and pilot points at most four times. A point that did not settle, or whose output crossing is missing from the run ("out of interval" from a measurement), is rerun with its hold doubled and the same step, because a shorter step cannot help it. The same holds for a disable point whose 10 % crossing is missing or whose current has not fallen below 1 %. An enable or disable point that missed its state before a measured edge is rerun with its release wait doubled. Any other failure comes from a breakpoint rather than from tolerance, so the point is rerun with the input edge moved later by a third of the new step, the first time at the finer set of the same kind as the set the point first ran at (a third of its reltol, half its share and floor, never finer than the reference) and the second time at the reference's reltol of 1e-5 with a fixed 0.3 ps step (section Time step). The last try does not use the reference's 0.4 ps, which stopped with "timestep too small" at the end of the 4.375 ns pad ramp of sg13g2_IOPadIn at 3.5 ns and 0.24 pF, where 0.3 ps completes (``tests/test_characterise.py::test_last_retry_completes_where_the_reference_step_stopped``). A point whose numbers come from a retry set is listed with that set under "reruns" in ``arcs.json``, and the library header gives their count. A point that still fails leaves its arc out of the library. The arc is then written to ``misses.txt`` as ``CELL/RELATED->PIN/CORNER`` with the reason and the run folder of the last attempt. A failed pilot point leaves its arc out in the same way.

Run cache
---------

The log of every run that ended by itself is stored as ``build/cache/KEY.json``, whether or not each point gave a number, because the same deck gives the same log again. A hit writes the deck and the log into the run's folder and is judged as a fresh run, against the names expected now. A run stopped by the stall guard or ending with a non-zero exit is not stored, because that depends on the machine. A deck whose key is found is not run. ``trips characterise --require-cache`` fails when any deck reaches ngspice. The key is the SHA-256 of these items:

- the deck text,
- every file ngspice reads through ``.lib``, ``.include`` or ``.inc``, to any depth, found beside the deck, by absolute path or on the kit's source path (name and contents),
- the kit's ``.spiceinit`` and every OSDI binary it loads,
- the resolved PDK_ROOT,
- the ngspice version printed by ``ngspice -v``.

The path of the build folder is replaced by a placeholder in the deck text and the file names, so a copied build folder keeps its cache. A file named in an include that cannot be found is an error.

Grid refinement
---------------

The first table of an arc holds the kit's grid. Refinement then simulates check points and compares each of the four quantities there with the bilinear interpolation of the table, which is what OpenSTA does between points, extrapolating from the end intervals outside the grid. The check points are these:

- the midpoint of every grid cell,
- on every grid line, the interpolated zero crossing of cell_rise and cell_fall wherever the delay changes sign between neighbouring grid points,
- inside every grid cell, the interpolated zero crossing of cell_rise and cell_fall along the cell's two middle lines, wherever the interpolated delay changes sign along them.

A check is keyed by the ends of the interval it judges, so it is made once and made again only where an inserted line changed its corners.

The interpolation is done with scipy's RegularGridInterpolator, method linear, which extrapolates from the end intervals. A crossing misses when its error exceeds 1.5 ps. A midpoint misses when its error exceeds 4 % or 1.5 ps, whichever is larger, where the 4 % is taken of the smallest magnitude among the simulated midpoint and the four corners of its cell. The specification's bound applies at every point between the grid lines and shrinks toward a small corner, and an error held only to the midpoint's own value let the receive cell_rise of the InOut cells miss it between the 1.2 ns and 2.4 ns lines (by 3.2 ps at 1.43 ns and 0.2346 pF, where 5 % allowed 2.39 ps), although every midpoint passed. The crossings are checked because a delay that passes through zero has only the 1.5 ps floor there, and a midpoint can pass while the crossing misses. For a miss at a midpoint, the axis is split whose curvature, estimated from second differences of the table and multiplied by the square of the interval, costs more at the midpoint. For a miss at a crossing, the axis along which the crossing was found is split. A whole grid line is inserted at the check point and simulated, and the new cells are checked in the next round.

There are at most three rounds of insertion, followed by a last check. A table that still misses leaves its arc out and is written to ``misses.txt`` with the quantity, the error in ps, the point and the number of rounds.

Liberty writer
--------------

The writer builds ``trips_CORNER.lib`` from the kit's library of the same corner, the corner and the measured values.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Items
     - Source
   * - time_unit, voltage_unit, current_unit, leakage_power_unit, capacitive_load_unit
     - the kit's library
   * - input and output thresholds, slew thresholds, slew_derate_from_library
     - the kit's library
   * - nom_temperature, nom_voltage, operating_conditions trips_CORNER
     - the corner (nom_process and process are 1)
   * - voltage_map of vdd, vss, iovdd, iovss, and input_voltage and output_voltage groups core and pad
     - the corner
   * - area
     - SIZE of the cell's MACRO in the kit's LEF
   * - pin direction, is_pad, function, three_state, related_power_pin, related_ground_pin, input_voltage or output_voltage
     - the kit's library
   * - define_cell_area, and the cell attributes dont_touch, dont_use, cell_footprint, pad_drivers, bond_pads and pin drive_current
     - the kit's library of the corner
   * - capacitance, rise_capacitance, fall_capacitance
     - Pin capacitance
   * - timing groups with cell_rise, rise_transition, cell_fall, fall_transition
     - the tables of the arcs that were not left out

The index_2 of a table is total_output_net_capacitance, the capacitance of the whole net that the pin drives. OpenSTA sums it over every pin of the net, the driving pin included, so a pad of a TriOut or InOut cell with a set_load of 1 pF is timed at 1 pF plus the rise_capacitance of its pad pin for a rising edge and plus the fall_capacitance for a falling one. The pad's own capacitance is part of the circuit simulated, so each point of a drive or enable table of these cells is simulated with a capacitor of index_2 less the pad pin's written capacitance outside the cell, and the table then holds at index_2 what OpenSTA looks up there. The written capacitance is the mean of the two edges, and the rise and fall values differ from it by at most 0.03 fF at nominal. The disable tables do not depend on the load, the p2c pin carries no capacitance, and the pad of sg13g2_IOPadOut16mA is written without one, so for these index_2 is the capacitor outside the cell. The capacitance is written on the pad pin because a three-state or bidirectional pad is a load on its net while its driver is off. The kit's grids start at 1 pF, above every pad capacitance, so every grid point has a positive load outside the cell, and a table whose first index_2 is not above the pin's capacitance is left out.

A pin without related_power_pin or related_ground_pin in the kit stops the writer. Every SI value passes through a single function, ``to_library``, which divides by the library's unit. The written text is parsed again with liberty-parser and every table value and capacitance is compared with the values in memory to a relative 1e-5. A library that reads back differently is not written. Nor is a library written in which a cell or pin lacks one of dont_touch, dont_use, cell_footprint, pad_drivers, bond_pads and drive_current that the kit gives it, or gives it another value, or whose define_cell_area lines differ from the kit's header. ABC skips only cells marked dont_use, so a pad cell without it could be mapped in place of a buffer. The header comment records the corner, the generating command (``trips characterise --corner CORNER``), the kit library whose header items were used, the options of every transient and the name and SHA-256 of the netlist characterised.

Checks
------

CI signs the library off with ``signoff run signoff/trips.toml`` (kind models). The sign-off simulates ``build/netlist/sg13g2_io.sp``, the errata netlist with its fingers, with iovdd from the corner parameter vddio, so every point it simulates also judges the merged netlist the library was characterised on. Its configuration names all six cells. The own checks that simulate tables again (offgrid, offgrid_receive, offgrid_enable, net_load, disable_deck, receive_deck and timed_path) write a merged copy of the netlist the sign-off hands them, by the same rule, into their own run folder and simulate that. The z_state, pin_capacitance and core_capacitance checks simulate the sign-off's netlist as it is, because gmin is added per instance and off-state currents at the femtoampere level differ on the merged copy.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - What it judges
   * - logic
     - outputs settle within 10 % of a rail, or float, as the Liberty function says
   * - liberty
     - OpenSTA and Yosys read the library, and its voltages, temperature, pins, area and senses agree with the other views
   * - arcs
     - each delay and slew table of the drive arcs, the receive arc of sg13g2_IOPadIn and the enable arcs of the TriOut cells, at a grid point, between grid points and at sharp bends, is within the specification's 5 % or 2 ps of ngspice, with the library's thresholds and a straight ramp, an enabled pad starting at the other rail. Pin capacitance by charge over swing is within a factor of 1.35. Disable arcs are not simulated, and neither are the enable and receive arcs and the c2p_en capacitance of the InOut cells, for which the sign-off finds no input sequence because it treats their pad as an output.
   * - reference
     - the median error of delays and slews against the kit's tables of the corner is at most the specification's 25 %
   * - rebuilt
     - ``liberty/trips_nominal.lib`` equals the built library within 1 % or 0.5 ps
   * - faults
     - the planted faults below each fail their item
   * - spec
     - the rows of the project's own checks below

The logic check pulls a floating output with a conductance sized for about 22 fF, so the pads of the TriOut and InOut cells (110 fF to 236 fF with the driver off) do not reach 10 % of a rail in its time. Those four items stay in ``signoff/pending`` as 'tool:' rows with what was seen, and the Z check stands in.

The arcs check places index_2 as a capacitor outside the cell, while the drive and enable tables of the TriOut and InOut cells hold index_2 as the net's total with the pad included (see Liberty writer). Near the smallest loads its items of these tables therefore miss by the pad's share of the load, and each item that misses stays in ``signoff/pending`` as a 'tool:' row that gives the table read at the check's load plus the pad's capacitance, and the net_load check stands in.

The project's own checks run as ``[[bench]]`` commands of the same configuration, each with ``[[spec]]`` rows. Each refuses a library whose recorded netlist hash is not that of a file the sign-off netlist includes, and fails on a failed run, a missing table or an unreadable value.

.. list-table::
   :header-rows: 1
   :widths: 18 57 25

   * - Bench
     - Figure
     - Bound of the spec row
   * - kit (``trips.checks.kit_tables``)
     - median relative error of each table class interpolated at the kit's own points of the same arc: drive, receive and enable delay and slew, and disable delay. The kit's disable transition tables equal its disable delay tables value for value, so disable slews are not compared, and the check fails if a kit disable transition differs from its delay
     - 25 %
   * - offgrid (``trips.checks.offgrid``)
     - worst error of every disable table against direct runs of the disable deck at the disable family's chosen set, with the maximum step from the point's slew and the table's transition, at points drawn with a fixed seed off every grid line and clear of the midpoints that refinement simulated, two in every index_1 interval, one between 10 % and 40 % of it and one between 60 % and 90 %, each at a load drawn at random, because the table is flat along index_2 and every row must weigh at least 0.6 at one point, and those in the last index_1 interval also in the last index_2 interval, as a share of 5 % or 2 ps, whichever is larger
     - 1
   * - offgrid_receive (``trips.checks.offgrid --family receive``)
     - worst error of every receive table of the InOut cells against direct runs of the receive deck with c2p_en and c2p at 0 V, at one fixed-seed point near every grid node (0.1 to 0.4 of each interval away from it, in the cell above and right of it or below and left of it on the last line, so that the node weighs at least 0.36 there and the point is clear of every grid line and cell midpoint), at the interpolated zero crossings of cell_rise and cell_fall along every grid line, and at one point on the zero contour inside every cell whose corners change sign, as a share of 5 % or 2 ps, whichever is larger. The crossings along grid lines are points that refinement had checked, and the points near nodes and the crossings inside cells are points it never simulated. Each error line names the origin of its point. Both off-grid checks take the InOut cells from the project's cell table, fail on a pad written with a direction other than inout, and print a not compared line for an InOut cell whose arc was left out of the library
     - 1
   * - offgrid_enable (``trips.checks.offgrid --family enable``)
     - worst error of every enable table of the InOut cells, which the sign-off does not simulate, against direct runs of the enable deck with the step and hold that the characteriser's pilot gives, at one fixed-seed point near every grid node, placed as for receive, as a share of 5 % or 2 ps, whichever is larger. Each point is run with a capacitor of its index_2 less the pad's written capacitance, and the tables are read at that capacitor plus the pad's rise_capacitance or fall_capacitance, as OpenSTA reads them. It sees the interpolation error, and the step error is left to the step study and ``tests/test_step.py``
     - 1
   * - net_load (``trips.checks.net_load``)
     - worst error of the drive and enable tables of the TriOut and InOut cells as OpenSTA reads them against direct runs of the characteriser's decks (pilot, step and hold as the characteriser gives them). ``report_dcalc`` of OpenSTA (``sta/net_load.tcl``) gives the delay and transition of each edge at a set_load outside the cell, to which it adds the pad pin's rise or fall capacitance, and the direct run has that capacitor outside the cell. The points are drawn with a fixed seed of its own, one near every grid node and placed as for receive, so that every node weighs at least 0.36 somewhere and the points near the first index_2 line lie in the first index_2 interval, where the pad is the largest share of the load. A wrong value at a single node therefore shows here, and the 'tool:' rows of the arcs check leave no node unjudged. Any OpenSTA warning or unread report line fails the bench, and a cell left out of the library is printed as not compared
     - 1
   * - receive_deck (``trips.checks.receive_deck``)
     - at one grid point of each InOut cell's receive table, cell_rise, cell_fall and both transitions against a deck written apart from the template (own sources, waveforms written with wrdata, crossings found with numpy), at the point of that table where exchanging either the two delays or the two transitions moves the larger value most, among points whose delays are both at least 20 ps from zero. A cell whose receive arc was left out of the library is printed as not compared
     - 10 %
   * - mapping (``trips.checks.mapping``)
     - ports of ``tests/cases/pad_ring.v`` (two inputs, an output, a three-state output and a bidirectional port read back into logic) that Yosys ``iopadmap`` does not place on the pad pin of the cell each port names, reading the written library as cells (``synth/iopadmap.tcl``). Any Yosys warning or error fails the bench
     - 0
   * - disable_deck (``trips.checks.disable_deck``)
     - at index_1 0.17 ns and the first load, the 0Z and 1Z delays and transitions against a deck written apart from the template (own sources, a 0 V ammeter in series with the termination, one transient per edge, crossings found with numpy), on the cell whose two disable delays differ most there
     - 10 %
   * - pin_capacitance (``trips.checks.pin_capacitance``)
     - rise_capacitance, fall_capacitance and capacitance of each pad against the mean over the swing of the 1 MHz AC capacitance at bias points 0.1 V apart, with the driver off and the larger of the two c2p levels for a three-state or bidirectional pad, as a share of 5 % or 0.05 fF, whichever is larger, one row per class (input pad, three-state output pad, bidirectional pad)
     - 1
   * - core_capacitance (``trips.checks.core_capacitance``)
     - rise_capacitance and fall_capacitance of each core input against the rise and fall charge over the swing of a 1 MHz periodic ramp with rounded corners, at the level of the other core input that gives the larger mean, and capacitance against their mean, as a share of 5 % or 0.05 fF, whichever is larger, one row per class (c2p, c2p_en)
     - 1
   * - z_state (``trips.checks.z_state``)
     - driver off, c2p at 0 V and at vdd, a 1 MOhm pull to each rail and back: the pad's distance from the level it settles to, at R C ln 10 after the pull's edge, with C the greatest AC pad capacitance of the sweep at either c2p level (row z_state_distance), and that settled level's distance from the rail (row z_state_settled), each as a share of the swing
     - 0.1 and 0.1
   * - timed_path (``trips.checks.timed_path``)
     - OpenSTA arrival at a sg13g2_IOPadTriOut30mA pad with 5 pF through a sg13g2_dfrbp_1 flip-flop, for data rise and fall and for Z1 and Z0 of the enable path, against ngspice of the same netlist. Each enable pad is held at the rail it leaves by the enable deck's pull, from the disable at the second clock edge until 0.3 ns before the third, and must lie within 0.1 % of the swing of that rail when the clock edge starts
     - 10 %

Both capacitance checks take the pins they expect from the cell table, so a pad or core input written without rise_capacitance, fall_capacitance or capacitance fails them, as does a pin with a capacitance that the table does not list or a pad whose direction or three_state disagrees with its class.

Pads are judged against the small-signal AC mean, and core inputs against a large-signal measurement. A core input switches the latch of a level shifter, and the charge moved when the latch flips is not seen by an AC measurement at a DC bias (c2p of sg13g2_IOPadOut16mA at nominal: 40.36 fF by charge over swing, 34.07 fF by AC). Liberty's load model needs that charge, so the library keeps the charge-over-swing value. The core_capacitance check drives the pin from 0 V to vdd with a 1 MHz periodic ramp, 400 ns flat at each level with 100 ns slopes whose steepness rises and falls as a raised cosine over 10 ns at each end, with the pad floating, once with the other core input at 0 V and once at vdd, and the library is judged against the run with the larger mean, as the characteriser writes it. The corners are rounded because a probe made for the plan with a sharp triangle corner stopped ngspice with "timestep too small". At the chosen option set a sharp triangle and a sharp trapezoid both ran to the end, and the trapezoid gave values within 0.07 % of the rounded ramp, so the rounding is kept at no cost. One whole period runs before the measured one. The pin current averaged over each slope, less the flat current interpolated between the last 100 ns of the flat parts on either side, gives the charge of that edge, and the charge over vdd gives a rise and a fall capacitance. A run is refused when either charge is not positive, when the flat current over its last 100 ns differs from the 100 ns before by more than 1e-3 of the smaller slope charge, or when a measure is missing. This reaches c2p_en of the InOut cells, which the sign-off does not simulate.

The Z check runs its own AC sweep of the pad, driver off, at both c2p levels, because benches run in their own emptied folders in no fixed order, and takes the greatest capacitance C of the sweep (0 V to iovdd in steps of at most 0.1 V) at both levels. The pad's capacitance rises towards iovdd (sg13g2_IOPadTriOut30mA at nominal: 0.226 pF at 0 V and 0.243 pF at 3.3 V in the check's sweep at commit bcb4d32, against 0.218 pF charge over swing in the library), and a pull through R into a capacitance that never exceeds C comes within 10 % of its end level no later than R C ln 10. The receiver of the InOut cells adds a peak about 20 mV wide near its threshold that the sweep's steps miss (283 fF at 0.585 V on a 5 mV grid for sg13g2_IOPadInOut16mA at nominal, against 199 fF at 3.3 V, review finding R43). A C below the true greatest shortens the predicted time, so the check then asks the pad to arrive earlier than the bound needs, and a pass still shows that it floats. The charge-over-swing value would predict too short a time for the rising pull (0.10068 of the swing on sg13g2_IOPadInOut30mA with the library's 0.236 pF, in a run of the check's pull deck at commit bcb4d32, kept as ``tests/test_z_state.py::test_the_charge_over_swing_expectation_misses_on_the_rising_pull``). Each pull holds for 20 R C, and the level at the end of the hold is the settled level. The distance of the pull is taken from that level, because the pad's off-state current through 1 MOhm holds it off the rail (2.8 mV above iovss on sg13g2_IOPadTriOut30mA at burn-in, in a run of the check's functions at commit bcb4d32), and the settled level's own distance from the rail is a separate figure. A run is refused when the level moves by more than 1e-3 of the swing in the last quarter of a hold, or when the pad starts further than that from the level the falling pull settles to. A driver that is still on holds the pad at the other rail, so its settled level lies 0.99997 of the swing from the rail it is pulled to on sg13g2_IOPadTriOut30mA (a run of the patched copy at commit bcb4d32, ``tests/faults/z_state_driver_on.patch``, applied to a copy by ``tests/test_z_state.py::test_a_copy_with_the_driver_left_on_fails``).

The planted faults are patches in ``tests/faults``, each opening with a line that says it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Patch
     - Must fail
   * - ps_as_ns
     - every time written in ps under a time_unit of 1ns
     - arcs item of the c2p to pad rise delay of sg13g2_IOPadOut16mA
   * - z1_z0_exchanged
     - the enable rise and fall tables of sg13g2_IOPadTriOut30mA exchanged
     - arcs item of the Z1 delay of that cell
   * - enable_sense_inverted
     - negative_unate on every enable arc
     - liberty
   * - disable_edges_exchanged
     - 0Z stored under 1Z and 1Z under 0Z
     - spec row disable_deck_worst
   * - capacitance_driver_on
     - the pad capacitance of a three-state cell measured with c2p_en high
     - ``trips capacitance`` on that pad, which refuses the run with "gave charges"
   * - z_state_driver_on (a test, not a [[fault]] entry)
     - the Z check's pull deck with c2p_en high
     - the figure of spec row z_state_settled, 0.99997 of the swing
   * - index_2_as_external_load (a test, not a [[fault]] entry)
     - every drive and enable point simulated with index_2 as the capacitor outside the cell
     - ``tests/test_characterise.py::test_index_2_taken_as_the_external_load_is_seen``, whose copy runs its pilot at 1 pF and 10 pF instead of those less the pad
   * - inout_receive_edges_exchanged
     - the rise and fall tables of the receive arcs of both InOut cells exchanged
     - spec row receive_deck_worst

The enable delays of sg13g2_IOPadTriOut30mA differ by far more than the sign-off's tolerance at the points it checks (Z1 2387 ps against Z0 1784 ps at 0.02 ns and 10 pF, 2209 ps against 1626 ps at 0.17 ns and 7 pF), so the exchange is visible there. With the driver on, the charge-over-swing measurement cannot give a capacitance at all, so the driver-on fault is caught by that refusal and not by the pin_capacitance spec row. Charges of opposite sign stop the corner, so no library is written, and a pad written without a capacitance fails the pin_capacitance check.

After the sign-off, ``python -m trips.checks.pending`` prints ``signoff/pending``. It fails on a row that would let an accuracy check (arcs, reference, goals or an existing spec row) stand open, and on an arc or a refused capacitance run in ``misses.txt`` that no row names. The one row it keeps under arcs is a 'tool:' row of a single item, without a wildcard, whose reason names a spec row of the configuration as "the own check NAME stands in". ``make run`` copies the library to ``liberty/`` only when both pass.

Corners
-------

Corners are defined in ``corners.toml``. The resistor, capacitor and HBT sections follow the MOS corner, with wcs for ss and bcs for ff.

.. list-table::
   :header-rows: 1
   :widths: 11 6 7 7 10 31 28

   * - Corner
     - MOS
     - vdd
     - iovdd
     - Temperature
     - Model sections
     - Kit library
   * - nominal
     - tt
     - 1.20 V
     - 3.3 V
     - 25 C
     - mos_tt, res_typ, cap_typ, hbt_typ, dio_tt
     - sg13g2_io_typ_1p2V_3p3V_25C
   * - burn-in
     - ss
     - 1.08 V
     - 3.0 V
     - 125 C
     - mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss
     - sg13g2_io_slow_1p08V_3p0V_125C
   * - cold-start
     - ff
     - 1.32 V
     - 3.6 V
     - -40 C
     - mos_ff, res_bcs, cap_bcs, hbt_bcs, dio_ff
     - sg13g2_io_fast_1p32V_3p6V_m40C

The MOS section is used for both cornerMOSlv.lib and cornerMOShv.lib. The kit library of a corner is the one of the same family with the closest vdd, then iovdd, then temperature. Where it is not exact, the header says so and the kit-table check refuses the corner. A temperature outside -40 C to 125 C is flagged in the header as model extrapolation. Only nominal is characterised in this release.

Results at nominal
------------------

The results below come from the CI run of commit 7f3a92f on 8 cores (``.ci/run`` on a clean clone, which calls ``trips characterise --corner nominal --cores 8`` with an empty cache and ``signoff run signoff/trips.toml -j 8``). The characterisation made 1574 transients in 336 ngspice runs in 1307 s at a core use of 0.80 (8349 ngspice CPU seconds). Of its 1571 points, 1569 gave a number on their first try. The other two were pilot points of sg13g2_IOPadTriOut4mA at 10 pF, the drive one rerun twice and the enable one once, each time with its hold doubled. No transient failed. No arc was left out, and the second characterisation was served from the cache in 26 s. The whole CI run took 46 min 6 s (pytest 733 s, characterisation 1310 s, sign-off 639 s). The receive transient of an InOut cell costs about ten times that of sg13g2_IOPadIn, because the cell's driver is in the circuit (374 circuit equations against 57), and the receive arcs and their off-grid check take most of the time.

.. list-table::
   :header-rows: 1
   :widths: 40 30 10 20

   * - Arc
     - Grid after refinement
     - Rounds
     - Check points
   * - sg13g2_IOPadOut16mA c2p to pad
     - 7 by 6, the kit's grid
     - 0
     - 30
   * - pad to p2c of sg13g2_IOPadIn, sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA
     - 17 by 7, index_1 lines at 0.36, 0.6752, 0.7513, 0.8277, 0.9, 0.9009, 0.9739, 1.0459, 1.5 and 1.8 ns and an index_2 line at 0.1197 pF added
     - 2
     - 162 each
   * - drive, enable and disable of the TriOut and InOut cells
     - 7 by 6, the kit's grid
     - 0
     - 30 each

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Cell
     - Pin
     - rise_capacitance
     - fall_capacitance
     - capacitance
   * - sg13g2_IOPadIn
     - pad
     - 111.46 fF
     - 111.51 fF
     - 111.48 fF
   * - sg13g2_IOPadOut16mA
     - c2p
     - 40.36 fF
     - 40.36 fF
     - 40.36 fF
   * - sg13g2_IOPadTriOut4mA
     - pad
     - 109.97 fF
     - 109.94 fF
     - 109.95 fF
   * - sg13g2_IOPadTriOut30mA
     - pad
     - 217.89 fF
     - 217.91 fF
     - 217.90 fF
   * - sg13g2_IOPadInOut16mA
     - pad
     - 177.91 fF
     - 177.92 fF
     - 177.92 fF
   * - sg13g2_IOPadInOut30mA
     - pad
     - 236.04 fF
     - 236.05 fF
     - 236.05 fF
   * - TriOut and InOut cells
     - c2p
     - 33.02 fF
     - 33.02 fF
     - 33.02 fF
   * - TriOut and InOut cells
     - c2p_en
     - 34.17 fF
     - 34.17 fF
     - 34.17 fF

The pad capacitances of the TriOut and InOut cells with c2p at 0 V and at vdd agree to 0.01 fF, and the value with c2p at 0 V is written. The core inputs of these cells come from ``trips characterise --corner nominal`` at commit 8a2a931, which measured each at both levels of the other core input and wrote the larger: c2p 25.51 fF with c2p_en low and 33.02 fF with it high, c2p_en 27.50 fF with c2p low and 34.17 fF with it high. The pads and the receive and disable tables are those of the run named above. The drive and enable tables of the TriOut and InOut cells are those of ``trips characterise --corner nominal`` at commit bf5497a, whose index_2 is the net's total (section Liberty writer).

The own checks below come from ``signoff run signoff/trips.toml -j 8`` on the build of commit 4c79fd8, whose library equals the committed one. The off-grid and net-load points give the load as the capacitor outside the cell.

.. list-table:: Own checks of the sign-off run
   :header-rows: 1
   :widths: 40 30 30

   * - Spec row
     - Figure
     - Bound
   * - kit_drive_delay, kit_drive_slew
     - 9.5 %, 5.8 %
     - 25 %
   * - kit_receive_delay, kit_receive_slew
     - 4.6 %, 6.0 %
     - 25 %
   * - kit_enable_delay, kit_enable_slew
     - 12.3 %, 6.9 %
     - 25 %
   * - kit_disable_delay
     - 10.7 %
     - 25 %
   * - disable_offgrid
     - 0.057 (2.68 ps, cell_fall of sg13g2_IOPadTriOut4mA at 0.8152 ns and 1.623 pF)
     - 1
   * - receive_offgrid
     - 0.259 (0.55 ps, cell_rise of sg13g2_IOPadInOut30mA at 0.3964 ns and 0.03055 pF, near a node)
     - 1
   * - enable_offgrid
     - 0.215 (5.60 ps, rise_transition of sg13g2_IOPadInOut30mA at 0.406 ns and 1.148 pF)
     - 1
   * - net_load_worst
     - 0.297 (7.14 ps, rise_transition of the drive arc of sg13g2_IOPadInOut30mA at 0.8289 ns and 1.121 pF, 1.357 pF in OpenSTA)
     - 1
   * - disable_deck_worst
     - 0.007 %
     - 10 %
   * - receive_deck_worst
     - 0.004 %
     - 10 %
   * - pin_capacitance_pad_input, pin_capacitance_three_state_pad, pin_capacitance_bidirectional_pad
     - 0.038, 0.006, 0.021
     - 1
   * - core_input_capacitance_c2p, core_input_capacitance_c2p_en
     - 0.145, 0.026
     - 1
   * - z_state_distance, z_state_settled
     - 0.0788, 0.00002
     - 0.1, 0.1
   * - timed_path_worst
     - 1.94 %
     - 10 %
   * - mapping_unmapped_ports
     - 0 of 5
     - 0

The receive off-grid check ran 150 points on each InOut cell, 119 near the grid nodes and 31 at zero crossings of cell_rise (cell_fall does not cross zero). The receive second deck chose 0.12 ns and 24 fF on both InOut cells and gave 73.8, 56.5, 430.7 and 123.2 ps on sg13g2_IOPadInOut30mA for rise delay, rise transition, fall delay and fall transition, as the library does to 0.004 %. The disable second deck found sg13g2_IOPadTriOut30mA to have the disable delays furthest apart (43.2 %) and gave, at 0.17 ns and 1 pF, 0Z 1209.2 ps delay and 483.7 ps transition and 1Z 1874.7 ps delay and 1142.1 ps transition, against 1209.2, 483.8, 1874.8 and 1142.1 ps in the library. The net-load check ran 336 points, 42 on each drive and enable arc of the four cells, and its worst delay was 0.128 of the bound. The timed path gave 2355.0, 2063.4, 2462.4 and 1899.5 ps in OpenSTA against 2348.8, 2047.1, 2438.7 and 1863.5 ps in ngspice for data rise, data fall, Z1 and Z0.

The per-cell capacitance and Z figures below come from ``signoff run signoff/trips.toml -j 8`` on the build of commit 8a2a931. The Z check gave these values, the same with c2p at 0 V and at vdd, and the core-input check these values at the level of the other core input with the larger mean (c2p_en high for c2p, c2p high for c2p_en). The pad capacitance check gave the values of the table under Pin capacitance within 0.2 fF.

.. list-table:: Z check and core inputs at nominal
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Greatest AC pad capacitance
     - Rising and falling pull
     - c2p rise and fall (library)
     - c2p_en rise and fall (library)
   * - sg13g2_IOPadOut16mA
     - no three-state pad
     - no pull
     - 40.29, 40.29 fF (40.36, 40.36)
     - no c2p_en
   * - sg13g2_IOPadTriOut4mA
     - 0.121 pF
     - 0.0788, 0.0785
     - 33.30, 33.27 fF (33.02, 33.02)
     - 34.13, 34.12 fF (34.17, 34.17)
   * - sg13g2_IOPadTriOut30mA
     - 0.243 pF
     - 0.0778, 0.0749
     - 33.31, 33.27 fF (33.02, 33.02)
     - 34.14, 34.13 fF (34.17, 34.17)
   * - sg13g2_IOPadInOut16mA
     - 0.199 pF
     - 0.0774, 0.0747
     - 33.30, 33.27 fF (33.02, 33.02)
     - 34.14, 34.13 fF (34.17, 34.17)
   * - sg13g2_IOPadInOut30mA
     - 0.265 pF
     - 0.0773, 0.0738
     - 33.31, 33.27 fF (33.02, 33.02)
     - 34.14, 34.13 fF (34.17, 34.17)

The greatest sample of the sweep lies at 3.3 V in every cell, and every settled level lies within 0.00002 of the swing from its rail. The largest core-input error is 0.86 % (rise of c2p in the 30 mA cells). With the other core input low the same check gives 25.75 fF for c2p and 27.45 fF for c2p_en.

The receive delay class pools cell_rise and cell_fall. The kit's p2c cell_rise table does not
change along index_1 (0.083 ns at 24 fF for every input transition), while the measured rise
delay falls through zero to -0.79 ns at 3.5 ns, so that table alone differs far more than the
class median shows. The measured enable and disable delays lie below the kit's (the disable delay
runs to the 10 % point of the driver current, not to a pad level), by a median of 12.3 % and
10.7 %.

Change at the step study
~~~~~~~~~~~~~~~~~~~~~~~~

The committed nominal library was rebuilt with the chosen option sets (``trips characterise --corner nominal --cores 8`` at commit d3b8797, whose disable decks ran and whose other decks came from the cache of the same decks at commit c01c970) and compared with the library it replaces at every kit grid point with ``python -m trips.checks.library_diff --old OLD --new liberty/trips_nominal.lib --corner nominal --reference``. The tables and capacitances above come from the earlier run they name, and the rebuilt tables differ from them by these amounts at the kit points.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Arc class
     - Largest change
     - Largest change in percent
   * - drive
     - 3.15 ps, sg13g2_IOPadTriOut4mA fall_transition at 1.26 ns and 10 pF
     - 0.106 %, sg13g2_IOPadTriOut4mA cell_fall at 2.5 ns and 3 pF
   * - receive
     - 0.24 ps, sg13g2_IOPadInOut30mA fall_transition at 0.12 ns and 0.144 pF
     - 2.04 % (under 0.5 ps), sg13g2_IOPadIn cell_rise at 0.6 ns and 0.024 pF, where the delay is near zero
   * - enable
     - 3.90 ps, sg13g2_IOPadTriOut4mA cell_fall at 2.5 ns and 10 pF
     - 0.147 %, sg13g2_IOPadTriOut4mA cell_fall at 2.5 ns and 3 pF
   * - disable
     - 0.38 ps, sg13g2_IOPadTriOut30mA cell_rise at 0.1 ns and 1 pF
     - 0.035 %, sg13g2_IOPadTriOut4mA cell_rise at 0.1 ns and 1 pF

No pin capacitance changed. Four of the 2688 kit points changed by more than 0.5 ps and 0.1 % of the old value, all of them cell_fall of sg13g2_IOPadTriOut4mA at 2.5 ns (enable at 2, 3 and 4 pF, drive at 3 pF). At each of them the reference set (0.4 ps, reltol 1e-5) lies within 0.30 ps of the new value and 2.1 ps to 3.5 ps from the old one (enable at 3 pF: old 2211.47 ps, new 2214.71 ps, reference 2214.98 ps), so the new library is the closer one at all four. These slow points of the weakest driver lie between the points of the step study, and the set before it (reltol 1e-3 with a maximum step of about 37 ps at these points) was up to 0.16 % off there.

The sign-off of the rebuilt library in the CI run of commit 19dcdd1 gave the own-check figures of the table above within a few hundredths of them: kit medians of 8.7 % and 4.2 % (drive), 4.6 % and 6.0 % (receive), 10.4 % and 4.3 % (enable) and 10.7 % (disable), off-grid figures of 0.057 (disable), 0.259 (receive) and 0.158 (enable), second decks of 0.007 % (disable) and 0.004 % (receive), pad capacitances of 0.034 and 0.020, and a timed path of 0.469 %. The Z check gave 0.100688, as before.

Change at the enable start and the charge window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed nominal library was rebuilt with the pulled enable start and the windowed capacitance (``trips characterise --corner nominal --cores 8`` at commit f83482e, whose drive, receive and disable decks came from the cache of the same decks at commit 24e8d59) and compared with the library it replaces at every kit grid point with ``python -m trips.checks.library_diff --old OLD --new liberty/trips_nominal.lib --corner nominal``. No drive, receive or disable value changed. 593 of the 2688 kit points changed by more than 0.5 ps and 0.1 %, all of them in enable tables, where the floating start had made the delays longer and the transitions shorter.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Enable table
     - Largest change
     - Largest change in percent
   * - cell_rise
     - -9.79 ps, sg13g2_IOPadTriOut4mA at 0.64 ns and 10 pF
     - -0.588 %, sg13g2_IOPadTriOut30mA at 0.02 ns and 1 pF
   * - cell_fall
     - -24.40 ps, sg13g2_IOPadTriOut4mA at 0.64 ns and 10 pF
     - -1.561 %, sg13g2_IOPadTriOut4mA at 0.02 ns and 1 pF
   * - rise_transition
     - +14.33 ps, sg13g2_IOPadTriOut30mA at 0.17 ns and 1 pF
     - +2.989 %, at the same point
   * - fall_transition
     - +10.73 ps, sg13g2_IOPadTriOut30mA at 0.17 ns and 1 pF
     - +3.280 %, at the same point

Of the pin capacitances only the core inputs moved, by at most 0.056 fF (c2p fall_capacitance of the TriOut and InOut cells, 0.168 %). With c2p_en high, c2p gave 33.07 fF rising and 33.08 fF falling against 33.02 fF before, and with c2p_en low 25.51 fF and 25.52 fF against 25.51 fF. c2p_en with c2p low gave 27.47 fF and 27.50 fF against 27.50 fF and 27.49 fF. c2p_en with c2p high, c2p of sg13g2_IOPadOut16mA and every pad moved by less than 0.001 %.

The sign-off of the library before the change (commit 24e8d59) and after it, each run whole or with ``--only arcs`` and with the seed given, judged the enable arcs of the TriOut cells at the errors below, as a share of the specification's 5 % or 2 ps. The sign-off starts the pad at the rail, so the floating start showed most on the transitions of sg13g2_IOPadTriOut30mA.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Seed
     - Worst enable item before
     - Worst enable item after
   * - 0
     - 0.731, fall_transition of sg13g2_IOPadTriOut30mA between points (950 ps, 1.5 pF): table 388.5 ps, ngspice 403.2 ps
     - 0.213, the same item: table 398.9 ps, ngspice 403.2 ps
   * - 9127
     - 0.711, fall_transition of sg13g2_IOPadTriOut30mA at the grid point 170 ps and 1 pF: table 327.1 ps, ngspice 339.2 ps
     - 0.102, rise_transition of sg13g2_IOPadTriOut30mA between points (1880 ps, 2.5 pF): table 710.0 ps, ngspice 713.6 ps. At 170 ps and 1 pF the table gives 337.9 ps (0.077)

The own checks of the sign-off (``signoff run signoff/trips.toml -j 8``) gave these figures before (commit 24e8d59, ``--only spec``) and after (commit f83482e). Every other row kept its figure to the last printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Spec row
     - Before
     - After
     - Bound
   * - kit_enable_delay
     - 10.379 %
     - 10.864 %
     - 25 %
   * - kit_enable_slew
     - 4.277 %
     - 3.466 %
     - 25 %
   * - enable_offgrid
     - 0.1577
     - 0.1523
     - 1
   * - core_input_capacitance_c2p
     - 0.1714
     - 0.1451
     - 1
   * - core_input_capacitance_c2p_en
     - 0.0256
     - 0.0256
     - 1
   * - pin_capacitance_pad_input, three_state_pad, bidirectional_pad
     - 0.0377, 0.0059, 0.0206
     - 0.0377, 0.0059, 0.0206
     - 1
   * - timed_path_worst
     - 2.757 %
     - 2.764 %
     - 10 %

The timed path moved on both sides. ngspice, whose enable pads now start at the rail, gave Z1 7.7 ps and Z0 9.2 ps earlier (2438.7 ps and 1863.5 ps), and OpenSTA, reading the rebuilt tables, 7.8 ps and 9.3 ps earlier (2481.3 ps and 1915.0 ps).

``trips characterise --corner burn-in --cores 8`` at commit f83482e, which stopped on a capacitance refusal at commit 24e8d59, built every cell, arc and pin capacitance: 1754 transients in 355 ngspice runs, 1732 of 1742 points on the first try, 482 s on 8 cores at a core use of 0.52 (1996 ngspice CPU seconds, with other runs sharing the cores), and a warm rerun at that commit served all 323 decks from the cache. All ten reruns were pilot points (the drive pilots of the five driving cells and the enable pilot of sg13g2_IOPadTriOut4mA), rerun with a longer hold or release wait. No transient stopped with an error, and the driven run of the read-back comparison of sg13g2_IOPadInOut30mA was rerun with a longer hold after it missed a crossing of p2c. Its library is not committed, because burn-in is signed off with the other corners.

Benchmark
---------

``make bench`` runs the grids of the drive arc of sg13g2_IOPadOut16mA and the receive arc of sg13g2_IOPadIn at nominal with the cache off, after a pilot per arc that is not counted. It keeps to these two arcs, so that its figures stay comparable from one release to the next. The figures below come from one run at commit 3416df7 on 8 cores (``make bench``, 177 s), when the bench compared the family's floor step with the step per point. Since the step study it compares the option set before the study with the chosen set, and it has not been run in that form. The gain of the chosen sets is given per family in section Time step.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Reference
     - Measured
     - Gain
   * - transients per core-second, receive
     - 2.045 at the floor step
     - 2.594 at the step per point
     - 1.27
   * - transients per core-second, drive
     - 0.263 at the floor step
     - 0.414 at the step per point
     - 1.58
   * - transients per core-second, both arcs
     - 0.466 at the floor step
     - 0.715 at the step per point
     - 1.53
   * - core use
     - 0.144, one deck per family
     - 0.686, 14 split decks
     - 4.75
   * - CPU seconds of 8 drive points
     - 23.24 in 8 single runs
     - 18.33 in one looped deck
     - 0.70 s per launch

The step per point gains less than the hold would suggest, because most points have a fast output transition and run at or near the floor. Most of the gain in wall time comes from the split. A launch (the model load) costs 0.70 CPU s against a mean transient of 2.28 s for drive and 0.29 s for receive, so a load is 24 % of a one-point drive deck and 26 % of a seven-point receive deck. The CPU times were taken with 8 ngspice processes at once, which makes each slower than alone.

Budgets
~~~~~~~

The budgets are targets, measured by the stages that spend them and never by a timed test. ``trips characterise`` prints its ngspice CPU seconds and core use in its summary line, and ``make test`` prints the wall and CPU time of every stage, where the CPU time holds every process the stage waited for, ngspice included, and prints the sign-off's stage time before the step study beside its own. The figures below come from ``.ci/run`` on clean clones with an empty HOME, on 8 cores and under ``taskset -c 0,1``, so that ``nproc`` gives 2. With the merged fingers and the fixed option set they come from commits da955bb (8 cores) and 644de20 (2 cores, which differs from da955bb in tests, the merge's handling of netlists the kit does not contain, the stage timer of ``make test``, ``signoff/pending`` and documents only). With the option sets of the step study they come from commits 19dcdd1 (8 cores) and 076567e (2 cores, which differs from 19dcdd1 in two module docstrings and one test only). The figures before the merged fingers come from the CI run of commit 16e1188 on 8 cores (pytest 570 s on one core, characterisation 1057 s with 7283 ngspice CPU s, warm rerun 30 s, sign-off 553 s, 37.5 minutes in all).

.. list-table::
   :header-rows: 1
   :widths: 20 17 17 17 17 12

   * - Stage
     - Merged, 8 cores
     - Merged, 2 cores
     - Step study, 8 cores
     - Step study, 2 cores
     - Target
   * - pytest
     - 135 s
     - 320 s
     - 152 s
     - 273 s
     - 4 minutes on 8 cores
   * - characterisation, nominal, six cells
     - 629 s, 4417 CPU s, core use 0.88
     - 1960 s, 3886 CPU s, core use 0.99
     - 353 s, 2503 CPU s, core use 0.89
     - 1130 s, 2236 CPU s, core use 0.99
     - 3000 CPU s, core use 0.8
   * - rerun with a warm cache
     - 6.1 s
     - 5 s
     - 9.1 s
     - 5.4 s
     - 10 s
   * - sign-off of signoff/trips.toml
     - 318 s, 2252 CPU s
     - 1107 s
     - 231 s, 1445 CPU s
     - 610 s, 1207 CPU s
     -
   * - ``.ci/run``
     - 19.0 minutes (1142 s)
     - 57.5 minutes (3452 s)
     - 13.5 minutes (810 s)
     - 34.6 minutes (2074 s)
     - 25 and 100 minutes

With the Z check's own AC sweeps, the core-input check at both levels of the other core input and the capacitance decks of the core inputs at both levels, ``.ci/run`` of commit 625a24c on 8 cores took 12.7 minutes (759 s): pytest 148 s, characterisation 325 s with 2322 ngspice CPU s at a core use of 0.90 in 344 ngspice runs, warm rerun 6.6 s and sign-off 232 s (1456 CPU s). In that sign-off the z_state, pin_capacitance and core_capacitance benches took 163 s, 44 s and 77 s by the times of the first and last files in their run folders, running beside the other benches.

The option sets of the step study cut the ngspice CPU time of the nominal characterisation from 4417 s to 2503 s on 8 cores and from 3886 s to 2236 s on 2 cores, with 1574 transients in 336 ngspice runs (132 on 2 cores, whose decks hold more points each), so the target of 3000 CPU s is met on both. The merged netlist had cut it from 7283 s to 4417 s before. With 8 ngspice processes at once each runs slower than with 2, which is why the same transients take more CPU time on 8 cores. The sign-off took 231 s against 318 s on 8 cores and 610 s against 1107 s on 2 cores. On 8 cores the logic check took 170 s, the arcs check 173 s and the own benches 179 s, and on 2 cores 389 s, 419 s and 548 s.

On 2 cores the sign-off ran its benches two at a time. By the times of the first and last files in their run folders, the longest own benches took 317 s (offgrid_receive, 1027 s before) and 306 s (offgrid_enable), so every own bench ends within the 10 minutes aimed at. The 60-minute target of ``make run`` over three corners cannot be measured until the corners are built (budget:make_run in ``signoff/pending``).

With the enable pull and the charge window, ``.ci/run`` on clean clones with an empty HOME took 9.3 minutes (558 s) on 8 cores at commit 9ed381a, with pytest 114 s, characterisation 265 s with 1858 ngspice CPU s at a core use of 0.88, warm rerun 4.7 s and sign-off 142 s, and 24.0 minutes (1442 s) under ``taskset -c 0,1`` at commit 93d9be2, which differs from 9ed381a in one line of the README, with pytest 322 s, characterisation 656 s with 1295 ngspice CPU s at a core use of 0.99, warm rerun 3.1 s and sign-off 413 s. On the machine of these runs the nominal characterisation at commit 24e8d59, before the change, took 1755 ngspice CPU s on 8 cores, against 2322 s in the run of commit 625a24c, so the fall in CPU time comes from the machine and not from the change.

With index_2 as the net's total and the net_load check, ``.ci/run`` on clean clones with an empty HOME took 12.6 minutes (755 s) on 8 cores at commit d264373, with pytest 181 s, characterisation 267 s with 1873 ngspice CPU s at a core use of 0.88, warm rerun 5.3 s and sign-off 258 s, and 34.9 minutes (2092 s) under ``taskset -c 0,1`` at commit 53138fe, which differs from d264373 in two refactors of the OpenSTA runner, with pytest 477 s, characterisation 839 s with 1655 ngspice CPU s at a core use of 0.99, warm rerun 3.8 s and sign-off 728 s. The characterisation took 267 s against 265 s at commit 9ed381a on 8 cores, and 839 s against 656 s at commit 93d9be2 on 2 cores, with 1655 against 1295 ngspice CPU s for the same 1574 transients. The drive and enable arcs of a cell now wait for its pad capacitance, which cannot raise the CPU time, and the cause of the rise on 2 cores was not looked into. By the times of the first and last files in its run folder, the net_load bench took 214 s on 8 cores and 495 s on 2 cores, the longest own bench on both.

The warm rerun took 30 s before, most of it in the cache key, which read and hashed every model file a deck includes once for each of the 336 decks. The key now keeps each file's hash and include names and reuses them while the file's device, inode, size, mtime and ctime are unchanged and its ctime was at least 2 s old when it was read, so a file changed within one timestamp tick is read again. With the same decks the keys took 0.3 s to 0.5 s against 14 s to 21 s before, and they are identical.

pytest runs across the cores with pytest-xdist (``-n`` the core count, ``--dist worksteal``) and ``make test`` prints its 15 slowest tests. Every test that writes files writes them under its own temporary folder. Tests of the characteriser and of the checks that simulate tables run on the merged netlist, as the product does.

Not built yet
-------------

``signoff/pending`` lists every part that is not built, each with its reason. In short, these are the burn-in and cold-start corners and the release configuration, the c2p to p2c arc of the InOut cells and the drift report. It also holds the sign-off's floating-pad items of the TriOut and InOut cells as 'tool:' rows, for which the Z check stands in, its arcs items that place index_2 outside the cell as 'tool:' rows, for which the net_load check stands in, and the cases that the refinement rule does not meet yet (method:refinement_bound).
