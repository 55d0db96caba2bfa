# Analytic transfer against ngspice on the tool's own ideal netlist

from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from diequad import spice
from diequad.kit import Kit
from diequad.ppf import bandwidth, design, model, sweep
from diequad.ppf.model import Bench, Link, Response, Stage, equal_links

AMP_TOLERANCE_DB = 0.01
PHASE_TOLERANCE_DEG = 0.05
CENTRE_HZ = math.sqrt(0.95e9 * 2.15e9)
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ppf3.limits.toml"


def first_cut_ideal() -> list[Stage]:
    return [Stage(stage.resistor_ohm(), stage.capacitor_farad()) for stage in design.first_cut().stages]


def simulate_ideal(stages: list[Stage], folder: Path, kit: Kit, bench: Bench = Bench()) -> Response:
    netlist = folder / "ppf_ideal.spice"
    spice.write_text(netlist, spice.ideal_netlist(stages))
    return sweep.simulate(netlist, "ppf_ideal", folder / "run", kit, bench=bench)


@pytest.fixture(scope="module")
def filters(bandwidths: dict[int, bandwidth.StageBandwidth]) -> dict[str, list[Stage]]:
    chosen = {"first-cut ppf3": first_cut_ideal()}
    for count in (1, 2, 4):
        chosen[f"{count}-stage"] = bandwidth.stages_for(bandwidths[count].poles, CENTRE_HZ)
    return chosen


@pytest.mark.parametrize("name", ["first-cut ppf3", "1-stage", "2-stage", "4-stage"])
def test_ideal_transfer(tmp_path: Path, kit: Kit, filters: dict[str, list[Stage]], name: str) -> None:
    stages = filters[name]
    simulated = simulate_ideal(stages, tmp_path, kit)
    analytic = model.transfer(stages, simulated.freqs)
    worst_db, worst_deg = model.difference(simulated, analytic)
    poles = ", ".join(f"{stage.pole_hz / 1e9:.3f}" for stage in stages)
    print(
        f"{name} (poles {poles} GHz), {simulated.freqs.size} points from {simulated.freqs[0]:.3g} Hz"
        f" to {simulated.freqs[-1]:.3g} Hz: worst {worst_db:.2e} dB, {worst_deg:.2e} deg"
    )
    assert simulated.freqs[0] == pytest.approx(0.1e9) and simulated.freqs[-1] == pytest.approx(10e9)
    assert worst_db <= AMP_TOLERANCE_DB and worst_deg <= PHASE_TOLERANCE_DEG


def test_ideal_transfer_with_parasitic_elements(tmp_path: Path, kit: Kit) -> None:
    stages = [replace(stage, c_series_ohm=0.5, input_shunt_farad=5e-15, output_shunt_farad=1e-15, links=equal_links(2.0, 3e-15) if k else ())
              for k, stage in enumerate(first_cut_ideal())]
    simulated = simulate_ideal(stages, tmp_path, kit)
    worst_db, worst_deg = model.difference(simulated, model.transfer(stages, simulated.freqs))
    print(f"first cut with series, shunt and link elements: worst {worst_db:.2e} dB, {worst_deg:.2e} deg")
    assert worst_db <= AMP_TOLERANCE_DB and worst_deg <= PHASE_TOLERANCE_DEG


def unequal_links() -> list[Stage]:
    """The first cut with links that differ by phase, as the castle wall draws them."""
    straight, outer = Link(0.2, 1e-15), Link(0.9, 9e-15)
    stages = first_cut_ideal()
    return [stages[0]] + [replace(stage, links=(straight, straight, outer, outer)) for stage in stages[1:]]


def test_ideal_transfer_with_unequal_links(tmp_path: Path, kit: Kit) -> None:
    stages = unequal_links()
    simulated = simulate_ideal(stages, tmp_path, kit)
    analytic = model.transfer(stages, simulated.freqs)
    worst_db, worst_deg = model.difference(simulated, analytic)
    _, phase_deg = model.errors(analytic)
    print(
        f"first cut with straight links of 0.2 ohm and 1 fF and outer ones of 0.9 ohm and 9 fF:"
        f" worst {worst_db:.2e} dB, {worst_deg:.2e} deg; phase error up to {np.max(np.abs(phase_deg)):.4f} deg"
    )
    assert worst_db <= AMP_TOLERANCE_DB and worst_deg <= PHASE_TOLERANCE_DEG


def test_unequal_links_are_not_averaged(tmp_path: Path, kit: Kit) -> None:
    # The same links spread equally over the phases miss ngspice on the unequal netlist
    stages = unequal_links()
    simulated = simulate_ideal(stages, tmp_path, kit)
    averaged = [replace(stage, links=equal_links(0.55, 5e-15)) if stage.links else stage for stage in stages]
    worst_db, worst_deg = model.difference(simulated, model.transfer(averaged, simulated.freqs))
    print(f"links averaged over the phases: worst {worst_db:.4f} dB, {worst_deg:.4f} deg")
    assert worst_db > AMP_TOLERANCE_DB or worst_deg > PHASE_TOLERANCE_DEG


@pytest.mark.parametrize("source_ohm", [50.0, 0.0])
def test_sequences_equal_nodes(source_ohm: float) -> None:
    # Circulant stages solved by sequences and by nodes, with and without source resistance
    stages = [replace(stage, c_series_ohm=0.4, input_shunt_farad=4e-15, output_shunt_farad=2e-15, links=equal_links(0.7, 6e-15) if k else ())
              for k, stage in enumerate(first_cut_ideal())]
    bench = Bench(source_ohm=source_ohm)
    freqs = bench.band()
    sequences = model.sequence_outputs(stages, freqs, bench)
    r_ohm = np.array([[[stage.r_ohm] * 4 for stage in stages]])
    c_farad = np.array([[[stage.c_farad] * 4 for stage in stages]])
    _, nodes = model.solve_branches(stages, r_ohm, c_farad, freqs, bench)
    worst = max(float(np.max(np.abs(sequences[name] / nodes[name] - 1))) for name in model.OUTPUTS)
    print(f"source {source_ohm:g} ohm: sequences against nodes, worst relative difference {worst:.2e}")
    assert worst < 1e-9


def test_sequences_refuse_unequal_phases() -> None:
    with pytest.raises(ValueError, match="every phase") as caught:
        model.sequence_outputs(unequal_links(), [1e9])
    print(f"unequal links: {caught.value}")


@pytest.mark.parametrize("fault", ["every resistor doubled", "source resistance doubled", "I and Q swapped"])
def test_tolerance_catches_fault(tmp_path: Path, kit: Kit, fault: str) -> None:
    stages = first_cut_ideal()
    simulated = simulate_ideal(stages, tmp_path, kit)
    if fault == "every resistor doubled":
        analytic = model.transfer([replace(stage, r_ohm=2 * stage.r_ohm) for stage in stages], simulated.freqs)
    elif fault == "source resistance doubled":
        analytic = model.transfer(stages, simulated.freqs, Bench(source_ohm=100.0))
    else:
        clean = model.transfer(stages, simulated.freqs)
        swapped = {"I_P": clean.outputs["Q_P"], "Q_P": clean.outputs["I_P"], "I_N": clean.outputs["Q_N"], "Q_N": clean.outputs["I_N"]}
        analytic = Response(clean.freqs, swapped)
    worst_db, worst_deg = model.difference(simulated, analytic)
    print(f"fault in the model, {fault}: worst {worst_db:.3f} dB, {worst_deg:.3f} deg")
    assert worst_db > AMP_TOLERANCE_DB or worst_deg > PHASE_TOLERANCE_DEG


def test_model_bench_is_the_signoff_bench(bench_text: str) -> None:
    bench = Bench()
    resistors = re.findall(r"^r\w+\s+s[pn]\s+IN_[PN]\s+(\S+)", bench_text, re.MULTILINE | re.IGNORECASE)
    loads = re.findall(r"^c\w+\s+[IQ]_[PN]\s+0\s+(\S+)", bench_text, re.MULTILINE | re.IGNORECASE)
    sources = re.findall(r"^v\w+\s+s[pn]\s+0\s+dc 0 ac (\S+)", bench_text, re.MULTILINE | re.IGNORECASE)
    sweep_line = re.search(r"^ac lin (\d+) (\S+) (\S+)$", bench_text, re.MULTILINE)
    print(f"bench: sources {sources}, resistors {resistors}, loads {loads}, sweep {sweep_line and sweep_line.groups()}")
    assert [float(value) for value in resistors] == [bench.source_ohm] * 2
    assert [float(value.replace("f", "e-15")) for value in loads] == [bench.load_farad] * 4
    assert sum(float(value) for value in sources) == bench.source_volt
    assert sweep_line is not None
    points, start, stop = sweep_line.groups()
    assert (int(points), float(start), float(stop)) == (bench.band_points, *bench.band_hz)
    assert bench.loss_hz in bench.band()


def one_stage_response(freqs: list[float]) -> Response:
    # 1-stage ideal filter of 100 ohm and 1 pF, ideal drive and open outputs: V_I / V_Q = j / (w R C)
    return model.transfer([Stage(100.0, 1e-12)], freqs, Bench(source_ohm=0.0, load_farad=0.0))


def test_one_stage_worked() -> None:
    pole = 1 / (2 * math.pi * 100.0 * 1e-12)
    response = one_stage_response([pole / 2, pole, 2 * pole])
    amp_db, phase_deg = model.errors(response)
    print(f"1 stage at half, one and two times its pole: {amp_db} dB, {phase_deg} deg; I_P at the pole {response.outputs['I_P'][1]}")
    assert amp_db == pytest.approx([20 * math.log10(2), 0.0, -20 * math.log10(2)], abs=1e-9)
    assert phase_deg == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert response.outputs["I_P"][1] == pytest.approx(0.25 - 0.25j, abs=1e-12)


def synthetic(vi: list[complex], vq: list[complex]) -> Response:
    freqs = np.array([1.0e9, 1.5e9])
    outputs = {"I_P": np.array(vi) / 2, "I_N": -np.array(vi) / 2, "Q_P": np.array(vq) / 2, "Q_N": -np.array(vq) / 2}
    return Response(freqs, outputs)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst(order: int) -> None:
    # Two points of unequal error, in both orders: +0.1 dB and 0.5 deg, -0.15 dB and -1.5 deg
    errors = [(0.1, 0.5), (-0.15, -1.5)][::order]
    vq = [0.3 + 0j, 0.3 + 0j]
    vi = [0.3 * 10 ** (amp / 20) * np.exp(1j * math.radians(90 + phase)) for amp, phase in errors]
    band = synthetic(vi, vq)
    found = model.figures_of(band)
    expected_irr = min(model.irr.irr_dbc(amp, phase) for amp, phase in errors)
    print(f"order {order}: {found.line()}")
    assert found.amp_imbalance_db == pytest.approx(0.15)
    assert found.phase_error_deg == pytest.approx(1.5)
    assert found.irr_min_dbc == pytest.approx(expected_irr)


@pytest.mark.parametrize(("vi", "vq"), [(0.25, 0.3), (0.3, 0.25)])
def test_loss_takes_the_weaker_output(vi: float, vq: float) -> None:
    band = synthetic([1j * vi, 1j * vi], [vq, vq])
    found = model.figures_of(band)
    print(f"|V_I| {vi} and |V_Q| {vq}: loss {found.loss_db:.4f} dB")
    assert found.loss_db == pytest.approx(-20 * math.log10(0.25))


def test_wrong_sequence_reads_180() -> None:
    band = synthetic([-0.3j, -0.3j], [0.3, 0.3])
    found = model.figures_of(band)
    print(f"V_Q leading V_I: {found.line()}")
    assert found.phase_error_deg == pytest.approx(180.0)


@pytest.mark.parametrize("order", [1, -1])
def test_difference_picks_the_worst(order: int) -> None:
    # One output 0.1 dB high at the first point, another 2 deg late at the second, in both orders
    freqs = np.array([1e9, 2e9])
    reference = Response(freqs, {name: np.array([0.5 + 0j, 0.5 + 0j]) for name in model.OUTPUTS})
    shifted = {name: np.array([0.5 + 0j, 0.5 + 0j]) for name in model.OUTPUTS}
    shifted["I_N"] = np.array([0.5 * 10 ** (0.1 / 20), 0.5])[::order] + 0j
    shifted["Q_P"] = np.array([0.5, 0.5 * np.exp(-1j * math.radians(2.0))])[::order]
    worst_db, worst_deg = model.difference(reference, Response(freqs, shifted))
    print(f"order {order}: {worst_db:.6f} dB, {worst_deg:.6f} deg")
    assert worst_db == pytest.approx(0.1) and worst_deg == pytest.approx(2.0)


def test_difference_needs_the_same_points() -> None:
    one = Response(np.array([1e9]), {name: np.array([0.5 + 0j]) for name in model.OUTPUTS})
    other = Response(np.array([1.1e9]), {name: np.array([0.5 + 0j]) for name in model.OUTPUTS})
    with pytest.raises(ValueError, match="same frequencies") as caught:
        model.difference(one, other)
    print(f"responses on other points: {caught.value}")


def test_loss_needs_its_point() -> None:
    with pytest.raises(ValueError, match="no point") as caught:
        model.figures_of(Response(np.array([1.0e9, 1.4e9]), synthetic([0.3j, 0.3j], [0.3, 0.3]).outputs))
    print(f"loss point missing: {caught.value}")


@pytest.mark.parametrize(
    ("case", "values"),
    [
        ("negative resistor", {"r_ohm": -1.0}),
        ("zero capacitor", {"c_farad": 0.0}),
        ("NaN shunt", {"input_shunt_farad": math.nan}),
        ("three links", {"links": equal_links()[:3]}),
    ],
)
def test_stage_refuses(case: str, values: dict[str, float]) -> None:
    with pytest.raises(ValueError) as caught:
        replace(Stage(100.0, 1e-12), **values)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize(("case", "ohm", "farad"), [("infinite resistance", math.inf, 0.0), ("negative capacitance", 0.0, -1e-15)])
def test_link_refuses(case: str, ohm: float, farad: float) -> None:
    with pytest.raises(ValueError) as caught:
        Link(ohm, farad)
    print(f"link with {case}: {caught.value}")


@pytest.mark.parametrize(("case", "freqs"), [("no frequency", []), ("zero", [0.0, 1e9]), ("NaN", [math.nan])])
def test_transfer_refuses(case: str, freqs: list[float]) -> None:
    with pytest.raises(ValueError) as caught:
        model.transfer([Stage(100.0, 1e-12)], freqs)
    print(f"{case}: {caught.value}")


def test_first_stage_has_no_link(tmp_path: Path) -> None:
    stages = [Stage(100.0, 1e-12, links=equal_links(1.0))]
    with pytest.raises(ValueError, match="no stage before") as caught:
        model.transfer(stages, [1e9])
    with pytest.raises(ValueError, match="no stage before"):
        spice.ideal_netlist(stages)
    print(f"link on the first stage: {caught.value}")


def test_transfer_needs_a_stage() -> None:
    with pytest.raises(ValueError, match="at least one stage") as caught:
        model.transfer([], [1e9])
    print(f"no stage: {caught.value}")


def test_locked_corners() -> None:
    corners = model.load_corners(LIMITS)
    print("\n".join(f"{c.name}: res_{c.res} cap_{c.cap} {c.temp_c:g} C" for c in corners))
    assert [c.name for c in corners] == [
        "tt", "typ_cold", "typ_hot", "low_rc_cold", "low_rc_hot", "high_rc_cold", "high_rc_hot",
    ]
    assert {(c.res, c.cap) for c in corners} == {("typ", "typ"), ("bcs", "bcs"), ("wcs", "wcs")}
    assert {c.temp_c for c in corners} == {27.0, -40.0, 120.0}


@pytest.mark.parametrize(
    ("case", "text"),
    [
        ("garbled TOML", "[[corner]\nname = 'tt'\n"),
        ("no corner", "kind = 'analog'\n"),
        ("corner without temperature", "[[corner]]\nname = 'tt'\nprocess = 'tt'\n"),
    ],
)
def test_corners_refuse(tmp_path: Path, case: str, text: str) -> None:
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError) as caught:
        model.load_corners(limits)
    print(f"{case}: {caught.value}")


def test_corners_missing_file(tmp_path: Path) -> None:
    with pytest.raises(ValueError, match="cannot read") as caught:
        model.load_corners(tmp_path / "absent.toml")
    print(f"absent limits file: {caught.value}")


def test_figures_need_every_result() -> None:
    with pytest.raises(ValueError, match="irr_min_dbc") as caught:
        model.Figures.from_results({"amp_imbalance_db": 0.1, "phase_error_deg": 0.1, "loss_db": 9.0})
    print(f"results without the IRR: {caught.value}")
