# gmc_lpf LEF abstract and xschem symbol

from __future__ import annotations

import re
import shutil
import subprocess
from collections.abc import Callable
from pathlib import Path

import klayout.db as db
import pytest

from diequad import cli
from diequad import kit as kitmod
from diequad.gmc import design, layout
from diequad.ppf import gds
from diequad.ppf.geometry import Box
from diequad.ppf.layout import Pin
from diequad.views import lef, symbol, xschem
from test_lef import OPENROAD_READ, OUTLINE, SMALL, TECH_LEF, replaced
from test_symbol import RCFILE, library, pin_line, pins, swap_numbers, swap_positions

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
LEF_VIEW = VIEWS / "gmc_lpf.lef"
SYMBOL = VIEWS / "gmc_lpf.sym"
TESTBENCH = ROOT / "tests" / "cases" / "gmc_lpf_symbol_tb.sch"
NETS = xschem.testbench_nets(design.PORTS)

# Layer, direction and use that each port's pin shapes must have
EXPECTED_PINS = {
    ("IN_P", "INPUT", "SIGNAL", "Metal5"),
    ("IN_N", "INPUT", "SIGNAL", "Metal5"),
    ("OUT_P", "OUTPUT", "SIGNAL", "Metal4"),
    ("OUT_N", "OUTPUT", "SIGNAL", "Metal4"),
    ("VDD", "INOUT", "POWER", "TopMetal1"),
    ("VSS", "INOUT", "GROUND", "Metal1"),
    ("VSS", "INOUT", "GROUND", "Metal2"),
}


def openroad_read(view: Path, folder: Path) -> str:
    """What OpenROAD prints reading the kit's technology LEF and then view."""
    openroad = shutil.which("openroad")
    assert openroad is not None, "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"no technology LEF at {TECH_LEF}"
    assert view.is_file(), f"no LEF view at {view}"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read.tcl"
    script.write_text(OPENROAD_READ.format(tech=TECH_LEF, view=view))
    done = subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    print(log)
    assert done.returncode == 0, f"openroad exited {done.returncode}"
    assert "[ERROR" not in log and "[WARNING" not in log, f"openroad reported on {view.name}"
    return log


class Nets:
    """The nets of a GDS by connectivity over the metal stack, named by the labels on each metal."""

    def __init__(self, path: Path) -> None:
        self.layout = db.Layout()
        self.layout.read(str(path))
        [top] = self.layout.top_cells()
        self.top = top
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.metals = {}
        for name in layout.METAL_STACK:
            number, datatype = gds.LAYERS[name]
            metal = self.netlist.make_layer(self.layout.layer(number, datatype), name)
            labels = self.netlist.make_text_layer(self.layout.layer(number, gds.LABEL_DATATYPE), f"{name}_labels")
            self.netlist.connect(metal)
            self.netlist.connect(metal, labels)
            self.metals[name] = metal
        for lower, via in layout.VIA_BETWEEN.items():
            upper = layout.METAL_STACK[layout.METAL_STACK.index(lower) + 1]
            cut = self.netlist.make_layer(self.layout.layer(*gds.LAYERS[via]), via)
            self.netlist.connect(cut)
            self.netlist.connect(self.metals[lower], cut)
            self.netlist.connect(cut, self.metals[upper])
        self.netlist.extract_netlist()

    def fault(self, name: str, layer: str, box: db.Box) -> str | None:
        """Why a pin shape is not on drawn metal of its own net, or None."""
        drawn = db.Region(self.top.begin_shapes_rec(self.layout.layer(*gds.LAYERS[layer])))
        uncovered = db.Region(box) - drawn
        if not uncovered.is_empty():
            return f"{name} on {layer} at {box} leaves {uncovered.area() / 1e6:.6f} um2 off the drawn metal"
        net = self.netlist.probe_net(self.metals[layer], db.Point(box.center().x, box.center().y))
        found = None if net is None else net.expanded_name()
        if found != name:
            return f"{name} on {layer} at {box} lies on net {found}"
        return None


def openroad_pins(log: str) -> list[tuple[str, str, str, str, db.Box]]:
    found = []
    for line in log.splitlines():
        if line.startswith("pin "):
            _, name, direction, use, layer, *corners = line.split()
            x0, y0, x1, y1 = (int(value) for value in corners)
            found.append((name, direction, use, layer, db.Box(x0, y0, x1, y1)))
    return found


# LEF abstract

def test_gmc_lpf_writes_its_views(gmc_views: Path) -> None:
    written = sorted(path.name for path in gmc_views.iterdir())
    print(f"diequad gmc-lpf --out wrote {written}")
    assert written == ["gmc_lpf.gds", "gmc_lpf.lef", "gmc_lpf.spice", "gmc_lpf.sym"]


def test_committed_views_equal_the_fresh_ones(gmc_views: Path) -> None:
    for committed in (LEF_VIEW, SYMBOL):
        fresh = gmc_views / committed.name
        same = committed.read_text() == fresh.read_text()
        print(f"{committed.relative_to(ROOT)}: {len(committed.read_text().splitlines())} lines, equal to the fresh {committed.name}: {same}")
        assert same
    assert SYMBOL.read_text() == symbol.symbol_text(design.CELL, design.PORTS)


def test_openroad_reads_the_drawn_pins(gmc_views: Path, tmp_path: Path) -> None:
    view = gmc_views / "gmc_lpf.lef"
    log = openroad_read(view, tmp_path)

    # Compare the macro with the GDS, whose lower-left corner must be the origin
    macros = [line.split() for line in log.splitlines() if line.startswith("macro ")]
    assert len(macros) == 1, f"expected one macro, read {macros}"
    _, name, kind, width, height, _, obstructions = macros[0]
    nets = Nets(gmc_views / "gmc_lpf.gds")
    extent = nets.top.bbox()
    print(f"openroad read {name} as a {kind} of {int(width) / 1000} x {int(height) / 1000} um with {obstructions} obstructions; GDS extent {extent}")
    assert (name, kind) == ("gmc_lpf", "BLOCK")
    assert (extent.left, extent.bottom, extent.right, extent.top) == (0, 0, int(width), int(height))
    assert int(obstructions) > 0

    # Check every pin shape: its port, layer and use, the edge, and the net under it
    found = openroad_pins(log)
    assert {(pin[0], pin[1], pin[2], pin[3]) for pin in found} == EXPECTED_PINS
    assert [name for name in dict.fromkeys(pin[0] for pin in found)] == list(design.PORTS)
    for name, _, _, layer, box in found:
        at_edge = box.left == 0 or box.bottom == 0 or box.right == int(width) or box.top == int(height)
        fault = nets.fault(name, layer, box)
        print(f"pin {name:5} {layer:9} {box}: at the edge {at_edge}, {fault or 'on its own net'}")
        assert at_edge, f"{name} at {box} does not reach the edge"
        assert fault is None, fault


def test_pin_off_its_net_or_off_the_metal(gmc_views: Path) -> None:
    nets = Nets(gmc_views / "gmc_lpf.gds")
    pins = {pin.name: pin for pin in lef_pins(gmc_views / "gmc_lpf.lef") if pin.layer == "Metal4"}
    out_p, out_n = (dbu(pins[name].box) for name in ("OUT_P", "OUT_N"))
    assert nets.fault("OUT_P", "Metal4", out_p) is None

    # OUT_P's pin where OUT_N's is, then grown past its track by one grid step
    wrong = nets.fault("OUT_P", "Metal4", out_n)
    print(wrong)
    assert wrong is not None and "lies on net OUT_N" in wrong
    for grown in (db.Box(out_p.left, out_p.bottom - layout.GRID, out_p.right, out_p.top), db.Box(out_p.left, out_p.bottom, out_p.right + layout.GRID, out_p.top)):
        off = nets.fault("OUT_P", "Metal4", grown)
        print(off)
        assert off is not None and "off the drawn metal" in off


def dbu(box: Box) -> db.Box:
    return db.Box(round(box.x0 * lef.DBU), round(box.y0 * lef.DBU), round(box.x1 * lef.DBU), round(box.y1 * lef.DBU))


def lef_pins(path: Path) -> list[Pin]:
    """Pin shapes of a LEF written by diequad.views.lef."""
    found = []
    name = layer = direction = use = ""
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            name = words[1]
        elif words[:1] == ["DIRECTION"]:
            direction = words[1]
        elif words[:1] == ["USE"]:
            use = words[1]
        elif words[:1] == ["LAYER"] and name:
            layer = words[1]
        elif words[:1] == ["RECT"] and name:
            found.append(Pin(name, layer, Box(*(float(value) for value in words[1:5])), direction, use))
        elif line.startswith("  END ") and words[1] == name:
            name = ""
    return found


def test_lef_pins_read_back(gmc_views: Path) -> None:
    found = lef_pins(gmc_views / "gmc_lpf.lef")
    text = lef.lef_text(design.CELL, Box(0.0, 0.0, *size(gmc_views / "gmc_lpf.lef")), found, design.PORTS)
    print(f"{len(found)} pin shapes read from the fresh LEF and written again: equal {text == (gmc_views / 'gmc_lpf.lef').read_text()}")
    assert text == (gmc_views / "gmc_lpf.lef").read_text()


def size(path: Path) -> tuple[float, float]:
    words = next(line.split() for line in path.read_text().splitlines() if line.strip().startswith("SIZE"))
    return float(words[1]), float(words[3])


def test_garbled_or_missing_lef_fails_the_read_back(gmc_views: Path, tmp_path: Path) -> None:
    text = (gmc_views / "gmc_lpf.lef").read_text()
    cut = tmp_path / "cut" / "gmc_lpf.lef"
    cut.parent.mkdir()
    cut.write_text(text[: text.index("  PIN VDD")])
    with pytest.raises(AssertionError, match="openroad") as error:
        openroad_read(cut, tmp_path / "cut")
    print(f"LEF cut before PIN VDD: {str(error.value).splitlines()[0]}")
    with pytest.raises(AssertionError, match="no LEF view") as error:
        openroad_read(tmp_path / "absent.lef", tmp_path / "absent")
    print(f"missing LEF: {error.value}")


def test_lef_grid() -> None:
    # A pin on the 5 nm grid passes, one 1 nm off it fails, and so does an outline
    lef.lef_text("small", OUTLINE, replaced("I_P", Box(14.005, 8.0, 16.0, 10.0)))
    for pins, outline in ((replaced("I_P", Box(14.001, 8.0, 16.0, 10.0)), OUTLINE), (replaced("Q_N", Box(18.0, 7.999, 20.0, 10.0)), OUTLINE), (SMALL, Box(0.0, 0.0, 20.001, 10.0))):
        with pytest.raises(lef.LefError, match="off the 5 nm grid") as error:
            lef.lef_text("small", outline, pins)
        print(error.value)


def test_output_track_past_the_edge(gmc_sized: design.Design, kit: kitmod.Kit, monkeypatch: pytest.MonkeyPatch) -> None:
    # Let the widest via array reach exactly half the track, then one grid step past it
    original = layout.Router.reach

    def reach(extra: int) -> Callable[[layout.Router, layout.Terminal, int], int]:
        return lambda router, terminal, width: max(original(router, terminal, width), width // 2 + extra) if terminal.net.startswith("OUT_") else original(router, terminal, width)

    monkeypatch.setattr(layout.Router, "reach", reach(0))
    _, placed = layout.draw(gmc_sized, kit)
    print(f"end caps of half the track: outline {placed.outline}")
    monkeypatch.setattr(layout.Router, "reach", reach(layout.GRID))
    with pytest.raises(layout.LayoutError, match=r"the OUT_\w track ends at x = .*, not at the right edge") as error:
        layout.draw(gmc_sized, kit)
    print(f"one grid step longer: {error.value}")


# xschem symbol

def test_symbol_pins() -> None:
    found = pins(symbol.symbol_text(design.CELL, design.PORTS))
    for name, (x, y, direction, number, sim_number) in found.items():
        print(f"pin {name:<5} at ({x:g}, {y:g}) dir={direction} pinnumber={number} sim_pinnumber={sim_number}")
    assert list(found) == list(design.PORTS)
    assert [found[port][3:] for port in design.PORTS] == [(number, number) for number in range(1, 7)]
    assert {port: found[port][2] for port in design.PORTS} == {"IN_P": "in", "IN_N": "in", "OUT_P": "out", "OUT_N": "out", "VDD": "inout", "VSS": "inout"}

    # Place inputs left, outputs right, VDD above the body and VSS below it
    assert found["IN_P"][0] == found["IN_N"][0] < 0 < found["OUT_P"][0] == found["OUT_N"][0]
    assert found["VDD"][1] < found["IN_P"][1] < found["IN_N"][1] < found["VSS"][1]
    assert found["VDD"][1] < found["OUT_P"][1] < found["OUT_N"][1] < found["VSS"][1]
    assert found["VDD"][0] == found["VSS"][0] == 0
    assert all(x % 10 == 0 and y % 10 == 0 for x, y, *_ in found.values())

    # Name only the netlist in the include note, since gmc_lpf has no Verilog-A wrapper
    note = symbol.include_note(design.CELL)
    print(f"spice_sym_def: {note}")
    assert note == "* The top level must include the gmc_lpf netlist (build/gmc_lpf/gmc_lpf.spice)."
    assert xschem.failure(note) is None


def test_testbench(tmp_path: Path) -> None:
    nets = xschem.check_placement(TESTBENCH, RCFILE, tmp_path, NETS, design.CELL, ports=design.PORTS, symbol=SYMBOL)
    print(f"x1 of {TESTBENCH.name} connects, in port order:")
    for port, net in zip(design.PORTS, nets):
        print(f"  {port:<5} {net}")
    assert nets == ["in_p_net", "in_n_net", "out_p_net", "out_n_net", "vdd_net", "vss_net"]

    # Check the kit loads, and that gmc_lpf is only the note
    lines = xschem.read_netlist(tmp_path / xschem.NETLIST_NAME)
    loads = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("XC")}
    print(f"loads {loads}")
    assert loads == {"XC1": ["out_p_net", "vss_net", "cap_cmim"], "XC2": ["out_n_net", "vss_net", "cap_cmim"]}
    assert xschem.subcircuit_count(lines, design.CELL) == 0
    assert symbol.include_note(design.CELL) in lines
    assert xschem.symbol_path(lines, design.CELL) == SYMBOL


def test_check_symbol_command(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status = cli.main(["check-symbol", str(TESTBENCH), "--rcfile", str(RCFILE), "--work", str(tmp_path), "--symbol", str(SYMBOL)])
    printed = capsys.readouterr()
    print(printed.out)
    assert status == 0
    assert [line.split() for line in printed.out.splitlines()[1:]] == [[port, net] for port, net in zip(design.PORTS, NETS)]


def check_copy(tmp_path: Path, text: str, capsys: pytest.CaptureFixture[str]) -> tuple[int, str]:
    """diequad check-symbol on the testbench with a copy of the symbol in a library folder of its own."""
    rcfile = library(tmp_path / "library", None)
    copy = tmp_path / "library" / "gmc_lpf.sym"
    copy.write_text(text)
    capsys.readouterr()
    status = cli.main(["check-symbol", str(TESTBENCH), "--rcfile", str(rcfile), "--work", str(tmp_path / "check"), "--symbol", str(copy)])
    printed = capsys.readouterr()
    print(printed.err)
    assert printed.out == ""
    return status, printed.err


def test_check_symbol_on_an_equal_copy(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    rcfile = library(tmp_path / "library", None)
    copy = tmp_path / "library" / "gmc_lpf.sym"
    copy.write_text(SYMBOL.read_text())
    status = cli.main(["check-symbol", str(TESTBENCH), "--rcfile", str(rcfile), "--work", str(tmp_path / "check"), "--symbol", str(copy)])
    print(capsys.readouterr().out)
    assert status == 0


def test_check_symbol_with_a_pin_missing(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = SYMBOL.read_text()
    text = text.replace(pin_line(text, "OUT_N") + "\n", "")
    assert list(pins(text)) == ["IN_P", "IN_N", "OUT_P", "VDD", "VSS"]
    status, message = check_copy(tmp_path, text, capsys)
    assert status == 1
    assert "x1 connects in_p_net in_n_net out_p_net vdd_net vss_net, expected in_p_net in_n_net out_p_net out_n_net vdd_net vss_net" in message


@pytest.mark.parametrize(
    "change, first, second, reason",
    [
        (swap_positions, "OUT_P", "OUT_N", "x1 connects in_p_net in_n_net out_n_net out_p_net vdd_net vss_net"),
        (swap_numbers, "VDD", "VSS", "x1 connects in_p_net in_n_net out_p_net out_n_net vss_net vdd_net"),
    ],
    ids=["positions", "sim_pinnumber"],
)
def test_check_symbol_with_two_pins_swapped(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], change: Callable[[str, str, str], str], first: str, second: str, reason: str
) -> None:
    text = change(SYMBOL.read_text(), first, second)
    assert text != SYMBOL.read_text()
    status, message = check_copy(tmp_path, text, capsys)
    assert status == 1 and reason in message


def test_check_symbol_of_an_unknown_cell(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    other = tmp_path / "other_tb.sch"
    other.write_text(TESTBENCH.read_text().replace("C {gmc_lpf.sym}", "C {other.sym}"))
    status = cli.main(["check-symbol", str(other), "--rcfile", str(RCFILE), "--work", str(tmp_path / "check")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1 and "places other as x1" in printed.err and printed.out == ""


# Cell placed by a testbench

def test_placed_cell() -> None:
    for testbench, cell in ((TESTBENCH, "gmc_lpf"), (ROOT / "tests" / "cases" / "ppf3_symbol_tb.sch", "ppf3")):
        print(f"{testbench.name} places {xschem.placed_cell(testbench)} as x1")
        assert xschem.placed_cell(testbench) == cell


@pytest.mark.parametrize(
    "edit, reason",
    [
        (None, "does not exist"),
        (b"\xff\xfeC {\x00\x81\n", "cannot read the schematic"),
        (lambda text: text.replace("{name=x1}", "{name=x2}"), "places 0 components named x1"),
        (lambda text: text + "C {gmc_lpf.sym} 0 300 0 0 {name=x1}\n", "places 2 components named x1"),
        (lambda text: text.replace("C {gmc_lpf.sym} 0 0 0 0 {name=x1}", "C {gmc_lpf.sym} 0 0 0 {name=x1}"), "cannot read the component 'C {gmc_lpf.sym} 0 0 0 {name=x1}'"),
        (lambda text: text.replace("C {gmc_lpf.sym} 0 0 0 0 {name=x1}", "C {gmc_lpf.sym} 0 0 0 0 {name=x1"), "cannot read the component"),
        (lambda text: text.replace("C {gmc_lpf.sym}", "C {gmc_lpf.sch}"), "places gmc_lpf.sch, which is no .sym file"),
    ],
    ids=["missing", "binary", "no_x1", "two_x1", "three_numbers", "open_brace", "not_a_symbol"],
)
def test_placed_cell_refused(tmp_path: Path, edit: Callable[[str], str] | bytes | None, reason: str) -> None:
    path = tmp_path / "tb.sch"
    if isinstance(edit, bytes):
        path.write_bytes(edit)
    elif edit is not None:
        path.write_text(edit(TESTBENCH.read_text()))
    with pytest.raises(xschem.XschemError, match=re.escape(reason)) as error:
        xschem.placed_cell(path)
    print(f"placed cell: {error.value}")
