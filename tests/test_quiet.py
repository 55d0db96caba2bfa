# Kit output kept off stdout

from __future__ import annotations

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOISY_KIT = ROOT / "tests" / "cases" / "noisy_kit"
DIEQUAD = Path(sys.executable).with_name("diequad")

# Load the PCells of a kit root (or of the installed kit), and draw one device when a GDS path is given
LOADER = """
import sys
from pathlib import Path

if "--no-psutil" in sys.argv:
    sys.modules["psutil"] = None

from diequad import kit as kitmod
from diequad.ppf import gds
from diequad.ppf.geometry import Device, Drawing

root, target = sys.argv[1], sys.argv[2]
kit = kitmod.load_kit() if root == "installed" else kitmod.Kit("noisy", Path(root))
print("before", flush=True)
if target == "-":
    gds.load_pcells(kit)
else:
    drawing = Drawing(devices=[Device("rppd", (("w", "2u"),), 0.0, 0.0)])
    gds.write_gds(drawing, "top", Path(target), kit)
print("after")
"""


def quiet_environ() -> dict[str, str]:
    # Drop PYTHONUNBUFFERED, so the child's C stdout is buffered as in a plain shell and a missed flush shows
    environ = dict(os.environ)
    environ.pop("PYTHONUNBUFFERED", None)
    return environ


def load(root: str, target: str, *flags: str) -> subprocess.CompletedProcess[str]:
    print(f"load the PCells of {root} into {target} {' '.join(flags)}")
    done = subprocess.run(
        [sys.executable, "-c", LOADER, root, target, *flags], env=quiet_environ(), capture_output=True, text=True, timeout=300
    )
    print(f"exit {done.returncode}, stdout {done.stdout!r}")
    print(f"stderr {done.stderr!r}")
    return done


def test_library_prints_go_to_stderr(tmp_path: Path) -> None:
    done = load(str(NOISY_KIT), str(tmp_path / "top.gds"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "before\nafter\n"
    for where in ("import", "creation"):
        for line in ("noisy print", "noisy sys.stdout", "noisy fd 1", "Warning: noisy logger", "noisy C printf"):
            assert f"{line} at {where}\n" in done.stderr
    assert (tmp_path / "top.gds").is_file()


def test_kit_psutil_warnings_go_to_stderr() -> None:
    done = load("installed", "-", "--no-psutil")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "before\nafter\n"
    warnings = [line for line in done.stderr.splitlines() if "psutil" in line]
    print(f"{len(warnings)} psutil warnings on stderr")
    assert warnings


def test_kit_loads_without_psutil_warnings() -> None:
    assert importlib.util.find_spec("psutil") is not None, "psutil is missing from the venv; reinstall it with make"
    done = load("installed", "-")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "before\nafter\n"
    assert not [line for line in (done.stdout + done.stderr).splitlines() if "psutil" in line]


def test_size_json_alone_on_stdout(tmp_path: Path) -> None:
    out = tmp_path / "views"
    args = ["size", "--band", "1.1G", "2.5G", "--json", "--out", str(out)]
    print(f"run diequad {' '.join(args)}")
    done = subprocess.run([str(DIEQUAD), *args], cwd=ROOT, env=quiet_environ(), capture_output=True, text=True, timeout=300)
    print(f"exit {done.returncode}, {len(done.stdout)} characters on stdout, stderr {done.stderr!r}")
    assert done.returncode == 0, done.stderr

    # Check that stdout is the object and nothing else
    answer = json.loads(done.stdout)
    assert done.stdout == json.dumps(answer, indent=2) + "\n"
    print(f"keys {sorted(answer)}, {len(answer['stages'])} stages")
    assert sorted(answer) == ["budget", "mismatch", "predicted", "request", "stages"]

    # Check the views and the note on stderr
    written = sorted(path.name for path in out.iterdir())
    print(f"written: {written}")
    assert written == ["ppf3.gds", "ppf3.lef", "ppf3.spice", "ppf3.sym"]
    assert done.stderr.startswith(f"wrote {out / 'ppf3.gds'} and ")
    assert "Traceback" not in done.stderr and "psutil" not in done.stderr
