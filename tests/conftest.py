# Shared fixtures

from __future__ import annotations

from pathlib import Path

import pytest

from diequad import kit as kitmod
from diequad import spice
from diequad.ppf import bandwidth, design, sizing

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ppf3_ac.sp"


@pytest.fixture(scope="session")
def kit() -> kitmod.Kit:
    loaded = kitmod.load_kit()
    print(f"kit {loaded.name} loaded")
    return loaded


@pytest.fixture(scope="session")
def bench_text() -> str:
    return BENCH.read_text()


@pytest.fixture(scope="session")
def first_cut_netlist(tmp_path_factory: pytest.TempPathFactory) -> Path:
    path = tmp_path_factory.mktemp("first_cut") / "ppf3.spice"
    spice.write_text(path, spice.ppf_netlist(design.first_cut()))
    print(f"wrote the first-cut netlist to {path}")
    return path


@pytest.fixture(scope="session")
def bandwidths() -> dict[int, bandwidth.StageBandwidth]:
    found = {count: bandwidth.stage_bandwidth(count) for count in range(1, 5)}
    for count, band in found.items():
        print(f"ideal {count}-stage bandwidth ratio {band.ratio:.4f}, poles / centre {band.poles}")
    return found


@pytest.fixture(scope="session")
def spec() -> sizing.Spec:
    return sizing.load_spec(ROOT / "signoff" / "ppf3.limits.toml")


@pytest.fixture(scope="session")
def sized(spec: sizing.Spec) -> sizing.Sizing:
    """The sizer's answer for the default request: what make ppf3 draws (about 20 s)."""
    answer = sizing.size(sizing.Request(), spec)
    print("\n".join(answer.lines()))
    return answer


@pytest.fixture(scope="session")
def sized_netlist(tmp_path_factory: pytest.TempPathFactory, sized: sizing.Sizing) -> Path:
    path = tmp_path_factory.mktemp("sized") / "ppf3.spice"
    spice.write_text(path, spice.ppf_netlist(sized.design))
    print(f"wrote the sized netlist to {path}")
    return path
