# Verilog-A model of ppf3 against the extracted netlist

from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from diequad import cli, ngspice, spice
from diequad.kit import Kit
from diequad.ppf import sweep
from diequad.ppf.model import OUTPUTS, Response
from diequad.views import veriloga
from diequad.views.veriloga import BRANCHES, SHUNT_NODES, SIGNAL_NODES, ModelError, Values

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "ppf3.va"
KNOWN = ROOT / "tests" / "cases" / "ppf3_va_known.spice"
BENCH = ROOT / "benches" / "ppf3_ac.sp"

# Values of tests/cases/ppf3_va_known.spice, by branch 10 to 33 and by shunt node
KNOWN_VALUES = Values(
    r_ohm=(120.0, 110.0, 125.0, 115.0, 360.0, 380.0, 370.0, 350.0, 950.0, 930.0, 960.0, 940.0),
    c_farad=tuple(value * 1e-15 for value in (600, 580, 590, 610, 300, 310, 305, 295, 200, 195, 205, 198)),
    series_ohm=(0.5, 1.5, 2.0, 0.8, 3.0, 1.0, 2.5, 0.6, 1.2, 4.0, 0.7, 2.2),
    shunt_farad=tuple(value * 1e-15 for value in (8, 6, 15, 17, 20, 16, 14, 21, 5, 4, 6, 3)),
)
PARAMETER = re.compile(r"^\s*parameter real (\w+) = (\S+) from", re.MULTILINE)


def read_parameters(text: str) -> Values:
    found = {name: float(value) for name, value in PARAMETER.findall(text)}
    return Values(
        tuple(found[f"r{branch.name}"] for branch in BRANCHES),
        tuple(found[f"c{branch.name}"] for branch in BRANCHES),
        tuple(found[f"rc{branch.name}"] for branch in BRANCHES),
        tuple(found[f"csh_{node.lower()}"] for node in SHUNT_NODES),
    )


def scaled(response: Response, node: str, factor: complex | np.ndarray) -> Response:
    outputs = dict(response.outputs)
    outputs[node] = outputs[node] * factor
    return Response(response.freqs, outputs)


@pytest.fixture(scope="module")
def committed(extracted: Path, kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> veriloga.Comparison:
    folder = tmp_path_factory.mktemp("committed")
    comparison = veriloga.check(VIEW, extracted, folder, kit)
    print(f"{VIEW.relative_to(ROOT)} against the extraction, model minus extraction:")
    print("\n".join(worst.line() for worst in comparison.worst))
    return comparison


@pytest.fixture(scope="module")
def reference(extracted: Path, kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> Response:
    folder = tmp_path_factory.mktemp("reference")
    print("sweeping every signal node of the extraction")
    return veriloga.simulate(extracted, SIGNAL_NODES, folder, kit)


# The committed model


def test_committed_model_matches_extraction(committed: veriloga.Comparison) -> None:
    assert [worst.node for worst in committed.worst] == list(OUTPUTS)
    assert committed.reference.freqs.size == veriloga.Sweep().points
    assert committed.passed, "\n".join(worst.line() for worst in committed.worst if not worst.passed)


def test_model_follows_its_parameters(committed: veriloga.Comparison) -> None:
    # Second simulation: the nodal solution of the .va's own values against ngspice on the compiled model
    values = read_parameters(VIEW.read_text())
    solved = veriloga.solve(values, committed.model.freqs)
    found = veriloga.differences(committed.model, solved)
    print("nodal solution of the committed values against ngspice on the compiled model:")
    print("\n".join(worst.line() for worst in found))
    assert all(abs(worst.db) < 1e-4 and abs(worst.deg) < 1e-3 for worst in found)


def test_doubled_capacitor_fails(extracted: Path, kit: Kit, tmp_path: Path) -> None:
    text = VIEW.read_text()
    value = read_parameters(text).c_farad[4]
    doubled = tmp_path / "ppf3.va"
    doubled.write_text(re.sub(r"parameter real c20 = \S+", f"parameter real c20 = {2 * value:.6g}", text))
    comparison = veriloga.check(doubled, extracted, tmp_path / "run", kit)
    print(f"c20 doubled to {2 * value * 1e15:.2f} fF:")
    print("\n".join(worst.line() for worst in comparison.worst))
    assert not comparison.passed


def test_command_check(extracted: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    args = ["ppf3-model", "--extracted", str(extracted), "--out", str(VIEW), "--work", str(tmp_path), "--check"]
    assert cli.main(args) == 0
    doubled = tmp_path / "ppf3.va"
    doubled.write_text(re.sub(r"parameter real c31 = (\S+)", lambda match: f"parameter real c31 = {2 * float(match.group(1)):.6g}", VIEW.read_text()))
    assert cli.main([*args[:4], str(doubled), *args[5:]]) == 1
    assert cli.main(["ppf3-model", "--extracted", str(tmp_path / "none.spice"), "--out", str(VIEW), "--work", str(tmp_path), "--check"]) == 2
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"ppf3-model --check, committed model, c31 doubled, no extraction:\n{printed.out}{printed.err}")
    assert printed.out.count("on every output: pass") == 1 and printed.out.count("on every output: MISS") == 1
    assert "no extracted netlist" in printed.err


# Fit


def test_fit_recovers_known_values(kit: Kit, tmp_path: Path) -> None:
    known = veriloga.simulate(KNOWN, SIGNAL_NODES, tmp_path, kit)

    # Start away from the answer: resistors 30% high, capacitors 25% low, the rest at the defaults
    start = Values(
        tuple(ohm * 1.3 for ohm in KNOWN_VALUES.r_ohm),
        tuple(farad * 0.75 for farad in KNOWN_VALUES.c_farad),
        (veriloga.START_SERIES_OHM,) * len(BRANCHES),
        (veriloga.START_SHUNT_FARAD,) * len(SHUNT_NODES),
    )
    found = veriloga.fit(known, start)
    print(f"fit of {KNOWN.name} in {found.evaluations} evaluations:")
    print("\n".join(found.values.lines()))
    for name in ("r_ohm", "c_farad", "series_ohm", "shunt_farad"):
        error = np.max(np.abs(np.array(getattr(found.values, name)) / np.array(getattr(KNOWN_VALUES, name)) - 1))
        print(f"  {name}: worst relative error {error:.2e}")
        assert error < 1e-5


def test_solver_against_ngspice_on_known_values(kit: Kit, tmp_path: Path) -> None:
    simulated = veriloga.simulate(KNOWN, SIGNAL_NODES, tmp_path, kit)
    found = veriloga.differences(simulated, veriloga.solve(KNOWN_VALUES, simulated.freqs), SIGNAL_NODES)
    print("nodal solution of the known values against ngspice, every signal node:")
    print("\n".join(worst.line() for worst in found))
    assert all(abs(worst.db) < 1e-6 and abs(worst.deg) < 1e-5 for worst in found)


@pytest.mark.parametrize(("series", "shunts"), [(False, True), (True, False), (False, False)])
def test_each_added_element_is_needed(reference: Response, extracted: Path, series: bool, shunts: bool) -> None:
    start = veriloga.start_values(extracted.read_text())
    found = veriloga.fit(reference, start, series=series, shunts=shunts)
    print(f"fit with series resistors {series}, shunts {shunts}:")
    print("\n".join(worst.line() for worst in found.worst))
    assert not all(worst.passed for worst in found.worst)


def test_model_text_is_deterministic(extracted: Path, kit: Kit, tmp_path: Path) -> None:
    texts = []
    for run in ("first", "second"):
        out = tmp_path / run / "ppf3.va"
        veriloga.make_model(extracted, out, tmp_path / run, kit)
        texts.append(out.read_text())
    print(f"two fits of the extraction: {len(texts[0])} characters each, identical {texts[0] == texts[1]}")
    assert texts[0] == texts[1]
    assert texts[0].startswith("// Generated by diequad (diequad.views.veriloga.model_text)")
    assert str(extracted) in texts[0].splitlines()[3]


def test_start_values_of_the_extraction(extracted: Path) -> None:
    start = veriloga.start_values(extracted.read_text())
    print("start values from the extraction's devices:")
    print("\n".join(start.lines()))

    # Branch 10, rppd 2.6 x 0.815 um with postsim=1: body 260 * 0.815 / 2.612 = 81.126 ohm,
    # ends 2 * (35 - 4.5) / 2.6 = 23.462 ohm, 7 contact cuts a side 2 * 15 / 7 = 4.286 ohm
    assert start.r_ohm[0] == pytest.approx(108.873, rel=1e-5)

    # Branch 10, cap_cmim 20.05 um square: 1.5 fF * 402.0025 + 0.04 fF * 80.2 = 606.21 fF
    assert start.c_farad[0] == pytest.approx(606.212e-15, rel=1e-5)


@pytest.mark.parametrize(
    ("case", "change", "says"),
    [
        ("no kit devices", None, "no rppd between IN_P and s1_b0"),
        ("a capacitor taken out", "drop C", "no cap_cmim between"),
        ("a resistor across I_P and Q_N", "add R", "which no ppf3 branch joins"),
    ],
)
def test_start_values_refuse(extracted: Path, case: str, change: str | None, says: str) -> None:
    if change is None:
        text = KNOWN.read_text()
    else:
        lines = extracted.read_text().splitlines()
        if change == "drop C":
            first = next(number for number, line in enumerate(lines) if "cap_cmim" in line)
            del lines[first]
        else:
            lines.insert(2, "Xextra I_P Q_N VSS rppd l=1u w=1u b=0 postsim=1")
        text = "\n".join(lines)
    with pytest.raises(ModelError, match=says) as caught:
        veriloga.start_values(text)
    print(f"{case}: {caught.value}")


# Comparison


def flat(freqs: np.ndarray) -> Response:
    return Response(freqs, {node: np.full(freqs.size, 0.5 + 0.1j) for node in OUTPUTS})


@pytest.mark.parametrize("order", ["larger last", "larger first"])
def test_worst_of_unequal_differences(order: str) -> None:
    freqs = np.array([1e8, 1e9, 1e10])
    reference = flat(freqs)
    db = np.array([0.0, 0.03, 0.07]) if order == "larger last" else np.array([0.07, 0.03, 0.0])
    deg = np.array([-0.2, 0.0, 0.45]) if order == "larger last" else np.array([-0.45, 0.2, 0.0])
    model = scaled(reference, "Q_P", 10 ** (db / 20) * np.exp(1j * np.radians(deg)))
    found = {worst.node: worst for worst in veriloga.differences(reference, model)}
    print(f"{order}: {found['Q_P'].line().strip()}")
    worst = found["Q_P"]
    assert worst.db == pytest.approx(0.07) and worst.deg == pytest.approx(0.45 if order == "larger last" else -0.45)
    assert worst.db_hz == (1e10 if order == "larger last" else 1e8)
    assert worst.deg_hz == (1e10 if order == "larger last" else 1e8)
    assert all(found[node].db == 0 and found[node].deg == 0 for node in ("I_P", "I_N", "Q_N"))


@pytest.mark.parametrize(
    ("node", "db", "deg", "passes"),
    [
        ("I_P", 0.11, 0.0, False),
        ("I_P", 0.09, 0.0, True),
        ("Q_N", -0.11, 0.0, False),
        ("I_N", 0.0, 0.51, False),
        ("I_N", 0.0, -0.51, False),
        ("Q_P", 0.0, 0.49, True),
    ],
)
def test_limits(committed: veriloga.Comparison, node: str, db: float, deg: float, passes: bool) -> None:
    # Scale one output of the extraction's own response, so the model is the extraction but for that
    reference = committed.reference
    model = scaled(reference, node, 10 ** (db / 20) * np.exp(1j * np.radians(deg)))
    found = {worst.node: worst for worst in veriloga.differences(reference, model)}
    print(f"{node} scaled by {db:+g} dB and {deg:+g} deg: {found[node].line().strip()}")
    assert found[node].db == pytest.approx(db, abs=1e-9) and found[node].deg == pytest.approx(deg, abs=1e-9)
    assert found[node].passed is passes
    assert all(worst.passed for name, worst in found.items() if name != node)


@pytest.mark.parametrize("case", ["one point fewer", "one point moved"])
def test_grids_differ(case: str) -> None:
    freqs = np.geomspace(1e8, 1e10, 51)
    other = freqs[:-1] if case == "one point fewer" else np.where(np.arange(51) == 20, freqs * 1.001, freqs)
    with pytest.raises(ModelError, match="different frequency grids") as caught:
        veriloga.differences(flat(freqs), flat(other))
    print(f"{case}: {caught.value}")


def test_bench_source_and_loads() -> None:
    # The sweep's elements equal the bench's, names aside
    def normal(token: str) -> str:
        try:
            return f"{veriloga.si_value(token):g}"
        except ModelError:
            return token

    def elements(text: str) -> set[tuple[str, ...]]:
        found = set()
        for line in text.splitlines():
            tokens = line.split()
            if tokens and tokens[0][0].lower() in "vrc":
                found.add((tokens[0][0].lower(), *(normal(token) for token in tokens[1:])))
        return found

    bench = elements(BENCH.read_text().split(".control")[0])
    plan = veriloga.Sweep()
    deck = elements(spice.sweep_deck(Path("ppf3.spice"), "ppf3", plan.start_hz, plan.stop_hz, plan.points_per_decade).split(".control")[0])
    print(f"bench elements: {sorted(bench)}")
    assert bench == deck and len(bench) == 8


# Failures


def test_syntax_error(tmp_path: Path) -> None:
    broken = tmp_path / "ppf3.va"
    broken.write_text(VIEW.read_text().replace("/ r10;", "/ r10", 1))
    with pytest.raises(ModelError, match=r"could not compile .*expected ';'") as caught:
        veriloga.compile_model(broken, tmp_path / "run")
    print(f"missing semicolon: {caught.value}")


def test_missing_extracted(kit: Kit, tmp_path: Path) -> None:
    with pytest.raises(ModelError, match="no extracted netlist") as caught:
        veriloga.check(VIEW, tmp_path / "ppf3.spice", tmp_path / "run", kit)
    print(f"missing extraction: {caught.value}")
    with pytest.raises(ModelError, match="no extracted netlist") as caught:
        veriloga.make_model(tmp_path / "ppf3.spice", tmp_path / "ppf3.va", tmp_path / "fit", kit)
    print(f"missing extraction for a fit: {caught.value}")
    assert not (tmp_path / "ppf3.va").exists()


def test_missing_osdi(kit: Kit, tmp_path: Path) -> None:
    with pytest.raises(ngspice.NgspiceError, match="no OSDI file") as caught:
        veriloga.simulate(veriloga.wrapper(tmp_path), OUTPUTS, tmp_path, kit, osdi=[tmp_path / "ppf3.osdi"])
    print(f"missing OSDI file: {caught.value}")


@pytest.mark.parametrize("case", ["not a library", "another module"])
def test_module_not_loaded(kit: Kit, tmp_path: Path, case: str) -> None:
    osdi = tmp_path / "ppf3.osdi"
    if case == "not a library":
        osdi.write_text("not a shared object\n")
    else:
        osdi.write_bytes((kit.osdi / "psp103.osdi").read_bytes())
    with pytest.raises(ngspice.NgspiceError) as caught:
        veriloga.simulate(veriloga.wrapper(tmp_path), OUTPUTS, tmp_path / "run", kit, osdi=[osdi])
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("case", ["word for a value", "column missing", "rows cut", "empty"])
def test_garbled_table(committed: veriloga.Comparison, tmp_path: Path, case: str) -> None:
    response = committed.reference
    header = "frequency " + " ".join(sweep.columns(OUTPUTS))
    rows = [
        " ".join([f"{hz:.12e}", *(f"{part:.12e}" for node in OUTPUTS for part in (response.outputs[node][at].real, response.outputs[node][at].imag))])
        for at, hz in enumerate(response.freqs)
    ]
    good = tmp_path / "good.txt"
    good.write_text("\n".join([header, *rows]) + "\n")
    assert veriloga.differences(response, veriloga.read_response(good, OUTPUTS)) is not None

    if case == "word for a value":
        text = "\n".join([header, *rows[:10], rows[10].replace(rows[10].split()[3], "garbled"), *rows[11:]])
    elif case == "column missing":
        text = "\n".join([header.rsplit(" ", 1)[0], *(row.rsplit(" ", 1)[0] for row in rows)])
    elif case == "rows cut":
        text = "\n".join([header, *rows[:30]])
    else:
        text = ""
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises((ngspice.NgspiceError, ModelError)) as caught:
        veriloga.read_response(path, OUTPUTS)
    print(f"{case}: {caught.value}")


def test_writer_refuses_zero() -> None:
    values = Values(KNOWN_VALUES.r_ohm, KNOWN_VALUES.c_farad, (0.0, *KNOWN_VALUES.series_ohm[1:]), KNOWN_VALUES.shunt_farad)
    with pytest.raises(ModelError, match="above zero") as caught:
        veriloga.model_text(values, "ppf3.spice", "0" * 64)
    print(f"zero series resistor: {caught.value}")
