# Ideal 1- to 4-stage bandwidths

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from diequad import spice
from diequad.kit import Kit
from diequad.ppf import bandwidth, model, sweep
from diequad.ppf.bandwidth import StageBandwidth

CENTRE_HZ = math.sqrt(0.95e9 * 2.15e9)


def test_one_stage_worked(bandwidths: dict[int, StageBandwidth]) -> None:
    # An ideal open 1-stage filter has V_I / V_Q = j / (w R C), so 0.2 dB spans 10^(0.4 / 20) = 1.04713
    found = bandwidths[1]
    print(f"1 stage: ratio {found.ratio:.6f}, worked value 1.047129")
    assert found.ratio == pytest.approx(10 ** (0.4 / 20), rel=1e-5)


def test_bandwidth_grows_with_stages(bandwidths: dict[int, StageBandwidth]) -> None:
    ratios = [bandwidths[count].ratio for count in range(1, 5)]
    print(f"ratios {ratios}")
    assert ratios == sorted(ratios) and len(set(ratios)) == 4


@pytest.mark.parametrize("count", [2, 3])
def test_edges_in_ngspice(tmp_path: Path, kit: Kit, bandwidths: dict[int, StageBandwidth], count: int) -> None:
    found = bandwidths[count]
    stages = bandwidth.stages_for(found.poles, CENTRE_HZ)
    netlist = tmp_path / "ppf_ideal.spice"
    spice.write_text(netlist, spice.ideal_netlist(stages))
    low, high = found.edges_hz(CENTRE_HZ)
    simulated = sweep.simulate(netlist, "ppf_ideal", tmp_path / "run", kit, low / 1.05, high * 1.05, 400, bandwidth.IDEAL)
    excess = bandwidth.ROWS.excess(*model.errors(simulated))

    # Inside the edges every point holds to 0.01% of the limit; 1% beyond them neither side does
    inside = (simulated.freqs >= low) & (simulated.freqs <= high)
    below = simulated.freqs < low / 1.01
    above = simulated.freqs > high * 1.01
    print(
        f"{count} stages, edges {low / 1e9:.4f} and {high / 1e9:.4f} GHz: worst inside {np.max(excess[inside]):.5f},"
        f" least 1% outside {np.min(excess[below]):.4f} below and {np.min(excess[above]):.4f} above"
    )
    assert np.max(excess[inside]) <= 1 + 1e-4
    assert np.min(excess[below]) > 1 and np.min(excess[above]) > 1


def test_table(bandwidths: dict[int, StageBandwidth]) -> None:
    lines = bandwidth.table(CENTRE_HZ, lambda count, criterion: bandwidths[count])
    print("\n".join(lines))
    assert len(lines) == 5
    for count, line in enumerate(lines[1:], start=1):
        paper_low, paper_high = bandwidth.PAPER_GHZ[count]
        assert line.split()[0] == str(count)
        assert f"{paper_low:.3f} to {paper_high:6.3f}" in line


@pytest.mark.parametrize("count", [0, 5])
def test_stage_count_out_of_range(count: int) -> None:
    with pytest.raises(ValueError, match="1 to 4") as caught:
        bandwidth.stage_bandwidth(count)
    print(f"{count} stages: {caught.value}")
