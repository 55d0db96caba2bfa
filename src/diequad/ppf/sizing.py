# PPF sizer

from __future__ import annotations

import math
import tomllib
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import numpy as np
import numpy.typing as npt
from scipy.optimize import minimize

from diequad import irr, kit
from diequad.ppf import layout, mismatch, model
from diequad.ppf.design import MIN_BODY_UM2, DrawnStage, PpfDesign, StageTarget, snap_resistor
from diequad.ppf.mismatch import MismatchPrediction
from diequad.ppf.model import Bench, Corner, Figures

# What the sizer supports
MAX_STAGES = 4
BAND_RANGE_HZ = (0.1e9, 10e9)
LOAD_MAX_FARAD = 1e-12
SOURCE_MAX_OHM = 1000.0
IRR_MAX_DBC = 80.0
SAMPLES_MIN = 10_000

# Phase allowance of the filter: the design share (0.3 deg, resistance left in the
# capacitor branches) and the layout share (0.3 deg, stray coupling) of the phase
# row's budget in the architecture, and never more than half of the phase error
# that the IRR target allows on its own. The amplitude budget is what the target
# leaves with this phase error of the worse sign.
PHASE_ALLOWANCE_DEG = 0.6

# Body floors tried in turn until the mismatch target holds
BODY_STEPS_UM2 = (MIN_BODY_UM2, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)

# Capacitor range the optimiser may move in, and the optimiser's own limits
C_RANGE_FARAD = (50e-15, 4e-12)
ROUNDS = 3
START_FARAD = 400e-15
POLE_EVALUATIONS = 600
CAP_EVALUATIONS = 400
CORNER_SPREAD = 1.6
SEED = 1

# Back-off of every capacitor while the snapped outline is over the area limit
AREA_BACKOFF = 0.998
AREA_STEPS = 100

# The Ka-band paper's set, section II: 800 fF with 101, 135 and 204 ohm
PAPER_C_FARAD = 800e-15
PAPER_R_OHM = (101.0, 135.0, 204.0)

Vector = npt.NDArray[np.float64]


class SizingError(ValueError):
    pass


def _number(name: str, value: float) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        raise SizingError(f"{name} is not a number: {value!r}")
    if math.isinf(value):
        raise SizingError(f"{name} must be finite, got {value}")
    if value < 0:
        raise SizingError(f"{name} must not be negative, got {value:g}")
    return float(value)


@dataclass(frozen=True)
class Request:
    """What the designer asks for. None takes the specification's figure."""

    band_hz: tuple[float, float] = Bench().band_hz
    irr_dbc: float | None = None
    irr_mismatch_dbc: float | None = None
    source_ohm: float = 100.0
    load_farad: float = 100e-15
    stages: int | None = None
    lo_amp_db: float = 0.0
    lo_phase_deg: float = 0.0
    samples: int = SAMPLES_MIN
    seed: int = SEED

    def __post_init__(self) -> None:
        low = _number("the band's low edge", self.band_hz[0])
        high = _number("the band's high edge", self.band_hz[1])
        if high < low:
            raise SizingError(f"the band is inverted: {low / 1e9:g} GHz is above {high / 1e9:g} GHz")
        if high == low:
            raise SizingError(f"the band has zero width at {low / 1e9:g} GHz")
        if low < BAND_RANGE_HZ[0] or high > BAND_RANGE_HZ[1]:
            raise SizingError(
                f"the band {low / 1e9:g} GHz to {high / 1e9:g} GHz is outside the supported range,"
                f" {BAND_RANGE_HZ[0] / 1e9:g} GHz to {BAND_RANGE_HZ[1] / 1e9:g} GHz"
            )
        for name, target in (("the IRR target", self.irr_dbc), ("the mismatch IRR target", self.irr_mismatch_dbc)):
            if target is not None and not 0 < _number(name, target) <= IRR_MAX_DBC:
                raise SizingError(f"{name} must be above 0 dBc and at most {IRR_MAX_DBC:g} dBc, got {target:g}")
        if _number("the source resistance", self.source_ohm) > SOURCE_MAX_OHM:
            raise SizingError(
                f"the source resistance {self.source_ohm:g} ohm is outside the supported range, 0 to {SOURCE_MAX_OHM:g} ohm"
            )
        if _number("the load", self.load_farad) > LOAD_MAX_FARAD:
            raise SizingError(
                f"the load {self.load_farad * 1e15:g} fF is outside the supported range, 0 to {LOAD_MAX_FARAD * 1e15:g} fF"
            )
        if self.stages is not None and self.stages not in range(1, MAX_STAGES + 1):
            raise SizingError(f"the stage count must be 1 to {MAX_STAGES}, got {self.stages}")
        _number("the LO amplitude error", self.lo_amp_db)
        _number("the LO phase error", self.lo_phase_deg)
        if self.samples < SAMPLES_MIN:
            raise SizingError(f"the mismatch prediction draws at least {SAMPLES_MIN} samples, got {self.samples}")

    @property
    def centre_hz(self) -> float:
        return math.sqrt(self.band_hz[0] * self.band_hz[1])

    def bench(self) -> Bench:
        """The ac bench for this request. The loss is taken at the specification's
        1.5 GHz for its own band, and at the geometric centre of any other band."""
        spec_bench = Bench()
        loss_hz = spec_bench.loss_hz if self.band_hz == spec_bench.band_hz else self.centre_hz
        return Bench(
            source_ohm=self.source_ohm / 2, load_farad=self.load_farad, band_hz=self.band_hz, loss_hz=loss_hz
        )


@dataclass(frozen=True)
class Spec:
    """The rows of the locked specification that the sizer sizes against."""

    corners: tuple[Corner, ...]
    amp_max_db: float
    phase_max_deg: float
    loss_max_db: float
    area_max_um2: float
    irr_typical_dbc: float
    irr_mismatch_dbc: float

    @property
    def typical(self) -> Corner:
        for corner in self.corners:
            if (corner.res, corner.cap, corner.temp_c) == ("typ", "typ", kit.TNOM_C):
                return corner
        raise SizingError("the specification has no typical corner (typ, typ, 27 C)")


def load_spec(limits: Path) -> Spec:
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {limits}: {error}") from error
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}

    def limit(name: str, key: str) -> float:
        value = rows.get(name, {}).get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizingError(f"the specification {limits} has no {key} for the row {name!r}")
        return float(value)

    try:
        corners = tuple(model.load_corners(limits))
    except ValueError as error:
        raise SizingError(str(error)) from error
    return Spec(
        corners=corners,
        amp_max_db=limit("amp_imbalance", "max"),
        phase_max_deg=limit("phase_error", "max"),
        loss_max_db=limit("insertion_loss", "max"),
        area_max_um2=limit("area", "max"),
        irr_typical_dbc=limit("irr_typical", "min"),
        irr_mismatch_dbc=limit("irr_mc", "min"),
    )


@dataclass(frozen=True)
class FilterBudget:
    """What the filter must hold at every corner."""

    target_dbc: float
    lo_amp_db: float
    lo_phase_deg: float
    amp_db: float
    phase_deg: float
    loss_db: float
    area_um2: float

    def misses(self, worst: Worst, area_um2: float) -> list[str]:
        found = []
        if worst.amp_imbalance_db.value > self.amp_db:
            found.append(f"amplitude imbalance {worst.amp_imbalance_db.value:.4f} dB at {worst.amp_imbalance_db.corner} is over {self.amp_db:.4f} dB")
        if worst.phase_error_deg.value > self.phase_deg:
            found.append(f"phase error {worst.phase_error_deg.value:.4f} deg at {worst.phase_error_deg.corner} is over {self.phase_deg:.4f} deg")
        if worst.loss_db.value > self.loss_db:
            found.append(f"loss {worst.loss_db.value:.3f} dB at {worst.loss_db.corner} is over {self.loss_db:g} dB")
        if area_um2 > self.area_um2:
            found.append(f"area {area_um2:.0f} um2 is over {self.area_um2:g} um2")
        return found

    def excess(self, worst: Worst, area_um2: float) -> float:
        """The largest ratio of a figure to its budget, which is at most 1 where all hold."""
        return max(
            worst.amp_imbalance_db.value / self.amp_db,
            worst.phase_error_deg.value / self.phase_deg,
            worst.loss_db.value / self.loss_db,
            area_um2 / self.area_um2,
        )

    def lines(self) -> list[str]:
        return [
            f"IRR {self.target_dbc:g} dBc at every corner, LO errors {self.lo_amp_db:g} dB and {self.lo_phase_deg:g} deg:",
            f"  amplitude imbalance at most {self.amp_db:.4f} dB with a phase error of {self.phase_deg:.4f} deg",
            f"  loss at most {self.loss_db:g} dB, area at most {self.area_um2:g} um2",
        ]


def filter_budget(target_dbc: float, lo_amp_db: float, lo_phase_deg: float, spec: Spec) -> FilterBudget:
    """Split the IRR target into the amplitude and phase errors the filter may have.

    The phase allowance is the architecture's, capped by the specification's phase
    row and by half of what the target and the LO errors leave. The amplitude
    budget is what equation 5 leaves with that phase error of the worse sign,
    capped by the specification's amplitude row.
    """
    try:
        phase_room = irr.phase_budget_deg(target_dbc, 0.0, lo_amp_db, lo_phase_deg)
        phase = min(PHASE_ALLOWANCE_DEG, spec.phase_max_deg, phase_room / 2)
        amp = min(spec.amp_max_db, irr.amplitude_budget_db(target_dbc, phase, lo_amp_db, lo_phase_deg))
    except irr.IrrError as error:
        raise SizingError(f"no filter reaches the IRR target: {error}") from error
    return FilterBudget(target_dbc, lo_amp_db, lo_phase_deg, amp, phase, spec.loss_max_db, spec.area_max_um2)


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    figures: Figures


@dataclass(frozen=True)
class WorstFigure:
    value: float
    corner: str


@dataclass(frozen=True)
class Worst:
    """Each figure at its worst corner: largest errors and loss, least IRR."""

    amp_imbalance_db: WorstFigure
    phase_error_deg: WorstFigure
    irr_min_dbc: WorstFigure
    loss_db: WorstFigure

    def as_dict(self) -> dict[str, float]:
        return {name: getattr(self, name).value for name in model.FIGURE_NAMES}

    def line(self) -> str:
        return Figures(**self.as_dict()).line()


def worst_of(results: Sequence[CornerFigures]) -> Worst:
    if not results:
        raise SizingError("there are no corner figures to take the worst of")

    def pick(name: str, larger_is_worse: bool) -> WorstFigure:
        chosen = results[0]
        for result in results[1:]:
            value, best = getattr(result.figures, name), getattr(chosen.figures, name)
            if (value > best) if larger_is_worse else (value < best):
                chosen = result
        return WorstFigure(getattr(chosen.figures, name), chosen.corner)

    return Worst(
        pick("amp_imbalance_db", True),
        pick("phase_error_deg", True),
        pick("irr_min_dbc", False),
        pick("loss_db", True),
    )


@dataclass(frozen=True)
class Candidate:
    """One drawn filter and its kit-aware figures at every corner."""

    design: PpfDesign
    corners: tuple[CornerFigures, ...]
    area_um2: float
    body_um2: float
    poles_hz: tuple[float, ...] = ()
    caps_farad: tuple[float, ...] = ()

    @property
    def stage_count(self) -> int:
        return len(self.design.stages)

    @property
    def worst(self) -> Worst:
        return worst_of(self.corners)


def draw(poles_hz: Sequence[float], caps_farad: Sequence[float], body_um2: float, grid: bool = True) -> PpfDesign:
    """Drawn stages for these poles and capacitors: the MIM side for each capacitor,
    then the rppd that gives the pole with that MIM, counting what extraction adds."""
    stages = []
    for index, (pole, cap) in enumerate(zip(poles_hz, caps_farad, strict=True)):
        side = kit.cmim_side_for(cap, grid)
        farad = kit.cmim_farad(side, side)
        ohm = 1 / (2 * math.pi * pole * farad)
        unit = snap_resistor(ohm, body_um2, extracted=True, grid=grid)
        stages.append(DrawnStage(index, StageTarget(pole / 1e9, farad * 1e15, ohm), side, unit))
    return PpfDesign(tuple(stages))


def evaluate(
    design: PpfDesign,
    corners: Sequence[Corner],
    bench: Bench,
    body_um2: float = MIN_BODY_UM2,
    poles_hz: Sequence[float] = (),
    caps_farad: Sequence[float] = (),
) -> Candidate:
    """The drawn filter's figures at every corner, with its links phase by phase."""
    wired = layout.wiring(design)
    results = tuple(CornerFigures(c.name, model.figures(model.kit_stages(design, c, wiring=wired), bench)) for c in corners)
    width, height = layout.footprint_um(design.stages)
    return Candidate(design, results, width * height, body_um2, tuple(poles_hz), tuple(caps_farad))


def _stages(design: PpfDesign, corner: Corner, wired: layout.Wiring) -> list[model.Stage]:
    # Links spread over the phases keep the optimiser on the sequence solve
    return model.kit_stages(design, corner, wiring=wired, averaged=True)


def _worst_amp(design: PpfDesign, corners: Sequence[Corner], bench: Bench, wired: layout.Wiring) -> float:
    freqs = bench.band()
    worst = 0.0
    for corner in corners:
        amp_db, _ = model.errors(model.transfer(_stages(design, corner, wired), freqs, bench))
        worst = max(worst, float(np.max(np.abs(amp_db))))
    return worst


def _worst_loss(design: PpfDesign, corners: Sequence[Corner], bench: Bench, wired: layout.Wiring) -> float:
    worst = -math.inf
    for corner in corners:
        response = model.transfer(_stages(design, corner, wired), [bench.loss_hz], bench)
        worst = max(worst, model.loss_db(response, bench.loss_hz))
    return worst


PENALTY = 1e3


def _guarded(objective: Callable[[Vector], float]) -> Callable[[Vector], float]:
    """A point the kit cannot draw scores worse than any drawable one."""

    def wrapped(x: Vector) -> float:
        try:
            return objective(x)
        except (ValueError, kit.KitError):
            return PENALTY + float(np.sum(np.abs(x)))

    return wrapped


def place_poles(
    caps: Sequence[float], start_hz: Sequence[float], body_um2: float, corners: Sequence[Corner], bench: Bench, wired: layout.Wiring
) -> list[float]:
    """Poles that make the worst amplitude imbalance over the corners least, highest
    first, with the wiring held as drawn for the start."""

    def objective(x: Vector) -> float:
        poles = sorted((float(value) for value in np.exp(x)), reverse=True)
        return _worst_amp(draw(poles, caps, body_um2, grid=False), corners, bench, wired)

    x0 = np.log(np.asarray(start_hz, dtype=np.float64))
    simplex = np.vstack([x0] + [x0 + 0.15 * np.eye(len(x0))[i] for i in range(len(x0))])
    found = minimize(
        _guarded(objective), x0, method="Nelder-Mead",
        options={"initial_simplex": simplex, "maxfev": POLE_EVALUATIONS, "xatol": 1e-4, "fatol": 1e-6},
    )
    return sorted((float(value) for value in np.exp(found.x)), reverse=True)


def set_impedance(
    poles: Sequence[float],
    start_farad: Sequence[float],
    body_um2: float,
    corners: Sequence[Corner],
    bench: Bench,
    area_max_um2: float,
    wired: layout.Wiring,
) -> list[float]:
    """Capacitors, and so resistors, that make the worst loss least inside the area
    limit, with the wiring held as drawn for the start."""
    low, high = (math.log(value) for value in C_RANGE_FARAD)

    def objective(x: Vector) -> float:
        outside = float(np.sum(np.maximum(x - high, 0) + np.maximum(low - x, 0)))
        caps = [float(value) for value in np.exp(np.clip(x, low, high))]
        drawn = draw(poles, caps, body_um2, grid=False)
        width, height = layout.footprint_um(drawn.stages)
        over = max(width * height / area_max_um2 - 1, 0.0)
        return _worst_loss(drawn, corners, bench, wired) + 100 * (over + outside)

    x0 = np.log(np.asarray(start_farad, dtype=np.float64))
    simplex = np.vstack([x0] + [x0 + 0.3 * np.eye(len(x0))[i] for i in range(len(x0))])
    found = minimize(
        _guarded(objective), x0, method="Nelder-Mead",
        options={"initial_simplex": simplex, "maxfev": CAP_EVALUATIONS, "xatol": 1e-3, "fatol": 1e-5},
    )
    return [float(value) for value in np.exp(np.clip(found.x, low, high))]


def start_poles(count: int, band_hz: tuple[float, float]) -> list[float]:
    """Poles spread evenly in log over the band widened by the RC spread of the corners."""
    centre = math.sqrt(band_hz[0] * band_hz[1])
    span = band_hz[1] / band_hz[0] * CORNER_SPREAD
    return [centre * span ** ((count - 1 - 2 * k) / (2 * count)) for k in range(count)]


def best_design(
    count: int,
    body_um2: float,
    corners: Sequence[Corner],
    bench: Bench,
    area_max_um2: float,
    start: Candidate | None = None,
) -> Candidate:
    """Poles and impedances of a count-stage filter, in turns, then snapped to the
    grid and backed off until the drawn outline fits the area limit."""
    if start is not None and start.stage_count == count and start.poles_hz:
        poles, caps, rounds = list(start.poles_hz), list(start.caps_farad), 1
    else:
        poles, caps, rounds = start_poles(count, bench.band_hz), [START_FARAD] * count, ROUNDS
    for _ in range(rounds):
        wired = layout.wiring(draw(poles, caps, body_um2, grid=False))
        poles = place_poles(caps, poles, body_um2, corners, bench, wired)
        caps = set_impedance(poles, caps, body_um2, corners, bench, area_max_um2, wired)
    wired = layout.wiring(draw(poles, caps, body_um2, grid=False))
    poles = place_poles(caps, poles, body_um2, corners, bench, wired)

    # Snapping rounds the plates and bodies up or down, so shrink every capacitor a little at a time
    drawn = draw(poles, caps, body_um2)
    for _ in range(AREA_STEPS):
        width, height = layout.footprint_um(drawn.stages)
        if width * height <= area_max_um2:
            break
        caps = [cap * AREA_BACKOFF for cap in caps]
        drawn = draw(poles, caps, body_um2)
    return evaluate(drawn, corners, bench, body_um2, poles, caps)


def paper_design() -> PpfDesign:
    """The Ka-band paper's set drawn on the kit, for comparison only."""
    side = kit.cmim_side_for(PAPER_C_FARAD)
    farad = kit.cmim_farad(side, side)
    poles = [1 / (2 * math.pi * ohm * farad) for ohm in PAPER_R_OHM]
    return draw(poles, [PAPER_C_FARAD] * len(poles), MIN_BODY_UM2)


@dataclass(frozen=True)
class Sizing:
    request: Request
    budget: FilterBudget
    mismatch_target_dbc: float
    chosen: Candidate
    mismatch: MismatchPrediction
    attempts: tuple[Candidate, ...]
    paper: Candidate | None = field(default=None)

    @property
    def design(self) -> PpfDesign:
        return self.chosen.design

    def lines(self) -> list[str]:
        low, high = self.request.band_hz
        out = [f"PPF sizer: {low / 1e9:g} GHz to {high / 1e9:g} GHz, source {self.request.source_ohm:g} ohm"
               f" differential, load {self.request.load_farad * 1e15:g} fF on each output"]
        out += self.budget.lines()
        out.append("")
        out.append("stage counts tried, worst over the corners (kit-aware model with layout parasitics):")
        for attempt in self.attempts:
            misses = self.budget.misses(attempt.worst, attempt.area_um2)
            verdict = "holds" if not misses else "misses: " + "; ".join(misses)
            out.append(f"  {attempt.stage_count} stage{'s' if attempt.stage_count > 1 else ' '}  {attempt.worst.line()}  {verdict}")
        out.append("")
        out.append(f"{self.chosen.stage_count}-stage filter, rppd bodies of at least {self.chosen.body_um2:g} um2:")
        out += table_lines(self.chosen.design)
        out.append("")
        out.append("predicted figures by corner:")
        for result in self.chosen.corners:
            out.append(f"  {result.corner:14} {result.figures.line()}")
        out.append(f"  {'worst':14} {self.chosen.worst.line()}")
        out.append(f"  area {self.chosen.area_um2:.0f} um2")
        out.append("")
        out.append(f"mismatch, target {self.mismatch_target_dbc:g} dBc for the 0.1th percentile:")
        out.append(f"  {self.mismatch.line()}")
        if self.paper is not None:
            out.append("")
            out.append("the Ka-band paper's set (800 fF with 101, 135 and 204 ohm), drawn here, for comparison only:")
            out += table_lines(self.paper.design)
            for result in self.paper.corners:
                out.append(f"  {result.corner:14} {result.figures.line()}")
            out.append(f"  {'worst':14} {self.paper.worst.line()}")
        return out

    def as_json(self) -> dict[str, Any]:
        worst = self.chosen.worst
        result: dict[str, Any] = {
            "request": {
                "band_hz": list(self.request.band_hz),
                "irr_dbc": self.budget.target_dbc,
                "irr_mismatch_dbc": self.mismatch_target_dbc,
                "source_ohm": self.request.source_ohm,
                "load_farad": self.request.load_farad,
                "lo_amp_db": self.request.lo_amp_db,
                "lo_phase_deg": self.request.lo_phase_deg,
            },
            "budget": {"amp_imbalance_db": self.budget.amp_db, "phase_error_deg": self.budget.phase_deg},
            "stages": stage_rows(self.design),
            "predicted": {
                **worst.as_dict(),
                "worst_corner": {name: getattr(worst, name).corner for name in model.FIGURE_NAMES},
                "area_um2": self.chosen.area_um2,
                "corners": {r.corner: r.figures.as_dict() for r in self.chosen.corners},
            },
            "mismatch": {
                "corner": self.mismatch.corner,
                "samples": self.mismatch.samples,
                "seed": self.mismatch.seed,
                "body_um2": self.chosen.body_um2,
                "irr_mean_dbc": self.mismatch.mean_dbc,
                "irr_p001_dbc": self.mismatch.p001_dbc,
                "irr_worst_dbc": self.mismatch.worst_dbc,
            },
        }
        if self.paper is not None:
            result["paper"] = self.paper.worst.as_dict()
        return result


def stage_rows(design: PpfDesign) -> list[dict[str, float]]:
    """Each stage at typical, 27 C, with R as the extracted netlist holds it."""
    rows = []
    for stage in design.stages:
        ohm = stage.extracted_ohm()
        farad = stage.capacitor_farad()
        rows.append({
            "pole_hz": 1 / (2 * math.pi * ohm * farad),
            "r_ohm": ohm,
            "c_farad": farad,
            "w_um": stage.res_w_um,
            "l_um": stage.res_l_um,
            "side_um": stage.cap_side_um,
            "series_ohm": stage.unit.series_ohm,
        })
    return rows


def table_lines(design: PpfDesign) -> list[str]:
    out = ["  stage  pole GHz   C fF  side um   R ohm  rppd w x l um    series ohm"]
    for number, row in enumerate(stage_rows(design), start=1):
        out.append(
            f"  {number:>5}  {row['pole_hz'] / 1e9:8.3f}  {row['c_farad'] * 1e15:5.1f}  {row['side_um']:7.3f}"
            f"  {row['r_ohm']:6.1f}  {row['w_um']:5.2f} x {row['l_um']:5.3f}  {row['series_ohm']:10.2f}"
        )
    return out


def size(request: Request, spec: Spec) -> Sizing:
    target = spec.irr_typical_dbc if request.irr_dbc is None else request.irr_dbc
    mismatch_target = spec.irr_mismatch_dbc if request.irr_mismatch_dbc is None else request.irr_mismatch_dbc
    budget = filter_budget(target, request.lo_amp_db, request.lo_phase_deg, spec)
    bench = request.bench()
    counts = [request.stages] if request.stages is not None else list(range(1, MAX_STAGES + 1))

    # The least stage count whose best design holds the budget at every corner
    attempts: list[Candidate] = []
    chosen: Candidate | None = None
    for count in counts:
        candidate = best_design(count, MIN_BODY_UM2, spec.corners, bench, spec.area_max_um2)
        attempts.append(candidate)
        if not budget.misses(candidate.worst, candidate.area_um2):
            chosen = candidate
            break
    if chosen is None:
        best = min(attempts, key=lambda c: budget.excess(c.worst, c.area_um2))
        raise SizingError(
            f"no filter of {'up to ' if request.stages is None else ''}{counts[-1]} stages holds the budget of"
            f" {budget.amp_db:.4f} dB and {budget.phase_deg:.4f} deg that {target:g} dBc leaves; the best reached is"
            f" {best.stage_count} stages in {best.area_um2:.0f} um2: " + "; ".join(budget.misses(best.worst, best.area_um2))
        )

    # Bodies large enough for the mismatch target at the 0.1th percentile: the
    # first floor that holds it, then the poles placed again for that floor
    prediction = mismatch.predict(chosen.design, spec.typical, bench, request.samples, request.seed)
    best_prediction = prediction
    body = chosen.body_um2
    for step in BODY_STEPS_UM2[1:]:
        if prediction.p001_dbc >= mismatch_target:
            break
        body = step
        redrawn = draw(chosen.poles_hz, chosen.caps_farad, body)
        prediction = mismatch.predict(redrawn, spec.typical, bench, request.samples, request.seed)
        best_prediction = max(best_prediction, prediction, key=lambda p: p.p001_dbc)
    if prediction.p001_dbc < mismatch_target:
        raise SizingError(
            f"no body of up to {BODY_STEPS_UM2[-1]:g} um2 holds the mismatch target of {mismatch_target:g} dBc; the best"
            f" 0.1th percentile reached is {best_prediction.p001_dbc:.2f} dBc with {chosen.stage_count} stages"
        )
    if body != chosen.body_um2:
        chosen = best_design(chosen.stage_count, body, spec.corners, bench, spec.area_max_um2, start=chosen)
        misses = budget.misses(chosen.worst, chosen.area_um2)
        if misses:
            raise SizingError(f"with rppd bodies of {body:g} um2 for mismatch the filter misses its budget: " + "; ".join(misses))
        prediction = mismatch.predict(chosen.design, spec.typical, bench, request.samples, request.seed)
        if prediction.p001_dbc < mismatch_target:
            raise SizingError(
                f"with rppd bodies of {body:g} um2 and the poles placed again the 0.1th percentile is"
                f" {prediction.p001_dbc:.2f} dBc, short of {mismatch_target:g} dBc"
            )

    paper = None
    if request.band_hz == Bench().band_hz:
        paper = evaluate(paper_design(), spec.corners, bench)
    return Sizing(request, budget, mismatch_target, chosen, prediction, tuple(attempts), paper)
