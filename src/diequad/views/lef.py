# LEF abstract of a drawn block

from __future__ import annotations

from collections.abc import Sequence
from pathlib import Path

from diequad import spice
from diequad.ppf.geometry import Box
from diequad.ppf.layout import Pin

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DBU = 1000
GRID_NM = 5


class LefError(ValueError):
    pass


def number(value_um: float) -> str:
    return f"{round(value_um * DBU) / DBU:.3f}"


def on_grid(box: Box) -> bool:
    """Every corner on the kit's 5 nm manufacturing grid, to a thousandth of a nanometre."""
    steps = [value * DBU / GRID_NM for value in (box.x0, box.y0, box.x1, box.y1)]
    return all(abs(step - round(step)) < 1e-3 / GRID_NM for step in steps)


def rect(box: Box) -> str:
    return f"RECT {number(box.x0)} {number(box.y0)} {number(box.x1)} {number(box.y1)} ;"


def keep_out(outline: Box, pins: Sequence[Pin], layer: str) -> list[Box]:
    """The outline less this layer's pin shapes, as rectangles in a fixed order."""
    import klayout.db as db

    def scaled(box: Box) -> db.Box:
        return db.Box(round(box.x0 * DBU), round(box.y0 * DBU), round(box.x1 * DBU), round(box.y1 * DBU))

    region = db.Region(scaled(outline))
    for pin in pins:
        if pin.layer == layer:
            region -= db.Region(scaled(pin.box))
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"the {layer} obstruction holds a piece that is not a rectangle: {polygon}")
        box = polygon.bbox()
        boxes.append(Box(box.left / DBU, box.bottom / DBU, box.right / DBU, box.top / DBU))
    return sorted(boxes, key=lambda box: (box.y0, box.x0, box.y1, box.x1))


def lef_text(cell: str, outline: Box, pins: Sequence[Pin], ports: Sequence[str] = spice.PORTS) -> str:
    if (outline.x0, outline.y0) != (0.0, 0.0):
        raise LefError(f"the outline of {cell} starts at ({outline.x0}, {outline.y0}), not at the origin")
    if not on_grid(outline):
        raise LefError(f"the outline of {cell}, {outline}, is off the {GRID_NM} nm grid")
    names = {pin.name for pin in pins}
    missing = [port for port in ports if port not in names]
    if missing:
        raise LefError(f"{cell} has no pin shape for {', '.join(missing)}")
    extra = sorted(names - set(ports))
    if extra:
        raise LefError(f"{cell} has pin shapes for {', '.join(extra)}, which are not its ports")
    for pin in pins:
        if pin.layer not in ROUTING:
            raise LefError(f"pin {pin.name} is on {pin.layer}, which is no routing layer")
        if not on_grid(pin.box):
            raise LefError(f"pin {pin.name} at {pin.box} is off the {GRID_NM} nm grid")
        inside = outline.x0 <= pin.box.x0 and pin.box.x1 <= outline.x1 and outline.y0 <= pin.box.y0 and pin.box.y1 <= outline.y1
        edge = pin.box.x0 == outline.x0 or pin.box.x1 == outline.x1 or pin.box.y0 == outline.y0 or pin.box.y1 == outline.y1
        if not (inside and edge):
            raise LefError(f"pin {pin.name} at {pin.box} does not reach the edge of the outline from inside")

    lines = [
        f"# {cell} abstract, written by diequad.views.lef",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {number(outline.width)} BY {number(outline.height)} ;",
        "  SYMMETRY X Y ;",
    ]

    # Pins in port order
    for port in ports:
        shapes = [pin for pin in pins if pin.name == port]
        first = shapes[0]
        lines += [f"  PIN {port}", f"    DIRECTION {first.direction} ;", f"    USE {first.use} ;", "    PORT"]
        for layer in ROUTING:
            boxes = sorted((pin.box for pin in shapes if pin.layer == layer), key=lambda box: (box.y0, box.x0))
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {port}"]

    # Whole outline kept out on every routing layer, pins aside
    lines.append("  OBS")
    for layer in ROUTING:
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(box)}" for box in keep_out(outline, pins, layer)]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(path: Path, cell: str, outline: Box, pins: Sequence[Pin]) -> None:
    text = lef_text(cell, outline, pins)
    spice.write_text(path, text)
