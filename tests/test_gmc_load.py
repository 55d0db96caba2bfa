# gm-C low-pass: sizing for another output load

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Any

import pytest

from diequad import cli, spice
from diequad.gmc import design, gmid, lookup, study
from diequad.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
AC_BENCH = ROOT / "benches" / "gmc_lpf_ac.sp"
FF = 1e-15


def run_cli(args: list[str], capsys: pytest.CaptureFixture[str]) -> tuple[int, str, str]:
    code = cli.main(["gmc-lpf", "--limits", str(LIMITS), *args])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


@pytest.mark.parametrize("load_ff", [50.0, 200.0])
def test_predicted_response_against_ngspice_at_typical(
    tmp_path: Path, load_ff: float, corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]], kit: Kit
) -> None:
    # Size on the schematic alone, then run the ac bench at tt with the same load
    load = load_ff * FF
    drawn = design.design(corners, tables, design.load_rows(LIMITS), load_f=load)
    print("\n".join(drawn.lines()))
    assert drawn.load_f == load
    assert drawn.lines()[0].startswith(f"target at tt with {load_ff:g} fF on each output:")

    netlist = tmp_path / "gmc_lpf.spice"
    spice.write_text(netlist, design.netlist(drawn))
    typical = next(corner for corner in corners if corner.name == "tt")
    run = design.simulate(AC_BENCH, netlist, typical, tmp_path / "tt", kit, load)
    assert f".param load={load_ff:g}f" in (tmp_path / "tt" / "deck.sp").read_text().splitlines()

    # Compare the -3 dB point and the ripple
    predicted = drawn.typical().measured
    print(
        f"{load_ff:g} fF at tt: -3 dB predicted {predicted.f3db_hz / 1e9:.3f} GHz, ngspice {run['f3db_ghz']:.3f} GHz"
        f" ({predicted.f3db_hz / 1e9 / run['f3db_ghz'] - 1:+.1%}); ripple predicted {predicted.ripple_db:.3f} dB,"
        f" ngspice {run['ripple_db']:.3f} dB ({predicted.ripple_db - run['ripple_db']:+.3f} dB)"
    )
    assert predicted.f3db_hz / 1e9 == pytest.approx(run["f3db_ghz"], rel=0.05)
    assert predicted.ripple_db == pytest.approx(run["ripple_db"], abs=0.1)


def test_load_limits() -> None:
    # Zero is the limit, and so is the largest finite value; just past each is refused
    for good in (sys.float_info.min, 1e-21, 100 * FF, sys.float_info.max):
        assert design.check_load(good) == good
    for bad in (0.0, -1e-21, -50 * FF, math.inf, -math.inf, math.nan, True, "100f"):
        with pytest.raises(gmid.GmidError, match="must be a positive finite capacitance") as raised:
            design.check_load(bad)  # type: ignore[arg-type]
        print(f"{bad!r}: {raised.value}")


def test_refused_loads_write_nothing(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    cases = {
        "zero": ("0", "the load on each output must be a positive finite capacitance, got 0 fF"),
        "negative": ("-50f", "the load on each output must be a positive finite capacitance, got -50 fF"),
        "infinite": ("1e400f", "the load on each output must be a positive finite capacitance, got inf fF"),
        "garbled": ("abc", "the load on each output: cannot read 'abc' as a number"),
        "no number": ("nan", "the load on each output: cannot read 'nan' as a number"),
        "out of reach": ("500f", "with 500 fF on each output, integrators of"),
    }
    for case, (value, message) in cases.items():
        out = tmp_path / case.replace(" ", "_") / "views"
        code, printed, error = run_cli(["--out", str(out), "--load", value], capsys)
        with capsys.disabled():
            print(f"{case} ({value}): exit {code}, {error.strip()}")
        assert code == 2
        assert printed == ""
        assert len(error.strip().splitlines()) == 1
        assert error.startswith("diequad: ") and message in error
        assert not out.parent.exists()


def test_default_load_is_100f(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    texts = {}
    for case, args in (("default", []), ("100f", ["--load", "100f"])):
        code, printed, error = run_cli(["--no-layout", "--out", str(tmp_path / case), *args], capsys)
        with capsys.disabled():
            print(f"{case}: exit {code}; {printed.splitlines()[0]}")
        assert code == 0, error
        texts[case] = (tmp_path / case / f"{design.CELL}.spice").read_bytes()
    assert texts["default"] == texts["100f"]
    assert study.LOAD_F == 100 * FF


def test_simulate_passes_the_load(tmp_path: Path, capsys: pytest.CaptureFixture[str], monkeypatch: pytest.MonkeyPatch) -> None:
    # Record what each corner's run is given, in place of ngspice
    asked: list[tuple[str, Any]] = []

    def record(bench: Path, netlist: Path, corner: gmid.Corner, folder: Path, kit: Kit, load_f: float | None = None) -> dict[str, float]:
        asked.append((corner.name, load_f))
        return {"vddf_v": 1.0, "f3db_ghz": 3.5, "ripple_db": 0.3, "idd_ma": 4.0}

    monkeypatch.setattr(design, "simulate", record)
    code, printed, error = run_cli(["--no-wiring", "--load", "200f", "--simulate", "--work", str(tmp_path)], capsys)
    with capsys.disabled():
        print(f"exit {code}; runs asked for {asked}")
    assert code == 0, error
    assert [load for _, load in asked] == [200 * FF] * 5


def test_bench_load_line(tmp_path: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    typical = corners[0]
    netlist = tmp_path / "cell.spice"
    text = AC_BENCH.read_text()

    # Without a load the bench goes in as it is
    plain = design.bench_deck(AC_BENCH, netlist, typical, kit)
    assert plain == design.bench_deck(AC_BENCH, netlist, typical, kit, None)
    assert ".param load=100f" in plain.splitlines()

    # With one, exactly the load line changes
    loaded = design.bench_deck(AC_BENCH, netlist, typical, kit, 50 * FF)
    changed = [(old, new) for old, new in zip(plain.splitlines(), loaded.splitlines()) if old != new]
    print(f"changed lines: {changed}")
    assert len(plain.splitlines()) == len(loaded.splitlines())
    assert changed == [(".param load=100f", ".param load=50f")]
    assert design.with_load(text, 1.25e-13, AC_BENCH).count(".param load=125f") == 1

    # A bench with no load line, or two, is refused by name; a bad load too
    lines = text.splitlines(keepends=True)
    index = lines.index(".param load=100f\n")
    cases = {
        "none": "".join(lines[:index] + lines[index + 1 :]),
        "two": "".join(lines[: index + 1] + [".PARAM Load = 20f\n"] + lines[index + 1 :]),
    }
    for case, changed_text in cases.items():
        bench = tmp_path / f"{case}.sp"
        bench.write_text(changed_text)
        with pytest.raises(gmid.GmidError, match=f"the bench {bench} must hold exactly one .param load line") as raised:
            design.bench_deck(bench, netlist, typical, kit, 50 * FF)
        print(f"{case}: {raised.value}")
        assert design.bench_deck(bench, netlist, typical, kit).endswith(changed_text.partition("\n")[2])
    with pytest.raises(gmid.GmidError, match="positive finite capacitance"):
        design.bench_deck(AC_BENCH, netlist, typical, kit, 0.0)
