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
a shunt capacitance to VSS on each input and each output node, and a ``Link`` for each
of its four phases from the stage before, with the link's series resistance and its
capacitance to VSS.

Where every stage has the same links on all four phases, the filter is circulant.
The differential drive at a(0) and a(2), with a(1) and a(3) on VSS, is then the sum of
the +j and -j sequences, in which node i carries j^i or (-j)^i times node 0. Each
sequence is a scalar ladder, solved from the loads back to the source, and the
outputs are the two sequences added again. ``transfer`` takes this path by itself,
and the full nodal solve only where the phases differ, as with links drawn phase by
phase or in mismatch samples. The two agree within 1e-9 of each output
(``test_sequences_equal_nodes``), and the sequence solve of a 3-stage filter over 121
points takes about 0.2 ms where the nodal solve takes 2.5 ms.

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

The drawn wiring comes from ``layout.wiring``, which runs the layout generator's own
placement and routing on the drawn devices and reads the shapes back. Each metal's
capacitance to the substrate takes Magic's area and perimeter terms from the kit's
extraction rules (nominal style), with the area over a lower metal of the same net
left out. Each link's resistance adds the sheet resistance of every wire along its
current path and the cut resistance of every via array it passes. The parts are:

.. list-table::
   :header-rows: 1

   * - part
     - where it sits
     - stage 1
     - stage 2
     - stage 3
   * - input side of each resistor: its Metal1 to Metal5 stack and the Metal5 wire
       from the cap before
     - input node
     - 2.52 fF
     - 2.73 fF
     - 3.18 fF
   * - R-C node side: its stack, TopVia1 and the TopMetal1 wire onto the cap after
     - output node
     - 3.13 fF
     - 3.38 fF
     - 3.93 fF
   * - straight link (TopMetal1 across the 8 um gap, TopVia1 landing, Metal5 tab)
     - phases 0 and 1 of stage 2, 1 and 2 of stage 3
     -
     - 0.37 ohm, 1.63 fF
     - 0.37 ohm, 1.63 fF
   * - outer link (riser, track, drop and landing)
     - phases 2 and 3 of stage 2 (TopMetal2 track), 0 and 3 of stage 3 (TopMetal1)
     -
     - 2.92 ohm, 9.27 fF
     - 0.97 ohm, 10.75 fF
   * - input feed, each (Metal5 from the block edge)
     - IN_P and IN_N
     - 1.54 fF
     -
     -
   * - output strip, each (TopVia2 stack and TopMetal2 to the edge)
     - outputs
     -
     -
     - 2.65 fF

These values are those of the signed-off ``ppf3`` of ``doc/ppf3_sizing.rst``, printed
by ``layout.wiring``. ``tests/test_wiring.py`` holds the straight link of stage 2,
phase 0, of the first cut to a hand calculation from its drawn lengths, widths and
layers (0.371 ohm and 1.630 fF), and bounds an outer link by its TopMetal2 track
alone. The four output strips and the two feeds are drawn alike, so the model spreads
them over their phases. With the rppd ends and the Metal5 bottom plates, the model puts
10.9 fF to 20.0 fF on each inner net, 6.60 fF on each output and 9.62 fF on each input.
The extraction of the same layout (``diequad extracted-parts`` prints the outputs' and
the netlist holds the rest) has 9.7 fF to 20.6 fF, 5.96 fF to 6.32 fF and 8.8 fF, so
every net is within 2.3 fF.

The model still leaves out every coupling capacitance between two signal nets, and it
places each net's capacitance on one node. Both are looked at in "Model against the
extracted layout" below.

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

The tables below set the sizer's prediction beside the figures that ``signoff``
measured on the rc extraction of the same layout, at the seven locked corners. The
default band comes from ``make model-table`` after ``signoff run signoff/ppf3.toml`` on
commit 5ef247f, and the second band from ``make model-band2``
(a 1.1 GHz to 2.5 GHz filter drawn by ``diequad size --out``, extracted with
``signoff extract`` and run with ``benches/ppf3_band2_ac.sp``, whose loss point is the
band's geometric centre, 1.658 GHz) on the same commit. The difference is the extracted
figure less the model's. ``signoff run`` judges the least IRR at tt alone, so the
default band's IRR column has one corner.

.. list-table:: 0.95 GHz to 2.15 GHz, the signed-off ppf3
   :header-rows: 1

   * - corner
     - imbalance, model / extracted (dB)
     - phase error, model / extracted (deg)
     - loss, model / extracted (dB)
   * - tt
     - 0.1055 / 0.1163 (+0.0108)
     - 0.0031 / 0.1324 (+0.129)
     - 9.479 / 9.532 (+0.054)
   * - typ_cold
     - 0.1030 / 0.1138 (+0.0108)
     - 0.0031 / 0.1326 (+0.130)
     - 9.481 / 9.534 (+0.054)
   * - typ_hot
     - 0.1093 / 0.1202 (+0.0108)
     - 0.0031 / 0.1334 (+0.130)
     - 9.479 / 9.533 (+0.054)
   * - low_rc_cold
     - 0.1091 / 0.1103 (+0.0012)
     - 0.0012 / 0.1065 (+0.105)
     - 9.403 / 9.466 (+0.063)
   * - low_rc_hot
     - 0.1050 / 0.1170 (+0.0119)
     - 0.0012 / 0.1070 (+0.106)
     - 9.398 / 9.461 (+0.063)
   * - high_rc_cold
     - 0.1064 / 0.1355 (+0.0291)
     - 0.0057 / 0.1670 (+0.161)
     - 9.580 / 9.632 (+0.053)
   * - high_rc_hot
     - 0.1103 / 0.1285 (+0.0182)
     - 0.0058 / 0.1684 (+0.163)
     - 9.581 / 9.634 (+0.053)

.. list-table:: 1.1 GHz to 2.5 GHz, drawn by diequad size --out
   :header-rows: 1

   * - corner
     - imbalance, model / extracted (dB)
     - phase error, model / extracted (deg)
     - loss, model / extracted (dB)
   * - tt
     - 0.1058 / 0.1170 (+0.0112)
     - 0.0033 / 0.1457 (+0.142)
     - 9.712 / 9.774 (+0.063)
   * - typ_cold
     - 0.1032 / 0.1144 (+0.0112)
     - 0.0034 / 0.1461 (+0.143)
     - 9.715 / 9.777 (+0.062)
   * - typ_hot
     - 0.1097 / 0.1210 (+0.0113)
     - 0.0034 / 0.1465 (+0.143)
     - 9.711 / 9.772 (+0.060)
   * - low_rc_cold
     - 0.1104 / 0.1107 (+0.0003)
     - 0.0014 / 0.1170 (+0.116)
     - 9.652 / 9.717 (+0.065)
   * - low_rc_hot
     - 0.1052 / 0.1176 (+0.0124)
     - 0.0013 / 0.1173 (+0.116)
     - 9.647 / 9.712 (+0.065)
   * - high_rc_cold
     - 0.1089 / 0.1395 (+0.0306)
     - 0.0061 / 0.1843 (+0.178)
     - 9.824 / 9.878 (+0.055)
   * - high_rc_hot
     - 0.1098 / 0.1300 (+0.0202)
     - 0.0061 / 0.1852 (+0.179)
     - 9.824 / 9.879 (+0.055)

With the drawn wiring the loss gap fell from 0.37 dB (the model without wiring against
the signoff run of commit d06b8a4) to 0.05 dB to 0.07 dB in both bands. The
imbalance and the phase error did not come closer. The model misses up to 0.031 dB of
imbalance, at high_rc_cold, against an aim of 0.01 dB, and 0.11 deg to 0.18 deg of
phase error against an aim of 0.03 deg. Both gaps were taken apart with
``diequad extracted-parts``, which solves the extracted netlist by nodes in the same
bench (it gives signoff's figures within 0.0002 dB and 0.0002 deg at every corner,
and ``tests/test_extracted.py`` holds it to ngspice at tt and high_rc_cold):

.. list-table:: the extracted ppf3 of the default band, parts left out
   :header-rows: 1

   * - netlist
     - tt, imbalance / phase error
     - high_rc_cold, imbalance / phase error
   * - whole
     - 0.1163 dB / 0.1324 deg
     - 0.1355 dB / 0.1670 deg
   * - without the 34.1 fF of capacitors between two signal nets
     - 0.1120 dB / 0.0339 deg
     - 0.1190 dB / 0.0332 deg
   * - the same with the four outputs' capacitance to VSS made alike
     - 0.1056 dB / 0.0092 deg
     - 0.1107 dB / 0.0100 deg
   * - without any wiring capacitance
     - 0.1055 dB / 0.0027 deg
     - 0.1089 dB / 0.0025 deg
   * - the kit-aware model
     - 0.1055 dB / 0.0031 deg
     - 0.1064 dB / 0.0057 deg

The coupling between signal nets gives three quarters of the phase error and about
half of the imbalance gap. Most of it sits between the two plates of each MIM, from
1.4 fF to 2.6 fF a capacitor and unequal from phase to phase (stage 3 holds 1.44 fF on
C30 and 2.13 fF on C33), and the rest across the resistors and between the links of
neighbouring phases. The model carries no coupling at all. The other half of the
imbalance gap comes from capacitance to VSS that differs between I and Q. The four
outputs hold 6.24 fF, 5.96 fF, 6.32 fF and 5.98 fF of wiring (I_P, Q_P, I_N, Q_N), so
the I outputs carry 0.3 fF more than the Q outputs. With the coupling left out, making
the four outputs alike brings the extraction's imbalance from 0.1120 dB to 0.1056 dB
at tt, and its phase error from 0.034 deg to 0.009 deg. The model's own wiring holds
the four outputs alike, because the generator's strips are alike. Where the 0.3 fF
comes from was not found.

The extracted imbalance still sits inside the sizer's budget of 0.1504 dB, with
0.015 dB to spare in the default band and 0.011 dB in the second, and inside the
amplitude row's 0.2 dB.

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
