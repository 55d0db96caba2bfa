# gm/ID sweeps of the sg13_lv transistors

from __future__ import annotations

import math
import re
import subprocess
import tomllib
from collections.abc import Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from diequad import ngspice, spice
from diequad.kit import Kit

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LENGTHS_UM = (0.13, 0.18, 0.26, 0.5, 1.0)
VDS_V = (0.3, 0.6, 0.9)
VGS_STEP_V = 0.01
VGS_MAX_V = 1.2

# Fingers of 2 um: one alone, and ten that share their source and drain
# diffusions. Currents and conductances per um are the same for both, but the
# folded device has about 17% less gate and 32% less drain capacitance per um,
# so the tables hold both sets of capacitances.
FINGER_UM = 2.0
FOLDED_FINGERS = 10

# Small-signal frequency of the sweep. The PSP model is quasi-static, so the
# admittances are G + jwC at any frequency.
PROBE_HZ = 10e6

COLUMNS = (
    "device",
    "corner",
    "l_um",
    "vds_v",
    "vgs_v",
    "id_a_per_um",
    "gm_s_per_um",
    "gds_s_per_um",
    "gmb_s_per_um",
    "cgg_f_per_um",
    "cgd_f_per_um",
    "cdg_f_per_um",
    "cdd_f_per_um",
    "cgg_folded_f_per_um",
    "cgd_folded_f_per_um",
    "cdg_folded_f_per_um",
    "cdd_folded_f_per_um",
    "ft_hz",
    "gm_id_per_v",
    "gm_gds",
)
MEASURED = COLUMNS[5:17]

TABLES = Path(__file__).resolve().parent / "tables"
GENERATOR = "diequad gmid (diequad.gmc.gmid)"

ROW = re.compile(r"^row\s+(.*)$")


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    """One corner of the gm-C specification: process, supply, temperature and passives."""

    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str = "typ"
    cap: str = "typ"


def load_corners(limits: Path) -> tuple[Corner, ...]:
    """Corners of a locked limits file, in its order."""
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"cannot read the corners of {limits}: {error}") from error
    return corners_of(table, limits)


def corners_of(table: Mapping[str, Any], limits: Path) -> tuple[Corner, ...]:
    """Corners of a limits file's parsed table, in its order, each named once."""
    found = table.get("corner", [])
    corners: list[Corner] = []
    for entry in found if isinstance(found, list) else []:
        try:
            corner = Corner(
                str(entry["name"]),
                str(entry["process"]),
                float(entry["vdd"]),
                float(entry["temp"]),
                str(entry.get("res", "typ")),
                str(entry.get("cap", "typ")),
            )
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise GmidError(f"corner {entry!r} in {limits} needs a name, process, vdd and temp: {error}") from error
        if corner.process not in PROCESSES:
            raise GmidError(f"corner {corner.name} of {limits} names the process {corner.process!r}; expected one of {PROCESSES}")
        if corner.name in [earlier.name for earlier in corners]:
            raise GmidError(f"{limits} names the corner {corner.name} twice")
        corners.append(corner)
    if not corners:
        raise GmidError(f"{limits} names no corner")
    return tuple(corners)


def row_limit(limits: Path, name: str, unit: str, bound: str) -> float:
    """The max or min of one row of a limits file, in the unit given."""
    if bound not in ("max", "min"):
        raise GmidError(f"a row's bound is max or min, not {bound!r}")
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"cannot read the specification {limits}: {error}") from error
    for row in table.get("spec", []):
        value = row.get(bound) if isinstance(row, dict) and row.get("name") == name else None
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            if row.get("unit") != unit:
                raise GmidError(f"the row {name!r} of {limits} is in {row.get('unit')!r}, expected {unit!r}")
            return float(value)
    raise GmidError(f"the specification {limits} has no {bound} for the row {name!r}")


def polarity(device: str) -> int:
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    return 1 if device == "sg13_lv_nmos" else -1


def vgs_grid() -> list[float]:
    return [round(step * VGS_STEP_V, 6) for step in range(round(VGS_MAX_V / VGS_STEP_V) + 1)]


def mos_library(kit: Kit) -> Path:
    library = kit.models / "cornerMOSlv.lib"
    if not library.is_file():
        raise GmidError(f"kit {kit.name!r} has no {library}")
    return library


def sweep_deck(kit: Kit, device: str, corner: Corner, l_um: float, vds_v: Sequence[float] = VDS_V, vgs_v: Sequence[float] | None = None) -> str:
    """One device, corner and length: an operating point and a small-signal point at every bias."""
    sign = polarity(device)
    gates = vgs_grid() if vgs_v is None else list(vgs_v)
    return spice.render(
        "gmid_sweep.sp.j2",
        device=device,
        corner=corner,
        library=mos_library(kit),
        l_um=f"{l_um:g}",
        finger_um=f"{FINGER_UM:g}",
        folded_um=f"{FINGER_UM * FOLDED_FINGERS:g}",
        fingers=FOLDED_FINGERS,
        drains=" ".join(f"{sign * value:.4f}" for value in vds_v),
        gates=" ".join(f"{sign * value:.4f}" for value in gates),
        probe_hz=f"{PROBE_HZ:g}",
        generator="diequad.gmc.gmid.sweep_deck",
    )


@dataclass(frozen=True)
class OperatingPoint:
    """One bias point of one device, per um of width, PMOS as magnitudes."""

    device: str
    corner: str
    l_um: float
    vds_v: float
    vgs_v: float
    id_a_per_um: float
    gm_s_per_um: float
    gds_s_per_um: float
    gmb_s_per_um: float
    cgg_f_per_um: float
    cgd_f_per_um: float
    cdg_f_per_um: float
    cdd_f_per_um: float
    cgg_folded_f_per_um: float
    cgd_folded_f_per_um: float
    cdg_folded_f_per_um: float
    cdd_folded_f_per_um: float

    @property
    def ft_hz(self) -> float:
        return self.gm_s_per_um / (2 * math.pi * self.cgg_f_per_um)

    @property
    def gm_id_per_v(self) -> float:
        return self.gm_s_per_um / self.id_a_per_um

    @property
    def gm_gds(self) -> float:
        return self.gm_s_per_um / self.gds_s_per_um

    def values(self) -> list[str]:
        numbers = [getattr(self, name) for name in MEASURED] + [self.ft_hz, self.gm_id_per_v, self.gm_gds]
        return [self.device, self.corner, f"{self.l_um:g}", f"{self.vds_v:g}", f"{self.vgs_v:g}", *(f"{value:.6g}" for value in numbers)]


def parse_rows(printed: str, device: str, corner: str, l_um: float, vds_v: Sequence[float], vgs_v: Sequence[float]) -> list[OperatingPoint]:
    """The sweep's row lines, in the deck's order, as magnitudes per um of width."""
    sign = polarity(device)
    expected = [(drain, gate) for drain in vds_v for gate in vgs_v]
    lines = [match.group(1).split() for line in printed.splitlines() if (match := ROW.match(line.strip()))]
    if len(lines) != len(expected):
        raise GmidError(f"the {device} sweep at {corner}, L {l_um:g} um printed {len(lines)} rows, expected {len(expected)}")
    rows = []
    for tokens, (drain, gate) in zip(lines, expected):
        if len(tokens) != 2 + len(MEASURED):
            raise GmidError(f"the {device} sweep printed a row of {len(tokens)} values: {' '.join(tokens)}")
        try:
            numbers = [float(token) for token in tokens]
        except ValueError:
            raise GmidError(f"the {device} sweep printed a row that is not all numbers: {' '.join(tokens)}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise GmidError(f"the {device} sweep printed a value that is not finite: {' '.join(tokens)}")
        if not (math.isclose(numbers[0], sign * drain, abs_tol=1e-6) and math.isclose(numbers[1], sign * gate, abs_tol=1e-6)):
            raise GmidError(f"the {device} sweep printed the bias {numbers[0]:g} V, {numbers[1]:g} V where {sign * drain:g} V, {sign * gate:g} V was due")

        # Drain current flows in for the NMOS and out for the PMOS
        current, gm, gds, gmb, cgg, cgd, cdg, cdd, cgg_folded, cgd_folded, cdg_folded, cdd_folded = numbers[2:]
        current *= sign
        if current <= 0:
            raise GmidError(f"the {device} drain current at VGS {gate:g} V, VDS {drain:g} V has the wrong sign ({sign * current:g} A into the drain)")
        if gds == 0 or min(cgg, cdd, cgg_folded, cdd_folded) <= 0:
            raise GmidError(f"the {device} sweep at VGS {gate:g} V, VDS {drain:g} V has a gds of zero or a capacitance that is not positive")
        single, folded = FINGER_UM, FINGER_UM * FOLDED_FINGERS
        rows.append(OperatingPoint(
            device, corner, l_um, drain, gate,
            current / single, gm / single, gds / single, gmb / single, cgg / single, cgd / single, cdg / single, cdd / single,
            cgg_folded / folded, cgd_folded / folded, cdg_folded / folded, cdd_folded / folded,
        ))
    return rows


def sweep(kit: Kit, device: str, corner: Corner, l_um: float, folder: Path, vds_v: Sequence[float] = VDS_V, vgs_v: Sequence[float] | None = None) -> list[OperatingPoint]:
    gates = vgs_grid() if vgs_v is None else list(vgs_v)
    deck = sweep_deck(kit, device, corner, l_um, vds_v, gates)
    printed = ngspice.execute(deck, folder, kit, timeout_s=300, modules=ngspice.MOS_MODULES)
    return parse_rows(printed, device, corner.name, l_um, vds_v, gates)


def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GmidError(f"cannot read the ngspice version: {error}") from error
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if found is None:
        raise GmidError(f"ngspice -v printed no version: {done.stdout.strip()[:200]}")
    return f"ngspice-{found.group(1)}"


def table_name(device: str, corner: str) -> str:
    return f"{device}_{corner}.csv"


def table_text(device: str, corner: Corner, rows: Sequence[OperatingPoint], version: str) -> str:
    header = (
        f"# Generated by {GENERATOR} with {version}, cornerMOSlv.lib mos_{corner.process} at {corner.temp_c:g} C;"
        f" figures per um of width of {FINGER_UM:g} um fingers, capacitances of one finger alone and of {FOLDED_FINGERS} folded fingers,"
        " PMOS as magnitudes; edit the generator, not this file"
    )
    lines = [header, ",".join(COLUMNS)]
    lines += [",".join(row.values()) for row in rows]
    return "\n".join(lines) + "\n"


def build_tables(
    kit: Kit,
    corners: Sequence[Corner],
    out: Path,
    work: Path,
    devices: Sequence[str] = DEVICES,
    lengths_um: Sequence[float] = LENGTHS_UM,
    jobs: int = 1,
) -> list[Path]:
    """Sweep every device, corner and length, one run folder a job, and write a table a device and corner."""
    if jobs < 1:
        raise GmidError(f"jobs must be 1 or more, got {jobs}")
    for device in devices:
        polarity(device)
    out.mkdir(parents=True, exist_ok=True)
    version = ngspice_version()
    runs = [(device, corner, l_um) for device in devices for corner in corners for l_um in lengths_um]

    # Sweep in parallel, one folder a run
    def one(run: tuple[str, Corner, float]) -> list[OperatingPoint]:
        device, corner, l_um = run
        folder = work / f"{device}_{corner.name}_l{l_um:g}"
        rows = sweep(kit, device, corner, l_um, folder)
        print(f"gmid: {device} at {corner.name}, L {l_um:g} um: {len(rows)} points\n", end="", flush=True)
        return rows

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))

    # Write every table only once all sweeps have run
    written = []
    for device in devices:
        for corner in corners:
            rows = [row for run, found in zip(runs, results) if run[0] == device and run[1] == corner for row in found]
            path = out / table_name(device, corner.name)
            spice.write_text(path, table_text(device, corner, rows, version))
            written.append(path)
    return written
