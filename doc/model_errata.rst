Antenna diode model errata
==========================

TRIPS simulates the pad cells on its own copy of the ``sg13g2_io`` netlist, which
``trips.netlist.build_netlist`` writes to ``build/netlist/sg13g2_io.sp`` from the plain netlist
of the PDK (``libs.ref/sg13g2_io/spice/sg13g2_io.spi``). The copy differs from the PDK netlist in
two respects. Every instance of the NSD antenna diode ``dantenna`` is placed as
``dantenna_errata``, and that subcircuit and its changed model card are defined at the end of the
same file. The substrate terminal of the rppd resistors is tied to ground (see Substrate node).
MOS, resistor and capacitor models, device sizes and the other connections are unchanged, and the
first lines of the file name the PDK netlist it was generated from and every card that
differs.

.. list-table:: Names in the characterisation netlist
   :header-rows: 1

   * - PDK name
     - Name used
     - Defined in
   * - ``dantenna``
     - ``dantenna_errata``
     - characterisation netlist
   * - ``darea``
     - ``darea_errata``
     - characterisation netlist
   * - ``dperim``, ``dcorner``
     - unchanged
     - ``dio_*`` section of ``cornerDIO.lib``
   * - ``dpantenna`` and its cards
     - unchanged
     - ``dio_*`` section of ``cornerDIO.lib``

The sign-off includes the characterisation netlist as it is, after the corner's model sections,
so the new names must never match a subcircuit or model defined in the PDK model libraries.

Substrate node
--------------

The rppd resistors of the kit netlist connect their third terminal to ``sub!``, the p substrate.
ngspice has no global nodes by the '!' suffix, so ``sub!`` is a separate floating node inside
each subcircuit, which shows as singular-matrix and gmin-stepping notes before every operating
point. The characterisation netlist connects those terminals to node 0. This is the one change of
connectivity, and the sign-off simulates it too, because it includes the same netlist.

Cause
-----

In ngspice 45 a level 1 diode with ``bv`` given takes its breakdown voltage from an iteration that
matches the breakdown current ``ibv`` to the forward characteristic. The ``darea`` card has a soft
breakdown (``nbv`` = 48.9, about 1.26 V per e-fold at 25 °C) that cannot be matched below
``bv`` = 11.64 V, so the iteration ends at a negative breakdown voltage. The breakdown branch then
applies to every bias below -3 n V\ :sub:`T` (-77.7 mV at 25 °C) while the forward branch applies
above it, and the reverse current steps by eight orders of magnitude at that point (from 0.2 aA
to 34.8 pA). The transit time ``tt`` = 700.9 ns turns the current step into a step in stored
charge.

Every pad transition that leaves an antenna diode settling near 0 V crosses this point. The
transient then stops with ``timestep too small`` at the internal node of the diode (for example
``d.xdut.xnclamp.xdgate.d1#internal`` on ``sg13g2_IOPadOut16mA``), or continues with steps of a
few femtoseconds. Part of the completion grid (see Verification) was run with the PDK netlist in
the decks of ``python -m trips.errata`` at the nominal corner, as single edges. All 12 drive edges
tried (input transitions of 0.02, 0.33 and 2.5 ns into 1 pF and 15 pF, rising and falling) stopped
or stalled within the settling window. Of the 42 rising and 6 falling receive edges tried, only the
rising edges with a 0.12 ns input transition completed.

The reverse currents below were measured with the testbench that follows, on one diode of each
card at the size of the clamp gate diode (0.64 µm by 0.48 µm). The kit's ``gmin`` is lowered so
that it does not hide currents below 1 fA.

.. list-table:: Reverse current at 25 °C, ``dio_tt``
   :header-rows: 1

   * - Card
     - Area
     - -76.5 mV
     - -79.5 mV
     - -3.3 V
   * - ``darea``
     - 0.3072
     - 0.20 aA
     - 34.8 pA
     - 452 pA
   * - ``darea_errata``
     - 0.3072
     - 0.20 aA
     - 0.05 aA
     - 0.05 aA
   * - ``dperim``
     - 2.24
     - 15.1 aA
     - 0.99 aA
     - 3.0 aA
   * - ``dcorner``
     - 4
     - 0.02 aA
     - 0.02 aA
     - 0.02 aA
   * - ``dparea``
     - 0.3072
     - 0.07 aA
     - 0.02 aA
     - 0.24 aA
   * - ``dpperim``
     - 2.24
     - 10.9 aA
     - 0.02 aA
     - 0.02 aA

The steps of ``dperim`` and ``dpperim`` (about 10 aA) come from the ``isr`` recombination term,
which ngspice evaluates in the forward branch only. They are six orders of magnitude below the
``darea`` step and cause no failure, so ``dperim`` and the ``dpantenna`` cards are left as they
are. Note that ngspice does not scale ``ibv`` with the area at level 1, so the ``darea`` breakdown
current is nearly the same for every size of diode.

.. code-block:: spice

   * antenna diode cards across -3 n Vt
   .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
   .include build/netlist/sg13g2_io.sp
   .temp 25
   .option gmin=1e-30
   vbias bias 0 0
   e1 n1 0 bias 0 1
   v1 n1 k1 0
   d1 0 k1 darea area=0.3072
   * one controlled source, ammeter and diode per card as above
   .control
   set num_threads=1
   foreach volts 0.0765 0.0795 1 3.3
     alter vbias dc = $volts
     op
     echo "$volts darea $&v1#branch"
   end
   quit
   .endc
   .end

Change
------

The soft breakdown of ``darea`` is replaced by the ngspice default, so that the iteration converges
and the current is continuous. ``bv`` and ``ibv`` are kept, so the card still passes through its
measured breakdown point, and ``tt`` is kept for forward conduction of the ESD diodes.

.. list-table:: ``darea_errata`` against ``darea``
   :header-rows: 1

   * - Parameter
     - PDK value
     - Errata value
   * - ``nbv``
     - 48.9
     - 1

Every other parameter of the card is copied from the PDK, and ``dantenna_errata`` is the PDK
``dantenna`` with ``darea_errata`` in place of ``darea``.

Three replacements were measured on the drive and receive kit grids at the nominal corner (84
transitions, both edges) with an earlier completion grid of ``python -m trips.errata``, each with
its card in place of the errata card. That grid has since left the command, because figure 3 now
comes from the characterisation itself. All three
complete every run, and their transition and capacitance figures differ from each other by less
than 0.002 percentage points.

.. list-table:: Candidates
   :header-rows: 1

   * - Candidate
     - Failed runs
     - Median CPU, drive / receive
     - Reason not chosen
   * - ``nbv`` = 1 (chosen)
     - 0 of 84
     - 1.4 s / 0.39 s
     -
   * - ``bv``, ``ibv`` and ``nbv`` removed
     - 0 of 84
     - 1.6 s / 0.39 s
     - loses the breakdown point of the card
   * - ``tt`` = 0
     - 0 of 84
     - 1.3 s / 0.39 s
     - keeps the 35 pA step in the DC current and removes forward charge storage

Effect on the model
-------------------

Between 0 V and 3.3 V of reverse bias the ``darea`` current falls from 35 pA to 452 pA per diode
to the saturation current (below 0.1 aA). The pad current of ``sg13g2_IOPadIn`` at 3.3 V falls
from 1.39 nA to 0.03 nA, and that of ``sg13g2_IOPadOut16mA`` with ``c2p`` high from 0.92 nA to
0.02 nA (capacitance runs of ``python -m trips.errata``, nominal corner). The diffusion
capacitance that ``tt`` adds to the soft breakdown current disappears as well, which lowers the
pad capacitance of ``sg13g2_IOPadIn`` by 0.6 % at 3.3 V and by 0.24 % on average over the swing.
Timing is not affected beyond the tolerance of the figures.

Verification
------------

Figures 1 and 2 come from ``python -m trips.errata`` at the nominal corner (``mos_tt``,
``res_typ``, ``cap_typ``, ``hbt_typ``, ``dio_tt``, 1.2 V, 3.3 V, 25 °C) with ngspice 45, in
decks of the characterisation's own form (models, the substrate node tied to ground, the chosen
option set of each family, with the maximum step from the input slew). The figures below were
measured again with those sets at commit 503255b. The command exits with a non-zero status when a bound
is missed or a run fails. The PDK cards are run on a netlist that ties the substrate node like the
errata netlist and differs from it only in the antenna diode cards. Figure 3 comes from ``trips characterise --corner nominal``, which
prints how many points needed a retry.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Bound
     - Measured
   * - 1. Largest relative difference in delay and slew, errata against PDK cards, over the
       transitions that complete with the PDK cards
     - 0.1 %
     - 0.0089 % (0.0028 % at the fixed set before the step study)
   * - 2. Relative difference in pad capacitance averaged over 0 V to 3.3 V, ``sg13g2_IOPadIn``
     - 1 %
     - 0.24 %
   * - The same for ``sg13g2_IOPadOut16mA`` with ``c2p`` low / high (driver on, for reference)
     - 1 %
     - 0.056 % / 0.042 %
   * - 3. Transients that stop or stall with the errata, at the chosen option sets
     - 0
     - 0 of 1574 transients at nominal (0 of 1574 at the fixed set before the step study)

Figure 1 compares 6 delays and slews: the rising pad edges of ``sg13g2_IOPadOut16mA`` into 1 pF
with input transitions of 0.02, 0.1 and 0.17 ns. The drive runs end 1.7 ns after the input ramp,
after the pad edge and before the time at which the PDK cards stop the transient. No other point
completes with the PDK cards. The rising ``p2c`` edges of ``sg13g2_IOPadIn`` at 0.12 ns stop with
``timestep too small`` about 80 ps into the run, or reach the stall guard, at every load.

The pad capacitance is Im(I) / (2 π f V) for an AC source of 1 V at 1 MHz on the pad, at DC bias
points 0.1 V apart from 0 V to 3.3 V, averaged by the trapezoidal rule (111.30 fF with the errata
against 111.56 fF with the PDK cards on ``sg13g2_IOPadIn``). On ``sg13g2_IOPadOut16mA`` the
driver cannot be turned off, so the source works against the driver at a fixed ``c2p`` level.

Figure 3 was first measured at the fixed option set (reltol 1e-3 and a maximum step of at least 5 ps, or 2 ps for receive) in the CI run of commit 7f3a92f. It covers every arc of the six cells on their kit
grids: the drive arc of ``sg13g2_IOPadOut16mA``, the receive arc of ``sg13g2_IOPadIn``, the drive,
enable and disable arcs of ``sg13g2_IOPadTriOut4mA`` and ``sg13g2_IOPadTriOut30mA``, and the same
three arcs and the receive arc of ``sg13g2_IOPadInOut16mA`` and ``sg13g2_IOPadInOut30mA``, with the
pilot points, the midpoint checks and the points inserted by refinement, each transient with both of
its edges. Three of the 1574 transients were reruns of two pilot points of ``sg13g2_IOPadTriOut4mA``
at 10 pF whose starting hold was too short, so that the pad had not settled (enable) or not reached
its 90 % crossing (drive, an "out of interval" error of the measurement). These transients ran to
their stop time and are not counted as stopped. The two runs per InOut cell that compare the
receiver across the two enable states are not counted in the figure, and none of them stopped. A
transient counts as stopped when its section of the log reports ``timestep too small`` or an aborted
analysis, or when the deck uses more than 50 times its expected CPU time. The stop time of every
transient lies a whole number of maximum steps and a quarter after the last input corner, because a
stop half a step past ended 17 points of the first runs with ``timestep too small`` at the stop
time, with the errata and the PDK cards alike.

With the option sets chosen by the step study ("Measurement method", section Time step), figure 3
was measured again at nominal in the CI run of commit 19dcdd1 on 8 cores, which calls
``trips characterise --corner nominal --cores 8`` with an empty cache. No transient stopped, and the
only reruns lengthened the hold of the same two pilot points of ``sg13g2_IOPadTriOut4mA`` at 10 pF
as before. A first choice of the disable set (reltol 1e-5 with a share of 1) had stopped one of the
1575 transients with ``timestep too small`` in the CI run of commit 503255b: the disable point of
``sg13g2_IOPadInOut16mA`` at 0.02 ns, at the source corner where ``c2p_en`` starts to rise again, which
gave its numbers on its first retry. The study now requires first-try completion of a chosen set, and
the disable set runs with a share of 3. The burn-in and cold-start corners have not been run with the
errata in the characterisation yet (signoff/pending, row ``errata:first_try``).

Merged fingers
--------------

The kit's netlist draws each wide device as separate finger instances with the same model,
parameters and nodes, and ngspice evaluates every one of them. For its own runs TRIPS writes
``build/netlist/sg13g2_io_merged.sp`` from the errata netlist with ``trips.netlist.merge_fingers``.
Inside each subcircuit, the instances of one device subcircuit that have the same nodes in the same
order, the same model and the same parameters are written as the first of them with m set to the
size of the group, and a comment line above it names the instances it replaces. Because the nodes
must match in order, the two source-drain orientations of a clamp stay separate groups.

A device subcircuit is one the netlist does not define (``sg13_hv_nmos``, ``sg13_hv_pmos``,
``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd`` and ``dpantenna`` of the kit's model libraries), or
one it defines with device lines only and no m on them (``dantenna_errata``). These rules hold for
every other instance:

- an instance that differs from the others in any node, parameter or model stays as it is,
- an instance that already carries m stays as it is,
- m is never written on an instance of a cell-level subcircuit, such as a clamp or a level shifter,
- the build stops with an error where an instance carrying m reaches, at any depth, a subcircuit
  that holds a merged line, because ngspice then replaces the inner m by the outer one instead of
  multiplying them (a subcircuit holding ``m=8`` on a device line, placed with m=2, conducts 2
  fingers). The kit's netlist has no such instance.

The file starts with the name of the netlist it was made from, without its folder, so the same
errata netlist gives the same merged file, and the same SHA-256, in any build folder.

.. list-table:: Groups merged per characterised cell
   :header-rows: 1
   :widths: 24 52 24

   * - Cell
     - Groups (subcircuit, device, fingers)
     - Instances before and after
   * - sg13g2_IOPadIn
     - sg13g2_DCNDiode, ``dantenna_errata``, 2; sg13g2_DCPDiode, ``dpantenna``, 2
     - 4 to 2
   * - sg13g2_IOPadOut16mA, sg13g2_IOPadInOut16mA
     - the two diode groups; sg13g2_Clamp_N8N8D, ``sg13_hv_nmos``, 4 and 4; sg13g2_Clamp_P8N8D,
       ``sg13_hv_pmos``, 8 and 8
     - 28 to 6
   * - sg13g2_IOPadTriOut4mA
     - the two diode groups; sg13g2_Clamp_P2N2D, ``sg13_hv_pmos``, 2 and 2
     - 8 to 4
   * - sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut30mA
     - the two diode groups; sg13g2_Clamp_N15N15D, ``sg13_hv_nmos``, 8 and 7; sg13g2_Clamp_P15N15D,
       ``sg13_hv_pmos``, 16 and 14
     - 49 to 6

Where a clamp shows two counts, they are its two orientations. The n clamp of
sg13g2_IOPadTriOut4mA (sg13g2_Clamp_N2N2D) has one finger in each orientation and is not changed.
Over the whole kit netlist, 385 instances become 23.

The transformation is exact for on-state currents and charges. The kit's MOS subcircuits pass m to
the PSP model instance as ``mult``, which scales its currents, charges and capacitances. The
antenna diode subcircuits hold level 1 diodes sized by area, and ngspice multiplies each device of
an instance placed with m. Equal fingers between the same nodes are therefore one device taken m
times. Two things are not scaled. ngspice adds gmin per device instance, so off-state currents at
the femtoampere level differ. An operating point of sg13g2_DCNDiode alone at nominal, its two
``dantenna_errata`` fingers reverse-biased by 3.3 V, gave 19.8 pA on the errata netlist and 9.9 pA
on the merged one, almost all of it gmin. The kit's mismatch
sections draw once per instance as well. The Z-state check, any leakage figure and any mismatch or
Monte Carlo run therefore simulate the errata netlist with its fingers, and so does the sign-off.

The two netlists are compared by ``python -m trips.checks.merged``, which ``make run`` calls
before it characterises. It simulates one point of each arc family of each cell, the smallest
index_1 into the smallest index_2 of the kit's grid, with both netlists at one fixed step (maximum
step 2 ps, ``method=gear trtol=0.15 reltol=1e-3``), at every corner of ``corners.toml``. Every
delay and transition must agree within 0.05 ps, and the command exits with a non-zero status
otherwise or when a run fails. At a step left to truncation-error control the two netlists take
different time steps and differ by up to 0.56 ps, which is step noise and not a difference of the
circuit, so the comparison keeps the fixed step. Its runs are stored in the run cache, whose key
holds the contents of both netlists, so the comparison is simulated once for a given kit and
errata. ``tests/test_merged.py`` repeats it at nominal at one point of each family, on the cell of
that family with the most merged fingers.

.. list-table:: Largest difference, merged against fingers, over the cells of each family
   :header-rows: 1
   :widths: 28 24 24 24

   * - Family
     - nominal
     - burn-in
     - cold-start
   * - drive
     - 0.001 ps
     - 0.001 ps
     - 0.001 ps
   * - receive
     - 0.009 ps
     - 0.007 ps
     - 0.015 ps
   * - enable
     - 0.001 ps
     - 0.010 ps
     - 0.010 ps
   * - disable
     - 0.000 ps
     - 0.000 ps
     - 0.000 ps

The figures come from ``python -m trips.checks.merged`` (64 delays and transitions per corner) at
commit 4a47d05, whose runs came from the run cache of the command's first run on the same netlists. ngspice prints six significant digits, so values above
1 ns are resolved to 0.01 ps, and a difference of 0.010 ps is one step of the last digit. The
worst, 0.015 ps, is the p2c rise transition of sg13g2_IOPadInOut30mA at cold-start.
