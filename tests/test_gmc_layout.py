# gm-C low-pass layout

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections.abc import Callable
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from diequad import kit as kitmod
from diequad.gmc import design, extracted, gmid, layout, lookup
from diequad.ppf import gds

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
CONFIG = ROOT / "signoff" / "gmc_lpf.toml"
FAULTS = ROOT / "tests" / "faults"
GMC_FAULTS = ("damping_removed", "sense_gate_vss")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LABELLED = (*design.PORTS, *layout.PROBED, "VDDF")
UM2 = layout.UM**2

# Layers read back from the GDS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)


@pytest.fixture(scope="module")
def drawn() -> design.Design:
    """What make gmc_lpf draws, sized with the committed wiring table (about 15 s)."""
    corners = gmid.load_corners(LIMITS)
    tables = lookup.tables_for([corner.name for corner in corners])
    wiring = extracted.load_table(gmid.TABLES / extracted.TABLE_NAME)
    found = design.design(corners, tables, design.load_rows(LIMITS), wiring=wiring)
    print("\n".join(found.lines()))
    return found


@pytest.fixture(scope="module")
def placed(drawn: design.Design, kit: kitmod.Kit, tmp_path_factory: pytest.TempPathFactory) -> tuple[layout.Drawn, Path]:
    sheet, found = layout.draw(drawn, kit)
    path = tmp_path_factory.mktemp("clean") / f"{design.CELL}.gds"
    layout.write_gds(sheet, path)
    print(f"drew {found.outline.width / layout.UM:.2f} um x {found.outline.height / layout.UM:.2f} um into {path}")
    return found, path


def schematic_fingers(netlist: str) -> dict[str, int]:
    """Sum of ng over the schematic's lines of each transistor model."""
    counts = dict.fromkeys(MODELS, 0)
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5] in MODELS:
            found = re.search(r"\bng=(\d+)\b", line)
            assert found, f"no ng on {line!r}"
            counts[words[5]] += int(found.group(1))
    return counts


def region(gds_layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = gds_layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def read_top(path: Path) -> tuple[db.Layout, db.Cell]:
    gds_layout = db.Layout()
    gds_layout.read(str(path))
    tops = gds_layout.top_cells()
    assert [cell.name for cell in tops] == [design.CELL], f"{path} has top cells {[cell.name for cell in tops]}"
    return gds_layout, tops[0]


def drawn_fingers(path: Path) -> dict[str, int]:
    """Gate fingers (GatPoly over Activ), a PMOS one inside pSD and NWell, an NMOS one outside both."""
    gds_layout, top = read_top(path)
    activ, poly, psd, well = (region(gds_layout, top, layer) for layer in (ACTIV, GATPOLY, PSD, NWELL))
    gates = (poly & activ).merged()
    pmos, nmos = gates.inside(psd), gates.outside(psd)
    assert pmos.count() + nmos.count() == gates.count(), "a gate straddles the pSD edge"
    assert pmos.inside(well).count() == pmos.count(), "a PMOS gate lies outside NWell"
    assert nmos.interacting(well).count() == 0, "an NMOS gate lies in NWell"
    return {"sg13_lv_nmos": nmos.count(), "sg13_lv_pmos": pmos.count()}


def test_layout_draws_every_schematic_finger(drawn: design.Design, placed: tuple[layout.Drawn, Path]) -> None:
    wanted = schematic_fingers(design.netlist(drawn))
    found = drawn_fingers(placed[1])
    for model in MODELS:
        print(f"{model}: {wanted[model]} fingers in the schematic, {found[model]} gates drawn")
    assert all(wanted[model] > 0 for model in MODELS)
    assert found == wanted


def test_ports_and_probed_nets_are_labelled(placed: tuple[layout.Drawn, Path]) -> None:
    found, path = placed
    gds_layout, top = read_top(path)
    metals = {number: name for name, (number, _) in gds.LAYERS.items() if name in layout.METAL_STACK}

    # Collect the top cell's texts on metal label layers
    labels: dict[str, list[tuple[str, int, int]]] = {}
    for index in gds_layout.layer_indexes():
        info = gds_layout.get_info(index)
        if info.datatype != gds.LABEL_DATATYPE or info.layer not in metals:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((metals[info.layer], shape.text.x, shape.text.y))

    # Check each label on a drawn shape of its own metal
    for net in LABELLED:
        assert net in labels, f"{net} is not labelled on a metal in the top cell (labels: {sorted(labels)})"
        for metal, x, y in labels[net]:
            number = gds.LAYERS[metal][0]
            under = region(gds_layout, top, (number, 0)).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            on_track = any(box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1 for box in found.tracks.get(net, ()))
            print(f"{net:10} {metal}/{gds.LABEL_DATATYPE} at ({x / layout.UM:.2f}, {y / layout.UM:.2f}) um, on {metal} {under.count() > 0}, on its own track {on_track}")
            assert under.count() > 0, f"the {net} label is on no {metal} shape"
            if metal == "Metal4":
                assert on_track, f"the {net} label is on Metal4 but not on a {net} track"


# Wiring estimate

def box_farad(layer: str, box: layout.Box) -> tuple[float, float, float]:
    area = box.width * box.height / UM2
    perimeter = 2 * (box.width + box.height) / layout.UM
    return area, perimeter, kitmod.AREA_F_UM2[layer] * area + kitmod.FRINGE_F_UM[layer] * perimeter


def test_wiring_estimate_of_gate_p_by_hand(placed: tuple[layout.Drawn, Path]) -> None:
    found = placed[0]
    wires = found.wires["GATE_P"]
    assert wires, "GATE_P has no wires"

    # Sum each box on its own
    hand = 0.0
    for layer, box in wires:
        area, perimeter, farad = box_farad(layer, box)
        hand += farad
        print(f"  {layer:9} {box.width / layout.UM:7.2f} x {box.height / layout.UM:6.2f} um: {area:7.2f} um2, {perimeter:7.2f} um, {farad * 1e15:.3f} fF")

    # Note where boxes of one layer overlap, since the estimate merges them
    overlap = 0.0
    for (layer, one), (other_layer, other) in combinations(wires, 2):
        if layer != other_layer:
            continue
        dx = min(one.x1, other.x1) - max(one.x0, other.x0)
        dy = min(one.y1, other.y1) - max(one.y0, other.y0)
        if dx > 0 and dy > 0:
            overlap += dx * dy / UM2
            print(f"  overlap on {layer}: {dx / layout.UM:.2f} x {dy / layout.UM:.2f} um")
    estimate = found.wiring_farad("GATE_P")
    print(f"GATE_P: {len(wires)} boxes, {overlap:.2f} um2 overlapping; by hand {hand * 1e15:.3f} fF, generator {estimate * 1e15:.3f} fF, ratio {estimate / hand:.4f}")
    assert abs(estimate / hand - 1) <= 0.10

    # Check that the 10% window refuses an estimate off by a factor of 2
    assert abs(2 * estimate / hand - 1) > 0.10 and abs(estimate / 2 / hand - 1) > 0.10


def test_wiring_estimate_merges_overlaps() -> None:
    single = [("Metal4", layout.Box(0, 0, 10_000, 2_000))]
    overlapping = single + [("Metal4", layout.Box(5_000, 0, 15_000, 2_000))]

    # Expect 10 x 2 um alone, then 15 x 2 um once merged
    alone = 20 * kitmod.AREA_F_UM2["Metal4"] + 24 * kitmod.FRINGE_F_UM["Metal4"]
    merged = 30 * kitmod.AREA_F_UM2["Metal4"] + 34 * kitmod.FRINGE_F_UM["Metal4"]
    print(f"one box {layout.wiring_farad(single) * 1e15:.4f} fF against {alone * 1e15:.4f} fF; overlapping pair {layout.wiring_farad(overlapping) * 1e15:.4f} fF against {merged * 1e15:.4f} fF")
    assert layout.wiring_farad(single) == pytest.approx(alone, rel=1e-9, abs=0)
    assert layout.wiring_farad(overlapping) == pytest.approx(merged, rel=1e-9, abs=0)

    # Check that boxes on two layers are not merged
    split = [("Metal4", layout.Box(0, 0, 10_000, 2_000)), ("Metal5", layout.Box(0, 0, 10_000, 2_000))]
    both = 20 * (kitmod.AREA_F_UM2["Metal4"] + kitmod.AREA_F_UM2["Metal5"]) + 24 * (kitmod.FRINGE_F_UM["Metal4"] + kitmod.FRINGE_F_UM["Metal5"])
    assert layout.wiring_farad(split) == pytest.approx(both, rel=1e-9, abs=0)


def test_wiring_estimate_without_wires_or_of_an_unknown_layer(placed: tuple[layout.Drawn, Path]) -> None:
    found = placed[0]
    print(f"no wires: {found.wiring_farad('NO_SUCH_NET')} F for a net not drawn, {layout.wiring_farad([])} F for an empty list")
    assert found.wiring_farad("NO_SUCH_NET") == 0.0
    assert layout.wiring_farad([]) == 0.0
    for name in ("Metal9", "Via3", "GatPoly"):
        with pytest.raises(layout.LayoutError, match="not a routing metal") as raised:
            layout.wiring_farad([("Metal4", layout.Box(0, 0, 1000, 1000)), (name, layout.Box(0, 0, 1000, 1000))])
        print(f"a wire on {name}: {raised.type.__name__} {raised.value}")


# Layout errors

def edited_groups(monkeypatch: pytest.MonkeyPatch, edit: Callable[[str], str | None], extra: tuple[str, ...] = ()) -> None:
    """design.groups as the layout reads it, each line passed through edit (None drops it), then extra lines."""
    original = design.groups

    def groups(drawn: design.Design) -> list[design.Group]:
        found = []
        for group in original(drawn):
            lines = (edit(line) for line in group.lines)
            found.append(design.Group(group.title, tuple(line for line in lines if line is not None)))
        if extra:
            found.append(design.Group("extra", extra))
        return found

    monkeypatch.setattr(design, "groups", groups)


def dropping(name: str) -> Callable[[str], str | None]:
    return lambda line: None if line.split()[0] == f"X{name}" else line


@pytest.mark.parametrize("name", ["P_AMP_LOAD", "C_MILLER", "R_IN_P", "N_DAMPING_P", "P_IN_N"])
def test_device_missing_from_the_schematic(name: str, drawn: design.Design, kit: kitmod.Kit, monkeypatch: pytest.MonkeyPatch) -> None:
    edited_groups(monkeypatch, dropping(name))
    with pytest.raises(layout.LayoutError, match=f"the schematic has no device {name}") as raised:
        layout.draw(drawn, kit)
    print(f"schematic without {name}: {raised.value}")


def test_schematic_device_left_out_of_the_layout(drawn: design.Design, kit: kitmod.Kit, monkeypatch: pytest.MonkeyPatch) -> None:
    spare = "XN_SPARE OUT_P GATE_P VSS VSS sg13_lv_nmos w=1.000u l=0.130u ng=1"
    edited_groups(monkeypatch, lambda line: line, (spare,))
    with pytest.raises(layout.LayoutError, match="the layout leaves out N_SPARE") as raised:
        layout.draw(drawn, kit)
    print(f"schematic with {spare.split()[0]}: {raised.value}")


def test_device_drawn_twice(drawn: design.Design, kit: kitmod.Kit, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(layout, "FILTER_COLUMNS", (*layout.FILTER_COLUMNS, ("IN_P", "IN_N")))
    with pytest.raises(layout.LayoutError, match="N_IN_P is drawn twice") as raised:
        layout.draw(drawn, kit)
    print(f"IN column placed twice: {raised.value}")

    # Ask the block for one device twice
    block = layout.Block(drawn, layout.Sheet(None, None))
    block.device("P_PASS")
    with pytest.raises(layout.LayoutError, match="P_PASS is drawn twice"):
        block.device("P_PASS")


def test_inverter_of_two_gates(drawn: design.Design, kit: kitmod.Kit, monkeypatch: pytest.MonkeyPatch) -> None:
    edited_groups(monkeypatch, lambda line: line.replace("XP_IN_P N1_P GATE_P ", "XP_IN_P N1_P GATE_N "))
    with pytest.raises(layout.LayoutError, match="IN_P: its NMOS and PMOS are not one inverter") as raised:
        layout.draw(drawn, kit)
    print(f"P_IN_P on GATE_N: {raised.value}")


@pytest.mark.parametrize("line", [
    "XN_BAD OUT_P GATE_P VSS VSS sg13_lv_nmos l=0.130u ng=2",
    "XN_BAD OUT_P GATE_P VSS VSS sg13_lv_nmos w=one l=0.130u ng=2",
    "XN_BAD OUT_P GATE_P VSS VSS sg13_lv_nmos w=2.000u l=0.130u ng=two",
    "XN_BAD OUT_P GATE_P VSS VSS sg13_lv_nmos w==2.000u l=0.130u ng=2",
    "XN_BAD w=2.000u l=0.130u ng=2",
])
def test_unreadable_schematic_line(line: str, drawn: design.Design, monkeypatch: pytest.MonkeyPatch) -> None:
    edited_groups(monkeypatch, lambda kept: kept, (line,))
    with pytest.raises(layout.LayoutError, match="N_BAD") as raised:
        layout.schematic_devices(drawn)
    print(f"{line!r}: {raised.value}")


def test_parts_of_a_wide_device() -> None:
    def device(fingers: int) -> layout.Device:
        return layout.Device("P_PASS", ("VDDF", "PASS_GATE", "VDD", "VDD"), "sg13_lv_pmos", fingers * 2000, 130, fingers)

    split = layout.parts(device(600), 10)
    print(f"600 fingers into 10 parts of {split[0].fingers} fingers, {split[0].w_nm} nm each")
    assert [(part.fingers, part.w_nm) for part in split] == [(60, 120_000)] * 10
    for fingers in (599, 601, 5):
        with pytest.raises(layout.LayoutError, match="do not split into 10 equal parts") as raised:
            layout.parts(device(fingers), 10)
        print(raised.value)


def route_one(band: tuple[int, int], blocked: tuple[str, layout.Box] | None = None) -> layout.Box:
    """One WIRE-wide track of net X in a band, from a Metal4 terminal at x = 0."""
    router = layout.Router()
    router.band("row", *band)
    router.add(layout.Terminal("X", 0, (band[0] + band[1]) // 2, "Metal4", "row"))
    if blocked is not None:
        router.block(*blocked)
    router.route(layout.Sheet(None, None))
    track = router.groups[("X", "row")].track
    assert track is not None
    return track


def test_track_without_room() -> None:
    track = route_one((0, layout.WIRE))
    print(f"band of {layout.WIRE} nm holds the {layout.WIRE} nm track {track}")
    with pytest.raises(layout.LayoutError, match="no room for the X track in band row") as raised:
        route_one((0, layout.WIRE - layout.GRID))
    print(f"band of {layout.WIRE - layout.GRID} nm: {raised.value}")

    # Block with another net's Metal4 at exactly the Metal4 space, then a grid step nearer
    space = layout.SPACE["Metal4"]
    clear = layout.Box(track.x1 + space, 0, track.x1 + space + 1000, layout.WIRE)
    route_one((0, layout.WIRE), ("Y", clear))
    nearer = layout.Box(clear.x0 - layout.GRID, 0, clear.x1, layout.WIRE)
    with pytest.raises(layout.LayoutError, match="no room for the X track"):
        route_one((0, layout.WIRE), ("Y", nearer))
    print(f"Y at {space} nm from the track leaves room, at {space - layout.GRID} nm it does not")


def test_net_in_two_rows_needs_a_spine() -> None:
    def router(spine: bool) -> layout.Router:
        found = layout.Router()
        found.band("upper", 2000, 4000)
        found.band("lower", -4000, -2000)
        found.add(layout.Terminal("X", 0, 3000, "Metal4", "upper"))
        found.add(layout.Terminal("X", 0, -3000, "Metal4", "lower"))
        if spine:
            found.spines["X"] = 5000
        return found

    sheet = layout.Sheet(None, None)
    router(True).route(sheet)
    print(f"with a spine: {len(sheet.shapes['Metal4'])} tracks, {len(sheet.shapes['Metal5'])} spine, {len(sheet.shapes['Via4'])} Via4 cuts")
    with pytest.raises(layout.LayoutError, match="nets X span several rows but have no spine") as raised:
        router(False).route(layout.Sheet(None, None))
    print(raised.value)


def test_terminal_without_a_band() -> None:
    router = layout.Router()
    router.band("row", 0, 1000)
    router.add(layout.Terminal("X", 0, 500, "Metal4", "row"))
    with pytest.raises(layout.LayoutError, match="no band nowhere for Y") as raised:
        router.add(layout.Terminal("Y", 0, 500, "Metal4", "nowhere"))
    print(raised.value)


def test_empty_box_and_downward_stack() -> None:
    sheet = layout.Sheet(None, None)
    sheet.rect("Metal1", layout.Box(0, 0, layout.GRID, layout.GRID))
    for box in (layout.Box(0, 0, 0, 100), layout.Box(0, 0, 100, 0), layout.Box(100, 0, 0, 100)):
        with pytest.raises(layout.LayoutError, match="an empty Metal1 box") as raised:
            sheet.rect("Metal1", box)
        print(raised.value)

    # Check that a stack rises by at least one level
    sheet.stack(0, 0, "Metal2", "Metal3")
    for bottom, top in (("Metal3", "Metal3"), ("Metal3", "Metal2")):
        with pytest.raises(layout.LayoutError, match=f"no via stack from {bottom} up to {top}") as raised:
            sheet.stack(0, 0, bottom, top)
        print(raised.value)


def test_missing_pcell(kit: kitmod.Kit) -> None:
    sheet = layout.new_sheet("probe", kit)
    with pytest.raises(kitmod.KitError, match="PCell nokit is missing from SG13_dev") as raised:
        sheet.pcell("nokit", {})
    print(raised.value)


def test_unwritable_gds(tmp_path: Path, kit: kitmod.Kit) -> None:
    sheet = layout.new_sheet("probe", kit)
    sheet.rect("Metal1", layout.Box(0, 0, 1000, 1000))
    layout.write_gds(sheet, tmp_path / "probe.gds")
    assert (tmp_path / "probe.gds").is_file()

    # Put a folder where the GDS goes
    blocked = tmp_path / "blocked.gds"
    (blocked / "inside").mkdir(parents=True)
    with pytest.raises(OSError, match="cannot write") as raised:
        layout.write_gds(sheet, blocked)
    left = sorted(path.name for path in tmp_path.iterdir())
    print(f"{raised.value}; left in the folder: {left}")
    assert left == ["blocked.gds", "probe.gds"]


# Planted faults

@dataclass(frozen=True)
class Planted:
    netlist: str
    gds: Path


def plant(patch: str, folder: Path) -> Planted:
    """The working tree's src with a patch applied, built by its own diequad gmc-lpf."""
    # Copy the working tree rather than the tracked files, so that the copy holds every module make gmc_lpf imports
    copy = folder / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    done = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{patch}.patch")],
        cwd=copy, capture_output=True, text=True, timeout=60,
    )
    print(f"{patch}: {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr

    # Check that the copy's package is the one imported
    environ = {**os.environ, "PYTHONPATH": str(copy / "src")}
    where = subprocess.run([sys.executable, "-c", "import diequad.gmc.layout as m; print(m.__file__)"], env=environ, capture_output=True, text=True, timeout=60)
    assert where.returncode == 0, where.stderr
    assert Path(where.stdout.strip()).is_relative_to(copy), f"{where.stdout.strip()} was imported instead of the copy"

    # Build the planted schematic and layout
    out = folder / "out"
    built = subprocess.run([sys.executable, "-m", "diequad.cli", "gmc-lpf", "--out", str(out)], cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300)
    print("\n".join(line for line in built.stdout.splitlines() if line.startswith(("layout", "wrote"))))
    assert built.returncode == 0, built.stdout + built.stderr
    return Planted((out / f"{design.CELL}.spice").read_text(), out / f"{design.CELL}.gds")


def device_lines(netlist: str) -> list[str]:
    return [line for line in netlist.splitlines() if line.startswith("X")]


def test_damping_removed_patch(drawn: design.Design, placed: tuple[layout.Drawn, Path], tmp_path: Path) -> None:
    planted = plant("damping_removed", tmp_path)
    clean = device_lines(design.netlist(drawn))
    fault = device_lines(planted.netlist)
    removed = [line for line in clean if line not in fault]
    print("left out: " + "; ".join(removed))
    assert not [line for line in fault if line.startswith(("XN_DAMPING_P ", "XP_DAMPING_P "))]
    assert sorted(line.split()[0] for line in removed) == ["XN_DAMPING_P", "XP_DAMPING_P"]
    assert [line for line in fault if line not in clean] == []

    # Check the GDS has exactly the removed fingers fewer
    lost = schematic_fingers("\n".join(removed))
    before, after = drawn_fingers(placed[1]), drawn_fingers(planted.gds)
    for model in MODELS:
        print(f"{model}: {before[model]} gates clean, {after[model]} planted, {lost[model]} fingers removed")
        assert after[model] == before[model] - lost[model]
    assert after == schematic_fingers(planted.netlist)


def test_sense_gate_vss_patch(drawn: design.Design, placed: tuple[layout.Drawn, Path], tmp_path: Path) -> None:
    planted = plant("sense_gate_vss", tmp_path)
    clean = device_lines(design.netlist(drawn))
    fault = device_lines(planted.netlist)
    changed = [line for line in fault if line not in clean]
    print("changed: " + "; ".join(changed))
    assert len(changed) == 1 and changed[0].startswith("XP_AMP_SENSE AMP_MIRROR VSS AMP_TAIL VDD ")
    assert len(fault) == len(clean)

    # Check that the layout still draws every finger
    after = drawn_fingers(planted.gds)
    print(f"planted gates drawn {after}, clean {drawn_fingers(placed[1])}")
    assert after == schematic_fingers(planted.netlist) == drawn_fingers(placed[1])


def test_every_gmc_fault_names_a_patch() -> None:
    entries = tomllib.loads(CONFIG.read_text()).get("fault", [])
    print(f"{len(entries)} [[fault]] entries in {CONFIG.relative_to(ROOT)}")
    for entry in entries:
        print(f"  {entry.get('name')}: {entry.get('patch')}, fails {entry.get('fails')}")
        assert "patch" in entry, f"[[fault]] {entry.get('name')} names no patch"
        assert (ROOT / entry["patch"]).is_file(), f"{entry['patch']} does not exist"
    named = {Path(entry["patch"]).stem for entry in entries}
    missing = [patch for patch in GMC_FAULTS if patch not in named]
    assert not missing, f"{CONFIG.relative_to(ROOT)} has no [[fault]] for {', '.join(missing)}"
