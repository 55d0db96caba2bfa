# diequad

diequad turns an IF band and an image-rejection target into RC polyphase filters
that are sized, drawn and signed off on the IHP SG13G2 process kit. Its central block
is `ppf3`, a 3-stage castle-wall polyphase filter for the 0.95 GHz to 2.15 GHz IF of a
Ka-band image-rejection mixer pair, built from `rppd` resistors and `cap_cmim`
capacitors. The tool writes the SPICE netlist, and the GDS through `klayout.db` with
the kit's SG13_dev PCells, from typed Python source. A second block, `gmc_lpf`, is an
inverter-based gm-C second-order low-pass for the IF output, with a supply loop that
locks its transconductors to an `rppd` reference. It is sized from gm/ID tables that
the tool sweeps itself, and its schematic is signed off until its layout comes in the
next release.

## Commands

Each command sets up its own virtual environment in `.venv` on first use.

| command | what it does |
|---|---|
| `make ppf3` | sizes the default 0.95 GHz to 2.15 GHz filter (40 dBc at every corner, 100 ohm source, 100 fF loads), builds it into `build/ppf3/` (netlist, GDS, LEF and xschem symbol) and prints its stage values (10.7 s with `time make ppf3` on the working tree that became commit 5ef247f, 8 cores, venv already made) |
| `make views` | builds everything that a sign-off of either block reads: `ppf3` with its Verilog-A model `build/ppf3/ppf3.va`, and `gmc_lpf` with its schematic, GDS, LEF and symbol. Run it before `signoff run signoff/ppf3.toml` or `signoff run signoff/gmc_lpf.toml`, because `make ppf3` alone leaves out the model and the `rebuilt` check then fails |
| `make signoff` | runs `make views`, then `signoff run` on `signoff/ppf3.toml` and `signoff/gmc_lpf.toml`, and holds each committed datasheet to one rebuilt from these runs, ppf3's byte for byte and gmc_lpf's number by number (part of `make test`) |
| `make test` | rebuilds every layout and netlist, runs pytest across the machine's cores (pytest-xdist), mypy and the layout check, runs `signoff run` on every configuration, and prints `signoff/pending` |
| `make ppf3-model` | extracts the built `ppf3`, refits the Verilog-A model `views/ppf3.va` to it and checks it in ngspice (about 35 s; `make ppf3-va`, part of `make test`, writes `build/ppf3/ppf3.va` only, see `doc/ppf3_views.rst`) |
| `make check-symbol` | netlists the symbol testbenches of `ppf3` and `gmc_lpf` in xschem batch mode and prints the nets of each placed cell |
| `make datasheet` | rewrites `doc/ppf3_datasheet.md` and its plots from the last `signoff run signoff/ppf3.toml`; `make test` rebuilds it and holds the committed one equal |
| `make gmc-datasheet` | rewrites `doc/gmc_lpf_datasheet.md` and its plots from the last `signoff run signoff/gmc_lpf.toml`; `make test` rebuilds it and holds the committed one to it number by number |
| `make check-layout` | builds `ppf3` and measures its R-C path lengths, via counts and ground strap from the GDS (see `doc/ppf3_layout_check.rst`) |
| `make crossings` | runs the ac bench on the extracted `ppf3` at typical and at the six crossed rppd and MIM corners of `benches/ppf3_crossings.toml` (about 25 s, never run by CI, see `doc/ppf3_crossings.rst`) |
| `make gmc_inv` | writes the inverter transconductor cell `build/gmc_lpf/gmc_inv.spice`, sized from the gm/ID tables (part of `make test`) |
| `make gmc_lpf` | sizes the gm-C low-pass and its supply loop with the committed extracted wiring, prints the predicted figures at every corner and writes the schematic, layout, LEF and xschem symbol into `build/gmc_lpf/` (about 15 s, part of `make test`, see `doc/gmc_lpf.rst` and `doc/gmc_lpf_layout.rst`) |
| `make gmc-probe-signoff` | draws the two probe cells of the 1100 um input bias rppd, bent and in straight pieces, runs DRC, LVS and extraction on them and measures their resistance (never run by CI) |
| `make gmc-group-probe` | draws one gm-C inverter group as the block does, extracts it and prints its capacitances beside the schematic's and the tables' (never run by CI) |
| `make model-table` | sizes the default band again and prints the model's figures beside those of the last `signoff run signoff/ppf3.toml` at the seven corners (never run by CI, see `doc/ppf3_model.rst`) |
| `make model-band2` | sizes, draws and extracts a 1.1 GHz to 2.5 GHz filter into `build/ppf3_band2/`, runs `benches/ppf3_band2_ac.sp` on it at the seven corners and prints the same table (never run by CI) |
| `make gmc-crossings` | runs both `gmc_lpf` benches on the rc extraction at the six crossed corners of `benches/gmc_lpf_crossings.toml` (about 10 min on 8 cores, never run by CI, see `doc/gmc_lpf_layout.rst`) |
| `make gmid` | sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice at the five gm-C corners and rewrites the committed tables in `src/diequad/gmc/tables/` (about 10 s on 8 cores); `make test` checks that the committed tables are what the sweep writes |
| `make inverter-study` | prints the inverter study of `doc/gmc_inverter_study.rst` and keeps it in `build/inverter_study.txt` (never run by CI) |

`.ci/run` calls `make test` after checking that the tools below are on the machine.
On a clean clone of commit a087fda with an empty HOME it took 8 min 59 s on 8 cores
(41 min 10 s of CPU time, so about 21 minutes of work for each of 2 cores):

| step of `make test` | measured on 8 cores |
|---|---|
| pytest across the cores | 94 s (685 passed, 4 listed misses) |
| `signoff run signoff/ppf3.toml`, 6 faults | about 1.5 min |
| `signoff run signoff/gmc_lpf.toml` on the rc extraction, 2 faults | about 5.5 min (spec 243 s, faults 85 s) |

The package also installs the `diequad` command in `.venv/bin`.

| command | what it does |
|---|---|
| `diequad ppf3` | what `make ppf3` runs: the sizer's answer for the default band and targets, built |
| `diequad size --band F_LOW F_HIGH` | sizes a filter for a band and prints its stage table, the figures that the kit-aware model predicts at the locked corners, and the mismatch prediction (see `doc/ppf3_sizing.rst` for the options) |
| `diequad irr --amp-db A --phase-deg P` | the image-rejection ratio for those I/Q errors, with `--lo-amp-db` and `--lo-phase-deg` for LO errors |
| `diequad irr --target T` | the largest amplitude error and the largest phase error that still give T dBc |
| `diequad bandwidths` | the ideal 1- to 4-stage bandwidths for 0.2 dB and 1 deg, beside the paper's (about 30 s) |
| `diequad gmid` | what `make gmid` runs: the gm/ID sweeps, one ngspice run folder a device, corner and length |
| `diequad inverter` | an inverter's trip point, gm, current, capacitances and speed bound at every gm-C corner from the tables (`--wn 2u --wp 4u --single` for the design review's inverter, `--gm 6m` to size one, `--simulate` to run ngspice beside them, `--out DIR` to write `gmc_inv.spice`) |
| `diequad inverter-study` | the whole inverter study with its ngspice runs (`--no-simulate` for the table figures alone) |
| `diequad gmc-lpf` | what `make gmc_lpf` runs (`--simulate` to run the ac bench in ngspice at every corner beside the prediction, `--load` for another capacitor on each output than 100 fF, `--scale`, `--f0`, `--length` and `--pass-width` for other choices, `--no-wiring` to size on the schematic alone, `--no-layout` to write the schematic alone) |
| `diequad gmc-wiring` | reads each filter node's wiring from an extracted `gmc_lpf` and writes the table that `gmc-lpf` sizes with (`--named` names the run, `--reference-trim` gives the lock point's trim) |
| `diequad ppf3-model` | fits the Verilog-A model to an extracted netlist (`--check` compares a model with it in ngspice) |
| `diequad check-symbol SCHEMATIC` | netlists a testbench that places the symbol of `ppf3` or `gmc_lpf` as `x1` in xschem batch mode with `views/xschemrc`: exit 0 with the nets of `x1`, 1 with the reason (a missing symbol, an init error, pins out of order) |
| `diequad datasheet` | writes the datasheet of `ppf3` or `gmc_lpf` (`--cell`) from a signoff run folder and the LEF (`--named` names the run) |
| `diequad datasheet-compare COMMITTED REBUILT` | holds a committed datasheet to one rebuilt from another run: every word equal, every number within 1% (or 0.001 near zero), the plots of the same names and sizes; exit 0, 1 with the lines that differ, 2 on a missing or unreadable file |
| `diequad model-table --sized JSON --run FOLDER` | the figures of a `diequad size --json` answer beside those that a signoff run or sim measured on its extraction, corner by corner |
| `diequad extracted-parts` | an extracted `ppf3` solved by nodes at the seven corners: whole, without its coupling capacitors, and without any wiring capacitance |
| `diequad check-layout GDS` | the layout check of a drawn filter: exit 0 when every stage's four R-C paths agree within 0.1 um and in via count and the centre node is strapped to VSS, 1 with the failing path named, 2 on a GDS that is missing, unreadable or not a filter |

## What the machine must have

| tool | use |
|---|---|
| Python 3.11 with `venv` | the package and its tests (numpy, scipy, jinja2, klayout, matplotlib, pillow, psutil, pytest, pytest-xdist and mypy come from PyPI) |
| ngspice 45 | benches and the tests' device comparisons |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, OSDI modules and the SG13_dev PCells |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners and mismatch |
| KLayout, Magic and Netgen | run by `signoff` |
| xschem 3.4 | reads the symbol in `tests/test_symbol.py` |
| OpenVAF | compiles the Verilog-A model |
| OpenROAD | reads the LEF view back in `tests/test_lef.py` |

Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is
signed off. Any other last line (`SIGNOFF OPEN`, `PARTIAL`, `FAIL` or `ERROR`) is not.
`signoff/gmc_lpf.toml` ends in `SIGNOFF OPEN`, because `cutoff_held` misses at the
slow corner after extraction and stays listed (see `doc/gmc_lpf_layout.rst`).

## The specification

The limits are locked in `signoff/ppf3.limits.toml` and `signoff/gmc_lpf.limits.toml`,
copied from the locked specification with `make lock`, which CI never runs.
`signoff/pending` lists every figure not met yet and every part not built yet, one row
each, and CI prints it. No release is cut while it holds a row.

## Layout of the repository

| path | contents |
|---|---|
| `src/diequad/` | the package: kit access and device formulas, the IRR budget, the four-phase transfer model, the sizer and its mismatch prediction, layout and netlist writers, the gm/ID sweeps and their look-up, the inverter transconductor and its study, the low-pass and its supply loop (`gmc/`), the command line |
| `src/diequad/gmc/tables/` | the gm/ID tables, generated by `make gmid` and committed |
| `benches/` | ngspice decks that `signoff` runs, and the configurations run on demand (crossed corners, the second band of `make model-band2`) |
| `views/` | the hand-over views of `ppf3` (symbol, LEF, Verilog-A model) and of `gmc_lpf` (symbol, LEF), and the project's xschem rcfile, generated and committed |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |
| `doc/` | design review table (`design_review.rst`), the budget and transfer model (`ppf3_model.rst`), the sizer and its sign-off run (`ppf3_sizing.rst`), the crossed rppd and MIM corners (`ppf3_crossings.rst`), the layout check and the planted faults (`ppf3_layout_check.rst`), the first cut's run (`ppf3_first_run.rst`), the hand-over views (`ppf3_views.rst`) and the datasheet (`ppf3_datasheet.md`), the gm/ID tables and the inverter study (`gmc_inverter_study.rst`), the gm-C low-pass (`gmc_lpf.rst`) and its layout (`gmc_lpf_layout.rst`) |
| `build/` | everything generated; never committed |
