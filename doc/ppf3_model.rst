Image-rejection budget and transfer model
=========================================

diequad judges a polyphase filter by the image rejection that its I/Q errors allow, and
it predicts those errors with a nodal model of the filter in its bench. This note shows
you how to use both, and how closely the model follows ngspice and the extracted
layout.

Every figure below comes from one run, ``.ci/run`` on a clean clone of commit db7e1b3
with an empty HOME, on 2026-12-22, with ngspice-45, signoff 1.6c and the machine's
``ihp-sg13g2`` kit, unless its row names another source.

Image-rejection budget
----------------------

``diequad.irr`` implements equation 5 of "Ka-band Calibration-Free High
Image-Rejection Up/Down Mixers With 117% Fractional IF Bandwidth for SATCOM
Applications" (section II). The IF errors are alpha and theta, the LO errors epsilon
and phi. You give the amplitude errors in dB, which are converted as
alpha = 10^(dB/20) - 1, and the phases in degrees. The equation is symmetric in the IF
and LO terms. Phase errors of equal sign cancel in the image, and phase errors of
opposite sign add.

.. code-block:: console

   $ .venv/bin/diequad irr --amp-db 0.22 --phase-deg 1.74 --target 30
   IRR 34.08 dBc with IF errors 0.22 dB and 1.74 deg and LO errors 0 dB and 0 deg
   IRR target 30 dBc with LO errors 0 dB and 0 deg
     largest IF amplitude error with no IF phase error   0.5495 dB
     largest IF phase error with no IF amplitude error   3.6225 deg

.. list-table::
   :header-rows: 1

   * - IF errors
     - paper
     - ``diequad.irr``
   * - 0.06 dB, 0.21 deg
     - 48.16 dBc
     - 48.157 dBc
   * - 0.22 dB, 1.74 deg
     - 34.08 dBc
     - 34.079 dBc
   * - 0.2 dB, 1.0 deg (the amplitude and phase rows of ppf3 together)
     -
     - 36.80 dBc, worked out step by step in ``tests/test_irr.py``

The inverse gives the largest error of either sign that still meets a target, with
the other IF error and the LO errors held where you put them. For an amplitude error
the worse sign is the one that adds to the LO amplitude error. For a phase error it is
the one opposite in sign to the LO phase error. With LO errors that alone miss the
target, the command stops with the IRR those errors give. Chain the two functions for a
joint budget: ``phase_budget_deg(30, if_amp_db=0.2)`` gives the phase error that may
go with 0.2 dB.

The ppf3 bench computes its ``irr_min_dbc`` with its own ngspice expressions. The test
``test_bench_irr_is_the_budget_equation`` prints the bench's amplitude ratio, phase
error and IRR at 0.95 GHz, 1.5 GHz and 2.15 GHz, and ``diequad.irr`` gives the same
IRR within 1e-6 dB at all three (43.0167 dBc, 54.4688 dBc and 42.4704 dBc for the first
cut at typical).

Transfer model
--------------

``diequad.ppf.model.transfer`` solves the four-phase network of N stages by nodal
analysis at every frequency, with the bench's 50 ohm from each input to a source of
+Vs/2 and -Vs/2 and 100 fF on each output. ``figures`` reports the four figures of the
locked limits file over the bench's 121 points from 0.95 GHz to 2.15 GHz, and the loss
at 1.5 GHz. A ``Stage`` holds one resistor, one capacitor with its series resistance,
a shunt capacitance to VSS on each input and each output node, and the resistance of
the link from the stage before.

``kit_stages`` turns a drawn filter into stages at one locked corner. Without layout
parasitics it holds the kit devices exactly as the schematic does. With them it holds
what the rc extraction adds, as listed below for the first cut at typical.

.. list-table::
   :header-rows: 1

   * - part
     - where it sits
     - corner and temperature
     - stage 1
     - stage 2
     - stage 3
   * - ``rppd`` body
     - resistor branch
     - sheet corner, 170 ppm/K
     - 77.64 ohm
     - 232.14 ohm
     - 581.92 ohm
   * - ``rppd`` ends in their postsim form, (35 - 4.5) ohm um / w each
     - resistor branch
     - -950 ppm/K, no corner
     - 23.46 ohm
     - 40.67 ohm
     - 61.00 ohm
   * - contact cuts, 15 ohm each in Magic's extraction
     - resistor branch
     - none
     - 4.29 ohm (7 a row)
     - 7.50 ohm (4)
     - 10.00 ohm (3)
   * - via stacks and ring wires (``ResistorUnit.series_ohm``)
     - resistor branch
     - none
     - 3.35 ohm
     - 2.98 ohm
     - 2.50 ohm
   * - ``cap_cmim``, area and perimeter, with 55 mohm in series
     - capacitor branch
     - 0.9 and 1.1 on the area term, 3.6 ppm/K
     - 599.9 fF
     - 399.9 fF
     - 300.0 fF
   * - Metal5 bottom plate, 7.136 aF/um2 and 27.527 aF/um
     - input node
     - none
     - 5.52 fF
     - 4.10 fF
     - 3.35 fF
   * - ``rppd`` body capacitance per end
     - input and output nodes
     - none
     - 0 fF
     - 0 fF
     - 0.005 fF

The extracted netlist carries each ``rppd`` with ``postsim=1``, which drops the
model's contact share and most of its body capacitance, because Magic extracts those
parts itself. Without layout parasitics the body capacitance is the kit card's own,
0.30 fF, 0.24 fF and 0.24 fF per end.

The model leaves out the link wiring between stages, the wiring capacitance of the
R-C nodes and every coupling capacitance. In the extraction of the first cut the outer
links put about 7 fF more on ``s1_b2`` and ``s1_b3`` (TopMetal2) and about 9.5 fF more
on ``s2_b0`` and ``s2_b3`` (TopMetal1) than on the other two phases of their stage, and
the largest coupling between two signal nodes is 2.45 fF. These numbers were read from
the extracted netlist of the signoff run of commit 7b43c67, not from the run named
above.

Model against ngspice
---------------------

.. list-table::
   :header-rows: 1

   * - what is compared
     - sweep
     - largest difference of any output
   * - ``transfer`` against ngspice ``.ac`` on the tool's own ideal netlist
       (``spice.ideal_netlist``), first-cut ppf3 and 1-, 2- and 4-stage filters
     - 0.1 GHz to 10 GHz, 51 points
     - 1.5e-11 dB and 5.4e-11 deg (limit 0.01 dB and 0.05 deg)
   * - the same with series, shunt and link elements on the first cut
     - 0.1 GHz to 10 GHz, 51 points
     - 8.2e-12 dB and 3.3e-11 deg
   * - ``kit_stages`` without layout parasitics against the kit-device netlist
       (``spice.ppf_netlist``) at typical
     - 0.1 GHz to 10 GHz, 51 points
     - 0.0024 dB and 0.016 deg
   * - ``kit_stages`` with layout parasitics against the kit-device netlist at
       typical
     - 0.1 GHz to 10 GHz, 51 points
     - 0.160 dB and 1.34 deg

The 1-, 2- and 4-stage filters use the ideal bandwidth poles below, centred on
1.429 GHz, with 800 fF in every stage. A model with every resistor doubled, with the
source resistance doubled or with I and Q swapped misses ngspice by 4.4 dB, 3.7 dB and
12.7 dB in the same test. The small rest between the kit devices and their model comes
from the ``rppd`` body capacitance, which the R3-CMC card places inside the contact
resistance and the model places on the terminals.

Over the band, the kit-device netlist in the ppf3 bench and the kit-aware model with
layout parasitics differ as follows at typical.

.. list-table::
   :header-rows: 1

   * - figure
     - kit-device netlist, ngspice
     - kit-aware model
     - difference
   * - amplitude imbalance
     - 0.1451 dB
     - 0.1306 dB
     - -0.0145 dB
   * - phase error
     - 0.0015 deg
     - 0.0018 deg
     - +0.0003 deg
   * - least IRR
     - 41.564 dBc
     - 42.479 dBc
     - +0.915 dB
   * - loss at 1.5 GHz
     - 9.2708 dB
     - 9.3265 dB
     - +0.056 dB

Model against the extracted layout
----------------------------------

The same run printed the kit-aware model at the seven locked corners (``make ppf3``)
and the figures that ``signoff`` measured on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance, model / extracted (dB)
     - phase error, model / extracted (deg)
     - loss, model / extracted (dB)
   * - tt
     - 0.1306 / 0.1368
     - 0.0018 / 0.0364
     - 9.327 / 9.643
   * - typ_cold
     - 0.1276 / 0.1340
     - 0.0018 / 0.0369
     - 9.331 / 9.648
   * - typ_hot
     - 0.1360 / 0.1411
     - 0.0018 / 0.0366
     - 9.321 / 9.638
   * - low_rc_cold
     - 0.1220 / 0.1291
     - 0.0008 / 0.0150
     - 9.267 / 9.586
   * - low_rc_hot
     - 0.1294 / 0.1365
     - 0.0009 / 0.0146
     - 9.254 / 9.574
   * - high_rc_cold
     - 0.1333 / 0.1240
     - 0.0045 / 0.0662
     - 9.418 / 9.735
   * - high_rc_hot
     - 0.1420 / 0.1326
     - 0.0045 / 0.0663
     - 9.410 / 9.729

The worst imbalance over the corners agrees within 0.001 dB (0.1420 dB against
0.1411 dB), but only because two errors of opposite sense meet there. The model reads
0.005 dB to 0.007 dB low at the typical and low-RC corners and 0.009 dB high at the
high-RC corners. The loss is 0.32 dB low at every corner, which is about what the
200.6 fF of extracted wiring capacitance costs. The extracted phase error comes from the
unequal link parasitics of the four phases, which the model does not hold. Note that
these gaps are of the size of the 0.04 dB margin on the amplitude row, so a sizer that
works on this model alone must keep a margin for them.

Ideal stage bandwidths
----------------------

``diequad bandwidths`` finds, for 1 to 4 stages, the widest band over which an ideal
filter holds both 0.2 dB and 1 deg. The filter has equal capacitors in every stage, as
the paper's has, an ideal differential drive and open outputs. Its poles are chosen by
Nelder-Mead to widen the band, which then depends only on their ratios, so the table
places each band on the geometric centre of 0.95 GHz and 2.15 GHz. The paper's bands are
given for comparison only.

.. list-table::
   :header-rows: 1

   * - stages
     - 0.2 dB and 1 deg
     - edge ratio
     - paper
     - paper's edge ratio
     - poles over the centre frequency
   * - 1
     - 1.397 GHz to 1.462 GHz
     - 1.05
     - 1.48 GHz to 1.69 GHz
     - 1.14
     - 1.0000
   * - 2
     - 1.053 GHz to 1.940 GHz
     - 1.84
     - 1.14 GHz to 2.07 GHz
     - 1.82
     - 1.2404, 0.8062
   * - 3
     - 0.676 GHz to 3.021 GHz
     - 4.47
     - 0.74 GHz to 3.23 GHz
     - 4.36
     - 1.8989, 1.0000, 0.5266
   * - 4
     - 0.421 GHz to 4.848 GHz
     - 11.51
     - 0.6 GHz to 6.47 GHz
     - 10.78
     - 3.0392, 1.5398, 0.6494, 0.3290

The edge ratios of 2 to 4 stages come within 7% of the paper's. An ideal open 1-stage
filter has V_I / V_Q = j / (w R C) and no phase error, so 0.2 dB spans exactly
10^(0.4/20) = 1.047, which ``tests/test_bandwidth.py`` checks. The paper's 1.14 is
close to what 30 dBc of IRR allows from amplitude alone, ((sqrt(1000) + 1) /
(sqrt(1000) - 1))^2 = 1.135. The 2- and 3-stage bands were
swept again in ngspice on the ideal netlist (400 points a decade). Every point inside
the edges holds to 0.01% of the criterion, and no point 1% outside them holds.
