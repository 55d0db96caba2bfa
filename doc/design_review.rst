Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete cases
through it with the kit's models or a nodal model. Each finding below names the
case that failed, how it was fixed, and the test or run that now covers it. A second
review of the plan added the cases numbered S1 and on, a review of the changes
before the sizer added T1 to T3, and a review of the gm-C layout's plan added L1 to
L6. The row
``diequad:review:design_review_table`` stays in ``signoff/pending`` until every finding
names a test or run that exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - Stage-1 C(0) halved from 600 fF to 300 fF moves the worst amplitude imbalance
       only from 0.13 dB to 0.17 dB, so an entry expecting the amplitude row to fail
       would fail the faults check itself. Only the phase row crosses its limit, at
       the high-RC corners.
     - blocker
     - The fault's effect is computed at all seven corners before its entry is
       written. The entry names ``spec``, a second entry halves the capacitor in the
       layout only and expects ``lvs``, and a miss stays listed with its figures. The
       filter is not reshaped to expose the fault.
     - ``tests/test_faults.py`` computes the fault at the seven corners with the
       kit-aware model and its drawn links (1.050 deg and 1.075 deg at the high-RC
       corners, 0.145 dB at worst, for the sized block of ``doc/ppf3_sizing.rst``).
       The faults check of ``signoff run`` catches ``halved_i_capacitor`` on the
       phase row (1.219 deg and 1.245 deg after extraction, in the run that
       ``doc/ppf3_sizing.rst`` names) and ``halved_i_capacitor_layout`` on ``lvs``.
   * - R2
     - About 9 ohm per Via1 to Via4 cut was missing from the sizing model. Two
       six-cut stacks left out put the imbalance at 0.196 dB at high_rc_cold, and
       6 ohm in each capacitor branch costs 0.19 deg to 0.49 deg.
     - major
     - Each resistor is drawn with both via stacks and both ring wires, and the
       stage resistance includes them (``ResistorUnit.series_ohm``, 2.5 ohm to
       3.4 ohm per branch). Every R-C node is formed on the capacitor's top plate,
       so the stacks sit in the resistor branch.
     - ``tests/test_design.py`` holds each stage within 0.5% of its target with the
       stacks included. The signoff run in ``doc/ppf3_first_run.rst`` gives 0.141 dB
       and 0.066 deg worst over the seven corners after rc extraction. The
       kit-aware model (``diequad.ppf.model.kit_stages``) carries the stacks, wires
       and contact cuts in the resistor branch and each link between stages phase
       by phase (``tests/test_wiring.py`` holds one link to a hand calculation).
       ``doc/ppf3_model.rst`` compares it with the extraction of the sized block and
       of a second band at the seven corners.
   * - R3
     - A self-biased ``sg13_lv`` inverter keeps 0.21 of its typical gm at ss, 1.08 V,
       -40 C and draws 3.4 times its typical current at ff, 1.32 V, 120 C, so an
       untuned gm-C filter falls to 0.6 GHz at slow-cold.
     - major
     - slow_cold and fast_hot are locked corners of ``gmc_lpf``. The transconductors
       run from a supply tuned by a replica locked to an ``rppd`` conductance.
     - The spread is measured in the inverter study (``doc/gmc_inverter_study.rst``,
       ``make inverter-study`` on commit ee59eda). The review's inverter keeps 0.52
       and 0.22 of its typical gm at ``slow`` and ``slow_cold`` and draws 3.4 times
       its typical current at ``fast_hot``, and ``tests/test_inverter.py`` holds the
       tables to ngspice at every corner. The drawn filter's supply loop
       (``doc/gmc_lpf.rst``) locks at ``tt``, ``fast`` and ``fast_hot`` and
       saturates at the slow corners. ``tests/test_gmc_lpf.py`` holds its predicted
       supply and current to ngspice at all five corners, its phase margin above
       45 deg and its start-up, and ``signoff/gmc_lpf.toml`` measures every row at
       the five corners. ``make gmc-crossings`` records the crossed corners, two of
       which miss the ripple row (row ``diequad:gmc_lpf:crossings``).
   * - R4
     - A second-order low-pass that holds 0.5 dB of ripple to 2.15 GHz has its -3 dB
       point at 3.11 GHz or above. The planned response gave 0.70 dB of ripple.
     - major
     - The response is chosen from the ripple row at the weakest corner, with the
       -3 dB point at 3.2 GHz or more there.
     - ``tests/test_study.py`` holds the least f0 that meets the ripple row, 2.647 GHz
       at Q 0.864 with the -3 dB point at 3.113 GHz, and the ripple formula by hand.
       The drawn filter takes the Q that peaks 0.3 dB and sets f0 at ``tt`` 12.1%
       above the least f0 at that Q, for the reference's rise at ``wcs`` and 120 C
       (``doc/gmc_lpf.rst``). ``tests/test_gmc_lpf.py`` holds that target by hand,
       and the ac bench on the schematic reads 0.32 dB, 0.37 dB and 0.23 dB of ripple
       at ``tt``, ``fast`` and ``fast_hot``. ``slow`` and ``slow_cold`` miss, out of
       reach after three recorded attempts (row ``diequad:gmc_lpf:design``).
   * - R5
     - xschem printed "Symbol not found", wrote "IS MISSING" into the netlist and
       exited 0, so a check on the exit code passes a broken symbol.
     - major
     - The symbol test uses the project's own rcfile (``views/xschemrc``) with
       PDK=ihp-sg13g2 and an empty HOME, fails on "not found", "IS MISSING" or an
       init error whatever xschem's exit status, and checks the seven pins of the
       netlisted instance in order.
     - ``tests/test_symbol.py`` (run by ``make test``) netlists
       ``tests/cases/ppf3_symbol_tb.sch`` with xschem in batch mode and reproduces
       the failing case: with the symbol off the library path xschem exits 0 and
       writes "IS MISSING", and the check fails. ``make check-symbol`` runs the same
       check (``doc/ppf3_views.rst``).
   * - R6
     - With the quads nested on one centre, IN_P and IN_N crossed the later stages.
       1 fF from IN_P to the stage-3 I_P node alone gives 0.158 dB.
     - minor
     - The three quads stand side by side in signal order. IN_P enters stage 1 from
       the bottom edge and IN_N from the top edge, and no wire passes over or under
       a capacitor plate of another node. IN_N crosses one TopMetal2 link between
       stage 1 and stage 2 at right angles. The TopMetal2 outputs I_P and Q_P cross
       one TopMetal1 link between stage 2 and stage 3 each, at right angles, on
       their way to the block edge (``doc/ppf3_views.rst``).
     - ``diequad check-layout``, run by ``make test``, fails any metal of another
       net over or under a capacitor plate, and ``tests/test_check.py`` runs IN_P
       under a stage-3 capacitor on Metal4 to show it. The coupling that remains is
       in the extracted netlist of every sign-off run (``doc/ppf3_sizing.rst``).
   * - R7
     - The area budget held 8,000 um2, but a trial placement with the kit's PCells
       came to 17,876 um2 before routing.
     - minor
     - The budget holds 18,000 um2 against the 25,000 um2 limit.
     - The signoff run measures 13,945 um2 for the first cut
       (``doc/ppf3_first_run.rst``) and 13,429 um2 for the sized block
       (``doc/ppf3_sizing.rst``). The sizer counts the drawn footprint on the grid
       (``layout.footprint_um``) and backs its capacitors off until the snapped
       outline fits. ``tests/test_sizing.py`` holds the footprint equal to the
       drawn outline, reads back the GDS of a 3-stage answer pressed against the
       limit (24,999 um2, within 1 um2 of the prediction), sizes a 0.3 GHz to 1 GHz
       band that was refused at 25,001 um2, and keeps a load that no design fits
       refused with the area it reached.
   * - R8
     - The plan expected ``cap_cmim`` to vary only with mm_ok=1, but the mismatch
       library sets mm_ok=1 by default, and the resistor's sigma count is drawn from
       gauss(1, 1, 1), so samples sit about one sigma above typical.
     - minor
     - No 'tool:' row was needed. Both draws are active in the 40 mismatch samples,
       and every ``rppd`` body is 2 um2 or more.
     - ``tests/test_mismatch_draws.py`` measures 400 draws of every ``rppd`` and
       ``cap_cmim`` size of the sized block in ngspice and holds their mean and
       sigma to the ones the mismatch prediction uses. The figures are recorded in
       ``doc/ppf3_sizing.rst``.
   * - R9
     - The next release's three parts stand on the pending list, so the list cannot
       be empty after use cases 1 to 3.
     - major
     - No fix. The list holds every part not yet built, so the first release waits
       for those parts or for three recorded attempts that show them out of reach.
     - ``signoff/pending``, printed by every CI run.
   * - S1
     - ``gmc_lpf`` drives the inverters from a source whose common mode is VDD/2 while
       the tuned supply sits lower. At tt, 27 C, with a 0.85 V tuned supply, an
       inverter of 2 um and 4 um (L 0.13 um) balances at 0.43 V. Its input held at
       0.60 V leaves the PMOS at 0.05 uA while the NMOS sinks 38 uA, and the gm
       becomes 400 uS, almost all NMOS, against 141 uS at balance. The replica's gm
       then no longer sets the cut-off.
     - major
     - The case holds for the plan. The inverters must take their input common mode
       from the tuned supply: inputs AC-coupled with a corner below 1 MHz and biased
       from a self-biased inverter on the tuned supply, or both rails regulated
       symmetrically about VDD/2.
     - The drawn filter couples its inputs through 18 um MIM capacitors and biases
       the input transconductor's gates through ``rppd`` of 0.5 um by 1100 um from a
       diode-connected inverter on the tuned supply (``doc/gmc_lpf.rst``). Its nodal
       prediction, which holds that coupling, agrees with the ac bench in
       ``tests/test_gmc_lpf.py``, and the start-up test checks that the gates reach
       their operating point. The case was run once outside CI with the deck
       ``tests/cases/gmc_input_cm.sp`` (mos_tt, 27 C).
   * - T1
     - Every integrating node of the gm-C filter carries at least its driver's
       output and the next inverter's input, so f0 can be no higher than
       gm / 2 pi (Cin + Cout) of the inverter. A supply tuned so that every corner
       has the slow-cold gm holds that bound near 2.46 GHz to 2.91 GHz, where the
       ripple row needs f0 near 2.66 GHz before the load is counted.
     - major
     - The transconductors run from VDD less only the dropout of a tuning loop. A
       loop may lower the supply only where a corner has speed to spare, with its
       lock point set for the typical response and saturating at VDD at the slow
       corners.
     - The inverter study (``doc/gmc_inverter_study.rst``, ``make inverter-study`` on
       commit ee59eda) gives the bound at every corner and supply, and
       ``tests/test_inverter.py`` holds it to ngspice (10.42 GHz and 2.50 GHz for the
       review's inverter). The study's biquad, checked against a transistor-level
       run in ``tests/test_study.py``, puts the ripple row's f0 out of reach at
       ``slow`` and ``slow_cold`` at any width. The drawn filter's loop lowers
       ``VDDF`` to 0.891 V at ``fast_hot`` and leaves it within 9 mV of VDD at the slow
       corners (``doc/gmc_lpf.rst``), and ``tests/test_gmc_lpf.py`` holds its f0 below
       the bound at every corner (31% to 32% of it).
   * - T2
     - A planned ``make mc-score`` target would rerun the signed-off bench over
       mismatch samples and judge them, which is what ``signoff`` already does.
     - major
     - The target is dropped from the plan. You run more samples with
       ``signoff sim --samples``.
     - No such target exists in the ``Makefile``, and the planted faults are
       ``[[fault]]`` entries that ``signoff run`` judges. A run of 200 samples with
       ``signoff sim --samples 200`` is recorded in ``doc/ppf3_sizing.rst``.
   * - T3
     - A body sized so that the first percentile of the IRR just holds the target
       lets 40 of 40 samples hold with a probability of only 0.67. The kit's
       resistor sigma also has width and length terms, so a 2.6 um x 0.78 um
       ``rppd`` has about 1.04% where the area law gives 0.79%.
     - minor
     - The sizer draws 10,000 samples with each resistor's sigma from the kit's
       own terms and grows the bodies until the 0.1th percentile of the IRR holds
       the mismatch target.
     - ``tests/test_mismatch_draws.py`` holds the draws to ngspice,
       ``tests/test_mismatch_samples.py`` holds the predicted mean IRR within 1 dB
       of 40 ngspice samples, and ``tests/test_sizing.py`` grows the bodies for a
       target 0.3 dB above what 2 um2 gives. Figures in ``doc/ppf3_sizing.rst``.
   * - L1
     - With the error amplifier's sense gate tied to VSS the filter is dead, yet
       ``startup_settle`` and ``supply_current_held`` pass, because the start-up
       bench compares the end of its transient with the same circuit's operating
       point.
     - major
     - Each fault is one fixed patch named on one row of the ac bench. The own row
       ``lock_error`` holds LOCK_OUT within 5 mV of LOCK_CM at tt, fast and fast_hot,
       and the sense gate on VSS is named on it.
     - ``signoff run signoff/gmc_lpf.toml`` catches ``sense_gate_vss`` on
       ``lock_error`` and ``damping_removed`` on ``ripple_held`` (faults 2 of 2,
       ``doc/gmc_lpf_layout.rst``). ``tests/test_gmc_lpf.py`` simulates both on the
       schematic at the five corners.
   * - L2
     - On a netlist with a device a finger the start-up bench took 155 s a corner,
       which a gm-C budget of 5 minutes ignored.
     - major
     - The start-up row runs at tt and the two extremes, the faults are named on ac
       rows, and two counts of the benches were cut (the start-up bench's output
       step, the -3 dB sweep's points a decade).
     - Measured times in ``doc/gmc_lpf_layout.rst`` and the README: the gm-C sign-off
       with its faults took 5 min 16 s on 8 cores.
   * - L3
     - The locked pending list held no ``gmc_lpf`` row, so a row missed after
       extraction would end in SIGNOFF FAIL.
     - major
     - The locked list holds ``gmc_lpf:*``.
     - ``gmc_lpf:spec:cutoff_held`` is listed with its figure (2.39 GHz at slow)
       and three recorded attempts in ``doc/gmc_lpf_layout.rst``; ``signoff lock``
       passes.
   * - L4
     - Sides mirrored about a vertical line put IN_N on the right edge and both
       outputs on the centre line.
     - minor
     - The sides are mirrored about a horizontal axis, the signal runs left to
       right, and the loop sits at the left end on the axis.
     - ``diequad.gmc.layout`` draws that floorplan (``doc/gmc_lpf_layout.rst``), and
       ``tests/test_gmc_layout.py`` checks the ports' labels.
   * - L5
     - The benches probe inner nets that no top-cell label reaches under a layout
       fault, and an unlabelled probe is an ngspice error, not a catch.
     - minor
     - VDDF, PASS_GATE, LOCK_OUT, LOCK_CM, N1_P, N1_N, GATE_P and GATE_N are labelled
       on metal in the top cell.
     - ``tests/test_gmc_layout.py`` checks each label on its own net's metal, and
       both faults were caught through them.
   * - L6
     - Every finger a device of its own with the model's default diffusion for a
       lone finger gives -3 dB at 2.81 GHz against 3.57 GHz on the schematic.
     - major
     - One multi-finger group was extracted on a probe before the block was drawn.
     - The probe in ``doc/gmc_lpf_layout.rst`` (``make gmc-group-probe``) shows the
       extraction writing exactly the schematic's diffusion, and
       ``tests/test_gmc_group_probe.py`` holds the schematic group's Cgg and Cdd to
       the tables' folded columns within 5%.
