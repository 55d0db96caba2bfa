ppf3 corner crossings
=====================

The sized ``ppf3`` (``doc/ppf3_sizing.rst``) is signed off at seven locked corners,
and at each of them the kit's ``cornerRES`` and ``cornerCAP`` sections move together:
both typical, both ``bcs`` or both ``wcs``. A die can also hold one at its best case
and the other at its worst, because the ``rppd`` sheet and the MIM dielectric are made
in different process steps. This page gives the ac figures of the extracted filter
at those crossed corners. They are not part of the locked specification and CI never
runs them.

The crossed corners
-------------------

Every crossed corner is at process ``tt`` and 1.2 V. The ``bcs`` section lowers the
``rppd`` sheet from 260 ohm to 234 ohm per square and the MIM capacitance by 10%, and
``wcs`` raises both by 10%.

.. list-table::
   :header-rows: 1

   * - corner
     - cornerRES
     - cornerCAP
     - temperature
   * - ``low_r_high_c_cold``
     - ``res_bcs``
     - ``cap_wcs``
     - -40 C
   * - ``low_r_high_c_room``
     - ``res_bcs``
     - ``cap_wcs``
     - 27 C
   * - ``low_r_high_c_hot``
     - ``res_bcs``
     - ``cap_wcs``
     - 120 C
   * - ``high_r_low_c_cold``
     - ``res_wcs``
     - ``cap_bcs``
     - -40 C
   * - ``high_r_low_c_room``
     - ``res_wcs``
     - ``cap_bcs``
     - 27 C
   * - ``high_r_low_c_hot``
     - ``res_wcs``
     - ``cap_bcs``
     - 120 C

Running the crossings
---------------------

The corners are kept in ``benches/ppf3_crossings.toml``. That configuration includes
``signoff/ppf3.toml``, so it uses the same cell, bench, locked rows and ``rc``
extraction as the sign-off, and adds the six corners beside the locked seven. It is
kept out of ``signoff/`` to avoid being taken for a sign-off configuration. You run it
with::

    make crossings

The target rebuilds ``build/ppf3`` and then runs::

    signoff sim benches/ppf3_crossings.toml ac \
        --corner tt,low_r_high_c_cold,low_r_high_c_room,low_r_high_c_hot,high_r_low_c_cold,high_r_low_c_room,high_r_low_c_hot \
        --samples 0 -j 3 --out build/crossings

``signoff sim`` extracts the layout with Magic (``rc``), matches it with netgen and runs
the ``ac`` bench on the extracted netlist, one ngspice thread per run and three runs at
a time. The whole target takes about 25 s. Its output ends with ``Not a sign-off``,
because ``signoff sim`` runs no DRC, judges no area and leaves the mismatch rows out.
Note that ``--corner`` replaces the corner list of every row, so the typical-only
``irr_typical`` row is also printed at the crossings. Those lines are for reading only.

The figures below come from one run of ``make crossings`` on commit fd87187, on
2026-12-22, with signoff 1.6c (``signoff --version``, as ``signoff sim`` prints no
version line) and ngspice-45. Each run's deck and log are in
``build/crossings/spec/ac/CORNER/``.

The model's figures come from the kit-aware model of ``doc/ppf3_model.rst`` with the
layout's parasitics, on the design that the sizer gives for the default request, in
the same commit::

    .venv/bin/python - <<'EOF'
    from pathlib import Path
    from diequad.ppf import model, sizing
    spec = sizing.load_spec(Path("signoff/ppf3.limits.toml"))
    design = sizing.size(sizing.Request(), spec).design
    corners = [model.Corner("tt")] + model.load_corners(Path("benches/ppf3_crossings.toml"))
    for corner in corners:
        stages = model.kit_stages(design, corner, layout=True)
        print(f"{corner.name:18s} {model.figures(stages).line()}")
    EOF

Figures
-------

Each cell holds the extracted figure first and the model's second.

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance (dB), extracted / model
     - phase error (deg), extracted / model
     - least IRR (dBc), extracted / model
     - loss at 1.5 GHz (dB), extracted / model
   * - ``tt``
     - 0.1162 / 0.1055
     - 0.0496 / 0.0019
     - 43.49 / 44.33
     - 9.481 / 9.110
   * - ``low_r_high_c_cold``
     - 0.1080 / 0.0982
     - 0.0455 / 0.0022
     - 44.13 / 44.95
     - 9.484 / 9.131
   * - ``low_r_high_c_room``
     - 0.1105 / 0.1007
     - 0.0450 / 0.0022
     - 43.93 / 44.74
     - 9.481 / 9.128
   * - ``low_r_high_c_hot``
     - 0.1143 / 0.1046
     - 0.0453 / 0.0022
     - 43.63 / 44.41
     - 9.481 / 9.127
   * - ``high_r_low_c_cold``
     - 0.1192 / 0.1073
     - 0.0519 / 0.0015
     - 43.27 / 44.19
     - 9.509 / 9.117
   * - ``high_r_low_c_room``
     - 0.1216 / 0.1096
     - 0.0517 / 0.0015
     - 43.10 / 44.00
     - 9.508 / 9.116
   * - ``high_r_low_c_hot``
     - 0.1251 / 0.1131
     - 0.0526 / 0.0015
     - 42.85 / 43.73
     - 9.511 / 9.118

The ``tt`` run repeats the typical figures of the sign-off run in
``doc/ppf3_sizing.rst`` to the printed digits.

The margins of the binding rows in the same run are listed below. The limits are
0.2 dB of imbalance, 1.0 deg of phase error and 12 dB of loss.

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance margin (dB)
     - phase error margin (deg)
     - loss margin (dB)
   * - ``tt``
     - 0.0838
     - 0.950
     - 2.52
   * - ``low_r_high_c_cold``
     - 0.0920
     - 0.954
     - 2.52
   * - ``low_r_high_c_room``
     - 0.0895
     - 0.955
     - 2.52
   * - ``low_r_high_c_hot``
     - 0.0857
     - 0.955
     - 2.52
   * - ``high_r_low_c_cold``
     - 0.0808
     - 0.948
     - 2.49
   * - ``high_r_low_c_room``
     - 0.0784
     - 0.948
     - 2.49
   * - ``high_r_low_c_hot``
     - 0.0749
     - 0.947
     - 2.49

No binding row is missed at any crossing, so no crossed corner was added to
``signoff/ppf3.toml``. The least margin is on the imbalance row at
``high_r_low_c_hot``, where 0.1251 dB stays below the 0.132 dB that the sign-off run
measured at ``high_rc_cold``. The stretch rows hold as well. The loss is 9.511 dB or
less against 10 dB, and the least IRR is 42.85 dBc or more against the typical-only
40 dBc.

Why the crossings move the rows
-------------------------------

A crossing keeps the RC product of each stage within 3.6% of typical at the same
temperature, where the locked extremes move it by 16% to 20%, because the ``rppd``
sheet and the MIM move by 10% in opposite directions. What is left comes from the part
of each branch that the ``rppd`` corner does not scale. The ends, contact cuts, via
stacks and wires are 27% of the 117 ohm stage-1 branch, so at 27 C the stage-1 pole
falls from 2.34 GHz to 2.30 GHz at low R with high C and rises to 2.42 GHz at high R
with low C, and the imbalance falls or rises with it.

The ratio of R to the 50 ohm source and the 100 fF loads moves by 7% to 9%, but it
does not move the imbalance. This was split in the model at 27 C. With each stage's R
and C scaled so that only its RC product follows the crossing, the model gives the
crossing's imbalance to four digits. With R scaled and RC held at typical, the
imbalance stays at 0.1055 dB and only the loss moves, by 0.02 dB at most.

The extracted phase error follows the RC product too. The sign-off run in
``doc/ppf3_sizing.rst`` reads 0.024 deg at ``low_rc`` and 0.085 deg at ``high_rc``,
while the crossings stay between 0.045 deg and 0.053 deg, around the 0.050 deg of
typical. High R with low C reads a little more than low R with high C, so R weighs
slightly more than C in this row. The model reads 0.002 deg at every corner. It has
the same parasitics on all four phases and cannot see wiring that differs from one
phase to the next, and the extracted phase error is taken to come from such wiring.
That cause was not isolated by a run of its own.

Model against extraction
------------------------

The model ranks the seven runs in the same order of imbalance as the extraction, and
reads the imbalance 0.010 dB to 0.012 dB low and the loss 0.35 dB to 0.39 dB low. Both
gaps are widest at high R with low C. The loss gap is the 0.37 dB that
``doc/ppf3_sizing.rst`` gives at the locked corners, and the imbalance gap stays below
the 0.026 dB found there at ``high_rc_cold``. The model holds no link wiring and no
coupling between nodes.

What was not run
----------------

- No mismatch samples were run at the crossings. The ``irr_mc`` row is judged at
  typical only.
- No DRC and no area row was judged, and no ``signoff run`` was made of this
  configuration. The area does not depend on the corner.
- The schematic netlist was not run at the crossings.
- The ``hbt`` corner and the MOS process stay typical, and no other supply was run.
