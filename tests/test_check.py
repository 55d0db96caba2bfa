# Layout check of the sized ppf3

from __future__ import annotations

import subprocess
import sys
from collections.abc import Callable
from pathlib import Path

import klayout.db as db
import pytest

from diequad import kit as kitmod
from diequad.ppf import check, gds, layout, sizing
from diequad.ppf.unit import MIM_M5_MARGIN_UM, PATH_UM, VIA_ENCLOSURE_UM, VIA_PITCH_UM, VIA_UM, cuts

DIEQUAD = Path(sys.executable).with_name("diequad")
DBU = 0.001


@pytest.fixture(scope="module")
def sized_gds(tmp_path_factory: pytest.TempPathFactory, sized: sizing.Sizing, kit: kitmod.Kit) -> Path:
    path = tmp_path_factory.mktemp("check") / "ppf3.gds"
    gds.write_gds(layout.build(sized.design).drawing, "ppf3", path, kit)
    print(f"wrote the sized layout to {path}")
    return path


@pytest.fixture(scope="module")
def sized_report(sized_gds: Path) -> check.LayoutReport:
    report = check.check_layout(sized_gds)
    print("\n".join(report.lines()))
    return report


def edited(source: Path, target: Path, layer: str, change: Callable[[db.Region], db.Region]) -> Path:
    """A copy of the GDS with the top cell's own shapes on one layer changed."""
    drawn = db.Layout()
    drawn.read(str(source))
    top = drawn.top_cell()
    number, datatype = gds.LAYERS[layer]
    index = drawn.layer(number, datatype)
    region = change(db.Region(top.shapes(index)))
    top.shapes(index).clear()
    top.shapes(index).insert(region.merged())
    drawn.write(str(target))
    return target


def jogged(source: Path, target: Path, figure: check.PathFigure, step_um: float) -> Path:
    """Shift the middle third of a path's wire sideways, so its centre line grows by twice the step."""
    x0, y0, x1, y1 = (round(value / DBU) for value in figure.wire)
    step = round(step_um / DBU)
    if x1 - x0 >= y1 - y0:
        third = (x1 - x0) // 3
        middle = db.Box(x0 + third, y0, x1 - third, y1)
        shift = db.Vector(0, step)
    else:
        third = (y1 - y0) // 3
        middle = db.Box(x0, y0 + third, x1, y1 - third)
        shift = db.Vector(step, 0)
    layer = check.SIDES[figure.side][1]
    print(f"jog of {step_um} um in the middle of {figure.name} on {layer}")
    return edited(source, target, layer, lambda region: region - db.Region(middle) + db.Region(middle.moved(shift)))


def test_sized_layout_passes(sized_report: check.LayoutReport) -> None:
    assert sized_report.passed, sized_report.problems
    assert sized_report.stage_count == 3
    assert len(sized_report.paths) == 3 * 4 * 2
    assert sized_report.centre_joined and len(sized_report.straps) == 1


def test_path_length_by_hand(sized_report: check.LayoutReport, sized_gds: Path, sized: sizing.Sizing) -> None:
    # The input-side wire of a stage-2 resistor leaves the Metal5 of the capacitor
    # before it, at half_gap = unit.half + PATH_UM from the arm's centre line, and
    # ends on the stack pad, at unit.half: PATH_UM = 2.000 um. The node-side wire
    # runs from the pad over that same 2.000 um gap, then over the 0.600 um of
    # Metal5 round the MIM and on to the PCell's TopMetal1, which starts inside the
    # MIM by the inset read below (0.370 um for the 19.640 um stage-1 capacitor):
    # 2.000 + 0.600 + 0.370 = 2.970 um.
    input_side = sized_report.path(2, 1, "input")
    print(f"stage 2 phase 1 input side {input_side.length_um:.3f} um, by hand {PATH_UM:.3f} um")
    assert input_side.length_um == pytest.approx(PATH_UM, abs=0.006)

    drawn = db.Layout()
    drawn.read(str(sized_gds))
    side_dbu = round(sized.design.stages[0].cap_side_um / DBU)
    insets = []
    for cell in drawn.each_cell():
        mim = db.Region(cell.shapes(drawn.layer(*check.MIM))).bbox()
        if mim.width() == side_dbu:
            insets.append((db.Region(cell.shapes(drawn.layer(*gds.LAYERS["TopMetal1"]))).bbox().left - mim.left) * DBU)
    assert len(insets) == 1
    by_hand = PATH_UM + MIM_M5_MARGIN_UM + insets[0]
    node_side = sized_report.path(1, 0, "node")
    print(f"stage 1 phase 0 node side {node_side.length_um:.3f} um, by hand {by_hand:.3f} um")
    assert node_side.length_um == pytest.approx(by_hand, abs=0.006)


def test_via_counts_by_hand(sized_report: check.LayoutReport, sized: sizing.Sizing) -> None:
    # Every lower via layer carries the pad's full array, and the node side adds the TopVia1 array
    for number, stage in enumerate(sized.design.stages, start=1):
        across, along = stage.unit.via_cuts
        top_across, top_along = stage.unit.topvia1_cuts
        lower = across * along
        expected = {"input": (lower,) * 4 + (0, 0), "node": (lower,) * 4 + (top_across * top_along, 0)}
        for side, vias in expected.items():
            measured = sized_report.path(number, 0, side).vias
            print(f"stage {number} {side} side vias {measured}, by hand {vias}")
            assert measured == vias


def test_strap_by_hand(sized_report: check.LayoutReport, sized: sizing.Sizing) -> None:
    # The strap's stack fills the ring's left side (RING_UM wide) over the strap's
    # STRAP_UM height, level with the centre of stage-1 C(2): 3 x 6 cuts a via layer
    drawn = layout.build(sized.design)
    x = drawn.outline.x0 + layout.RING_UM / 2
    y = drawn.quads[0].cap_box(2).cy
    per_layer = cuts(layout.RING_UM, VIA_UM, VIA_PITCH_UM, VIA_ENCLOSURE_UM) * cuts(layout.STRAP_UM, VIA_UM, VIA_PITCH_UM, VIA_ENCLOSURE_UM)
    strap = sized_report.straps[0]
    print(f"strap at ({strap.x_um:.3f}, {strap.y_um:.3f}) um with {strap.vias}, by hand ({x:.3f}, {y:.3f}) um with {per_layer} a layer")
    assert (strap.x_um, strap.y_um) == pytest.approx((x, y), abs=0.006)
    assert strap.vias == (per_layer,) * 4 + (0, 0)


@pytest.mark.parametrize(
    ("stage", "phase", "side", "step_um", "passes"),
    [
        (2, 0, "input", 0.045, True),
        (2, 0, "input", 0.055, False),
        (2, 1, "input", 0.055, False),
        (1, 3, "node", 0.045, True),
        (1, 3, "node", 0.055, False),
        (3, 2, "node", 0.055, False),
    ],
)
def test_jog(tmp_path: Path, sized_gds: Path, sized_report: check.LayoutReport, stage: int, phase: int, side: str, step_um: float, passes: bool) -> None:
    figure = sized_report.path(stage, phase, side)
    report = check.check_layout(jogged(sized_gds, tmp_path / "jog.gds", figure, step_um))
    print("\n".join(report.lines()[-4:]))
    moved = report.path(stage, phase, side)
    print(f"{figure.name}: {figure.length_um:.3f} um before, {moved.length_um:.3f} um with the jog")
    assert moved.length_um == pytest.approx(figure.length_um + 2 * step_um, abs=0.006)
    assert moved.vias == figure.vias
    assert report.passed is passes
    if not passes:
        pair = "I" if phase % 2 == 0 else "Q"
        assert any(problem.startswith(figure.name) for problem in report.problems)
        assert any(f"the {pair} pair is" in problem for problem in report.problems)


def longest_pick(lengths: list[float]) -> list[str]:
    figures = [check.PathFigure(1, phase, "input", length, (1, 1, 1, 1, 0, 0), (0.0, 0.0, 1.0, 1.0)) for phase, length in enumerate(lengths)]
    return check.judge_stage(figures)


@pytest.mark.parametrize(
    ("lengths", "longest", "pair"),
    [
        ([2.2, 2.0, 2.0, 2.0], "phase 0 (I)", "I"),
        ([2.0, 2.2, 2.0, 2.0], "phase 1 (Q)", "Q"),
        ([2.0, 2.0, 2.0, 2.2], "phase 3 (Q)", "Q"),
        ([2.0, 2.0, 2.2, 2.0], "phase 2 (I)", "I"),
    ],
)
def test_longest_path_named(lengths: list[float], longest: str, pair: str) -> None:
    problems = longest_pick(lengths)
    print(problems)
    assert problems[0].startswith(f"stage 1 {longest} input side is 2.200 um, 0.200 um longer")
    assert problems[-1] == f"stage 1 input side: the {pair} pair is 4.200 um, 0.200 um longer than the {'Q' if pair == 'I' else 'I'} pair"


def test_pair_difference_alone() -> None:
    # Each phase within 0.1 um of the others, but both I paths long: only the pairs disagree
    problems = longest_pick([2.06, 2.0, 2.06, 2.0])
    print(problems)
    assert problems == ["stage 1 input side: the I pair is 4.120 um, 0.120 um longer than the Q pair"]
    assert longest_pick([2.0, 2.06, 2.0, 2.06])[0].startswith("stage 1 input side: the Q pair")


def test_via_count_differs() -> None:
    figures = [check.PathFigure(2, phase, "node", 2.0, (4, 4, 4, 4, 2 if phase == 1 else 3, 0), (0.0, 0.0, 1.0, 1.0)) for phase in range(4)]
    problems = check.judge_stage(figures)
    print(problems)
    assert problems == ["stage 2 phase 1 (Q) node side has vias (4, 4, 4, 4, 2, 0) where phase 0 has (4, 4, 4, 4, 3, 0)"]


class Traced:
    """Nets of a made-up filter, as trace_phase reads them from an extraction."""

    def __init__(self, resistors: list[tuple[int, int]], tops: list[int]) -> None:
        self.resistors = [check.Resistor((None, None), nets) for nets in resistors]
        self.capacitors = [check.Capacitor(None, None, {"top": top, "bottom": -1}) for top in tops]

    def label_net(self, text: str) -> int:
        return 10


def test_trace_two_stages() -> None:
    # Output net 10 holds C0 and R0, whose input net 11 holds C1 and R1 from the input net 12
    problems: list[str] = []
    chain = check.trace_phase(Traced([(10, 11), (11, 12)], [10, 11]), "I_P", problems)  # type: ignore[arg-type]
    print(chain, problems)
    assert chain is not None and not problems
    assert (chain.resistors, chain.capacitors, chain.input_net) == ([0, 1], [0, 1], 12)


def test_trace_loop_fails() -> None:
    # R2 leads from net 12 back to the output net, which then holds two resistors; any
    # loop adds a resistor to a net it has passed, so the count stops the trace
    problems: list[str] = []
    chain = check.trace_phase(Traced([(10, 11), (11, 12), (12, 10)], [10, 11, 12]), "I_P", problems)  # type: ignore[arg-type]
    print(problems)
    assert chain is None
    assert problems == ["the net of I_P's phase joins 2 resistors where one belongs"]


def test_strap_cut(tmp_path: Path, sized_gds: Path, sized_report: check.LayoutReport) -> None:
    # Cut the Metal5 strap just inside the ring, between its stack and the first quad
    strap = sized_report.straps[0]
    x, y = round(strap.x_um / DBU), round(strap.y_um / DBU)
    cut = db.Box(x + 2000, y - 3000, x + 3000, y + 3000)
    report = check.check_layout(edited(sized_gds, tmp_path / "cut.gds", "Metal5", lambda region: region - db.Region(cut)))
    print("\n".join(report.lines()[-3:]))
    assert not report.centre_joined and not report.straps
    assert report.problems == ["the stage-1 centre node is not joined to the VSS ring"]


def test_outputs_shorted(tmp_path: Path, sized_gds: Path, sized_report: check.LayoutReport) -> None:
    # Join the stage-3 top plates of I_P and Q_P where their node wires land
    i_wire, q_wire = sized_report.path(3, 0, "node").wire, sized_report.path(3, 1, "node").wire
    bridge = db.Box(*(round(value / DBU) for value in (min(i_wire[0], q_wire[0]), min(i_wire[1], q_wire[1]), max(i_wire[2], q_wire[2]), max(i_wire[3], q_wire[3]))))
    report = check.check_layout(edited(sized_gds, tmp_path / "short.gds", "TopMetal1", lambda region: region + db.Region(bridge)))
    print(report.problems)
    assert not report.passed
    assert "I_P and Q_P are one net" in report.problems


def test_input_under_a_plate(tmp_path: Path, sized_gds: Path) -> None:
    # Drop from the IN_P feed to Metal4 and run under a stage-3 capacitor, the case of review R6
    drawn = db.Layout()
    drawn.read(str(sized_gds))
    top = drawn.top_cell()
    labels = [shape for shape in top.shapes(drawn.layer(gds.LAYERS["Metal5"][0], gds.LABEL_DATATYPE)).each() if shape.is_text() and shape.text_string == "IN_P"]
    start = labels[0].text_trans.disp
    last = max((instance for instance in top.each_inst() if instance.cell.name.startswith("cmim")), key=lambda instance: instance.bbox().right)
    under = last.bbox().center()
    via = db.Box(start.x - 95, start.y - 95, start.x + 95, start.y + 95)
    top.shapes(drawn.layer(*gds.LAYERS["Via4"])).insert(via)
    metal4 = top.shapes(drawn.layer(*gds.LAYERS["Metal4"]))
    metal4.insert(db.Box(start.x - 500, start.y - 500, under.x + 500, start.y + 500))
    metal4.insert(db.Box(under.x - 500, start.y - 500, under.x + 500, under.y))
    path = tmp_path / "under.gds"
    drawn.write(str(path))
    report = check.check_layout(path)
    print(report.problems)
    assert report.problems and all(problem.startswith("IN_P passes over or under C3") for problem in report.problems)
    assert all(problem.endswith("on Metal4") for problem in report.problems)


def run_check(gds_path: Path, *extra: str) -> subprocess.CompletedProcess[str]:
    assert DIEQUAD.is_file(), f"{DIEQUAD} is missing; run make ppf3 to install the package"
    print(f"run diequad check-layout {gds_path} {' '.join(extra)}")
    return subprocess.run([str(DIEQUAD), "check-layout", str(gds_path), *extra], capture_output=True, text=True, timeout=120)


def test_command_passes_and_fails(tmp_path: Path, sized_gds: Path, sized_report: check.LayoutReport) -> None:
    good = run_check(sized_gds)
    print(good.stdout.splitlines()[-1])
    assert good.returncode == 0 and good.stdout.splitlines()[-1] == "layout check PASS"
    bad = run_check(jogged(sized_gds, tmp_path / "jog.gds", sized_report.path(2, 2, "input"), 0.2))
    print(bad.stdout.splitlines()[-1])
    assert bad.returncode == 1
    assert "FAIL stage 2 phase 2 (I) input side is 2.400 um, 0.400 um longer" in bad.stdout


def other_cell(path: Path) -> Path:
    drawn = db.Layout()
    drawn.dbu = DBU
    cell = drawn.create_cell("inverter")
    cell.shapes(drawn.layer(*gds.LAYERS["Metal1"])).insert(db.Box(0, 0, 2000, 1000))
    drawn.write(str(path))
    return path


def two_tops(path: Path, sized_gds: Path) -> Path:
    drawn = db.Layout()
    drawn.read(str(sized_gds))
    drawn.create_cell("spare").shapes(drawn.layer(*gds.LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    drawn.write(str(path))
    return path


def unlabelled(path: Path, sized_gds: Path) -> Path:
    drawn = db.Layout()
    drawn.read(str(sized_gds))
    drawn.top_cell().shapes(drawn.layer(gds.LAYERS["TopMetal2"][0], gds.LABEL_DATATYPE)).clear()
    drawn.write(str(path))
    return path


# Inputs that are no filter, and the message each gives
UNREADABLE: dict[str, tuple[Callable[[Path, Path], Path], str]] = {
    "missing": (lambda path, _: path, "no GDS at"),
    "empty": (lambda path, _: (path.write_bytes(b""), path)[1], "is empty"),
    "garbled": (lambda path, good: (path.write_bytes(good.read_bytes()[:1000]), path)[1], "cannot read"),
    "other cell": (lambda path, _: other_cell(path), "cell inverter in"),
    "two top cells": (two_tops, "has 2 top cells"),
    "no output labels": (unlabelled, "has no label I_P, Q_P, I_N, Q_N"),
}


@pytest.mark.parametrize("case", UNREADABLE)
def test_not_a_filter(tmp_path: Path, sized_gds: Path, case: str) -> None:
    make, message = UNREADABLE[case]
    done = run_check(make(tmp_path / "input.gds", sized_gds))
    print(done.stderr.strip())
    assert done.returncode == 2
    assert message in done.stderr and done.stdout == ""
    assert "layout check PASS" not in done.stdout


def test_named_cell(sized_gds: Path) -> None:
    done = run_check(sized_gds, "--cell", "rppd")
    print(done.stderr.strip())
    assert done.returncode == 2 and "holds 0 rppd and 0 cmim devices" in done.stderr
    assert run_check(sized_gds, "--cell", "ppf3").returncode == 0
    absent = run_check(sized_gds, "--cell", "nocell")
    assert absent.returncode == 2 and "has no cell nocell" in absent.stderr
