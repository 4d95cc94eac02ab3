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
decks of the characterisation's own form (models, the substrate node tied to ground, fixed
options, the maximum step of each family). The command exits with a non-zero status when a bound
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
     - 0.0028 %
   * - 2. Relative difference in pad capacitance averaged over 0 V to 3.3 V, ``sg13g2_IOPadIn``
     - 1 %
     - 0.24 %
   * - The same for ``sg13g2_IOPadOut16mA`` with ``c2p`` low / high (driver on, for reference)
     - 1 %
     - 0.056 % / 0.042 %
   * - 3. Transients that stop or stall with the errata
     - 0
     - 0 of 1574 transients

Figure 1 compares 6 delays and slews: the rising pad edges of ``sg13g2_IOPadOut16mA`` into 1 pF
with input transitions of 0.02, 0.1 and 0.17 ns. The drive runs end 1.7 ns after the input ramp,
after the pad edge and before the time at which the PDK cards stop the transient. No other point
completes with the PDK cards. The rising ``p2c`` edges of ``sg13g2_IOPadIn`` at 0.12 ns stop with
``timestep too small`` about 80 ps into the run, or reach the stall guard, at every load.

The pad capacitance is Im(I) / (2 π f V) for an AC source of 1 V at 1 MHz on the pad, at DC bias
points 0.1 V apart from 0 V to 3.3 V, averaged by the trapezoidal rule (111.30 fF with the errata
against 111.56 fF with the PDK cards on ``sg13g2_IOPadIn``). On ``sg13g2_IOPadOut16mA`` the
driver cannot be turned off, so the source works against the driver at a fixed ``c2p`` level.

Figure 3 comes from the CI run of commit 7f3a92f and covers every arc of the six cells on their kit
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

The burn-in and cold-start corners have not been run with the errata in the characterisation yet
(signoff/pending, row ``errata:first_try``).
