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
     - 2.339 GHz
     - 606.2 fF
     - 20.050 um
     - 112.2 ohm
     - 2.6 um x 0.815 um
     - 3.35 ohm
   * - 2
     - 1.421 GHz
     - 329.4 fF
     - 14.765 um
     - 340.2 ohm
     - 1.4 um x 1.555 um
     - 2.76 ohm
   * - 3
     - 0.848 GHz
     - 216.3 fF
     - 11.955 um
     - 867.6 ohm
     - 0.9 um x 2.745 um
     - 2.30 ohm

The pole is 1 / 2 pi R C at typical, 27 C, with R the whole branch as the extracted
netlist holds it: the ``rppd`` body, its postsim ends, Magic's contact cuts, both via
stacks and both ring wires. The highest pole goes first, and the impedance rises from
112 ohm to 868 ohm towards the output. Every ``rppd`` body is 2 um2 or more.

Compared with the first cut (``doc/ppf3_first_run.rst``), the poles sit closer
together (2.34 GHz to 0.85 GHz against 2.46 GHz to 0.81 GHz), and stages 2 and 3 carry
less capacitance and more resistance. The block is 155.97 um x 86.10 um. The sizer's
answer before the drawn links were in its model held 581.7 fF, 303.5 fF and 199.0 fF
in 13,014 um2, with the same poles within 1 MHz. The drawn wiring raises that answer's
predicted worst loss from 9.21 dB to 9.59 dB, and the capacitor step, with 4% more
capacitance, brings the new answer to 9.58 dB.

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
series resistance, every series element of the branch and the drawn wiring of each
node. The footprint (``layout.footprint_um``) is the outline that the layout generator
draws round the same devices, on the 5 nm grid.

The wiring is read from the layout generator's shapes once a round and held while
Nelder-Mead moves the poles or capacitors, because a drawing takes about 20 ms and a
round evaluates the model about a thousand times. Inside a round each stage's links
are spread equally over its four phases, so that the filter stays circulant and each
evaluation is two scalar ladders (see ``doc/ppf3_model.rst``). Every figure that the
sizer prints or judges comes from the model with each link on its own phase.

The capacitor step trades loss against area. A larger capacitor with a smaller
resistor drives the 100 fF loads harder, but it loads the 50 ohm source halves more,
and the plate and wiring capacitance grow with it. The loss therefore has a least
value at some capacitance. For the default band that minimum lies inside the
area limit (13,429 um2 of 25,000 um2, 9.58 dB at the worst corner). For low bands it
lies outside: a 0.3 GHz to 1 GHz filter needs four stages, and the loss is still
falling when the outline reaches 25,000 um2. The step therefore stops at the least
loss or at the area limit, whichever comes first. It does not stop at the least area
that holds the 12 dB row, because the stretch row asks for 10 dB, and the loss that
the model misses after extraction (0.05 dB to 0.07 dB in ``doc/ppf3_model.rst``) is
taken from that margin too.

The optimiser works with unsnapped devices. Snapping each MIM side to the grid and
each ``rppd`` to its 0.1 um width step can grow the outline by a few um2, so a design
pressed against the area limit used to come out at 25,001 um2 and be refused. After
snapping, every capacitor is now shrunk by 0.2% at a time, with the poles held, until
the drawn outline fits (at most 100 steps). A 0.3 GHz to 1 GHz request at 40 dBc now
gets a 4-stage answer of 24,999 um2. A request that still misses after that is refused
with the area that it reached, for example a 0.1 GHz to 0.3 GHz band into 500 fF loads:
``the best reached is 4 stages in 24999 um2: loss 13.085 dB at low_rc_hot is over 12 dB``.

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
An output folder that cannot be made or written is refused before the sizing starts.
With ``--json`` the standard output holds the JSON object alone, and whatever the
kit's PCell library prints goes to stderr. The sizer takes about 10 s for the default
band and about 30 s when it tries all four counts.

Run time
~~~~~~~~

Most of a sizing run is Nelder-Mead calling the model, and the 10,000 mismatch
samples. The model solves a circulant filter as two scalar ladders rather than by
nodes (``doc/ppf3_model.rst``). One run on the same 8-core machine, one command after
the other, on the working tree that became commit 5ef247f, timed
``diequad size --band 950M 2.15G`` as follows:

.. list-table::
   :header-rows: 1

   * - code
     - time
     - stage table
   * - commit 5aec7f6, before the drawn links and the sequence solve
     - 16.46 s
     - that of 5aec7f6
   * - this tree
     - 10.05 s
     - the one above
   * - this tree with the sequence solve switched off, every filter solved by nodes
     - 19.95 s
     - the same, digit for digit

The sequence solve halves the run (19.95 s against 10.05 s) and changes no drawn
value. Against commit 5aec7f6 the run is 1.64 times faster, although the model now
reads the drawn wiring of every stage.

Predicted figures
-----------------

For the default request the sizer prints these worst figures over the seven corners,
from the kit-aware model with the layout's parasitics and its drawn wiring. The stage
counts it tried reach 5.16 dB (one stage) and 0.74 dB (two stages) of imbalance.

.. list-table::
   :header-rows: 1

   * - filter
     - imbalance (dB)
     - phase error (deg)
     - least IRR (dBc)
     - loss (dB)
   * - sized, 3 stages
     - 0.110 at high_rc_hot
     - 0.006
     - 43.95
     - 9.58
   * - the paper's set, drawn here
     - 0.265 at high_rc_cold
     - 0.009
     - 36.35
     - 11.93

The paper's set (800 fF with 101, 135 and 204 ohm) holds 0.05 dB at typical but
misses the amplitude row at all four RC extremes, so it is printed for comparison only.

The mismatch prediction for the sized filter is a mean of 42.89 dBc, a 0.1th
percentile of 37.94 dBc and a worst sample of 36.30 dBc, so the 2 um2 floor holds the
30 dBc target. The samples merge each link's few ohms into its node, which keeps the
solve at one node a phase and stage. Over 2,000 samples of the same draws that changed
no sample's least IRR by more than 0.017 dB, and the 0.1th percentile by 0.003 dB.

Sign-off run
------------

The figures below come from ``signoff run signoff/ppf3.toml`` on commit 5ef247f, on
2026-12-22, with signoff 1.6c. DRC, LVS and rc extraction passed,
every row of the specification was met, the six planted faults were caught, and the
last line was ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance (dB)
     - phase error (deg)
     - least IRR (dBc)
     - loss at 1.5 GHz (dB)
   * - tt
     - 0.116
     - 0.132
     - 43.46
     - 9.53
   * - typ_cold
     - 0.114
     - 0.133
     - 43.65
     - 9.53
   * - typ_hot
     - 0.120
     - 0.133
     - 43.18
     - 9.53
   * - low_rc_cold
     - 0.110
     - 0.107
     - 43.92
     - 9.47
   * - low_rc_hot
     - 0.117
     - 0.107
     - 43.41
     - 9.46
   * - high_rc_cold
     - 0.136
     - 0.167
     - 42.01
     - 9.63
   * - high_rc_hot
     - 0.129
     - 0.168
     - 42.45
     - 9.63

In the 40 mismatch samples at tt the least IRR ranges from 39.65 dBc (sample 39) to
44.11 dBc, with a mean of 42.53 dBc and a sample standard deviation of 1.20 dB. Single
samples reached 0.162 dB of imbalance and 0.707 deg of phase error.

The margins below set this run beside the last signed-off layout of the earlier
sizing, whose model held no link wiring (the datasheet's run of commit 6f165fd, with
581.7 fF, 303.5 fF and 199.0 fF and the outputs already at the block edge).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - now
     - margin, now / before
   * - amplitude imbalance
     - 0.2 dB
     - 0.1355 dB
     - 0.0645 dB / 0.0641 dB
   * - phase error
     - 1.0 deg
     - 0.168 deg
     - 0.832 deg / 0.817 deg
   * - IRR, 40 mismatch samples
     - 30 dBc
     - 39.65 dBc
     - 9.65 dB / 9.21 dB
   * - insertion loss
     - 12 dB
     - 9.634 dB
     - 2.366 dB / 2.362 dB
   * - area
     - 25,000 um2
     - 13,429 um2
     - 11,571 um2 / 11,986 um2
   * - typical IRR (stretch)
     - 40 dBc
     - 43.46 dBc
     - 3.46 dB / 3.37 dB
   * - loss (stretch)
     - 10 dB
     - 9.634 dB
     - 0.366 dB / 0.362 dB

After extraction the new answer loses 9.634 dB against 9.638 dB, with 415 um2 more.
The phase error came out 0.015 deg lower, and that cause was not isolated by a run of
its own.

You get more samples from ``signoff sim`` with ``--samples``. The run
``signoff sim signoff/ppf3.toml ac --corner tt --samples 200 -j 3 --out build/mc200``
on commit c8e59da gave, for the earlier sized filter, a least IRR of 37.68 dBc
(sample 47) to 44.87 dBc, and one sample within 0.03 deg of the phase limit. It was
not run again for the filter of this page.

Model against extraction
------------------------

``doc/ppf3_model.rst`` sets the model beside this extraction and beside a second band's
at all seven corners, and takes the gaps apart. In short, the drawn links and wiring
brought the loss within 0.07 dB of the extraction, but the model still reads up to
0.03 dB of imbalance and 0.18 deg of phase error low, because it holds no coupling
between signal nets and no capacitance that differs between the I and Q outputs. The
extracted 0.136 dB sits inside the sizer's budget of 0.1504 dB and the row's 0.2 dB.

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
  stages, netlist only), for the low bands of "How the sizer works" and for the tests'
  cases. The 1.1 GHz to 2.5 GHz filter of ``make model-band2`` was drawn, extracted and
  run at the seven corners with ``signoff sim``, which is not a sign-off. No other band
  was drawn or signed off.
- Layouts of other stage counts are not built, so a 2- or 4-stage answer is not signed
  off.
- The sizer's optimiser is a local search from a fixed start. It is not shown to find
  the best poles or impedances, only a set that holds the budget.
- The crossed rppd and MIM corners are not part of the sign-off. They were run once
  outside it, in ``doc/ppf3_crossings.rst``.
