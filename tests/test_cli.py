# diequad command line

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from diequad import cli, spice
from diequad.ppf import bandwidth, design

DIEQUAD = Path(sys.executable).with_name("diequad")


def diequad(args: list[str], environ: dict[str, str]) -> subprocess.CompletedProcess[str]:
    assert DIEQUAD.is_file(), f"{DIEQUAD} is missing; run make ppf3 to install the package"
    print(f"run diequad {' '.join(args)}")
    return subprocess.run([str(DIEQUAD), *args], env=environ, capture_output=True, text=True, timeout=300)


# Kit problems: extra arguments and the message expected on stderr
PROBLEMS = {
    "no PDK_ROOT": ([], "PDK_ROOT is not set"),
    "kit nokit": (["--kit", "nokit"], "unknown kit 'nokit'"),
    "empty PDK_ROOT": ([], "not found under PDK_ROOT"),
    "kit without PCells": ([], "PCell library did not load"),
    "limits file missing": (["--limits", "absent.limits.toml"], "cannot read the corners"),
}


def problem_environ(case: str, fake_root: Path) -> dict[str, str]:
    environ = dict(os.environ)
    if case == "no PDK_ROOT":
        environ.pop("PDK_ROOT", None)
    elif case == "empty PDK_ROOT":
        environ["PDK_ROOT"] = str(fake_root)
    elif case == "kit without PCells":
        # Give the fake kit its ngspice files only, so the build fails at the GDS writer
        kit_root = fake_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
        for name in ("models/cornerRES.lib", "models/cornerCAP.lib", "osdi/r3_cmc.osdi"):
            (kit_root / name).parent.mkdir(parents=True, exist_ok=True)
            (kit_root / name).write_text("")
        environ["PDK_ROOT"] = str(fake_root)
    return environ


@pytest.mark.parametrize("case", PROBLEMS)
def test_kit_problem(tmp_path: Path, case: str) -> None:
    extra, message = PROBLEMS[case]
    fake_root = tmp_path / "pdk"
    fake_root.mkdir()
    environ = problem_environ(case, fake_root)
    run_folder = tmp_path / "run"
    out = run_folder / "build" / "ppf3"
    done = diequad(["ppf3", "--out", str(out), *extra], environ)
    left = sorted(str(path.relative_to(run_folder)) for path in run_folder.rglob("*"))
    print(f"{case}: exit {done.returncode}, stderr {done.stderr.strip()!r}, left {left}")
    assert done.returncode == 2
    assert done.stderr.startswith("diequad: ") and message in done.stderr
    assert "Traceback" not in done.stderr
    assert left == []


def test_normal_run(tmp_path: Path) -> None:
    out = tmp_path / "build" / "ppf3"
    done = diequad(["ppf3", "--out", str(out)], dict(os.environ))
    print(done.stdout)
    assert done.returncode == 0, done.stderr

    # Check the stage table
    lines = done.stdout.splitlines()
    header = lines.index(design.first_cut().describe().splitlines()[0])
    rows = [line.split() for line in lines[header + 1 : header + 4]]
    print(f"stage rows: {rows}")
    assert [row[0] for row in rows] == ["1", "2", "3"]

    # Check the predicted figures at the seven locked corners
    start = lines.index("kit-aware model with layout parasitics, corners of signoff/ppf3.limits.toml")
    predicted = [line.split()[0] for line in lines[start + 1 : start + 8]]
    print(f"predicted corners: {predicted}")
    assert predicted == ["tt", "typ_cold", "typ_hot", "low_rc_cold", "low_rc_hot", "high_rc_cold", "high_rc_hot"]

    # Check the views
    written = sorted(path.name for path in out.iterdir())
    print(f"written: {written}")
    assert written == ["ppf3.gds", "ppf3.spice"]
    assert (out / "ppf3.spice").read_text() == spice.ppf_netlist(design.first_cut())
    layout = db.Layout()
    layout.read(str(out / "ppf3.gds"))
    top = layout.top_cell()
    print(f"gds top cell {top.name}, {layout.cells()} cells")
    assert top.name == "ppf3"


def test_bandwidths_command(
    bandwidths: dict[int, bandwidth.StageBandwidth], monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]
) -> None:
    # Reuse the session's bandwidths rather than solve them again
    monkeypatch.setattr(bandwidth, "stage_bandwidth", lambda count, criterion=bandwidth.ROWS: bandwidths[count])
    assert cli.main(["bandwidths"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    counts = [line.split()[0] for line in printed.splitlines() if line.split()]
    assert [count for count in counts if count.isdigit()] == ["1", "2", "3", "4"]
    assert "1.480 to  1.690" in printed and "0.600 to  6.470" in printed
