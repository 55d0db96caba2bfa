# gm-C low-pass layout

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from diequad import kit as kitmod
from diequad.gmc import design, probe
from diequad.ppf import gds, geometry
from diequad.ppf.layout import Pin

# Coordinates are integer nanometres on the kit's 5 nm grid
UM = 1000
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "NWell": (31, 0),
    **gds.LAYERS,
}
METAL_STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIA_BETWEEN = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

# Sizes drawn, from the kit's rules with a margin
CUT = {"Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190, "TopVia1": 420, "TopVia2": 900}
CUT_PITCH = {"Via1": 480, "Via2": 480, "Via3": 480, "Via4": 480, "TopVia1": 900, "TopVia2": 2000}
PAD = {"Metal1": 290, "Metal2": 400, "Metal3": 400, "Metal4": 400, "Metal5": 620, "TopMetal1": 1640, "TopMetal2": 2000}
CONT = 160
WIRE = 360
TRACK_PITCH = 800
SPINE_PITCH = 1000
ENCLOSE = {"Metal1": 50, "Metal2": 50, "Metal3": 50, "Metal4": 50, "Metal5": 110, "TopMetal1": 510, "TopMetal2": 510}
SPACE = {"Metal1": 220, "Metal2": 240, "Metal3": 240, "Metal4": 240, "Metal5": 240, "TopMetal1": 1640}

# Device rows
RAIL = 1600
AXIS_RAIL = 5000
SOURCE_REACH = 300
GATE_GAP = 1000
MODULE_SPACE = 1000
ROW_SPACE = 1400
WELL_MARGIN = 310
TAP_L = {"ptap1": 600, "ntap1": 1000}
RAIL_STRAP_STEP = 8000

# Tracks keep well apart, because their coupling adds to the filter nodes
TRACK_SPACE = 700

# A MIM's top plate comes out through four TopVia1 cuts onto a Metal5 pad
TOP_PAD = 1540
TOP_TAB = 2180

# Wires wider than the default, for current or a low series resistance
NET_WIDTH = {"GATE_P": 2000, "GATE_N": 2000, "VDDF": 3000, "LOCK_IN": 1000, "LOCK_CM": 1000, "VDD": 2000, **{node: 1000 for node in ("N1_P", "N1_N", "OUT_P", "OUT_N")}}


class LayoutError(ValueError):
    pass


def snap(value: float) -> int:
    return int(round(value / GRID)) * GRID


def um(value: float) -> str:
    return f"{value / UM:.3f}u"


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self) -> int:
        return snap((self.y0 + self.y1) / 2)

    def grown(self, dx: int, dy: int | None = None) -> Box:
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx: int, dy: int) -> Box:
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def in_um(self) -> geometry.Box:
        return geometry.Box(self.x0 / UM, self.y0 / UM, self.x1 / UM, self.y1 / UM)


def centred(cx: int, cy: int, width: int, height: int) -> Box:
    return Box(snap(cx - width / 2), snap(cy - height / 2), snap(cx + width / 2), snap(cy + height / 2))


@dataclass
class Sheet:
    """Shapes, PCell instances and labels of the top cell, drawn into a klayout layout."""

    layout: Any
    top: Any
    shapes: dict[str, list[Box]] = field(default_factory=dict)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)
    cells: dict[tuple[str, tuple[tuple[str, str], ...]], Any] = field(default_factory=dict)

    def rect(self, layer: str, box: Box) -> Box:
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"an empty {layer} box {box}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.labels.append((layer, text, x, y))

    def move(self, dx: int, dy: int) -> None:
        """Shift every shape, label and placed PCell; the top cell holds only instances until write_gds."""
        import klayout.db as db

        self.shapes = {layer: [box.moved(dx, dy) for box in boxes] for layer, boxes in self.shapes.items()}
        self.labels = [(layer, text, x + dx, y + dy) for layer, text, x, y in self.labels]
        self.top.transform(db.Trans(dx, dy))

    def pcell(self, name: str, params: dict[str, Any]) -> Any:
        key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self.cells:
            with gds.kit_output_to_stderr():
                cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise kitmod.KitError(f"PCell {name} is missing from SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell: Any, x: int, y: int, rotate: int = 0) -> Any:
        import klayout.db as db

        trans = db.Trans(rotate, False, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def cut(self, via: str, cx: int, cy: int) -> None:
        self.rect(via, centred(cx, cy, CUT[via], CUT[via]))

    def cuts(self, via: str, area: Box) -> int:
        """Fill area with cuts on the via's pitch, centred; at least one."""
        size, pitch = CUT[via], CUT_PITCH[via]
        across = max(1, (area.width - size) // pitch + 1)
        up = max(1, (area.height - size) // pitch + 1)
        x0 = area.cx - (across - 1) * pitch // 2
        y0 = area.cy - (up - 1) * pitch // 2
        for i in range(across):
            for j in range(up):
                self.cut(via, snap(x0 + i * pitch), snap(y0 + j * pitch))
        return across * up

    def stack(self, cx: int, cy: int, bottom: str, top: str, width: int = 0, height: int = 0) -> None:
        """Vias from bottom to top metal at (cx, cy), with a pad on every metal between; cuts fill width by height."""
        low, high = METAL_STACK.index(bottom), METAL_STACK.index(top)
        if low >= high:
            raise LayoutError(f"no via stack from {bottom} up to {top}")
        for level in range(low, high + 1):
            metal = METAL_STACK[level]
            pad, margin = PAD[metal], ENCLOSE[metal]
            vias = ([VIA_BETWEEN[METAL_STACK[level - 1]]] if level > low else []) + ([VIA_BETWEEN[metal]] if level < high else [])
            least = max(CUT[via] for via in vias)
            self.rect(metal, centred(cx, cy, max(pad, max(width, least) + 2 * margin), max(pad, max(height, least) + 2 * margin)))
            if level < high:
                via = VIA_BETWEEN[metal]
                self.cuts(via, centred(cx, cy, max(CUT[via], width), max(CUT[via], height)))


def sparse_cuts(sheet: Sheet, via: str, area: Box, every: int = 4000) -> None:
    """Columns of cuts every few um along a rail, enough for its current and few nodes in an rc extraction."""
    size = CUT[via]
    along = area.width >= area.height
    length = area.width if along else area.height
    count = max(1, length // every)
    for index in range(count):
        middle = snap((area.x0 if along else area.y0) + (index + 0.5) * length / count)
        if along:
            sheet.cuts(via, Box(middle - size // 2, area.y0, middle + size // 2, area.y1))
        else:
            sheet.cuts(via, Box(area.x0, middle - size // 2, area.x1, middle + size // 2))


def new_sheet(cell_name: str, kit: kitmod.Kit) -> Sheet:
    import klayout.db as db

    gds.load_pcells(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return Sheet(layout, layout.create_cell(cell_name))


# Devices

@dataclass(frozen=True)
class Mos:
    """A placed multi-finger transistor: its diffusion, its metal columns from left to right and its gate fingers."""

    activ: Box
    columns: tuple[Box, ...]
    fingers: tuple[Box, ...]

    @property
    def sources(self) -> tuple[Box, ...]:
        return self.columns[0::2]

    @property
    def drains(self) -> tuple[Box, ...]:
        return self.columns[1::2]


def pcell_boxes(sheet: Sheet, cell: Any, layer: str) -> list[Box]:
    number, datatype = LAYERS[layer]
    index = sheet.layout.find_layer(number, datatype)
    if index is None:
        return []
    found = set()
    for shape in cell.each_shape(index):
        if shape.is_box() or shape.is_polygon():
            b = shape.bbox()
            found.add(Box(b.left, b.bottom, b.right, b.top))
    return sorted(found, key=lambda box: (box.x0, box.y0))


def place_mos(sheet: Sheet, model: str, w_nm: int, l_nm: int, fingers: int, x: int, y: int) -> Mos:
    """A kit transistor whose diffusion's lower left corner lands on (x, y)."""
    kind = "nmos" if model.endswith("nmos") else "pmos"
    cell = sheet.pcell(kind, {"model": model, "w": um(w_nm), "l": um(l_nm), "ng": fingers})
    activ = max(pcell_boxes(sheet, cell, "Activ"), key=lambda box: box.width * box.height)
    columns = [box for box in pcell_boxes(sheet, cell, "Metal1") if box.y0 == activ.y0 and box.y1 == activ.y1]
    fingers_drawn = [box for box in pcell_boxes(sheet, cell, "GatPoly")]
    if len(columns) != fingers + 1 or len(fingers_drawn) != fingers:
        raise LayoutError(f"the {kind} PCell of {fingers} fingers drew {len(columns)} columns and {len(fingers_drawn)} gates")
    sheet.place(cell, x - activ.x0, y - activ.y0)

    def moved(box: Box) -> Box:
        return Box(box.x0 - activ.x0 + x, box.y0 - activ.y0 + y, box.x1 - activ.x0 + x, box.y1 - activ.y0 + y)

    return Mos(moved(activ), tuple(moved(box) for box in columns), tuple(moved(box) for box in fingers_drawn))


def gate_bar(sheet: Sheet, mos: Mos, up: bool, x0: int | None = None, x1: int | None = None) -> Box:
    """Poly bar with contacts across the fingers' ends, and the M1 strip on it; returns the strip."""
    edge = mos.activ.y1 if up else mos.activ.y0
    sign = 1 if up else -1

    def band(near: int, far: int) -> tuple[int, int]:
        a, b = edge + sign * near, edge + sign * far
        return min(a, b), max(a, b)

    left = min(box.cx for box in mos.fingers) - 160
    right = max(box.cx for box in mos.fingers) + 160
    py0, py1 = band(100, 500)
    sheet.rect("GatPoly", Box(left, py0, right, py1))
    cy0, cy1 = band(240, 400)
    for finger in mos.fingers:
        sheet.rect("Cont", Box(finger.cx - CONT // 2, cy0, finger.cx + CONT // 2, cy1))
    my0, my1 = band(220, 460)
    return sheet.rect("Metal1", Box(min(left, x0 if x0 is not None else left), my0, max(right, x1 if x1 is not None else right), my1))


def column_pads(sheet: Sheet, columns: Iterable[Box], cy: int) -> None:
    """Via1 on each column at cy, with the column widened to enclose it."""
    for column in columns:
        sheet.rect("Metal1", centred(column.cx, cy, 210, 290))
        sheet.cut("Via1", column.cx, cy)


def strap(sheet: Sheet, mos: Mos, columns: Sequence[Box], fraction: float, x0: int | None = None, x1: int | None = None) -> Box:
    """M2 strap across the device at a fraction of its height, tied to the given columns."""
    cy = snap(mos.activ.y0 + fraction * mos.activ.height)
    column_pads(sheet, columns, cy)
    left = min(box.x0 for box in columns) - 100
    right = max(box.x1 for box in columns) + 100
    return sheet.rect("Metal2", Box(min(left, x0 if x0 is not None else left), cy - 200, max(right, x1 if x1 is not None else right), cy + 200))


def reach_rail(sheet: Sheet, columns: Iterable[Box], rail_edge: int) -> None:
    """Extend the columns to the rail's edge."""
    for column in columns:
        if rail_edge < column.y0:
            sheet.rect("Metal1", Box(column.x0, rail_edge, column.x1, column.y0))
        elif rail_edge > column.y1:
            sheet.rect("Metal1", Box(column.x0, column.y1, column.x1, rail_edge))


# Routing

@dataclass(frozen=True)
class Terminal:
    """Where a net leaves a device: a point on base metal, from which a vertical rises on Metal3 (or runs on Metal5)."""

    net: str
    x: int
    y: int
    base: str
    group: str
    cuts: int = 1
    rows: int = 0

    @property
    def cut_rows(self) -> int:
        return self.rows or self.cuts


@dataclass
class Group:
    """The terminals of one net in one row, joined by one horizontal track inside the row's band."""

    net: str
    name: str
    band: tuple[int, int]
    terminals: list[Terminal] = field(default_factory=list)
    track: Box | None = None


@dataclass
class Router:
    groups: dict[tuple[str, str], Group] = field(default_factory=dict)
    bands: dict[str, tuple[int, int]] = field(default_factory=dict)
    spines: dict[str, int] = field(default_factory=dict)
    blocked: list[tuple[str, Box]] = field(default_factory=list)
    wires: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)

    def wire(self, sheet: Sheet, net: str, layer: str, box: Box) -> Box:
        """A routed wire, kept by net for the wiring estimate."""
        self.wires.setdefault(net, []).append((layer, box))
        return sheet.rect(layer, box)

    def band(self, name: str, low: int, high: int) -> None:
        self.bands[name] = (low, high)

    def add(self, terminal: Terminal) -> None:
        key = (terminal.net, terminal.group)
        if key not in self.groups:
            if terminal.group not in self.bands:
                raise LayoutError(f"no band {terminal.group} for {terminal.net}")
            self.groups[key] = Group(terminal.net, terminal.group, self.bands[terminal.group])
        self.groups[key].terminals.append(terminal)

    def block(self, net: str, box: Box) -> None:
        """An M4 shape that tracks of other nets must keep clear of."""
        self.blocked.append((net, box))

    def free(self, net: str, box: Box, taken: Sequence[tuple[str, Box]]) -> bool:
        """Tracks keep apart from every other shape on Metal4, of their own net too, so that no two via arrays meet.

        A filter node keeps farther from the others, because that coupling adds to the node.
        """
        for other, shape in taken:
            space = TRACK_SPACE if net in design.NODES or other in design.NODES else SPACE["Metal4"]
            room = box.grown(space)
            if room.x0 < shape.x1 and shape.x0 < room.x1 and room.y0 < shape.y1 and shape.y0 < room.y1:
                return False
        return True

    def route(self, sheet: Sheet) -> None:
        # Nets in more than one group need a spine
        counts: dict[str, int] = {}
        for group in self.groups.values():
            counts[group.net] = counts.get(group.net, 0) + 1
        missing = sorted(net for net, count in counts.items() if count > 1 and net not in self.spines)
        if missing:
            raise LayoutError(f"nets {', '.join(missing)} span several rows but have no spine")

        # Place tracks, widest span first, each at the free height nearest its terminals' middle
        taken = list(self.blocked)
        order = sorted(self.groups.values(), key=lambda group: -self.span(group)[1] + self.span(group)[0])
        for group in order:
            x0, x1 = self.span(group)
            width = NET_WIDTH.get(group.net, WIRE)
            low, high = group.band
            middle = sum(terminal.y for terminal in group.terminals) / len(group.terminals)
            candidates = sorted(range(low + width // 2, high - width // 2 + 1, 100), key=lambda y: (abs(y - middle), abs(y)))
            for y in candidates:
                end = max(width // 2, max(self.reach(terminal, width) for terminal in group.terminals))
                box = Box(min(x0 - end, x1 - 400), y - width // 2, max(x1 + end, x0 + 400), y + width // 2)
                if self.free(group.net, box, taken):
                    break
            else:
                raise LayoutError(f"no room for the {group.net} track in band {group.name}")
            group.track = self.wire(sheet, group.net, "Metal4", box)
            taken.append((group.net, box))

        # Verticals from terminals to their tracks
        for group in self.groups.values():
            assert group.track is not None
            y = group.track.cy
            width = NET_WIDTH.get(group.net, WIRE)
            for terminal in group.terminals:
                self.vertical(sheet, terminal, y, width)

        # Spines on Metal5 across the rows
        for net, x in self.spines.items():
            tracks = [group.track for group in self.groups.values() if group.net == net and group.track is not None]
            if not tracks:
                continue
            width = NET_WIDTH.get(net, WIRE)
            y0 = min(track.cy for track in tracks)
            y1 = max(max(track.cy for track in tracks), y0 + 400)
            self.wire(sheet, net, "Metal5", Box(x - width // 2, y0 - width // 2, x + width // 2, y1 + width // 2))
            for track in tracks:
                sheet.cuts("Via4", centred(x, track.cy, width, track.height))

    def reach(self, terminal: Terminal, width: int) -> int:
        """Half the widest via array that lands on a track, with its end cap."""
        if terminal.base == "Metal5":
            return max(WIRE, min(width, 2000)) // 2 + 60
        return (terminal.cuts * CUT_PITCH["Via3"] - (CUT_PITCH["Via3"] - CUT["Via3"])) // 2 + 60

    def span(self, group: Group) -> tuple[int, int]:
        xs = [terminal.x for terminal in group.terminals]
        if group.net in self.spines:
            xs.append(self.spines[group.net])
        return min(xs), max(xs)

    def vertical(self, sheet: Sheet, terminal: Terminal, y: int, width: int) -> None:
        x = terminal.x
        if terminal.base == "Metal4":
            return
        if terminal.base == "Metal5":
            wide = max(WIRE, min(width, 2000))
            self.wire(sheet, terminal.net, "Metal5", Box(x - wide // 2, min(y, terminal.y) - wide // 2, x + wide // 2, max(y, terminal.y) + wide // 2))
            sheet.cuts("Via4", centred(x, y, wide - 100, min(width, wide) - 100))
            return
        area = terminal.cuts * CUT_PITCH["Via2"] - (CUT_PITCH["Via2"] - CUT["Via2"])
        height = terminal.cut_rows * CUT_PITCH["Via2"] - (CUT_PITCH["Via2"] - CUT["Via2"])
        wide = max(WIRE, area + 100)
        if terminal.base != "Metal3":
            sheet.stack(x, terminal.y, terminal.base, "Metal3", area, height)
        self.wire(sheet, terminal.net, "Metal3", Box(x - wide // 2, min(y, terminal.y) - wide // 2, x + wide // 2, max(y, terminal.y) + wide // 2))
        sheet.cuts("Via3", centred(x, y, area, min(area, width - 100)))


# Devices read from the schematic

@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple[str, ...]
    model: str
    w_nm: int
    l_nm: int
    fingers: int


def schematic_devices(drawn: design.Design) -> dict[str, Device]:
    """Every device of the schematic by name, so that the layout draws exactly its sizes."""
    found = {}
    for group in design.groups(drawn):
        for line in group.lines:
            words = line.split()
            name = words[0][1:]
            try:
                params = dict(word.split("=") for word in words if "=" in word)
                nets = tuple(word for word in words[1:] if "=" not in word)
                model = nets[-1]
                w = snap(float(params["w"].removesuffix("u")) * UM)
                l = snap(float(params["l"].removesuffix("u")) * UM)
                count = int(params.get("ng", "1"))
            except (KeyError, ValueError, IndexError) as error:
                raise LayoutError(f"cannot read the sizes of {name} from {line!r}") from error
            found[name] = Device(name, nets[:-1], model, w, l, count)
    return found


# Floorplan

PASS_PARTS = 10
DECAP_PARTS = 10
INPUT_ROW = 22000
BENDS = 19
BEND_SPACE_UM = 0.18
RING = 2000
FRAME = 6000
PIN_DEPTH = 2000
STACK_X = 4000
LOOP_X = 8000

LOOP_PMOS = ("P_BIAS", "P_MIRROR_REFERENCE", "P_MIRROR_REPLICA", "P_MIRROR_SINK", "P_AMP_TAIL", "P_AMP_SENSE", "P_AMP_REFERENCE", "P_AMP_LOAD")
LOOP_NMOS = ("N_SINK_DIODE", "N_SINK", "N_AMP_DIODE", "N_AMP_MIRROR", "N_AMP_STAGE2")
FILTER_COLUMNS: tuple[tuple[str | None, str | None], ...] = (
    ("REPLICA", "LOCK_CM"),
    ("INPUT_BIAS", None),
    *((f"{role}_P", f"{role}_N") for role in ("IN", "FEEDBACK", "DAMPING", "CM1_DIODE", "CM1_CROSS", "FORWARD", "CM2_DIODE", "CM2_CROSS")),
)

# Spines left to right: nets of the loop alone, the tuned supply, then nets that reach the filter
CHANNEL_NETS = ("VSS", "BIAS_P", "BIAS_N", "AMP_MIRROR", "AMP_OUT", "AMP_ZERO", "PASS_GATE", "VDDF", "LOCK_CM", "LOCK_OUT", "LOCK_IN", "INPUT_BIAS", "GATE_N", "GATE_P")

# Inner nets that the benches probe, labelled on their tracks
PROBED = ("PASS_GATE", "LOCK_OUT", "LOCK_CM", "N1_P", "N1_N", "GATE_P", "GATE_N")


@dataclass(frozen=True)
class Drawn:
    """What was drawn: the outline, each net's horizontal tracks and the ports' pin shapes in um."""

    outline: Box
    tracks: dict[str, tuple[Box, ...]]
    wires: dict[str, tuple[tuple[str, Box], ...]]
    pins: tuple[Pin, ...] = ()

    def wiring_farad(self, net: str) -> float:
        """Area and fringe capacitance to the substrate of a net's routed wires, with Magic's nominal terms."""
        return wiring_farad(self.wires.get(net, ()))

    def wiring(self) -> design.Wiring:
        return design.Wiring.of({node: self.wiring_farad(node) for node in design.NODES})


def wiring_farad(wires: Iterable[tuple[str, Box]]) -> float:
    """Each layer's wires merged, then its area and perimeter times the layer's terms."""
    import klayout.db as db

    regions: dict[str, Any] = {}
    for layer, box in wires:
        if layer not in kitmod.AREA_F_UM2:
            raise LayoutError(f"no capacitance terms for {layer}, which is not a routing metal")
        regions.setdefault(layer, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    total = 0.0
    for layer, region in regions.items():
        merged = region.merged()
        total += kitmod.AREA_F_UM2[layer] * merged.area() / UM**2 + kitmod.FRINGE_F_UM[layer] * merged.perimeter() / UM
    return total


def parts(device: Device, count: int) -> list[Device]:
    """A wide device as count equal PCells in parallel, which LVS merges."""
    if device.fingers % count:
        raise LayoutError(f"{device.name} has {device.fingers} fingers, which do not split into {count} equal parts")
    each = device.fingers // count
    return [Device(device.name, device.nets, device.model, device.w_nm // count, device.l_nm, each) for _ in range(count)]


class Block:
    """The whole gmc_lpf, drawn from the schematic's devices."""

    def __init__(self, drawn: design.Design, sheet: Sheet) -> None:
        self.drawn = drawn
        self.sheet = sheet
        self.devices = schematic_devices(drawn)
        self.used: set[str] = set()
        self.router = Router()
        self.vss_rails: list[Box] = []
        self.vdd_rails: list[Box] = []
        self.extent = Box(0, 0, 0, 0)
        self.rows = 0
        self.last_row = (Box(0, 0, 1, 1), "")
        self.pins: list[tuple[str, str, Box, str, str]] = []

    def device(self, name: str) -> Device:
        if name not in self.devices:
            raise LayoutError(f"the schematic has no device {name}")
        if name in self.used:
            raise LayoutError(f"{name} is drawn twice")
        self.used.add(name)
        return self.devices[name]

    def grow(self, box: Box) -> None:
        self.extent = self.extent.union(box)

    def band(self, low: int, high: int, prefix: str = "row") -> str:
        self.rows += 1
        name = f"{prefix}{self.rows}"
        self.router.band(name, low, high)
        return name

    def activ_width(self, device: Device) -> int:
        kind = "nmos" if device.model.endswith("nmos") else "pmos"
        cell = self.sheet.pcell(kind, {"model": device.model, "w": um(device.w_nm), "l": um(device.l_nm), "ng": device.fingers})
        return max(box.width for box in pcell_boxes(self.sheet, cell, "Activ"))

    def rail(self, box: Box, net: str) -> None:
        """A supply rail on Metal1 and Metal2 over a tap of its own kind."""
        sheet = self.sheet
        sheet.rect("Metal1", box)
        sheet.rect("Metal2", box)
        sparse_cuts(sheet, "Via1", box.grown(-150))
        kind = "ntap1" if net in ("VDD", "VDDF") else "ptap1"
        length = TAP_L[kind]
        tap = sheet.pcell(kind, {"w": um(box.width - 600), "l": um(length)})
        sheet.place(tap, box.x0 + 300, box.cy - length // 2)
        (self.vss_rails if net == "VSS" else self.vdd_rails).append(box)

    # Filter

    def filter_rows(self, x0: int) -> int:
        """Both sides of the filter from x0, mirrored about the axis; returns the right edge."""
        names = [name for pair in FILTER_COLUMNS for name in pair if name is not None]
        wp = max(self.known(f"P_{name}").w_nm // self.known(f"P_{name}").fingers for name in names)
        wn = max(self.known(f"N_{name}").w_nm // self.known(f"N_{name}").fingers for name in names)
        pmos_y = AXIS_RAIL // 2 + SOURCE_REACH
        nmos_y = pmos_y + wp + GATE_GAP
        rail_y = nmos_y + wn + SOURCE_REACH
        bands = {1: self.band(200, rail_y - 200), -1: self.band(-(rail_y - 200), -200)}
        self.filter_bands = bands

        # Groups column by column, both sides alike
        x = x0
        self.column_x: dict[str, int] = {}
        for upper, lower in FILTER_COLUMNS:
            width = max(self.group_width(name) for name in (upper, lower) if name is not None)
            for name, side in ((upper, 1), (lower, -1)):
                if name is not None:
                    self.column_x[name] = x
                    self.inverter(name, x, width, side, bands[side], (pmos_y, nmos_y, rail_y))
            x += width + MODULE_SPACE
        right = x - MODULE_SPACE

        # One well at VDDF for every filter PMOS, the tuned supply on the axis, VSS outside
        self.sheet.rect("NWell", Box(x0 - 1500, -(pmos_y + wp + WELL_MARGIN), right + 1500, pmos_y + wp + WELL_MARGIN))
        axis = Box(x0 - 1000, -AXIS_RAIL // 2, right + 1000, AXIS_RAIL // 2)
        self.rail(axis, "VDDF")
        self.axis = axis
        self.filter_vss = [Box(x0 - 1000, rail_y, right + 1000, rail_y + RAIL), Box(x0 - 1000, -rail_y - RAIL, right + 1000, -rail_y)]
        for box in self.filter_vss:
            self.rail(box, "VSS")
            self.strap_rail(box, right - 1000)
        self.grow(Box(x0, -rail_y - RAIL, right, rail_y + RAIL))
        return right + 1000

    def strap_rail(self, rail: Box, last: int) -> None:
        """TopMetal2 along a filter VSS rail, so that the replica at the rail's far end sits as near ground as the filter."""
        sheet = self.sheet
        xs = list(range(rail.x0 + 1500, last + 1, RAIL_STRAP_STEP))
        sheet.rect("TopMetal2", Box(xs[0] - 1200, rail.cy - 1200, xs[-1] + 1200, rail.cy + 1200))
        for x in xs:
            sheet.stack(x, rail.cy, "Metal2", "TopMetal2", 670, 670)

    def group_width(self, name: str) -> int:
        return max(self.activ_width(self.known(f"N_{name}")), self.activ_width(self.known(f"P_{name}")), 3000)

    def known(self, name: str) -> Device:
        if name not in self.devices:
            raise LayoutError(f"the schematic has no device {name}")
        return self.devices[name]

    def inverter(self, name: str, x0: int, width: int, side: int, band: str, rows: tuple[int, int, int]) -> None:
        """One inverter group beside the axis: PMOS next to the VDDF rail, NMOS outside."""
        pmos_y, nmos_y, rail_y = rows
        n, p = self.device(f"N_{name}"), self.device(f"P_{name}")
        out, gate = n.nets[0], n.nets[1]
        if (p.nets[0], p.nets[1]) != (out, gate):
            raise LayoutError(f"{name}: its NMOS and PMOS are not one inverter")
        sheet = self.sheet
        wn, wp = n.w_nm // n.fingers, p.w_nm // p.fingers
        middle = x0 + width // 2

        def at(low: int, height: int) -> int:
            return low if side > 0 else -low - height

        pm = place_mos(sheet, p.model, p.w_nm, p.l_nm, p.fingers, snap(middle - self.activ_width(p) / 2), at(pmos_y, wp))
        nm = place_mos(sheet, n.model, n.w_nm, n.l_nm, n.fingers, snap(middle - self.activ_width(n) / 2), at(nmos_y, wn))

        # Sources to the rails
        reach_rail(sheet, pm.sources, side * (pmos_y - SOURCE_REACH))
        reach_rail(sheet, nm.sources, side * rail_y)

        # Shared gate between the two
        near = pm.activ.y1 if side > 0 else nm.activ.y1
        far = nm.activ.y0 if side > 0 else pm.activ.y0
        left = min(box.x0 for box in pm.fingers + nm.fingers)
        right = max(box.x1 for box in pm.fingers + nm.fingers)
        sheet.rect("GatPoly", Box(left, near + 100, right, far - 100))
        sheet.rect("Metal1", Box(min(left, x0), near + 220, max(right, x0 + width), far - 220))
        gate_y = snap((near + far) / 2)
        for x in range(left + 150, right - 150 - CONT + 1, 500):
            sheet.rect("Cont", Box(x, gate_y - CONT // 2, x + CONT, gate_y + CONT // 2))

        # Drain straps and the terminals
        for mos in (pm, nm):
            strap(sheet, mos, mos.drains, 0.5, x0, x0 + width)
        for fraction in (0.15, 0.85):
            x = snap(x0 + fraction * width)
            for mos in (pm, nm):
                self.router.add(Terminal(out, x, mos.activ.cy, "Metal2", band, 2))
        for fraction in (0.3, 0.43, 0.57, 0.7) if width > 8000 else (0.35, 0.65) if width > 6000 else (0.5,):
            self.router.add(Terminal(gate, snap(x0 + fraction * width), gate_y, "Metal1", band, 2, 1))

    # Supply loop

    def mos_row(self, devices: Sequence[Device], x0: int, rail_edge: int, up: bool, rail_net: str, extra: int = 0, prefix: str = "row") -> int:
        """Single transistors on one rail; up puts them above it. Returns the row's far edge."""
        sheet = self.sheet
        sign = 1 if up else -1
        tallest = max(device.w_nm // device.fingers for device in devices)
        far = rail_edge + sign * (SOURCE_REACH + tallest + 500 + extra)
        rail_box = Box(x0 - 1000, rail_edge - RAIL, x0, rail_edge) if up else Box(x0 - 1000, rail_edge, x0, rail_edge + RAIL)
        band = self.band(min(rail_box.y0, far) + 200, max(rail_box.y1, far) - 200, prefix)
        x = x0
        for device in devices:
            x = self.single(device, x, rail_edge, up, rail_net, band) + MODULE_SPACE
        right = x - MODULE_SPACE
        rail_box = Box(x0 - 1000, rail_box.y0, right + 1000, rail_box.y1)
        self.rail(rail_box, rail_net)
        self.last_row = (rail_box, band)
        self.grow(Box(x0, min(rail_box.y0, far), right, max(rail_box.y1, far)))
        return far

    def single(self, device: Device, x0: int, rail_edge: int, up: bool, rail_net: str, band: str) -> int:
        sheet = self.sheet
        drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
        wide = NET_WIDTH.get(drain, WIRE) > WIRE
        activ = self.activ_width(device)
        slots = [("G", gate)]
        if drain != rail_net:
            slots += [("D", drain)] * (max(2, activ // 3000 + 1) - 1 if wide else 1)
        if source != rail_net:
            slots.append(("S", source))
        width = max(activ + 400, len(slots) * TRACK_PITCH * 5 // 4 + 400)
        finger = device.w_nm // device.fingers
        y = rail_edge + SOURCE_REACH if up else rail_edge - SOURCE_REACH - finger
        mos = place_mos(sheet, device.model, device.w_nm, device.l_nm, device.fingers, snap(x0 + (width - activ) / 2), y)

        # Rails, straps and the gate bar
        if source == rail_net:
            reach_rail(sheet, mos.sources, rail_edge)
        if drain == rail_net:
            reach_rail(sheet, mos.drains, rail_edge)
        left, right = x0 + 100, x0 + width - 100
        gate_strip = gate_bar(sheet, mos, up, left, right)
        straps = {}
        both = drain != rail_net and source != rail_net
        if drain != rail_net:
            straps["D"] = strap(sheet, mos, mos.drains, (0.7 if up else 0.3) if both else 0.5, left, right)
        if source != rail_net:
            straps["S"] = strap(sheet, mos, mos.sources, (0.3 if up else 0.7) if both else 0.5, left, right)

        # Terminals spread over the module
        step = (width - 400) / len(slots)
        for index, (role, net) in enumerate(slots):
            x = snap(x0 + 200 + (index + 0.5) * step)
            if role == "G":
                self.router.add(Terminal(net, x, gate_strip.cy, "Metal1", band))
            else:
                self.router.add(Terminal(net, x, straps[role].cy, "Metal2", band, 2 if wide else 1))
        return x0 + width

    # Resistors and capacitors

    def rppd(self, w: int, length: int, x: int, y: int) -> tuple[Box, Box]:
        """A straight rppd lying along x from (x, y); returns its left and right heads."""
        cell = self.sheet.pcell("rppd", {"w": um(w), "l": um(length), "b": 0})
        self.sheet.place(cell, x + length, y, rotate=1)
        heads = []
        for box in pcell_boxes(self.sheet, cell, "Metal1"):
            heads.append(Box(x + length - box.y1, y + box.x0, x + length - box.y0, y + box.x1))
        heads.sort(key=lambda box: box.x0)
        if len(heads) != 2:
            raise LayoutError(f"the rppd PCell drew {len(heads)} heads")
        return heads[0], heads[1]

    def bent(self, w: int, length: int, x: int, y: int) -> tuple[Box, Box]:
        """A bent rppd lying along x, its outline's lower left corner at (x, y); returns its lower and upper heads."""
        form = probe.Probe(w / UM, length / UM, probe.BentForm(BENDS, BEND_SPACE_UM), probe.ChainForm(1))
        cell = self.sheet.pcell("rppd", probe.rppd_params(w / UM, form.stripe_um(), BENDS, BEND_SPACE_UM))
        outline = cell.bbox()
        dx, dy = x + outline.top, y - outline.left
        self.sheet.place(cell, dx, dy, rotate=1)
        heads = [Box(dx - box.y1, dy + box.x0, dx - box.y0, dy + box.x1) for box in pcell_boxes(self.sheet, cell, "Metal1")]
        if len(heads) != 2:
            raise LayoutError(f"the bent rppd PCell drew {len(heads)} heads")
        heads.sort(key=lambda box: box.y0)
        self.grow(Box(x, y, x + outline.height(), y + outline.width()))
        return heads[0], heads[1]

    def cmim(self, side: int, x: int, y: int, top_net: str, bottom_net: str | None, band: str, tab_y: int | None = None) -> Box:
        """A MIM with its lower left corner at (x, y); the top plate is brought out to Metal5 on the right. Returns the bottom plate."""
        sheet = self.sheet
        cell = sheet.pcell("cmim", {"w": um(side), "l": um(side)})
        sheet.place(cell, x, y)
        plate = Box(x - 600, y - 600, x + side + 600, y + side + 600)
        cy = y + side // 2 if tab_y is None else tab_y
        pad_x = plate.x1 + 400 + max(TOP_PAD, 2000) // 2
        sheet.rect("TopMetal1", Box(x + side - 1000, cy - TOP_TAB // 2, pad_x + TOP_TAB // 2, cy + TOP_TAB // 2))
        sheet.rect("Metal5", centred(pad_x, cy, TOP_PAD, TOP_PAD))
        sheet.cuts("TopVia1", centred(pad_x, cy, TOP_PAD - 220, TOP_PAD - 220))
        self.router.add(Terminal(top_net, pad_x, cy, "Metal5", band))
        if bottom_net is not None:
            self.router.add(Terminal(bottom_net, x + side // 2, y + side // 2, "Metal5", band))
        self.grow(Box(plate.x0, plate.y0, pad_x + PAD["TopMetal1"] // 2, plate.y1))
        return plate

    # Whole block

    def draw(self) -> Drawn:
        sheet = self.sheet
        d = self.devices
        reach = SOURCE_REACH

        # Pass device rows, centred on the axis, and the loop's PMOS row above them
        passes = parts(self.device("P_PASS"), PASS_PARTS)
        per_row = 2
        pass_rows = [passes[index:index + per_row] for index in range(0, len(passes), per_row)]
        pass_height = RAIL + reach + passes[0].w_nm // passes[0].fingers + 500
        pmos = [self.device(name) for name in LOOP_PMOS]
        pmos_extra = 2400
        pmos_height = RAIL + reach + max(device.w_nm // device.fingers for device in pmos) + 500 + pmos_extra
        stack_top = (len(pass_rows) * pass_height + (len(pass_rows) - 1) * ROW_SPACE) // 2 + ROW_SPACE + pmos_height
        top = snap(stack_top)
        far = self.mos_row(pmos, LOOP_X, top - RAIL, False, "VDD", pmos_extra)
        well_top = top
        for row in pass_rows:
            far = self.mos_row(row, LOOP_X, far - ROW_SPACE - RAIL, False, "VDD", prefix="pass")
        well_bottom = far + 500 - WELL_MARGIN
        loop_right = self.extent.x1
        sheet.rect("NWell", Box(LOOP_X - 1500, well_bottom, loop_right + 1500, well_top + 300))

        # Decoupling and the loop's NMOS row below
        decaps = parts(self.device("N_DECAP"), DECAP_PARTS)
        decap_rows = [decaps[index:index + 5] for index in range(0, len(decaps), 5)]
        bottom = far
        for row in decap_rows:
            height = reach + row[0].w_nm // row[0].fingers + 500
            rail_edge = bottom - ROW_SPACE - height
            self.mos_row(row, LOOP_X, rail_edge, True, "VSS")
            bottom = rail_edge - RAIL
        nmos = [self.device(name) for name in LOOP_NMOS]
        nmos_extra = 1600
        rail_edge = bottom - ROW_SPACE - (reach + max(device.w_nm // device.fingers for device in nmos) + 500 + nmos_extra)
        self.mos_row(nmos, LOOP_X, rail_edge, True, "VSS", nmos_extra)
        vss_rail, vss_band = self.last_row
        bottom = rail_edge - RAIL

        # Gate capacitor below, its bottom plate down onto a VSS rail
        gate_cap = self.device("C_PASS_GATE")
        caps_top = bottom - ROW_SPACE - 600
        band = self.band(caps_top - gate_cap.w_nm + 1000, caps_top - 1000)
        plate = self.cmim(gate_cap.w_nm, LOOP_X, caps_top - gate_cap.w_nm, gate_cap.nets[0], None, band)
        rail_box = Box(LOOP_X - 1000, plate.y0 - 1500 - RAIL, loop_right + 1000, plate.y0 - 1500)
        self.rail(rail_box, "VSS")
        tab_x = plate.cx
        sheet.rect("Metal5", Box(tab_x - 1000, rail_box.cy - 600, tab_x + 1000, plate.y0 + 100))
        sheet.stack(tab_x, rail_box.cy, "Metal2", "Metal5", 1000, 1000)
        self.router.block("VSS", centred(tab_x, rail_box.cy, 1100, 1100))
        bottom = rail_box.y0

        # Resistors of the loop above the PMOS row, on a VSS rail
        bias, reference, zero = self.device("R_BIAS"), self.device("R_REFERENCE"), self.device("R_ZERO")
        rail_box = Box(LOOP_X - 1000, top + ROW_SPACE, loop_right + 1000, top + ROW_SPACE + RAIL)
        self.rail(rail_box, "VSS")
        res_y = rail_box.y1 + 1500
        row_top = res_y + max(reference.w_nm, bias.w_nm) + 4000
        band = self.band(rail_box.y0 + 300, row_top - 200)
        x = LOOP_X
        for device in (bias, zero, reference):
            left, right = self.rppd(device.w_nm, device.l_nm, x, res_y)
            a, b = device.nets[0], device.nets[1]
            cuts = 3 if device is reference else 1
            self.router.add(Terminal(a, left.cx, left.cy, "Metal1", band, cuts))
            if b == "VSS":
                sheet.rect("Metal1", Box(right.x0, rail_box.y1 - 100, right.x1, right.y1))
            else:
                self.router.add(Terminal(b, right.cx, right.cy, "Metal1", band, cuts))
            x = right.x1 + 3000
        self.grow(Box(LOOP_X, rail_box.y0, x, row_top))

        # Miller capacitor on top
        miller = self.device("C_MILLER")
        caps_y = row_top + ROW_SPACE + 600
        band = self.band(caps_y + 1000, caps_y + miller.w_nm - 1000)
        self.cmim(miller.w_nm, LOOP_X, caps_y, miller.nets[0], miller.nets[1], band)
        top = caps_y + miller.w_nm + 600

        # Input coupling and bias at equal distance from the axis
        reach_in = max(top, -bottom) + ROW_SPACE
        self.inputs(reach_in)

        # Channel of spines, then the filter
        x = loop_right + 3000
        for net in CHANNEL_NETS:
            half = NET_WIDTH.get(net, WIRE) // 2
            x += half
            self.router.spines[net] = x
            x += half + SPINE_PITCH - WIRE
        filter_x = x + 2000
        filter_right = self.filter_rows(filter_x)

        # VSS reaches the channel on the NMOS row's rail, for a gate of the loop tied to VSS
        vss_x = self.router.spines["VSS"]
        joint = Box(vss_rail.x1 - 100, vss_rail.y0, vss_x + 1000, vss_rail.y1)
        sheet.rect("Metal1", joint)
        sheet.rect("Metal2", joint)
        self.router.add(Terminal("VSS", vss_x, vss_rail.cy, "Metal2", vss_band))

        # Tuned supply from the pass rows' spine down onto the axis rail
        vddf_x = self.router.spines["VDDF"]
        joint = Box(vddf_x - 2000, -AXIS_RAIL // 2, self.axis.x0, AXIS_RAIL // 2)
        sheet.rect("Metal1", joint)
        sheet.rect("Metal2", joint)
        nearest = min(self.router.bands, key=lambda name: abs(sum(self.router.bands[name]) / 2) if name.startswith("pass") else math.inf)
        self.router.add(Terminal("VDDF", vddf_x, 0, "Metal2", nearest, 4))

        # Cross-coupled nets meet across the axis beside their groups
        for net, column in (("N1_P", "CM1_CROSS_P"), ("N1_N", "CM1_CROSS_P"), ("OUT_P", "FORWARD_P"), ("OUT_N", "FORWARD_P")):
            offset = (NET_WIDTH.get(net, WIRE) + SPACE["Metal5"] + 400) // 2
            self.router.spines[net] = self.column_x[column] + (-offset if net.endswith("_P") else offset)

        # Outputs leave on the right edge. The terminal is set back by half the track
        # width, because the track's end cap would otherwise stick out of the outline.
        edge = reach_in + INPUT_ROW + ROW_SPACE + RING + 3000
        outer = Box(0, -edge, filter_right + 3000 + RING, edge)
        for net, side in (("OUT_P", 1), ("OUT_N", -1)):
            y = side * (AXIS_RAIL // 2 + 4000)
            self.router.add(Terminal(net, outer.x1 - NET_WIDTH[net] // 2, y, "Metal4", self.filter_bands[side]))

        # Route, then the rings and the labels
        self.router.route(sheet)
        self.rings(outer)
        for net, side in (("OUT_P", 1), ("OUT_N", -1)):
            track = self.track(net, self.filter_bands[side])
            if track.x1 != outer.x1:
                raise LayoutError(f"the {net} track ends at x = {um(track.x1)}, not at the right edge {um(outer.x1)}")
            sheet.label("Metal4", net, outer.x1 - 500, track.cy)
            self.pins.append((net, "Metal4", Box(outer.x1 - PIN_DEPTH, track.y0, outer.x1, track.y1), "OUTPUT", "SIGNAL"))
        for net in PROBED:
            groups = [group for group in self.router.groups.values() if group.net == net and group.track is not None]
            longest = max(groups, key=lambda group: group.track.width if group.track else 0)
            assert longest.track is not None
            sheet.label("Metal4", net, longest.track.cx, longest.track.cy)
        sheet.label("Metal2", "VDDF", self.axis.cx, 0)

        unused = sorted(set(d) - self.used)
        if unused:
            raise LayoutError(f"the layout leaves out {', '.join(unused)}")

        # Lower-left corner of the outline at the origin, as the LEF has it
        dx, dy = -outer.x0, -outer.y0
        sheet.move(dx, dy)
        tracks: dict[str, list[Box]] = {}
        for group in self.router.groups.values():
            if group.track is not None:
                tracks.setdefault(group.net, []).append(group.track.moved(dx, dy))
        wires = {net: tuple((layer, box.moved(dx, dy)) for layer, box in found) for net, found in self.router.wires.items()}
        pins = tuple(Pin(name, layer, box.moved(dx, dy).in_um(), direction, use) for name, layer, box, direction, use in self.pins)
        return Drawn(outer.moved(dx, dy), {net: tuple(boxes) for net, boxes in tracks.items()}, wires, pins)

    def track(self, net: str, band: str) -> Box:
        group = self.router.groups[(net, band)]
        assert group.track is not None
        return group.track

    def inputs(self, reach_in: int) -> None:
        """Coupling MIM and bias rppd of each input, mirrored about the axis."""
        sheet = self.sheet
        for side_name, sign in (("P", 1), ("N", -1)):
            cap = self.device(f"C_IN_{side_name}")
            resistor = self.device(f"R_IN_{side_name}")
            gate, port = cap.nets[0], cap.nets[1]
            height = INPUT_ROW
            low = reach_in if sign > 0 else -reach_in - height
            band = self.band(low + 500, low + height - 500)
            cap_y = low + (height - cap.w_nm) // 2
            plate = self.cmim(cap.w_nm, LOOP_X, cap_y, gate, None, band)
            x = plate.x1 + 400 + TOP_PAD + TOP_TAB + 2000
            first, second = self.bent(resistor.w_nm, resistor.l_nm, x, low + 2000)
            for net, head in zip(resistor.nets[:2], (first, second) if sign > 0 else (second, first)):
                self.router.add(Terminal(net, head.cx, head.cy, "Metal1", band))

            # Input port on Metal5 out to the left edge
            strip = Box(0, plate.cy - 1000, plate.x0 + 1000, plate.cy + 1000)
            sheet.rect("Metal5", strip)
            sheet.label("Metal5", port, 1000, plate.cy)
            self.pins.append((port, "Metal5", Box(strip.x0, strip.y0, strip.x0 + PIN_DEPTH, strip.y1), "INPUT", "SIGNAL"))

    def rings(self, outer: Box) -> None:
        """VSS ring over a p tap at the edge, VDD frame on TopMetal1 above it, and the rails joined to them."""
        sheet = self.sheet
        inner = outer.grown(-RING)
        for side in frame_sides(outer, inner):
            sheet.rect("Metal1", side)
            sheet.rect("Metal2", side)
            self.pins += [("VSS", metal, side, "INOUT", "GROUND") for metal in ("Metal1", "Metal2")]
            tap = side.grown(-300)
            cell = sheet.pcell("ptap1", {"w": um(tap.width), "l": um(tap.height)})
            sheet.place(cell, tap.x0, tap.y0)
            sparse_cuts(sheet, "Via1", side.grown(-400))
        sheet.label("Metal1", "VSS", outer.x1 - RING // 2, 0)

        # Loop rails to the left side of the ring, filter rails to the right side
        for rail in self.vss_rails:
            if rail in self.filter_vss:
                joint = Box(rail.x1 - 100, rail.y0, inner.x1 + 100, rail.y1)
            else:
                joint = Box(inner.x0 - 100, rail.y0, rail.x0 + 100, rail.y1)
            sheet.rect("Metal1", joint)
            sheet.rect("Metal2", joint)

        # VDD frame and its stacks from the loop's rails
        inside = Box(outer.x0 + FRAME, outer.y0 + 3000, outer.x1 - 3000, outer.y1 - 3000)
        for side in frame_sides(outer, inside):
            sheet.rect("TopMetal1", side)
            self.pins.append(("VDD", "TopMetal1", side, "INOUT", "POWER"))
        sheet.label("TopMetal1", "VDD", outer.x0 + FRAME // 2, 0)
        for rail in self.vdd_rails:
            if rail is self.axis or rail.x0 > self.axis.x0 - 2000:
                continue
            joint = Box(STACK_X - 1000, rail.y0, rail.x0 + 100, rail.y1)
            sheet.rect("Metal1", joint)
            sheet.rect("Metal2", joint)
            sheet.stack(STACK_X, rail.cy, "Metal2", "TopMetal1", 1400, rail.height - 400)


def frame_sides(outer: Box, inner: Box) -> tuple[Box, ...]:
    """The four sides of the frame between outer and inner: bottom and top across the whole width, then left and right."""
    return (
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    )


def draw(drawn: design.Design, kit: kitmod.Kit, cell: str = design.CELL) -> tuple[Sheet, Drawn]:
    sheet = new_sheet(cell, kit)
    block = Block(drawn, sheet)
    return sheet, block.draw()


def write_gds(sheet: Sheet, path: Path) -> None:
    """Merge each layer's shapes, add the labels and write through a partial file."""
    import klayout.db as db

    layout, top = sheet.layout, sheet.top
    for layer, boxes in sheet.shapes.items():
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        number, datatype = LAYERS[layer]
        top.shapes(layout.layer(number, datatype)).insert(region.merged())
    for layer, text, x, y in sheet.labels:
        number, _ = LAYERS[layer]
        top.shapes(layout.layer(number, gds.LABEL_DATATYPE)).insert(db.Text(text, db.Trans(x, y)))
    write_layout(layout, path)


def write_layout(layout: Any, path: Path) -> None:
    """Write a KLayout layout through a partial file, so a failed write leaves no GDS behind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name("partial-" + path.name)
    try:
        with gds.kit_output_to_stderr():
            layout.write(str(partial))
        partial.replace(path)
    except (RuntimeError, OSError) as error:
        if partial.is_file():
            partial.unlink()
        raise OSError(f"cannot write {path}: {error}") from error


def draw_group(drawn: design.Design, name: str, kit: kitmod.Kit, cell: str) -> Sheet:
    """One inverter group of the P side as the block draws it, on its own rails, for a probe."""
    sheet = new_sheet(cell, kit)
    block = Block(drawn, sheet)
    n, p = block.devices[f"N_{name}"], block.devices[f"P_{name}"]
    wp, wn = p.w_nm // p.fingers, n.w_nm // n.fingers
    pmos_y = AXIS_RAIL // 2 + SOURCE_REACH
    nmos_y = pmos_y + wp + GATE_GAP
    rail_y = nmos_y + wn + SOURCE_REACH
    band = block.band(pmos_y + 200, rail_y + RAIL - 200)
    width = block.group_width(name)
    x0 = 2000
    block.inverter(name, x0, width, 1, band, (pmos_y, nmos_y, rail_y))
    right = x0 + width
    sheet.rect("NWell", Box(x0 - 1500, -AXIS_RAIL // 2 - 1000, right + 1500, pmos_y + wp + WELL_MARGIN))
    block.rail(Box(x0 - 1000, -AXIS_RAIL // 2, right + 1000, AXIS_RAIL // 2), "VDDF")
    block.rail(Box(x0 - 1000, rail_y, right + 1000, rail_y + RAIL), "VSS")
    block.router.route(sheet)
    out, gate = n.nets[0], n.nets[1]
    for net in (out, gate):
        track = block.track(net, band)
        sheet.label("Metal4", net, track.cx, track.cy)
    sheet.label("Metal2", "VDDF", x0, 0)
    sheet.label("Metal2", "VSS", x0, rail_y + RAIL // 2)
    return sheet
