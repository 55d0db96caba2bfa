# ppf3 ac bench in ngspice against the kit-aware model

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from diequad import irr, ngspice, spice
from diequad.kit import TNOM_C, Kit
from diequad.ppf import design, model, sweep
from diequad.ppf.model import Bench, Corner, Figures, Response

TOLERANCE = {"amp_imbalance_db": 0.01, "phase_error_deg": 0.02, "irr_min_dbc": 0.3, "loss_db": 0.02}
VOLT_TOLERANCE = 0.002
REVERSED = Path(__file__).parent / "cases" / "ppf3_reversed.spice"

LOSS_HZ = Bench().loss_hz
OUTPUT_CONTROL = f""".control
set num_threads=1
ac lin 1 {LOSS_HZ:g} {LOSS_HZ:g}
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


def kit_devices(corner: Corner = Corner("tt"), layout: bool = False) -> list[model.Stage]:
    return model.kit_stages(design.first_cut(), corner, layout)


@pytest.fixture(scope="module")
def typical(
    tmp_path_factory: pytest.TempPathFactory, kit: Kit, bench_text: str, first_cut_netlist: Path
) -> tuple[Figures, Response]:
    bench = run_bench(bench_text, first_cut_netlist, tmp_path_factory.mktemp("bench_typ"), kit)
    return bench, model.transfer(kit_devices(), Bench().band())


def test_typical(typical: tuple[Figures, Response]) -> None:
    bench, response = typical
    assert misses("first cut, res_typ cap_typ 27 C", bench, model.figures_of(response)) == []

    # Check the sense only; the reversed case reads about 180 deg
    assert bench.phase_error_deg < 10


@pytest.mark.parametrize(("res", "cap", "temp_c"), [("wcs", "bcs", 120.0), ("bcs", "wcs", -40.0)])
def test_corner(
    tmp_path: Path, kit: Kit, bench_text: str, first_cut_netlist: Path, res: str, cap: str, temp_c: float
) -> None:
    bench = run_bench(bench_text, first_cut_netlist, tmp_path, kit, res, cap, temp_c)
    predicted = model.figures(kit_devices(Corner("corner", res, cap, temp_c)))
    assert misses(f"first cut, res_{res} cap_{cap} {temp_c:g} C", bench, predicted) == []


def test_output_voltages(
    tmp_path: Path, kit: Kit, bench_text: str, first_cut_netlist: Path, typical: tuple[Figures, Response]
) -> None:
    # Reuse the bench circuit with a single-point control section
    circuit, found, _ = bench_text.partition(".control")
    assert found, "the bench has no .control section"
    deck = ngspice.standalone_deck(circuit + OUTPUT_CONTROL, first_cut_netlist, kit)
    results = ngspice.run(deck, tmp_path, kit)

    response = typical[1]
    at = response.at(LOSS_HZ)
    for name, predicted in (("vi_mag", abs(response.vi[at])), ("vq_mag", abs(response.vq[at]))):
        error = predicted / results[name] - 1
        print(f"{name} at {LOSS_HZ:g} Hz: ngspice {results[name]:.6f} V, model {predicted:.6f} V, {100 * error:+.4f} %")
        assert abs(error) <= VOLT_TOLERANCE


@pytest.mark.parametrize("fault", ["swapped I and Q", "outputs halved", "loss_db doubled"])
def test_tolerance_catches_fault(typical: tuple[Figures, Response], fault: str) -> None:
    bench, response = typical
    if fault == "swapped I and Q":
        swapped = {"I_P": response.outputs["Q_P"], "Q_P": response.outputs["I_P"],
                   "I_N": response.outputs["Q_N"], "Q_N": response.outputs["I_N"]}
        faulty = model.figures_of(Response(response.freqs, swapped))
        assert faulty.phase_error_deg > 170
        expected = "phase_error_deg"
    elif fault == "outputs halved":
        halved = Response(response.freqs, {name: value / 2 for name, value in response.outputs.items()})
        faulty = model.figures_of(halved)
        expected = "loss_db"
    else:
        clean = model.figures_of(response)
        faulty = replace(clean, loss_db=2 * clean.loss_db)
        expected = "loss_db"
    outside = misses(f"fault in the model: {fault}", bench, faulty)
    print(f"  outside the tolerance: {outside}")
    assert expected in outside


def test_reversed(tmp_path: Path, kit: Kit, bench_text: str, typical: tuple[Figures, Response]) -> None:
    bench = run_bench(bench_text, REVERSED, tmp_path, kit)

    # Numbering the phases the other way round maps the reversed filter onto the
    # first cut with Q_P and Q_N exchanged, so the model negates V_Q
    response = typical[1]
    outputs = dict(response.outputs, Q_P=response.outputs["Q_N"], Q_N=response.outputs["Q_P"])
    reversed_model = model.figures_of(Response(response.freqs, outputs))
    assert misses("reversed capacitors, res_typ cap_typ 27 C", bench, reversed_model) == []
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


@pytest.mark.parametrize(("point", "hz"), [(0, 0.95e9), (55, 1.5e9), (120, 2.15e9)])
def test_bench_irr_is_the_budget_equation(tmp_path: Path, kit: Kit, bench_text: str, first_cut_netlist: Path, point: int, hz: float) -> None:
    # Print the bench's own amplitude, phase and IRR vectors at one point
    extra = "\n".join([
        "set numdgt=12",
        f"let point_hz = real(frequency[{point}])",
        f"let point_amp = amp[{point}]",
        f"let point_phase_deg = phase_deg[{point}]",
        f"let point_irr_dbc = irr[{point}]",
        "print point_hz point_amp point_phase_deg point_irr_dbc",
    ])
    deck = ngspice.standalone_deck(bench_text.replace("\n.endc", "\n" + extra + "\n.endc"), first_cut_netlist, kit)
    results = ngspice.run(deck, tmp_path, kit)
    budget = irr.irr_from_ratios(results["point_amp"], results["point_phase_deg"])
    print(
        f"point {point} at {results['point_hz']:.4g} Hz: ratio {results['point_amp']:.9f},"
        f" phase error {results['point_phase_deg']:.6f} deg, bench {results['point_irr_dbc']:.6f} dBc,"
        f" diequad.irr {budget:.6f} dBc"
    )
    assert results["point_hz"] == pytest.approx(hz)
    assert budget == pytest.approx(results["point_irr_dbc"], abs=1e-4)


@pytest.fixture(scope="module")
def kit_sweep(tmp_path_factory: pytest.TempPathFactory, kit: Kit, first_cut_netlist: Path) -> Response:
    folder = tmp_path_factory.mktemp("kit_sweep")
    return sweep.simulate(first_cut_netlist, "ppf3", folder, kit, libraries=ngspice.corner_lines(kit))


def test_kit_devices_over_a_wide_sweep(kit_sweep: Response) -> None:
    worst_db, worst_deg = model.difference(kit_sweep, model.transfer(kit_devices(), kit_sweep.freqs))
    print(
        f"kit-device netlist at typical, {kit_sweep.freqs.size} points from 0.1 GHz to 10 GHz,"
        f" against the model of the same devices: worst {worst_db:.4f} dB, {worst_deg:.4f} deg"
    )
    assert worst_db <= 0.01 and worst_deg <= 0.05


def test_kit_aware_model_deviation(kit_sweep: Response, typical: tuple[Figures, Response]) -> None:
    bench = typical[0]
    aware = model.figures(kit_devices(layout=True))
    worst_db, worst_deg = model.difference(kit_sweep, model.transfer(kit_devices(layout=True), kit_sweep.freqs))
    print("kit-device netlist in ngspice against the kit-aware model with layout parasitics, typical")
    print(f"  ngspice     {bench.line()}\n  kit-aware   {aware.line()}")
    for name, value in aware.as_dict().items():
        print(f"  {name:18} kit-aware less ngspice {value - bench.as_dict()[name]:+.4f}")
    print(f"  transfer from 0.1 GHz to 10 GHz differs by up to {worst_db:.4f} dB and {worst_deg:.4f} deg")

    # Series resistance and plate capacitance only add loss
    assert aware.loss_db > bench.loss_db
