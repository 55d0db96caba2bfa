# Look-up in the gm/ID tables

from __future__ import annotations

import csv
import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import numpy.typing as npt
from scipy.interpolate import CubicHermiteSpline, CubicSpline
from scipy.optimize import brentq

from diequad.gmc.gmid import COLUMNS, DEVICES, MEASURED, TABLES, OperatingPoint, table_name

Array = npt.NDArray[np.float64]

# Interpolated as a logarithm, because it spans decades below threshold. Gate
# leakage can turn gm and gds negative far below threshold, so they stay linear.
LOGARITHMIC = ("id_a_per_um",)

# Slack on the table's edges, well below the grid steps
EDGE = 1e-9

CURRENT = MEASURED.index("id_a_per_um")
GDS = MEASURED.index("gds_s_per_um")


class TableError(ValueError):
    pass


def _axis(values: list[float], name: str, path: Path) -> Array:
    axis = np.array(sorted(set(values)), dtype=np.float64)
    if axis.size < 2 and name != "l_um":
        raise TableError(f"{path} holds a single {name}; a table needs at least two")
    return axis


def _lagrange_weights(x: float, nodes: Array) -> Array:
    weights = np.ones(nodes.size, dtype=np.float64)
    for i, node in enumerate(nodes):
        for j, other in enumerate(nodes):
            if j != i:
                weights[i] *= (x - other) / (node - other)
    return weights


@dataclass(frozen=True)
class Table:
    """The sweep of one device at one corner, on a full grid of L, VDS and VGS.

    values holds every measured figure on that grid, in the order of MEASURED,
    with the drain current as its logarithm. Between grid points the figures are
    cubic splines in VGS, a polynomial through the three nearest VDS points, and
    a cubic spline in log L through every length. The drain current and gds go
    through every VDS point as a cubic Hermite spline, gds being the slope.
    """

    device: str
    corner: str
    path: Path
    lengths_um: Array
    vds_v: Array
    vgs_v: Array
    values: Array
    splines: tuple[tuple[CubicSpline, ...], ...]

    def _check_edges(self, l_um: float, vds_v: float, vgs_v: float | None = None) -> None:
        checks = [("L", l_um, self.lengths_um, "um"), ("VDS", vds_v, self.vds_v, "V")]
        if vgs_v is not None:
            checks.append(("VGS", vgs_v, self.vgs_v, "V"))
        for name, value, axis, unit in checks:
            if not math.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
                raise TableError(
                    f"{name} {value:g} {unit} is outside the {self.device} table at {self.corner}"
                    f" ({axis[0]:g} {unit} to {axis[-1]:g} {unit})"
                )

    def _drain_weights(self, vds_v: float) -> tuple[slice, Array]:
        """The three VDS points nearest the bias, or all of them when fewer, with their weights."""
        count = self.vds_v.size
        start = 0
        if count > 3:
            nearest = int(np.argmin(np.abs(self.vds_v - vds_v)))
            start = min(max(nearest - 1, 0), count - 3)
        stencil = slice(start, min(start + 3, count))
        return stencil, _lagrange_weights(vds_v, self.vds_v[stencil])

    def _mix_drains(self, nodes: Array, vds_v: float) -> Array:
        """Figures at one VDS from figures at every VDS point, along the first axis."""
        stencil, weights = self._drain_weights(vds_v)
        mixed = np.tensordot(weights, nodes[stencil], axes=1)
        log_current = nodes[..., CURRENT]
        slope = nodes[..., GDS] / np.exp(log_current)
        spline = CubicHermiteSpline(self.vds_v, log_current, slope, axis=0)
        mixed[..., CURRENT] = spline(vds_v)
        mixed[..., GDS] = np.exp(mixed[..., CURRENT]) * spline(vds_v, 1)
        return np.asarray(mixed, dtype=np.float64)

    def _exact_length(self, l_um: float) -> int | None:
        exact = np.flatnonzero(np.abs(self.lengths_um - l_um) <= EDGE)
        return int(exact[0]) if exact.size else None

    def _across_lengths(self, by_length: Array, l_um: float) -> Array:
        spline = CubicSpline(np.log(self.lengths_um), by_length, axis=0)
        return np.asarray(spline(math.log(l_um)), dtype=np.float64)

    def _point(self, raw: Array, l_um: float, vds_v: float, vgs_v: float) -> OperatingPoint:
        values = {name: float(value) for name, value in zip(MEASURED, raw)}
        for name in LOGARITHMIC:
            values[name] = math.exp(values[name])
        return OperatingPoint(self.device, self.corner, l_um, vds_v, vgs_v, **values)

    def at(self, l_um: float, vds_v: float, vgs_v: float) -> OperatingPoint:
        """Interpolated figures at a gate length, drain voltage and gate voltage."""
        self._check_edges(l_um, vds_v, vgs_v)

        def at_length(i: int) -> Array:
            return self._mix_drains(np.array([spline(vgs_v) for spline in self.splines[i]]), vds_v)

        exact = self._exact_length(l_um)
        if exact is not None:
            raw = at_length(exact)
        else:
            raw = self._across_lengths(np.array([at_length(i) for i in range(self.lengths_um.size)]), l_um)
        return self._point(raw, l_um, vds_v, vgs_v)

    def at_gm_id(self, l_um: float, vds_v: float, gm_id_per_v: float) -> OperatingPoint:
        """Figures at the gate voltage that gives a gm/ID, on the falling side of its peak."""
        self._check_edges(l_um, vds_v)
        by_length = np.array([self._mix_drains(self.values[i], vds_v) for i in range(self.lengths_um.size)])
        exact = self._exact_length(l_um)
        curves = by_length[exact] if exact is not None else self._across_lengths(by_length, l_um)
        gm = curves[:, MEASURED.index("gm_s_per_um")]
        current = curves[:, MEASURED.index("id_a_per_um")]
        ratio = gm / np.exp(current)
        peak = int(np.argmax(ratio))
        low, high = float(ratio[-1]), float(ratio[peak])
        if not math.isfinite(gm_id_per_v) or not low - EDGE <= gm_id_per_v <= high + EDGE:
            raise TableError(
                f"gm/ID {gm_id_per_v:g} /V is outside the {self.device} table at {self.corner},"
                f" L {l_um:g} um, VDS {vds_v:g} V ({low:.3f} /V to {high:.3f} /V)"
            )
        spline = CubicSpline(self.vgs_v, curves, axis=0)

        def excess(vgs: float) -> float:
            raw = spline(vgs)
            return float(raw[MEASURED.index("gm_s_per_um")] / math.exp(raw[MEASURED.index("id_a_per_um")])) - gm_id_per_v

        # Bracket on the grid, then solve between the two points
        index = peak + int(np.searchsorted(-ratio[peak:], -gm_id_per_v))
        index = min(max(index, peak + 1), self.vgs_v.size - 1)
        left, right = float(self.vgs_v[index - 1]), float(self.vgs_v[index])
        if excess(left) * excess(right) > 0:
            vgs = left if abs(excess(left)) < abs(excess(right)) else right
        else:
            vgs = float(brentq(excess, left, right, xtol=1e-9))
        return self._point(np.asarray(spline(vgs), dtype=np.float64), l_um, vds_v, vgs)


def load_table(path: Path, device: str | None = None, corner: str | None = None) -> Table:
    """Read a table written by diequad gmid; a missing, garbled or foreign file fails."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the gm/ID table {path}: {error}") from error
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"the gm/ID table {path} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    needed = COLUMNS[: 5 + len(MEASURED)]
    missing = [name for name in needed if name not in header]
    if missing:
        raise TableError(f"the gm/ID table {path} has no column {', '.join(missing)}")
    where = {name: header.index(name) for name in needed}

    # Check each row whole
    records: dict[tuple[float, float, float], list[float]] = {}
    names: set[tuple[str, str]] = set()
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise TableError(f"row {number} of {path} has {len(fields)} fields, expected {len(header)}")
        names.add((fields[where["device"]], fields[where["corner"]]))
        try:
            key = tuple(float(fields[where[name]]) for name in ("l_um", "vds_v", "vgs_v"))
            values = [float(fields[where[name]]) for name in MEASURED]
        except ValueError:
            raise TableError(f"row {number} of {path} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in (*key, *values)):
            raise TableError(f"row {number} of {path} holds a value that is not finite")
        if any(values[MEASURED.index(name)] <= 0 for name in LOGARITHMIC):
            raise TableError(f"row {number} of {path} has a drain current that is not positive")
        if key in records:
            raise TableError(f"row {number} of {path} repeats L {key[0]:g} um, VDS {key[1]:g} V, VGS {key[2]:g} V")
        records[(key[0], key[1], key[2])] = values
    if not records:
        raise TableError(f"the gm/ID table {path} has no rows")

    # Check the device and corner
    if len(names) != 1:
        raise TableError(f"the gm/ID table {path} mixes devices or corners: {sorted(names)}")
    found_device, found_corner = names.pop()
    if found_device not in DEVICES:
        raise TableError(f"the gm/ID table {path} holds the unknown device {found_device!r}")
    if device is not None and found_device != device:
        raise TableError(f"the gm/ID table {path} holds {found_device}, not {device}")
    if corner is not None and found_corner != corner:
        raise TableError(f"the gm/ID table {path} holds the corner {found_corner}, not {corner}")

    # Fill the full grid
    lengths = _axis([key[0] for key in records], "l_um", path)
    drains = _axis([key[1] for key in records], "vds_v", path)
    gates = _axis([key[2] for key in records], "vgs_v", path)
    if len(records) != lengths.size * drains.size * gates.size:
        raise TableError(
            f"the gm/ID table {path} is not a full grid: {len(records)} rows for"
            f" {lengths.size} lengths, {drains.size} drain and {gates.size} gate voltages"
        )
    grid = np.empty((lengths.size, drains.size, gates.size, len(MEASURED)), dtype=np.float64)
    for (l_um, vds, vgs), values in records.items():
        index = (int(np.searchsorted(lengths, l_um)), int(np.searchsorted(drains, vds)), int(np.searchsorted(gates, vgs)))
        grid[index] = values
    for name in LOGARITHMIC:
        grid[..., MEASURED.index(name)] = np.log(grid[..., MEASURED.index(name)])
    splines = tuple(
        tuple(CubicSpline(gates, grid[i, j], axis=0) for j in range(drains.size)) for i in range(lengths.size)
    )
    return Table(found_device, found_corner, path, lengths, drains, gates, grid, splines)


def table_for(device: str, corner: str, folder: Path = TABLES) -> Table:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    path = folder / table_name(device, corner)
    if not path.is_file():
        raise TableError(f"there is no gm/ID table of {device} at {corner} ({path}); make gmid writes them")
    return load_table(path, device, corner)


def tables_for(corners: Sequence[str], folder: Path = TABLES) -> dict[str, tuple[Table, Table]]:
    """The NMOS and PMOS tables of every corner."""
    nmos, pmos = DEVICES
    return {corner: (table_for(nmos, corner, folder), table_for(pmos, corner, folder)) for corner in corners}
