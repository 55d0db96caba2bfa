gm-C low-pass layout
====================

``gmc_lpf`` is drawn whole by ``diequad.gmc.layout`` from the same ``Design`` that
writes its schematic, through ``klayout.db`` and the kit's SG13_dev PCells. Every
transistor is drawn with the schematic's ``w``, ``l`` and ``ng``, so every filter
finger is about 2 um wide, as in the gm/ID tables. ``make gmc_lpf`` writes
``build/gmc_lpf/gmc_lpf.gds`` beside ``build/gmc_lpf/gmc_lpf.spice``, and
``signoff run signoff/gmc_lpf.toml`` signs it off on its rc extraction at the five
locked corners. The figures below come from that run at commit a087fda (5 min 16 s on
8 cores, faults included), unless a paragraph names another run.

Floorplan
---------

The two sides are mirror images about a horizontal axis, the P side above. Each side
is one row of inverter groups, signal from left to right: the input group, the
feedback integrator, the damping inverter and the two common-mode inverters of node
1, the forward integrator, and the common-mode pair of the output. Each group's PMOS
sits next to the axis and its NMOS outside, so both rows' PMOS share one NWell at VDDF
with the VDDF rail on the axis (Metal1 and Metal2, 5 um wide, over an n tap). The
replica and the input bias inverter are the first groups of the P row and the
``LOCK_CM`` inverter the first of the N row, on the same rail. Each side's VSS rail
runs along its NMOS over a p tap, with TopMetal2 stapled along it every 8 um.

The supply loop sits at the left end on the axis. The pass device (ten PCells of 60
fingers) is in five rows around the axis, with the bias and amplifier PMOS row above
it in the second NWell at VDD, the loop's resistors and the Miller capacitor above
that, and the decoupling device, the amplifier's NMOS row and the gate capacitor
below. The two input coupling capacitors and their bias resistors are at the top and
bottom left, at the same distance from the axis. IN_P and IN_N enter on the left edge
on Metal5, and OUT_P and OUT_N leave on the right edge on Metal4, each at the same
distance from the axis.

Every net runs on one Metal4 track in each row that uses it, with Metal3 from each
terminal up to its track. Nets that reach several rows meet on a Metal5 spine: those
of the loop and the tuned supply in a channel between the loop and the filter, and
the four cross-coupled filter nets on spines beside their groups, where they cross
the axis. A VSS ring over a p tap is the only substrate tie, and VDD is a TopMetal1
frame above it.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - net
     - drawn as
   * - N1_P, N1_N, OUT_P, OUT_N
     - 1 um Metal4 tracks, kept 0.7 um from any other track, two Metal3 verticals
       with 2 x 2 cuts from each drain strap, spines beside their groups
   * - GATE_P, GATE_N
     - 2 um Metal4 tracks and Metal5 spine, four TopVia1 cuts at the coupling
       capacitor's plate, 2 x 1 cuts at up to four places on each gate strip
   * - VDDF
     - the axis rail, and 3 um tracks and spine from the pass rows to its left end
   * - VDD, VSS
     - TopMetal1 frame; ring over a p tap, with the VSS label on its right side where
       the filter's current returns
   * - VDDF, PASS_GATE, LOCK_OUT, LOCK_CM, N1_P, N1_N, GATE_P, GATE_N
     - labelled in the top cell (Metal2 for VDDF, Metal4 for the others)

The block is 183.42 um by 213.80 um. The loop sets the height, so the space above and
below the filter rows is empty.

Probes
------

Both probes ran through ``signoff run ... --only drc,lvs,pex`` at commit a087fda
(``make gmc-probe-signoff`` and ``make gmc-group-probe``).

The 0.5 um by 1100 um input bias ``rppd`` was drawn two ways. Both pass DRC, LVS and
rc extraction. LVS merges the chain's series pieces and compares their total length
within 1%, and it reads each bend of the bent PCell as 2 w + ps, so the bent form
reads 0.78% long. The block uses the bent PCell, because its extraction equals the
schematic and it is smaller.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - form (PCell parameters)
     - resistance at tt, extracted
     - resistor area
     - wiring capacitance
   * - bent, ``l=54.31u b=19 ps=0.18u``
     - 558,753.5 ohm (+0.003%)
     - 778.7 um2
     - 72.8 fF
   * - 20 straight pieces of 55 um
     - 561,640.2 ohm (+0.52%)
     - 905.1 um2
     - 130.7 fF

The schematic's single device gives 558,734.6 ohm in ngspice. The hand figure from
260 ohm/sq and 35 ohm um at each end is 565,357 ohm, 1.2% high because the card adds
another 6 nm of width.

One inverter group, ``IN_P`` (18 NMOS and 20 PMOS fingers), was drawn as the block
draws it and its capacitances were read at 1 GHz at its trip point (tt, 27 C,
1.2 V). The extraction writes each finger as a device of its own with exactly the
schematic's drain and source areas and perimeters (NMOS ad 7.114 um2, pd 44.28 um;
PMOS ad 7.828 um2, pd 48.80 um), so the shared diffusion agrees, and no 20% loss
comes from it. The extracted fingers still differ from the tables' folded columns,
because the card's ``pre_layout=0`` shortens the overlap and each one-finger device
carries a fringe of its own.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - IN_P group
     - Cgg
     - Cdd
     - Cgd
   * - schematic (two devices)
     - 95.31 fF
     - 45.51 fF
     - 31.26 fF
   * - tables, folded columns
     - 96.36 fF
     - 46.07 fF
     - 31.80 fF
   * - extracted devices alone
     - 82.52 fF (x0.866)
     - 46.37 fF (x1.019)
     - 32.27 fF (x1.032)
   * - extraction with its wiring
     - 92.76 fF
     - 62.38 fF
     - 35.89 fF

The three ratios of the extracted devices are the drawn-device ratios that the sizing
model applies (``DRAWN_RATIOS`` in ``diequad.gmc.extracted``).

Parasitics in the sizing model
------------------------------

Most of each node's wiring is the PCells' own Metal1 drain columns beside their
source columns, about 0.4 fF a column, which the tables do not hold. The generator's
estimate counts only its routed wires (area and fringe to the substrate), so it is
far below the extraction. ``tests/test_gmc_layout.py`` holds the estimate of GATE_P to
a hand calculation from its drawn boxes (14.284 fF).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - node
     - generator's estimate
     - extracted
   * - GATE_P, GATE_N
     - 14.28 fF, 14.08 fF
     - 30.56 fF, 33.78 fF
   * - N1_P, N1_N
     - 10.70 fF, 10.09 fF
     - 81.56 fF, 80.29 fF
   * - OUT_P, OUT_N
     - 9.61 fF, 9.74 fF
     - 59.51 fF, 59.68 fF

``diequad gmc-wiring`` writes the extracted figures, the drawn-device ratios and a
reference trim into ``src/diequad/gmc/tables/gmc_lpf_wiring.toml``, and ``diequad
gmc-lpf`` sizes with that table. The integrators are still sized on the schematic's
own model, because with the wiring the model's current at fast_hot is 6.37 mA, about
9% above the extraction's. The wiring then sets the damping and the typical lock
point. The model with the wiring predicts the tt -3 dB point at 3.458 GHz, and the
extraction gives 3.203 GHz, 8% lower. The 5% test in ``tests/test_gmc_extracted.py``
is therefore a listed miss. The rest of the gap comes from the resistance of the
extraction, which the model does not carry: shorting every resistor of an earlier
trial layout's rc netlist raised the tt supply current by 0.23 mA and f0 by 7%.

The reference length is the model's times a trim of 1.026 (8.000 um against
7.795 um), chosen on the extracted netlist of a trial layout by sweeping the
reference length alone. At 7.95 um the fast_hot current was 5.92 mA and at 8.15 um the
tt ripple was 0.513 dB, so the window that holds both rows is about 0.2 um wide.

Results
-------

The extracted block against its schematic at the five locked corners. The schematic
is the one that ``make gmc_lpf`` writes, sized and locked for the layout, so its own
current at fast_hot is 6.23 mA. It was run with ``signoff sim signoff/gmc_lpf.toml ac
startup --schematic`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - -3 dB (GHz)
     - ripple (dB)
     - current (mA)
     - VDDF (V)
     - lock error (mV)
     - start-up (mV)
   * - tt
     - 3.203 / 3.847
     - 0.454 / 0.285
     - 4.51 / 4.77
     - 1.092 / 1.099
     - 1.45 / 1.33
     - 0.00032 / 0.00019
   * - slow
     - 2.390 / 2.925
     - 2.18 / 0.84
     - 3.33 / 3.55
     - 1.062 / 1.072
     - 69.4 / 64.8 (saturated)
     -
   * - slow_cold
     - 1.122 / 1.339
     - 13.78 / 10.60
     - 0.82 / 0.84
     - 1.076 / 1.079
     - 431 / 430 (saturated)
     - 0.00019 / 0.00049
   * - fast
     - 3.493 / 4.127
     - 0.355 / 0.328
     - 4.71 / 4.96
     - 1.045 / 1.051
     - 0.22 / 0.39
     -
   * - fast_hot
     - 3.313 / 3.978
     - 0.436 / 0.144
     - 5.87 / 6.23
     - 0.910 / 0.919
     - 1.61 / 1.71
     - 0.00005 / 0.00004

Each cell gives the extraction first, then the schematic. Every own binding row holds
on the extraction except ``cutoff_held`` at slow, which stays listed. The 20-sample
mismatch run at tt prints the stretch rows: the differential output offset spans
-10.7 mV to 14.8 mV at 3 sigma about the mean (row 10 mV), and the cut-off is
1.68 GHz at the mean less 3 sigma (row 2.5 GHz), both missed. The loop's lock point
moves with the replica's mismatch, and one sample saturates.

The run at commit c5f9054, after the views moved the block to the origin and
shortened the two output tracks by 0.5 um, gives the same binding figures within
0.002 dB and 0.001 mA (ripple 0.453 dB at tt, 5.865 mA at fast_hot, 2.39 GHz at
slow). Its mismatch rows read -9.6 mV to 12.8 mV and 1.78 GHz. The extraction now
lists the devices in another order, so each sample draws its values for other
devices. ``doc/gmc_lpf_datasheet.md`` is generated from that run.

The tuned supply falls 0.70 mV from the replica's sources (0.90990 V) to the last
group's (0.90920 V) at fast_hot, from an op of the run's rc netlist. The hand figure
for 5.9 mA along 100 um of the 5 um rail (Metal1 and Metal2 in parallel, 0.049 ohm/sq)
is at most 2.9 mV. The drop from the pass device to the rail, 13 mV more, lies inside
the loop. The reference's own wiring resistance was not measured apart from the rest
of the lock shift.

``cutoff_held`` at slow
-----------------------

At slow the loop saturates at VDD by design, so the lock point cannot make up what
the layout adds, and the -3 dB point follows the inverter's gm against the node
capacitance. The schematic gives 2.93 GHz, and the layout's wiring adds about 17% to
each filter node.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - attempt, each signed off or simulated on its rc extraction at slow
     - -3 dB
   * - the first whole layout: single cuts at the gates, 0.36 um tracks 0.24 um apart
     - 2.33 GHz
   * - 1 um node tracks 0.7 um apart, 2 um GATE wiring, four gate terminals a group,
       the VSS label where the filter's current returns
     - 2.41 GHz
   * - the same layout, with the damping and the lock point set for its wiring
     - 2.39 GHz

The row stays listed as ``gmc_lpf:spec:cutoff_held`` with the figure of the signed-off
run. It would need the filter nodes' wiring below about 7%, which the PCells' drain
columns alone nearly use up.

Crossings
---------

``make gmc-crossings`` runs both benches on the rc extraction at the six crossings of
``benches/gmc_lpf_crossings.toml``: the slow-cold devices at the high supply, the
fast-hot devices at the low supply, and passives set against the transistors. The
figures below come from the target's two ``signoff sim`` commands, run in a clean
export of commit e543223, and from the same commands with ``--schematic``. The views
added after it shorten the two output tracks by 0.5 um and move the block to the
origin, and leave every device and net as it was.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 12 12 14 14

   * - crossing
     - -3 dB (GHz)
     - ripple (dB)
     - current (mA)
     - VDDF (V)
     - lock error (mV)
     - start-up (mV)
   * - ss, 1.32 V, -40 C, passives ``wcs``
     - 3.036 / 3.623
     - 0.600 / 0.451
     - 3.46 / 3.61
     - 1.234 / 1.239
     - 1.32 / 1.19
     - 0.00007 / 0.00046
   * - ff, 1.08 V, 120 C, passives ``bcs``
     - 3.347 / 4.051
     - 0.408 / 0.145
     - 5.88 / 6.33
     - 0.913 / 0.925
     - 0.81 / 0.73
     - 0.00013 / 0.00005
   * - ss, 1.08 V, 120 C, passives ``bcs``
     - 2.382 / 2.917
     - 2.21 / 0.87
     - 3.35 / 3.57
     - 1.062 / 1.072
     - 132 / 127 (saturated)
     - 0.00027 / 0.00013
   * - ss, 1.08 V, -40 C, passives ``bcs``
     - 1.117 / 1.334
     - 13.76 / 10.59
     - 0.84 / 0.86
     - 1.076 / 1.079
     - 448 / 446 (saturated)
     - 0.00013 / 0.00049
   * - ff, 1.32 V, -40 C, passives ``wcs``
     - 2.933 / 3.436
     - 0.784 / 0.329
     - 3.58 / 3.73
     - 1.005 / 1.009
     - 0.60 / 0.74
     - 0.00020 / 0.00003
   * - ff, 1.32 V, 120 C, passives ``wcs``
     - 2.779 / 3.303
     - 1.121 / 0.461
     - 4.49 / 4.69
     - 0.858 / 0.865
     - 2.14 / 2.23
     - 0.00015 / 0.00005

Each cell gives the extraction first, then the schematic. The block starts and
settles at every crossing, the loop locks where the devices have speed to spare, and
the current stays under the 6 mA row on the extraction (5.88 mA at most). The two ss
crossings at 1.08 V saturate the loop, as slow and slow_cold do, and miss the cut-off
and ripple rows for the same reason.

The ripple row also misses on the extraction at three crossings where the loop locks:
0.600 dB at ss, 1.32 V, -40 C, 0.784 dB at ff, 1.32 V, -40 C with ``wcs`` passives,
and 1.121 dB at ff, 1.32 V, 120 C with ``wcs`` passives. The schematic meets the row
at all three. The lock point sets f0 at tt a reference's largest rise above the least
f0 that holds the ripple row, but the extraction's -3 dB point at tt lies 8% below the
one that the sizing predicts (see the parasitics section), which uses up that margin
where a ``wcs`` reference and a cold Q add to it. Raising the lock point by 8% would
raise the current at fast_hot, where the loop also locks, by about as much, from
5.87 mA to about 6.3 mA, past the 6 mA row. That estimate was not run. These
crossings are therefore listed in ``signoff/pending`` rather than mended.

Hand-over views
---------------

``make gmc_lpf`` writes the LEF abstract and the xschem symbol beside the schematic
and the GDS, with the generators of ppf3's views, and ``signoff/gmc_lpf.toml`` holds
``views/gmc_lpf.lef`` and ``views/gmc_lpf.sym`` equal to them in its ``rebuilt``
check. The block's lower-left corner is at the origin, and each pin is a shape on its
own net's metal at the edge:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - metal
     - edge
   * - IN_P, IN_N
     - input
     - Metal5, 2 um by 2 um
     - left
   * - OUT_P, OUT_N
     - output
     - Metal4, 2 um by 1 um
     - right
   * - VDD
     - inout, power
     - TopMetal1 frame
     - all four
   * - VSS
     - inout, ground
     - Metal1 and Metal2 ring
     - all four

The LEF covers every other metal of the outline with an obstruction.
``tests/test_gmc_views.py`` reads it back with OpenROAD and the kit's tech LEF, and
``make check-symbol`` netlists ``tests/cases/gmc_lpf_symbol_tb.sch``, which places the
symbol, with the six pins in order. ``doc/gmc_lpf_datasheet.md`` is generated from the
signoff run by ``make gmc-datasheet``, and ``make signoff`` rebuilds it from its own run
and holds the committed one to it with ``diequad datasheet-compare``. The rc extraction
of the block is not the same bytes from one run to the next: ``signoff extract`` run
twice on one GDS wrote netlists that differ from their third line on. The sign-off run
at c5f9054 and the one of ``.ci/run`` at 3c232e4, of the same design, differ by up to
0.4% (ripple at fast 0.358 dB against 0.3566 dB). The check therefore holds every
number of the text within 1%, or within 0.001 of its unit near zero, every word
exactly, and the plots by name and pixel size. ppf3's datasheet check stays byte for
byte.

Faults
------

Both faults are fixed patches in ``tests/faults/``, caught in the run above (faults 2
of 2, 88 s). ``damping_removed`` leaves the P side's damping inverter out of the
schematic and the layout, and ``ripple_held`` fails. ``sense_gate_vss`` ties the error
amplifier's sense gate to VSS in both, the loop opens, and ``lock_error`` fails.
``tests/test_gmc_lpf.py`` simulates each fault's effect on the schematic at the five
corners, and ``tests/test_gmc_layout.py`` builds each patched copy and checks what it
changes in the schematic and the GDS.

CI time
-------

On 8 cores, the gm-C sign-off with its two faults took 5 min 16 s (spec 228 s, faults
88 s). Two counts were cut for it: the start-up bench runs with a 10 ns output step
instead of 2 ns (its rc transient took about 12 minutes a corner before), and the -3 dB
sweep of the ac bench has 50 points a decade instead of 200. No corner was dropped. The
whole ``.ci/run`` on a clean clone of commit a087fda took 8 min 59 s on 8 cores, with
41 min 10 s of CPU time, so a machine of 2 cores stays well inside 60 minutes. The
gm-C sign-off is the longest step (spec 243 s, faults 85 s), and its start-up bench at
three corners on the rc netlist is what limits it.
