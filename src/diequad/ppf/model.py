# Four-phase nodal model of an RC polyphase filter

from __future__ import annotations

import math
import tomllib
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import numpy.typing as npt

from diequad import irr, kit
from diequad.ppf import layout as drawn
from diequad.ppf.design import PpfDesign

Complex = npt.NDArray[np.complex128]
Real = npt.NDArray[np.float64]

PHASES = 4
OUTPUTS = ("I_P", "Q_P", "I_N", "Q_N")


@dataclass(frozen=True)
class Bench:
    """Source, loads and sweep of the ppf3 ac bench."""

    source_ohm: float = 50.0
    source_volt: float = 1.0
    load_farad: float = 100e-15
    band_hz: tuple[float, float] = (0.95e9, 2.15e9)
    band_points: int = 121
    loss_hz: float = 1.5e9

    def band(self) -> Real:
        """Evenly spaced points over the band, and the loss frequency among them."""
        points = np.linspace(self.band_hz[0], self.band_hz[1], self.band_points)
        if self.band_hz[0] < self.loss_hz < self.band_hz[1] and np.min(np.abs(points - self.loss_hz)) > 1.0:
            points = np.sort(np.append(points, self.loss_hz))
        return points


@dataclass(frozen=True)
class Link:
    """Wiring from b(i) of the stage before to a(i) of a stage: its series
    resistance, and its capacitance to VSS, placed on a(i)."""

    ohm: float = 0.0
    farad: float = 0.0

    def __post_init__(self) -> None:
        for name in ("ohm", "farad"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"link {name} must be finite and not negative, got {value}")


@dataclass(frozen=True)
class Stage:
    """One stage at one corner, in ohm and farad.

    The resistor branch joins a(i) to b(i) and the capacitor branch joins b(i) to
    a(i+1). Shunts go to VSS at every input and every output node of the stage.
    links holds one Link a phase from b(i) of the stage before to a(i) of this
    one, or nothing where the nodes are one.
    """

    r_ohm: float
    c_farad: float
    c_series_ohm: float = 0.0
    input_shunt_farad: float = 0.0
    output_shunt_farad: float = 0.0
    links: tuple[Link, ...] = ()

    def __post_init__(self) -> None:
        for name in ("r_ohm", "c_farad", "c_series_ohm", "input_shunt_farad", "output_shunt_farad"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"stage {name} must be finite and not negative, got {value}")
        if self.r_ohm == 0 or self.c_farad == 0:
            raise ValueError("a stage needs a resistor and a capacitor above zero")
        if len(self.links) not in (0, PHASES):
            raise ValueError(f"a stage has a link for each of its {PHASES} phases or none, got {len(self.links)}")

    @property
    def pole_hz(self) -> float:
        return 1 / (2 * math.pi * self.r_ohm * self.c_farad)

    @property
    def linked(self) -> bool:
        return any(link != Link() for link in self.links)

    @property
    def symmetric(self) -> bool:
        """Every phase alike, so the stage is circulant."""
        return len(set(self.links)) <= 1


def equal_links(ohm: float = 0.0, farad: float = 0.0) -> tuple[Link, ...]:
    return (Link(ohm, farad),) * PHASES


@dataclass(frozen=True)
class Response:
    """Output voltages against the open-circuit differential source voltage."""

    freqs: Real
    outputs: dict[str, Complex] = field(repr=False)

    @property
    def vi(self) -> Complex:
        return self.outputs["I_P"] - self.outputs["I_N"]

    @property
    def vq(self) -> Complex:
        return self.outputs["Q_P"] - self.outputs["Q_N"]

    def at(self, hz: float) -> int:
        index = int(np.argmin(np.abs(self.freqs - hz)))
        if abs(self.freqs[index] - hz) > 1.0:
            raise ValueError(f"the sweep has no point at {hz:g} Hz")
        return index


FIGURE_NAMES = ("amp_imbalance_db", "phase_error_deg", "irr_min_dbc", "loss_db")


@dataclass(frozen=True)
class Figures:
    amp_imbalance_db: float
    phase_error_deg: float
    irr_min_dbc: float
    loss_db: float

    @classmethod
    def from_results(cls, results: dict[str, float]) -> Figures:
        missing = [name for name in FIGURE_NAMES if name not in results]
        if missing:
            raise ValueError(f"the results lack {', '.join(missing)}")
        return cls(*(results[name] for name in FIGURE_NAMES))

    def as_dict(self) -> dict[str, float]:
        return {name: getattr(self, name) for name in FIGURE_NAMES}

    def line(self) -> str:
        return (
            f"amp {self.amp_imbalance_db:8.4f} dB  phase {self.phase_error_deg:9.4f} deg"
            f"  irr {self.irr_min_dbc:8.3f} dBc  loss {self.loss_db:7.4f} dB"
        )


def transfer(stages: Sequence[Stage], freqs: npt.ArrayLike, bench: Bench = Bench()) -> Response:
    """Solve the filter in its bench at every frequency: by sequences where
    every stage is circulant, by nodes where the phases differ."""
    hz = _frequencies(stages, freqs)
    if all(stage.symmetric for stage in stages):
        outputs = sequence_outputs(stages, hz, bench)
        return Response(hz, {name: values[0] for name, values in outputs.items()})
    r_ohm = np.array([[[stage.r_ohm] * PHASES for stage in stages]], dtype=np.float64)
    c_farad = np.array([[[stage.c_farad] * PHASES for stage in stages]], dtype=np.float64)
    hz, outputs = solve_branches(stages, r_ohm, c_farad, hz, bench)
    return Response(hz, {name: values[0] for name, values in outputs.items()})


def _frequencies(stages: Sequence[Stage], freqs: npt.ArrayLike) -> Real:
    if not stages:
        raise ValueError("a filter needs at least one stage")
    if stages[0].linked:
        raise ValueError("the first stage has no stage before it to link to")
    hz = np.atleast_1d(np.asarray(freqs, dtype=np.float64))
    if hz.ndim != 1 or hz.size == 0 or not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise ValueError("frequencies must be a non-empty list of positive finite values")
    return hz


def sequence_outputs(stages: Sequence[Stage], freqs: npt.ArrayLike, bench: Bench = Bench()) -> dict[str, Complex]:
    """Outputs of a filter whose stages are all circulant, from its two sequences,
    each shaped (1, frequencies) as solve_branches gives them.

    The differential drive at a(0) and a(2), with a(1) and a(3) on VSS, is the sum
    of the +j and -j sequences, in which node i carries w^i times node 0. Each
    sequence is a scalar ladder, solved from the loads back to the source.
    """
    hz = _frequencies(stages, freqs)
    if not all(stage.symmetric for stage in stages):
        raise ValueError("a sequence solve needs every phase of every stage alike")
    s = np.asarray(2j * np.pi * hz, dtype=np.complex128)
    admittance: dict[complex, Complex] = {}
    gain: dict[complex, Complex] = {}
    for w in (1j, -1j):
        admittance[w], gain[w] = _ladder(stages, s, w, bench.load_farad)

    # Input node a(0) against the source, then every output from both sequences
    if bench.source_ohm > 0:
        x = (bench.source_volt / 2) / (1 + bench.source_ohm * (admittance[1j] + admittance[-1j]) / 2)
    else:
        x = np.full(hz.shape, bench.source_volt / 2, dtype=np.complex128)
    return {
        name: np.asarray(x / 2 * (gain[1j] * 1j**i + gain[-1j] * (-1j) ** i) / bench.source_volt, dtype=np.complex128)[None, :]
        for i, name in enumerate(OUTPUTS)
    }


def _ladder(stages: Sequence[Stage], s: Complex, w: complex, load_farad: float) -> tuple[Complex, Complex]:
    """Admittance into a(0) of the first stage and the gain from a(0) to the last
    stage's b(0), in the sequence where node i carries w^i times node 0."""
    y = s * load_farad
    gain = np.ones_like(s)
    for stage in reversed(stages):
        g = 1 / stage.r_ohm
        yc = 1 / (stage.c_series_ohm + 1 / (s * stage.c_farad))
        y11 = g + yc + s * stage.input_shunt_farad
        y22 = g + yc + s * stage.output_shunt_farad
        ratio = (g + w * yc) / (y22 + y)
        y = y11 - (g + yc / w) * ratio
        gain = gain * ratio
        if stage.links:
            link = stage.links[0]
            node = y + s * link.farad
            through = 1 / (1 + link.ohm * node)
            y = node * through
            gain = gain * through
    return y, gain


def solve_branches(
    stages: Sequence[Stage], r_ohm: npt.ArrayLike, c_farad: npt.ArrayLike, freqs: npt.ArrayLike, bench: Bench = Bench()
) -> tuple[Real, dict[str, Complex]]:
    """Solve many copies of a filter whose branches differ, as mismatch samples do.

    r_ohm and c_farad hold every branch of every copy, shaped (copies, stages, 4);
    they replace the stages' own r_ohm and c_farad, and the stages give the rest.
    Returns the frequencies and each output shaped (copies, frequencies).
    """
    hz = _frequencies(stages, freqs)
    r = np.asarray(r_ohm, dtype=np.float64)
    c = np.asarray(c_farad, dtype=np.float64)
    shape = (r.shape[0] if r.ndim == 3 else 0, len(stages), PHASES)
    if r.shape != shape or c.shape != shape or shape[0] == 0:
        raise ValueError(f"branch values must be shaped (copies, {len(stages)}, {PHASES}), got {r.shape} and {c.shape}")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(c)) and np.all(r > 0) and np.all(c > 0)):
        raise ValueError("every branch needs a finite resistor and capacitor above zero")
    copies = shape[0]
    s = np.asarray(2j * np.pi * hz, dtype=np.complex128)

    # Number the nodes; index -1 is VSS
    source_nodes = [0, 1]
    count = 2
    elements: list[tuple[int, int, Complex]] = []
    outputs = [source_nodes[0], -1, source_nodes[1], -1]

    def new_node() -> int:
        nonlocal count
        count += 1
        return count - 1

    def conductance(ohm: float | Real) -> Complex:
        value = np.reshape(1 / np.asarray(ohm, dtype=np.float64), (-1, 1))
        return np.asarray(np.broadcast_to(value, (copies, hz.size)), dtype=np.complex128)

    def shunt(farad: float) -> Complex:
        return np.asarray(np.broadcast_to(s * farad, (copies, hz.size)), dtype=np.complex128)

    for number, stage in enumerate(stages):
        # Links from the stage before, each merged when it has no resistance
        inputs = list(outputs)
        for i, link in enumerate(stage.links):
            if link.ohm > 0:
                inputs[i] = new_node()
                elements.append((outputs[i], inputs[i], conductance(link.ohm)))
            if link.farad > 0:
                elements.append((inputs[i], -1, shunt(link.farad)))
        nodes = [new_node() for _ in range(PHASES)]

        # Branches of the four phases
        for i in range(PHASES):
            branch_c = 1 / (stage.c_series_ohm + 1 / (s[None, :] * c[:, number, i, None]))
            elements.append((inputs[i], nodes[i], conductance(r[:, number, i])))
            elements.append((nodes[i], inputs[(i + 1) % PHASES], np.asarray(branch_c, dtype=np.complex128)))
            if stage.input_shunt_farad > 0:
                elements.append((inputs[i], -1, shunt(stage.input_shunt_farad)))
            if stage.output_shunt_farad > 0:
                elements.append((nodes[i], -1, shunt(stage.output_shunt_farad)))
        outputs = nodes

    # Loads
    if bench.load_farad > 0:
        for node in outputs:
            elements.append((node, -1, shunt(bench.load_farad)))
    volts = solve_network(elements, count, source_nodes, (copies, hz.size), bench)
    return hz, {name: volts[:, :, outputs[i]] for i, name in enumerate(OUTPUTS)}


def errors(response: Response) -> tuple[Real, Real]:
    """Amplitude error in dB and signed phase error in degrees of V_I against V_Q."""
    return errors_of(response.vi, response.vq)


def errors_of(vi: Complex, vq: Complex) -> tuple[Real, Real]:
    """The same for output arrays of any shape, such as mismatch samples by frequency."""
    ratio = vi / vq
    amp_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.angle(ratio * -1j))
    return np.asarray(amp_db, dtype=np.float64), np.asarray(phase_deg, dtype=np.float64)


def loss_db(response: Response, hz: float) -> float:
    """Loss of the weaker of V_I and V_Q at one point of the sweep."""
    at = response.at(hz)
    return float(-20 * np.log10(min(abs(response.vi[at]), abs(response.vq[at]))))


def solve_network(
    elements: Sequence[tuple[int, int, Complex]], count: int, source_nodes: Sequence[int], shape: tuple[int, int], bench: Bench = Bench()
) -> Complex:
    """Node voltages of a network driven by the bench's source, against the source voltage.

    Each element joins two of count nodes (-1 is VSS) with an admittance shaped like
    shape, (copies, frequencies). The source's two halves drive source_nodes through
    the bench's source resistors, or directly when it has none.
    """
    elements = list(elements)
    if bench.source_ohm > 0:
        for node in source_nodes:
            elements.append((node, -1, np.full(shape, 1 / bench.source_ohm, dtype=np.complex128)))

    # Stamp and solve
    matrix = np.zeros((*shape, count, count), dtype=np.complex128)
    for a, b, y in elements:
        if a >= 0:
            matrix[:, :, a, a] += y
        if b >= 0:
            matrix[:, :, b, b] += y
        if a >= 0 and b >= 0:
            matrix[:, :, a, b] -= y
            matrix[:, :, b, a] -= y
    drive = np.array([bench.source_volt / 2, -bench.source_volt / 2])
    volts = np.zeros((*shape, count), dtype=np.complex128)
    if bench.source_ohm > 0:
        # Norton equivalent of each half of the source
        current = np.zeros((*shape, count, 1), dtype=np.complex128)
        current[:, :, list(source_nodes), 0] = drive / bench.source_ohm
        volts[:] = np.linalg.solve(matrix, current)[..., 0]
    else:
        # Ideal drive: the inputs are known, so solve for the other nodes alone
        sources = list(source_nodes)
        volts[:, :, sources] = drive
        inner = [node for node in range(count) if node not in sources]
        current = -matrix[:, :, inner][:, :, :, sources] @ drive
        volts[:, :, inner] = np.linalg.solve(matrix[:, :, inner][:, :, :, inner], current[..., None])[..., 0]
    return volts / bench.source_volt


def difference(reference: Response, other: Response) -> tuple[float, float]:
    """Largest difference of any output from the reference, in dB and in degrees."""
    if reference.freqs.shape != other.freqs.shape or not np.allclose(reference.freqs, other.freqs, rtol=1e-9, atol=0):
        raise ValueError("the two responses are not on the same frequencies")
    worst_db = worst_deg = 0.0
    for name in OUTPUTS:
        ratio = other.outputs[name] / reference.outputs[name]
        worst_db = max(worst_db, float(np.max(np.abs(20 * np.log10(np.abs(ratio))))))
        worst_deg = max(worst_deg, float(np.max(np.abs(np.degrees(np.angle(ratio))))))
    return worst_db, worst_deg


def figures_of(band: Response, bench: Bench = Bench()) -> Figures:
    """The four figures over a sweep that holds the loss frequency as one of its points."""
    amp_db, phase_deg = errors(band)
    return Figures(
        amp_imbalance_db=float(np.max(np.abs(amp_db))),
        phase_error_deg=float(np.max(np.abs(phase_deg))),
        irr_min_dbc=float(np.min(irr.irr_array(10 ** (amp_db / 20), phase_deg))),
        loss_db=loss_db(band, bench.loss_hz),
    )


def figures(stages: Sequence[Stage], bench: Bench = Bench()) -> Figures:
    """The four figures of the specification, over the bench's band."""
    return figures_of(transfer(stages, bench.band(), bench), bench)


@dataclass(frozen=True)
class Corner:
    name: str
    res: str = "typ"
    cap: str = "typ"
    temp_c: float = kit.TNOM_C


def load_corners(limits: Path) -> list[Corner]:
    """Corners of a locked limits file, in its order."""
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the corners of {limits}: {error}") from error
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry.get("res", "typ"), entry.get("cap", "typ"), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"corner {entry!r} in {limits} is incomplete: {error}") from error
    if not corners:
        raise ValueError(f"{limits} names no corner")
    return corners


def kit_stages(
    design: PpfDesign, corner: Corner = Corner("tt"), layout: bool = True, wiring: drawn.Wiring | None = None, averaged: bool = False
) -> list[Stage]:
    """Stages of a drawn filter at one corner.

    With layout=False the stages hold the kit devices alone, as the schematic does.
    With layout=True they hold what extraction adds: the rppd in its postsim form
    with Magic's contact cuts, the via stacks and ring wires in the resistor branch,
    the Metal5 bottom plate of each capacitor on its input node, and the drawn
    wiring (layout.wiring, or the one given): each resistor's stacks and wires, the
    links between stages phase by phase, the input feeds and the output strips.
    averaged=True spreads each stage's links equally over its phases, which keeps
    the filter circulant for the fast sequence solve.
    """
    wired = None if not layout else wiring if wiring is not None else drawn.wiring(design)
    stages = []
    for k, stage in enumerate(design.stages):
        w, length = stage.res_w_um, stage.res_l_um
        farad = stage.capacitor_farad(corner.cap, corner.temp_c)
        if wired is None:
            ohm = kit.rppd_ohm(w, length, corner.res, corner.temp_c)
            end = kit.rppd_end_farad(w, length)
            stages.append(Stage(ohm, farad, kit.CMIM_SERIES_OHM, end, end))
            continue
        ohm = kit.rppd_extracted_ohm(w, length, corner.res, corner.temp_c) + stage.unit.series_ohm
        end = kit.rppd_end_farad(w, length, postsim=True)
        plate = kit.cmim_bottom_plate_farad(stage.cap_side_um)
        wiring_k = wired.stages[k]
        input_farad = end + plate + wiring_k.input_farad + (wired.feed_farad if k == 0 else 0.0)
        output_farad = end + wiring_k.node_farad
        if k == len(design.stages) - 1:
            output_farad += sum(wired.output_farad) / len(wired.output_farad)
        links = tuple(Link(link_ohm, link_farad) for link_ohm, link_farad in wiring_k.links)
        if averaged and links:
            links = equal_links(sum(link.ohm for link in links) / PHASES, sum(link.farad for link in links) / PHASES)
        stages.append(Stage(ohm, farad, kit.CMIM_SERIES_OHM, input_farad, output_farad, links))
    return stages
