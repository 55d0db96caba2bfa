ppf3 hand-over views
====================

The mixer team takes ``ppf3`` as four views beside its GDS: an xschem symbol, a LEF
abstract, a Verilog-A model and a datasheet. Each is generated from the same sized
design as the layout, rebuilt by ``make test`` and read back by the tool it is meant
for.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - made by
     - read back by
   * - xschem symbol
     - ``views/ppf3.sym``
     - ``diequad ppf3`` (``build/ppf3/ppf3.sym``)
     - xschem in batch mode, ``tests/test_symbol.py`` and ``make check-symbol``
   * - LEF abstract
     - ``views/ppf3.lef``
     - ``diequad ppf3`` (``build/ppf3/ppf3.lef``)
     - ``signoff``'s lef check, and OpenROAD in ``tests/test_lef.py``
   * - Verilog-A model
     - ``views/ppf3.va``
     - ``make ppf3-va`` (``build/ppf3/ppf3.va``)
     - OpenVAF and ngspice in ``tests/test_veriloga.py``
   * - datasheet
     - ``doc/ppf3_datasheet.md``
     - ``make datasheet``, from a ``signoff run``
     - ``make datasheet-check``

``signoff run signoff/ppf3.toml`` holds each committed symbol, LEF and model equal to
the one just built (its ``rebuilt`` check), so a change to the generator or to the
layout fails CI until you commit the new views. ``make ppf3-model`` refits and copies
the model, and you copy ``build/ppf3/ppf3.lef`` and ``build/ppf3/ppf3.sym`` into
``views/`` yourself.

Pins
----

Every signal pin reaches the edge of the outline, so the top level routes to it from
outside. The outline starts at the origin and measures 155.97 um x 86.10 um. The
table gives the pin shapes of the LEF, which are the last 2 um of each feed.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - metal
     - edge
     - x (um)
   * - IN_P
     - input
     - Metal5
     - bottom
     - 11.125 to 14.125
   * - IN_N
     - input
     - Metal5
     - top
     - 50.975 to 53.975
   * - I_P
     - output
     - TopMetal2
     - top
     - 125.255 to 127.255
   * - Q_N
     - output
     - TopMetal2
     - top
     - 148.820 to 150.820
   * - Q_P
     - output
     - TopMetal2
     - bottom
     - 125.255 to 127.255
   * - I_N
     - output
     - TopMetal2
     - bottom
     - 148.820 to 150.820
   * - VSS
     - ground
     - Metal1
     - all four
     - the 1.5 um ring round the block

The inputs are the Metal5 feeds onto the stage-1 bottom plates. Each output leaves
its stage-3 top plate through two TopVia2 cuts at the plate's outer corner and runs
2 um wide on TopMetal2 to the nearer edge, so all four output wires have the same
length. I_P and Q_P cross one TopMetal1 link from stage 2 to stage 3 each at right
angles, and Q_N and I_N run beside the TopMetal1 link that lands on their own
capacitor. The extra wiring and coupling cost little against the limits:

.. list-table::
   :header-rows: 1

   * - row
     - outputs on the plates (e68b19e)
     - outputs at the edge (6f165fd)
     - resized with the links in the model (5ef247f)
     - limit
   * - amplitude imbalance
     - 0.1323 dB (high_rc_cold)
     - 0.1359 dB (high_rc_cold)
     - 0.1355 dB (high_rc_cold)
     - 0.2 dB
   * - phase error
     - 0.0860 deg (high_rc_hot)
     - 0.1830 deg (high_rc_hot)
     - 0.1684 deg (high_rc_hot)
     - 1 deg
   * - least IRR, 40 mismatch samples
     - 38.94 dBc (sample 19)
     - 39.21 dBc (sample 10)
     - 39.65 dBc (sample 39)
     - 30 dBc
   * - loss at 1.5 GHz
     - 9.583 dB (high_rc_hot)
     - 9.638 dB (high_rc_hot)
     - 9.634 dB (high_rc_hot)
     - 12 dB

Every column comes from ``signoff run signoff/ppf3.toml`` (SIGNOFF PASS), the first on
commit e68b19e before the outputs reached the edge, the last on commit 5ef247f with
the filter of ``doc/ppf3_sizing.rst``. The phase error doubled
when the outputs reached the edge, but it stays far inside its row.

LEF abstract
------------

``views/ppf3.lef`` is a ``CLASS BLOCK`` macro with ``ORIGIN 0 0``, the outline as
its ``SIZE``, and the seven pins in port order with their shapes on their own metals
(``diequad.views.lef``). Its ``OBS`` covers the whole outline on every routing layer
from Metal1 to TopMetal2, apart from the pin shapes. This keeps the top-level router
off the block entirely, because a route over a capacitor plate couples into one phase
(design review R6), and it covers all the block's own metal. The writer refuses a
missing or extra pin, a pin on a via layer, a pin that stops short of the edge or
passes it, and an outline that does not start at the origin.

``tests/test_lef.py`` reads the committed view into OpenROAD with the kit's
``sg13g2_tech.lef`` and checks that OpenROAD holds one ``BLOCK`` of the LEF's size,
the seven pins with their directions, uses and metals, every pin shape on the
outline, and no warning or error. It also checks the obstruction areas of a small
block against a hand calculation.

xschem symbol
-------------

The symbol is a box with the inputs on the left, I_P, I_N, Q_P and Q_N on the right
and VSS at the bottom. It is a ``type=subcircuit`` symbol with
``format="@name @pinlist @symname"``, and xschem writes each instance as
``x1 <nets> ppf3`` with the nets in the port order of the netlist. xschem 3.4.7 orders
the pins by ``sim_pinnumber``, so every pin carries it as well as ``pinnumber``.

Start xschem with the project's rcfile, which puts ``views/``, xschem's own devices
and the kit's libraries on ``XSCHEM_LIBRARY_PATH``:

.. code-block:: sh

   export PDK_ROOT=/path/to/pdks    # the folder that holds ihp-sg13g2
   xschem --rcfile views/xschemrc mixer_tb.sch

The rcfile sets the kit (ihp-sg13g2) itself and takes only ``PDK_ROOT`` from the
environment, because the ``PDK`` variable of your shell may name another kit. It stops
with an error when ``PDK_ROOT`` is not set or the kit has no ``sg13g2_pr`` and
``sg13g2_stdcells`` libraries. With your own rcfile, append the ``views`` folder to
``XSCHEM_LIBRARY_PATH``.

The symbol has no schematic behind it. Its ``spice_sym_def`` holds only a comment, so
xschem writes no empty ``.subckt ppf3`` that would shadow the real filter. Your top
level must include the filter in a code block, either the netlist
(``.include /path/to/build/ppf3/ppf3.spice``) or the Verilog-A wrapper below. If you
forget it, ngspice stops with ``Error: unknown subckt: x1 ... ppf3`` instead of
simulating an empty filter. Every netlist of the symbol makes xschem print
``has_included_subcircuit: ppf3: no matching .subckt found in spice_sym_def. Ignore``,
which is expected. With a display, xschem's ``xschem.tcl`` also shows that line in an
alert window. That was read in the source and not tried, since this machine has no
display.

xschem exits 0 when a symbol is missing, after printing ``Symbol not found`` and
writing ``x1 - ppf3 IS MISSING !!!!`` into the netlist (design review R5). The check,
``diequad check-symbol SCHEMATIC``, therefore runs xschem in batch mode (``-q -x -r -n -s``)
with ``views/xschemrc``, an empty ``HOME`` and a 60 s limit, and fails with a one-line
reason when:

* xschem is missing or runs out of time,
* its output or the netlist holds ``not found``, ``IS MISSING`` or an error line
  (an rcfile that stops gives ``Tcl_AppInit() error``), whatever the exit status,
* the exit status is not 0, or the netlist is missing or stops before ``.end``,
* the netlist has no ``x1`` line, more than one, or an ``x1`` that is no ppf3,
* the nets of ``x1`` are not the testbench's seven nets in port order,
* the netlist holds a ``.subckt ppf3`` line,
* the pins of the ``ppf3.sym`` that xschem resolved are not the ports in port order
  by ``sim_pinnumber``, or that file is not the one given with ``--symbol``.

It exits 0 and prints the nets of ``x1``, or 1 with the reason. ``make check-symbol``
runs it on ``tests/cases/ppf3_symbol_tb.sch``, which places the
symbol with nets ``in_p_net`` to ``vss_net`` and loads the outputs with kit ``rppd`` and
``cap_cmim`` devices. ``tests/test_symbol.py`` reproduces the exit status of 0 with the
symbol off the path, and fails the check on the made-up kit nokit, on swapped and
missing pins, on garbled netlists and symbol files, and without xschem. It also runs
the testbench netlist in ngspice at 1.5 GHz: with the first-cut netlist included the
I and Q outputs come out equal and in quadrature, and without it ngspice stops on the
unknown subcircuit.

Verilog-A model
---------------

``views/ppf3.va`` is a compact model for system simulation. It keeps the schematic's
topology, four resistors and four capacitors a stage with the stage-1 centre node on
VSS, and adds the two kinds of element that the extracted layout needs:

.. list-table::
   :header-rows: 1

   * - element
     - parameters
     - joins
   * - resistor of branch ki (stage k, phase i)
     - ``r10`` to ``r33``
     - the stage input a(i) to its output b(i)
   * - capacitor of branch ki
     - ``c10`` to ``c33``
     - the plate node ``sk_ci`` to the next phase's input a(i+1)
   * - series resistor of each capacitor
     - ``rc10`` to ``rc33``
     - b(i) to the plate node ``sk_ci``
   * - shunt capacitor to VSS
     - ``csh_in_p``, ``csh_in_n``, ``csh_s1_b1``, ``csh_s1_b3``, ``csh_s2_b0`` to
       ``csh_s2_b3``, ``csh_i_p`` to ``csh_q_n``
     - each signal node to VSS

The shunts carry the rppd body, MIM bottom-plate and wiring capacitance to the
substrate, and the series resistors the wiring between each MIM and its node. Nodes
``s1_b0`` and ``s1_b2`` have no shunt, because ``c10`` and ``c12`` already go to VSS
and the fit cannot tell a shunt there from them.

``make ppf3-va`` extracts the layout with ``signoff extract signoff/ppf3.toml ppf3``
and runs ``diequad ppf3-model``. That takes start values from the extraction's
``rppd`` and ``cap_cmim`` devices through the kit's formulas, runs one ngspice ``.ac``
of the extracted netlist at res_typ, cap_typ and 27 C with the bench's 50 ohm sources
and 100 fF loads, from 0.1 GHz to 10 GHz at 25 points a decade, and fits all
parameters by least squares (``scipy.optimize.least_squares``) to the complex voltages
of all 14 signal nodes. Each residual is scaled so that 0.1 dB and 0.5 deg weigh the
same. Values are written to six significant digits, and the header names the
extraction by its sha256. One netlist gives the same file as long as the arithmetic
does not change. The series resistors and some shunts are weakly determined, so when
the nodal solver was shared with the sizing model (summing the same admittances in
another order), the sixth digit of eight of them moved and the fit figures did not.
The ``rebuilt`` check of sign-off then fails until you run ``make ppf3-model`` again.
``tests/test_veriloga.py`` refits without the series resistors, without the shunts
and without both, and the worst output then misses by 0.91 deg, 1.53 deg, and 4.05 deg
with 0.37 dB.

``diequad ppf3-model --check`` compiles the model with OpenVAF, runs it and the
extracted netlist in ngspice over the same 51 points from 0.1 GHz to 10 GHz, and
exits 1 when any output misses 0.1 dB or 0.5 deg. ``make ppf3-model`` on the working
tree that became commit 5ef247f printed, as the model minus the extraction:

.. list-table::
   :header-rows: 1

   * - output
     - worst magnitude
     - worst phase
   * - I_P
     - +0.0037 dB at 10 GHz
     - -0.0961 deg at 10 GHz
   * - Q_P
     - -0.0019 dB at 4.786 GHz
     - +0.0146 deg at 0.832 GHz
   * - I_N
     - +0.0051 dB at 10 GHz
     - +0.0095 deg at 0.398 GHz
   * - Q_N
     - +0.0027 dB at 10 GHz
     - -0.0138 deg at 0.575 GHz

``tests/test_veriloga.py`` makes the same comparison in CI and prints these figures.

Using the model
~~~~~~~~~~~~~~~

Compile it for a generic CPU and load it like the kit's own modules, with a line in
the ``.spiceinit`` of the simulation folder:

.. code-block:: none

   openvaf --target_cpu generic -o ppf3.osdi views/ppf3.va
   osdi /path/to/ppf3.osdi

A bench that calls the block as a subcircuit takes the model through a wrapper:

.. code-block:: none

   .subckt ppf3 IN_P IN_N I_P I_N Q_P Q_N VSS
   nppf3 IN_P IN_N I_P I_N Q_P Q_N VSS ppf3_model
   .model ppf3_model ppf3
   .ends ppf3

You can override any parameter on the ``.model`` line (``c20=3.1e-13``). In xschem,
include the wrapper in the code block where the netlist would go. The schematic needs
no ``pre_osdi`` line.

Where it stops being valid
~~~~~~~~~~~~~~~~~~~~~~~~~~

- It was fitted and compared from 0.1 GHz to 10 GHz only.
- The values hold at res_typ, cap_typ and 27 C. The model has no corner parameters
  and no temperature terms, so ``.temp`` does not move it. Use the extracted netlist
  with the kit's corner libraries at other corners.
- The differences between the phases are the drawn layout's. Random mismatch is not
  in the model, so take image rejection under mismatch from the sign-off samples.
- The resistors carry no noise. Use the extracted netlist for noise.
- Every element is linear. Voltage coefficients and self-heating of the devices are
  not modelled.
- Only the bench's 50 ohm sources and 100 fF loads were compared. The topology is the
  physical one, so other terminations should be close, but they were not run.
- The model has no substrate terminal, and the substrate capacitance is lumped to
  VSS.

Datasheet
---------

``doc/ppf3_datasheet.md`` is written by ``diequad datasheet`` from the ``spec/table.md``
and ``spec/values.csv`` of a ``signoff run signoff/ppf3.toml``, the curve files that
``benches/ppf3_ac.sp`` writes into every corner's run folder (``ppf3_ac_curves.txt``)
and ``views/ppf3.lef``. It gives the pins with their metals and edges, the conditions
and corners, every row with its limit, worst value and corner, the mismatch spread of
the IRR row, the area, and plots of amplitude imbalance and phase error against
frequency at all seven corners. Its first lines name the run. The generator refuses
a missing or garbled table, values file, curve file or LEF, and a table that disagrees
with the values or with the locked limits, and then writes nothing.

After a sign-off run, ``make datasheet`` rewrites the committed datasheet and names
the run by the commit at ``HEAD`` (set ``DATASHEET_RUN`` when that is not the run's
commit). ``make test`` rebuilds it from its own sign-off run into ``build/datasheet``
and fails unless the committed text, apart from the line that names the run, and the
plots are equal to it.
