# LEF abstract of ppf3

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from diequad import spice
from diequad.ppf.geometry import Box
from diequad.ppf.layout import Pin
from diequad.views import lef

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "ppf3.lef"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# A 20 um x 10 um block with one pin of each kind at an edge
OUTLINE = Box(0.0, 0.0, 20.0, 10.0)
SMALL = (
    Pin("IN_P", "Metal5", Box(2.0, 0.0, 5.0, 2.0), "INPUT"),
    Pin("IN_N", "Metal5", Box(2.0, 8.0, 5.0, 10.0), "INPUT"),
    Pin("I_P", "TopMetal2", Box(14.0, 8.0, 16.0, 10.0), "OUTPUT"),
    Pin("I_N", "TopMetal2", Box(14.0, 0.0, 16.0, 2.0), "OUTPUT"),
    Pin("Q_P", "TopMetal2", Box(18.0, 0.0, 20.0, 2.0), "OUTPUT"),
    Pin("Q_N", "TopMetal2", Box(18.0, 8.0, 20.0, 10.0), "OUTPUT"),
    Pin("VSS", "Metal1", Box(0.0, 0.0, 1.5, 10.0), "INOUT", "GROUND"),
    Pin("VSS", "Metal1", Box(18.5, 0.0, 20.0, 10.0), "INOUT", "GROUND"),
)

OPENROAD_READ = """read_lef {tech}
read_lef {view}
foreach lib [[ord::get_db] getLibs] {{
  foreach master [$lib getMasters] {{
    puts "macro [$master getName] [$master getType] [$master getWidth] [$master getHeight] obstructions [llength [$master getObstructions]]"
    foreach term [$master getMTerms] {{
      foreach mpin [$term getMPins] {{
        foreach box [$mpin getGeometry] {{
          puts "pin [$term getName] [$term getIoType] [$term getSigType] [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }}
      }}
    }}
  }}
}}
"""


def replaced(name: str, box: Box) -> tuple[Pin, ...]:
    return tuple(Pin(pin.name, pin.layer, box, pin.direction, pin.use) if pin.name == name else pin for pin in SMALL)


def test_small_block_text() -> None:
    text = lef.lef_text("small", OUTLINE, SMALL)
    print(text)
    assert "  CLASS BLOCK ;" in text and "  SIZE 20.000 BY 10.000 ;" in text

    # Pins come in port order, VSS with both its rails
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == list(spice.PORTS)
    vss = text[text.index("  PIN VSS"):text.index("  END VSS")]
    assert "USE GROUND ;" in vss and vss.count("RECT ") == 2


def test_keep_out_leaves_only_the_pins() -> None:
    # Metal1: 200 um2 of outline less the two 15 um2 rails is 170 um2.
    # TopMetal2: 200 um2 less four 4 um2 pins is 184 um2. Metal3 holds no pin: 200 um2.
    expected = {"Metal1": 170.0, "TopMetal2": 184.0, "Metal3": 200.0}
    for layer, area in expected.items():
        boxes = lef.keep_out(OUTLINE, SMALL, layer)
        total = sum(box.width * box.height for box in boxes)
        print(f"{layer}: {len(boxes)} rectangles, {total:.3f} um2 kept out")
        assert total == pytest.approx(area, abs=1e-6)
        for box in boxes:
            for pin in SMALL:
                if pin.layer == layer:
                    overlap_x = min(box.x1, pin.box.x1) - max(box.x0, pin.box.x0)
                    overlap_y = min(box.y1, pin.box.y1) - max(box.y0, pin.box.y0)
                    assert overlap_x <= 1e-9 or overlap_y <= 1e-9, f"{box} covers pin {pin.name}"


def test_pin_on_the_edge_and_just_inside() -> None:
    # A pin that ends exactly on the top edge passes, one 5 nm short of it fails
    lef.lef_text("small", OUTLINE, replaced("I_P", Box(14.0, 8.0, 16.0, 10.0)))
    with pytest.raises(lef.LefError, match="does not reach the edge"):
        lef.lef_text("small", OUTLINE, replaced("I_P", Box(14.0, 8.0, 16.0, 9.995)))
    with pytest.raises(lef.LefError, match="does not reach the edge"):
        lef.lef_text("small", OUTLINE, replaced("I_P", Box(14.0, 8.0, 16.0, 10.005)))
    print("pin on the edge passes; 5 nm inside and 5 nm outside both fail")


@pytest.mark.parametrize(
    ("pins", "outline", "message"),
    [
        (tuple(pin for pin in SMALL if pin.name != "Q_N"), OUTLINE, "no pin shape for Q_N"),
        ((*SMALL, Pin("VDD", "Metal1", Box(5.0, 0.0, 6.0, 1.0), "INOUT", "POWER")), OUTLINE, "VDD, which are not its ports"),
        (tuple(Pin(pin.name, "TopVia2", pin.box, pin.direction) if pin.name == "I_N" else pin for pin in SMALL), OUTLINE, "no routing layer"),
        (SMALL, Box(-1.0, 0.0, 20.0, 10.0), "not at the origin"),
    ],
    ids=["missing pin", "extra pin", "pin on a via layer", "outline off the origin"],
)
def test_refused(pins: tuple[Pin, ...], outline: Box, message: str) -> None:
    with pytest.raises(lef.LefError, match=message) as error:
        lef.lef_text("small", outline, pins)
    print(error.value)


def test_openroad_reads_the_view(tmp_path: Path) -> None:
    # Read the committed view with the kit's technology LEF, as a top-level flow does
    openroad = shutil.which("openroad")
    assert openroad is not None, "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"no technology LEF at {TECH_LEF}"
    assert VIEW.is_file(), f"no LEF view at {VIEW}"
    script = tmp_path / "read.tcl"
    script.write_text(OPENROAD_READ.format(tech=TECH_LEF, view=VIEW))
    done = subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    print(log)
    assert done.returncode == 0
    assert "[ERROR" not in log and "[WARNING" not in log

    # Compare what OpenROAD holds with what the generator meant
    macros = [line.split() for line in log.splitlines() if line.startswith("macro ")]
    assert len(macros) == 1, f"expected one macro, read {macros}"
    _, name, kind, width, height, _, obstructions = macros[0]
    size = next(line.split() for line in VIEW.read_text().splitlines() if line.strip().startswith("SIZE"))
    assert (name, kind) == ("ppf3", "BLOCK")
    assert (int(width), int(height)) == (round(float(size[1]) * 1000), round(float(size[3]) * 1000))
    assert int(obstructions) > 0
    pins = [line.split() for line in log.splitlines() if line.startswith("pin ")]
    read = {(pin[1], pin[2], pin[3], pin[4]) for pin in pins}
    expected = {("IN_P", "INPUT", "SIGNAL", "Metal5"), ("IN_N", "INPUT", "SIGNAL", "Metal5"), ("VSS", "INOUT", "GROUND", "Metal1")}
    expected |= {(name, "OUTPUT", "SIGNAL", "TopMetal2") for name in ("I_P", "I_N", "Q_P", "Q_N")}
    assert read == expected

    # Every pin shape touches the outline
    for pin in pins:
        x0, y0, x1, y1 = (int(value) for value in pin[5:9])
        assert x0 == 0 or y0 == 0 or x1 == int(width) or y1 == int(height), f"{pin[1]} does not reach the edge"
    print(f"openroad read ppf3 as a {kind} of {int(width) / 1000} x {int(height) / 1000} um with {len(pins)} pin shapes")


def test_openroad_missing_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", "/nonexistent")
    assert shutil.which("openroad") is None
    with pytest.raises(AssertionError, match="openroad is not on PATH"):
        test_openroad_reads_the_view(Path("/nonexistent"))
    print("a machine without openroad fails the read-back test")
