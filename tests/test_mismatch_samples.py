# ppf3 mismatch samples in ngspice against the predictor

from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from diequad import irr, ngspice
from diequad.kit import TNOM_C, Kit
from diequad.ppf import mismatch, model, sweep
from diequad.ppf.model import Bench, Corner
from diequad.ppf.sizing import Sizing

SEEDS = range(1, 41)
WORKERS = 2
POINTS_PER_DECADE = 200
PREDICTED_SAMPLES = 10_000
MEAN_LIMIT_DB = 1.0


def least_irr(netlist: Path, folder: Path, kit: Kit, seed: int) -> float:
    """Least IRR over the band of one ngspice mismatch sample."""
    # Sweep one sample
    low_hz, high_hz = Bench().band_hz
    libraries = [*ngspice.corner_lines(kit, "typ_mismatch", "typ_mismatch", TNOM_C), f".option seed={seed}"]
    response = sweep.simulate(netlist, "ppf3", folder / f"seed_{seed}", kit, low_hz, high_hz, POINTS_PER_DECADE, Bench(), libraries)

    # Check both band edges; the last point may lie one step past the top
    assert response.freqs[0] == pytest.approx(low_hz, rel=1e-9), f"seed {seed}: the sweep starts at {response.freqs[0]:g} Hz"
    assert response.freqs[-1] >= high_hz, f"seed {seed}: the sweep stops at {response.freqs[-1]:g} Hz"

    # Take the least IRR
    amp_db, phase_deg = model.errors(response)
    return float(np.min(irr.irr_array(10 ** (amp_db / 20), phase_deg)))


@pytest.fixture(scope="module")
def samples(tmp_path_factory: pytest.TempPathFactory, kit: Kit, sized_netlist: Path) -> list[float]:
    # Run the samples
    folder = tmp_path_factory.mktemp("mismatch_samples")
    low_hz, high_hz = Bench().band_hz
    print(f"{len(SEEDS)} mismatch samples, {POINTS_PER_DECADE} points a decade from {low_hz:g} Hz to {high_hz:g} Hz")
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        values = list(pool.map(lambda seed: least_irr(sized_netlist, folder, kit, seed), SEEDS))

    # Print after the pool, so the two workers' lines do not interleave
    for seed, value in zip(SEEDS, values):
        print(f"  seed {seed:2}: least IRR {value:.3f} dBc")
    print(f"  {len(values)} sweeps on {WORKERS} workers in {time.monotonic() - started:.1f} s")
    return values


def test_samples_differ(samples: list[float]) -> None:
    # Check distinct samples
    distinct = len(set(samples))
    print(f"{distinct} distinct least IRRs of {len(samples)} samples")
    assert distinct == len(samples)


def test_mean_against_prediction(samples: list[float], sized: Sizing) -> None:
    # Predict the same filter
    values = np.array(samples)
    predicted = mismatch.predict(sized.design, Corner("tt"), Bench(), samples=PREDICTED_SAMPLES, seed=1, layout=False)

    # Compare the means
    difference = predicted.mean_dbc - float(np.mean(values))
    print(
        f"least IRR over the band, kit devices alone, res_typ_mismatch cap_typ_mismatch {TNOM_C:g} C\n"
        f"  ngspice, {values.size} samples   mean {np.mean(values):.3f} dBc  standard deviation"
        f" {np.std(values, ddof=1):.3f} dB  least {np.min(values):.3f} dBc\n"
        f"  predictor, {predicted.samples} samples  mean {predicted.mean_dbc:.3f} dBc  standard deviation"
        f" {predicted.spread_dbc:.3f} dB  0.1th percentile {predicted.p001_dbc:.3f} dBc\n"
        f"  predicted mean less ngspice mean {difference:+.3f} dB (limit {MEAN_LIMIT_DB:g} dB)"
    )
    assert abs(difference) <= MEAN_LIMIT_DB
