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
GMC_LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "gmc_lpf.limits.toml"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ppf3.limits.toml"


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


# Output folders that cannot be used: arguments ({run} is the run folder) and the whole of stderr
OUTPUT_PROBLEMS = {
    "ppf3 into /dev/null/x": (["ppf3", "--out", "/dev/null/x"], "cannot make the output folder /dev/null/x: Not a directory"),
    "size into /dev/null/x": (
        ["size", "--band", "1.1G", "2.5G", "--out", "/dev/null/x"],
        "cannot make the output folder /dev/null/x: Not a directory",
    ),
    "ppf3 into a plain file": (["ppf3", "--out", "{run}/plain"], "cannot make the output folder {run}/plain: a file of that name exists"),
    "size under a plain file": (["size", "--stages", "3", "--out", "{run}/plain/x"], "cannot make the output folder {run}/plain/x: Not a directory"),
    "ppf3 into a name of 256 bytes": (["ppf3", "--out", "{run}/" + "a" * 256], "cannot make the output folder {run}/" + "a" * 256 + ": File name too long"),
    # sysfs refuses new files even to root, so this case also holds when the tests run as root
    "size into sysfs": (["size", "--stages", "3", "--out", "/sys"], "cannot write to the output folder /sys: Permission denied"),
}


@pytest.mark.parametrize("case", OUTPUT_PROBLEMS)
def test_output_problem(tmp_path: Path, case: str) -> None:
    args, message = OUTPUT_PROBLEMS[case]
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    (run_folder / "plain").write_text("kept\n")
    args = [arg.replace("{run}", str(run_folder)) for arg in args]
    done = subprocess.run(
        [str(DIEQUAD), *args, "--limits", str(LIMITS)], cwd=run_folder, env=dict(os.environ), capture_output=True, text=True, timeout=300
    )
    left = sorted(str(path.relative_to(run_folder)) for path in run_folder.rglob("*"))
    print(f"{case}: exit {done.returncode}, stdout {done.stdout!r}, stderr {done.stderr!r}, left {left}")
    assert done.returncode == 2
    assert done.stderr == f"diequad: {message.replace('{run}', str(run_folder))}\n"
    assert done.stdout == ""
    assert left == ["plain"] and (run_folder / "plain").read_text() == "kept\n"


@pytest.mark.parametrize("command", [["ppf3"], ["size", "--band", "1.1G", "2.5G"]], ids=["ppf3", "size"])
def test_output_folder_refused_before_sizing(command: list[str], monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    calls: list[sizing.Request] = []
    monkeypatch.setattr(sizing, "size", lambda request, spec: calls.append(request))
    code = cli.main([*command, "--out", "/dev/null/x", "--limits", str(LIMITS)])
    printed = capsys.readouterr()
    print(f"exit {code}, {len(calls)} sizing runs, stderr {printed.err!r}")
    assert code == 2 and calls == []
    assert printed.out == "" and printed.err == "diequad: cannot make the output folder /dev/null/x: Not a directory\n"


def test_sizing_error_leaves_no_folder(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    def refuse(request: sizing.Request, spec: sizing.Spec) -> sizing.Sizing:
        raise sizing.SizingError("no filter reaches the IRR target: planted")

    monkeypatch.setattr(sizing, "size", refuse)
    out = tmp_path / "new" / "views"
    code = cli.main(["size", "--out", str(out), "--limits", str(LIMITS)])
    printed = capsys.readouterr()
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    print(f"exit {code}, stderr {printed.err!r}, left {left}")
    assert code == 2 and printed.err == "diequad: no filter reaches the IRR target: planted\n"
    assert left == []


# Views that cannot be written after the sizing: the folder in the way, and the whole of stderr
VIEW_PROBLEMS = {
    "partial GDS is a folder": ("partial-ppf3.gds", "cannot write {out}/ppf3.gds: Path exists and is a directory: '{out}/partial-ppf3.gds'"),
    "LEF is a folder": ("ppf3.lef", "cannot write {out}/ppf3.lef: Is a directory"),
}


@pytest.mark.parametrize("case", VIEW_PROBLEMS)
def test_view_problem(
    tmp_path: Path, case: str, sized: sizing.Sizing, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]
) -> None:
    # Reuse the session's sizing rather than size again
    monkeypatch.setattr(sizing, "size", lambda request, spec: sized)
    blocker, message = VIEW_PROBLEMS[case]
    out = tmp_path / "out"
    (out / blocker).mkdir(parents=True)
    (out / "keep.txt").write_text("kept\n")
    code = cli.main(["ppf3", "--out", str(out), "--limits", str(LIMITS)])
    printed = capsys.readouterr()
    left = sorted(path.name for path in out.iterdir())
    print(f"{case}: exit {code}, stdout {printed.out!r}, stderr {printed.err!r}, left {left}")
    assert code == 2
    assert printed.err == f"diequad: {message.replace('{out}', str(out))}\n"
    assert printed.out == ""
    assert left == sorted([blocker, "keep.txt"])


def test_normal_run(tmp_path: Path, sized: sizing.Sizing) -> None:
    out = tmp_path / "build" / "ppf3"
    done = diequad(["ppf3", "--out", str(out)], dict(os.environ))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "Warning" not in done.stdout and "psutil" not in done.stdout + done.stderr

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
    assert written == ["ppf3.gds", "ppf3.lef", "ppf3.spice", "ppf3.sym"]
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


# gm-C commands: arguments, and the message expected on stderr
GMC_PROBLEMS = {
    "gmid on kit nokit": (["gmid", "--kit", "nokit"], "unknown kit 'nokit'"),
    "gmid into a file": (["gmid", "--out", "/dev/null/tables"], "/dev/null/tables"),
    "inverter into a file": (["inverter", "--out", "/dev/null/cell"], "/dev/null/cell"),
    "inverter without tables": (["inverter", "--tables", "no_tables"], "there is no gm/ID table of sg13_lv_nmos at tt"),
    "inverter with one width": (["inverter", "--wn", "2u"], "give --wn and --wp together"),
    "inverter with widths and a ratio": (["inverter", "--wn", "2u", "--wp", "4u", "--ratio", "2"], "give --ratio with --gm"),
    "inverter past its supply": (["inverter", "--vdd", "1.33"], "supply must lie from 0.75 V to 1.32 V"),
    "inverter with a garbled gm": (["inverter", "--gm", "6mS"], "cannot read '6mS' as a number"),
    "study without limits": (["inverter-study", "--no-simulate", "--limits", "absent.limits.toml"], "cannot read the corners"),
}


@pytest.mark.parametrize("case", GMC_PROBLEMS)
def test_gmc_problem(tmp_path: Path, case: str) -> None:
    args, message = GMC_PROBLEMS[case]
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    work = ["--work", str(run_folder / "work")] if args[0] != "inverter" else []
    limits = [] if "--limits" in args else ["--limits", str(GMC_LIMITS)]
    done = subprocess.run(
        [str(DIEQUAD), *args, *work, *limits], cwd=run_folder, env=dict(os.environ), capture_output=True, text=True, timeout=300
    )
    left = sorted(str(path.relative_to(run_folder)) for path in run_folder.rglob("*") if "work" not in path.parts)
    print(f"{case}: exit {done.returncode}, stderr {done.stderr.strip()!r}, left {left}")
    assert done.returncode == 2
    assert done.stderr.startswith("diequad: ") and message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert left == []


def test_study_with_the_current_row_in_amperes(tmp_path: Path) -> None:
    limits = tmp_path / "gmc_lpf.limits.toml"
    limits.write_text(GMC_LIMITS.read_text().replace('max = 6\nstretch = true\nunit = "mA"', 'max = 0.006\nstretch = true\nunit = "A"'))
    assert 'unit = "A"' in limits.read_text()
    done = diequad(["inverter-study", "--no-simulate", "--limits", str(limits)], dict(os.environ))
    print(f"exit {done.returncode}, stderr {done.stderr.strip()!r}")
    assert done.returncode == 2
    assert "the row 'supply_current'" in done.stderr and "expected 'mA'" in done.stderr


def test_inverter_command(tmp_path: Path) -> None:
    done = diequad(["inverter", "--wn", "2u", "--wp", "4u", "--single", "--out", str(tmp_path)], dict(os.environ))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    corners = [line.split()[1] for line in done.stdout.splitlines() if line.strip().startswith("table")]
    assert corners == ["tt", "slow", "slow_cold", "fast", "fast_hot"]
    netlist = (tmp_path / "gmc_inv.spice").read_text()
    assert "w=2.000u l=0.130u ng=1" in netlist and "w=4.000u l=0.130u ng=1" in netlist


def test_inverter_study_without_ngspice() -> None:
    done = diequad(["inverter-study", "--no-simulate"], dict(os.environ))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "ngspice: not run" in done.stdout and "ngspice  " not in done.stdout
    headings = [line.split(".")[0] for line in done.stdout.splitlines() if line[:2].rstrip(".").isdigit()]
    assert headings == ["1", "2", "3", "4", "5", "6", "7"]
    assert "highest bound at slow_cold: L 0.18 um" in done.stdout


def test_write_text_leaves_no_partial(tmp_path: Path) -> None:
    # The target is a folder, so the rename fails after the partial file is written
    target = tmp_path / "ppf3.spice"
    target.mkdir()
    with pytest.raises(OSError) as caught:
        spice.write_text(target, "* netlist\n")
    left = sorted(path.name for path in tmp_path.iterdir())
    print(f"{caught.value}; left {left}")
    assert left == ["ppf3.spice"]
