Design review findings
======================

The design review of the plan was held before any design work and found the twelve failing cases below. Each row gives the case, its severity, the fix as built or the reason there is none yet, and the test or run that covers it. A part that is not built yet stands in ``signoff/pending`` under the key given, and the row names the part that will carry its test. Figures in the failing cases are the ones the review recorded, and no run of this release made them. Sections named here are those of "Measurement method".

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pad pin without related_power_pin is started by the sign-off at the core swing of 1.2 V. The drive slew of sg13g2_IOPadTriOut30mA at 1.26 ns and 2 pF came out at 324 ps against 622 ps (-48 %).
     - high
     - Every signal pin carries related_power_pin and related_ground_pin from the kit, and the writer stops on a pin that lacks either (section Liberty writer).
     - ``tests/test_liberty.py::test_pins_name_their_own_supplies``, and the sign-off logic and arcs items of sg13g2_IOPadIn and sg13g2_IOPadOut16mA. The stored sign-off report holds no result for these items yet.
   * - 2
     - The sign-off never simulates the receive arcs of the InOut cells again, because it treats an inout pin with a function as an output.
     - high
     - The bench offgrid_receive compares every receive table of the InOut cells with direct runs with c2p_en low, at fixed-seed points off the grid, in the last interval and at the zero crossings of each delay, and the bench receive_deck compares one point with a deck written apart from the template (section Checks). The sign-off does not simulate the InOut enable arcs either, so the bench offgrid_enable covers those. The disable arcs have their own (bench offgrid).
     - The spec rows receive_offgrid, receive_deck_worst, enable_offgrid and disable_offgrid, ``tests/test_offgrid.py`` and ``tests/test_receive_deck.py``, and the [[fault]] entry inout_receive_edges_exchanged
   * - 3
     - A floating pad cannot follow the pull of the sign-off's logic check, which is sized for about 22 fF. With 0.24 pF the pad reaches only 2.81 V and 0.94 V.
     - high
     - The sign-off's floating-pad items of both TriOut cells stand as 'tool:' rows in ``signoff/pending`` with what was seen (3.098 V and 0.377 V after 4.05 ns for sg13g2_IOPadTriOut4mA, 2.850 V and 0.948 V after 11.7 ns for sg13g2_IOPadTriOut30mA). Pin levels are unchanged. The own Z check stands in (bench z_state, section Checks). With the library's charge-over-swing capacitance it missed its bound by up to 0.0007 of the swing on the rising pull, because the pad's capacitance near iovdd is larger. It now times the pull with the greatest capacitance of its own AC sweep (finding 22), and the sign-off run at commit bcb4d32 gave 0.0788 of the swing at worst.
     - The spec rows z_state_distance and z_state_settled and ``tests/test_z_state.py``, where the charge-over-swing timing misses and a copy with the driver left on fails.
   * - 4
     - Libraries of a corner hold only some of the cells, and corners are written that no configuration signs off.
     - high
     - One sign-off configuration per set of libraries built together, ``signoff/trips.toml`` for nominal, ``signoff/corners.toml`` for the other corners and ``signoff/release.toml`` for all six cells at every corner. This release has ``signoff/trips.toml`` only.
     - ``signoff run signoff/trips.toml`` for nominal, which holds all six cells. The other two configurations are pending as corner:burn-in, corner:cold-start and config:release.
   * - 5
     - A stalled ngspice run is never ended. The original antenna cards crawled to 1.3 ns of 30 ns in 240 s.
     - high
     - Stall guard at 50 times the expected CPU time, whose stop is a failed run (section Failed points and retries).
     - ``tests/test_ngspice.py::test_stall_guard_stops_endless_deck`` and ``tests/test_characterise.py::test_stalled_arc_is_a_listed_miss``.
   * - 6
     - Runs fail for reasons other than the diodes, with "timestep too small" at the stop time and at a source breakpoint.
     - medium
     - Fixed option set, measured maximum step, and retries that halve the step and move the input edge by a third of the new step. "Model errata" describes the diode cause.
     - ``tests/test_characterise.py::test_retry_runs_at_the_finer_set_then_at_the_reference`` and ``test_retry_deck_carries_step_and_edge``. In an early run of ``trips characterise --corner nominal``, before the stop time was moved (section Time step), 17 points stopped with "timestep too small" at the stop time and gave numbers on the first retry. In the CI run of commit c4ae900 no transient of the four built cells failed, and the only reruns were two pilot points given a longer hold (figure 3 of "Antenna diode model errata").
   * - 7
     - The time step eats the specification's 2 ps. At a maximum step of 100 ps the p2c rise slew of sg13g2_IOPadInOut30mA at 0.12 ns and 24 fF was 67.8 ps against 56.5 ps.
     - medium
     - A maximum step measured per family, 5 ps for drive and 2 ps for receive, since replaced by the option sets that the step study chose (section Time step).
     - ``tests/test_step.py``, at the fastest point of each of the four families at each corner against the reference set (0.4 ps, reltol 1e-5), and the step study (section Time step).
   * - 8
     - The cache key misses model code, such as an edit of psp103.osdi or sg13g2_moshv_parm.lib.
     - medium
     - The key hashes every file ngspice reads, to any depth, the OSDI binaries and the resolved PDK_ROOT (section Run cache).
     - ``tests/test_ngspice.py::test_nested_model_edit_changes_key`` and ``test_osdi_edit_changes_key``.
   * - 9
     - Drift in percent breaks on the negative delays of the receive arcs.
     - medium
     - Not built yet. Drift will be given in ps, and in percent only above 50 ps.
     - The trips report, pending as report:drift.
   * - 10
     - The run-time budget leaves out grid refinement.
     - medium
     - The budget was restated with refinement.
     - ``make test``, which prints the cores and the wall time of each stage, while ``trips characterise`` prints the transients and ngspice runs.
   * - 11
     - sg13g2_IOPadOut16mA is characterised on the wrong grid. Its kit grid has loads of 1 pF to 15 pF, unlike the other drivers.
     - low
     - Grids are read per cell and arc from the kit's Liberty of the corner (section Grids).
     - ``tests/test_kit.py::test_grid``, fourteen arcs of the six cells.
   * - 12
     - The substrate node sub! floats, which shows as singular-matrix and gmin-stepping notes.
     - low
     - The errata netlist ties sub! to ground (node 0) on every rppd instance, so the sign-off, which includes the same netlist, simulates the same circuit. ngspice has no global nodes by the '!' suffix, so a top-level ``vsub sub! 0 0`` in a deck ties nothing inside the cell.
     - ``tests/test_characterise.py::test_tied_substrate_needs_no_gmin_stepping`` and ``test_untied_substrate_needs_gmin_stepping`` (the same receive deck on the errata netlist and on a copy with sub! restored).

Second review
-------------

A second review of the plan, by reading only, found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - No independent check would catch the 0Z and 1Z disable arcs swapped, or a factor of 2 in the disable transition.
     - Fixed for the TriOut cells. The bench disable_deck compares delay and transition of 0Z and 1Z separately with a deck written apart from the template, at 0.17 ns and 1 pF, within 10 %, on the cell whose two disable delays differ most (sg13g2_IOPadTriOut30mA, 43 % apart at nominal, against 1.4 % for sg13g2_IOPadTriOut4mA). At nominal the worst of the four errors is 0.015 %. The planted fault disable_edges_exchanged raises it to 136 %.
     - The spec row disable_deck_worst, the [[fault]] entry disable_edges_exchanged, and ``tests/test_disable_deck.py``, whose exchanged library exceeds 10 % on a real run.
   * - 2
     - Midpoint refinement accepts receive tables that miss the specification's 2 ps where the delay crosses zero.
     - Fixed. Refinement also simulates the interpolated zero crossing of every delay along every grid line and along the two middle lines of every cell, and holds it to 1.5 ps there (section Grid refinement). In the nominal run it inserted index_1 lines at three crossings of the sg13g2_IOPadIn cell_rise table, where the kit's grid would have missed by up to 3 ps. The off-grid check of the InOut receive arcs (bench offgrid_receive) runs at the interpolated crossings along every grid line, which refinement had already simulated, and at crossings inside cells and fixed-seed draws, which it had not, and prints the origin of each point.
     - ``tests/test_tables.py::test_zero_crossing_of_a_delay_is_checked_and_refined``. A delay from +100 ps to -300 ps with a 3.8 ps bow passes at the midpoint, misses by 2.85 ps at the crossing, and gets a grid line there. The spec row receive_offgrid and the zero-crossing tests of ``tests/test_offgrid.py``.
   * - 3
     - The condition when "!c2p_en" drops the real pad to p2c path while an InOut driver is on.
     - The receive arcs are written without a when condition, after the receiver was compared across the two enable states on the same pad waveform (finding 13) and agreed within 0.073 ps (section Receive with the driver on of "Measurement method"). On this netlist that comparison can only confirm that p2c sees c2p_en through the pad alone (R16), and the ramp-measured tables read a driven falling edge up to 164 ps early. OpenSTA then times a pad input delay to p2c while c2p_en is tied high, and a copy of the library with ``when : "!c2p_en"`` loses that path. OpenSTA still does not time a flip-flop that launches through c2p and captures p2c of the same instance, because it does not connect the driver side of an inout pin to its own receiver. That path needs a c2p to p2c arc, which stands in ``signoff/pending`` as arc:inout_readback.
     - ``tests/test_readback_path.py``, whose last case is the listed miss of the launch-to-capture path, and ``tests/test_readback.py``

Review of the design changes
----------------------------

A reviewer given only the architecture and the changes made while building this release hunted faults in those changes: zero-crossing checks in refinement, the placement of the stop time, the kit-table check with its netlist hash, and the substrate tie. The reviewer ran the project's code on synthetic tables and small ngspice decks at nominal.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The kit-table medians pool rise and fall per arc class, so one wrong table can hide behind a good one. The drive cell_rise table scaled by 1.5 is 40.5 % off the kit on its own but 23.7 % pooled, a pass. The kit's own receive cell_rise table is flat along index_1 (0.083 ns at every input transition at 24 fF) and lies 67.7 % from the measured one, while the class median is 4.4 %.
     - medium
     - The bound stays per arc class, as the specification defines it, because a per-table bound fails on the shape of the kit's flat receive table rather than on the model. The command now also prints a median per table, so such a table is visible in the sign-off report. A scaled table of the drive or sg13g2_IOPadIn receive arcs is caught by the sign-off's arcs items, which simulate every table at a grid point and between points. The disable tables, which the sign-off does not simulate, need their own independent check (second review, case 1).
     - ``tests/test_kit_tables.py::test_each_table_can_be_reported_on_its_own``
   * - C2
     - Zero crossings were checked only on grid lines. A delay linear along index_1 and bowed along index_2 passes every grid-line crossing and every midpoint, while halfway between two grid lines the interpolated zero lies 2.5 ps from the simulated delay.
     - low
     - Refinement also checks the interpolated zero along the middle line of each cell in both directions. On the refined sg13g2_IOPadIn table the reviewer simulated 15 points on the zero contour inside cells, and the worst error was 0.60 ps.
     - ``tests/test_tables.py::test_zero_crossing_inside_a_cell_is_checked``
   * - C3
     - The first stop rule placed the stop 0.3 of a step past a whole step counted from zero, but the failure depends on the distance from the last input corner. A receive point at 0.400427 ns and 24 fF, whose stop lay a whole number of steps and a half after the last corner, ended with "timestep too small" at the stop time.
     - low
     - The stop is placed a quarter of a maximum step past a whole number of steps after the last input corner, computed from the corner as written to the deck (nine digits). A stop half a step past ended that point again, a quarter past ran clean.
     - ``tests/test_characterise.py::test_stop_lies_a_quarter_step_past_the_last_corner`` (500 drawn points) and ``test_stop_that_ended_in_timestep_too_small`` (the point above in ngspice)
   * - C4
     - The decks tied sub! with ``.global sub!``, but the sign-off's decks, which include the same netlist, left it floating, so the two sides simulated different circuits (0.1 to 0.2 ps on sg13g2_IOPadIn receive) under a netlist hash that called them the same.
     - low
     - The tie moved into the errata netlist (sub! replaced by node 0 on the rppd instances), so the hash covers it and both sides simulate the same circuit.
     - ``tests/test_netlist.py::test_only_antenna_instances_and_substrate_differ``, and the sign-off's arcs items of the nominal run
   * - C5
     - Checks already made were keyed by their point, so two lines inserted symmetrically about an old midpoint would leave a new cell with that midpoint unchecked. Found by reasoning only.
     - low
     - Checks are keyed by the interval they judge, so a cell whose corners changed is checked again.
     - ``tests/test_tables.py::test_a_cell_whose_corners_changed_is_checked_again``
   * - C6
     - The netlist-hash check of the kit-table command followed ``.include`` lines only, not ``.inc``.
     - low
     - ``.inc`` is followed too.
     - ``tests/test_kit_tables.py::test_a_short_include_line_is_followed``
   * - C7
     - The kit-table command prints enable and disable classes for which no [[spec]] row exists yet, and a corner whose receive arcs are all left out prints no receive figure, so its row fails.
     - low
     - No fix in this release. The enable and disable rows come with those arcs (pending rows arc:three_state_enable and arc:three_state_disable), and a failing row for a corner without receive figures is the intended outcome, because an accuracy row never stands in pending.
     - none yet

Review of the change to simulation, InOut receive arcs and budgets
------------------------------------------------------------------

The plan was changed before this release to split the points of a step over several decks, to give each point its own maximum step and hold, to look tables up with scipy and to decide the when condition of the InOut receive arcs by measurement. A review of that change raised the five cases below, numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 13
     - Comparing a ramp-driven receive table with a run in which the cell's own driver moves the pad measures the shape of the pad edge, not the enable state. The driven edge is not a ramp, and the receiver switches far from the pad's 50 % point, so the two differ for a reason that has nothing to do with c2p_en. A table in the driven state cannot stand in either, because the driver sets its own pad slews.
     - high
     - The pad waveform of the driven run is printed at every time point and replayed as a PWL source with c2p_en low, so only the enable state differs (section Receive with the driver on of "Measurement method"). At nominal the two runs agree within 0.073 ps on both InOut cells, while a ramp through the 10 % and 90 % points of the same driven edge moved cell_fall by 61.1 ps on sg13g2_IOPadInOut16mA and 164.1 ps on sg13g2_IOPadInOut30mA.
     - ``tests/test_readback.py::test_replay_tells_the_driven_edge_from_a_ramp_of_the_same_slew``, the other tests of ``tests/test_readback.py`` (bound just inside and just past, worst in both orders, a garbled or missing waveform), and the summary line of ``trips characterise`` in the CI run, which prints the comparison of each InOut cell
   * - 14
     - A hold made from the pad's time constant alone is too short where the delay does not depend on the load. The kit's 1Z disable delay of sg13g2_IOPadTriOut30mA at burn-in is 3.45 ns at every load, while the pad's 10 % to 90 % time at 1 pF is 0.74 ns. The settle check would pass on a pad pinned at half the supply, the 10 % crossing would be missing, and two half-step retries would drop the arc.
     - high
     - The hold is one ramp, plus the expected delay from the pilot, plus 9.2 time constants of the expected slow transition (section Transition measurement). A point that did not settle or whose crossing is missing is rerun with its hold doubled, not with a shorter step (section Failed points and retries). A disable point must also see the driver current fall below 1 % of its value before the edge within the hold, and a missing 10 % crossing or a current above 1 % is retried with a longer hold (section Enable and disable measurement).
     - ``tests/test_characterise.py::test_hold_covers_a_delay_that_does_not_depend_on_load``, ``test_a_point_that_did_not_settle_gets_a_longer_hold``, ``test_driver_current_just_inside_and_just_past_one_percent``, ``test_slow_corner_drive_point_settles_on_the_first_try``, which runs sg13g2_IOPadOut16mA at burn-in, 0.1 ns and 12 pF, the point that had reached only 2.983 V of 3.0 V with a hold fixed per family, and ``test_slow_corner_disable_point_gets_a_number_on_the_first_try``, which runs the disable arc of sg13g2_IOPadTriOut30mA at burn-in, 0.02 ns and 1 pF after its pilot and needs a number on the first try
   * - 15
     - A step set per point removes the step at which first-try completion was shown. sg13g2_IOPadTriOut4mA at burn-in and 10 pF (kit transition 14.2 ns) would get a step of over 100 ps, and retries at a half and a quarter of it would never reach the floor.
     - medium
     - The second retry runs at the reference set (before the step study, at the family's floor). First-try completion is counted over every point of a corner and printed in the summary line of ``trips characterise``.
     - ``tests/test_characterise.py::test_retry_runs_at_the_finer_set_then_at_the_reference``, and the nominal characterisation of the CI run, whose summary line gives the first-try count (section Results at nominal of "Measurement method")
   * - 16
     - A step check at the fastest and slowest point and two middle points along one time scale never meets a slow ramp into a fast output. A step set by a 4.4 ns ramp can exceed the 0.13 ns p2c edge of sg13g2_IOPadIn at 3.5 ns and 24 fF.
     - medium
     - The maximum step is a share of the smaller of the input slew and the expected fast transition (0.015 with a floor per family, and since the step study the chosen set's share), and the step is checked at the four corners and the middle of each family's grid (section Time step).
     - The step study at the four corners and the middle of every arc's grid at three corners against the reference (0.5 ps or 0.1 %), ``tests/test_step.py`` and ``tests/test_characterise.py::test_step_follows_the_smaller_time_scale_in_either_order``
   * - 17
     - The main job cannot end within 16 minutes. Two core-hours of characterisation fill 8 cores for 15 minutes only with perfect packing, and the release sign-off adds about 45 core-minutes.
     - medium
     - The budget was restated as 25 minutes for ``make run`` and 12 for characterisation on 8 cores. This release characterises two cells at one corner, so the full budget cannot be measured yet. ``make bench`` measures what the step per point and the split decks buy on the two built cells.
     - ``make bench`` (figures in section Benchmark of "Measurement method") and the stage times of ``make test``. The budget of six cells at three corners is not measured, because those cells and corners are not built (pending rows corner:burn-in, corner:cold-start and config:release).

Review of the step per point and split decks
--------------------------------------------

A reviewer given only the architecture and this change (the pilot, the step and hold per point, the retries and the split over decks) hunted faults in it. The reviewer ran the two built cells at burn-in and cold-start on 4 cores, the pilot of the drive arc of sg13g2_IOPadTriOut4mA at nominal and burn-in, the one-fifth step check at burn-in and cold-start, and reruns at other core counts, and read the code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The pilot starts from a hold fixed per family and could double it only twice. The drive pilot of sg13g2_IOPadTriOut4mA at 10 pF (starting hold 9.03 ns) got a number only on its second retry at nominal and at burn-in, where the hold rule of the change itself asks for about 67 ns. One more failure would have left the arc out. At burn-in the pilot of sg13g2_IOPadOut16mA at 15 pF also missed its first try.
     - high
     - A pilot point is rerun up to four times, doubling its hold each time it did not settle, so it reaches 16 times the starting hold. A slow start of the pilot costs time and no number.
     - ``tests/test_characterise.py::test_weak_driver_pilot_at_the_slow_corner_gets_its_expectation``
   * - R2
     - The split depends on the core count, so a cache made with ``--cores 4`` serves nothing to ``--cores 3``. A copied build folder keeps its cache only when the count stays the same. The reviewer's rerun at 3 cores ran 186 of 188 transients again.
     - medium
     - No fix. The split is meant to follow the core count so that the pool stays full, and a rerun with the same count finds every deck in the cache, as ``make test`` requires of its second characterisation. A cache per point would remove the limit and is not built.
     - ``tests/test_characterise.py::test_split_deals_points_in_turn_and_keeps_the_floor`` (the same points and count give the same decks), and the warm characterisation of ``make test`` with ``--require-cache``
   * - R3
     - The default core count was ``os.cpu_count()``, which ignores a cpuset or taskset. Under ``taskset -c 0-1`` the run started 8 ngspice processes on 2 CPUs and printed a core use of 0.23 where it was 0.90.
     - low
     - The default is the count of cores the process may run on, and the Makefile passes ``--cores $(CORES)`` from nproc.
     - ``tests/test_characterise.py::test_default_cores_follow_the_affinity``
   * - R4
     - The settle check accepted 0.5 % of the swing, while the step is held to 0.1 %. With 4.6 time constants of hold, sg13g2_IOPadTriOut4mA at burn-in, 0.02 ns and 10 pF kept 0.078 % of its swing, which moved cell_fall by 6.95 ps (0.083 %). A residue near 0.5 % would move a delay by about 0.5 % and pass. At burn-in the pilot points of sg13g2_IOPadOut16mA passed with residues of 0.14 % and 0.35 %, while every grid point of both cells at burn-in and cold-start kept at most 0.0003 %.
     - low
     - The settle level is 0.1 % of the swing, and the hold stays at 9.2 time constants, which the run above showed is needed. The nominal grid points of the CI run keep at most 0.011 % of the swing.
     - ``tests/test_characterise.py::test_settle_level_just_inside_and_just_past``, and the nominal characterisation of the CI run, in which every point settles on its first try
   * - R5
     - The tables per family (floor step, starting hold, expected CPU) have no enable or disable entry, and the settle check reads a voltage, so a disable pilot on a pad held at half the supply would pass it without a 10 % crossing of the current.
     - medium
     - Fixed with the enable and disable arcs. Both families have a floor of 5 ps, measured at their fastest point against 1 ps, a starting hold and an expected CPU time (sections Time step and Transition measurement of "Measurement method"). The disable settle check reads the driver current, which must fall below 1 % of its value before the edge, and the disable pilot runs at one load.
     - ``tests/test_step.py`` for enable and disable at each corner, ``tests/test_characterise.py::test_driver_current_just_inside_and_just_past_one_percent`` and ``test_disable_runs_each_slew_once_and_writes_it_at_every_load``
   * - R6
     - The pilot runs before the grid and its two points are simulated again as grid points. At burn-in the drive pilot took 11.6 s of an 85 s run.
     - low
     - No fix. Reusing the pilot's values would write numbers from a different hold into the table, and the pilot costs two to a few transients per arc.
     - the summary line of ``trips characterise``, whose transient count includes the pilot points

Review of the three-state cells
-------------------------------

A reviewer given only the architecture and the change that built the TriOut cells (the sense from the three_state string, the enable and disable decks with their release wait, the disable tables measured once per slew, the pad capacitance with the driver off, the own checks and the planted faults) hunted faults in it. The reviewer ran the enable and disable arcs of sg13g2_IOPadTriOut30mA at burn-in and cold-start and of sg13g2_IOPadTriOut4mA at burn-in with the project's own functions on 3 cores, release waits of 6 ns to 24 ns at burn-in, pin capacitances at the three corners, and the checks on altered tables. Every one of those arcs gave its tables without a miss, 74 of 74 enable and 14 of 14 disable points on the first try, except two pilot points of sg13g2_IOPadTriOut4mA at burn-in that needed a longer hold. The Z0 delay at burn-in did not move with the release wait (2.26482 ns to 2.26485 ns from 6 ns to 24 ns). Row R11 was found by the CI run of the change, not by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R7
     - The limit on unequal rise and fall charges had been widened from 1 % to 5 % for c2p of sg13g2_IOPadTriOut30mA (1.2 % apart), while c2p_en was 2.6 % apart at nominal and 2.7 % at burn-in and cold-start. At 5 % a 100 fF capacitor whose falling window starts 0.1 ns late passes with 3.4 % between its edges. The cause is the operating point, which holds an inner node of the decoder's gates where no later cycle leaves it, so c2p_en was written at 26.77 fF rising against 27.50 fF on later edges.
     - medium
     - The capacitance deck makes one full cycle before the measured one, and the limit is 1 % again. c2p and c2p_en of the TriOut cells now read 25.51 fF and 27.50 fF with their edges within 0.06 % (section Pin capacitance of "Measurement method").
     - ``tests/test_capacitance.py::test_stacked_gate_pins_balance_after_a_first_cycle``, ``test_edges_just_inside_the_balance_limit`` and ``test_edges_just_past_the_balance_limit``
   * - R8
     - The off-grid check drew three points per arc with one seed, and the disable tables are flat along the load, so only two index_1 intervals were ever looked at. Scaling the 0.02, 0.1 and 0.33 ns rows of the 1Z table of sg13g2_IOPadTriOut30mA by 1.10 changed no value at the drawn points.
     - low
     - For a family whose tables are flat along the load, the check draws a point in every index_1 interval at a load drawn at random, the last one in the last interval of both axes (section Checks of "Measurement method").
     - ``tests/test_offgrid.py::test_a_table_flat_along_the_load_gets_a_point_in_every_row_interval``, and the spec row disable_offgrid of the CI run
   * - R9
     - The sense is taken from the three_state string, but the decks always turn the driver on with c2p_en high. An active-low enable ("c2p_en") gives the same deck text as "c2p_en'", so it would be measured with the wrong stimulus and written under the inverted senses.
     - low
     - The deck of an enable or disable arc is refused when its sense says the enable is active low. No kit cell has one.
     - ``tests/test_cells.py::test_no_deck_is_written_for_an_active_low_enable``
   * - R10
     - The choice of the written pad capacitance (the larger of the two c2p levels) and the side levels of each pin had no test.
     - low
     - Tests added, with unequal means in both orders and equal means.
     - ``tests/test_cli.py``
   * - R11
     - The warm rerun of ``make test`` ran ngspice once where the cache should have served every deck. The drive pilot of sg13g2_IOPadTriOut4mA at 10 pF misses its 90 % crossing in its starting hold of 9 ns, and a run with a failed point was never stored, so its first try ran again on every rerun.
     - medium
     - The log of every run that ended by itself is stored, because the same deck gives the same log again. A run stopped by the stall guard or by a non-zero exit is not stored (section Run cache of "Measurement method"). R13 changed what is stored.
     - ``tests/test_ngspice.py::test_a_run_with_a_failed_point_comes_from_cache_with_its_failure`` and ``test_stall_guard_stops_endless_deck``, and the warm characterisation of ``make test`` with ``--require-cache``

A second reviewer, given only the architecture and the fixes of R7 to R11, hunted faults in them. The reviewer measured all 54 pin capacitance cases of the six cells at the three corners after the first cycle (largest imbalance 0.065 %, c2p_en at burn-in), traced with strace the files ngspice opens for a capacitance deck (all are in the cache key), checked the exit status of ngspice under SIGINT, SIGTERM and SIGHUP (143, 143 and 129, so such a run is not stored), and ran the off-grid check with a point in every interval (worst 0.0432 of its bound).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R12
     - After the first cycle, the leakage before the measured rising edge is taken 5 ns after the first falling edge, and the current at the end of the run 5 ns after the measured falling edge, so a slow tail looks the same in both and the settle check passes it. 100 fF beside 100 fF behind 30 kOhm (3 ns) was accepted at 157.5 fF against a true 200 fF.
     - medium
     - A second low hold with a drift rule was added first (in the reviewer's probe the real pins stayed at or below 1.7e-4 of the falling charge, against 1e-3). Finding 33 removed both, because the 1/t tail of the core inputs fails any such rule at every hold length at burn-in. The charge is now defined over the ramp and a 5 ns window, so a slow RC tail like this case is left out of the written value by definition, and no rule of the measurement refuses it (100 fF behind 30 kOhm beside 100 fF now gives 177.7 fF, 11 % under the whole charge, and behind 10 kOhm 199.6 fF). The pad check (1 MHz AC) and the core-input check (1 MHz periodic ramp) see the whole charge and judge the written value at 5 % or 0.05 fF, but no run has put this case through them.
     - ``tests/test_capacitance.py::test_a_slow_rc_tail_beyond_the_window_is_left_out`` (10 kOhm and 30 kOhm), and the spec rows pin_capacitance_pad_input, pin_capacitance_three_state_pad, pin_capacitance_bidirectional_pad, core_input_capacitance_c2p and core_input_capacitance_c2p_en. The tests of the drift rule were removed with it.
   * - R13
     - A run stored with a failed point was served with that failure even where the names expected had changed. A deck stored while p0_final was expected came back with "missing p0_final" when p0_delay was asked for, and a hit left the run's folder empty, so a miss named a folder without a log.
     - low
     - The cache stores the log. A hit writes the deck and the log into the run's folder and parses the log against the names expected now. An entry without a log is run again.
     - ``tests/test_ngspice.py::test_a_cached_run_is_judged_against_the_names_expected_now``
   * - R14
     - With one point per index_1 interval, the end rows of a flat disable table entered their only point at weights of 0.12 and 0.17, so the 0.02 ns row of sg13g2_IOPadTriOut4mA cell_rise could be 300 ps (39 %) off and pass.
     - medium
     - Two points per interval, one between 10 % and 40 % of it and one between 60 % and 90 %, so that every row weighs at least 0.6 at one of them.
     - ``tests/test_offgrid.py::test_every_row_of_a_table_flat_along_the_load_weighs_at_least_six_tenths_somewhere``, and the spec row disable_offgrid
   * - R15
     - Older code: a failure of the whole run was applied to its points only when no point had failed on its own, so with p1 missing a value and the log reporting an unknown model, p0's values were accepted.
     - low
     - A failure of the whole run voids every point of it.
     - ``tests/test_characterise.py::test_a_run_failure_voids_every_point_beside_a_failed_one``

Review of the bidirectional cells
---------------------------------

A reviewer given only the architecture and the change that built the InOut cells (the receive arc without a when condition, the comparison of the receiver across the two enable states, both voltage groups on an inout pad, the off-grid checks of the receive and enable tables, the second receive deck, the Yosys mapping and the read-back path in OpenSTA) hunted faults in it. The reviewer replayed the driven pad waveform with c2p_en held high, ran the comparison at burn-in and cold-start, ran the own checks on edited copies of the library, and read the code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R16
     - The comparison of the two enable states cannot fail on this netlist. The receiver is connected to the pad node alone and the supplies are ideal, so a replay of sg13g2_IOPadInOut16mA with c2p_en held high, the driver fighting the source with 7.84 mA and -10.35 mA, moved no delay by more than 0.003 ps. What does change with the driver on is the shape of the pad edge, and the receive table looked up at the driven pad's transitions misses the driven cell_fall by 61.0 ps (sg13g2_IOPadInOut16mA) and 164.1 ps (sg13g2_IOPadInOut30mA, 17 %). The documents had said the receiver was found to give the same delays with the driver on, and the pending row that the arc times the same read-back.
     - medium
     - The documents say what the comparison can show. ``trips characterise`` looks the table up at the driven pad's transitions, prints the difference and stores it in ``arcs.json``, and the figures stand in section Receive with the driver on of "Measurement method" and in the pending row arc:inout_readback.
     - ``tests/test_readback.py::test_table_errors_take_each_edge_at_its_own_pad_transition``, and the summary of ``trips characterise`` in the CI run
   * - R17
     - A driven run that missed a crossing was not rerun, because the failure was raised before the hold could grow. At burn-in the hold of 3.625 ns ended before p2c of sg13g2_IOPadInOut30mA fell (the pad's 50 % fall came at 6.420 ns), so both InOut receive arcs would have been left out for a reason that has nothing to do with the enable state.
     - medium
     - A driven run that misses a crossing or does not settle is run again with its hold doubled, up to four tries. A failed replay is final, because it has the driven run's window.
     - ``tests/test_readback.py::test_a_driven_run_short_of_its_window_is_rerun_with_twice_the_hold``, ``test_a_driven_run_that_failed_otherwise_is_not_rerun``, ``test_a_window_still_short_after_the_last_try_fails`` and ``test_a_failed_replay_is_final``. A call of ``trips.readback.compare`` for sg13g2_IOPadInOut30mA at burn-in after the fix needed a second driven run, at a hold of 7.25 ns, and agreed within 0.010 of its bound. CI does not run burn-in, which stands in ``signoff/pending`` as corner:burn-in.
   * - R18
     - A wrong grid value passed every InOut check. In a copy of the library the receive cell_fall of sg13g2_IOPadInOut30mA at 0.12 ns and 24 fF was raised from 430.6 ps to 600.0 ps (+39 %) and an enable cell_rise by 30 %, and the off-grid checks and the second deck still passed. In 40 of the 98 receive nodes and 18 of the 42 enable nodes no chosen point lay in an adjacent cell, and the second deck always chose the same point of sg13g2_IOPadInOut16mA.
     - medium
     - The off-grid checks of the InOut receive and enable tables run one point near every grid node, 0.1 to 0.4 of each interval away from it, so that the node weighs at least 0.36 in the point's interpolation, and the second deck checks one point of each InOut cell. With these points the check found the receive cell_rise tables missing the specification's bound between the 1.2 ns and 2.4 ns lines, which led to the change of the refinement bound reviewed below.
     - ``tests/test_offgrid.py::test_every_node_of_a_four_by_three_grid_weighs_at_least_036_at_some_point`` and ``test_a_bump_at_any_single_node_moves_some_point_past_the_bound``, ``tests/test_receive_deck.py`` (exchanged tables of either cell), and the spec rows receive_offgrid, enable_offgrid and receive_deck_worst. The reviewer's edit of the receive table (cell_fall of sg13g2_IOPadInOut30mA at 0.12 ns and 24 fF raised to 600 ps) gave receive_worst_ratio 4.3955 with the new points.
   * - R19
     - An InOut receive arc that characterisation leaves out, as designed when its model misses, made the second deck exit with an error, and a spec row may not stand in ``signoff/pending``, so CI could not pass.
     - medium
     - The second deck compares the cells whose arc is present, prints a not compared line for each other InOut cell, and fails only when no InOut cell has the arc. The off-grid checks do the same.
     - ``tests/test_receive_deck.py`` (the not compared line, and a library with neither arc, which fails) and the not compared tests of ``tests/test_offgrid.py``
   * - R20
     - The checks took the InOut cells from the pad direction written in the library under test. With the pad of sg13g2_IOPadInOut30mA written as output, both off-grid families skipped that cell without a word and the mapping passed. The mapping also passes a library in which sg13g2_IOPadInOut16mA has no p2c pin, because the script maps only sg13g2_IOPadInOut30mA.
     - low
     - The off-grid checks take the InOut cells from the project's cell table and fail on a pad written with another direction. The mapping is not changed. iopadmap maps every port of one kind onto one cell, and the written pins and directions come from the kit's Liberty, which the sign-off's liberty check and the rebuilt check compare.
     - ``tests/test_offgrid.py::test_a_pad_written_as_output_fails``, ``test_a_copy_with_the_pad_written_as_output_fails_before_any_run`` and ``test_an_inout_cell_without_the_arc_or_missing_from_the_library_is_named``
   * - R21
     - The documents gave figures that the run they named had not made: an unfilled commit in section Receive with the driver on, InOut capacitances and kit medians under the CI run of commit c4ae900, and "Antenna diode model errata" still said the InOut cells had not been run.
     - low
     - The figures are taken again from the CI run named in each document.
     - Reading of the documents against that run

Review of the refinement bound
------------------------------

The off-grid check of R18 found the receive cell_rise tables of the InOut cells missing the specification's bound between the 1.2 ns and 2.4 ns lines, although every midpoint had passed refinement (section Grid refinement of "Measurement method"). The refinement rule was changed so that a midpoint is held to 4 % of the smallest magnitude among its own value and the four corners of its cell. The receive tables then gained lines at 0.36, 1.5 and 1.8 ns and pass the off-grid check, while the drive, enable and disable tables gained none. A reviewer given only the architecture and this change hunted faults in it on synthetic tables and on smooth fits to the built tables.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R22
     - The smallest corner is applied as if the sag could lie at that corner, so lines are inserted where the table is already inside the margin. A 3 by 3 table from 10 ps rising by 390 ps and bent along index_1 only gets a line with a bow of 2 ps, where its worst error is 0.36 of the margin. On fits to the built receive tables the 1.5 ns line is not needed once the 1.8 ns line is in, and costs about 20 transients per arc.
     - medium
     - No fix in this release. The reviewer's sketch of a bound weighted by the curvature of each axis removes the extra lines, but it is a second change to the refinement rule and needs its own review and runs. The cost is transients, not accuracy. It stands in ``signoff/pending`` as method:refinement_bound.
     - ``tests/test_tables.py::test_a_table_inside_the_margin_everywhere_gets_no_line``, a listed miss, and ``test_a_table_past_the_margin_gets_a_line``, which passes
   * - R23
     - A cell next to a small corner keeps that corner after every split, so it stays held to 1.5 ps wherever its sag lies. A delay from 10 ps to 400 ps bowed by 100 ps is left out after three rounds, although its refined table is at 0.668 of the specification's bound.
     - medium
     - No fix in this release, for the reason of R22. No built table needs three rounds at nominal, and an arc left out stands in ``signoff/pending`` with its error, so it cannot pass unseen. It stands in ``signoff/pending`` as method:refinement_bound.
     - ``tests/test_tables.py::test_a_table_that_converges_inside_the_margin_is_kept``, a listed miss
   * - R24
     - Older than this change. A midpoint cannot see sags of opposite sign along the two axes, or a sag that fades across the cell. A saddle and a fading sag on 3 by 3 tables pass refinement at 1.50 and 1.45 of the specification's bound. On smooth fits to the built tables the receive cell_fall is saddle-shaped, with estimated errors of at most 1.74 ps at edge midpoints on values of 457 ps to 505 ps, well inside 5 %.
     - low
     - No fix in this release. Between grid lines the tables are judged by the sign-off's arcs check and by the own off-grid checks, which run a point near every grid node of the InOut receive and enable tables. It stands in ``signoff/pending`` as method:refinement_bound.
     - ``tests/test_tables.py::test_a_sag_the_midpoint_cannot_see_is_refined``, a listed miss
   * - R25
     - The listed miss of an arc gave its error but not the limit it missed, so "1.56 ps at 1.275 ns" on a 57.8 ps value read like a pass where the limit was 1.5 ps.
     - low
     - The miss names the limit it was held to.
     - ``tests/test_tables.py::test_a_table_that_misses_is_left_out_and_listed``

Review of the merged fingers
----------------------------

Before the merged netlist was built, the plan was changed to write each group of equal finger instances as one instance with m. A reviewer given the plan, the change and a prototype of the merged netlist worked cases through them with small ngspice runs of the kit's models. Its four findings are numbered as in the review, and the figures in the failing cases are the ones it recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 23
     - A bound of 0.05 ps between the merged and the unmerged netlist cannot hold at a step left to truncation-error control. On the drive deck of sg13g2_IOPadTriOut30mA (5 points, 2 pF to 10 pF) at reltol 1e-4 and a 50 ps maximum step, 18 of 20 values differed by more than 0.05 ps, worst 0.56 ps, because the two netlists take different time steps. At a fixed 5 ps step they agreed within 0.03 ps.
     - high
     - The comparison runs at one fixed fine step (maximum step 2 ps, reltol 1e-3, trtol 0.15) and keeps 0.05 ps there. Its runs are cached under a key that holds both netlists (section Merged fingers of "Antenna diode model errata").
     - ``python -m trips.checks.merged`` at the three corners, whose worst was 0.015 ps, and ``tests/test_merged.py::test_merged_netlist_matches_the_fingers_at_a_fixed_step`` at one point per family
   * - 24
     - If the sign-off simulated the merged netlist too, it would agree with TRIPS by construction, so a merge fault that changed the circuit would be seen only at one point per family and corner, never in capacitances, the Z check or between grid points.
     - high
     - The sign-off simulates the errata netlist with its fingers. TRIPS and the own checks that simulate tables use a merged copy. The library header records both hashes, the errata netlist first, and every check that ties a library to the sign-off's netlist reads the first.
     - ``tests/test_kit_tables.py::test_the_sign_off_netlist_is_tied_by_the_unmerged_hash``, ``tests/test_liberty.py::test_header_follows_the_corner``, and the sign-off's arcs items in every CI run
   * - 25
     - gmin does not scale with m. Two reverse-biased fingers of sg13g2_DCNDiode at 3.3 V drew 19.8 pA unmerged and 9.9 pA merged, almost all of it gmin, and 15 off hv_nmos fingers at cold-start 76 fA against 25 fA.
     - low
     - The claim of exactness is narrowed to on-state currents and charges. The Z check, leakage and mismatch runs simulate the unmerged netlist. The pin_capacitance check does as well.
     - ``tests/test_z_state.py::test_the_z_check_simulates_the_netlist_with_its_fingers``. The DCNDiode figure was measured again for "Antenna diode model errata" with the same result.
   * - 26
     - ngspice replaces an m inside a subcircuit by the m of its instance instead of multiplying them. A subcircuit holding ``m=8`` on a device line, placed with m=2, conducts 2 fingers instead of 16 and gives no warning. The kit's netlist has no such nesting today.
     - low
     - m is written only on instances of device subcircuits, a subcircuit of the netlist with an m on a device line is not one, and the build stops where an instance carrying m reaches merged lines at any depth.
     - ``tests/test_netlist.py::test_an_instance_with_m_that_reaches_merged_lines_fails`` and ``test_a_subckt_with_an_inner_m_is_not_a_device``

Findings of the review of the step change
-----------------------------------------

A later review of the plan, of the step change that follows the merged fingers, raised findings on the time step, the budgets, the stand-in checks and the corners, which are entered here with the parts that take them up. The findings on the corners go into this table with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 18
     - CI on 2 cores does not fit. At 3000 ngspice CPU s and a core use of 0.8 the nominal characterisation alone takes about 31 minutes on 2 cores, and the sign-off (553 s on 8 cores) adds 30 to 35 minutes, about 85 to 110 minutes against the 120-minute limit of a CI run. Only the receive family's gain had been measured at a setting the step study accepts.
     - high
     - The budgets are measured under ``taskset -c 0,1`` as well as on 8 cores, with the CPU seconds of every stage, and the 2-core target of ``.ci/run`` is 100 minutes. A missed target stands in ``signoff/pending`` with its figure (budget:characterise_cpu, budget:bench_2_cores, budget:make_run). The gain of every family at its chosen step is the step study's, which comes with the step change.
     - ``.ci/run`` of commit 644de20 under ``taskset -c 0,1``, 57.5 minutes, and the 8-core run, with their stage figures in section Budgets of "Measurement method". With the option sets of the step study, ``.ci/run`` took 13.5 minutes on 8 cores (commit 19dcdd1) and 34.6 minutes on 2 cores (commit 076567e), the nominal characterisation 2503 and 2236 ngspice CPU s, and the longest own bench 317 s on 2 cores, so budget:characterise_cpu and budget:bench_2_cores left ``signoff/pending``. The step study gives the gain of every family at its chosen set (section Time step)
   * - 20
     - A pad whose capacitance run is refused could be written without a capacitance and pass every check. The pin-capacitance check skipped pins that carry no value, and OpenSTA would then load the net with 0 fF for that pad.
     - high
     - A run with charges of opposite sign stops the corner, so no library is written, and since finding 33 any other refusal leaves the whole cell out of the library and stands in the corner's misses, which ``signoff/pending`` must name, so no pin is written without a value. The pin_capacitance and core_capacitance checks take the pins they expect from the project's cell table and fail on a pad or core input that lacks rise_capacitance, fall_capacitance or capacitance. The planted fault capacitance_driver_on names the refusal that fires ("gave charges", the two edge charges of opposite sign).
     - ``tests/test_pin_capacitance.py`` (pads without a capacitance, without rise_capacitance, and cells without a pad pin) and ``tests/test_core_capacitance.py`` (a core input without fall_capacitance, and a missing pin), and the [[fault]] entry capacitance_driver_on
   * - 21
     - The rest of the chain keeps the old step. A study at nominal and burn-in only would miss cold-start, which has the sharpest edges. The pilot, the retry floor, the read-back replay and the own off-grid runs named the old floor step, and model errata figure 3 was measured at the old option set.
     - medium
     - The step study runs all three corners. Every deck writer takes its option set from ``trips/options.py``: the pilot and the table points run at the family's chosen set, a failed point reruns at the finer set of the same kind and then at the reference, and the off-grid, second-deck, read-back, timed-path, Z-state and capacitance decks take their sets from the same module. The library header lists the set of each kind of deck. Model errata figure 3 was measured again at nominal with the chosen sets.
     - ``make step-study`` (section Time step of "Measurement method"), ``tests/test_step.py`` (one point per family at each corner against the reference), ``tests/test_characterise.py`` (retry sets), and the nominal characterisation of figure 3
   * - 22
     - The Z check cannot judge a hot pad and borrowed its capacitance. At 125 C the off-state current through 1 MOhm holds the pad millivolts off its rail, which a start limit of 0.1 % of the swing would refuse. Benches run in emptied folders in no fixed order, so the Z check cannot read the pin-capacitance bench's sweep. A second charge-over-swing deck for c2p_en would not be independent, and core inputs were not judged at the specification's bound.
     - medium
     - The Z check takes each pull's distance from the level the pad settles to after 20 R C and bounds that level's distance from the rail as a second figure (spec row z_state_settled), and it runs its own AC sweep at both c2p levels, timing the pull with the greatest capacitance. Core inputs are judged per class (c2p, c2p_en) at 5 % or 0.05 fF against a 1 MHz periodic ramp with rounded corners, whose slope charge holds the latch's switching charge. Pads are judged per class (input, three-state output, bidirectional). The library header already records the option set per kind of deck.
     - ``tests/test_z_state.py::test_the_settled_level_at_burn_in`` (sg13g2_IOPadTriOut30mA, 2.8 mV above iovss), the spec rows z_state_distance, z_state_settled, core_input_capacitance_c2p, core_input_capacitance_c2p_en and the three pin_capacitance rows in the sign-off runs at commits bcb4d32 and 8a2a931

Review of the merged-finger code
--------------------------------

A reviewer who had no part in the change was given the architecture's section on merged fingers and the code that builds it, and hunted inputs for which the merge writes a circuit that is not the one it was given, or accepts what it should refuse. The reviewer ran small ngspice operating points of the kit's models for the cases where equivalence was in doubt. None of the cases occurs in the kit's netlist, whose merged copy is unchanged by the fixes (the same SHA-256).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R26
     - Subcircuit names were compared with their case, which ngspice ignores. Two instances of a cell named ``CLAMP`` where it is defined as ``clamp`` were merged into one with m=2, which conducted 3.43 mA against 6.85 mA with both instances, and an instance ``XA a b CLAMP m=2`` over merged lines was not refused.
     - medium
     - Subcircuit names and targets are compared in lower case.
     - ``tests/test_netlist.py::test_a_cell_named_in_another_case_is_still_a_cell``
   * - R27
     - Instances outside every subcircuit were never looked at, so ``XTOP p q clamp m=2`` above merged lines passed and conducted half the current.
     - low
     - Every instance is checked, inside or outside a subcircuit and at any nesting of ``.subckt``. Only instances inside a subcircuit are merged.
     - ``tests/test_netlist.py::test_a_top_level_instance_with_m_that_reaches_merged_lines_fails``
   * - R28
     - An indented continuation line (``  + w=8.8u``), as the kit's model files write them, was not joined, so two instances with different widths were merged (6.81 mA against 5.12 mA).
     - medium
     - A line whose first character after blanks is ``+`` continues the line before.
     - ``tests/test_netlist.py::test_an_indented_continuation_belongs_to_its_instance``
   * - R29
     - Inline comments were read as words. ``X1 a b 0 rppd ; finger`` got its m inside the comment, and ``XA a b clamp $ north`` took ``north`` for the subcircuit, so a cell was merged.
     - low
     - Inline comments (``;``, ``$`` followed by a blank, ``//``) are dropped before a line is read.
     - ``tests/test_netlist.py::test_an_inline_comment_neither_hides_m_nor_names_the_target``
   * - R30
     - ``XA a b clamp params: w=4.4u``, which ngspice accepts, was read with ``params:`` as the subcircuit, so two cell instances were merged.
     - low
     - An instance with a ``params:`` word is read with it and never merged.
     - ``tests/test_netlist.py::test_an_instance_with_a_params_word_is_not_merged``
   * - R31
     - A subcircuit of the netlist counted as a device when it held device lines only, but ngspice multiplies only some device letters by the m of an instance. A subcircuit holding one OSDI line (``N1 ... sg13g2_hv_nmos_psp``), placed twice and merged, conducted 1.99 mA against 3.98 mA.
     - medium
     - Only diode, resistor and capacitor lines make a subcircuit of the netlist a device. The kit's own device subcircuits are defined in its model libraries and are not affected.
     - ``tests/test_netlist.py::test_a_subckt_of_lines_that_m_does_not_scale_is_not_a_device``
   * - R32
     - A subcircuit defined in another file was taken for a kit device, so a netlist with an ``.include``, or a cells file including two netlists merged one by one, could put m on a cell placed from the other file.
     - low
     - A netlist that reads another file is refused, and so is a cells file that includes more than one file.
     - ``tests/test_netlist.py::test_a_netlist_that_reads_another_file_is_refused`` and ``test_a_cells_file_with_two_includes_or_a_relative_one_is_refused``
   * - R33
     - The netlist hash check resolves a relative include from the working folder, while the merged copy resolved it beside the cells file, so the tie could pass on one file while the check simulated another. The sign-off writes absolute paths, so the case was not reached.
     - low
     - The merged copy refuses a relative include.
     - ``tests/test_netlist.py::test_a_cells_file_with_two_includes_or_a_relative_one_is_refused``

The reviewer also noted that the merged hash in the header is recorded but not checked. It is the hash of the file the characteriser ran, and the checks tie a library to the netlist the sign-off simulates, so it stays a record.

Review of the step-change code
------------------------------

A reviewer who had no part in the change was given the architecture's Simulation section and the code of the option sets, the step study, the retries, the read-back replay and the own checks that take their sets from one module. The reviewer ran decks built by the code with ngspice, two at a time on two cores, and found no fault of high severity. The per-point ``option`` line was run in decks whose points used different sets, in both orders, and each point reproduced its values from a deck of its own, so a retried point in a mixed deck runs at the set it names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R34
     - The last retry ran at the reference's fixed 0.4 ps, which stops with "timestep too small" at the end of the 4.375 ns pad ramp of sg13g2_IOPadIn at 3.5 ns and 0.24 pF, with the edge moved or not. A receive point at that slew that failed twice would leave its arc out.
     - medium
     - The last retry runs at the reference's reltol with a fixed 0.3 ps step, which completes there, as the step study's own reference retry does.
     - ``tests/test_characterise.py::test_last_retry_completes_where_the_reference_step_stopped`` and ``tests/test_options.py::test_retry_order``
   * - R35
     - The study chose a set by accuracy and CPU time only. The disable set it chose (reltol 1e-5, share 1) had one point of sg13g2_IOPadInOut30mA stop on its first try in the study, and it stopped at the 0.02 ns point of sg13g2_IOPadInOut16mA in the nominal characterisation, so model errata figure 3 missed its bound. The method text said that the only such stop was at a set not chosen.
     - medium
     - A set passes only when every point of its family completed on its first try. The study now chooses reltol 1e-5 with a share of 3 for disable, which completed both points, and the text was corrected. The nominal library was rebuilt.
     - ``tests/test_step_study.py::test_a_cheaper_set_with_a_retried_point_loses``, ``make step-study`` and the nominal characterisation of the CI run, whose summary line gives the first-try count
   * - R36
     - The shares 1 and 3 differ in CPU time by 0.2 % to 2.6 % per family, less than the spread of repeated runs of one deck (11 % on an enable deck, where the order of the two shares came out reversed).
     - low
     - None. Every chosen set is within the bound at every point and corner, so the choice between shares of near-equal cost changes the cost, not the accuracy. The Time step section of "Measurement method" says so.
     - ``make step-study``
   * - R37
     - A point's retries refined the family's chosen set, not the set the point first ran at. A receive pilot at the set before the study (2 ps) got a first retry at 60 ps, and the finer set of the reference's 0.3 ps retry was 0.4 ps.
     - low
     - The retries refine the set the point first ran at, and the finer set of a set at the reference's reltol with a fixed step is the set itself. Pilot retries after the second repeat its deck, which only a hold or release retry changes, and are left as they are because a pilot step failure has not occurred.
     - ``tests/test_options.py::test_retry_order`` and ``test_finer_of_a_reference_is_itself``
   * - R38
     - The choice summed and judged only the rows it was given, so a set run at one corner could beat a set run at three. No test tied the chosen sets in the code to the study's choice.
     - low
     - A set without a row at every corner of its family stops the study. A test compares the chosen sets with the committed printout of the study.
     - ``tests/test_step_study.py::test_a_set_without_a_row_at_a_corner_fails`` and ``test_the_chosen_sets_are_those_of_the_committed_study``
   * - R39
     - Numbers from a retry set were not recorded with that set. The header listed only the chosen sets.
     - low
     - Each arc's record in ``arcs.json`` lists its points whose numbers came from a retry set with that set and the run folder, and the header gives their count.
     - ``tests/test_characterise.py::test_a_point_from_a_retry_set_is_recorded_with_its_set`` and ``tests/test_liberty.py::test_header_counts_the_points_from_a_retry_set``
   * - R40
     - The stop of the errata decks is not placed a quarter step past the last corner. The receive deck at 48 fF ends 19.517 maximum steps after it.
     - low
     - None. The run completed, and the errata decks give figures 1 and 2 of "Antenna diode model errata", not tables.
     - ``python -m trips.errata``

The reviewer also checked that the stop time keeps the whole hold when the maximum step exceeds it, that ``finer`` of every chosen set differs from it, that thinning the replayed pad waveform dropped 62 to 63 of about 1790 points with an interpolation difference of at most 25 nV, and that the printed rows reproduce each family's choice.

Review of the stand-in check code
---------------------------------

A reviewer who had no part in the change was given the architecture and the code of commit bcb4d32: the Z check, the core-input and pad capacitance checks and the one-line errors of ``trips``. The reviewer ran the checks' own functions with ngspice, at most two runs at a time, on all four three-state cells at the three corners, swept the pad's AC capacitance at steps down to 0.5 mV, ran the periodic deck in both side states, and ran ``trips`` on broken inputs. At burn-in and cold-start every cell passed the Z check (distances 0.068 to 0.081, settled levels within 0.00092 of the swing, a level still moving by at most 1.6e-7 of the swing at the end of a hold, against the limit of 1e-3). Integrating each slope of the periodic deck together with the flat part after it moved no core-input result by more than 0.46 %.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R41
     - Core inputs were measured and checked with the other core input low only. On sg13g2_IOPadTriOut4mA at nominal the periodic deck gave c2p 25.77 fF with c2p_en low and 33.30 fF with c2p_en high, where the drive arcs are timed, and c2p_en 27.47 fF with c2p low and 34.13 fF with c2p high. The library wrote 25.51 fF and 27.50 fF and the check passed them, though they lie 4.7 and 3.9 times the bound below the larger state.
     - high
     - The characteriser measures each core input at both levels of the other core input and writes the larger mean, as it does for the pads, and the core-input check runs both levels and judges the library against the one with the larger mean. The nominal library was rebuilt: c2p of the TriOut and InOut cells is now 33.02 fF and c2p_en 34.17 fF (commit 8a2a931). No table changed.
     - ``tests/test_core_capacitance.py::test_core_inputs_written_at_the_other_input_low_fail``, ``tests/test_cli.py::test_core_inputs_are_measured_at_both_levels_of_the_other``, and the spec rows core_input_capacitance_c2p and core_input_capacitance_c2p_en
   * - R42
     - The Z check did not read the three_state string. A library that wrote the pad of sg13g2_IOPadTriOut4mA as in Z while c2p_en is high passed it with the same figures as the right one, and the sign-off's floating-pad items, for which it stands in, are 'tool:' rows.
     - high
     - The Z check reads the string, refuses one that does not name c2p_en, and holds c2p_en at the level the string names for Z. An inverted string then leaves the driver on, and the settled level lies 0.99979 of the swing from its rail.
     - ``tests/test_z_state.py::test_an_inverted_three_state_string_fails`` and ``test_the_disabling_level_follows_the_three_state_string``
   * - R43
     - The greatest AC capacitance is taken from samples 0.1 V apart. The receiver of the InOut cells adds a peak about 20 mV wide near its threshold, which the samples miss (sg13g2_IOPadInOut16mA at nominal: 199.31 fF at 3.3 V on the 0.1 V grid, 283.22 fF at 0.585 V on a 5 mV grid), so the capacitance the check times the pull with is not the greatest over the swing, and a sample that lands on the peak would lengthen the time by up to about 40 %.
     - medium
     - None. A capacitance below the true greatest shortens the predicted time, so the check asks the pad to arrive earlier than the bound argument needs, and a pass still shows that it floats. The peak holds about 2 fC of the pad's 600 fC over the swing. The grid is fixed (0 V to iovdd in steps of at most 0.1 V), so the figure does not move between runs. The documents call C the greatest capacitance of the sweep, not of the swing.
     - The reviewer's sweeps; the sign-off run at commit 8a2a931 (worst distance 0.0788)
   * - R44
     - A corners.toml with a list or table for mos, or with a byte that is not UTF-8, ended ``trips`` in a traceback.
     - medium
     - mos must be a string, and a file that does not decode is refused, each on one line with status 2.
     - ``tests/test_corners.py`` and ``tests/test_cli.py`` (corners_list_mos, corners_table_mos and a file with a 0xff byte)
   * - R45
     - A kit with an empty sg13g2_io folder, or without the model files the decks include, ended ``trips`` in a traceback, and ``trips capacitance`` built the netlists first.
     - low
     - Before any work ``trips`` checks every kit file the command reads (netlist, kit Liberty, LEF, model libraries with their includes, .spiceinit and its OSDI files), and a kit error raised later is printed on one line with status 2 as well.
     - ``tests/test_cli.py`` (kits copied with one file or folder removed)
   * - R46
     - The pin-capacitance check ended in a traceback on a library that does not parse.
     - low
     - The parse error is refused with the check's own message.
     - ``tests/test_pin_capacitance.py::test_a_bad_library_fails[unparsed]``
   * - R47
     - ``trips capacitance --pin nopin`` built the netlists and ended in a traceback.
     - low
     - The pin is checked against the cell table before any work.
     - ``tests/test_cli.py`` (unknown pin)
   * - R48
     - The Z check accepted a cell written twice and would have run both copies into the same folders.
     - low
     - A cell given twice is refused.
     - ``tests/test_z_state.py::test_a_library_that_disagrees_with_the_cell_table_fails[cell_twice]``
   * - R49
     - The z_state, pin_capacitance and core_capacitance commands ended in a traceback on an unknown corner (still with a non-zero status).
     - low
     - The corner is read inside the checks' error handling, and the failure is one line.
     - ``test_an_unknown_corner_fails_on_one_line`` in ``tests/test_z_state.py``, ``tests/test_pin_capacitance.py`` and ``tests/test_core_capacitance.py``

The reviewer also noted that a rise and fall exchange cannot show on a real core input, because the two edges move the same charge to within about 0.1 %, so the exchanged-edge test of the core-input check uses made-up values. ``trips liberty`` on a build folder without results still ends in a traceback (FileNotFoundError), which is not a kit or corner error and keeps the behaviour it had.

Findings on the enable start and the charge window
--------------------------------------------------

A burn-in characterisation stopped on a capacitance refusal (finding 33, found in use), and a sign-off draw found the enable fall transition of sg13g2_IOPadTriOut30mA 0.71 of its bound from the table at a grid point. The plan was changed twice, to hold the pad at the rail before each enable edge and to give the charge-over-swing measurement a window and a leakage from an operating point, and a reviewer of each change worked cases through it with ngspice runs. Their findings are numbered as in the review, and the figures in the failing cases are the ones the review recorded. The figures in the last column come from the runs this release made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 33
     - ``trips characterise --corner burn-in`` stopped with a traceback on the c2p run of sg13g2_IOPadTriOut4mA with c2p_en high, whose current "has not returned to its leakage". The c2p runs of all four three-state cells with c2p_en high missed that rule by 9 % to 10 % at burn-in and by 13 % at 150 C, and a probe with 100 ns holds showed the current falling about as 1/t (13.1, 6.4, 3.1, 1.5, 0.93 and 0.50 nA at 4.5 to 99.5 ns after the ramp), so no hold length passes the rule.
     - high
     - The charge of an edge is integrated over the ramp and a fixed 5 ns window, the leakage of each level is its DC current from an operating point, and the tail beyond the window is given per corner (section Pin capacitance of "Measurement method"). The guard refuses only a DC path (finding 38). Opposite charges stop the corner, any other refusal leaves the cell out and stands in the corner's misses, and every refusal is one line on stderr.
     - ``trips characterise --corner burn-in --cores 8`` at commit f83482e, which built every cell, arc and pin capacitance (1732 of 1742 points on the first try); ``tests/test_capacitance.py::test_c2p_with_the_driver_enabled_at_burn_in`` and ``test_every_case_of_a_three_state_cell_at_150_c`` (``tests/cases/corners_hot.toml``); ``tests/test_cli.py::test_refused_capacitance_leaves_the_cell_out`` and ``test_opposite_charges_stop_the_corner``; the [[fault]] entry capacitance_driver_on
   * - 35
     - The disabled driver's gates keep coupling into the pad for most of the release wait, so a pull released early or a weak one brings the bias back. At burn-in on sg13g2_IOPadTriOut30mA (Z0, 1 pF, 170 ps) a 10 mS pull released 4 ns after the disable left the pad at 3.0653 V, the delay 11.08 ps long and the transition 15.42 ps short. At 10 pF a 1 mS pull left 11.57 ps and 7.20 ps.
     - high
     - The pull's conductance is (load + 0.3 pF) / 0.3 ns, and it ramps off over 0.2 ns, ending 0.3 ns before c2p_en rises, with its release tied to the edge (section Enable and disable measurement).
     - ``tests/test_characterise.py::test_enable_edges_start_at_the_rail_and_match_a_start_from_the_operating_point`` at the three corners (largest difference from the reference 1.52 ps against an allowed 2.29 ps, Z0 delay at burn-in), ``test_a_longer_release_holds_the_pull_longer`` and ``test_pull_conductance_follows_the_load``
   * - 36
     - The settle rule accepted any level beyond the rail, which was right only for the floating start. With the pull released 1 ns after the disable, sg13g2_IOPadInOut30mA at nominal (Z0, 1 pF) started at 3.3833 V, moved by 0.03 mV over the last 2 ns, and its table would have kept 1145.90 ps and 329.17 ps against 1137.74 ps and 339.81 ps.
     - high
     - A point is refused unless the pad lies within 0.1 % of the swing of its rail, on either side, when c2p_en starts to rise, and the drift is taken from the end of the ramp-off.
     - ``tests/test_characterise.py::test_a_pull_released_soon_after_the_disable_is_refused`` (``tests/faults/enable_pull_released_early.patch`` on a copy, refused at -0.06324 V and 3.384 V), ``test_start_level_just_inside_and_just_past_on_both_sides_of_each_rail`` and ``test_drift_after_the_release_just_inside_and_just_past``
   * - 37
     - A pull switched on too early sits on the measured Z1 edge. In the combined Z1-then-Z0 deck, a Z0 pull switched on at the end of the Z1 ramp of c2p_en turned 1580.6 ps and 493.4 ps into 405.0 ps and 697.6 ps at 1 pF, and the level sampled at the disable still read 3.300 V, so no settle rule sees it.
     - medium
     - The pull ramps on at the disable, after the level at the end of the hold has been sampled.
     - ``tests/test_characterise.py::test_a_pull_on_during_the_measured_rise_misses_the_reference`` (``tests/faults/enable_pull_on_at_z1_end.patch`` on a copy: 394.0 ps and 660.8 ps against 1580.6 ps and 493.4 ps) and ``test_enable_deck_ramps_each_pull_between_the_disable_and_the_edge``
   * - 38
     - A guard on the window-end current less the DC current cannot see a driver that is on, because a driver that is on is a DC path. The driver-on deck of sg13g2_IOPadTriOut4mA at 150 C drew 2.236049 mA at both, a difference of zero, so the capacitance_driver_on fault failed only by the opposite-sign rule.
     - high
     - The guard refuses a DC current above 1 uA at either level, from the operating point and without any subtraction. It is judged after the opposite-sign rule, so the fault still ends the corner with "gave charges", and it is tested on its own.
     - ``tests/test_capacitance.py::test_driver_on_is_a_dc_path_where_it_fights_the_source`` (4.0 mA at the level where the driver fights the source, 15 pA at the other, at nominal), ``test_dc_current_just_past_the_limit_is_refused`` and ``test_dc_current_just_inside_the_limit_is_accepted`` at both levels, and the [[fault]] entry capacitance_driver_on
   * - 39
     - The tail comes from the gate decoder, not the level shifter, and c2p_en has it too. At burn-in the node between the series transistors of the core-side NOR2 fell about 24 mV per doubling of time while every level-shifter node sat at its rail, and c2p_en at its high level drew -7.8 nA at the window's end against +0.03 nA DC.
     - medium
     - "Measurement method" names the decoder's node and says that c2p_en shows the same tail, and the guard allows for it at both levels, because it judges the DC current alone.
     - The tail's share per corner in section Pin capacitance of "Measurement method"
   * - 40
     - The tail's share needs an end point. To the operating point the tail beyond the window carried 0.89 % to 0.95 % of the edge charge at nominal and 0.99 % to 1.19 % at cold-start, and a 100 ns hold caught only about half of the cold-start share.
     - low
     - The share is measured to the operating point, and times are given from the ramp's end.
     - ``python -m trips.charge_tail --corner NAME --cell sg13g2_IOPadTriOut4mA`` at the three corners and at 150 C, with its figures in section Pin capacitance of "Measurement method", and ``tests/test_charge_tail.py``. c2p carries 0.43 % to 1.27 %. c2p_en with c2p low carries -0.67 % to -3.50 %, a tail of the other sign that the review's figures did not cover, inside the specification's 5 %. That state is not the one written for c2p_en.

Review of the enable-start and charge-window code
-------------------------------------------------

A reviewer who had no part in the change was given the architecture and the code of the enable pull, the charge window and the timed path's start, and ran the product's own functions with ngspice at nominal, burn-in, cold-start and 150 C, at most two runs at a time. Rendered enable decks put each pull's ramp-on at the disable and its ramp-off 0.3 ns before c2p_en, also after a retry that doubled the release wait. Enable points of sg13g2_IOPadTriOut30mA at 2.5 ns and 1 pF started within 1.6e-6 V of iovss and 0.16 mV of iovdd at burn-in. The operating point used the altered DC value at every level, and, node by node on four cells at nominal and burn-in, every compared output and every level-shifter node matched the transient, apart from the decoder's series node (the tail's node) and a floating pad (R53). Twelve driver-on runs at burn-in, cold-start and 150 C were all refused with opposite charges (2.24 mA to 47 mA at the fighting level), and the capacitance_driver_on fault failed as its entry says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R50
     - A window moved outside the run was refused as charges of opposite sign, which stops the corner as if a driver were on. The empty window integrates to 0, and the leakage taken from it leaves a sliver of the other sign (-2.955e-19 C falling against 7.191e-13 C rising on the pad of sg13g2_IOPadTriOut30mA). The test of this case passed only because its plain capacitor has no leakage.
     - low
     - Charges of opposite sign stop the corner only where the smaller is more than 1 % of the larger (the balance limit). A sliver is a plain refusal, which leaves the cell out.
     - ``tests/test_capacitance.py::test_window_outside_run_raises`` (with and without a 10 MOhm leak), ``test_opposite_charges_of_comparable_size_stop_the_corner`` and ``test_a_sliver_of_the_other_sign_is_a_plain_refusal``
   * - R51
     - A corner that stopped left the library and results of an earlier run of the same build in place, so ``trips liberty`` rewrote a library from them and exited 0.
     - low
     - ``trips characterise`` removes the corner's results, misses and library before it starts, so a stopped run leaves none, and ``trips liberty`` then refuses on one line.
     - ``tests/test_cli.py::test_a_stopped_corner_leaves_no_earlier_library_behind``
   * - R52
     - The pull's conductance is 4.33 mS at 1 pF and 34.3 mS at 10 pF, where the architecture gives 3.4 mS and 34 mS for (load + pad capacitance) / 0.3 ns. Its two figures disagree with each other (3.4 mS at 1 pF implies 0.02 pF of pad).
     - low
     - None in the code. One value above every measured pad capacitance (0.3 pF) is added to the capacitor outside the cell, so the time constant is at most 0.3 ns. "Measurement method" gives the figures as built.
     - ``tests/test_characterise.py::test_pull_conductance_follows_the_load``
   * - R53
     - With the driver off the pad floats, and the operating point puts it where leakage does: sg13g2_IOPadInOut30mA with c2p_en and c2p low at nominal has the pad at 1.967 V and p2c at 1.2 V in the operating point, against -0.159 V and 0 V in the transient, and the state check compares neither.
     - low
     - None, because the value does not depend on it. With the pad tied to 0 V the low-level DC current of c2p_en stays the same to five digits. "Measurement method" states the exception.
     - ``tests/test_capacitance.py::test_core_input_leakage_does_not_follow_a_floating_pad``

Review of the net-load index
----------------------------

The drive and enable tables of the TriOut and InOut cells now hold index_2 as the net's total capacitance, the pad pin's own capacitance included, and each of their points is simulated with index_2 less the pad's written capacitance outside the cell (section Liberty writer of "Measurement method"). A reviewer given only the architecture and this change hunted faults in it. The reviewer ran the net_load and enable off-grid checks on the libraries before and after the change and on an altered copy, OpenSTA's lookups at single points and the new tests, on 3 cores, and read the code. Arcs, pilot, refinement and pull all took the load outside the cell, the written pad value was the larger case's mean, the wait for the pad capacitance could not deadlock the pool, and the three figures of the 'tool:' rows were reproduced. The reviewer did not run the sign-off or any corner other than nominal.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R54
     - OpenSTA adds the pad's capacitance to index_2, which held the load outside the cell: net_load gave 1.87 of the bound at commit a89a49b.
     - high
     - index_2 is the net's total.
     - net_load_worst
   * - R55
     - The net_load check drew nine points per arc, which left 24 of the 42 nodes of every drive and enable table without weight. A rise_transition of sg13g2_IOPadInOut30mA raised by half at 0.02 ns and 2 pF passed at 0.4205 of the bound, while OpenSTA read 845.9 ps there against 621.1 ps, and the sign-off's item at that node is one of the 'tool:' rows. The sign-off's other items on these tables also sit below the tables by the pad's share of the load (-4.89 % for fall_transition of sg13g2_IOPadInOut16mA at 0.1 ns and 1 pF), so they no longer judge them on their own.
     - high
     - One fixed-seed point near every grid node, placed as for the enable off-grid check, so that every node weighs at least 0.36 somewhere, 42 points per arc.
     - ``tests/test_net_load.py::test_every_node_weighs_at_least_036_and_the_first_load_interval_and_last_intervals_hold_points`` and ``test_a_wrong_value_at_any_single_node_shows``; ``python -m trips.checks.net_load`` at commit 4c79fd8 on the reviewer's library gave 5.3312
   * - R56
     - "Measurement method" still gave the load as a capacitor of index_2, said that the pad capacitance is measured in parallel with the enable runs, and had no row for net_load, in the copy the reviewer was given.
     - medium
     - Sections Transition measurement, Enable and disable measurement, Pin capacitance, Liberty writer and Checks state the load as built.
     - This document's sections named
   * - R57
     - The pull's comment gave as its reason that the pull need not wait for the capacitance run, which the drive and enable arcs now do, and the library header did not say what index_2 is.
     - low
     - The comment gives the value's rule only, and the header states that index_2 is the net's total with the pad included.
     - ``liberty/trips_nominal.lib``, header
