# gmc_lpf datasheet from a signoff run

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from diequad import kit, ngspice
from diequad.gmc import design, gmid
from diequad.views import datasheet
from diequad.views.datasheet import DatasheetError

BENCH = "ac"
CURVES = "gmc_lpf_ac_curves.txt"
CURVE_COLUMNS = ("gain", "phase")
INPUTS = ("IN_P", "IN_N")
OUTPUTS = ("OUT_P", "OUT_N")
PRINTED = ("idd_ma", "vddf_v", "ripple_db", "f3db_ghz", "f0_ghz")
PLOTS = ("response", "supply")
CUTOFF_DB = -3.0
F0_DEG = -90.0
MOS_LIBRARY = "cornerMOSlv.lib"
RES_LIBRARY = "cornerRES.lib"
CAP_LIBRARY = "cornerCAP.lib"
SOURCE_WORDS = ("ac", "sin", "pulse", "pwl", "exp", "sffm", "am", "distof1", "distof2")

# meas prints seven significant digits, wrdata eleven
CROSSING_RELATIVE = 1e-6

# values.csv repeats the figure that run.log prints
PRINTED_RELATIVE = 1e-9


@dataclass(frozen=True)
class Response:
    frequency_hz: ngspice.Real
    gain_db: ngspice.Real
    phase_deg: ngspice.Real

    @property
    def relative_db(self) -> ngspice.Real:
        relative: ngspice.Real = self.gain_db - self.gain_db[0]
        return relative


@dataclass(frozen=True)
class Setting:
    mos: str
    vdd_v: float
    temp_c: float
    res: str
    cap: str
    common_mode_v: float


@dataclass(frozen=True)
class Sheet:
    corners: tuple[gmid.Corner, ...]
    settings: dict[str, Setting]
    rows: tuple[datasheet.Row, ...]
    values: tuple[datasheet.Value, ...]
    mismatch: tuple[datasheet.Mismatch, ...]
    responses: dict[str, Response]
    printed: dict[str, dict[str, float]]
    conditions: datasheet.Conditions
    macro: datasheet.Macro
    lef: Path


def load_corners(limits: Path) -> tuple[gmid.Corner, ...]:
    try:
        return gmid.corners_of(datasheet.load_config(limits), limits)
    except gmid.GmidError as error:
        raise DatasheetError(str(error)) from None


# Figures that each corner's run printed


def read_printed(run: Path, corners: Sequence[gmid.Corner], rows: Sequence[datasheet.Row]) -> dict[str, dict[str, float]]:
    wanted = dict.fromkeys([*PRINTED, *(row.quantity for row in rows if row.bench == BENCH)])
    printed = {}
    for corner in corners:
        path = run / "spec" / BENCH / corner.name / "run.log"
        log = datasheet.read_log(path)
        printed[corner.name] = {name: datasheet.printed_figure(log, name, path) for name in wanted if name in PRINTED or name in log}
    return printed


def hold_printed(rows: Sequence[datasheet.Row], values: Sequence[datasheet.Value], printed: dict[str, dict[str, float]]) -> None:
    # Hold values.csv to the run logs, so a log from another run is refused
    named = {row.name: row for row in rows}
    for value in values:
        row = named[value.row]
        if row.bench != BENCH or value.where not in printed:
            continue
        found = printed[value.where].get(row.quantity)
        if found is None:
            raise DatasheetError(f"the run log of {value.where} prints no {row.quantity}, which values.csv gives for {row.name}")
        if not math.isclose(found, value.value, rel_tol=PRINTED_RELATIVE, abs_tol=1e-15):
            raise DatasheetError(f"the run log of {value.where} prints {row.quantity} = {found:.11g}, but values.csv has {row.name} = {value.value:.11g}")


# Response curves


def crossing(frequency_hz: ngspice.Real, values: ngspice.Real, level: float) -> float | None:
    # Find the first fall through the level, interpolating linearly in frequency as ngspice's meas does
    falls = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if falls.size == 0:
        return None
    index = int(falls[0])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(frequency_hz[index] + share * (frequency_hz[index + 1] - frequency_hz[index]))


def read_responses(run: Path, corners: Sequence[gmid.Corner], printed: dict[str, dict[str, float]]) -> dict[str, Response]:
    tables = datasheet.read_tables(run, [corner.name for corner in corners], CURVES, CURVE_COLUMNS)
    responses = {}
    for name, table in tables.items():
        response = Response(table["frequency"], table["gain"], table["phase"])

        # Hold each curve to the -3 dB point and f0 that its own run printed
        for what, values, level, figure in (
            ("gain", response.relative_db, CUTOFF_DB, "f3db_ghz"),
            ("phase", response.phase_deg, F0_DEG, "f0_ghz"),
        ):
            found = crossing(response.frequency_hz, values, level)
            ghz = printed[name][figure]
            if found is None:
                raise DatasheetError(f"the {what} in the curve file of {name} never falls through {level:g}, but its run log prints {figure} = {ghz:.9g}")
            if not math.isclose(found / 1e9, ghz, rel_tol=CROSSING_RELATIVE):
                raise DatasheetError(f"the {what} in the curve file of {name} falls through {level:g} at {found / 1e9:.9g} GHz, but its run log prints {figure} = {ghz:.9g}")
        responses[name] = response
    return responses


# Corners as their decks ran them


def source_value(deck: datasheet.Deck, words: Sequence[str]) -> float:
    lowered = [word.lower() for word in words]
    if "dc" in lowered[3:-1]:
        return datasheet.resolve(deck, words[lowered.index("dc", 3) + 1])
    if lowered[3].split("(")[0] in SOURCE_WORDS:
        return 0.0
    return datasheet.resolve(deck, words[3])


def dc_path(deck: datasheet.Deck, node: str, visited: tuple[str, ...]) -> float | None:
    if node == "0":
        return 0.0
    for words in deck.elements:
        if not words[0].lower().startswith("v") or len(words) < 4 or node not in words[1:3]:
            continue
        plus, minus = words[1], words[2]
        other = minus if node == plus else plus
        if other in visited:
            continue
        below = dc_path(deck, other, (*visited, node))
        if below is not None:
            value = source_value(deck, words)
            return below + value if node == plus else below - value
    return None


def dc_voltage(deck: datasheet.Deck, node: str) -> float:
    found = dc_path(deck, node, ())
    if found is None:
        raise DatasheetError(f"{deck.path} holds no chain of voltage sources from {node} to ground")
    return found


def far_end(deck: datasheet.Deck, pin: str) -> str:
    for words in deck.elements:
        if words[0].lower().startswith("r") and len(words) >= 4 and pin in words[1:3]:
            return words[2] if words[1] == pin else words[1]
    raise DatasheetError(f"{deck.path} has no source resistor on {pin}")


def read_setting(deck: datasheet.Deck, corner: gmid.Corner, limits: Path) -> Setting:
    libraries = []
    for library in (MOS_LIBRARY, RES_LIBRARY, CAP_LIBRARY):
        if library not in deck.libraries:
            raise DatasheetError(f"{deck.path} loads no section of {library}")
        libraries.append(deck.libraries[library])
    if deck.temperature is None:
        raise DatasheetError(f"{deck.path} sets no .temp")
    setting = Setting(
        mos=libraries[0],
        vdd_v=dc_voltage(deck, "VDD"),
        temp_c=datasheet.resolve(deck, deck.temperature),
        res=libraries[1],
        cap=libraries[2],
        common_mode_v=(dc_voltage(deck, far_end(deck, INPUTS[0])) + dc_voltage(deck, far_end(deck, INPUTS[1]))) / 2,
    )

    # Hold the deck to the corner of the limits file
    for field, found, expected in (
        ("cornerMOSlv", setting.mos, f"mos_{corner.process}"),
        ("VDD", f"{setting.vdd_v:g} V", f"{corner.vdd_v:g} V"),
        ("the temperature", f"{setting.temp_c:g} C", f"{corner.temp_c:g} C"),
        ("cornerRES", setting.res, f"res_{corner.res}"),
        ("cornerCAP", setting.cap, f"cap_{corner.cap}"),
    ):
        if found != expected:
            raise DatasheetError(f"{deck.path} runs {corner.name} with {field} {found}, but {limits} says {expected}")
    return setting


def read_conditions(run: Path, corners: Sequence[gmid.Corner], limits: Path, grid: ngspice.Real) -> tuple[datasheet.Conditions, dict[str, Setting]]:
    decks = [datasheet.read_deck(run / "spec" / BENCH / corner.name / "run.sp") for corner in corners]
    found = [datasheet.read_conditions(deck, grid, INPUTS, OUTPUTS) for deck in decks]
    for deck, conditions in zip(decks, found):
        if (conditions.legs_ohm, conditions.loads_farad) != (found[0].legs_ohm, found[0].loads_farad):
            raise DatasheetError(f"{deck.path} has another source or load than the deck of {corners[0].name}")
    return found[0], {corner.name: read_setting(deck, corner, limits) for corner, deck in zip(corners, decks)}


# Whole sheet


def read(run: Path, lef: Path, limits: Path) -> Sheet:
    specs = datasheet.load_specs(limits)
    corners = load_corners(limits)
    rows = datasheet.read_rows(run, limits, specs)
    values = datasheet.read_values(run, rows)
    mismatch = tuple(datasheet.mismatch_of(row, values, run) for row in rows if row.samples is not None)
    printed = read_printed(run, corners, rows)
    hold_printed(rows, values, printed)
    responses = read_responses(run, corners, printed)
    conditions, settings = read_conditions(run, corners, limits, responses[corners[0].name].frequency_hz)
    macro = datasheet.read_lef(lef, design.CELL, design.PORTS)
    return Sheet(corners, settings, rows, values, mismatch, responses, printed, conditions, macro, lef)


# Plots


def response_figure(sheet: Sheet) -> Figure:
    figure = datasheet.new_figure()
    axes = figure.add_subplot()
    for corner in sheet.corners:
        response = sheet.responses[corner.name]
        axes.semilogx(response.frequency_hz / 1e9, response.relative_db, datasheet.line_style(corner.temp_c), label=corner.name, linewidth=1.2)
    axes.axhline(CUTOFF_DB, color="gray", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"gain against {hertz(sheet.conditions.band_hz[0])} (dB)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return figure


def supply_figure(sheet: Sheet) -> Figure:
    figure = datasheet.new_figure()
    current, supply = figure.subplots(1, 2)
    names = [corner.name for corner in sheet.corners]
    places = list(range(len(names)))
    current.plot(places, [sheet.printed[name]["idd_ma"] for name in names], "o", color="tab:blue")
    for limit in sorted({limit for row in sheet.rows if row.figure == f"{BENCH}.idd_ma" for sense, limit in row.bounds if sense == "most"}):
        current.axhline(limit, color="tab:red", linewidth=1.0)
    current.set_ylim(bottom=0)
    current.set_ylabel("current from VDD (mA)")
    supply.plot(places, [sheet.settings[name].vdd_v for name in names], "s", fillstyle="none", color="black", label="VDD")
    supply.plot(places, [sheet.printed[name]["vddf_v"] for name in names], "o", color="tab:blue", label="VDDF")
    supply.set_ylabel("supply (V)")
    supply.legend(fontsize="small")
    for axes in (current, supply):
        axes.set_xticks(places, names, rotation=30, fontsize="small")
        axes.grid(True, linewidth=0.4)
    return figure


def bin_step(mismatch: datasheet.Mismatch) -> float:
    data = [value for _, value in mismatch.samples]
    span = max(data) - min(data)
    rough = span / 8 if span > 0 else max(abs(data[0]), 1.0) / 8
    decade = 10.0 ** math.floor(math.log10(rough))
    return next(factor * decade for factor in (1, 2, 2.5, 5, 10) if factor * decade >= rough)


def figures(sheet: Sheet) -> dict[str, Figure]:
    found = {"response": response_figure(sheet), "supply": supply_figure(sheet)}
    for mismatch in sheet.mismatch:
        histogram = datasheet.histogram_figure(mismatch, bin_step(mismatch))
        histogram.axes[0].yaxis.set_major_locator(MaxNLocator(integer=True))
        found[f"{mismatch.row}_histogram"] = histogram
    return found


# Markdown


def hertz(value: float) -> str:
    return f"{value / 1e9:g} GHz" if value >= 1e9 else f"{value / 1e6:g} MHz"


def markdown(sheet: Sheet, named: str, plots: str) -> str:
    cell = design.CELL
    description = (
        f"{cell} is an inverter-based gm-C second-order low-pass for the IF output. It filters the differential input"
        " (IN_P, IN_N) onto the differential output (OUT_P, OUT_N). Its inverters run from a tuned supply VDDF, which a"
        " supply loop takes from VDD and holds where a replica inverter's gm meets the conductance of an rppd reference."
        " Where a corner is slow, the loop saturates with its pass device fully on. The inputs are coupled through MIM"
        " capacitors and biased at the trip point of VDDF. VDD feeds the block, and VSS is its ground."
    )
    lines = datasheet.heading(cell, "src/diequad/views/gmc_datasheet.py", description, named)
    lines += datasheet.pins_section(sheet.macro, design.PORTS, sheet.lef)

    # Conditions
    conditions = sheet.conditions
    legs = conditions.legs_ohm
    band = conditions.band_hz
    netlists = sorted({value.netlist for value in sheet.values})
    load_text = datasheet.loads_text(conditions.loads_farad)
    settings = [sheet.settings[corner.name] for corner in sheet.corners]
    common_mode = (
        "VDD/2"
        if all(math.isclose(setting.common_mode_v, setting.vdd_v / 2, abs_tol=1e-9) for setting in settings)
        else ", ".join(f"{setting.common_mode_v:g} V at {corner.name}" for corner, setting in zip(sheet.corners, settings))
    )
    lines += [
        "## Conditions",
        "",
        f"The rows were measured on the {' and '.join(netlists)} netlist. The testbench drives the block from a"
        f" {datasheet.si(sum(legs), 'ohm')} differential source ({datasheet.si(legs[0], 'ohm')} from IN_P and"
        f" {datasheet.si(legs[1], 'ohm')} from IN_N) whose common mode is {common_mode}, into {load_text}."
        f" The curves come from its ac sweep from {hertz(band[0])} to {hertz(band[1])} in {conditions.points} points."
        " Each corner sets the kit's MOS, resistor and capacitor libraries, the supply VDD and the temperature:",
        "",
    ]
    lines += datasheet.table(
        ["Corner", "cornerMOSlv", "VDD (V)", "Temperature (C)", "cornerRES", "cornerCAP"],
        [
            [corner.name, setting.mos, f"{setting.vdd_v:g}", f"{setting.temp_c:g}", setting.res, setting.cap]
            for corner, setting in zip(sheet.corners, settings)
        ],
    )
    lines.append("")

    lines += datasheet.performance_section(sheet.rows)
    lines += datasheet.mismatch_sections(sheet.mismatch, plots)
    lines += datasheet.area_section(sheet.macro, sheet.rows)

    # Response and supply
    lines += [
        "## Response and supply",
        "",
        f"The gain is 20 log10(|V(OUT_P) - V(OUT_N)|), taken against its value at {hertz(band[0])}, the first point of"
        f" the sweep. The table gives each of the {len(sheet.corners)} corners of the run named above, with the -3 dB"
        " point, f0 (where the phase passes -90 deg), the ripple, the current from VDD and the tuned supply as the"
        " testbench printed them. Each curve file was checked against its run's -3 dB point and f0.",
        "",
    ]
    lines += datasheet.table(
        ["Corner", f"Gain at {hertz(band[0])} (dB)", "-3 dB (GHz)", "f0 (GHz)", "Ripple (dB)", "Current (mA)", "VDDF (V)"],
        [
            [
                corner.name,
                f"{sheet.responses[corner.name].gain_db[0]:.4g}",
                *(f"{sheet.printed[corner.name][name]:.4g}" for name in ("f3db_ghz", "f0_ghz", "ripple_db", "idd_ma", "vddf_v")),
            ]
            for corner in sheet.corners
        ],
    )
    lines += [
        "",
        f"Dashed lines are corners below {kit.TNOM_C:g} C and dotted lines corners above it.",
        "",
        f"![Differential gain against frequency]({plots}/response.png)",
        "",
        f"![Current from VDD and the tuned supply VDDF at each corner]({plots}/supply.png)",
        "",
    ]
    return "\n".join(lines)


def generate(run: Path, lef: Path, limits: Path, named: str, out: Path) -> list[Path]:
    datasheet.check_target(named, out)
    sheet = read(run, lef, limits)
    return datasheet.publish(out, lambda: figures(sheet), lambda plots: markdown(sheet, named.strip(), plots))
