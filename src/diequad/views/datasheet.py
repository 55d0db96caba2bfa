# ppf3 datasheet from a signoff run

from __future__ import annotations

import csv
import io
import math
import re
import tomllib
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib import style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from diequad import kit, ngspice, spice
from diequad.ppf import model

CELL = "ppf3"
CURVES = "ppf3_ac_curves.txt"
CURVE_COLUMNS = ("amp_db", "phase_deg")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
OUTPUTS = ("I_P", "I_N", "Q_P", "Q_N")
INPUTS = ("IN_P", "IN_N")
EDGES = ("left", "right", "top", "bottom")
AMP_FIGURE = "ac.amp_imbalance_db"
PHASE_FIGURE = "ac.phase_error_deg"
PLOTS = ("amp_imbalance", "phase_error")
PNG_DPI = 100

# LEF coordinates sit on a 1 nm grid, so half of that decides whether a shape touches an edge
EDGE_UM = 0.0005

# The table prints five significant digits
TABLE_RELATIVE = 1e-4

# wrdata prints nine significant digits, values.csv eleven
CURVE_RELATIVE = 1e-6

SAMPLE = re.compile(r"(?P<corner>\S+) sample (?P<number>\d+)")
LIMIT = re.compile(r"at (?P<sense>most|least) (?P<value>\S+)")

Box = tuple[float, float, float, float]
Shape = tuple[str, Box]
PinEntry = tuple[str | None, str, list[Shape]]


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    text: str
    figure: str
    sense: str
    limit: float
    limit_text: str
    worst: float
    worst_text: str
    unit: str
    where: str
    status: str
    stretch: bool
    samples: int | None


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Mismatch:
    row: str
    unit: str
    corner: str
    samples: tuple[tuple[int, float], ...]
    mean: float
    deviation: float
    least: tuple[int, float]
    greatest: tuple[int, float]


@dataclass(frozen=True)
class Curves:
    frequency_hz: ngspice.Real
    amp_db: ngspice.Real
    phase_deg: ngspice.Real


@dataclass(frozen=True)
class Conditions:
    legs_ohm: tuple[float, ...]
    loads_farad: dict[str, float]
    band_hz: tuple[float, float]
    points: int


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layers: tuple[str, ...]
    edges: tuple[str, ...]


@dataclass(frozen=True)
class Macro:
    name: str
    width_um: float
    height_um: float
    pins: dict[str, Pin]


@dataclass(frozen=True)
class Sheet:
    cell: str
    ports: tuple[str, ...]
    corners: tuple[model.Corner, ...]
    rows: tuple[Row, ...]
    values: tuple[Value, ...]
    mismatch: tuple[Mismatch, ...]
    curves: dict[str, Curves]
    conditions: Conditions
    macro: Macro
    lef: Path


def spice_number(text: str) -> float:
    try:
        return spice.spice_value(text)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where} holds {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where} holds {text!r}, which is not finite")
    return value


def read_text(path: Path, what: str) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {path}: {getattr(error, 'strerror', None) or error}") from None


# Limits file


def load_specs(limits: Path) -> list[dict[str, object]]:
    try:
        table = tomllib.loads(read_text(limits, "the limits file"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the limits file {limits} is not TOML: {error}") from None
    specs = [entry for entry in table.get("spec", []) if isinstance(entry, dict)]
    if not specs:
        raise DatasheetError(f"the limits file {limits} names no [[spec]] row")
    return specs


def spec_limit(spec: dict[str, object], limits: Path) -> tuple[str, float]:
    bounds = [(sense, spec[key]) for sense, key in (("most", "max"), ("least", "min")) if key in spec]
    if len(bounds) != 1 or not isinstance(bounds[0][1], (int, float)) or isinstance(bounds[0][1], bool):
        raise DatasheetError(f"row {spec.get('name')!r} of {limits} needs exactly one numeric min or max")
    return bounds[0][0], float(bounds[0][1])


# Specification table


def table_cells(line: str) -> list[str]:
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] != "" or parts[-1] != "":
        return []
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_rows(run: Path, limits: Path, specs: list[dict[str, object]]) -> tuple[Row, ...]:
    path = run / "spec" / "table.md"
    lines = [line for line in read_text(path, "the specification table").splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")

    # Read the table's rows by their text
    found: dict[str, list[str]] = {}
    for index, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"line {index} of {path} has {len(cells)} cells, expected {len(TABLE_HEADER)}")
        if cells[0] in found:
            raise DatasheetError(f"line {index} of {path} repeats the row {cells[0]!r}")
        found[cells[0]] = cells

    # Match every row of the limits file
    rows = []
    for spec in specs:
        name = str(spec.get("name"))
        text = str(spec.get("about", name))
        if text not in found:
            raise DatasheetError(f"{path} has no row for {name} of {limits}")
        cells = found.pop(text)
        sense, limit = spec_limit(spec, limits)
        match = LIMIT.fullmatch(cells[1])
        if match is None:
            raise DatasheetError(f"row {name} of {path} has the limit {cells[1]!r}, expected 'at most X' or 'at least X'")
        if match["sense"] != sense or not math.isclose(number(match["value"], f"the limit of {name} in {path}"), limit):
            raise DatasheetError(f"row {name} of {path} has the limit {cells[1]!r}, but {limits} says at {sense} {limit:g}")
        unit = str(spec.get("unit", ""))
        if cells[3] != unit:
            raise DatasheetError(f"row {name} of {path} is in {cells[3]!r}, but {limits} says {unit!r}")
        samples = spec.get("samples")
        rows.append(Row(
            name=name,
            text=text,
            figure=str(spec.get("figure", "")),
            sense=sense,
            limit=limit,
            limit_text=cells[1],
            worst=number(cells[2], f"the worst value of {name} in {path}"),
            worst_text=cells[2],
            unit=unit,
            where=cells[4],
            status=cells[7],
            stretch=spec.get("stretch") is True,
            samples=samples if isinstance(samples, int) and not isinstance(samples, bool) else None,
        ))
    if found:
        raise DatasheetError(f"{path} has a row that {limits} does not name: {next(iter(found))!r}")
    return tuple(rows)


# Values per corner and sample


def read_values(run: Path, rows: Sequence[Row]) -> tuple[Value, ...]:
    path = run / "spec" / "values.csv"
    reader = csv.reader(io.StringIO(read_text(path, "the values")))
    try:
        lines = list(reader)
    except csv.Error as error:
        raise DatasheetError(f"{path} is not CSV: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    units = {row.name: row.unit for row in rows}
    values = []
    seen = set()
    for index, fields in enumerate(lines[1:], start=2):
        where = f"line {index} of {path}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where} has {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in units:
            raise DatasheetError(f"{where} is for the row {name!r}, which the limits file does not name")
        if unit != units[name]:
            raise DatasheetError(f"{where} is in {unit!r}, but the row {name} is in {units[name]!r}")
        if (name, place) in seen:
            raise DatasheetError(f"{where} repeats {name} at {place}")
        seen.add((name, place))
        values.append(Value(name, place, number(text, where), unit, netlist))

    # Hold each row of the table to its own values
    for row in rows:
        own = [value for value in values if value.row == row.name]
        if not own:
            raise DatasheetError(f"{path} has no value for the row {row.name}")
        pick = max if row.sense == "most" else min
        worst = pick(own, key=lambda value: value.value)
        if worst.where != row.where or not math.isclose(worst.value, row.worst, rel_tol=TABLE_RELATIVE, abs_tol=1e-12):
            raise DatasheetError(
                f"the table says {row.name} is worst at {row.where} ({row.worst_text}),"
                f" but {path} has {worst.value:.6g} at {worst.where}"
            )
    return tuple(values)


def mismatch_of(row: Row, values: Sequence[Value]) -> Mismatch:
    samples = []
    corners = set()
    for value in values:
        if value.row != row.name:
            continue
        match = SAMPLE.fullmatch(value.where)
        if match is None:
            raise DatasheetError(f"the mismatch row {row.name} has a value at {value.where!r}, which is not a sample")
        corners.add(match["corner"])
        samples.append((int(match["number"]), value.value))
    if len(samples) != row.samples:
        raise DatasheetError(f"the mismatch row {row.name} has {len(samples)} samples, the limits file asks for {row.samples}")
    if len(samples) < 2:
        raise DatasheetError(f"the mismatch row {row.name} has {len(samples)} samples, too few for a deviation")
    if len(corners) != 1:
        raise DatasheetError(f"the mismatch row {row.name} has samples at {len(corners)} corners, expected one")
    ordered = tuple(sorted(samples))
    data = np.array([value for _, value in ordered])
    return Mismatch(
        row=row.name,
        unit=row.unit,
        corner=corners.pop(),
        samples=ordered,
        mean=float(np.mean(data)),
        deviation=float(np.std(data, ddof=1)),
        least=min(ordered, key=lambda sample: sample[1]),
        greatest=max(ordered, key=lambda sample: sample[1]),
    )


# Curves of every corner run


def read_curves(run: Path, corners: Sequence[model.Corner], rows: Sequence[Row], values: Sequence[Value]) -> dict[str, Curves]:
    curves = {}
    for corner in corners:
        path = run / "spec" / "ac" / corner.name / CURVES
        if not path.is_file():
            raise DatasheetError(f"the corner {corner.name} has no curve file {path}")
        try:
            table = ngspice.read_table(path, CURVE_COLUMNS)
        except ngspice.NgspiceError as error:
            raise DatasheetError(str(error)) from None
        curves[corner.name] = Curves(table["frequency"], table["amp_db"], table["phase_deg"])

    # Hold every corner to one frequency grid
    first = corners[0].name
    grid = curves[first].frequency_hz
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise DatasheetError(f"the curve file of {first} has no rising frequency column")
    for name, found in curves.items():
        if not np.array_equal(found.frequency_hz, grid):
            raise DatasheetError(f"the curve files of {first} and {name} have different frequencies")

    # Match each curve's worst point to values.csv, so a stale file from another run is refused
    for row in rows:
        column = {AMP_FIGURE: "amp_db", PHASE_FIGURE: "phase_deg"}.get(row.figure)
        if column is None:
            continue
        for value in values:
            if value.row != row.name or value.where not in curves:
                continue
            largest = float(np.max(np.abs(getattr(curves[value.where], column))))
            if not math.isclose(largest, value.value, rel_tol=CURVE_RELATIVE, abs_tol=1e-9):
                raise DatasheetError(
                    f"the curve file of {value.where} peaks at {largest:.9g} {row.unit} in {column},"
                    f" but values.csv has {row.name} = {value.value:.9g}"
                )
    return curves


# Source and loads of the bench as run


def read_conditions(run: Path, corner: str, grid: ngspice.Real) -> Conditions:
    path = run / "spec" / "ac" / corner / "run.sp"
    legs: dict[str, float] = {}
    loads: dict[str, float] = {}
    nested = False
    for line in read_text(path, "the run deck").splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", ".control"):
            nested = True
        elif keyword in (".ends", ".endc"):
            nested = False
        if nested or len(words) < 4 or keyword[0] not in "rc":
            continue
        nodes = words[1:3]
        if keyword[0] == "r":
            for node in nodes:
                if node in INPUTS:
                    if node in legs:
                        raise DatasheetError(f"{path} has two source resistors on {node}")
                    legs[node] = spice_number(words[3])
        else:
            for node, other in (nodes, nodes[::-1]):
                if node in OUTPUTS and other == "0":
                    if node in loads:
                        raise DatasheetError(f"{path} has two load capacitors on {node}")
                    loads[node] = spice_number(words[3])
    missing = [node for node in INPUTS if node not in legs] + [node for node in OUTPUTS if node not in loads]
    if missing:
        raise DatasheetError(f"{path} has no source resistor or load capacitor on {', '.join(missing)}")
    return Conditions(
        legs_ohm=tuple(legs[node] for node in INPUTS),
        loads_farad={node: loads[node] for node in OUTPUTS},
        band_hz=(float(grid[0]), float(grid[-1])),
        points=int(grid.size),
    )


# LEF abstract


def lef_tokens(text: str) -> list[str]:
    text = re.sub(r"#[^\n]*", "", text)
    return re.findall(r'"[^"]*"|;|[^\s;]+', text)


class LefReader:
    def __init__(self, path: Path) -> None:
        self.path = path
        self.tokens = lef_tokens(read_text(path, "the LEF"))
        self.at = 0

    def take(self, context: str) -> str:
        if self.at >= len(self.tokens):
            raise DatasheetError(f"{self.path} ends inside {context}")
        token = self.tokens[self.at]
        self.at += 1
        return token

    def statement(self, context: str) -> list[str]:
        words = []
        while (token := self.take(context)) != ";":
            words.append(token)
        return words

    def coordinate(self, text: str, context: str) -> float:
        try:
            return float(text)
        except ValueError:
            raise DatasheetError(f"{self.path} has {text!r} in {context}, which is not a coordinate") from None

    def box(self, words: list[str], context: str) -> Box:
        if words and words[0] == "MASK":
            words = words[2:]
        if "ITERATE" in words:
            raise DatasheetError(f"{self.path} has an ITERATE shape in {context}, which is not read")
        points = [self.coordinate(word, context) for word in words]
        if len(points) < 4 or len(points) % 2:
            raise DatasheetError(f"{self.path} has a shape of {len(points)} coordinates in {context}")
        xs, ys = points[0::2], points[1::2]
        return min(xs), min(ys), max(xs), max(ys)

    def pin(self, name: str) -> PinEntry:
        context = f"PIN {name}"
        direction: str | None = None
        use = "SIGNAL"
        shapes: list[Shape] = []
        while True:
            token = self.take(context)
            if token == "END":
                end = self.take(context)
                if end != name:
                    raise DatasheetError(f"{self.path} closes PIN {name} with END {end}")
                return direction, use, shapes
            if token == "PORT":
                layer = None
                while (keyword := self.take(context)) != "END":
                    words = self.statement(context)
                    if keyword == "LAYER":
                        layer = words[0] if words else None
                    elif keyword in ("RECT", "POLYGON"):
                        if layer is None:
                            raise DatasheetError(f"{self.path} has a {keyword} before any LAYER in {context}")
                        shapes.append((layer, self.box(words, context)))
                continue
            words = self.statement(context)
            if token == "DIRECTION" and words:
                direction = words[0]
            elif token == "USE" and words:
                use = words[0]

    def macro(self, cell: str) -> tuple[list[str], dict[str, PinEntry]]:
        while self.at < len(self.tokens):
            if self.tokens[self.at] == "MACRO" and self.at + 1 < len(self.tokens) and self.tokens[self.at + 1] == cell:
                break
            self.at += 1
        else:
            raise DatasheetError(f"{self.path} has no MACRO {cell}")
        self.at += 2
        context = f"MACRO {cell}"
        size: list[str] = []
        pins: dict[str, PinEntry] = {}
        while True:
            token = self.take(context)
            if token == "END":
                end = self.take(context)
                if end != cell:
                    raise DatasheetError(f"{self.path} closes MACRO {cell} with END {end}")
                return size, pins
            if token == "PIN":
                name = self.take(context)
                if name in pins:
                    raise DatasheetError(f"{self.path} has PIN {name} twice")
                pins[name] = self.pin(name)
            elif token == "OBS":
                while self.take(f"the OBS of {cell}") != "END":
                    pass
            else:
                words = self.statement(context)
                if token == "SIZE":
                    size = words
                elif token == "ORIGIN" and [self.coordinate(word, "ORIGIN") for word in words] != [0.0, 0.0]:
                    raise DatasheetError(f"{self.path} has ORIGIN {' '.join(words)}; only ORIGIN 0 0 is read")


def read_lef(path: Path, cell: str, ports: Sequence[str]) -> Macro:
    reader = LefReader(path)
    size, found = reader.macro(cell)
    if len(size) != 3 or size[1] != "BY":
        raise DatasheetError(f"{path} gives MACRO {cell} no SIZE w BY h")
    width, height = reader.coordinate(size[0], "SIZE"), reader.coordinate(size[2], "SIZE")
    if width <= 0 or height <= 0:
        raise DatasheetError(f"{path} gives MACRO {cell} the SIZE {width:g} BY {height:g}")
    missing = [port for port in ports if port not in found]
    if missing:
        raise DatasheetError(f"{path} has no PIN {', '.join(missing)} in MACRO {cell}")
    extra = [name for name in found if name not in ports]
    if extra:
        raise DatasheetError(f"{path} has PIN {', '.join(extra)}, which is not a port of {cell}")

    # Find the metals and the outline edges each pin reaches
    pins = {}
    for port in ports:
        direction, use, shapes = found[port]
        if direction is None:
            raise DatasheetError(f"{path} gives PIN {port} no DIRECTION")
        if not shapes:
            raise DatasheetError(f"{path} gives PIN {port} no PORT shape")
        reached = set()
        for _, (x0, y0, x1, y1) in shapes:
            if x0 <= EDGE_UM:
                reached.add("left")
            if x1 >= width - EDGE_UM:
                reached.add("right")
            if y1 >= height - EDGE_UM:
                reached.add("top")
            if y0 <= EDGE_UM:
                reached.add("bottom")
        layers = tuple(dict.fromkeys(layer for layer, _ in shapes))
        pins[port] = Pin(port, direction, use, layers, tuple(edge for edge in EDGES if edge in reached))
    return Macro(cell, width, height, pins)


# Whole sheet


def read(run: Path, lef: Path, limits: Path, cell: str = CELL, ports: tuple[str, ...] = spice.PORTS) -> Sheet:
    specs = load_specs(limits)
    try:
        corners = tuple(model.load_corners(limits))
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    rows = read_rows(run, limits, specs)
    values = read_values(run, rows)
    mismatch = tuple(mismatch_of(row, values) for row in rows if row.samples is not None)
    curves = read_curves(run, corners, rows, values)
    conditions = read_conditions(run, corners[0].name, curves[corners[0].name].frequency_hz)
    macro = read_lef(lef, cell, ports)
    return Sheet(cell, ports, corners, rows, values, mismatch, curves, conditions, macro, lef)


# Plots


def new_figure() -> Figure:
    figure = Figure(figsize=(6.4, 3.6), dpi=PNG_DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def curve_figure(sheet: Sheet, plot: str) -> Figure:
    column, label = {"amp_imbalance": ("amp_db", "amplitude imbalance (dB)"), "phase_error": ("phase_deg", "phase error (deg)")}[plot]
    figure = new_figure()
    axes = figure.add_subplot()
    for corner in sheet.corners:
        curves = sheet.curves[corner.name]
        line_style = "--" if corner.temp_c < kit.TNOM_C else ":" if corner.temp_c > kit.TNOM_C else "-"
        axes.plot(curves.frequency_hz / 1e9, getattr(curves, column), line_style, label=corner.name, linewidth=1.2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return figure


def histogram_figure(mismatch: Mismatch) -> Figure:
    figure = new_figure()
    axes = figure.add_subplot()
    data = np.array([value for _, value in mismatch.samples])
    step = 0.5
    first, last = math.floor(data.min() / step), math.floor(data.max() / step) + 1
    axes.hist(data, bins=[step * index for index in range(first, last + 1)], color="tab:blue", edgecolor="white")
    axes.set_xlabel(f"{mismatch.row} ({mismatch.unit})")
    axes.set_ylabel("samples")
    axes.grid(True, axis="y", linewidth=0.4)
    return figure


def figures(sheet: Sheet) -> dict[str, Figure]:
    found = {plot: curve_figure(sheet, plot) for plot in PLOTS}
    for mismatch in sheet.mismatch:
        found[f"{mismatch.row}_histogram"] = histogram_figure(mismatch)
    return found


def png(figure: Figure) -> bytes:
    # Render through Agg, then store a 256-colour palette without dithering; that
    # keeps a 7-corner plot near 20 kB and writes no version or time stamp chunk
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=PNG_DPI, metadata={"Software": None})
    with Image.open(rendered) as image:
        palette = image.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    stored = io.BytesIO()
    palette.save(stored, format="PNG", optimize=True)
    return stored.getvalue()


# Markdown


def table(header: Sequence[str], lines: Sequence[Sequence[str]]) -> list[str]:
    def escaped(cells: Sequence[str]) -> str:
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"

    return [escaped(header), "|" + "---|" * len(header), *(escaped(line) for line in lines)]


def ghz(hz: float) -> str:
    return f"{hz / 1e9:g} GHz"


def si(value: float, unit: str) -> str:
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M")):
        if abs(value) < scale * 1000 or prefix == "M":
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:g} {unit}"


def markdown(sheet: Sheet, named: str, plots: str) -> str:
    cell = sheet.cell
    band = sheet.conditions.band_hz
    lines = [
        "<!-- Generated by diequad datasheet (src/diequad/views/datasheet.py). Regenerate it rather than editing it. -->",
        f"# {cell} datasheet",
        "",
        f"{cell} is a passive 3-stage RC polyphase filter that turns a differential input (IN_P, IN_N) into"
        f" differential I and Q outputs in quadrature over {ghz(band[0])} to {ghz(band[1])}."
        " With V_I = V(I_P) - V(I_N) and V_Q = V(Q_P) - V(Q_N), the wanted sequence has V_Q lagging V_I by 90 degrees."
        " The block draws no supply current, and VSS is its ground.",
        "",
        f"This datasheet was generated by `diequad datasheet` from {named}.",
        "",
    ]

    # Pins
    lines += ["## Pins", ""]
    lines += table(
        ["Pin", "Direction", "Use", "Metal", "Edge"],
        [
            [pin.name, pin.direction, pin.use, ", ".join(pin.layers), ", ".join(pin.edges) or "none"]
            for pin in (sheet.macro.pins[port] for port in sheet.ports)
        ],
    )
    lines += [
        "",
        f"The pins are read from `{sheet.lef}`. Edge lists the sides of the outline that a pin shape touches,"
        " and none means that the pin lies inside the outline, where you must route down to it.",
        "",
    ]

    # Conditions
    conditions = sheet.conditions
    legs = conditions.legs_ohm
    loads = set(conditions.loads_farad.values())
    netlists = sorted({value.netlist for value in sheet.values})
    load_text = (
        f"{si(loads.pop(), 'F')} from each of {', '.join(OUTPUTS)} to VSS"
        if len(loads) == 1
        else ", ".join(f"{si(farad, 'F')} on {node}" for node, farad in conditions.loads_farad.items()) + ", each to VSS"
    )
    lines += [
        "## Conditions",
        "",
        f"The rows were measured on the {' and '.join(netlists)} netlist. The testbench drives the block from a"
        f" {si(sum(legs), 'ohm')} differential source ({si(legs[0], 'ohm')} from IN_P and {si(legs[1], 'ohm')} from IN_N)"
        f" into {load_text}, and its ac sweep runs from {ghz(band[0])} to {ghz(band[1])} in {conditions.points} points."
        " Each corner sets the kit's resistor and capacitor libraries and the temperature:",
        "",
    ]
    lines += table(
        ["Corner", "cornerRES", "cornerCAP", "Temperature (C)"],
        [[corner.name, f"res_{corner.res}", f"cap_{corner.cap}", f"{corner.temp_c:g}"] for corner in sheet.corners],
    )
    lines.append("")

    # Rows
    lines += ["## Performance", ""]
    lines += table(
        ["Row", "Limit", "Worst", "Unit", "Corner", "Status"],
        [
            [row.name + (" (stretch)" if row.stretch else ""), row.limit_text, row.worst_text, row.unit, row.where, row.status]
            for row in sheet.rows
        ],
    )
    lines += [
        "",
        "Worst is the greatest value of an at-most row and the least value of an at-least row, taken over the corners,"
        " or over the mismatch samples where a row has them. Stretch rows are goals beyond the specification,"
        " and signoff reports them without failing on them.",
        "",
        "Each row measures:",
        "",
    ]
    lines += [f"- {row.name}: {row.text}" for row in sheet.rows if row.text != row.name]
    lines.append("")

    # Mismatch
    for mismatch in sheet.mismatch:
        unit = mismatch.unit
        lines += [
            f"## Mismatch of {mismatch.row}",
            "",
            f"{mismatch.row} was simulated in {len(mismatch.samples)} mismatch samples at {mismatch.corner}."
            " The standard deviation is taken over the samples (divided by n - 1).",
            "",
        ]
        lines += table(
            ["Samples", "Mean", "Standard deviation", "Least", "Greatest"],
            [[
                str(len(mismatch.samples)),
                f"{mismatch.mean:.4g} {unit}",
                f"{mismatch.deviation:.4g} {unit}",
                f"{mismatch.least[1]:.4g} {unit} (sample {mismatch.least[0]})",
                f"{mismatch.greatest[1]:.4g} {unit} (sample {mismatch.greatest[0]})",
            ]],
        )
        lines += ["", f"![{mismatch.row} over the mismatch samples]({plots}/{mismatch.row}_histogram.png)", ""]

    # Area
    macro = sheet.macro
    area = macro.width_um * macro.height_um
    lines += [
        "## Area",
        "",
        f"The LEF outline is {macro.width_um:g} um by {macro.height_um:g} um, so the block takes {area:.0f} um2"
        f" ({area / 1e6:.4f} mm2). The area row above measures the bounding box of the layout.",
        "",
    ]

    # Curves
    lines += [
        "## Curves",
        "",
        "Amplitude imbalance is 20 log10(|V_I| / |V_Q|) and phase error is arg(V_I / V_Q) - 90 deg,"
        f" at each of the {len(sheet.corners)} corners of the run named above."
        f" Dashed lines are corners below {kit.TNOM_C:g} C and dotted lines corners above it.",
        "",
        f"![Amplitude imbalance against frequency]({plots}/amp_imbalance.png)",
        "",
        f"![Phase error against frequency]({plots}/phase_error.png)",
        "",
    ]
    return "\n".join(lines)


# Writing


def write_all(files: dict[Path, bytes]) -> None:
    partials = []
    try:
        for path, data in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name("partial-" + path.name)
            partials.append((partial, path))
            partial.write_bytes(data)
        for partial, path in partials:
            partial.replace(path)
    except BaseException:
        for partial, _ in partials:
            partial.unlink(missing_ok=True)
        raise


def generate(run: Path, lef: Path, limits: Path, named: str, out: Path) -> list[Path]:
    if not named.strip() or "\n" in named:
        raise DatasheetError("--named must be one line of text naming the run")
    if out.suffix != ".md":
        raise DatasheetError(f"the datasheet {out} must end in .md")
    sheet = read(run, lef, limits)
    folder = out.with_suffix("")

    # Render everything in memory first, so a failure writes nothing
    with style.context("default"):
        images = {folder / f"{name}.png": png(figure) for name, figure in figures(sheet).items()}
    files = {**images, out: markdown(sheet, named.strip(), folder.name).encode()}
    write_all(files)
    return list(files)


def main(run: Path, lef: Path, limits: Path, named: str, out: Path) -> int:
    written = generate(run, lef, limits, named, out)
    plots = [path for path in written if path.suffix == ".png"]
    print(f"wrote {out} and {len(plots)} plots in {out.with_suffix('')}")
    return 0
