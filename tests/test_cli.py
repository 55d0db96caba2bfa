# diequad command line

from __future__ import annotations

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from diequad import cli, spice
from diequad.ppf import bandwidth, sizing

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
    "limits file missing": (["--limits", "absent.limits.toml"], "cannot read the specification"),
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


def test_normal_run(tmp_path: Path, sized: sizing.Sizing) -> None:
    out = tmp_path / "build" / "ppf3"
    done = diequad(["ppf3", "--out", str(out)], dict(os.environ))
    print(done.stdout)
    assert done.returncode == 0, done.stderr

    # Check the stage table
    lines = done.stdout.splitlines()
    header = lines.index(sizing.table_lines(sized.design)[0])
    rows = [line.split() for line in lines[header + 1 : header + 4]]
    print(f"stage rows: {rows}")
    assert [row[0] for row in rows] == ["1", "2", "3"]

    # Check the predicted figures at the seven locked corners
    start = lines.index("predicted figures by corner:")
    predicted = [line.split()[0] for line in lines[start + 1 : start + 8]]
    print(f"predicted corners: {predicted}")
    assert predicted == ["tt", "typ_cold", "typ_hot", "low_rc_cold", "low_rc_hot", "high_rc_cold", "high_rc_hot"]

    # Check the views: the sizer's answer for the default request
    written = sorted(path.name for path in out.iterdir())
    print(f"written: {written}")
    assert written == ["ppf3.gds", "ppf3.spice"]
    assert (out / "ppf3.spice").read_text() == spice.ppf_netlist(sized.design)
    layout = db.Layout()
    layout.read(str(out / "ppf3.gds"))
    top = layout.top_cell()
    print(f"gds top cell {top.name}, {layout.cells()} cells")
    assert top.name == "ppf3"


def test_other_stage_counts_get_the_netlist_only(
    tmp_path: Path, sized: sizing.Sizing, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]
) -> None:
    # Reuse the session's 2-stage attempt as the answer rather than size again
    two = next(attempt for attempt in sized.attempts if attempt.stage_count == 2)
    monkeypatch.setattr(sizing, "size", lambda request, spec: replace(sized, chosen=two))
    out = tmp_path / "out"
    assert cli.main(["size", "--stages", "2", "--out", str(out)]) == 0
    error = capsys.readouterr().err
    print(error)
    assert "layouts of 2-stage filters are not built yet" in error
    assert sorted(path.name for path in out.iterdir()) == ["ppf2.spice"]
    assert (out / "ppf2.spice").read_text() == spice.ppf_netlist(two.design, "ppf2")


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
