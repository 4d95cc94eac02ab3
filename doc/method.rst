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
   * - Decks and runs
     - errata netlist, kit device models, corner
     - ``build/runs/CORNER/CELL/FAMILY/STEP/ATTEMPT/deckK/`` with ``deck.sp``, ``run.log`` and ``.spiceinit``, where STEP is ``pilot`` or ``stepN``
   * - Tables and refinement
     - values printed by ngspice
     - ``build/trips/CORNER/arcs.json`` and ``misses.txt``
   * - Pin capacitance
     - errata netlist, kit device models, corner
     - ``build/trips/CORNER/capacitance.json``
   * - Liberty writer
     - the three files above, the kit's Liberty and LEF
     - ``build/liberty/trips_CORNER.lib``
   * - Checks
     - the library and the netlist the sign-off simulates
     - ``build/signoff/trips/report.json``

``trips characterise --corner NAME`` runs every stage for the built cells. Every ngspice process is single-threaded, and at most as many run at once as there are cores (``--cores N``, by default the cores the process may run on, which a cpuset or taskset can make fewer than the machine's). The command ends with one line giving the number of arcs, pin capacitances, transients, ngspice runs, decks served from the cache, the points that gave a number on their first try, the wall time, the core count and the core use. The core use is the CPU time of all ngspice processes over the wall time times the cores. ``trips liberty --corner NAME`` writes the library again from ``build/trips``.

The netlist characterised is the kit's ``sg13g2_io.spi`` with the antenna diode errata described in "Model errata". Its SHA-256 is stored in ``build/trips/CORNER/netlist.json`` and in the library header.

Cells and arcs
--------------

A deck holds points of one cell, arc family and corner and steps through them in a ``.control`` loop, so the models are loaded once per deck. The points of one step (the grid, or the check points of a refinement round) are dealt in turn over as many decks as there are cores, with no deck holding fewer points than the family's floor, 1 for drive and 7 for receive. A step with fewer points than the floor is one deck. The floor keeps one model load to about a quarter of a deck's CPU time or less (see Benchmark). The split depends only on the point list and the core count, so a rerun with the same count finds every deck in the cache.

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
     - not built
   * - sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA
     - drive, enable, disable, receive
     - c2p, c2p_en, pad
     - pad, p2c
     - not built

Side inputs are held by sources. A drive deck holds c2p_en at vdd. A receive deck holds c2p_en and c2p at 0 V, and the receive arc of a cell with c2p_en carries ``when : "!c2p_en"``. Neither built cell has these pins. The enable and disable families raise an error in this release.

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

One transient measures both edges of a grid point. The input is a straight ramp from 0 V to the swing of the related pin, and the ramp lasts index_1/0.8, so its 10 % to 90 % time equals index_1. The rising ramp starts at 0.1 ns. The input then holds for the hold time, falls with the same ramp and holds again, and the run stops at the end of the second hold. The load is a capacitor of index_2 from the pin to ground.

Before the grid of an arc is simulated, a pilot simulates two points at the smallest index_1 and the smallest and largest index_2 of the grid, at the family's floor step (see Time step). From the pilot, each load is given an expected delay (the larger of cell_rise and cell_fall), an expected fast transition (the smaller of rise_transition and fall_transition) and an expected slow transition (the larger), interpolated linearly in load and held constant beyond the two loads. The pilot is rerun at every corner, so the hold follows the pad's time constant there.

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

Pin capacitance
---------------

The capacitance of every input and inout pin of the cell is measured by charge over swing. In this release these are pad of sg13g2_IOPadIn (swing iovdd) and c2p of sg13g2_IOPadOut16mA (swing vdd). Other core inputs of the cell are held at 0 V.

A source ramps the pin from 0 V to its swing in 3 ns, starting at 1 ns, holds it for 5 ns, ramps it back in 3 ns and holds it for 5 ns more. The current into the pin is integrated over each edge and its hold. Leakage is subtracted as the steady current averaged over the 0.5 ns before each edge, taken as the mean of the two levels during a ramp and as the level's own current during a hold. The rising and falling charges over the swing give rise_capacitance and fall_capacitance, and their mean gives capacitance.

A measurement is refused, and the characterisation of the corner stops with an error, in these cases:

- either charge is zero or negative,
- the current at the end of the run differs from the leakage before the rising edge by more than 0.1 % of the falling charge per 5 ns,
- the two charges differ by more than 1 % of their mean, which is how a window outside the run shows, because ngspice integrates it to 0.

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
     - ``.include`` of the errata netlist and ``xdut`` with the port order of its ``.subckt`` line
   * - Supplies
     - vss and iovss at 0 V, vdd and iovdd at the corner's voltages
   * - Substrate
     - tied to ground inside the errata netlist
   * - Options
     - ``.option method=gear trtol=0.15 reltol=1e-3``
   * - Threads
     - ``set num_threads=1`` in ``.control``, and OMP_NUM_THREADS=1
   * - Environment
     - PDK=ihp-sg13g2 and PDK_ROOT the folder that holds the kit
   * - Initialisation
     - the kit's ``.spiceinit`` copied beside each deck, which sets the source path and loads the OSDI models

The rppd resistors of the cells connect to a substrate node sub!. ngspice has no global nodes by the '!' suffix, so the node is local to each subcircuit and floats, which shows as singular-matrix and gmin-stepping notes, and a top-level ``vsub sub! 0 0`` in a deck ties nothing inside the cell. The errata netlist therefore connects the rppd instances to node 0 in place of sub!, so the sign-off, which includes the same netlist, simulates the same circuit.

Time step
---------

The transient runs with ``tran STEP STOP 0 STEP``, so the maximum step equals the print step. Each point has its own maximum step, 0.015 times the smaller of its two time scales, the input slew (index_1) and the expected fast transition of its load from the pilot. The step never falls below the family's floor. The output transition enters because a slow ramp can drive a fast output, as on sg13g2_IOPadIn, where a 3.5 ns pad ramp into 24 fF gives a p2c edge of about 0.13 ns.

.. list-table::
   :header-rows: 1
   :widths: 15 15 40 30

   * - Family
     - Floor
     - Fastest point, where the floor was measured
     - Expected CPU per transient
   * - drive
     - 5 ps
     - sg13g2_IOPadOut16mA, 0.02 ns, 1 pF
     - 3.0 s
   * - receive
     - 2 ps
     - sg13g2_IOPadIn, 0.12 ns, 0.024 pF
     - 1.5 s

The floor is the step at which the fastest point of the family agreed with a run at 1 ps within 0.5 ps in all four quantities, and at which the nominal characterisation completed on the first try. The factor was chosen at nominal by running the four corners and the middle of each family's kit grid at the chosen step and at one fifth of it, for the factors 0.1, 0.05, 0.025, 0.015 and 0.01. The bound is 0.5 ps or 0.1 %, whichever is larger. At 0.025 the drive point at 2.5 ns and 15 pF missed it (cell_rise 4.96 ps apart, 1.2 times the bound), and at 0.015 every quantity of the ten points was within 0.46 times the bound. ``tests/test_characterise.py::test_chosen_step_matches_a_fifth_of_it`` repeats this comparison at the same ten points with the pilot's expectations, and the characterisation does not repeat it.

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
   * - the output has not settled (see Transition measurement)
     - that point
   * - a failure in the log ahead of the first mark, or a non-zero exit of ngspice
     - every point of the run
   * - the stall guard stops the run
     - every point without values

The stall guard reads the CPU time of the ngspice process every 0.1 s and kills its process group beyond 50 times the expected CPU time. The expected time of a point is the family's time per transient, scaled up where the run holds more than 4000 maximum steps, and a deck expects the sum over its points. The CPU time of a finished process is read when it is reaped.

Failed points are rerun together, split over decks as on the first try, at most twice, and pilot points at most four times. A point that did not settle, or whose output crossing is missing from the run ("out of interval" from a measurement), is rerun with its hold doubled and the same step, because a shorter step cannot help it. Any other failure comes from a breakpoint rather than from tolerance, so the point is rerun with the input edge moved later by a third of the new step, the first time at half the point's own step and the second time at the family's floor, where first-try completion was shown. A point that still fails leaves its arc out of the library. The arc is then written to ``misses.txt`` as ``CELL/RELATED->PIN/CORNER`` with the reason and the run folder of the last attempt. A failed pilot point leaves its arc out in the same way.

Run cache
---------

The values of every run in which each point gave a number are stored as ``build/cache/KEY.json``. A deck whose key is found is not run. ``trips characterise --require-cache`` fails when any deck reaches ngspice. The key is the SHA-256 of these items:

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

The interpolation is done with scipy's RegularGridInterpolator, method linear, which extrapolates from the end intervals. A check point misses when the error exceeds 4 % of the simulated value or 1.5 ps, whichever is larger. The crossings are checked because a delay that passes through zero has only the 1.5 ps floor there, and a midpoint can pass while the crossing misses. For a miss at a midpoint, the axis is split whose curvature, estimated from second differences of the table and multiplied by the square of the interval, costs more at the midpoint. For a miss at a crossing, the axis along which the crossing was found is split. A whole grid line is inserted at the check point and simulated, and the new cells are checked in the next round.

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

A pin without related_power_pin or related_ground_pin in the kit stops the writer. Every SI value passes through a single function, ``to_library``, which divides by the library's unit. The written text is parsed again with liberty-parser and every table value and capacitance is compared with the values in memory to a relative 1e-5. A library that reads back differently is not written. Nor is a library written in which a cell or pin lacks one of dont_touch, dont_use, cell_footprint, pad_drivers, bond_pads and drive_current that the kit gives it, or gives it another value, or whose define_cell_area lines differ from the kit's header. ABC skips only cells marked dont_use, so a pad cell without it could be mapped in place of a buffer. The header comment records the corner, the generating command (``trips characterise --corner CORNER``), the kit library whose header items were used, the options of every transient and the name and SHA-256 of the netlist characterised.

Checks
------

CI signs the library off with ``signoff run signoff/trips.toml`` (kind models). The sign-off simulates ``build/netlist/sg13g2_io.sp``, with iovdd from the corner parameter vddio. Its configuration names all six cells, and the four that are not built stand as 'present' rows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - What it judges
   * - logic
     - outputs settle within 10 % of a rail, or float, as the Liberty function says
   * - liberty
     - OpenSTA and Yosys read the library, and its voltages, temperature, pins and area agree with the other views
   * - arcs
     - each delay and slew table, at a grid point, between grid points and at sharp bends, is within the specification's 5 % or 2 ps of ngspice, with the library's thresholds and a straight ramp. Pin capacitance by charge over swing is within a factor of 1.35.
   * - reference
     - the median error of delays and slews against the kit's tables of the corner is at most the specification's 25 %
   * - rebuilt
     - ``liberty/trips_nominal.lib`` equals the built library within 1 % or 0.5 ps
   * - faults
     - the planted fault ps_as_ns (times written in ps under a time_unit of 1ns) must fail the arcs item of the c2p to pad rise delay
   * - spec
     - the rows of the project's own kit-table check

The kit-table check is a ``[[bench]]`` command, ``python -m trips.checks.kit_tables``. It interpolates each table of the library at the kit's own points of the same arc and prints the median relative error per arc class, as ``drive_delay_median_pct``, ``drive_slew_median_pct``, ``receive_delay_median_pct`` and ``receive_slew_median_pct``. Disable arcs have no slew class. Four ``[[spec]]`` rows hold each median to the specification's 25 %. The check refuses a library whose recorded netlist hash is not that of a file the sign-off netlist includes, a corner without a kit library of the same process, supplies and temperature, an arc the kit lacks and a kit value of zero.

After the sign-off, ``python -m trips.checks.pending`` prints ``signoff/pending``. It fails on a row that would let an accuracy check (arcs, reference, goals or an existing spec row) stand open, and on an arc in ``misses.txt`` that no row names. ``make run`` copies the library to ``liberty/`` only when both pass.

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

The results below come from ``trips characterise --corner nominal --cores 8`` at commit 3416df7 with an empty cache, and the sign-off run of the same tables (``signoff run signoff/trips.toml -j 8``). The run made 302 transients in 49 ngspice runs, 4 of them pilot points, and every one of the 302 points gave a number on its first try. It took 40.8 s at a core use of 0.80 (260 ngspice CPU seconds), against 166 s for the 298 transients of the same corner at commit b0d6d14, with one deck per arc family and the floor step for every point. No arc was left out. At each of the kit's grid points every value lies within 0.5 ps or 0.1 % of the library made before the step per point (at most 0.52 of that bound).

.. list-table::
   :header-rows: 1
   :widths: 34 36 10 20

   * - Arc
     - Grid after refinement
     - Rounds
     - Check points
   * - sg13g2_IOPadOut16mA c2p to pad
     - 7 by 6, the kit's grid
     - 0
     - 30
   * - sg13g2_IOPadIn pad to p2c
     - 14 by 7, index_1 lines at 0.6752, 0.7513, 0.8277, 0.9, 0.9009, 0.9739 and 1.0459 ns and an index_2 line at 0.1197 pF added
     - 1
     - 128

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

.. list-table:: Median error against the kit's typ_1p2V_3p3V_25C tables
   :header-rows: 1

   * - Arc class
     - Delay
     - Slew
   * - drive
     - 7.8 %
     - 3.0 %
   * - receive
     - 4.4 %
     - 6.3 %

The receive delay class pools cell_rise and cell_fall. The kit's p2c cell_rise table does not
change along index_1 (0.083 ns at 24 fF for every input transition), while the measured rise
delay falls through zero to -0.79 ns at 3.5 ns, so that table alone differs far more than the
class median shows.

Benchmark
---------

``make bench`` runs the grids of both built arcs at nominal with the cache off, after a pilot per arc that is not counted. The figures below come from one run at commit 3416df7 on 8 cores (``make bench``, 177 s).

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

Not built yet
-------------

``signoff/pending`` lists every part that is not built, each with its reason. In short, these are the enable and disable arcs and the four three-state cells, the burn-in and cold-start corners and the release configuration, the own checks of the InOut receive arcs at off-grid points, of the Z state, of the pad capacitance, of a timed path and of the Yosys mapping, and the drift report.
