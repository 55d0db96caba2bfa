# Sizer's model against the extracted layout

from __future__ import annotations

import csv
import io
import json
import math
import sys
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from diequad.ppf import model

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff sim --corner runs irr_typical at every corner given, signoff run at tt alone
IRR_ALONE_AT = "tt"


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    row: str
    unit: str
    decimals: int


FIGURES = (
    Figure("amp_imbalance_db", "Imbalance", "amp_imbalance", "dB", 4),
    Figure("phase_error_deg", "Phase error", "phase_error", "deg", 4),
    Figure("irr_min_dbc", "Least IRR", "irr_typical", "dBc", 2),
    Figure("loss_db", "Loss", "insertion_loss", "dB", 3),
)


@dataclass(frozen=True)
class Pair:
    model: float
    extracted: float | None

    @property
    def difference(self) -> float | None:
        return None if self.extracted is None else difference(self.model, self.extracted)


@dataclass(frozen=True)
class Largest:
    corner: str
    difference: float


@dataclass(frozen=True)
class Table:
    band_hz: tuple[float, float]
    sized: Path
    values: Path
    corners: tuple[str, ...]
    pairs: dict[str, dict[str, Pair]]

    def largest(self, figure: str) -> Largest:
        return largest_difference({corner: self.pairs[corner][figure] for corner in self.corners})

    def irr_corners(self) -> int:
        return sum(self.pairs[corner]["irr_min_dbc"].extracted is not None for corner in self.corners)


def difference(model: float, extracted: float) -> float:
    """Extracted less model, so a positive loss difference is loss the model did not predict."""
    return extracted - model


def largest_difference(pairs: dict[str, Pair]) -> Largest:
    """The corner of the largest |difference|; the first such corner on a tie."""
    found: Largest | None = None
    for corner, pair in pairs.items():
        value = pair.difference
        if value is not None and (found is None or abs(value) > abs(found.difference)):
            found = Largest(corner, value)
    if found is None:
        raise CompareError("no corner has an extracted value to compare")
    return found


def finite(value: object, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise CompareError(f"{where} is {value!r}, not a number")
    try:
        number = float(value)
    except ValueError:
        raise CompareError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise CompareError(f"{where} is {value!r}, not a finite number")
    return number


def read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise CompareError(f"there is no {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read {what} {path}: {getattr(error, 'strerror', None) or error}") from None


# Read the locked corners


def load_corners(limits: Path) -> tuple[str, ...]:
    if not limits.is_file():
        raise CompareError(f"there is no limits file {limits}")
    try:
        return tuple(corner.name for corner in model.load_corners(limits))
    except ValueError as error:
        raise CompareError(str(error)) from None


# Read the sizer's JSON


def member(table: object, key: str, where: str) -> Any:
    if not isinstance(table, dict) or key not in table:
        raise CompareError(f"{where} has no {key!r}")
    return table[key]


def read_sized(path: Path, corners: Sequence[str]) -> tuple[tuple[float, float], dict[str, dict[str, float]]]:
    """The band and the predicted figures at every corner of a diequad size --json."""
    try:
        sized = json.loads(read_text(path, "sizer's JSON"))
    except json.JSONDecodeError as error:
        raise CompareError(f"the sizer's JSON {path} is not JSON: {error}") from None

    # Read the band edges
    band = member(member(sized, "request", str(path)), "band_hz", f"{path} request")
    if not isinstance(band, list) or len(band) != 2:
        raise CompareError(f"{path} request.band_hz is {band!r}, not two band edges")
    edges = (finite(band[0], f"{path} request.band_hz[0]"), finite(band[1], f"{path} request.band_hz[1]"))

    # Read the figures by corner
    predicted = member(member(sized, "predicted", str(path)), "corners", f"{path} predicted")
    if not isinstance(predicted, dict):
        raise CompareError(f"{path} predicted.corners is not a table of corners")
    extra = [name for name in predicted if name not in corners]
    if extra:
        raise CompareError(f"{path} predicts corner {extra[0]!r}, which the limits file does not name")
    figures: dict[str, dict[str, float]] = {}
    for corner in corners:
        where = f"{path} predicted.corners"
        entry = member(predicted, corner, where)
        figures[corner] = {
            figure.name: finite(member(entry, figure.name, f"{where}.{corner}"), f"{where}.{corner}.{figure.name}")
            for figure in FIGURES
        }
    return edges, figures


# Read signoff's values


def read_values(folder: Path, corners: Sequence[str]) -> tuple[Path, dict[str, dict[str, float | None]]]:
    """The extracted figures by corner from spec/values.csv of a signoff run or sim folder."""
    if not folder.is_dir():
        raise CompareError(f"there is no signoff folder {folder}")
    path = folder / "spec" / "values.csv"
    lines = list(csv.reader(io.StringIO(read_text(path, "values file"))))
    if not lines or lines[0] != VALUES_HEADER:
        raise CompareError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")

    # Take each wanted row once a corner
    wanted = {figure.row: figure for figure in FIGURES}
    found: dict[tuple[str, str], float] = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise CompareError(f"{where} has {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, corner, value, unit, netlist = fields
        if row not in wanted or corner not in corners:
            continue
        if unit != wanted[row].unit:
            raise CompareError(f"{where} gives {row} in {unit!r}, expected {wanted[row].unit!r}")
        if netlist != "layout":
            raise CompareError(f"{where} was simulated on the {netlist or 'unnamed'} netlist, not the extracted layout")
        if (row, corner) in found:
            raise CompareError(f"{where} repeats {row} at {corner}")
        found[row, corner] = finite(value, f"{where} ({row} at {corner})")

    # Require every corner, but the least IRR may stand at tt alone
    values: dict[str, dict[str, float | None]] = {corner: {} for corner in corners}
    for figure in FIGURES:
        missing = [corner for corner in corners if (figure.row, corner) not in found]
        present = [corner for corner in corners if corner not in missing]
        if figure.name == "irr_min_dbc" and present == [IRR_ALONE_AT]:
            missing = []
        if missing:
            raise CompareError(f"{path} has no {figure.row} at {', '.join(missing)}")
        for corner in corners:
            values[corner][figure.name] = found.get((figure.row, corner))
    return path, values


def build(sized: Path, folder: Path, limits: Path) -> Table:
    corners = load_corners(limits)
    band, model = read_sized(sized, corners)
    values_path, extracted = read_values(folder, corners)
    pairs = {
        corner: {figure.name: Pair(model[corner][figure.name], extracted[corner][figure.name]) for figure in FIGURES}
        for corner in corners
    }
    return Table(band, sized, values_path, corners, pairs)


# Print the table


def ghz(hz: float) -> str:
    return f"{hz / 1e9:g} GHz"


def cells(table: Table, corner: str) -> list[str]:
    out = [corner]
    for figure in FIGURES:
        pair = table.pairs[corner][figure.name]
        out.append(f"{pair.model:.{figure.decimals}f}")
        if pair.extracted is None or pair.difference is None:
            out += ["not run", ""]
        else:
            out += [f"{pair.extracted:.{figure.decimals}f}", f"{pair.difference:+.{figure.decimals}f}"]
    return out


def title(table: Table) -> str:
    return f"ppf3 model against the extracted layout, {ghz(table.band_hz[0])} to {ghz(table.band_hz[1])}"


def notes(table: Table) -> list[str]:
    out = [f"Model: {table.sized}. Extracted: {table.values}.", "The difference is extracted less model."]
    count = table.irr_corners()
    if count < len(table.corners):
        out.append(f"The least IRR was run at {count} of the {len(table.corners)} corners, so its largest difference is over those alone.")
    return out


def text_lines(table: Table) -> list[str]:
    rows = [["corner", *["model", "extracted", "difference"] * len(FIGURES)], *(cells(table, corner) for corner in table.corners)]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]

    # Widen each figure's columns to its label
    labels = [f"{figure.label} ({figure.unit})" for figure in FIGURES]
    for number, label in enumerate(labels):
        first = 1 + 3 * number
        span = sum(widths[first : first + 3]) + 4
        widths[first] += max(0, len(label) - span)
    spans = [sum(widths[1 + 3 * number : 4 + 3 * number]) + 4 for number in range(len(FIGURES))]

    # Lay out the groups, the rows and the largest differences
    lines = [title(table), "  ".join([" " * widths[0], *(label.center(span) for label, span in zip(labels, spans))]).rstrip()]
    for row in rows:
        lines.append("  ".join(cell.rjust(width) if column else cell.ljust(width) for column, (cell, width) in enumerate(zip(row, widths))))
    lines += ["", "largest |difference| over the corners:"]
    for figure, label in zip(FIGURES, labels):
        found = table.largest(figure.name)
        lines.append(f"  {label:<22}{found.difference:+.{figure.decimals}f} at {found.corner}")
    return [*lines, "", *notes(table)]


def rst_lines(table: Table) -> list[str]:
    header = ["Corner"]
    largest = ["Largest \\|difference\\|"]
    for figure in FIGURES:
        found = table.largest(figure.name)
        header += [f"{figure.label} model ({figure.unit})", "extracted", "difference"]
        largest += [f"at {found.corner}", "", f"{found.difference:+.{figure.decimals}f}"]
    lines = [f".. list-table:: {title(table)}", "   :header-rows: 1", ""]
    for row in [header, *(cells(table, corner) for corner in table.corners), largest]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def main(sized: Path, folder: Path, limits: Path, rst: bool) -> int:
    table = build(sized, folder, limits)
    if rst:
        print("\n".join(rst_lines(table)))
        print("\n".join(notes(table)), file=sys.stderr)
    else:
        print("\n".join(text_lines(table)))
    return 0
