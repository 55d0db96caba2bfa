# Verilog-A model of the ppf3 filter

from __future__ import annotations

import hashlib
import math
import re
import shutil
import subprocess
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import numpy.typing as npt
from scipy.optimize import least_squares

from diequad import kit as kitmod
from diequad import ngspice, spice
from diequad.kit import Kit
from diequad.ppf import sweep as sweep_mod
from diequad.ppf.model import OUTPUTS, PHASES, Bench, Response, solve_network

Complex = npt.NDArray[np.complex128]
Real = npt.NDArray[np.float64]

CELL = "ppf3"
MODEL = "ppf3_model"
STAGES = 3
LIMIT_DB = 0.1
LIMIT_DEG = 0.5
DIGITS = 6
COMPILE_TIMEOUT_S = 120
DB_PER_NEPER = 20 / math.log(10)

# Fit start and bounds of the elements that the schematic does not have
START_SERIES_OHM = 1.0
START_SHUNT_FARAD = 5e-15
SERIES_OHM_RANGE = (1e-3, 100.0)
SHUNT_FARAD_RANGE = (1e-18, 1e-12)
START_SPAN = 3.0
MAX_EVALUATIONS = 2000

STAGE_NODES = spice.node_names(STAGES)
SIGNAL_NODES = tuple(node for nodes in STAGE_NODES for node in nodes if node != "VSS")
ANSI = re.compile(r"\x1b\[[0-9;]*m")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    start_hz: float = 0.1e9
    stop_hz: float = 10e9
    points_per_decade: int = 25

    @property
    def points(self) -> int:
        return round(math.log10(self.stop_hz / self.start_hz) * self.points_per_decade) + 1

    def label(self) -> str:
        return f"{self.start_hz / 1e9:g} GHz to {self.stop_hz / 1e9:g} GHz, {self.points} points"


@dataclass(frozen=True)
class Branch:
    """Resistor from a to b, capacitor from b through its series resistor to c."""

    name: str
    a: str
    b: str
    c: str

    @property
    def plate(self) -> str:
        return f"s{self.name[0]}_c{self.name[1]}"


BRANCHES = tuple(
    Branch(f"{k + 1}{i}", STAGE_NODES[k][i], STAGE_NODES[k + 1][i], STAGE_NODES[k][(i + 1) % PHASES])
    for k in range(STAGES)
    for i in range(PHASES)
)

# A node whose own capacitor already goes to VSS (s1_b0 and s1_b2) gets no shunt, because
# the two would differ only by the series resistor and the fit could not tell them apart.
SHUNT_NODES = tuple(node for node in SIGNAL_NODES if not any(branch.b == node and branch.c == "VSS" for branch in BRANCHES))


@dataclass(frozen=True)
class Values:
    """Element values in ohm and farad, by branch (BRANCHES) and by shunt node (SHUNT_NODES)."""

    r_ohm: tuple[float, ...]
    c_farad: tuple[float, ...]
    series_ohm: tuple[float, ...]
    shunt_farad: tuple[float, ...]

    def __post_init__(self) -> None:
        for name, size in (("r_ohm", len(BRANCHES)), ("c_farad", len(BRANCHES)), ("series_ohm", len(BRANCHES)), ("shunt_farad", len(SHUNT_NODES))):
            values = getattr(self, name)
            if len(values) != size:
                raise ModelError(f"{name} holds {len(values)} values, expected {size}")
            if not all(math.isfinite(value) and value >= 0 for value in values):
                raise ModelError(f"{name} holds a value that is negative or not finite: {values}")

    def rounded(self) -> Values:
        def cut(values: tuple[float, ...]) -> tuple[float, ...]:
            return tuple(float(f"{value:.{DIGITS}g}") for value in values)

        return Values(cut(self.r_ohm), cut(self.c_farad), cut(self.series_ohm), cut(self.shunt_farad))

    def lines(self) -> list[str]:
        rows = ["  branch   R ohm     C fF   series ohm"]
        for index, branch in enumerate(BRANCHES):
            rows.append(
                f"  {branch.name:>6} {self.r_ohm[index]:8.2f} {self.c_farad[index] * 1e15:8.2f} {self.series_ohm[index]:10.3f}"
            )
        rows.append("  shunts to VSS in fF: " + ", ".join(f"{node} {farad * 1e15:.2f}" for node, farad in zip(SHUNT_NODES, self.shunt_farad)))
        return rows


@dataclass(frozen=True)
class Worst:
    """Largest difference of one node from the reference, model minus reference, with its frequency."""

    node: str
    db: float
    db_hz: float
    deg: float
    deg_hz: float

    @property
    def passed(self) -> bool:
        return abs(self.db) <= LIMIT_DB and abs(self.deg) <= LIMIT_DEG

    def line(self) -> str:
        verdict = "pass" if self.passed else "MISS"
        return (
            f"  {self.node:<5} {self.db:+8.4f} dB at {self.db_hz / 1e9:6.3f} GHz"
            f"  {self.deg:+8.4f} deg at {self.deg_hz / 1e9:6.3f} GHz  {verdict}"
        )


@dataclass(frozen=True)
class Comparison:
    reference: Response
    model: Response
    worst: list[Worst]

    @property
    def passed(self) -> bool:
        return all(worst.passed for worst in self.worst)


@dataclass(frozen=True)
class Fit:
    values: Values
    worst: list[Worst]
    evaluations: int


# Netlist reading


def si_value(text: str) -> float:
    try:
        return spice.spice_value(text)
    except ValueError as error:
        raise ModelError(str(error)) from None


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def net_of(node: str) -> str:
    # Keep the name before the double underscore, because Magic names the pieces of a net that it splits NET__suffix
    return node.split("__", 1)[0]


def start_values(netlist: str) -> Values:
    """Start values from the rppd and cap_cmim devices of a ppf3 netlist, by the kit's formulas."""
    found: dict[tuple[str, frozenset[str]], list[float]] = {}
    for line in logical_lines(netlist):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        settings = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        device = positional[-1].lower() if positional else ""
        if device not in ("rppd", "cap_cmim"):
            continue
        try:
            w_um, l_um = si_value(settings["w"]) * 1e6, si_value(settings["l"]) * 1e6
        except KeyError as error:
            raise ModelError(f"the device line {line!r} has no {error.args[0]}") from None
        nets = frozenset(net_of(node) for node in positional[:2])
        if device == "rppd":
            postsim = settings.get("postsim", "0") not in ("0", "0.0")
            ohm = kitmod.rppd_extracted_ohm(w_um, l_um) if postsim else kitmod.rppd_ohm(w_um, l_um)
            found.setdefault(("rppd", nets), []).append(ohm)
        else:
            found.setdefault(("cap_cmim", nets), []).append(kitmod.cmim_farad(w_um, l_um))

    # Match the devices to the schematic's branches
    r_ohm, c_farad = [], []
    for branch in BRANCHES:
        resistors = found.pop(("rppd", frozenset((branch.a, branch.b))), [])
        capacitors = found.pop(("cap_cmim", frozenset((branch.b, branch.c))), [])
        if not resistors:
            raise ModelError(f"the netlist has no rppd between {branch.a} and {branch.b}")
        if not capacitors:
            raise ModelError(f"the netlist has no cap_cmim between {branch.b} and {branch.c}")
        r_ohm.append(1 / sum(1 / ohm for ohm in resistors))
        c_farad.append(sum(capacitors))
    if found:
        (device, nets), _ = sorted(found.items(), key=lambda item: (item[0][0], sorted(item[0][1])))[0]
        raise ModelError(f"the netlist has a {device} between {' and '.join(sorted(nets))}, which no ppf3 branch joins")
    return Values(
        tuple(r_ohm), tuple(c_farad), (START_SERIES_OHM,) * len(BRANCHES), (START_SHUNT_FARAD,) * len(SHUNT_NODES)
    )


# Nodal solution of the model


def solve(values: Values, freqs: npt.ArrayLike, bench: Bench = Bench()) -> Response:
    """Voltages of every signal node against the open-circuit source voltage, in the bench."""
    hz = np.atleast_1d(np.asarray(freqs, dtype=np.float64))
    s = np.asarray(2j * np.pi * hz, dtype=np.complex128)[None, :]
    index = {node: number for number, node in enumerate(SIGNAL_NODES)}
    index["VSS"] = -1
    elements: list[tuple[int, int, Complex]] = []

    # Branches, each capacitor with its series resistor as one admittance, shunts and loads
    for number, branch in enumerate(BRANCHES):
        elements.append((index[branch.a], index[branch.b], np.full((1, hz.size), 1 / values.r_ohm[number], dtype=np.complex128)))
        elements.append((index[branch.b], index[branch.c], 1 / (values.series_ohm[number] + 1 / (s * values.c_farad[number]))))
    for node, farad in zip(SHUNT_NODES, values.shunt_farad):
        elements.append((index[node], -1, s * farad))
    for node in OUTPUTS:
        elements.append((index[node], -1, s * bench.load_farad))
    volts = solve_network(elements, len(SIGNAL_NODES), (index["IN_P"], index["IN_N"]), (1, hz.size), bench)
    return Response(hz, {node: np.asarray(volts[0, :, index[node]], dtype=np.complex128) for node in SIGNAL_NODES})


# Comparison


def differences(reference: Response, model: Response, nodes: Sequence[str] = OUTPUTS) -> list[Worst]:
    """Worst magnitude and phase difference of each node, model against reference."""
    if reference.freqs.shape != model.freqs.shape or not np.allclose(reference.freqs, model.freqs, rtol=1e-9, atol=0):
        raise ModelError(
            f"the two runs have different frequency grids: {reference.freqs.size} points from {reference.freqs[0]:g} Hz"
            f" against {model.freqs.size} points from {model.freqs[0]:g} Hz"
        )
    found = []
    for node in nodes:
        if node not in reference.outputs or node not in model.outputs:
            raise ModelError(f"node {node} is missing from a run")
        ratio = model.outputs[node] / reference.outputs[node]
        if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
            raise ModelError(f"node {node} has a zero or non-finite voltage in a run")
        db = DB_PER_NEPER * np.log(np.abs(ratio))
        deg = np.degrees(np.angle(ratio))
        at_db, at_deg = int(np.argmax(np.abs(db))), int(np.argmax(np.abs(deg)))
        found.append(Worst(node, float(db[at_db]), float(reference.freqs[at_db]), float(deg[at_deg]), float(reference.freqs[at_deg])))
    return found


# Fit


def fit(
    reference: Response,
    start: Values,
    bench: Bench = Bench(),
    series: bool = True,
    shunts: bool = True,
) -> Fit:
    """Least-squares fit of the element values to the reference's signal nodes.

    Each parameter is the natural log of a value over its start value. With series
    or shunts False, those elements are left out (held at zero).
    """
    missing = [node for node in SIGNAL_NODES if node not in reference.outputs]
    if missing:
        raise ModelError(f"the reference lacks nodes {', '.join(missing)}")
    count = len(BRANCHES)
    groups = [("r_ohm", start.r_ohm), ("c_farad", start.c_farad)]
    if series:
        groups.append(("series_ohm", start.series_ohm))
    if shunts:
        groups.append(("shunt_farad", start.shunt_farad))
    origin = np.array([value for _, values in groups for value in values], dtype=np.float64)
    if np.any(origin <= 0):
        raise ModelError("every start value of a fitted element must be above zero")

    # Bound the schematic's elements to a factor of START_SPAN around their start, the others to fixed ranges
    low, high = [], []
    for name, values in groups:
        for value in values:
            if name == "series_ohm":
                bottom, top = SERIES_OHM_RANGE
            elif name == "shunt_farad":
                bottom, top = SHUNT_FARAD_RANGE
            else:
                bottom, top = value / START_SPAN, value * START_SPAN
            if not bottom < value < top:
                raise ModelError(f"the start value {value:g} of {name} is outside {bottom:g} to {top:g}")
            low.append(math.log(bottom / value))
            high.append(math.log(top / value))

    def unpack(parameters: Real) -> Values:
        scaled = [float(value) for value in origin * np.exp(parameters)]
        parts, first = {}, 0
        for name, values in groups:
            parts[name] = tuple(scaled[first : first + len(values)])
            first += len(values)
        return Values(
            parts["r_ohm"],
            parts["c_farad"],
            parts.get("series_ohm", (0.0,) * count),
            parts.get("shunt_farad", (0.0,) * len(SHUNT_NODES)),
        )

    measured = np.array([reference.outputs[node] for node in SIGNAL_NODES])

    def residuals(parameters: Real) -> Real:
        found = solve(unpack(parameters), reference.freqs, bench)
        error = np.log(np.array([found.outputs[node] for node in SIGNAL_NODES]) / measured)
        return np.concatenate([(error.real * DB_PER_NEPER / LIMIT_DB).ravel(), (np.degrees(error.imag) / LIMIT_DEG).ravel()])

    result = least_squares(
        residuals,
        np.zeros(origin.size),
        bounds=(np.array(low), np.array(high)),
        method="trf",
        x_scale=1.0,
        ftol=1e-12,
        xtol=1e-12,
        gtol=1e-12,
        max_nfev=MAX_EVALUATIONS,
    )
    if result.status <= 0:
        raise ModelError(f"the fit did not converge: {result.message}")
    fitted = unpack(result.x).rounded()
    return Fit(fitted, differences(reference, solve(fitted, reference.freqs, bench)), int(result.nfev))


# Verilog-A text


def model_text(values: Values, source: str, digest: str, sweep: Sweep = Sweep(), bench: Bench = Bench()) -> str:
    """The Verilog-A module, every value printed to DIGITS significant digits."""
    everything = (*values.r_ohm, *values.c_farad, *values.series_ohm, *values.shunt_farad)
    if not all(value > 0 for value in everything):
        raise ModelError("a Verilog-A model needs every element above zero")

    def number(value: float) -> str:
        return f"{value:.{DIGITS}g}"

    internal = [node for node in SIGNAL_NODES if node not in spice.PORTS]
    plates = [branch.plate for branch in BRANCHES]
    lines = [
        "// Generated by diequad (diequad.views.veriloga.model_text); edit the generator, not this file.",
        f"// {CELL}: {STAGES}-stage RC polyphase filter, compact model fitted to an extracted netlist",
        "//",
        f"// Fitted to {source} (sha256 {digest})",
        f"// by least squares on its node voltages from an ngspice .ac at res_typ, cap_typ and {kitmod.TNOM_C:g} C,",
        f"// driven by {bench.source_ohm:g} ohm from each input and loaded by {bench.load_farad * 1e15:g} fF on each output.",
        f"// Valid from {sweep.start_hz / 1e9:g} GHz to {sweep.stop_hz / 1e9:g} GHz, small signal, typical corner and",
        f"// {kitmod.TNOM_C:g} C only. The resistors carry no noise.",
        "",
        '`include "disciplines.vams"',
        "",
        f"module {CELL}({', '.join(spice.PORTS)});",
        f"    inout {', '.join(spice.PORTS)};",
        f"    electrical {', '.join(spice.PORTS)};",
        f"    electrical {', '.join(internal)};",
        f"    electrical {', '.join(plates)};",
        "",
    ]

    # Write the parameters by stage, then the shunts
    for stage in range(1, STAGES + 1):
        lines.append(f"    // Stage {stage}: resistors, capacitors and the capacitors' series resistors")
        for place, branch in enumerate(BRANCHES):
            if branch.name[0] != str(stage):
                continue
            lines.append(f"    parameter real r{branch.name} = {number(values.r_ohm[place])} from (0:inf);")
            lines.append(f"    parameter real c{branch.name} = {number(values.c_farad[place])} from (0:inf);")
            lines.append(f"    parameter real rc{branch.name} = {number(values.series_ohm[place])} from (0:inf);")
    lines.append("    // Shunts to VSS")
    for node, farad in zip(SHUNT_NODES, values.shunt_farad):
        lines.append(f"    parameter real csh_{node.lower()} = {number(farad)} from (0:inf);")

    lines += ["", "    analog begin"]
    for stage in range(1, STAGES + 1):
        lines.append(f"        // Stage {stage}")
        for branch in BRANCHES:
            if branch.name[0] != str(stage):
                continue
            name, a, b, c, plate = branch.name, branch.a, branch.b, branch.c, branch.plate
            lines.append(f"        I({a}, {b}) <+ V({a}, {b}) / r{name};")
            lines.append(f"        I({b}, {plate}) <+ V({b}, {plate}) / rc{name};")
            lines.append(f"        I({plate}, {c}) <+ c{name} * ddt(V({plate}, {c}));")
    lines.append("        // Shunts to VSS")
    for node in SHUNT_NODES:
        lines.append(f"        I({node}, VSS) <+ csh_{node.lower()} * ddt(V({node}, VSS));")
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


# Compile and simulate


def compile_model(source: Path, folder: Path) -> Path:
    """Compile a Verilog-A file with openvaf into folder, and return the OSDI file."""
    program = shutil.which("openvaf")
    if program is None:
        raise ModelError("openvaf is not on PATH")
    if not source.is_file():
        raise ModelError(f"no Verilog-A file at {source}")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{source.stem}.osdi"
    target.unlink(missing_ok=True)

    # Compile for a generic CPU, because openvaf's default tunes the code to the build machine's own
    try:
        done = subprocess.run(
            [program, "--target_cpu", "generic", "-o", str(target.resolve()), str(source.resolve())],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=COMPILE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"openvaf ran past {COMPILE_TIMEOUT_S} s on {source}") from error
    printed = ANSI.sub("", done.stdout + done.stderr)
    (folder / "openvaf.log").write_text(printed)

    # Check exit code and output
    if done.returncode != 0:
        errors = [line.strip() for line in printed.splitlines() if line.strip().startswith(("error", "-->"))]
        reason = " ".join(errors[:2]) or " ".join(printed.split()[-12:]) or "no message"
        raise ModelError(f"openvaf could not compile {source} (exit {done.returncode}): {reason}")
    if not target.is_file():
        raise ModelError(f"openvaf wrote no OSDI file at {target}")
    return target


def wrapper(folder: Path) -> Path:
    """The compiled module as a ppf3 subcircuit, so the sweep calls the model as it calls a netlist."""
    path = folder / f"{CELL}_model.spice"
    ports = " ".join(spice.PORTS)
    spice.write_text(path, "\n".join([
        f"* {CELL} Verilog-A model as a subcircuit",
        f".subckt {CELL} {ports}",
        f"n{CELL} {ports} {MODEL}",
        f".model {MODEL} {CELL}",
        f".ends {CELL}",
        "",
    ]))
    return path


def spanned(response: Response, where: Path, sweep: Sweep) -> Response:
    """The response, once its frequencies are found to span the sweep."""
    hz = response.freqs
    if hz.size != sweep.points or not np.isclose(hz[0], sweep.start_hz, rtol=1e-9) or not np.isclose(hz[-1], sweep.stop_hz, rtol=1e-9):
        raise ModelError(
            f"the table {where} holds {hz.size} points from {hz[0]:g} Hz to {hz[-1]:g} Hz,"
            f" expected {sweep.points} from {sweep.start_hz:g} Hz to {sweep.stop_hz:g} Hz"
        )
    return response


def read_response(path: Path, nodes: Sequence[str], sweep: Sweep = Sweep(), bench: Bench = Bench()) -> Response:
    """Read a sweep table and check that it spans the sweep."""
    return spanned(sweep_mod.read_response(path, nodes, bench), path, sweep)


def simulate(
    netlist: Path,
    nodes: Sequence[str],
    folder: Path,
    kit: Kit,
    sweep: Sweep = Sweep(),
    bench: Bench = Bench(),
    osdi: Sequence[Path] = (),
) -> Response:
    """One ngspice run of the bench around a ppf3 netlist, at typical."""
    found = sweep_mod.simulate(
        netlist, CELL, folder, kit, sweep.start_hz, sweep.stop_hz, sweep.points_per_decade, bench,
        ngspice.corner_lines(kit), nodes, osdi,
    )
    return spanned(found, folder / "table.txt", sweep)


def check(model: Path, extracted: Path, folder: Path, kit: Kit, sweep: Sweep = Sweep(), bench: Bench = Bench()) -> Comparison:
    """Compile the model and compare its outputs with the extracted netlist's, one ngspice run each."""
    if not extracted.is_file():
        raise ModelError(f"no extracted netlist at {extracted}")
    osdi = compile_model(model, folder / "model")
    model_response = simulate(wrapper(folder / "model"), OUTPUTS, folder / "model", kit, sweep, bench, osdi=[osdi])
    reference = simulate(extracted, OUTPUTS, folder / "extracted", kit, sweep, bench)
    return Comparison(reference, model_response, differences(reference, model_response))


def make_model(extracted: Path, out: Path, folder: Path, kit: Kit, sweep: Sweep = Sweep(), bench: Bench = Bench()) -> Fit:
    """Fit the model to the extracted netlist and write its Verilog-A text."""
    try:
        data = extracted.read_bytes()
    except OSError as error:
        raise ModelError(f"no extracted netlist at {extracted}: {error.strerror}") from error
    start = start_values(data.decode())
    reference = simulate(extracted, SIGNAL_NODES, folder / "fit", kit, sweep, bench)
    found = fit(reference, start, bench)
    spice.write_text(out, model_text(found.values, str(extracted), hashlib.sha256(data).hexdigest(), sweep, bench))
    return found


def main(extracted: Path, out: Path, work: Path, kit: Kit, check_only: bool) -> int:
    """The ppf3-model command: fit and write, or with check_only compare the model at out."""
    sweep = Sweep()
    if check_only:
        print(f"{out} against {extracted} in ngspice, {sweep.label()}, model minus extraction:")
        comparison = check(out, extracted, work / "check", kit, sweep)
        print("\n".join(worst.line() for worst in comparison.worst))
        verdict = "pass" if comparison.passed else "MISS"
        print(f"limits {LIMIT_DB:g} dB and {LIMIT_DEG:g} deg on every output: {verdict}")
        return 0 if comparison.passed else 1
    found = make_model(extracted, out, work, kit, sweep)
    print(f"fitted {out} to {extracted} in {found.evaluations} evaluations")
    print("\n".join(found.values.lines()))
    print(f"worst difference of the fit from the extracted netlist, {sweep.label()}, model minus extraction:")
    print("\n".join(worst.line() for worst in found.worst))
    return 0
