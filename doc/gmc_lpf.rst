gm-C low-pass gmc_lpf
=====================

``gmc_lpf`` is a differential second-order low-pass for the IF output, built from
``sg13_lv`` inverters as transconductors in the manner of Nauta's filter. Two
integrators form a loop on each side. Node 1 carries the input transconductor's and
the feedback transconductor's outputs, and node 2 is the output. The inverter pairs
of each node hold the common mode, and a damping inverter on node 1 sets Q. Every
inverter runs from a tuned supply ``VDDF``, which a supply loop holds where a replica
inverter's gm meets the conductance of an ``rppd`` reference. The inputs are coupled
through MIM capacitors and biased at the trip point of that supply. The block is
signed off on the extraction of its layout (``doc/gmc_lpf_layout.rst``).

Unless a figure names another run, it comes from commit d761276 with ngspice-45 and
the ihp-sg13g2 kit 0.3.0. Predicted figures and the ngspice figures beside them were
printed by ``diequad gmc-lpf --simulate`` on that commit. Test figures come from the
output of ``pytest -s tests/test_gmc_lpf.py`` on the same commit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``IN_P``, ``IN_N``
     - input
     - differential input, AC-coupled, from a source whose common mode is VDD/2
   * - ``OUT_P``, ``OUT_N``
     - output
     - differential output, at the trip point of the tuned supply, for 100 fF each
   * - ``VDD``
     - supply
     - 1.2 V, which feeds the pass device, the bias current and the error amplifier
   * - ``VSS``
     - supply
     - ground and substrate

The response
------------

The ripple row sets the response, as design review finding R4 requires. The design
takes the Q whose peak is 0.3 dB, which leaves 0.2 dB of the 0.5 dB row for the Q
that rises at the cold corners. At that Q (0.821) the least f0 that holds 0.5 dB of
ripple to 2.15 GHz is 2.785 GHz. The supply loop locks f0 to the ``rppd`` reference,
whose resistance can rise 12.1% above typical (the ``wcs`` sheet at 120 C), so the
typical f0 is set that much higher, at 3.123 GHz. The -3 dB point of that response
is 3.545 GHz.

Sizing from the tables
----------------------

``diequad.gmc.design`` predicts the filter by nodal analysis. Each inverter is a
two-port of its widths times the unit inverter's figures at the trip point of the
supply, taken from the gm/ID tables: gm, gds, Cgg and Cdd, and the gate-drain
capacitances Cgd and Cdg. Those two matter here. The unit inverter on the locked
supply at tt has 0.85 fF of Cgd and 1.10 fF of Cdg against 2.48 fF of Cgg and 1.23 fF
of Cdd, and between the integrators they damp the loop. In a probe run on a draft,
outside the project's commands, a model without them put the -3 dB point within 1%
of ngspice but its peak 0.2 dB too high. The tables hold Cdg for that reason
(``cdg_f_per_um`` and its folded column). The source, the coupling capacitors, the
bias resistors and the 100 fF loads are part of the nodal model, so the predicted
figures are the bench's.

The unit inverter is the inverter study's: an NMOS of 1 um and a PMOS of 1.1 um at
L 0.13 um, folded into fingers near 2 um. Its sizes are set as follows.

1. The output's cross-coupled inverter is made wider than its diode-connected one
   by what cancels the output conductance on node 2 at tt (gm/gds 16.28).
2. At a given supply, the damping inverter's width is solved for the target's peak,
   and the supply is solved for the target's -3 dB point.
3. The integrators are the widest, in steps of half a unit, whose predicted current
   stays within 95% of the 6 mA row at every corner. ``fast_hot`` sets it.

.. list-table::
   :header-rows: 1

   * - inverters (each side)
     - width
     - NMOS, PMOS
   * - input, forward and feedback integrators
     - 37.5 units
     - 37.44 um in 18 fingers, 41.20 um in 20 fingers
   * - damping on node 1
     - 35.73 units
     - 35.64 um, 39.40 um
   * - common-mode diode and cross pair on node 1, diode on node 2
     - 18.75 units
     - 18.80 um, 20.60 um
   * - common-mode cross pair on node 2
     - 23.66 units
     - 23.64 um, 26.04 um

Every device is a kit device (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd`` and
``cap_cmim``), and no instance carries ``m``. ``tests/test_gmc_lpf.py`` checks that of
the written schematic.

The supply loop
---------------

Finding T1 showed that a supply tuned to hold one gm at every corner caps the filter
at its slow-cold speed. The loop therefore only lowers ``VDDF`` where a corner has
speed to spare, and at ``slow`` and ``slow_cold`` it saturates, with the pass device
fully on.

A PMOS diode draws the bias current through an ``rppd`` of 0.5 um by 40 um (20.5 kohm)
to VSS. Copies of it drive the lock. One pushes the bias current through the reference
``rppd`` of 2 um by 8.65 um (1153 ohm at tt) into a diode-connected inverter, the lock's
common-mode node ``LOCK_CM``, and an NMOS copy takes the same current back out of that
node, so it sits at the trip point of ``VDDF``. The replica inverter of 4 units thus
sees its input 27 mV above the trip point at tt, and 21 mV to 34 mV at the other
corners. A second copy feeds the replica's output ``LOCK_OUT``. The replica sinks the
whole bias current when its gm meets the reference's conductance, and the error
amplifier holds ``LOCK_OUT`` at ``LOCK_CM`` by driving the pass device's gate. The design solves this lock from the tables, the
replica's curvature included.

The error amplifier has a PMOS pair (4 um at L 0.5 um) with an NMOS mirror, and an
NMOS common-source stage with a PMOS load, compensated by a 40 um MIM capacitor
(2.4 pF) and an ``rppd`` of 6 um in series. In the start-up runs of
``signoff run signoff/gmc_lpf.toml`` on d761276 the pass gate settles at 33 mV at
``slow`` and 12 mV at ``slow_cold``, and from 0.68 V to 0.95 V at the locked corners.
The pass device is a PMOS of 1200 um at L 0.13 um, 600 fingers, and ``VDDF`` is
decoupled by an NMOS of 200 um by 2 um.

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - ``VDDF``, predicted / ngspice
     - loop gain at 1 kHz
     - unity gain
     - phase margin
   * - ``tt``
     - locked
     - 1.0784 / 1.0771 V
     - 58.3 dB
     - 14.4 MHz
     - 92.2 deg
   * - ``slow``
     - saturated
     - 1.0709 / 1.0715 V
     - not measured
     -
     -
   * - ``slow_cold``
     - saturated
     - 1.0782 / 1.0785 V
     - not measured
     -
     -
   * - ``fast``
     - locked
     - 1.0321 / 1.0317 V
     - 65.4 dB
     - 76.8 MHz
     - 79.4 deg
   * - ``fast_hot``
     - locked
     - 0.9001 / 0.8910 V
     - 50.2 dB
     - 20.7 MHz
     - 85.0 deg

The loop gain is a test figure, taken at the locked corners only, because at the slow
corners the pass device is fully on and the loop does not regulate. The test breaks
the loop at the supply of the replica
and of the lock's common-mode inverter, closes it at DC through 1 kH, and injects
through 1 F. The same deck on a two-pole loop of known gain gives 62.484 MHz and
39.59 deg where the hand calculation gives 62.476 MHz and 39.59 deg. A first version
with a PMOS pair of 20 um and a 30 um Miller capacitor had 25 deg at tt and oscillated
at ``fast``, which the start-up bench showed as a 97 mV miss (probe runs on an
uncommitted draft).

The start-up bench ``benches/gmc_lpf_startup.sp`` ramps VDD from 0 V in 1 us and
compares every loop and filter node after 20 us with the operating point. The test
figures are below 0.001 mV at all five corners, and ``tests/test_gmc_lpf.py`` fails
above 1 mV. The same deck's measure agrees with a hand calculation on an R-C stand-in
(24.331 mV against 24.331 mV).

The input common mode
---------------------

Design review finding S1 showed that a source common mode of VDD/2 turns the input
inverter into an NMOS stage when ``VDDF`` sits lower. Each input is therefore coupled
through an 18 um ``cap_cmim`` (489 fF) into the input transconductor's gates, and an
``rppd`` of 0.5 um by 1100 um (559 kohm) biases the gates from a diode-connected
inverter on ``VDDF``. The gates then sit at the same trip point as every other node.
The coupling corner is 0.58 MHz at tt and from 0.47 MHz to 0.73 MHz at the other
corners, as ``make gmc_lpf`` prints from commit 2899158 on, so it takes at most
0.02 dB at 10 MHz. The capacitive divider with the input transconductor's gates costs
some gain, which no row counts.

Figures at the corners
----------------------

The ac bench ``benches/gmc_lpf_ac.sp`` drives the block from 50 ohm on each side around
VDD/2, loads each output with 100 fF and prints ``idd_ma``, ``vddf_v``, ``ripple_db``,
``f3db_ghz`` and ``f0_ghz``. The ripple is read from 10 MHz to 2.15 GHz in 10 MHz
steps against the gain at 10 MHz, and the -3 dB point on a sweep from 10 MHz. A
stand-in of known f0 and Q checks the bench's measures by hand in
``tests/test_gmc_lpf.py`` (3.48878 GHz against 3.48882 GHz, and 0.43360 dB against
0.43361 dB of ripple).

.. list-table::
   :header-rows: 1

   * - corner
     - -3 dB, predicted / ngspice
     - ripple, predicted / ngspice
     - current, predicted / ngspice
   * - ``tt``
     - 3.55 / 3.57 GHz
     - 0.30 / 0.32 dB
     - 4.23 / 4.17 mA
   * - ``slow``
     - 2.91 / 2.96 GHz
     - 0.86 / 0.78 dB
     - 3.54 / 3.54 mA
   * - ``slow_cold``
     - 1.33 / 1.36 GHz
     - 10.79 / 10.54 dB
     - 0.86 / 0.84 mA
   * - ``fast``
     - 3.80 / 3.84 GHz
     - 0.35 / 0.37 dB
     - 4.39 / 4.36 mA
   * - ``fast_hot``
     - 3.72 / 3.66 GHz
     - 0.21 / 0.23 dB
     - 5.69 / 5.40 mA

The predicted -3 dB point at tt lies 0.6% from ngspice's, where 15% is allowed, and
within 2.3% at every corner. The filter's f0, where the phase passes -90 deg,
is 31% to 32% of the unit inverter's speed bound gm / 2 pi (Cin + Cout) at every
corner in both the prediction and ngspice, and never above it (test figures).

The current row holds at all five corners, the cut-off row at four and the ripple row
at three. The rows that miss are those that the inverter study put out of reach.

Rows out of reach
-----------------

At ``slow_cold`` the unit inverter's bound on its saturated supply is 3.37 GHz, and
the biquad's ceiling, with the load and the common-mode sets, is about 0.36 of that.
No width reaches an f0 of 2.2 GHz or more, which the cut-off row needs, and the
ripple row needs 2.8 GHz. At ``slow`` the ceiling is near 2.5 GHz (2.54 GHz in the
inverter study), so the cut-off row holds but the ripple row cannot. Three attempts
were made, each an ngspice run of ``diequad gmc-lpf --simulate`` on d761276.

.. list-table::
   :header-rows: 1

   * - attempt
     - ``slow``: -3 dB, ripple
     - ``slow_cold``: -3 dB, ripple
     - ``fast_hot`` current
   * - 1. As drawn: L 0.13 um, 37.5 units, pass device 1200 um
     - 2.96 GHz, 0.78 dB
     - 1.36 GHz, 10.54 dB
     - 5.40 mA
   * - 2. The slow-cold shape of the inverter study, L 0.18 um (``--length 0.18u``),
       19.5 units within the current row
     - 2.20 GHz, 2.93 dB
     - 1.49 GHz, 8.67 dB
     - 5.41 mA
   * - 3. Integrators of 120 units past the current row (``--scale 120``)
     - 3.06 GHz, 0.61 dB
     - 1.46 GHz, 9.34 dB
     - 14.69 mA

Attempt 3 comes close to the ceiling, and even at 2.4 times the current row the
ripple at ``slow`` stays 0.11 dB over and ``slow_cold`` stays below 1.5 GHz. Attempt 2
gains about 10% at ``slow_cold`` and loses the cut-off at ``slow``. The drawn filter keeps
attempt 1, whose best figures are 0.78 dB at ``slow``, and 1.36 GHz and 10.54 dB at
``slow_cold``. With a pass device of 600 um (``--pass-width 600u`` on d761276) the drop
across it is 16 mV at ``slow`` and the ripple there 0.92 dB, so the drawn one is
1200 um wide.

Crossed corners
---------------

Before the layout, ``make gmc-crossings`` ran both benches on the schematic at six
crossings of ``benches/gmc_lpf_crossings.toml``: the slow-cold devices at the high
supply, the fast-hot devices at the low supply, and passives set against the
transistors. The figures below come from that target on d761276. The target now runs
on the rc extraction, and its figures are in ``doc/gmc_lpf_layout.rst``.

.. list-table::
   :header-rows: 1

   * - crossing
     - ``VDDF``
     - -3 dB
     - ripple
     - current
   * - ss, 1.32 V, -40 C, passives ``wcs``
     - 1.221 V, locked
     - 3.38 GHz
     - 0.500 dB
     - 3.18 mA
   * - ff, 1.08 V, 120 C, passives ``bcs``
     - 0.896 V, locked
     - 3.72 GHz
     - 0.20 dB
     - 5.46 mA
   * - ss, 1.08 V, 120 C, passives ``bcs``
     - 1.072 V, saturated
     - 2.95 GHz
     - 0.80 dB
     - 3.56 mA
   * - ss, 1.08 V, -40 C, passives ``bcs``
     - 1.079 V, saturated
     - 1.35 GHz
     - 10.53 dB
     - 0.86 mA
   * - ff, 1.32 V, -40 C, passives ``wcs``
     - 0.992 V, locked
     - 3.19 GHz
     - 0.45 dB
     - 3.29 mA
   * - ff, 1.32 V, 120 C, passives ``wcs``
     - 0.840 V, locked
     - 3.04 GHz
     - 0.72 dB
     - 4.09 mA

The block starts and settles at every crossing (below 0.001 mV after 20 us). Two
locked crossings miss the ripple row, and they are listed rather than mended. At
ss, 1.32 V, -40 C the ripple is 0.50028 dB. At ff, 1.32 V, 120 C with ``wcs``
passives it is 0.72 dB. Both come from Q, which follows the unit inverter's gm/gds
because the output conductance is cancelled by fixed widths. In the design's model of
d761276, read at those corners in a probe run outside the project's commands, gm/gds
is 19.3 at the first and 13.2 at the second against 16.3 at tt. The peak therefore
rises at the first, and at the second a low Q meets the low f0 of a ``wcs``
reference. A Q loop, as in Nauta's filter, would hold this, and it is not built. In a
probe of the model on a draft, a peak margin of 0.25 dB instead of 0.2 dB left the
second at 0.68 dB and raised the ripple at ``slow`` to 1.14 dB. The ``slow`` crossings
with ``bcs`` passives equal ``slow``, because the loop is saturated there.

Sign-off
--------

``signoff/gmc_lpf.toml`` includes the locked limits and signs the block off on the rc
extraction of its layout. The project's own binding rows (``startup_settle``,
``lock_error``, ``supply_current_held``, ``cutoff_held`` and ``ripple_held``) hold the
locked stretch rows where the schematic meets them, and two faults show that they
catch what they guard. The layout, its probes and the run's figures are in
``doc/gmc_lpf_layout.rst``. The figures above are those of the schematic at commit
d761276, sized without wiring; ``make gmc_lpf`` now sizes with the extracted wiring of
the layout, which moves the damping and the lock point.

Running it
----------

You size the filter and write its schematic with::

    make gmc_lpf

which prints the target, the widths, the predicted figures at every corner and the
rows that the prediction misses. ``diequad gmc-lpf --simulate`` also runs the ac bench
in ngspice at every corner.
``--scale``, ``--f0``, ``--length`` and ``--pass-width`` give other choices, as in the
attempts above. A missing table, a table of the wrong device, a ripple row tighter
than the peak margin or a target that the tables cannot reach each end in one line
of error, and nothing is written.

``--load`` sizes the filter for another capacitor on each output than the
specification's 100 fF, and the ac bench takes the load as its ``load`` parameter,
which ``--simulate`` sets. ``tests/test_gmc_load.py`` sizes the schematic for 50 fF and
for 200 fF and runs the ac bench on each at tt with its load. In its run at commit
c5f9054 the predicted -3 dB point lay 1.5% and 0.4% below ngspice's, and the
predicted ripple within 0.03 dB of it. With the committed wiring, loads up to 260 fF
size. From 270 fF the lock point at tt no longer reaches the target -3 dB point, and
from about 500 fF the narrowest integrators that reach it already draw more than the
current row allows. A load out of reach ends in one line that names it, and nothing
is written.
