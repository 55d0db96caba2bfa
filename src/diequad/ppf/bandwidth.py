# Ideal N-stage bandwidths

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize

from diequad.ppf import model
from diequad.ppf.model import Bench, Real, Stage

# Ideal drive and open outputs, so only the pole ratios matter
IDEAL = Bench(source_ohm=0.0, load_farad=0.0)
CAPACITOR_FARAD = 800e-15
SPAN = 50.0
GRID_POINTS = 301
PEAK_POINTS = 41
START_SPREADS = (0.0, 0.3, 0.6, 1.0, 1.5)
MAX_EVALUATIONS = 3000
RESTARTS = 3

# Ideal bandwidths given in the Ka-band paper, section II, for 0.2 dB and 1 deg
PAPER_GHZ = {1: (1.48, 1.69), 2: (1.14, 2.07), 3: (0.74, 3.23), 4: (0.6, 6.47)}


@dataclass(frozen=True)
class Criterion:
    name: str
    amp_db: float
    phase_deg: float

    def excess(self, amp_db: Real, phase_deg: Real) -> Real:
        """Error over the limit at every point; at most 1 where the criterion holds."""
        worst = np.maximum(np.abs(amp_db) / self.amp_db, np.abs(phase_deg) / self.phase_deg)
        return np.asarray(worst, dtype=np.float64)


ROWS = Criterion("0.2 dB and 1 deg", amp_db=0.2, phase_deg=1.0)


@dataclass(frozen=True)
class StageBandwidth:
    stages: int
    criterion: str
    ratio: float
    poles: tuple[float, ...]

    def edges_hz(self, centre_hz: float) -> tuple[float, float]:
        half = math.sqrt(self.ratio)
        return centre_hz / half, centre_hz * half


def stages_for(poles: tuple[float, ...] | Real, centre_hz: float = 1.0, c_farad: float = CAPACITOR_FARAD) -> list[Stage]:
    """Equal capacitors, as in the paper, and each resistor set by its pole."""
    return [Stage(1 / (2 * math.pi * pole * centre_hz * c_farad), c_farad) for pole in poles]


def _excess_at(poles: Real, freqs: Real, criterion: Criterion) -> Real:
    response = model.transfer(stages_for(poles), freqs, IDEAL)
    return criterion.excess(*model.errors(response))


def _edge(poles: Real, inside: float, outside: float, criterion: Criterion) -> float:
    """Frequency between a point that holds and one that does not, where the excess is 1."""
    def over(log_f: float) -> float:
        return float(_excess_at(poles, np.array([math.exp(log_f)]), criterion)[0]) - 1

    return math.exp(brentq(over, math.log(inside), math.log(outside), xtol=1e-10))


def band_edges(poles: Real, criterion: Criterion) -> tuple[float, float]:
    """Edges of the band around 1 over which the criterion holds, or (1, 1) if it fails at 1."""
    grid = np.geomspace(1 / SPAN, SPAN, GRID_POINTS)
    excess = _excess_at(poles, grid, criterion)

    # Resample round every ripple peak, which can rise above the limit between grid points
    peaks = [i for i in range(1, grid.size - 1) if excess[i] >= max(excess[i - 1], excess[i + 1]) and excess[i] > 0.5]
    if peaks:
        fine = np.concatenate([np.geomspace(grid[i - 1], grid[i + 1], PEAK_POINTS)[1:-1] for i in peaks])
        grid = np.concatenate([grid, fine])
        excess = np.concatenate([excess, _excess_at(poles, fine, criterion)])
        order = np.argsort(grid)
        grid, excess = grid[order], excess[order]

    centre = int(np.argmin(np.abs(np.log(grid))))
    if excess[centre] > 1:
        return 1.0, 1.0
    low = centre
    while low > 0 and excess[low - 1] <= 1:
        low -= 1
    high = centre
    while high < grid.size - 1 and excess[high + 1] <= 1:
        high += 1
    if low == 0 or high == grid.size - 1:
        raise ValueError(f"the band reaches the edge of the search span 1/{SPAN:g} to {SPAN:g}")
    return _edge(poles, grid[low], grid[low - 1], criterion), _edge(poles, grid[high], grid[high + 1], criterion)


def stage_bandwidth(stages: int, criterion: Criterion = ROWS) -> StageBandwidth:
    """Widest band, as the ratio of its edges, over which the best equal-C filter holds the criterion."""
    if not 1 <= stages <= 4:
        raise ValueError(f"stage count must be 1 to 4, got {stages}")

    def cost(log_poles: Real) -> float:
        low, high = band_edges(np.exp(log_poles), criterion)
        return -math.log(high / low)

    # Start from the best of a few geometric spreads, then let the poles go free;
    # Nelder-Mead is restarted because it stalls on the kinks of the band edges
    spreads = [np.linspace(half, -half, stages) for half in START_SPREADS]
    start = min(spreads, key=cost)
    for _ in range(RESTARTS):
        result = minimize(cost, start, method="Nelder-Mead", options={"xatol": 1e-6, "fatol": 1e-9, "maxfev": MAX_EVALUATIONS})
        start = np.asarray(result.x, dtype=np.float64)
    poles = np.exp(start)
    low, high = band_edges(poles, criterion)
    centre = math.sqrt(low * high)
    ordered = tuple(sorted((float(p / centre) for p in poles), reverse=True))
    return StageBandwidth(stages, criterion.name, high / low, ordered)


def table(centre_hz: float, solve: Callable[[int, Criterion], StageBandwidth] = stage_bandwidth) -> list[str]:
    lines = [f"{'stages':>6}  {'0.2 dB and 1 deg':>26}  {'paper':>26}  {'poles / centre':>28}"]
    for count in range(1, 5):
        found = solve(count, ROWS)
        low, high = found.edges_hz(centre_hz)
        paper_low, paper_high = PAPER_GHZ[count]
        poles = " ".join(f"{pole:.4f}" for pole in found.poles)
        lines.append(
            f"{count:>6}  {low / 1e9:9.3f} to {high / 1e9:6.3f} ({high / low:5.2f})"
            f"  {paper_low:9.3f} to {paper_high:6.3f} ({paper_high / paper_low:5.2f})  {poles:>28}"
        )
    return lines
