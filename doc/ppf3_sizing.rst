ppf3 sizing
===========

The default ``ppf3`` is the answer of the sizer, ``diequad.ppf.sizing``, for the
0.95 GHz to 2.15 GHz band with a 100 ohm differential source and 100 fF on each output.
The sizer picks the stage count, places the poles, sets the impedance of every stage,
sizes the ``rppd`` bodies for mismatch and snaps everything to drawable devices. You
build the default with ``make ppf3``, and size any other band with ``diequad size``.

The sized filter
----------------

.. list-table::
   :header-rows: 1

   * - stage
     - pole
     - C
     - cmim side
     - R as extracted
     - rppd w x l
     - stacks and wires
   * - 1
     - 2.340 GHz
     - 581.7 fF
     - 19.640 um
     - 116.9 ohm
     - 2.5 um x 0.82 um
     - 3.35 ohm
   * - 2
     - 1.422 GHz
     - 303.5 fF
     - 14.170 um
     - 368.8 ohm
     - 1.3 um x 1.56 um
     - 2.76 ohm
   * - 3
     - 0.849 GHz
     - 199.0 fF
     - 11.465 um
     - 942.1 ohm
     - 0.8 um x 2.65 um
     - 2.30 ohm

The pole is 1 / 2 pi R C at typical, 27 C, with R the whole branch as the extracted
netlist holds it: the ``rppd`` body, its postsim ends, Magic's contact cuts, both via
stacks and both ring wires. The highest pole goes first, and the impedance rises from
117 ohm to 942 ohm towards the output. Every ``rppd`` body is 2 um2 or more.

Compared with the first cut (``doc/ppf3_first_run.rst``), the poles sit closer
together (2.34 GHz to 0.85 GHz against 2.46 GHz to 0.81 GHz), and stages 2 and 3 carry
less capacitance and more resistance. The block is 152.78 um x 85.18 um.

How the sizer works
-------------------

The sizer first turns the IRR target into what the filter may have at every corner. A
phase error of 0.6 deg is set aside, which is the design and layout shares of the phase
row in the architecture's budget, and never more than half of the phase error that the
target allows on its own. The amplitude budget is what equation 5 of the Ka-band paper
(section II) leaves beside that phase error of the worse sign, with the LO errors you
give, and never more than the specification's 0.2 dB. For 40 dBc with an ideal LO this
gives 0.1504 dB and 0.5729 deg. The loss and area limits are the specification's.

For each stage count from 1 to 4 the sizer then finds the best filter and stops at the
first one that holds the budget at all seven locked corners. The best filter is found
in turns. The poles are placed by Nelder-Mead so that the worst amplitude imbalance
over the seven corners is least. Then the capacitors (and with them the resistors) are
set by Nelder-Mead so that the worst loss at the loss frequency is least, with the
block's footprint held inside the area limit. After three such rounds the poles are
placed once more. Every step uses the kit-aware model of ``doc/ppf3_model.rst`` on the
drawn devices, with the ``rppd`` body capacitance, the Metal5 bottom plate, the MIM's
series resistance and every series element of the branch. The footprint
(``layout.footprint_um``) is the outline that the layout generator draws round the
same devices.

The loss is taken at 1.5 GHz for the specification's band, as the limits file defines
it, and at the geometric centre of any other band.

With the stage count settled, the sizer predicts the IRR under mismatch at typical. It
draws 10,000 samples of the kit-aware model with seed 1 and takes the least IRR over
the band of each. If the 0.1th percentile falls short of the mismatch target, the body
floor grows (3, 4, 6, 8, 12, 16, 24 and 32 um2) until it holds, and the poles are then
placed again for that floor. Each resistor takes the kit's own mismatch terms of the
R3-CMC card: 1.5% um on the sheet resistance, and 0.01 um^1.5 on each of the width and
the length. Each sigma count is drawn as the kit draws it, from gauss(1, 1, 1), so every
sample sits about one sigma above typical. Only the body varies, and the ends, stacks
and wires do not. Each MIM varies by 1% over the square root of its area in um2.

Options of ``diequad size``
---------------------------

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - ``--band F_LOW F_HIGH``
     - band edges in Hz, with SI suffixes (``950M``, ``2.15G``), 0.1 GHz to 10 GHz
     - 950M 2.15G
   * - ``--irr DBC``
     - IRR target at every corner with an ideal LO
     - 40, the specification's typical row
   * - ``--irr-mismatch DBC``
     - target for the 0.1th percentile of the mismatch samples at typical
     - 30, the specification's mismatch row
   * - ``--source OHM``
     - differential source resistance, 0 to 1000 ohm (0 is an ideal source)
     - 100
   * - ``--load FARAD``
     - load on each output, 0 to 1 pF (``100f``)
     - 100f
   * - ``--stages N``
     - stage count from 1 to 4, instead of the least that holds
     - the least
   * - ``--lo-amp-db``, ``--lo-phase-deg``
     - LO errors as magnitudes, taken with the worse sign
     - 0
   * - ``--json``
     - one JSON object with ``stages``, ``predicted``, ``mismatch`` and ``budget``
     -
   * - ``--out DIR``
     - writes the netlist, and the GDS of a 3-stage filter
     -

The command prints the budget, every stage count it tried with its worst figures, the
stage table, the predicted figures at each corner, the mismatch prediction and, for the
specification's band, the Ka-band paper's set drawn on the kit. Layouts are built for
three stages only. For another count you get the netlist (``ppf2.spice``, say) and a
message on stderr. Bad input ends with status 2, one line on stderr and nothing written.
The sizer takes about 20 s for the default band and 30 s when it tries all four counts.

Predicted figures
-----------------

For the default request the sizer prints these worst figures over the seven corners,
from the kit-aware model with the layout's parasitics. The stage counts it tried reach
5.16 dB (one stage) and 0.74 dB (two stages) of imbalance.

.. list-table::
   :header-rows: 1

   * - filter
     - imbalance (dB)
     - phase error (deg)
     - least IRR (dBc)
     - loss (dB)
   * - sized, 3 stages
     - 0.110 at low_rc_cold
     - 0.004
     - 43.97
     - 9.21
   * - the paper's set, drawn here
     - 0.265 at high_rc_cold
     - 0.007
     - 36.35
     - 11.75

The paper's set (800 fF with 101, 135 and 204 ohm) holds 0.05 dB at typical but
misses the amplitude row at all four RC extremes, so it is printed for comparison only.

The mismatch prediction for the sized filter is a mean of 42.73 dBc, a 0.1th
percentile of 37.37 dBc and a worst sample of 35.80 dBc, so the 2 um2 floor holds the
30 dBc target.

Sign-off run
------------

The figures below come from ``.ci/run`` on a clean clone of commit d06b8a4 with an
empty HOME, on 2026-12-22, with signoff 1.6c. DRC, LVS and rc extraction passed, every
row of the specification was met, and the last line was ``SIGNOFF PASS``. The first
cut's figures are those of ``doc/ppf3_first_run.rst`` (commit 8543a78). The outputs
were still labelled on the stage-3 plates then. Since they reach the block edge, the
current figures are in ``doc/ppf3_views.rst`` and ``doc/ppf3_datasheet.md``.

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance (dB), sized / first cut
     - phase error (deg), sized / first cut
     - least IRR (dBc), sized / first cut
     - loss at 1.5 GHz (dB), sized / first cut
   * - tt
     - 0.116 / 0.137
     - 0.050 / 0.036
     - 43.5 / 42.1
     - 9.48 / 9.64
   * - typ_cold
     - 0.114 / 0.134
     - 0.050 / 0.037
     - 43.7 / 42.3
     - 9.48 / 9.65
   * - typ_hot
     - 0.120 / 0.141
     - 0.050 / 0.037
     - 43.2 / 41.8
     - 9.48 / 9.64
   * - low_rc_cold
     - 0.110 / 0.129
     - 0.024 / 0.015
     - 43.9 / 42.6
     - 9.42 / 9.59
   * - low_rc_hot
     - 0.117 / 0.137
     - 0.024 / 0.015
     - 43.5 / 42.1
     - 9.41 / 9.57
   * - high_rc_cold
     - 0.132 / 0.124
     - 0.085 / 0.066
     - 42.3 / 42.9
     - 9.58 / 9.73
   * - high_rc_hot
     - 0.125 / 0.133
     - 0.086 / 0.066
     - 42.8 / 42.3
     - 9.58 / 9.73

In the 40 mismatch samples at tt the least IRR ranges from 38.94 dBc (sample 19) to
44.43 dBc, with a mean of 42.67 dBc and a standard deviation of 1.40 dB. The first cut
gave 37.96 dBc to 42.68 dBc with a mean of 41.42 dBc.

You get more samples from ``signoff sim`` with ``--samples``. The run
``signoff sim signoff/ppf3.toml ac --corner tt --samples 200 -j 3 --out build/mc200``
on commit c8e59da, whose layout and typical figures equal the sign-off run's, gave a
least IRR of 37.68 dBc (sample 47) to 44.87 dBc with a standard deviation of 1.51 dB.
In single samples the amplitude imbalance reached 0.186 dB and the phase error
0.970 deg. Those two rows are judged at the corners without mismatch, so no row is
missed, but one sample in 200 came within 0.03 deg of the phase limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sized
     - first cut
     - margin, sized / first cut
   * - amplitude imbalance
     - 0.2 dB
     - 0.132 dB
     - 0.141 dB
     - 0.068 dB / 0.059 dB
   * - phase error
     - 1.0 deg
     - 0.086 deg
     - 0.066 deg
     - 0.914 deg / 0.934 deg
   * - IRR, 40 mismatch samples
     - 30 dBc
     - 38.94 dBc
     - 37.96 dBc
     - 8.94 dB / 7.96 dB
   * - insertion loss
     - 12 dB
     - 9.58 dB
     - 9.73 dB
     - 2.42 dB / 2.27 dB
   * - area
     - 25,000 um2
     - 13,014 um2
     - 13,945 um2
     - 11,986 um2 / 11,055 um2
   * - typical IRR (stretch)
     - 40 dBc
     - 43.49 dBc
     - 42.07 dBc
     - 3.49 dB / 2.07 dB
   * - loss (stretch)
     - 10 dB
     - 9.58 dB
     - 9.73 dB
     - 0.42 dB / 0.27 dB

Every margin grew except the phase row's, which shrank by 0.020 deg. Stage 3 now holds
199 fF where the first cut held 300 fF, so the unequal wiring of the links between the
stages is a larger share of its capacitance. That cause was not isolated by a run of
its own.

Model against extraction
------------------------

The kit-aware model predicts 0.103 dB to 0.110 dB of imbalance where the extraction
measures 0.110 dB to 0.132 dB. The gap is largest at high_rc_cold (0.106 dB against
0.132 dB), and it is wider than for the first cut (about 0.01 dB), because the higher
stage-3 impedance makes the link wiring count for more. The model also reads the loss
0.37 dB low and the phase error 0.08 deg low. The model holds no link wiring and no
coupling between nodes, and it has the same parasitics on all four phases, so it
cannot see wiring that differs from one phase to the next. The extracted 0.132 dB
still sits inside the sizer's budget of 0.1504 dB and the row's 0.2 dB.

Mismatch draws
--------------

``tests/test_mismatch_draws.py`` measures 400 draws of each device in ngspice with the
kit's ``_mismatch`` sections, one deck of 400 instances per size, against a deck
without them. The figures below come from the run of commit d06b8a4. Each is relative
to the typical value of the same device, and the ``rppd`` figures include its ends.

.. list-table::
   :header-rows: 1

   * - device
     - seed
     - ngspice mean
     - ngspice sigma
     - predicted mean
     - predicted sigma
   * - rppd 2.5 um x 0.82 um
     - 1
     - +1.017%
     - 1.064%
     - +1.044%
     - 1.042%
   * - rppd 1.3 um x 1.56 um
     - 2
     - +0.794%
     - 1.075%
     - +0.863%
     - 1.148%
   * - rppd 0.8 um x 2.65 um
     - 3
     - +0.762%
     - 1.267%
     - +0.638%
     - 1.221%
   * - rppd 2.6 um x 0.78 um
     - 1
     - +1.031%
     - 1.062%
     - +1.058%
     - 1.041%
   * - cap_cmim 19.64 um
     - 1
     - +0.001%
     - 0.051%
     - 0
     - 0.051%
   * - cap_cmim 14.17 um
     - 2
     - -0.005%
     - 0.067%
     - 0
     - 0.071%
   * - cap_cmim 11.465 um
     - 3
     - +0.001%
     - 0.091%
     - 0
     - 0.087%

The test allows four standard errors on the mean and 15% on the sigma, and every size
passes. Note that the 2.6 um x 0.78 um resistor has about 1.04% where an area law of
1.5% over the square root of the area would give 0.79%.

``tests/test_mismatch_samples.py`` runs 40 ngspice mismatch samples (seeds 1 to 40) of
the sized netlist with the kit devices alone, in the ppf3 bench. In the run of commit
d06b8a4 their least IRR has a mean of 41.93 dBc, a standard deviation of 1.34 dB and a
least value of 38.94 dBc. The prediction for the same netlist (10,000 samples) has a
mean of 42.18 dBc, a spread of 1.38 dB and a 0.1th percentile of 37.14 dBc, so the two
means agree within 0.25 dB against the test's 1 dB.

What was not run
----------------

- The sizer was run for the default request, for the 2.4 GHz to 2.5 GHz band (two
  stages, netlist only) and for the tests' cases. No other band was drawn or signed off.
- Layouts of other stage counts are not built, so a 2- or 4-stage answer is not signed
  off.
- The sizer's optimiser is a local search from a fixed start. It is not shown to find
  the best poles or impedances, only a set that holds the budget.
- The crossed rppd and MIM corners are not part of the sign-off. They were run once
  outside it, in ``doc/ppf3_crossings.rst``.
