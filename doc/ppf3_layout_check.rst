ppf3 layout check
=================

A polyphase filter turns any difference between its four phases into image. The
castle-wall layout of ``ppf3`` draws the four R-C paths of every stage alike, and
``diequad check-layout`` measures that from the GDS instead of trusting the generator.
It also confirms that the centre node of stage 1 reaches the VSS ring. You run it on
the default block with::

    make check-layout

or on any GDS with ``diequad check-layout GDS [--cell NAME]``. ``make test`` runs it
after the layout is built, so CI fails when it fails.

What is measured
----------------

The check reads the GDS with ``klayout.db`` and extracts the connectivity of Metal1 to
TopMetal2 and their vias. Every ``cmim`` and ``rppd`` instance of the top cell is a
device. A ``cmim`` has its Metal5 as the bottom plate and its TopMetal1 as the top
plate, and an ``rppd`` has its two Metal1 heads as terminals. The phases are traced
from the output labels I_P, Q_P, I_N and Q_N back through the stages, so a stage and a
phase are named as in the netlist (``R{stage}{phase}``, ``C{stage}{phase}``). Phases
0 and 2 form the I pair and phases 1 and 3 the Q pair.

Each resistor has two R-C paths.

.. list-table::
   :header-rows: 1

   * - side
     - from
     - to
     - layer of the wire
   * - input
     - the bottom plate of the previous phase's capacitor
     - the resistor's input stack
     - Metal5
   * - node
     - the resistor's node stack
     - the top plate of its own capacitor
     - TopMetal1

The stack is the footprint of the Metal1 pad over the resistor's head, taken on every
layer. The wire is the path's metal on its layer outside the stack and outside the
devices' own metal. Its routed length is its centre line, which is half of its
perimeter once the two edges where it meets the stack and the plate are taken off, and
which grows by twice the step of any jog. The vias are the cuts of each via layer
inside the stack.

The check fails (exit 1) and names the path when

- the four paths of one stage and side differ in length by more than 0.1 um,
- the I pair and the Q pair of one stage and side differ in total length by more
  than 0.1 um,
- any path has a different via count on any via layer from the others of its stage
  and side,
- a path cannot be traced, for example because two outputs are one net or a
  capacitor's bottom plate sits on the wrong phase,
- metal of any net other than a capacitor's own two lies inside the footprint of its
  bottom plate, on any layer, which is the input crossing of design review R6, or
- the centre node of stage 1 is not joined to the VSS ring.

It stops with exit 2 and one line on stderr when the GDS is missing, empty or
unreadable, has no single top cell and no ``--cell``, or holds a cell that is not a
polyphase filter (no equal count of ``rppd`` and ``cmim`` devices in fours, or no
IN_P, IN_N, I_P, I_N, Q_P, Q_N or VSS label).

The strap is reported as the via stack that lands on the ring's Metal1, with its
position and cut counts.

The sized block
---------------

``make check-layout`` on commits c8e59da and c7d5e98 gave the table below for the
sized ``ppf3``.
Every stage has the same via counts on all four phases.

.. list-table::
   :header-rows: 1

   * - stage
     - input side, each phase
     - node side, by phase 0 to 3
     - Via1 to Via4 cuts per stack
     - TopVia1 cuts, node side
   * - 1
     - 2.000 um
     - 2.970, 2.970, 2.970, 2.970 um
     - 27
     - 4
   * - 2
     - 2.000 um
     - 2.755, 2.755, 2.755, 2.755 um
     - 33
     - 5
   * - 3
     - 2.000 um
     - 2.665, 2.665, 2.660, 2.660 um
     - 39
     - 7

The input side is the 2.0 um gap that the generator leaves between the stack pad and
the capacitor (``PATH_UM``). The node side adds the 0.6 um of Metal5 round the MIM and
the distance at which the PCell starts its TopMetal1 inside the MIM, which is
0.370 um, 0.155 um and 0.060 um for the three capacitor sizes. The 5 nm difference in
stage 3 is one grid step. The strap lands on
the left side of the ring at (-31.340, 14.670) um with 18 cuts on each of Via1 to
Via4.

What the check does not see
---------------------------

- The links between stages are not measured. In every pair of stages, the generator
  routes two phases straight across the gap and two round the outside, with one of
  each in the I pair and one in the Q pair.
- Coupling between nodes is not measured as a capacitance. Only metal over or under
  a plate is caught, and extraction carries the rest of the coupling into the
  specification's rows.
- A path that changes layer between the stack and the plate is reported as not traced,
  because the wire is looked for on one layer.
- Devices must be instances of the top cell, as the generator writes them. A flattened
  GDS is read as a cell that is not a filter.

Planted faults
--------------

Six faults are planted in copies of the project by ``signoff run``, each from a patch
in ``tests/faults/`` that begins by saying it is a deliberate test bug. Each entry of
``signoff/ppf3.toml`` names the check that must fail on the copy, and the faults check
fails when it does not. ``tests/test_faults.py`` applies every patch to a copy of the
tracked files and measures what it draws.

.. list-table::
   :header-rows: 1

   * - entry
     - what the patch changes
     - caught by
     - what the run of commit 8c84a62 printed
   * - ``halved_i_capacitor``
     - stage-1 C(0) (XC10, b0 to the centre node) drawn 19.640 um x 9.820 um in
       schematic and layout
     - ``spec:phase_error``
     - 1.1699 deg at high_rc_hot, 2 of 7 corners past 1.0 deg
   * - ``halved_i_capacitor_layout``
     - the same capacitor halved in the layout only
     - ``lvs``
     - XC10 is 385.73 um2 in the schematic and 192.86 um2 in the layout
   * - ``iq_short``
     - a TopMetal1 bridge from the I_P plate to the Q_P plate of stage 3
     - ``lvs``
     - the ports I_P and Q_P are shorted
   * - ``strap_cut``
     - the Metal5 strap stops 2 um short of its stack on the VSS ring
     - ``lvs``
     - 16 nets in the layout against 15, the centre node apart from VSS
   * - ``strap_cut_layout_check``
     - the same cut strap
     - ``make check-layout``
     - the stage-1 centre node is not joined to the VSS ring
   * - ``added_jog``
     - the Metal5 input wire of R20 steps 0.3 um sideways and back, connectivity
       unchanged
     - ``make check-layout``
     - stage 2 phase 0 (I) input side is 2.600 um

The halved capacitor is a weak fault, because stages 2 and 3 reject most of the image
that a stage-1 error makes. Before its entry was written, the kit-aware model gave
its figures at the seven corners, and ``tests/test_faults.py`` keeps them. The
extracted figures come from the fault copy of the same sign-off run.

.. list-table::
   :header-rows: 1

   * - corner
     - phase error (deg), model
     - phase error (deg), extracted
     - amplitude imbalance (dB), model
     - amplitude imbalance (dB), extracted
   * - tt
     - 0.5988
     - 0.64849
     - 0.1342
     - 0.12071
   * - typ_cold
     - 0.5977
     - 0.64765
     - 0.1304
     - 0.11829
   * - typ_hot
     - 0.6121
     - 0.66220
     - 0.1400
     - 0.12440
   * - low_rc_cold
     - 0.2310
     - 0.25816
     - 0.1120
     - 0.11480
   * - low_rc_hot
     - 0.2366
     - 0.26383
     - 0.1138
     - 0.12119
   * - high_rc_cold
     - 1.0695
     - 1.14414
     - 0.1367
     - 0.12228
   * - high_rc_hot
     - 1.0947
     - 1.16994
     - 0.1460
     - 0.13147

Only the phase row moves past its limit, at the two high-RC corners, and by 0.144 deg
and 0.170 deg after extraction. The model reads the phase error 0.03 deg to 0.08 deg
low at every corner, close to its gap on the clean filter. The amplitude row stays inside 0.2 dB everywhere, so
an entry on that row would fail the faults check itself. The filter is not reshaped
to make the fault easier to catch.

The layout check also fails on the halved capacitor's copy, because its R0 node wire
is carried 2 um further onto the shorter plate, and on the I/Q short, where the
phases of I_P and Q_P cannot be traced apart. Those two copies were patched, built
and checked once outside the faults check on commit dc65a7e, and no entry names the
layout check for them.
