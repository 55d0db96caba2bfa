# Model table on a hand-made sizing and run

from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import pytest

from diequad import cli, irr, ngspice
from diequad.kit import Kit
from diequad.ppf import compare, design, model, sizing
from diequad.ppf.model import Corner, Figures

CASE = Path(__file__).parent / "cases" / "model_table"
LIMITS = CASE / "limits.toml"
BAND2_DECK = Path(__file__).resolve().parents[1] / "benches" / "ppf3_band2_ac.sp"
BAND2_HZ = (1.1e9, 2.5e9)
CENTRE_LINE = "ac lin 1 1.6583123951777e9 1.6583123951777e9"
BAND_LINE = "ac lin 121 1.1e9 2.5e9"

# The ppf3_ac bench's own tolerances against the kit-aware model, schematic only
TOLERANCE = {"amp_imbalance_db": 0.01, "phase_error_deg": 0.02, "irr_min_dbc": 0.3, "loss_db": 0.02}

# Extracted less model in the case, and the largest of each figure by magnitude
DIFFERENCES = {
    "tt": {"amp_imbalance_db": 0.03, "phase_error_deg": 0.2, "irr_min_dbc": -2.0, "loss_db": 0.15},
    "cold": {"amp_imbalance_db": -0.01, "phase_error_deg": 0.3, "irr_min_dbc": -0.5, "loss_db": -0.2},
    "hot": {"amp_imbalance_db": 0.05, "phase_error_deg": 0.1, "irr_min_dbc": 0.5, "loss_db": 0.1},
}
LARGEST = {
    "amp_imbalance_db": ("hot", 0.05),
    "phase_error_deg": ("cold", 0.3),
    "irr_min_dbc": ("tt", -2.0),
    "loss_db": ("cold", -0.2),
}


def copy_case(tmp_path: Path) -> tuple[Path, Path]:
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case" / "size.json", tmp_path / "case" / "run"


def edit_values(run: Path, old: str, new: str) -> None:
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def edit_sized(sized: Path, corner: str, figure: str, value: object) -> None:
    data = json.loads(sized.read_text())
    if value is None:
        del data["predicted"]["corners"][corner][figure]
    else:
        data["predicted"]["corners"][corner][figure] = value
    sized.write_text(json.dumps(data))


def fails(sized: Path, run: Path, message: str) -> None:
    with pytest.raises(compare.CompareError, match=message) as caught:
        compare.build(sized, run, LIMITS)
    print(f"refused: {caught.value}")


# Case


def test_case_differences() -> None:
    table = compare.build(CASE / "size.json", CASE / "run", LIMITS)
    assert table.corners == ("tt", "cold", "hot")
    assert table.band_hz == (1.1e9, 2.5e9)
    for corner, figures in DIFFERENCES.items():
        for figure, expected in figures.items():
            found = table.pairs[corner][figure].difference
            print(f"{corner} {figure}: difference {found:+.4f}")
            assert found == pytest.approx(expected, abs=1e-12)


def test_case_largest() -> None:
    table = compare.build(CASE / "size.json", CASE / "run", LIMITS)
    for figure, (corner, value) in LARGEST.items():
        found = table.largest(figure)
        print(f"{figure}: largest {found.difference:+.4f} at {found.corner}")
        assert found.corner == corner
        assert found.difference == pytest.approx(value, abs=1e-12)


def test_case_text(capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["model-table", "--sized", str(CASE / "size.json"), "--run", str(CASE / "run"), "--limits", str(LIMITS)]) == 0
    out = capsys.readouterr().out
    print(out)
    lines = out.splitlines()
    assert lines[0] == "ppf3 model against the extracted layout, 1.1 GHz to 2.5 GHz"
    assert next(line for line in lines if line.startswith("cold")).split() == [
        "cold", "0.1200", "0.1100", "-0.0100", "0.0200", "0.3200", "+0.3000", "43.00", "42.50", "-0.50", "9.050", "8.850", "-0.200"
    ]
    assert "  Loss (dB)             -0.200 at cold" in lines
    assert "  Least IRR (dBc)       -2.00 at tt" in lines
    assert "The least IRR" not in out


def test_case_rst(capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["model-table", "--sized", str(CASE / "size.json"), "--run", str(CASE / "run"), "--limits", str(LIMITS), "--rst"]) == 0
    captured = capsys.readouterr()
    print(captured.out)
    lines = captured.out.splitlines()
    assert lines[0] == ".. list-table:: ppf3 model against the extracted layout, 1.1 GHz to 2.5 GHz"
    assert lines[1] == "   :header-rows: 1"
    rows: list[list[str]] = []
    for line in lines[3:]:
        if line.startswith("   * -"):
            rows.append([])
        assert line.startswith(("   * -", "     -")), line
        rows[-1].append(line[6:].strip())
    assert len(rows) == 1 + 3 + 1
    assert rows[-1] == [
        "Largest \\|difference\\|", "at hot", "", "+0.0500", "at cold", "", "+0.3000", "at tt", "", "-2.00", "at cold", "", "-0.200"
    ]
    assert "extracted less model" in captured.err


# Differences and the largest pick


def test_difference_both_orders() -> None:
    assert compare.difference(1.0, 1.5) == 0.5
    assert compare.difference(1.5, 1.0) == -0.5
    print("extracted less model: +0.5 and -0.5")


def test_largest_both_orders() -> None:
    small = compare.Pair(1.0, 1.1)
    large = compare.Pair(1.0, 0.7)
    first = compare.largest_difference({"a": small, "b": large})
    second = compare.largest_difference({"a": large, "b": small})
    print(f"picked {first} and {second}")
    assert (first.corner, second.corner) == ("b", "a")
    assert first.difference == pytest.approx(-0.3)
    assert second.difference == pytest.approx(-0.3)


def test_largest_sign_both_orders() -> None:
    negative = compare.Pair(2.0, 1.6)
    positive = compare.Pair(2.0, 2.3)
    assert compare.largest_difference({"a": negative, "b": positive}).corner == "a"
    assert compare.largest_difference({"a": positive, "b": negative}).corner == "b"
    print("a larger negative difference wins over a smaller positive one in either order")


def test_largest_skips_not_run() -> None:
    found = compare.largest_difference({"a": compare.Pair(1.0, None), "b": compare.Pair(1.0, 1.2)})
    assert found.corner == "b"
    with pytest.raises(compare.CompareError, match="no corner has an extracted value"):
        compare.largest_difference({"a": compare.Pair(1.0, None)})
    print("corners that were not run are passed over, and all of them not run is an error")


# Least IRR at tt alone


def test_irr_at_tt_alone(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "irr_typical,cold,42.5,dBc,layout\n", "")
    edit_values(run, "irr_typical,hot,44,dBc,layout\n", "")
    assert cli.main(["model-table", "--sized", str(sized), "--run", str(run), "--limits", str(LIMITS)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert next(line for line in out.splitlines() if line.startswith("hot")).split()[7:9] == ["43.50", "not"]
    assert "The least IRR was run at 1 of the 3 corners" in out


def test_irr_at_two_of_three(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "irr_typical,hot,44,dBc,layout\n", "")
    fails(sized, run, "has no irr_typical at hot")


def test_irr_without_tt(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "irr_typical,tt,42,dBc,layout\n", "")
    edit_values(run, "irr_typical,cold,42.5,dBc,layout\n", "")
    fails(sized, run, "has no irr_typical at tt, cold")


# Missing folder, file, corner or row


def test_missing_folder(tmp_path: Path) -> None:
    fails(CASE / "size.json", tmp_path / "nowhere", "there is no signoff folder")


def test_missing_values(tmp_path: Path) -> None:
    fails(CASE / "size.json", tmp_path, "there is no values file")


def test_missing_sized(tmp_path: Path) -> None:
    fails(tmp_path / "size.json", CASE / "run", "there is no sizer's JSON")


def test_missing_limits(tmp_path: Path) -> None:
    with pytest.raises(compare.CompareError, match="there is no limits file"):
        compare.build(CASE / "size.json", CASE / "run", tmp_path / "limits.toml")
    print("a missing limits file is refused")


def test_limits_without_corners(tmp_path: Path) -> None:
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(compare.CompareError, match="names no"):
        compare.build(CASE / "size.json", CASE / "run", limits)
    limits.write_text('[[corner]]\nprocess = "tt"\n')
    with pytest.raises(compare.CompareError, match="is incomplete"):
        compare.build(CASE / "size.json", CASE / "run", limits)
    print("a limits file with no corner, or a nameless one, is refused")


def test_missing_corner_in_values(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "amp_imbalance,hot,0.16,dB,layout\n", "")
    fails(sized, run, "has no amp_imbalance at hot")


def test_missing_row_in_values(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    for corner, value in (("tt", "9.25"), ("cold", "8.85"), ("hot", "9.3")):
        edit_values(run, f"insertion_loss,{corner},{value},dB,layout\n", "")
    fails(sized, run, "has no insertion_loss at tt, cold, hot")


def test_missing_corner_in_sized(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    data = json.loads(sized.read_text())
    del data["predicted"]["corners"]["cold"]
    sized.write_text(json.dumps(data))
    fails(sized, run, "predicted.corners has no 'cold'")


def test_missing_figure_in_sized(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_sized(sized, "hot", "loss_db", None)
    fails(sized, run, r"predicted.corners.hot has no 'loss_db'")


def test_unknown_corner_in_sized(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    data = json.loads(sized.read_text())
    data["predicted"]["corners"]["nokit_corner"] = data["predicted"]["corners"]["tt"]
    sized.write_text(json.dumps(data))
    fails(sized, run, "predicts corner 'nokit_corner', which the limits file does not name")


# Garbled input


def test_garbled_value(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "phase_error,cold,0.32,", "phase_error,cold,0.3.2,")
    fails(sized, run, r"line 6 \(phase_error at cold\) is '0.3.2', not a number")


def test_value_not_finite(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "insertion_loss,hot,9.3,", "insertion_loss,hot,nan,")
    fails(sized, run, "'nan', not a finite number")


def test_garbled_sized_figure(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_sized(sized, "tt", "phase_error_deg", "0.01 deg")
    fails(sized, run, r"predicted.corners.tt.phase_error_deg is '0.01 deg', not a number")


def test_boolean_sized_figure(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_sized(sized, "tt", "irr_min_dbc", True)
    fails(sized, run, "irr_min_dbc is True, not a number")


def test_sized_not_json(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    sized.write_text(sized.read_text()[:-10])
    fails(sized, run, "is not JSON")


def test_short_line(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "amp_imbalance,cold,0.11,dB,layout", "amp_imbalance,cold,0.11,dB")
    fails(sized, run, "line 3 has 4 fields, expected 5")


def test_wrong_header(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "row,where,value,unit,netlist", "row,corner,value,unit,netlist")
    fails(sized, run, "does not start with the header")


def test_repeated_value(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "amp_imbalance,tt,0.13,dB,layout\n", "amp_imbalance,tt,0.13,dB,layout\namp_imbalance,tt,0.14,dB,layout\n")
    fails(sized, run, "repeats amp_imbalance at tt")


def test_wrong_unit(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "phase_error,tt,0.21,deg,", "phase_error,tt,0.21,rad,")
    fails(sized, run, "gives phase_error in 'rad', expected 'deg'")


def test_schematic_values(tmp_path: Path) -> None:
    sized, run = copy_case(tmp_path)
    edit_values(run, "insertion_loss,cold,8.85,dB,layout", "insertion_loss,cold,8.85,dB,schematic")
    fails(sized, run, "simulated on the schematic netlist, not the extracted layout")


def test_cli_error(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["model-table", "--sized", str(CASE / "size.json"), "--run", str(tmp_path / "nowhere"), "--limits", str(LIMITS)]) == 2
    err = capsys.readouterr().err
    print(err)
    assert err.startswith("diequad: there is no signoff folder")


# Band-2 bench


def run_band2(deck: str, netlist: Path, folder: Path, kit: Kit) -> Figures:
    return Figures.from_results(ngspice.run(ngspice.standalone_deck(deck, netlist, kit), folder, kit))


@pytest.fixture(scope="module")
def band2_run(tmp_path_factory: pytest.TempPathFactory, kit: Kit, first_cut_netlist: Path) -> tuple[Figures, Path]:
    folder = tmp_path_factory.mktemp("band2")
    found = run_band2(BAND2_DECK.read_text(), first_cut_netlist, folder, kit)
    print(f"first cut on the band-2 bench: {found.line()}")
    return found, folder


def test_band2_deck_band_figures(band2_run: tuple[Figures, Path]) -> None:
    found, folder = band2_run
    curves = ngspice.read_table(folder / "ppf3_band2_ac_curves.txt", ("amp_db", "phase_deg"))
    hz = curves["frequency"]
    print(f"{hz.size} points from {hz[0]:.6g} Hz to {hz[-1]:.6g} Hz")
    assert hz.size == 121
    assert (hz[0], hz[-1]) == (pytest.approx(BAND2_HZ[0], abs=1.0), pytest.approx(BAND2_HZ[1], abs=1.0))

    # Check the figures against the curves and the IRR equation
    least_irr = min(irr.irr_dbc(float(amp), float(phase)) for amp, phase in zip(curves["amp_db"], curves["phase_deg"]))
    assert found.amp_imbalance_db == pytest.approx(max(abs(curves["amp_db"])), rel=1e-6)
    assert found.phase_error_deg == pytest.approx(max(abs(curves["phase_deg"])), rel=1e-6)
    assert found.irr_min_dbc == pytest.approx(least_irr, abs=1e-3)


def test_band2_deck_loss_at_sizer_centre(band2_run: tuple[Figures, Path], tmp_path: Path, kit: Kit, first_cut_netlist: Path) -> None:
    found, _ = band2_run
    loss_hz = sizing.Request(band_hz=BAND2_HZ).bench().loss_hz
    circuit = BAND2_DECK.read_text().split("\n.control", 1)[0]
    control = f"""
.control
set num_threads=1
set numdgt=12
ac lin 1 {loss_hz!r} {loss_hz!r}
let vi_mag = mag(v(I_P) - v(I_N))
let vq_mag = mag(v(Q_P) - v(Q_N))
print vi_mag vq_mag
.endc
.end
"""
    voltages = ngspice.run(ngspice.standalone_deck(circuit + control, first_cut_netlist, kit), tmp_path, kit)
    loss_db = -20 * math.log10(min(voltages["vi_mag"], voltages["vq_mag"]))
    print(f"loss at the sizer's {loss_hz:.10g} Hz: {loss_db:.5f} dB, band-2 bench {found.loss_db:.5f} dB")
    assert found.loss_db == pytest.approx(loss_db, abs=1e-4)


def test_band2_deck_matches_model(band2_run: tuple[Figures, Path]) -> None:
    found, _ = band2_run
    bench = sizing.Request(band_hz=BAND2_HZ).bench()
    predicted = model.figures(model.kit_stages(design.first_cut(), Corner("tt"), layout=False), bench)
    print(f"first cut over 1.1 GHz to 2.5 GHz\n  ngspice {found.line()}\n  model   {predicted.line()}")
    for name, limit in TOLERANCE.items():
        assert abs(found.as_dict()[name] - predicted.as_dict()[name]) <= limit, name


@pytest.mark.parametrize(
    ("old", "new", "says"),
    [
        (CENTRE_LINE, "ac lin 1 1.66e9 1.66e9", "the loss point is not the band centre"),
        (CENTRE_LINE, "ac lin 3 1.6583123951777e9 1.8e9", "the loss point is not the band centre"),
        (BAND_LINE, "ac lin 121 1.1e9 2.6e9", "the sweep does not run from 1.1 GHz to 2.5 GHz"),
    ],
)
def test_band2_deck_refuses_moved_points(tmp_path: Path, kit: Kit, first_cut_netlist: Path, old: str, new: str, says: str) -> None:
    deck = BAND2_DECK.read_text().replace(old, new)
    with pytest.raises(ngspice.NgspiceError, match="exit 1"):
        run_band2(deck, first_cut_netlist, tmp_path, kit)
    assert says in (tmp_path / "ngspice.log").read_text()
    print(f"{new}: ngspice quit, saying {says}")
