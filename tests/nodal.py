# Nodal model of a ppf3 netlist in its ac bench

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np
import numpy.typing as npt

from diequad import kit

CELL = "ppf3"
GROUND = "0"
SOURCE_OHM = 50.0
SOURCE_VOLT = {"in_p": 0.5, "in_n": -0.5}
LOAD_FARAD = 100e-15
LOADS = ("i_p", "i_n", "q_p", "q_n")
LOSS_HZ = 1.5e9

# Pins per kit device. The rppd bulk pin and its body capacitance are left out,
# which puts the outputs about 0.1 % above ngspice at 1.5 GHz.
PINS = {"rppd": 3, "cap_cmim": 2}

Complex = npt.NDArray[np.complexfloating[Any, Any]]
Real = npt.NDArray[np.float64]


@dataclass(frozen=True)
class Branch:
    name: str
    kind: str
    a: str
    b: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Response:
    freqs: Real
    vi: Complex
    vq: Complex

    def at(self, hz: float) -> int:
        index = int(np.argmin(np.abs(self.freqs - hz)))
        if abs(self.freqs[index] - hz) > 1.0:
            raise ValueError(f"the sweep has no point at {hz:g} Hz")
        return index


@dataclass(frozen=True)
class Figures:
    amp_imbalance_db: float
    phase_error_deg: float
    irr_min_dbc: float
    loss_db: float

    @classmethod
    def from_results(cls, results: dict[str, float]) -> Figures:
        return cls(*(results[name] for name in FIGURE_NAMES))

    def as_dict(self) -> dict[str, float]:
        return {name: getattr(self, name) for name in FIGURE_NAMES}

    def line(self) -> str:
        return (
            f"amp {self.amp_imbalance_db:8.4f} dB  phase {self.phase_error_deg:9.4f} deg"
            f"  irr {self.irr_min_dbc:8.3f} dBc  loss {self.loss_db:7.4f} dB"
        )


FIGURE_NAMES = ("amp_imbalance_db", "phase_error_deg", "irr_min_dbc", "loss_db")


def sweep(bench_text: str) -> Real:
    match = re.search(r"^\s*ac\s+lin\s+(\d+)\s+(\S+)\s+(\S+)\s*$", bench_text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ValueError("the bench has no 'ac lin' sweep")
    points, start, stop = match.groups()
    return np.linspace(float(start), float(stop), int(points))


def length_um(text: str) -> float:
    value = text.split("=", 1)[1].lower()
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def bench_node(ports: dict[str, str], name: str) -> str:
    return ports.get(name, "xdut." + name)


def read_branches(netlist_text: str, bench_text: str) -> list[Branch]:
    # Map subcircuit ports to bench nodes through the instance line
    lines = [line.split() for line in bench_text.lower().splitlines()[1:]]
    instances = [tokens for tokens in lines if tokens and tokens[0].startswith("x") and tokens[-1] == CELL]
    if len(instances) != 1:
        raise ValueError(f"the bench needs exactly one {CELL} instance, found {len(instances)}")
    outer = instances[0][1:-1]

    # Read kit devices between .subckt and .ends
    branches: list[Branch] = []
    ports: dict[str, str] | None = None
    for raw in netlist_text.lower().splitlines():
        tokens = raw.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[:2] == [".subckt", CELL]:
            ports = dict(zip(tokens[2:], outer, strict=True))
        elif ports is None:
            continue
        elif tokens[0] == ".ends":
            return branches
        elif tokens[0].startswith("x") and len(tokens) > 3 and PINS.get(tokens[-3]) == len(tokens) - 4:
            kind, w, l = tokens[-3:]
            if not (w.startswith("w=") and l.startswith("l=")):
                raise ValueError(f"expected w= then l= in: {raw.strip()}")
            a, b = bench_node(ports, tokens[1]), bench_node(ports, tokens[2])
            branches.append(Branch(tokens[0], kind, a, b, length_um(w), length_um(l)))
        else:
            raise ValueError(f"the nodal model has no element for: {raw.strip()}")
    raise ValueError(f"the netlist has no complete .subckt {CELL}")


def solve(
    branches: list[Branch], freqs: Real, res: str = "typ", cap: str = "typ", temp_c: float = kit.TNOM_C
) -> Response:
    s = 2j * np.pi * freqs
    admittances: list[tuple[str, str, Complex]] = []

    # Kit devices
    for branch in branches:
        if branch.kind == "rppd":
            ohm = kit.rppd_ohm(branch.w_um, branch.l_um, res, temp_c)
            admittances.append((branch.a, branch.b, np.full(freqs.shape, 1 / ohm, dtype=np.complex128)))
        else:
            farad = kit.cmim_farad(branch.w_um, branch.l_um, cap, temp_c)
            impedance = kit.CMIM_SERIES_OHM + 1 / (s * farad)
            admittances.append((branch.a, branch.b, (1 / impedance).astype(np.complex128)))

    # Bench sources and loads
    for name in SOURCE_VOLT:
        admittances.append((name, GROUND, np.full(freqs.shape, 1 / SOURCE_OHM, dtype=np.complex128)))
    for name in LOADS:
        admittances.append((name, GROUND, s * LOAD_FARAD))

    # Stamp the admittance matrix
    nodes = sorted({n for a, b, _ in admittances for n in (a, b)} - {GROUND})
    index = {name: i for i, name in enumerate(nodes)}
    matrix = np.zeros((freqs.size, len(nodes), len(nodes)), dtype=np.complex128)
    for a, b, y in admittances:
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != GROUND and q != GROUND:
                matrix[:, index[p], index[q]] += sign * y

    # Inject Norton source currents and solve
    current = np.zeros((freqs.size, len(nodes), 1), dtype=np.complex128)
    for name, volt in SOURCE_VOLT.items():
        current[:, index[name], 0] = volt / SOURCE_OHM
    volts = np.linalg.solve(matrix, current)[:, :, 0]

    def v(name: str) -> Complex:
        return volts[:, index[name]]

    return Response(freqs, v("i_p") - v("i_n"), v("q_p") - v("q_n"))


def figures(response: Response) -> Figures:
    ratio = response.vi / response.vq
    amp = np.abs(ratio)
    theta = np.angle(ratio * -1j)
    amp_db = 20 * np.log10(amp)
    cos = np.cos(theta)
    irr = 10 * np.log10((amp**2 + 2 * amp * cos + 1) / (amp**2 - 2 * amp * cos + 1))
    at = response.at(LOSS_HZ)
    weakest = min(abs(response.vi[at]), abs(response.vq[at]))
    return Figures(
        amp_imbalance_db=float(np.max(np.abs(amp_db))),
        phase_error_deg=float(np.max(np.abs(np.degrees(theta)))),
        irr_min_dbc=float(np.min(irr)),
        loss_db=float(-20 * np.log10(weakest)),
    )


def model(netlist: Path, bench_text: str, res: str = "typ", cap: str = "typ", temp_c: float = kit.TNOM_C) -> Response:
    branches = read_branches(netlist.read_text(), bench_text)
    return solve(branches, sweep(bench_text), res, cap, temp_c)
