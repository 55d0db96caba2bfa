# Image-rejection budget

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Any

import numpy as np
import numpy.typing as npt

Real = npt.NDArray[np.float64]


class IrrError(ValueError):
    pass


def _finite(name: str, value: float) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise IrrError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise IrrError(f"{name} must be finite, got {value}")
    return float(value)


def ratio_from_db(amp_db: float) -> float:
    """Amplitude ratio 1 + alpha for an error given in dB."""
    return 10 ** (_finite("amplitude error", amp_db) / 20)


def _equation(gain: Real, theta: Real, phi: Real) -> Real:
    # Ka-band paper, section II, equation 5, with gain = (1 + epsilon)(1 + alpha)
    desired = gain * gain + 2 * gain * np.cos(phi + theta) + 1
    image = gain * gain - 2 * gain * np.cos(phi - theta) + 1
    with np.errstate(divide="ignore"):
        return np.asarray(10 * np.log10(desired / np.maximum(image, 0.0)), dtype=np.float64)


def irr_from_ratios(
    if_ratio: float, if_phase_deg: float, lo_ratio: float = 1.0, lo_phase_deg: float = 0.0
) -> float:
    """IRR in dBc from the amplitude ratios (1 + alpha) and (1 + epsilon) and the phase errors."""
    for name, ratio in (("IF amplitude ratio", if_ratio), ("LO amplitude ratio", lo_ratio)):
        if _finite(name, ratio) <= 0:
            raise IrrError(f"{name} must be positive, got {ratio}")
    theta = math.radians(_finite("IF phase error", if_phase_deg))
    phi = math.radians(_finite("LO phase error", lo_phase_deg))
    return float(_equation(np.array(lo_ratio * if_ratio), np.array(theta), np.array(phi)))


def irr_dbc(if_amp_db: float, if_phase_deg: float, lo_amp_db: float = 0.0, lo_phase_deg: float = 0.0) -> float:
    """IRR in dBc with amplitude errors in dB and phase errors in degrees."""
    return irr_from_ratios(ratio_from_db(if_amp_db), if_phase_deg, ratio_from_db(lo_amp_db), lo_phase_deg)


def irr_array(ratio: npt.NDArray[Any], phase_deg: npt.NDArray[Any]) -> Real:
    """IRR in dBc over a sweep, with an ideal LO."""
    gain = np.asarray(ratio, dtype=np.float64)
    theta = np.radians(np.asarray(phase_deg, dtype=np.float64))
    if gain.shape != theta.shape:
        raise IrrError(f"ratio and phase have different shapes {gain.shape} and {theta.shape}")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(theta))):
        raise IrrError("ratio and phase must be finite at every point")
    if np.any(gain <= 0):
        raise IrrError("every amplitude ratio must be positive")
    return _equation(gain, theta, np.zeros_like(theta))


def _target(target_dbc: float) -> float:
    target = _finite("IRR target", target_dbc)
    if target <= 0:
        raise IrrError(f"an IRR target must be above 0 dBc, got {target:g} dBc")
    return 10 ** (target / 10)


def amplitude_budget_db(
    target_dbc: float, if_phase_deg: float = 0.0, lo_amp_db: float = 0.0, lo_phase_deg: float = 0.0
) -> float:
    """Largest IF amplitude error, of either sign, that still meets the target."""
    power = _target(target_dbc)
    theta = math.radians(_finite("IF phase error", if_phase_deg))
    phi = math.radians(_finite("LO phase error", lo_phase_deg))
    lo_db = abs(_finite("LO amplitude error", lo_amp_db))

    # Equation 5 meets the target for a gain g between the roots of g^2 - 2 k g + 1
    k = (math.cos(phi + theta) + power * math.cos(phi - theta)) / (power - 1)
    if k < 1:
        raise IrrError(
            f"the phase errors alone give {irr_dbc(0.0, if_phase_deg, 0.0, lo_phase_deg):.2f} dBc,"
            f" short of {target_dbc:g} dBc"
        )
    budget = 20 * math.log10(k + math.sqrt(k * k - 1)) - lo_db
    if budget < 0:
        raise IrrError(
            f"the LO errors alone give {irr_dbc(0.0, if_phase_deg, lo_amp_db, lo_phase_deg):.2f} dBc,"
            f" short of {target_dbc:g} dBc"
        )
    return budget


def phase_budget_deg(
    target_dbc: float, if_amp_db: float = 0.0, lo_amp_db: float = 0.0, lo_phase_deg: float = 0.0
) -> float:
    """Largest IF phase error, of either sign, that still meets the target."""
    power = _target(target_dbc)
    gain = ratio_from_db(if_amp_db) * ratio_from_db(lo_amp_db)
    phi = math.radians(_finite("LO phase error", lo_phase_deg))

    # Worse sign of theta: (1 + T) cos(phi) cos(theta) - (T - 1) |sin(phi)| |sin(theta)| >= need
    need = (power - 1) * (gain * gain + 1) / (2 * gain)
    along = (1 + power) * math.cos(phi)
    across = (power - 1) * abs(math.sin(phi))
    reach = math.hypot(along, across)
    budget = math.acos(need / reach) - math.atan2(across, along) if need <= reach else -1.0
    if budget < 0:
        raise IrrError(
            f"the other errors alone give {irr_dbc(if_amp_db, 0.0, lo_amp_db, lo_phase_deg):.2f} dBc,"
            f" short of {target_dbc:g} dBc"
        )
    return math.degrees(budget)


@dataclass(frozen=True)
class Budget:
    target_dbc: float
    lo_amp_db: float
    lo_phase_deg: float
    amp_db: float
    phase_deg: float

    def lines(self) -> list[str]:
        return [
            f"IRR target {self.target_dbc:g} dBc with LO errors {self.lo_amp_db:g} dB and {self.lo_phase_deg:g} deg",
            f"  largest IF amplitude error with no IF phase error   {self.amp_db:.4f} dB",
            f"  largest IF phase error with no IF amplitude error   {self.phase_deg:.4f} deg",
        ]


def budget(target_dbc: float, lo_amp_db: float = 0.0, lo_phase_deg: float = 0.0) -> Budget:
    return Budget(
        target_dbc,
        lo_amp_db,
        lo_phase_deg,
        amplitude_budget_db(target_dbc, 0.0, lo_amp_db, lo_phase_deg),
        phase_budget_deg(target_dbc, 0.0, lo_amp_db, lo_phase_deg),
    )
