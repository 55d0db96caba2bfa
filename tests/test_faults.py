# Planted faults of ppf3

from __future__ import annotations

import json
import os
import pickle
import re
import shutil
import subprocess
import sys
import tomllib
from collections.abc import Callable, Iterable
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from diequad import kit
from diequad.kit import Kit
from diequad.ppf import layout, model
from diequad.ppf.geometry import Box
from diequad.ppf.model import Bench, Corner, Figures, Response
from diequad.ppf.sizing import Sizing, Spec
from diequad.ppf.unit import MIM_M5_MARGIN_UM, MIM_TM1_INSET_UM, TOPMETAL1_MIN_UM, WIRE_UM

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ppf3.limits.toml"
CONFIG = ROOT / "signoff" / "ppf3.toml"
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(path.stem for path in FAULTS.glob("*.patch"))
EXPECTED = ("added_jog", "halved_i_capacitor", "halved_i_capacitor_layout", "iq_short", "strap_cut")
HIGH_RC = ("high_rc_cold", "high_rc_hot")
JOG_UM = 0.3
TOUCH_UM = 1e-9


def halved_length_um(side_um: float) -> float:
    return kit.snap(side_um / 2)


def corner_figures(sized: Sizing, corner: Corner, halved: bool) -> Figures:
    """The four figures at one corner, with or without stage-1 C(0) at half its length."""
    bench = Bench()
    stages = model.kit_stages(sized.design, corner, layout=True)
    r_ohm = np.array([[[stage.r_ohm] * model.PHASES for stage in stages]])
    c_farad = np.array([[[stage.c_farad] * model.PHASES for stage in stages]])
    if halved:
        side = sized.design.stages[0].cap_side_um
        c_farad[0, 0, 0] = kit.cmim_farad(side, halved_length_um(side), corner.cap, corner.temp_c)
    hz, outputs = model.solve_branches(stages, r_ohm, c_farad, bench.band(), bench)
    return model.figures_of(Response(hz, {name: values[0] for name, values in outputs.items()}), bench)


@pytest.fixture(scope="module")
def halved(sized: Sizing) -> dict[str, tuple[Figures, Figures]]:
    found = {}
    side = sized.design.stages[0].cap_side_um
    print(f"stage-1 C(0) drawn {side:.3f} x {halved_length_um(side):.3f} um instead of {side:.3f} um square")
    for corner in model.load_corners(LIMITS):
        found[corner.name] = (corner_figures(sized, corner, False), corner_figures(sized, corner, True))
        for label, figures in zip(("clean", "halved"), found[corner.name]):
            print(f"  {corner.name:13} {label:6}  {figures.line()}")
    return found


def test_halved_capacitor_fails_phase_at_high_rc(halved: dict[str, tuple[Figures, Figures]], spec: Spec) -> None:
    assert set(HIGH_RC) <= set(halved), f"the limits file lacks one of {HIGH_RC}"
    for name in HIGH_RC:
        clean, fault = halved[name]
        print(f"{name}: phase error {clean.phase_error_deg:.4f} deg clean, {fault.phase_error_deg:.4f} deg halved, limit {spec.phase_max_deg:g} deg")
        assert clean.phase_error_deg <= spec.phase_max_deg
        assert fault.phase_error_deg > spec.phase_max_deg


def test_halved_capacitor_holds_the_other_rows(halved: dict[str, tuple[Figures, Figures]], spec: Spec) -> None:
    for name, (_, fault) in halved.items():
        if name not in HIGH_RC:
            assert fault.phase_error_deg <= spec.phase_max_deg, f"{name}: the phase row fails here too"
        assert fault.amp_imbalance_db <= spec.amp_max_db, f"{name}: the amplitude row fails"
        assert fault.loss_db <= spec.loss_max_db, f"{name}: the loss row fails"
        assert fault.irr_min_dbc >= spec.irr_mismatch_dbc, f"{name}: the IRR is below the mismatch row"

    # Report the margins left, since the entry names the phase row alone
    amp = max(fault.amp_imbalance_db for _, fault in halved.values())
    phase = max(fault.phase_error_deg for name, (_, fault) in halved.items() if name not in HIGH_RC)
    print(f"worst amplitude imbalance {amp:.4f} dB against {spec.amp_max_db:g} dB")
    print(f"worst phase error away from the high-RC corners {phase:.4f} deg against {spec.phase_max_deg:g} deg")


# Patch files

def test_every_fault_has_its_patch() -> None:
    entries = tomllib.loads(CONFIG.read_text()).get("fault", [])
    print(f"patches in {FAULTS.relative_to(ROOT)}: {', '.join(PATCHES)}")
    assert set(EXPECTED) <= set(PATCHES)
    for entry in entries:
        if "patch" in entry:
            print(f"  [[fault]] {entry.get('name')}: {entry['patch']}, fails {entry.get('fails')}")
            assert (ROOT / entry["patch"]).is_file()
            assert Path(entry["patch"]).stem in PATCHES


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch: str) -> None:
    lines = (FAULTS / f"{patch}.patch").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("diff "))
    print(f"{patch}: {lines[0]}")
    assert re.match(r"deliberate test bug", lines[0], re.IGNORECASE)
    assert start >= 3, "the lines before the diff must also say what the patch breaks"

    # Check that the planted code is marked too
    added = [line for line in lines[start:] if line.startswith("+") and not line.startswith("+++")]
    assert any("deliberate test bug" in line.lower() for line in added)


@pytest.fixture(scope="module")
def tracked(tmp_path_factory: pytest.TempPathFactory) -> Path:
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True, timeout=60)
    copy = tmp_path_factory.mktemp("tracked") / "project"
    names = [name for name in listed.stdout.split("\0") if name and (ROOT / name).is_file()]
    for name in names:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    print(f"copied {len(names)} tracked files to {copy}")
    return copy


def apply(patch: str, root: Path, dry_run: bool) -> subprocess.CompletedProcess[str]:
    command = ["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{patch}.patch")]
    if dry_run:
        command.insert(1, "--dry-run")
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies(tracked: Path, patch: str) -> None:
    done = apply(patch, tracked, dry_run=True)
    print(f"{patch}: {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, "the patch no longer fits the sources exactly"


# Builds at once

def test_pcells_load_beside_another_build(tmp_path: Path, kit: Kit) -> None:
    # Put a folder where the PCell library writes its preprocessed bondpad module
    shared = tmp_path / "tmp"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    environ = {**os.environ, "TMPDIR": str(shared)}
    script = "from diequad import kit; from diequad.ppf import gds; gds.load_pcells(kit.load_kit()); print('PCells loaded')"

    # Load the library in a fresh process
    done = subprocess.run([sys.executable, "-c", script], env=environ, capture_output=True, text=True, timeout=300)
    print(f"{kit.name} PCells with {shared / 'bondpad_code_pre.py'} in the way: exit {done.returncode}, {done.stdout.strip().splitlines()[-1:]}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "PCells loaded" in done.stdout


# Views of a clean or a planted copy

@dataclass(frozen=True)
class Views:
    package: Path
    netlist: str
    shapes: list[tuple[str, Box]]
    devices: list[tuple[str, dict[str, str], float, float]]
    caps: list[list[Box]]
    outline: Box

    def layer(self, name: str) -> list[Box]:
        return [box for layer, box in self.shapes if layer == name]

    def cmim(self, stage: int, index: int) -> Box:
        """The MIM of one cap, from the cmim placed inside its Metal5 box."""
        frame = self.caps[stage][index]
        for kind, params, x, y in self.devices:
            if kind == "cmim" and frame.x0 < x < frame.x1 and frame.y0 < y < frame.y1:
                return Box(x, y, x + micron(params["w"]), y + micron(params["l"]))
        raise AssertionError(f"no cmim inside the Metal5 box of stage {stage + 1} C({index})")


def micron(text: str) -> float:
    return float(text.removesuffix("u"))


def views_of(root: Path, sized: Sizing) -> Views:
    """Netlist and drawing of the sized design, written by the diequad sources of root."""
    environ = {**os.environ, "PYTHONPATH": str(root / "src")}
    done = subprocess.run(
        [sys.executable, str(ROOT / "tests" / "drawn_views.py")],
        input=pickle.dumps(sized.design), env=environ, capture_output=True, timeout=300,
    )
    assert done.returncode == 0, done.stderr.decode()
    data = json.loads(done.stdout)
    views = Views(
        package=Path(data["package"]),
        netlist=data["netlist"],
        shapes=[(layer, Box(*corners)) for layer, *corners in data["shapes"]],
        devices=[(kind, params, x, y) for kind, params, x, y in data["devices"]],
        caps=[[Box(*corners) for corners in stage] for stage in data["caps"]],
        outline=Box(*data["outline"]),
    )
    assert views.package.is_relative_to(root), f"{views.package} was imported instead of the copy's own sources"
    return views


@pytest.fixture(scope="module")
def clean(tracked: Path, sized: Sizing) -> Views:
    views = views_of(tracked, sized)
    print(f"clean copy drawn with {views.package}")
    return views


@pytest.fixture(scope="module")
def planted(tracked: Path, sized: Sizing, tmp_path_factory: pytest.TempPathFactory) -> Callable[[str], Views]:
    def plant(patch: str) -> Views:
        copy = tmp_path_factory.mktemp(patch) / "project"
        shutil.copytree(tracked, copy)
        done = apply(patch, copy, dry_run=False)
        assert done.returncode == 0, done.stdout + done.stderr
        views = views_of(copy, sized)
        print(f"{patch} planted and drawn with {views.package}")
        return views

    return plant


def overlaps(one: Box, other: Box) -> bool:
    return one.x0 < other.x1 and other.x0 < one.x1 and one.y0 < other.y1 and other.y0 < one.y1


def touches(one: Box, other: Box) -> bool:
    return (one.x0 <= other.x1 + TOUCH_UM and other.x0 <= one.x1 + TOUCH_UM
            and one.y0 <= other.y1 + TOUCH_UM and other.y0 <= one.y1 + TOUCH_UM)


def shown(box: Box) -> str:
    return f"({box.x0:.3f}, {box.y0:.3f}) to ({box.x1:.3f}, {box.y1:.3f}) um"


def gap_um(one: Box, other: Box) -> float:
    dx = max(other.x0 - one.x1, one.x0 - other.x1, 0.0)
    dy = max(other.y0 - one.y1, one.y0 - other.y1, 0.0)
    return float(np.hypot(dx, dy))


def landings(views: Views, mim: Box) -> tuple[int, int]:
    """Own wires on a cap's top plate (TopMetal1) and on its bottom plate (Metal5)."""
    plate = mim.grown(-MIM_TM1_INSET_UM)
    bottom = mim.grown(MIM_M5_MARGIN_UM)
    return (sum(overlaps(box, plate) for box in views.layer("TopMetal1")),
            sum(overlaps(box, bottom) for box in views.layer("Metal5")))


def cap_lines(netlist: str) -> dict[str, tuple[float, float]]:
    found = re.findall(r"^X(C\d+) \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u$", netlist, re.MULTILINE)
    return {name: (float(w), float(length)) for name, w, length in found}


def assert_halved(w_um: float, l_um: float, side_um: float, where: str) -> None:
    area = w_um * l_um
    print(f"{where}: {w_um:.3f} x {l_um:.3f} um, {area:.3f} um2 against half of {side_um:.3f} um squared, {side_um ** 2 / 2:.3f} um2")
    assert w_um == pytest.approx(side_um, abs=1e-6)
    assert abs(area - side_um ** 2 / 2) <= side_um * kit.GRID_UM


def assert_drawn_halved(clean: Views, views: Views, side_um: float) -> None:
    full, half = clean.cmim(0, 0), views.cmim(0, 0)
    assert_halved(half.width, half.height, side_um, "drawn C10")

    # Check the kept edge and the wires on both plates
    assert half.y1 == pytest.approx(full.y1, abs=kit.GRID_UM / 2)
    assert (half.x0, half.x1) == pytest.approx((full.x0, full.x1), abs=kit.GRID_UM / 2)
    before, after = landings(clean, full), landings(views, half)
    print(f"wires on the top and bottom plates of C10: {before} clean, {after} halved")
    assert after == before


def test_halved_capacitor_patch(clean: Views, planted: Callable[[str], Views], sized: Sizing) -> None:
    views = planted("halved_i_capacitor")
    side = sized.design.stages[0].cap_side_um

    # Check that XC10 alone changes in the netlist
    before, after = cap_lines(clean.netlist), cap_lines(views.netlist)
    assert {name for name in before if before[name] != after.get(name)} == {"C10"}
    assert_halved(*after["C10"], side, "netlist XC10")

    assert_drawn_halved(clean, views, side)


def test_halved_capacitor_layout_patch(clean: Views, planted: Callable[[str], Views], sized: Sizing) -> None:
    views = planted("halved_i_capacitor_layout")
    print(f"netlist {'unchanged' if views.netlist == clean.netlist else 'changed'}")
    assert views.netlist == clean.netlist
    assert_drawn_halved(clean, views, sized.design.stages[0].cap_side_um)


def test_iq_short_patch(clean: Views, planted: Callable[[str], Views]) -> None:
    views = planted("iq_short")
    assert views.netlist == clean.netlist

    # Find the one new TopMetal1 box and its plates
    drawn = views.layer("TopMetal1")
    added = [box for box in drawn if box not in clean.layer("TopMetal1")]
    assert len(added) == 1, f"expected one bridge, found {added}"
    bridge = added[0]
    i_plate, q_plate = layout.top_plate(views.caps[2][0]), layout.top_plate(views.caps[2][1])
    print(f"bridge {shown(bridge)}, {bridge.width:.3f} um wide, on the I_P plate {overlaps(bridge, i_plate)}, on the Q_P plate {overlaps(bridge, q_plate)}")
    assert overlaps(bridge, i_plate) and overlaps(bridge, q_plate)
    assert min(bridge.width, bridge.height) >= TOPMETAL1_MIN_UM

    # Check TopMetal1 spacing to the boxes the bridge does not touch
    apart = [gap_um(bridge, box) for box in drawn if box != bridge and not touches(bridge, box)]
    print(f"nearest untouched TopMetal1 box {min(apart):.3f} um away")
    assert min(apart) >= layout.TOPMETAL1_SPACE_UM


def reach_x(views: Views) -> float:
    """Leftmost x of the Metal5 that the stage-1 crossbar joins, cap bottom plates included."""
    boxes = views.layer("Metal5") + [box for stage in views.caps for box in stage]
    x_centre = (views.caps[0][2].x0 + views.caps[0][0].x1) / 2
    y_centre = (views.caps[0][0].y1 + views.caps[0][2].y0) / 2
    found = [next(box for box in boxes if box.x0 < x_centre < box.x1 and box.y0 < y_centre < box.y1)]
    waiting = list(found)
    while waiting:
        box = waiting.pop()
        for other in boxes:
            if other not in found and touches(box, other):
                found.append(other)
                waiting.append(other)
    return min(box.x0 for box in found)


def test_strap_cut_patch(clean: Views, planted: Callable[[str], Views]) -> None:
    views = planted("strap_cut")
    assert views.netlist == clean.netlist
    ring_inner = views.outline.x0 + layout.RING_UM
    before, after = reach_x(clean), reach_x(views)
    print(f"centre node Metal5 reaches x = {before:.3f} um clean, {after:.3f} um cut; the ring's inner edge is at {ring_inner:.3f} um")
    assert before <= ring_inner
    assert after > ring_inner


def centre_line_um(boxes: Iterable[Box]) -> float:
    """Centre line of a vertical wire drawn as boxes stacked in y."""
    chain = sorted(boxes, key=lambda box: box.y0)
    steps = sum(abs(upper.cx - lower.cx) for lower, upper in zip(chain, chain[1:]))
    return sum(box.height for box in chain) + steps


def test_added_jog_patch(clean: Views, planted: Callable[[str], Views]) -> None:
    views = planted("added_jog")
    assert views.netlist == clean.netlist

    # Find the wire that the jog replaces (R20's input, on the bottom plate of C23)
    before, after = clean.layer("Metal5"), views.layer("Metal5")
    removed = [box for box in before if box not in after]
    added = sorted((box for box in after if box not in before), key=lambda box: box.y0)
    assert len(removed) == 1 and len(added) >= 3, f"removed {removed}, added {added}"
    wire = removed[0]
    assert overlaps(wire, views.caps[1][3]), "the changed wire is not on the bottom plate of C23"

    # Measure the centre line and the steps of the jog
    length = centre_line_um(added)
    print(f"R20 input wire at x {wire.cx:.3f} um, y {wire.y0:.3f} to {wire.y1:.3f} um")
    print(f"centre line {wire.height:.3f} um before, {length:.3f} um with the jog in {len(added)} boxes")
    for box in added:
        assert box.width == pytest.approx(WIRE_UM, abs=1e-6)
    assert (added[0].y0, added[-1].y1) == pytest.approx((wire.y0, wire.y1), abs=1e-6)
    assert (added[0].cx, added[-1].cx) == pytest.approx((wire.cx, wire.cx), abs=1e-6)
    assert max(abs(box.cx - wire.cx) for box in added) == pytest.approx(JOG_UM, abs=1e-6)
    assert length == pytest.approx(wire.height + 2 * JOG_UM, abs=1e-6)

    # Check that the jog touches nothing new
    others = [box for box in after if box not in added] + [box for stage in views.caps for box in stage]
    was = {box for box in others if touches(wire, box)}
    now = {box for box in others if any(touches(piece, box) for piece in added)}
    print(f"Metal5 boxes touched: {len(was)} before, {len(now)} with the jog")
    assert now == was
