gm-C inverter study
===================

The gm-C low-pass ``gmc_lpf`` is built from inverter transconductors in the manner of
Nauta's filter. An inverter integrates onto a node that carries at least its own
output and the input of the inverter it drives, so its own speed,
gm / 2 pi (Cin + Cout), bounds the filter's f0 whatever the widths. This page gives
the gm/ID tables that the tool sweeps itself, the transconductor cell ``gmc_inv``, its
speed bound at the five corners of ``signoff/gmc_lpf.limits.toml``, and what that bound
allows a second-order low-pass with the specification's 100 fF load. The filter as
drawn from this study is described in ``doc/gmc_lpf.rst``.

Unless a figure names another run, it comes from one run of ``make inverter-study``
on commit ee59eda, with ngspice-45 and the ihp-sg13g2 kit 0.3.0. The run keeps its
output in ``build/inverter_study.txt`` and each ngspice deck and log in
``build/inverter_study/``. Figures called test figures come from the pytest output of
``.ci/run`` on a clean clone of the same commit.

The gm/ID tables
----------------

``make gmid`` sweeps ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at every gm-C corner and
writes one table a device and corner to ``src/diequad/gmc/tables/``. The tables are
committed, and a test rebuilds all ten and fails when one differs from the committed
file, so they cannot drift from the kit or from ngspice unnoticed.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS section
     - temperature
     - supply of the corner
   * - ``tt``
     - ``mos_tt``
     - 27 C
     - 1.2 V
   * - ``slow``
     - ``mos_ss``
     - 120 C
     - 1.08 V
   * - ``slow_cold``
     - ``mos_ss``
     - -40 C
     - 1.08 V
   * - ``fast``
     - ``mos_ff``
     - -40 C
     - 1.32 V
   * - ``fast_hot``
     - ``mos_ff``
     - 120 C
     - 1.32 V

Each table covers gate lengths of 0.13, 0.18, 0.26, 0.5 and 1.0 um, VGS from 0 to
1.2 V in 10 mV steps and VDS of 0.3, 0.6 and 0.9 V, with source and bulk at ground.
The PMOS is swept with negative voltages and stored as magnitudes. Every length at
every corner is one ngspice run in a folder of its own, with one thread. The deck
holds five devices with fingers of 2 um: three single fingers that take the small
signal on the gate, the drain and the bulk, and two devices of ten fingers that
share their source and drain diffusions, on the gate and the drain. At each bias
point it solves the operating point for the drain current and then an ``.ac`` point
at 10 MHz. The PSP model is quasi-static, so the real parts are the conductances and
the imaginary parts over omega the capacitances.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - ``device``, ``corner``
     - the device and the corner's name in the limits file
   * - ``l_um``, ``vds_v``, ``vgs_v``
     - the bias point
   * - ``id_a_per_um``
     - drain current
   * - ``gm_s_per_um``, ``gds_s_per_um``, ``gmb_s_per_um``
     - transconductance, output conductance and bulk transconductance
   * - ``cgg_f_per_um``, ``cgd_f_per_um``, ``cdg_f_per_um``, ``cdd_f_per_um``
     - total gate capacitance, gate to drain (-dQg/dVd), drain to gate (-dQd/dVg)
       and total drain capacitance of one finger alone
   * - ``cgg_folded_f_per_um`` and the three beside it
     - the same of ten folded fingers
   * - ``ft_hz``, ``gm_id_per_v``, ``gm_gds``
     - gm / 2 pi Cgg of one finger, gm/ID and gm/gds

Every figure is per um of width. Currents and conductances per um are the same for a
single finger and for folded ones, but the capacitances are not. Ten folded fingers
have less overlap capacitance per um in the kit's model, and they share their drains.
In the ``tt`` tables an inverter at L 0.13 um with a PMOS to NMOS ratio of 1.3 has 17%
less input and 32% less output capacitance when it is folded, and a 29% higher speed
bound, which is why the tables keep both sets. Folded figures hold for ten or more
fingers, and fewer fingers have a few percent more capacitance per um.

Note that a single finger wider than about 12 um leaves the model's normal behaviour.
In a probe run outside the study (``mos_tt``, 27 C, 1.2 V), an inverter of 20 um and
26 um in single fingers at L 0.13 um had 27% less gm per um than one of 2 um fingers
and a trip point of 0.50 V instead of 0.59 V, while ten fingers of 2 um gave exactly
ten times a 2 um inverter. Draw wide devices folded.

Looking up a bias point
-----------------------

``diequad.gmc.lookup`` reads a table and interpolates in it::

    from diequad.gmc import lookup

    nmos = lookup.table_for("sg13_lv_nmos", "slow")
    point = nmos.at(l_um=0.13, vds_v=0.55, vgs_v=0.52)
    print(point.id_a_per_um, point.gm_gds, point.ft_hz, point.cgg_folded_f_per_um)
    point = nmos.at_gm_id(l_um=0.18, vds_v=0.6, gm_id_per_v=15.0)

Between grid points the figures are cubic splines in VGS, a polynomial through the
three VDS points, and a cubic spline in log L through the five lengths. The drain
current goes through the VDS points as a cubic Hermite spline whose slope is gds, and
gds is its derivative. ``at_gm_id`` solves for VGS on the falling side of the gm/ID
peak. A bias outside the table, a gm/ID above the peak or below the value at 1.2 V, a
missing file, a file that is not a full grid of finite numbers, or a file of another
device or corner raises ``TableError`` with the limits named.

The test figures of the look-up against a direct ngspice run of the same bias are
within 0.7% on a stored length and within 0.5% between lengths for the current, gm
and capacitances. gds is within 3.7% in saturation. In the triode region (VDS 0.35 V
and 0.4 V with VGS of 0.9 V and 0.7 V) the figures bend too sharply for three VDS
points. There gds is up to 6.1% off, gm up to 1.7% and the gate to drain and drain
capacitances up to 2.4%, and those two cases stand in the tests as listed misses.

Three further checks hold the tables to physics. Below threshold gm/ID is close to
1 / (n kT/q), where the slope factor n is 1 + gmb/gm of the same point. At L 1 um and
VDS 0.6 V the peak gm/ID lies 1.6% to 9.0% below that figure at all five corners for
both devices in the test figures. At L 0.13 um, which the test prints but does not
judge, it lies 9% to 28% below, because of the short channel. gm also matches the
slope of the drain current between two points 10 mV apart in a second run within
0.01%. Finally, the NMOS sinks 21.11 uA per um into
its drain at VGS and VDS of 0.6 V, the PMOS sources 13.12 uA per um from its drain
when biased from 1.2 V the ordinary way round, and each equals its own table.

The inverter transconductor
---------------------------

``gmc_inv`` is one NMOS and one PMOS of the kit, both at the same gate length.
``make gmc_inv`` writes it to ``build/gmc_lpf/gmc_inv.spice``, sized from the tables
for 6 mS at ``tt`` and 1.2 V in the shape that the search below finds, which gives an
NMOS of 19.81 um and a PMOS of 21.79 um at L 0.18 um, each in ten fingers. You size
another with ``diequad inverter --gm G`` or give the widths with ``--wn`` and ``--wp``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``IN``
     - input
     - gates of both devices
   * - ``OUT``
     - output
     - both drains
   * - ``VDD``
     - supply
     - PMOS source and n-well, the tuned supply in the filter
   * - ``VSS``
     - supply
     - NMOS source and substrate

The figures are taken at the trip point, where the input and output sit at the same
voltage and both devices carry the same current. From the tables, the tool solves for
the trip point and sums the two devices there. In ngspice, the bench
``gmc_inv_bench.sp.j2`` ties the input of one copy to its output for the trip point
and its current, and holds both sides of two further copies at that voltage to read
gm and Cin with the small signal on the input, and gds and Cout with it on the
output, at 1 GHz.

For the design review's inverter, 2 um and 4 um at L 0.13 um in single fingers, the
tables and ngspice agree within 1.5% on the trip point, gm, current, capacitances and
bound at every corner, and within 2% on gm/gds.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - trip point
     - gm, table / ngspice
     - current
     - bound, table / ngspice
   * - ``tt``
     - 1.2 V
     - 0.611 V
     - 906.5 / 905.7 uS
     - 47.3 uA
     - 10.43 / 10.42 GHz
   * - ``slow``
     - 1.08 V
     - 0.547 V
     - 474.1 / 474.3 uS
     - 21.1 uA
     - 5.68 / 5.68 GHz
   * - ``slow_cold``
     - 1.08 V
     - 0.541 V
     - 200.7 / 203.8 uS
     - 4.3 uA
     - 2.47 / 2.50 GHz
   * - ``fast``
     - 1.32 V
     - 0.678 V
     - 1654.8 / 1646.6 uS
     - 109.1 uA
     - 18.30 / 18.19 GHz
   * - ``fast_hot``
     - 1.32 V
     - 0.678 V
     - 1722.5 / 1702.6 uS
     - 160.5 uA
     - 19.25 / 19.00 GHz

ngspice gives 10.42 GHz and 2.50 GHz where the design review measured 10.4 GHz and
2.52 GHz, and the same spread. The gm falls to 0.52 of typical at ``slow`` and to
0.22 at ``slow_cold``, and the current rises to 3.4 times typical at ``fast_hot``.

The shape for slow_cold
-----------------------

The bound does not depend on the widths, only on the gate length, the PMOS to NMOS
width ratio and the supply. The search tries ratios from 0.5 to 5.0 in steps of 0.1
at each stored length, folded, at ``slow_cold`` and 1.08 V.

.. list-table::
   :header-rows: 1

   * - L
     - best ratio
     - bound at slow_cold
     - gm/gds
   * - 0.13 um
     - 1.1
     - 3.42 GHz
     - 20.0
   * - 0.18 um
     - 1.1
     - 4.07 GHz
     - 24.5
   * - 0.26 um
     - 1.0
     - 3.55 GHz
     - 27.8
   * - 0.5 um
     - 0.9
     - 1.77 GHz
     - 33.2
   * - 1.0 um
     - 0.9
     - 0.62 GHz
     - 40.6

The highest bound at ``slow_cold`` belongs to L 0.18 um with a ratio of 1.1. The
shortest device is not the fastest there, because its threshold is higher at
``mos_ss`` and -40 C. A probe run outside the study gave 0.52 V at L 0.13 um against
0.47 V (NMOS) and 0.48 V (PMOS) at L 0.18 um, at a VDS of 0.5 V. At 1.08 V the
L 0.13 um inverter therefore sits near weak inversion, and its gm falls faster than
its capacitance. The optimum in the ratio is flat, and ratios from 0.9 to 1.5 stay
within 1.5% of the best in the tables.

That shape, drawn as 20 um and 22 um in ten fingers each, gives this at every corner
against its supply. The tables and ngspice agree within 0.5% at each corner's own
supply.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.9 V
     - 1.0 V
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - at its own supply, ngspice
   * - ``tt``
     - 3.49 GHz
     - 5.48 GHz
     - 7.28 GHz
     - 10.25 GHz
     - 13.38 GHz
     - 10.26 GHz, 350 uA
   * - ``slow``
     - 3.22 GHz
     - 4.77 GHz
     - 6.14 GHz
     - 8.38 GHz
     - 10.73 GHz
     - 6.17 GHz, 178 uA
   * - ``slow_cold``
     - 0.80 GHz
     - 2.39 GHz
     - 4.07 GHz
     - 7.08 GHz
     - 10.51 GHz
     - 4.08 GHz, 59 uA
   * - ``fast``
     - 4.48 GHz
     - 7.00 GHz
     - 9.27 GHz
     - 12.97 GHz
     - 16.84 GHz
     - 16.78 GHz, 749 uA
   * - ``fast_hot``
     - 6.73 GHz
     - 8.65 GHz
     - 10.27 GHz
     - 12.75 GHz
     - 15.20 GHz
     - 15.15 GHz, 937 uA

At every other corner L 0.13 um is faster. The search at each corner's own supply
gives L 0.13 um with a ratio of 1.1 or 1.2 at ``tt`` (13.84 GHz), ``slow``
(7.75 GHz), ``fast`` (23.84 GHz) and ``fast_hot`` (25.45 GHz). The bound also falls
steeply with the supply at the slow corners, by about 3% for every 10 mV at
``slow``.

What the bound allows the low-pass
----------------------------------

The ripple row (0.5 dB from 10 MHz to 2.15 GHz) sets the response. The lowest f0 of a
second-order low-pass that holds it is 2.647 GHz, at a Q of 0.864, with its -3 dB
point at 3.113 GHz, as design review finding R4 found. The cut-off row needs a -3 dB
point of 2.5 GHz, which that Q reaches from an f0 of 2.13 GHz.

The planned biquad has two integrators in a loop, the pair of nodes 1 and 2 on each
side of the differential filter. Node 1 carries the outputs of the input and
feedback transconductors, the input of the second integrator's and a diode-connected
inverter that sets Q. Node 2 is the output, with the second integrator's output, the
feedback transconductor's input and the 100 fF load. Each node also carries a
common-mode set as in Nauta's transconductor, a diode-connected and a cross-coupled
inverter each half the integrator's width. It holds the common mode without loading
the difference. The estimate takes the inverters' output conductance as cancelled,
which the drawn filter does by making the cross-coupled inverter at the output a
little wider and the damping inverter a little narrower. Both integrators invert,
so the common mode sees positive feedback round the loop. With these sets the
common-mode loop gain is 0.46 for integrators of 20 unit inverters.
``diequad.gmc.study`` solves this biquad for f0 and Q from the inverter figures. As
the widths grow the load stops counting, and f0 approaches a ceiling of about 0.36 of
the inverter's bound.

The estimate was compared with the same biquad drawn from kit devices in ngspice,
at ``tt`` and 1.2 V with integrators of 20 unit inverters of L 0.13 um. The test
figures give a -3 dB point of 4.821 GHz in ngspice against 4.764 GHz estimated, with
both nodes at the trip point within 2 mV. The ngspice response peaks by 0.14 dB where
the estimate has 0.50 dB, so the drawn filter will need its damping trimmed.

Below, a unit inverter is folded with an NMOS of 1 um, and the supply is the
corner's less 20 mV for a supply loop's dropout.

.. list-table::
   :header-rows: 1

   * - corner
     - L 0.18 um: bound, ceiling
     - for 2.65 GHz
     - L 0.13 um: bound, ceiling
     - for 2.65 GHz
   * - ``tt``
     - 9.74 GHz, 3.50 GHz
     - 10.2 units, 1.96 mA
     - 12.98 GHz, 4.62 GHz
     - 4.5 units, 0.79 mA
   * - ``slow``
     - 5.79 GHz, 2.07 GHz
     - out of reach
     - 7.17 GHz, 2.54 GHz
     - out of reach
   * - ``slow_cold``
     - 3.63 GHz, 1.30 GHz
     - out of reach
     - 2.86 GHz, 1.01 GHz
     - out of reach
   * - ``fast``
     - 16.19 GHz, 5.83 GHz
     - 1.7 units, 0.67 mA
     - 22.73 GHz, 8.11 GHz
     - 1.0 units, 0.38 mA
   * - ``fast_hot``
     - 14.80 GHz, 5.33 GHz
     - 2.2 units, 1.12 mA
     - 24.66 GHz, 8.79 GHz
     - 0.8 units, 0.48 mA

An f0 of about 2.65 GHz with the load and the common-mode inverters counted is
therefore reachable at ``tt``, ``fast`` and ``fast_hot`` for little current, and at
neither slow corner at any width. At ``slow`` the ceiling is 2.54 GHz with L 0.13 um,
so the ripple row cannot be met there, but the cut-off row can. At ``slow_cold`` the
ceiling is 1.0 GHz to 1.3 GHz, and all three rows miss. The filter will use L 0.13 um
with a ratio of 1.1 rather than the slow_cold shape, because ``slow_cold`` misses with
either shape while only L 0.13 um gives ``slow`` its cut-off. These misses are the
analysis that the filter's own three attempts start from.

Holding the response and the current over the corners
-----------------------------------------------------

Sized for the slow corner, an untuned filter would run far faster and hotter
elsewhere: with integrators of 40 units the current is 8.74 mA at ``tt`` and
29.8 mA at ``fast_hot``. Tuning every corner down to the slowest would cap the bound
near its ``slow_cold`` value, as finding T1 shows. The filter therefore runs its
transconductors from VDD less only the dropout of a supply loop. A replica inverter's
gm is locked to the conductance of an ``rppd`` reference, with the lock point set so
that ``tt`` has an f0 10% above the least, 2.91 GHz, for the parasitics that the
estimate leaves out. Where a corner has speed to spare, the loop lowers the supply
until the replica's gm meets the reference. At the slow corners it cannot, and the
pass device stays fully on, so the supply saturates at VDD less its dropout. The
reference follows the ``rppd`` corner (``bcs`` at the fast corners gives 11% more
conductance) and its 170 ppm/K, so the fast corners lock about 8% faster than ``tt``.

.. list-table::
   :header-rows: 1

   * - corner
     - supply, 20 units
     - f0, ripple, -3 dB
     - current
     - supply, 40 units
     - f0, ripple, -3 dB
     - current
   * - ``tt``
     - 1.105 V, locked
     - 2.91 GHz, 0.50 dB, 3.42 GHz
     - 2.51 mA
     - 1.083 V, locked
     - 2.91 GHz, 0.50 dB, 3.42 GHz
     - 4.50 mA
   * - ``slow``
     - 1.06 V, saturated
     - 2.06 GHz, 2.18 dB, 2.42 GHz
     - 1.69 mA
     - 1.06 V, saturated
     - 2.26 GHz, 1.37 dB, 2.66 GHz
     - 3.47 mA
   * - ``slow_cold``
     - 1.06 V, saturated
     - 0.82 GHz, 16.91 dB, 0.95 GHz
     - 0.30 mA
     - 1.06 V, saturated
     - 0.90 GHz, 15.24 dB, 1.05 GHz
     - 0.61 mA
   * - ``fast``
     - 1.060 V, locked
     - 3.16 GHz, 0.53 dB, 3.73 GHz
     - 2.62 mA
     - 1.039 V, locked
     - 3.15 GHz, 0.52 dB, 3.71 GHz
     - 4.69 mA
   * - ``fast_hot``
     - 0.933 V, locked
     - 3.13 GHz, 0.51 dB, 3.69 GHz
     - 3.40 mA
     - 0.906 V, locked
     - 3.13 GHz, 0.51 dB, 3.68 GHz
     - 6.09 mA

With the loop the current at ``fast_hot`` is 1.35 times the typical current instead
of 3.4 times. The current row of 6 mA then caps the integrators at 39.3 units, where
``fast_hot`` draws 6.00 mA, ``tt`` 4.43 mA and ``slow`` 3.41 mA, and ``slow`` has its
-3 dB point at 2.65 GHz with 1.39 dB of ripple. Note that Q rises to
0.866 to 0.870 at the fast corners, because the fixed load is a smaller share of the
output node there, and the ripple then reads 0.51 dB to 0.53 dB. The response must
be chosen with a little less Q than 0.864 to leave room for that and for the input
coupling below. A dropout of 20 mV costs ``slow`` 7% of its bound (7.75 GHz at
1.08 V against 7.17 GHz at 1.06 V), so the pass device must be wide enough to keep
its dropout at the slow corners near 20 mV or less.

The inverters' input common mode
--------------------------------

Every internal node sits at the trip point of an inverter on the tuned supply,
because its common-mode set holds it there. The source's common mode is VDD/2, which
is 0.6 V at ``tt`` while the trip point on the locked 1.105 V supply is 0.54 V. Design
review finding S1 showed that such an offset turns the input inverter into an NMOS
stage, whose extra current would also pull node 1 off its trip point. The input
transconductor's gates are therefore AC-coupled through MIM capacitors and biased
from a replica inverter with its input tied to its output on the tuned supply, so
that they sit at the same trip point as every other node. With integrators of 20
units the input inverter's gate capacitance is 50.14 fF at ``tt`` on the locked
supply, as ``diequad inverter --wn 20u --wp 22u --l 0.13u --vdd 1.105`` prints. A
coupling capacitor of ten times that (0.5 pF) loses 0.8 dB of gain, and a corner of
0.5 MHz then needs about 580 kohm of bias resistance. The corner costs 0.011 dB of
ripple at 10 MHz (0.043 dB at 1 MHz), which the response must leave room for. The
drawn filter takes that resistance from an ``rppd`` of 0.5 um by 1100 um
(``doc/gmc_lpf.rst``).

Running the study
-----------------

You rerun the whole study with::

    make inverter-study

It prints seven sections: the design review's inverter against ngspice, the shape
search at ``slow_cold``, that shape at every corner and supply, the best shape of
each corner, the target response, the biquad at every corner for both shapes, and
the supply loop with the widest integrators that the current row allows.
``diequad inverter-study --no-simulate`` prints the table figures without running
ngspice. ``diequad inverter`` gives one inverter at every corner, for example
``diequad inverter --wn 2u --wp 4u --single --simulate``.
