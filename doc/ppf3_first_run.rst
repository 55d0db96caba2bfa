ppf3 first cut: layout and sign-off run
=======================================

The first cut of ``ppf3`` uses the stage values of the architecture's ideal model,
snapped to drawable devices by ``diequad.ppf.design.first_cut``. The sizer's answer
has since replaced it as the ``ppf3`` that ``make ppf3`` builds
(``doc/ppf3_sizing.rst``), and the first cut stays in the package for comparison and
for the tests of the model.

Design
------

Each resistor includes its two via stacks and its two ring wires, whose resistance is
counted with the kit's Magic extraction values (9 ohm per Via1 to Via4 cut and 2.2 ohm
per TopVia1 cut). Every ``rppd`` body is 2 um2 or more.

.. list-table::
   :header-rows: 1

   * - stage
     - pole
     - C
     - cmim side
     - R with stacks
     - rppd w x l
     - stacks and wires
   * - 1
     - 2.458 GHz
     - 599.9 fF
     - 19.945 um
     - 107.9 ohm
     - 2.6 um x 0.78 um
     - 3.35 ohm
   * - 2
     - 1.412 GHz
     - 399.9 fF
     - 16.275 um
     - 281.8 ohm
     - 1.5 um x 1.35 um
     - 2.98 ohm
   * - 3
     - 0.811 GHz
     - 300.0 fF
     - 14.090 um
     - 654.4 ohm
     - 1.0 um x 2.265 um
     - 2.50 ohm

Layout
------

Each stage is a 2 x 2 quad with a capacitor in every corner and a resistor in every
arm between two corners, so the ring C0, R1, C1, R2, C2, R3, C3, R0 runs once round
the quad. Current crosses every arm from one capacitor to the next. The input wire
(Metal5) leaves the bottom plate of the capacitor before the resistor, and the R-C node
wire (TopMetal1) lands on the top plate of the capacitor after it. Both wires are
straight and equally long in all four arms, because each via-stack pad ends on the
diagonal of its resistor. Every resistor has the same orientation, and every bottom
plate sits on an input node.

The quads stand side by side in signal order. Stage 2 is drawn mirrored, so the two
capacitors facing each other across a gap are joined straight across it, and the other
two links of each pair of stages run round the top and bottom of the quads. IN_P enters
from the bottom edge and IN_N from the top edge onto the bottom plates of stage 1's C3
and C1. The centre node of stage 1 (the bottom plates of C0 and C2) is joined through
the middle of the quad and strapped to the VSS ring on the left. A Metal1 ring with
``ptap1`` ties surrounds the block. In this first cut the outputs were labelled on the
top plates of stage 3. They now reach the block edge on TopMetal2
(``doc/ppf3_views.rst``).

The block measures 162.36 um x 85.89 um, 13,945 um2.

Sign-off run
------------

The figures below come from ``.ci/run`` on a clean clone of commit 8543a78 with an
empty HOME, on 2026-12-21, with signoff 1.6c. DRC (the kit's KLayout deck), LVS
(24 devices and 7 ports) and rc extraction passed, and the last line was
``SIGNOFF PASS``. Every figure below is measured on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance (dB)
     - phase error (deg)
     - least IRR (dBc)
     - loss at 1.5 GHz (dB)
   * - tt
     - 0.137
     - 0.036
     - 42.1
     - 9.64
   * - typ_cold
     - 0.134
     - 0.037
     - 42.3
     - 9.65
   * - typ_hot
     - 0.141
     - 0.037
     - 41.8
     - 9.64
   * - low_rc_cold
     - 0.129
     - 0.015
     - 42.6
     - 9.59
   * - low_rc_hot
     - 0.137
     - 0.015
     - 42.1
     - 9.57
   * - high_rc_cold
     - 0.124
     - 0.066
     - 42.9
     - 9.73
   * - high_rc_hot
     - 0.133
     - 0.066
     - 42.3
     - 9.73

In the 40 mismatch samples at tt the least IRR ranges from 37.96 dBc (sample 25) to
42.68 dBc, with a mean of 41.42 dBc. The same samples read 0.127 dB to 0.182 dB of
imbalance, 0.04 deg to 0.81 deg of phase error and 9.60 dB to 9.69 dB of loss. Note
that the imbalance and phase rows are judged at the seven corners only, and that
mismatch alone brings them within 0.02 dB and 0.19 deg of their limits.

Every binding row is met, and the stretch rows too (42.07 dBc typical IRR against
40 dBc, 9.73 dB worst loss against 10 dB). The extraction found 200.6 fF of wiring
capacitance.

Tests in the same run
---------------------

The pytest part of that run compares the bench with a numpy nodal model of the same
kit-device netlist at typical. Both give 0.1451 dB, 0.0015 deg and 41.564 dBc, and the
loss differs by 0.009 dB (9.2708 dB against 9.2614 dB), which is the ``rppd`` body
capacitance that the model leaves out. With the capacitors joined in the opposite
sense (``tests/cases/ppf3_reversed.spice``) the bench reads 180.0 deg. The kit
formulas for ``rppd`` and ``cap_cmim`` agree with ngspice to better than 0.001% at the
sizes used.

What was not run
----------------

- No ``[[fault]]`` entry exists yet, so the faults check had nothing to judge.
- There is no LEF view yet, so the lef check had nothing to judge.
- The kit deck's density and antenna rules were not run. Density belongs to a
  finished tile.
- The path-length and ground-strap check of the layout (``diequad check-layout``) is
  not built. The equal ring-wire lengths follow from how the generator draws them and
  are not measured from the GDS yet.
- In the clean clone the lock check found no locked specification beside the project
  to compare. In the working tree it passed.
- The corner-crossing run was not made.
