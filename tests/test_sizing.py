# PPF sizer

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from diequad import cli, irr, kit
from diequad.ppf import layout, mismatch, model, sizing
from diequad.ppf.model import Bench, Corner, Figures
from diequad.ppf.sizing import CornerFigures, Request, SizingError

BAND = Bench().band_hz


def test_one_stage_sits_at_the_geometric_centre(spec: sizing.Spec) -> None:
    # Hand calculation: one stage with an ideal source and open outputs has
    # |V_I / V_Q| = f / f_pole, so the least worst imbalance over f_low to f_high
    # puts the pole at sqrt(0.95 * 2.15) GHz = 1.42916 GHz, and the imbalance at
    # either edge is 20 log10(2.15 / 0.95) / 2 = 3.5471 dB.
    ideal = Bench(source_ohm=0.0, load_farad=0.0)
    found = sizing.best_design(1, sizing.MIN_BODY_UM2, [Corner("tt")], ideal, spec.area_max_um2)
    stage = found.design.stages[0]
    pole = 1 / (2 * math.pi * stage.extracted_ohm() * stage.capacitor_farad())
    centre = math.sqrt(BAND[0] * BAND[1])
    edge_db = 20 * math.log10(BAND[1] / BAND[0]) / 2
    amp_db, _ = model.errors(model.transfer(model.kit_stages(found.design, Corner("tt")), list(BAND), ideal))
    print(f"drawn pole {pole / 1e9:.5f} GHz against {centre / 1e9:.5f} GHz; edges {amp_db} dB against +-{edge_db:.4f} dB")

    # The drawn stage carries the rppd body capacitance, so allow 0.5% and 0.02 dB
    assert pole == pytest.approx(centre, rel=0.005)
    assert amp_db[0] == pytest.approx(edge_db, abs=0.02)
    assert amp_db[1] == pytest.approx(-edge_db, abs=0.02)


def test_default_answer(sized: sizing.Sizing, spec: sizing.Spec) -> None:
    worst = sized.chosen.worst
    print(f"default answer: {sized.chosen.stage_count} stages, worst {worst.line()}, {sized.mismatch.line()}")
    assert sized.chosen.stage_count == 3
    assert [attempt.stage_count for attempt in sized.attempts] == [1, 2, 3]
    assert not sized.budget.misses(worst, sized.chosen.area_um2)
    assert worst.irr_min_dbc.value >= 40
    assert sized.mismatch.samples >= 10_000 and sized.mismatch.p001_dbc >= spec.irr_mismatch_dbc

    # Highest pole first, and the impedance rising towards the output
    rows = sizing.stage_rows(sized.design)
    assert rows[0]["pole_hz"] > rows[1]["pole_hz"] > rows[2]["pole_hz"]
    assert rows[0]["r_ohm"] < rows[1]["r_ohm"] < rows[2]["r_ohm"]
    for stage in sized.design.stages:
        assert stage.res_w_um * stage.res_l_um >= sizing.MIN_BODY_UM2
        assert kit.snap(stage.res_l_um) == stage.res_l_um and kit.snap(stage.cap_side_um) == stage.cap_side_um

    # The paper's set misses the amplitude row at the RC extremes
    assert sized.paper is not None
    print(f"paper's set: worst {sized.paper.worst.line()}")
    assert sized.paper.worst.amp_imbalance_db.value > spec.amp_max_db


def test_footprint_is_the_drawn_outline(sized: sizing.Sizing) -> None:
    drawn = layout.build(sized.design)
    width, height = layout.footprint_um(sized.design.stages)
    print(f"footprint {width:.3f} x {height:.3f} um, drawn {drawn.outline.width:.3f} x {drawn.outline.height:.3f} um")
    assert (width, height) == pytest.approx((drawn.outline.width, drawn.outline.height), abs=0.01)
    assert sized.chosen.area_um2 == pytest.approx(drawn.area_um2, rel=1e-4)


def step_target(sized: sizing.Sizing) -> float:
    """The IRR target at which the best 3-stage filter just fills its amplitude budget.

    Below 40 dBc the specification's 0.2 dB row caps the budget, and no 2-stage
    filter holds that over the corners, so the step in target is from 3 to 4.
    """
    three = next(attempt for attempt in sized.attempts if attempt.stage_count == 3)
    amp = three.worst.amp_imbalance_db.value
    low, high = 30.0, 60.0
    for _ in range(60):
        middle = (low + high) / 2
        phase = min(sizing.PHASE_ALLOWANCE_DEG, 1.0, irr.phase_budget_deg(middle) / 2)
        if irr.amplitude_budget_db(middle, phase) > amp:
            low = middle
        else:
            high = middle
    print(f"3-stage worst amplitude imbalance {amp:.5f} dB fills the budget of {low:.4f} dBc")
    return low


# With the drawn wiring in the model, the 4-stage filter whose poles make the imbalance
# least misses the 12 dB loss row in this band (12.08 dB at high_rc_cold), so the
# request just past the step is refused
FOUR_STAGE_LOSS_MISS = pytest.mark.xfail(reason="listed miss: the 4-stage answer for 0.95 GHz to 2.15 GHz reaches 12.08 dB of loss", strict=False)


@pytest.mark.parametrize("offset, count", [(-0.05, 3), pytest.param(0.05, 4, marks=FOUR_STAGE_LOSS_MISS)])
def test_stage_count_either_side_of_a_step(sized: sizing.Sizing, spec: sizing.Spec, offset: float, count: int) -> None:
    target = step_target(sized) + offset
    answer = sizing.size(Request(irr_dbc=target), spec)
    print(f"target {target:.3f} dBc: {answer.chosen.stage_count} stages, worst {answer.chosen.worst.line()}")
    assert answer.chosen.stage_count == count


def figures(amp: float, phase: float, irr_dbc: float, loss: float) -> Figures:
    return Figures(amp, phase, irr_dbc, loss)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_corner_pick(order: str) -> None:
    results = [
        CornerFigures("cold", figures(0.12, 0.30, 41.0, 9.1)),
        CornerFigures("hot", figures(0.15, 0.20, 39.5, 9.4)),
    ]
    if order == "reversed":
        results.reverse()
    worst = sizing.worst_of(results)
    print(f"{order}: {worst}")
    assert (worst.amp_imbalance_db.value, worst.amp_imbalance_db.corner) == (0.15, "hot")
    assert (worst.phase_error_deg.value, worst.phase_error_deg.corner) == (0.30, "cold")
    assert (worst.irr_min_dbc.value, worst.irr_min_dbc.corner) == (39.5, "hot")
    assert (worst.loss_db.value, worst.loss_db.corner) == (9.4, "hot")


def test_worst_of_nothing_fails() -> None:
    with pytest.raises(SizingError, match="no corner figures"):
        sizing.worst_of([])


def test_budget_just_either_side(spec: sizing.Spec) -> None:
    budget = sizing.filter_budget(40.0, 0.0, 0.0, spec)
    print("\n".join(budget.lines()))

    # The amplitude budget with the phase allowance gives the target exactly
    assert irr.irr_dbc(budget.amp_db, budget.phase_deg) == pytest.approx(40.0, abs=1e-6)
    inside = sizing.worst_of([CornerFigures("tt", figures(budget.amp_db - 1e-4, budget.phase_deg - 1e-4, 40.0, 11.99))])
    outside = sizing.worst_of([CornerFigures("tt", figures(budget.amp_db + 1e-4, budget.phase_deg - 1e-4, 40.0, 11.99))])
    assert budget.misses(inside, 24_999) == []
    assert budget.misses(outside, 24_999) == [f"amplitude imbalance {budget.amp_db + 1e-4:.4f} dB at tt is over {budget.amp_db:.4f} dB"]
    assert len(budget.misses(inside, 25_001)) == 1
    lossy = sizing.worst_of([CornerFigures("tt", figures(0.0, 0.0, 60.0, 12.01))])
    assert len(budget.misses(lossy, 1000)) == 1


def test_mismatch_target_grows_the_bodies(sized: sizing.Sizing, spec: sizing.Spec) -> None:
    target = sized.mismatch.p001_dbc + 0.3
    answer = sizing.size(Request(irr_mismatch_dbc=target), spec)
    bodies = [stage.res_w_um * stage.res_l_um for stage in answer.design.stages]
    print(f"target {target:.2f} dBc: bodies {bodies} um2, {answer.mismatch.line()}")
    assert answer.chosen.body_um2 > sizing.MIN_BODY_UM2
    assert min(bodies) >= answer.chosen.body_um2
    assert answer.mismatch.p001_dbc >= target


def test_load_spec_fails_on_a_missing_row(tmp_path: Path) -> None:
    text = (Path(__file__).resolve().parents[1] / "signoff" / "ppf3.limits.toml").read_text()
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text(text.replace('name = "area"', 'name = "areas"'))
    with pytest.raises(SizingError, match="no max for the row 'area'"):
        sizing.load_spec(garbled)
    with pytest.raises(SizingError, match="cannot read the specification"):
        sizing.load_spec(tmp_path / "absent.limits.toml")


@pytest.mark.parametrize("text, value", [("950M", 950e6), ("2.15G", 2.15e9), ("100f", 100e-15), ("100", 100.0), ("1e3", 1e3)])
def test_si_numbers(text: str, value: float) -> None:
    assert cli.si_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3", "5X", "", "nan", "G"])
def test_garbled_si_numbers_fail(text: str) -> None:
    with pytest.raises(SizingError, match="cannot read"):
        cli.si_number(text)


# Bad input: arguments to diequad size and the message on stderr
BAD = {
    "inverted band": (["--band", "2.15G", "950M"], "the band is inverted"),
    "zero-width band": (["--band", "1.5G", "1.5G"], "zero width"),
    "band below the range": (["--band", "50M", "1G"], "outside the supported range"),
    "band above the range": (["--band", "1G", "12G"], "outside the supported range"),
    "source above the range": (["--source", "1.5k"], "outside the supported range, 0 to 1000 ohm"),
    "load above the range": (["--load", "2p"], "the load 2000 fF is outside the supported range"),
    "NaN band edge": (["--band", "nan", "2G"], "cannot read 'nan' as a number"),
    "NaN target": (["--irr", "nan"], "cannot read 'nan' as a number"),
    "negative band edge": (["--band", "-1G", "2G"], "must not be negative"),
    "negative load": (["--load", "-100f"], "the load must not be negative"),
    "negative source": (["--source", "-100"], "the source resistance must not be negative"),
    "negative target": (["--irr", "-3"], "the IRR target must not be negative"),
    "negative mismatch target": (["--irr-mismatch", "-3"], "the mismatch IRR target must not be negative"),
    "stage count 5": (["--stages", "5"], "the stage count must be 1 to 4"),
    "LO errors too large": (["--lo-phase-deg", "3"], "no filter reaches the IRR target"),
    "unreachable target": (["--irr", "60"], "no filter of up to 4 stages holds the budget"),
    "kit nokit": (["--kit", "nokit"], "unknown kit 'nokit'"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input(tmp_path: Path, capsys: pytest.CaptureFixture[str], case: str) -> None:
    extra, message = BAD[case]
    out = tmp_path / "out"
    status = cli.main(["size", "--out", str(out), *extra])
    error = capsys.readouterr().err
    print(f"{case}: exit {status}, stderr {error.strip()!r}")
    assert status == 2
    assert error.count("\n") == 1 and error.startswith("diequad: ") and message in error
    assert not out.exists()


def test_unreachable_target_names_the_best(capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["size", "--irr", "60"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "the best reached is 4 stages in" in error and "amplitude imbalance" in error


def test_json_answer(sized: sizing.Sizing, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    # Reuse the session's answer rather than size again
    monkeypatch.setattr(sizing, "size", lambda request, spec: sized)
    assert cli.main(["size", "--json"]) == 0
    answer = json.loads(capsys.readouterr().out)
    print(json.dumps(answer["stages"], indent=1))
    assert len(answer["stages"]) == 3
    for row in answer["stages"]:
        assert set(row) >= {"pole_hz", "r_ohm", "c_farad", "w_um", "l_um", "side_um"}
    worst = sized.chosen.worst
    assert answer["predicted"]["amp_imbalance_db"] == worst.amp_imbalance_db.value
    assert answer["predicted"]["phase_error_deg"] == worst.phase_error_deg.value
    assert answer["predicted"]["irr_min_dbc"] == worst.irr_min_dbc.value
    assert answer["predicted"]["loss_db"] == worst.loss_db.value
    assert answer["mismatch"]["irr_p001_dbc"] == sized.mismatch.p001_dbc


def test_loss_point_joins_the_band() -> None:
    # 121 points from 0.95 GHz to 2.15 GHz hold 1.5 GHz; the geometric centre of 2.4 GHz to 2.5 GHz is not on its grid
    assert Bench().band().size == 121
    request = Request(band_hz=(2.4e9, 2.5e9))
    points = request.bench().band()
    print(f"loss at {request.bench().loss_hz:.6g} Hz, {points.size} points")
    assert points.size == 122 and np.any(np.abs(points - math.sqrt(2.4e9 * 2.5e9)) < 1.0)
    assert np.all(np.diff(points) > 0)


def test_mismatch_prediction_refuses_bad_draws(sized: sizing.Sizing) -> None:
    with pytest.raises(ValueError, match="at least one sample"):
        mismatch.predict(sized.design, Corner("tt"), samples=0)
    with pytest.raises(ValueError, match="three sigma counts"):
        mismatch.rppd_body_factors(1.0, 2.0, np.zeros((5, 2)))


def test_low_band_fits_the_area_limit(spec: sizing.Spec) -> None:
    # 0.3 GHz to 1 GHz needs four stages whose least loss lies past 25,000 um2; the
    # snapped outline used to come out 1 um2 over and the request was refused
    answer = sizing.size(Request(band_hz=(0.3e9, 1e9)), spec)
    width, height = layout.footprint_um(answer.design.stages)
    print(f"0.3 GHz to 1 GHz: {answer.chosen.stage_count} stages in {answer.chosen.area_um2:.1f} um2 ({width:.3f} x {height:.3f} um), worst {answer.chosen.worst.line()}")
    assert answer.chosen.stage_count == 4
    assert answer.chosen.area_um2 == pytest.approx(width * height, abs=1e-6)
    assert spec.area_max_um2 * 0.99 < answer.chosen.area_um2 <= spec.area_max_um2


def test_drawn_area_is_the_predicted_area(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    # A 3-stage answer pressed against the area limit, drawn, and its GDS read back
    import klayout.db as db

    status = cli.main(["size", "--band", "170M", "400M", "--stages", "3", "--json", "--out", str(tmp_path)])
    answer = json.loads(capsys.readouterr().out)
    assert status == 0
    layout_db = db.Layout()
    layout_db.read(str(tmp_path / "ppf3.gds"))
    box = layout_db.top_cell().dbbox()
    drawn = box.width() * box.height()
    predicted = answer["predicted"]["area_um2"]
    print(f"0.17 GHz to 0.4 GHz, 3 stages: predicted {predicted:.2f} um2, GDS bounding box {box.width():.3f} x {box.height():.3f} um = {drawn:.2f} um2")
    assert predicted <= 25_000 and predicted > 24_000
    assert drawn == pytest.approx(predicted, abs=1.0)


def test_back_off_holds_a_tighter_limit(spec: sizing.Spec) -> None:
    # The default band's least loss needs about 13,400 um2; under a 12,000 um2 limit
    # the capacitors shrink until the snapped outline fits, just inside it
    found = sizing.best_design(3, sizing.MIN_BODY_UM2, spec.corners, Request().bench(), 12_000.0)
    print(f"limit 12000 um2: {found.area_um2:.1f} um2, worst {found.worst.line()}")
    assert 11_800 < found.area_um2 <= 12_000


def test_refused_past_the_area_limit(spec: sizing.Spec) -> None:
    # 500 fF loads on a 0.1 GHz to 0.3 GHz band: inside 25,000 um2 the loss stays over 12 dB
    with pytest.raises(SizingError) as caught:
        sizing.size(Request(band_hz=(0.1e9, 0.3e9), load_farad=500e-15), spec)
    message = str(caught.value)
    print(message)
    reached = float(message.split("stages in ")[1].split(" um2")[0])
    assert "loss" in message and 24_000 < reached <= spec.area_max_um2
