# Shared fixtures

from __future__ import annotations

import fcntl
import os
import pickle
import shutil
import subprocess
from collections.abc import Callable
from pathlib import Path
from typing import TypeVar, cast

import pytest

# Hold OpenBLAS to one thread in a pytest-xdist worker, because the workers
# already take every core. This must come before numpy is first imported.
if "PYTEST_XDIST_WORKER" in os.environ:
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from diequad import cli, spice
from diequad import kit as kitmod
from diequad.gmc import design as gmc_design
from diequad.gmc import extracted as gmc_wiring
from diequad.gmc import gmid, lookup
from diequad.ppf import bandwidth, design, sizing

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ppf3_ac.sp"

Value = TypeVar("Value")


def computed_once(name: str, tmp_path_factory: pytest.TempPathFactory, compute: Callable[[], Value]) -> Value:
    """compute() run by the first pytest-xdist worker that asks, and read back by the others.

    The pickle lives in the run's own base folder, so no run reuses another's.
    """
    if "PYTEST_XDIST_WORKER" not in os.environ:
        return compute()
    shared = tmp_path_factory.getbasetemp().parent
    path = shared / f"{name}.pickle"

    # Hold the lock while computing, so the other workers wait rather than compute it again
    with open(shared / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            print(f"{name}: read {path}, computed by another worker")
            return cast(Value, pickle.loads(path.read_bytes()))
        value = compute()
        partial = path.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(value))
        partial.rename(path)
        return value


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
def bandwidths(tmp_path_factory: pytest.TempPathFactory) -> dict[int, bandwidth.StageBandwidth]:
    found = computed_once("bandwidths", tmp_path_factory, lambda: {count: bandwidth.stage_bandwidth(count) for count in range(1, 5)})
    for count, band in found.items():
        print(f"ideal {count}-stage bandwidth ratio {band.ratio:.4f}, poles / centre {band.poles}")
    return found


@pytest.fixture(scope="session")
def spec() -> sizing.Spec:
    return sizing.load_spec(ROOT / "signoff" / "ppf3.limits.toml")


@pytest.fixture(scope="session")
def sized(spec: sizing.Spec, tmp_path_factory: pytest.TempPathFactory) -> sizing.Sizing:
    """The sizer's answer for the default request: what make ppf3 draws (about 20 s)."""
    answer = computed_once("sized", tmp_path_factory, lambda: sizing.size(sizing.Request(), spec))
    print("\n".join(answer.lines()))
    return answer


@pytest.fixture(scope="session")
def sized_netlist(tmp_path_factory: pytest.TempPathFactory, sized: sizing.Sizing) -> Path:
    path = tmp_path_factory.mktemp("sized") / "ppf3.spice"
    spice.write_text(path, spice.ppf_netlist(sized.design))
    print(f"wrote the sized netlist to {path}")
    return path


def extraction(tmp_path_factory: pytest.TempPathFactory, cell: str, make_target: str) -> Path:
    """An extraction of build/<cell> through signoff/<cell>.toml, in a folder of this test run."""
    for need in (ROOT / "build" / cell / f"{cell}.gds", ROOT / "build" / cell / f"{cell}.spice"):
        assert need.is_file(), f"{need} is missing: run make {make_target} first"
    program = shutil.which("signoff")
    assert program is not None, "signoff is not on PATH"

    # Extract into own folders, since the default ones under build/ are emptied and
    # rewritten by every extraction and signoff run, including those of other pytest workers
    folder = tmp_path_factory.mktemp(f"{cell}_extracted")
    print(f"running signoff extract signoff/{cell}.toml {cell} into {folder}")
    command = [program, "extract", f"signoff/{cell}.toml", cell, "--to", str(folder), "--out", str(folder / "logs")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"signoff extract failed (exit {done.returncode}): {done.stdout}{done.stderr}"
    path = folder / f"{cell}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}: {done.stdout}{done.stderr}"
    return path


@pytest.fixture(scope="session")
def extracted(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """An extraction of build/ppf3, in a folder of this test run."""
    return extraction(tmp_path_factory, "ppf3", "views")


@pytest.fixture(scope="session")
def gmc_extracted(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """An rc extraction of build/gmc_lpf, in a folder of this test run."""
    return extraction(tmp_path_factory, "gmc_lpf", "gmc_lpf")


# The gm-C corners and their tables; test_gmid.py, test_inverter.py and test_study.py keep corners of their own
@pytest.fixture(scope="session")
def corners() -> tuple[gmid.Corner, ...]:
    return gmid.load_corners(ROOT / "signoff" / "gmc_lpf.limits.toml")


@pytest.fixture(scope="session")
def tables(corners: tuple[gmid.Corner, ...]) -> dict[str, tuple[lookup.Table, lookup.Table]]:
    return lookup.tables_for([corner.name for corner in corners])


@pytest.fixture(scope="session")
def gmc_sized(tmp_path_factory: pytest.TempPathFactory) -> gmc_design.Design:
    """The gm-C low-pass that make gmc_lpf draws, sized with the committed wiring table (about 20 s)."""
    limits = ROOT / "signoff" / "gmc_lpf.limits.toml"

    def compute() -> gmc_design.Design:
        corners = gmid.load_corners(limits)
        tables = lookup.tables_for([corner.name for corner in corners])
        wiring = gmc_wiring.load_table(gmid.TABLES / gmc_wiring.TABLE_NAME)
        return gmc_design.design(corners, tables, gmc_design.load_rows(limits), wiring=wiring)

    return computed_once("gmc_sized", tmp_path_factory, compute)


@pytest.fixture(scope="session")
def gmc_views(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The folder that diequad gmc-lpf --out writes, as make gmc_lpf runs it (about 20 s), shared by the workers."""
    def compute() -> Path:
        folder = tmp_path_factory.getbasetemp().parent / "gmc_views" if "PYTEST_XDIST_WORKER" in os.environ else tmp_path_factory.mktemp("gmc_views")
        print(f"running diequad gmc-lpf --out {folder}")
        status = cli.main(["gmc-lpf", "--out", str(folder)])
        assert status == 0, f"diequad gmc-lpf exited {status}"
        return folder

    return computed_once("gmc_views", tmp_path_factory, compute)
