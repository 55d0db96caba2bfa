# ppf3 ac bench in ngspice against the nodal model

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

import nodal
from diequad import ngspice, spice
from diequad.kit import TNOM_C, Kit
from nodal import Figures, Response

TOLERANCE = {"amp_imbalance_db": 0.01, "phase_error_deg": 0.02, "irr_min_dbc": 0.3, "loss_db": 0.02}
VOLT_TOLERANCE = 0.002
REVERSED = Path(__file__).parent / "cases" / "ppf3_reversed.spice"

OUTPUT_CONTROL = f""".control
set num_threads=1
ac lin 1 {nodal.LOSS_HZ:g} {nodal.LOSS_HZ:g}
let vi_mag = mag(v(I_P) - v(I_N))
let vq_mag = mag(v(Q_P) - v(Q_N))
print vi_mag
print vq_mag
.endc
.end
"""


def run_bench(
    bench_text: str, netlist: Path, folder: Path, kit: Kit, res: str = "typ", cap: str = "typ", temp_c: float = TNOM_C
) -> Figures:
    deck = ngspice.standalone_deck(bench_text, netlist, kit, res, cap, temp_c)
    return Figures.from_results(ngspice.run(deck, folder, kit))


def misses(label: str, bench: Figures, model: Figures) -> list[str]:
    print(f"{label}\n  ngspice {bench.line()}\n  model   {model.line()}")
    outside = []
    for name, limit in TOLERANCE.items():
        difference = model.as_dict()[name] - bench.as_dict()[name]
        print(f"  {name:18} difference {difference:+.5f} (limit {limit})")
        if abs(difference) > limit:
            outside.append(name)
    return outside


@pytest.fixture(scope="module")
def typical(
    tmp_path_factory: pytest.TempPathFactory, kit: Kit, bench_text: str, first_cut_netlist: Path
) -> tuple[Figures, Response]:
    bench = run_bench(bench_text, first_cut_netlist, tmp_path_factory.mktemp("bench_typ"), kit)
    return bench, nodal.model(first_cut_netlist, bench_text)


def test_typical(typical: tuple[Figures, Response]) -> None:
    bench, response = typical
    assert misses("first cut, res_typ cap_typ 27 C", bench, nodal.figures(response)) == []

    # Check the sense only; the reversed case reads about 180 deg
    assert bench.phase_error_deg < 10


@pytest.mark.parametrize(("res", "cap", "temp_c"), [("wcs", "bcs", 120.0), ("bcs", "wcs", -40.0)])
def test_corner(
    tmp_path: Path, kit: Kit, bench_text: str, first_cut_netlist: Path, res: str, cap: str, temp_c: float
) -> None:
    bench = run_bench(bench_text, first_cut_netlist, tmp_path, kit, res, cap, temp_c)
    model = nodal.figures(nodal.model(first_cut_netlist, bench_text, res, cap, temp_c))
    assert misses(f"first cut, res_{res} cap_{cap} {temp_c:g} C", bench, model) == []


def test_output_voltages(
    tmp_path: Path, kit: Kit, bench_text: str, first_cut_netlist: Path, typical: tuple[Figures, Response]
) -> None:
    # Reuse the bench circuit with a single-point control section
    circuit, found, _ = bench_text.partition(".control")
    assert found, "the bench has no .control section"
    deck = ngspice.standalone_deck(circuit + OUTPUT_CONTROL, first_cut_netlist, kit)
    results = ngspice.run(deck, tmp_path, kit)

    response = typical[1]
    at = response.at(nodal.LOSS_HZ)
    for name, model in (("vi_mag", abs(response.vi[at])), ("vq_mag", abs(response.vq[at]))):
        error = model / results[name] - 1
        print(f"{name} at {nodal.LOSS_HZ:g} Hz: ngspice {results[name]:.6f} V, model {model:.6f} V, {100 * error:+.4f} %")
        assert abs(error) <= VOLT_TOLERANCE


@pytest.mark.parametrize("fault", ["swapped I and Q", "outputs halved", "loss_db doubled"])
def test_tolerance_catches_fault(typical: tuple[Figures, Response], fault: str) -> None:
    bench, response = typical
    if fault == "swapped I and Q":
        model = nodal.figures(Response(response.freqs, response.vq, response.vi))
        assert model.phase_error_deg > 170
        expected = "phase_error_deg"
    elif fault == "outputs halved":
        model = nodal.figures(Response(response.freqs, response.vi / 2, response.vq / 2))
        expected = "loss_db"
    else:
        clean = nodal.figures(response)
        model = replace(clean, loss_db=2 * clean.loss_db)
        expected = "loss_db"
    outside = misses(f"fault in the model: {fault}", bench, model)
    print(f"  outside the tolerance: {outside}")
    assert expected in outside


def test_reversed(tmp_path: Path, kit: Kit, bench_text: str) -> None:
    bench = run_bench(bench_text, REVERSED, tmp_path, kit)
    model = nodal.figures(nodal.model(REVERSED, bench_text))
    assert misses("reversed capacitors, res_typ cap_typ 27 C", bench, model) == []
    assert bench.phase_error_deg > 170


def test_reversed_case_structure() -> None:
    # Check the committed case against its header: C(k, i) from b(i) to a(i-1)
    nodes = spice.node_names(3)
    capacitors = [line.split() for line in REVERSED.read_text().splitlines() if line.startswith("XC")]
    print(f"reversed case: {len(capacitors)} capacitors")
    assert len(capacitors) == 12
    for name, plus, minus, *_ in capacitors:
        k, i = int(name[2]) - 1, int(name[3])
        assert (plus, minus) == (nodes[k + 1][i], nodes[k][(i - 1) % 4]), name


def test_missing_subcircuit(tmp_path: Path, kit: Kit, bench_text: str) -> None:
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(ngspice.NgspiceError) as caught:
        run_bench(bench_text, netlist, tmp_path / "run", kit)
    print(f"bench on a netlist without ppf3: {caught.value}")


def test_missing_netlist(tmp_path: Path, kit: Kit, bench_text: str) -> None:
    with pytest.raises(ngspice.NgspiceError) as caught:
        run_bench(bench_text, tmp_path / "absent.spice", tmp_path / "run", kit)
    print(f"bench on an absent netlist: {caught.value}")


def test_model_refuses_unknown_lines(tmp_path: Path, bench_text: str) -> None:
    netlist = tmp_path / "extra.spice"
    netlist.write_text(".subckt ppf3 IN_P IN_N I_P I_N Q_P Q_N VSS\nR1 IN_P I_P 1k\n.ends ppf3\n")
    with pytest.raises(ValueError, match="no element") as caught:
        nodal.model(netlist, bench_text)
    print(f"model on a plain resistor: {caught.value}")
