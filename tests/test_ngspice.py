# ngspice runner

from __future__ import annotations

import math
from pathlib import Path

import pytest

from diequad import ngspice
from diequad.kit import Kit

CORNER_HZ = 1 / (2 * math.pi * 1e3 * 1e-9)

RC_DECK = f"""rc low-pass at its corner
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac lin 1 {CORNER_HZ!r} {CORNER_HZ!r}
let gain = mag(v(out))
let phase_deg = 180 / pi * ph(v(out))
print gain
print phase_deg
.endc
.end
"""


def divider_deck(control: str) -> str:
    return f"""divider
v1 in 0 dc 1
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
op
let vout = v(out)
print vout
{control}
.endc
.end
"""


def test_rc_corner(tmp_path: Path, kit: Kit) -> None:
    results = ngspice.run(RC_DECK, tmp_path, kit)
    print(f"rc corner at {CORNER_HZ:.3f} Hz: gain {results['gain']:.6f}, phase {results['phase_deg']:.4f} deg")
    assert set(results) == {"gain", "phase_deg"}
    assert results["gain"] == pytest.approx(1 / math.sqrt(2), rel=1e-5)
    assert results["phase_deg"] == pytest.approx(-45.0, abs=1e-4)


def test_divider(tmp_path: Path, kit: Kit) -> None:
    results = ngspice.run(divider_deck(""), tmp_path, kit)
    print(f"divider: vout {results['vout']}")
    assert results == {"vout": pytest.approx(0.75, rel=1e-6)}


def test_folder_holds_deck_and_spiceinit(tmp_path: Path, kit: Kit) -> None:
    ngspice.run(divider_deck(""), tmp_path, kit)
    spiceinit = (tmp_path / ".spiceinit").read_text()
    print(f"run folder: {sorted(p.name for p in tmp_path.iterdir())}; .spiceinit: {spiceinit.strip()}")
    assert spiceinit == f"osdi {kit.osdi / 'r3_cmc.osdi'}\n"
    assert (tmp_path / "deck.sp").read_text() == divider_deck("")


def test_osdi_from_outside_the_kit(tmp_path: Path, kit: Kit) -> None:
    # Load a copy of a kit module from the run's own folder, after the kit's
    outside = tmp_path / "lib" / "psp103_copy.osdi"
    outside.parent.mkdir()
    outside.write_bytes((kit.osdi / "psp103.osdi").read_bytes())
    printed = ngspice.execute(divider_deck(""), tmp_path / "run", kit, osdi=[outside])
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    vout = [line for line in printed.splitlines() if line.startswith("vout")]
    print(f"divider with {outside.name} loaded: {vout}; .spiceinit:\n{spiceinit.strip()}")
    assert spiceinit == f"osdi {kit.osdi / 'r3_cmc.osdi'}\nosdi {outside}\n"
    assert vout == ["vout = 7.500000e-01"]


def test_osdi_missing(tmp_path: Path, kit: Kit) -> None:
    with pytest.raises(ngspice.NgspiceError, match="no OSDI file") as caught:
        ngspice.execute(divider_deck(""), tmp_path / "run", kit, osdi=[tmp_path / "nosuch.osdi"])
    print(f"missing OSDI file: {caught.value}")
    assert not (tmp_path / "run").exists()


def test_osdi_not_loadable(tmp_path: Path, kit: Kit) -> None:
    garbage = tmp_path / "garbage.osdi"
    garbage.write_text("not a shared object\n")
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.execute(divider_deck(""), tmp_path / "run", kit, osdi=[garbage])
    print(f"OSDI file that is no library: {caught.value}")


@pytest.mark.parametrize(
    ("case", "deck"),
    [
        ("syntax error", divider_deck("").replace("r2 out 0 3k", "r2 out 0 3k 4k 5k 6k")),
        ("malformed capacitor line", divider_deck("").replace("r2 out 0 3k", "r2 out 0 3k\nc1 out 0")),
        ("unknown subcircuit", divider_deck("").replace("r2 out 0 3k", "x1 out 0 nosuch")),
        ("error in the control section", divider_deck("let x = 1 / 0\nprint x")),
        ("missing vector", divider_deck("print nosuchvec")),
        ("unknown command", divider_deck("nosuchcommand 1")),
        ("non-zero exit after a result", divider_deck("quit 3")),
        ("garbled value", divider_deck('echo "x = notanumber"')),
        ("complex value", divider_deck("let z = j(vout)\nprint z")),
        ("no results", divider_deck("").replace("print vout", "")),
        ("floating node", divider_deck("").replace("r2 out 0 3k", "r2 out 0 3k\nc9 lone 0 1p\nx9 lone empty\n.subckt empty a\n.ends empty")),
    ],
)
def test_failure_raises(tmp_path: Path, kit: Kit, case: str, deck: str) -> None:
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(deck, tmp_path, kit)
    print(f"{case}: {caught.value}")


def test_missing_ngspice(tmp_path: Path, kit: Kit, monkeypatch: pytest.MonkeyPatch) -> None:
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH") as caught:
        ngspice.run(divider_deck(""), tmp_path / "run", kit)
    print(f"PATH={empty}: {caught.value}")


def test_timeout(tmp_path: Path, kit: Kit) -> None:
    deck = divider_deck("let n = 0\nwhile n < 1e12\nlet n = n + 1\nend")
    with pytest.raises(ngspice.NgspiceError, match="ran past 1 s") as caught:
        ngspice.run(deck, tmp_path, kit, timeout_s=1)
    print(f"endless loop: {caught.value}")


def test_standalone_deck(tmp_path: Path, kit: Kit) -> None:
    netlist = tmp_path / "cell.spice"
    bench = "bench title\nx1 a b cell\n.end\n"
    lines = ngspice.standalone_deck(bench, netlist, kit, res="wcs", cap="bcs", temp_c=-40).splitlines()
    print("standalone deck head:\n" + "\n".join(lines[:6]))
    assert lines[0] == "bench title"
    assert lines[1] == f'.lib "{kit.models / "cornerRES.lib"}" res_wcs'
    assert lines[2] == f'.lib "{kit.models / "cornerCAP.lib"}" cap_bcs'
    assert lines[3] == ".temp -40"
    assert lines[4] == f'.include "{netlist}"'
    assert lines[5:] == ["x1 a b cell", ".end"]

    # Extra lines go after the corner and before the cell
    lines = ngspice.standalone_deck(bench, netlist, kit, extra=[".param vdd=1.2"]).splitlines()
    assert lines[4:6] == [".param vdd=1.2", f'.include "{netlist}"']


TABLE_COLUMNS = ("out_re", "out_im")
GOOD_TABLE = " frequency  out_re  out_im\n 1.0e+03  9.9e-01 -6.2e-03\n 1.0e+04  9.6e-01 -6.2e-02\n"


def test_read_table(tmp_path: Path) -> None:
    path = tmp_path / "table.txt"
    path.write_text(GOOD_TABLE)
    table = ngspice.read_table(path, TABLE_COLUMNS)
    print(f"table: {table}")
    assert list(table) == ["frequency", *TABLE_COLUMNS]
    assert table["out_im"].tolist() == [-6.2e-3, -6.2e-2]


@pytest.mark.parametrize(
    ("case", "text"),
    [
        ("header only", " frequency  out_re  out_im\n"),
        ("empty", ""),
        ("other columns", GOOD_TABLE.replace("out_im", "out_ph")),
        ("short row", GOOD_TABLE + " 1.0e+05  9.6e-01\n"),
        ("word for a value", GOOD_TABLE + " 1.0e+05  9.6e-01 nope\n"),
        ("NaN", GOOD_TABLE + " 1.0e+05  nan 0.0\n"),
    ],
)
def test_read_table_refuses(tmp_path: Path, case: str, text: str) -> None:
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.read_table(path, TABLE_COLUMNS)
    print(f"{case}: {caught.value}")


def test_read_table_missing(tmp_path: Path) -> None:
    with pytest.raises(ngspice.NgspiceError, match="no table") as caught:
        ngspice.read_table(tmp_path / "table.txt", TABLE_COLUMNS)
    print(f"absent table: {caught.value}")


def test_run_table_without_wrdata(tmp_path: Path, kit: Kit) -> None:
    # A deck that writes no table must fail, even where an older table lies in the folder
    (tmp_path / "table.txt").write_text(GOOD_TABLE)
    with pytest.raises(ngspice.NgspiceError, match="no table") as caught:
        ngspice.run_table(divider_deck(""), tmp_path, kit, TABLE_COLUMNS)
    print(f"deck without wrdata: {caught.value}")
