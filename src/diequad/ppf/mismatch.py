# Mismatch samples of a drawn filter, drawn with the kit's own terms

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from diequad import irr, kit
from diequad.ppf import model
from diequad.ppf.design import PpfDesign
from diequad.ppf.model import Bench, Corner, Real

# rppd mismatch terms of the kit's R3-CMC card (resistors_mod_mismatch.lib, sw_mman=1):
#   rsh  * exp(0.01 * n_rsh * smm_rsh / sqrt(L W))   smm_rsh 1.5 % um
#   leff + n_l * smm_l / sqrt(W)                     smm_l 0.01 um^1.5
#   weff + n_w * smm_w / sqrt(L)                     smm_w 0.01 um^1.5
# with L and W the instance's own (the subcircuit passes W = w + 0.006 um and
# the card adds xw = 0.006 um again to the conducting width). Each n is drawn
# from gauss(1, 1, 1): one sigma wide, centred one sigma above typical.
RPPD_SMM_RSH_PCT = 1.5
RPPD_SMM_W_UM = 0.01
RPPD_SMM_L_UM = 0.01
RPPD_INSTANCE_DW_UM = 0.006
RPPD_SIGMA_MEAN = 1.0

# cap_cmim (capacitors_mod_mismatch.lib): the whole capacitor scales by
# 1 + (agauss(1, 0.01, 1) - 1) / sqrt(area in um2), centred on typical
CMIM_SMM = 0.01

CHUNK = 250


def rppd_body_factors(w_um: float, l_um: float, counts: Real) -> Real:
    """Body resistance over its typical value for sigma counts shaped (..., 3): rsh, w, l."""
    n = np.asarray(counts, dtype=np.float64)
    if n.shape[-1:] != (3,):
        raise ValueError(f"rppd draws need three sigma counts each, got shape {n.shape}")
    width = w_um + RPPD_INSTANCE_DW_UM
    conducting = w_um + kit.RPPD_DW_UM
    sheet = np.exp(0.01 * n[..., 0] * RPPD_SMM_RSH_PCT / math.sqrt(l_um * width))
    wide = (conducting + n[..., 1] * RPPD_SMM_W_UM / math.sqrt(l_um)) / conducting
    long = (l_um + n[..., 2] * RPPD_SMM_L_UM / math.sqrt(width)) / l_um
    return np.asarray(sheet * long / wide, dtype=np.float64)


def cmim_factors(side_um: float, counts: Real) -> Real:
    """Capacitance over its typical value for sigma counts of a square cap_cmim."""
    return np.asarray(1 + CMIM_SMM * np.asarray(counts, dtype=np.float64) / side_um, dtype=np.float64)


def rppd_draws(w_um: float, l_um: float, samples: int, rng: np.random.Generator) -> Real:
    return rppd_body_factors(w_um, l_um, rng.normal(RPPD_SIGMA_MEAN, 1.0, (samples, 3)))


@dataclass(frozen=True)
class DrawStats:
    """Mean and sigma of a device's draws, each relative to its typical value."""

    mean: float
    sigma: float


def rppd_stats(w_um: float, l_um: float, samples: int = 100_000, seed: int = 1) -> DrawStats:
    """Mean and sigma of the whole rppd (body and ends, schematic form) as the predictor draws it."""
    body = kit.rppd_body_ohm(w_um, l_um)
    total = kit.rppd_ohm(w_um, l_um)
    values = (total + body * (rppd_draws(w_um, l_um, samples, np.random.default_rng(seed)) - 1)) / total
    return DrawStats(float(np.mean(values) - 1), float(np.std(values)))


def cmim_stats(side_um: float) -> DrawStats:
    return DrawStats(0.0, CMIM_SMM / side_um)


@dataclass(frozen=True)
class MismatchPrediction:
    corner: str
    samples: int
    seed: int
    irr_dbc: Real

    @property
    def mean_dbc(self) -> float:
        return float(np.mean(self.irr_dbc))

    @property
    def p001_dbc(self) -> float:
        """The 0.1th percentile."""
        return float(np.percentile(self.irr_dbc, 0.1))

    @property
    def worst_dbc(self) -> float:
        return float(np.min(self.irr_dbc))

    @property
    def spread_dbc(self) -> float:
        return float(np.std(self.irr_dbc))

    def line(self) -> str:
        return (
            f"{self.samples} samples, seed {self.seed}, at {self.corner}: IRR mean {self.mean_dbc:.2f} dBc,"
            f" 0.1th percentile {self.p001_dbc:.2f} dBc, worst {self.worst_dbc:.2f} dBc"
        )


def predict(
    design: PpfDesign,
    corner: Corner,
    bench: Bench = Bench(),
    samples: int = 10_000,
    seed: int = 1,
    layout: bool = True,
) -> MismatchPrediction:
    """Least IRR over the band of each mismatch sample of the kit-aware model."""
    if samples < 1:
        raise ValueError(f"a mismatch prediction needs at least one sample, got {samples}")
    # Links keep their capacitance but lose their few ohms, which keeps the solve at one node a phase and stage
    stages = [
        replace(stage, links=tuple(replace(link, ohm=0.0) for link in stage.links))
        for stage in model.kit_stages(design, corner, layout)
    ]
    count = len(stages)
    rng = np.random.default_rng(seed)
    r_counts = rng.normal(RPPD_SIGMA_MEAN, 1.0, (samples, count, model.PHASES, 3))
    c_counts = rng.normal(0.0, 1.0, (samples, count, model.PHASES))

    # Only the rppd body and the MIM vary; ends, stacks, wires and parasitics do not
    r_ohm = np.empty((samples, count, model.PHASES))
    c_farad = np.empty((samples, count, model.PHASES))
    for k, (drawn, stage) in enumerate(zip(design.stages, stages)):
        body = kit.rppd_body_ohm(drawn.res_w_um, drawn.res_l_um, corner.res, corner.temp_c)
        r_ohm[:, k] = stage.r_ohm + body * (rppd_body_factors(drawn.res_w_um, drawn.res_l_um, r_counts[:, k]) - 1)
        c_farad[:, k] = stage.c_farad * cmim_factors(drawn.cap_side_um, c_counts[:, k])

    freqs = bench.band()
    least = np.empty(samples)
    for start in range(0, samples, CHUNK):
        part = slice(start, min(start + CHUNK, samples))
        _, outputs = model.solve_branches(stages, r_ohm[part], c_farad[part], freqs, bench)
        amp_db, phase_deg = model.errors_of(outputs["I_P"] - outputs["I_N"], outputs["Q_P"] - outputs["Q_N"])
        values = irr.irr_array(10 ** (amp_db / 20), phase_deg)
        least[part] = np.min(values, axis=1)
    return MismatchPrediction(corner.name, samples, seed, least)
