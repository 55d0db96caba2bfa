# ppf3 castle-wall layout

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass, replace

from diequad import kit
from diequad.ppf.design import DrawnStage, PpfDesign
from diequad.ppf.geometry import Box, Device, Drawing, Label
from diequad.ppf.unit import (
    MIM_M5_MARGIN_UM,
    PATH_UM,
    TOPVIA1_M5_ENCLOSURE_UM,
    TOPVIA1_PITCH_UM,
    TOPVIA1_TM1_ENCLOSURE_UM,
    TOPVIA1_UM,
    VIA_ENCLOSURE_UM,
    VIA_PITCH_UM,
    VIA_UM,
    WIRE_UM,
    ResistorUnit,
    cuts,
)

POSITIONS = ("BL", "BR", "TR", "TL")
LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
LOWER_VIAS = ("Via1", "Via2", "Via3", "Via4")

# Floorplan
GAP_UM = 8.0
TAB_UM = 4.0
FEED_UM = 3.0
TRACK_UM = 3.0
CHANNEL_CLEAR_UM = 4.5
TRACK_PITCH_UM = 6.0
RING_UM = 1.5
RING_CLEAR_UM = 2.5
STRAP_UM = 3.0
CROSSBAR_UM = 2.0
INPUT_OFFSET_UM = 5.0
OUTPUT_UM = 2.0
OUTPUT_STACK_UM = 4.0
PIN_DEPTH_UM = 2.0

# TopVia2 rules
TOPVIA2_UM = 0.9
TOPVIA2_PITCH_UM = 0.9 + 1.06
TOPVIA2_ENCLOSURE_UM = 0.5
TOPMETAL1_SPACE_UM = 1.64
LANDING_CLEAR_UM = TOPMETAL1_SPACE_UM - MIM_M5_MARGIN_UM + 0.06


def via_array(drawing: Drawing, layer: str, area: Box, size: float, pitch: float, enclosure: float) -> int:
    nx = cuts(area.width, size, pitch, enclosure)
    ny = cuts(area.height, size, pitch, enclosure)
    if nx < 1 or ny < 1:
        raise ValueError(f"{layer} does not fit in {area}")
    # Cut boxes keep their exact size: only the start of the array is snapped
    x_start = kit.snap(area.cx - ((nx - 1) * pitch + size) / 2)
    y_start = kit.snap(area.cy - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x_start + i * pitch
            y = y_start + j * pitch
            drawing.add(layer, Box(x, y, x + size, y + size))
    return nx * ny


def lower_stack(drawing: Drawing, area: Box) -> None:
    """Metal1 to Metal5 pads with full Via1..Via4 arrays."""
    for metal in LOWER_METALS:
        drawing.add(metal, area)
    for via in LOWER_VIAS:
        via_array(drawing, via, area, VIA_UM, VIA_PITCH_UM, VIA_ENCLOSURE_UM)


def topvia1_stack(drawing: Drawing, area: Box) -> int:
    drawing.add("Metal5", area)
    drawing.add("TopMetal1", area)
    enclosure = max(TOPVIA1_M5_ENCLOSURE_UM, TOPVIA1_TM1_ENCLOSURE_UM)
    return via_array(drawing, "TopVia1", area, TOPVIA1_UM, TOPVIA1_PITCH_UM, enclosure)


def topvia2_stack(drawing: Drawing, area: Box) -> int:
    drawing.add("TopMetal1", area)
    drawing.add("TopMetal2", area)
    return via_array(drawing, "TopVia2", area, TOPVIA2_UM, TOPVIA2_PITCH_UM, TOPVIA2_ENCLOSURE_UM)


@dataclass(frozen=True)
class Wire:
    layer: str
    length_um: float
    width_um: float


@dataclass(frozen=True)
class Route:
    """A link as drawn, with the wires and cut arrays that its current passes in turn."""

    drawing: Drawing
    wires: tuple[Wire, ...]
    cuts: tuple[tuple[str, int], ...]

    @property
    def ohm(self) -> float:
        wires = sum(kit.SHEET_OHM[wire.layer] * wire.length_um / wire.width_um for wire in self.wires)
        return wires + sum(kit.CUT_OHM[layer] / count for layer, count in self.cuts)

    @property
    def farad(self) -> float:
        return wiring_farad(self.drawing)


def wiring_farad(drawing: Drawing) -> float:
    """Capacitance to the substrate of one net's own metal, with Magic's area and
    perimeter terms. Area over a lower metal of the same net is shielded; every
    layer's perimeter counts."""
    import klayout.db as db

    unknown = {layer for layer, _ in drawing.shapes} - set(kit.METALS) - set(kit.CUT_OHM)
    if unknown:
        raise ValueError(f"no capacitance terms for {', '.join(sorted(unknown))}")

    def region(layer: str) -> db.Region:
        found = db.Region()
        for name, box in drawing.shapes:
            if name == layer:
                found.insert(db.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(0.001))
        return found.merged()

    farad = 0.0
    below = db.Region()
    for layer in kit.METALS:
        shapes = region(layer)
        if shapes.is_empty():
            continue
        exposed = shapes - below
        farad += kit.AREA_F_UM2[layer] * exposed.area() * 1e-6 + kit.FRINGE_F_UM[layer] * shapes.perimeter() * 1e-3
        below = (below + shapes).merged()
    return farad


@dataclass(frozen=True)
class QuadFrame:
    """Sizes of one stage's quad; caps sit in the corners, resistors in the arms."""

    stage: DrawnStage

    @property
    def side(self) -> float:
        return self.stage.cap_side_um + 2 * MIM_M5_MARGIN_UM

    @property
    def half_gap(self) -> float:
        return self.stage.unit.half + PATH_UM

    @property
    def reach(self) -> float:
        return self.half_gap + self.side

    def cap_box(self, position: str) -> Box:
        g, s = self.half_gap, self.side
        x0 = g if position in ("BR", "TR") else -g - s
        y0 = g if position in ("TR", "TL") else -g - s
        return Box(x0, y0, x0 + s, y0 + s)


# Arm between two ring-adjacent corners, and the direction current flows through it
ARMS = {("BL", "BR"): "+x", ("BR", "TR"): "+y", ("TR", "TL"): "-x", ("TL", "BL"): "-y"}


def arm_centre(frame: QuadFrame, flow: str) -> tuple[float, float]:
    mid = frame.half_gap + frame.side / 2
    return {"+x": (0.0, -mid), "+y": (mid, 0.0), "-x": (0.0, mid), "-y": (-mid, 0.0)}[flow]


def draw_unit(drawing: Drawing, frame: QuadFrame, flow: str) -> tuple[Drawing, Drawing]:
    """One resistor in its arm: stacks, the input wire from the cap before it, and the
    R-C node wire onto the top plate of the cap after it. Returns the metal of its
    input side and of its R-C node side."""
    unit: ResistorUnit = frame.stage.unit
    xc, yc = arm_centre(frame, flow)
    t, y0, g = unit.half, unit.strip_inner, frame.half_gap
    mid = (y0 + t) / 2
    top_pad = Box(xc - t, yc + y0, xc + t, yc + t)
    bottom_pad = Box(xc - t, yc - t, xc + t, yc - y0)
    input_on_top = flow in ("+x", "-y")
    a_pad, b_pad = (top_pad, bottom_pad) if input_on_top else (bottom_pad, top_pad)
    input_side, node_side = Drawing(), Drawing()
    lower_stack(input_side, a_pad)
    lower_stack(node_side, b_pad)
    topvia1_stack(node_side, b_pad)

    # Wires reach 0.5 um into the Metal5 box of the cap before, and past the
    # Metal5 margin onto the top plate of the cap after.
    into_m5 = 0.5
    onto_tm1 = MIM_M5_MARGIN_UM + 0.55 + 0.5
    half_w = WIRE_UM / 2
    if flow == "+x":
        a_wire = Box(xc - g - into_m5, yc + mid - half_w, xc - t, yc + mid + half_w)
        b_wire = Box(xc + t, yc - mid - half_w, xc + g + onto_tm1, yc - mid + half_w)
    elif flow == "-x":
        a_wire = Box(xc + t, yc - mid - half_w, xc + g + into_m5, yc - mid + half_w)
        b_wire = Box(xc - g - onto_tm1, yc + mid - half_w, xc - t, yc + mid + half_w)
    elif flow == "-y":
        a_wire = Box(xc - mid - half_w, yc + t, xc - mid + half_w, yc + g + into_m5)
        b_wire = Box(xc + mid - half_w, yc - g - onto_tm1, xc + mid + half_w, yc - t)
    else:
        a_wire = Box(xc + mid - half_w, yc - g - into_m5, xc + mid + half_w, yc - t)
        b_wire = Box(xc - mid - half_w, yc + t, xc - mid + half_w, yc + g + onto_tm1)
    input_side.add("Metal5", a_wire)
    node_side.add("TopMetal1", b_wire)
    drawing.extend(input_side)
    drawing.extend(node_side)

    w, length = unit.w, unit.l
    params = (("w", f"{w:.3f}u"), ("l", f"{length:.3f}u"), ("b", "0"))
    drawing.devices.append(Device("rppd", params, xc - w / 2, yc - length / 2, w / 2))
    return input_side, node_side


@dataclass
class Quad:
    frame: QuadFrame
    offset: int
    mirrored: bool
    x: float
    drawing: Drawing
    y: float = 0.0

    def position(self, index: int) -> str:
        local = POSITIONS[(index + self.offset) % 4]
        if not self.mirrored:
            return local
        return {"BL": "BR", "BR": "BL", "TR": "TL", "TL": "TR"}[local]

    def cap_box(self, index: int) -> Box:
        return self.frame.cap_box(self.position(index)).moved(self.x, self.y)

    @property
    def box(self) -> Box:
        r = self.frame.reach
        return Box(self.x - r, self.y - r, self.x + r, self.y + r)


def build_quad(stage: DrawnStage, offset: int, mirrored: bool, x: float) -> Quad:
    frame = QuadFrame(stage)
    drawing = Drawing()
    for index in range(4):
        position = POSITIONS[(index + offset) % 4]
        before = POSITIONS[(index + offset - 1) % 4]
        draw_unit(drawing, frame, ARMS[(before, position)])
        box = frame.cap_box(position)
        side = stage.cap_side_um
        params = (("w", f"{side:.3f}u"), ("l", f"{side:.3f}u"))
        drawing.devices.append(Device("cmim", params, box.x0 + MIM_M5_MARGIN_UM, box.y0 + MIM_M5_MARGIN_UM, side / 2))
    if mirrored:
        drawing = drawing.mirrored()
    return Quad(frame, offset, mirrored, x, drawing.moved(x, 0.0))


def top_plate(box: Box) -> Box:
    """The part of a cap's Metal5 box that its TopMetal1 plate always covers."""
    return box.grown(-(MIM_M5_MARGIN_UM + 0.55))


def landing(drawing: Drawing, cap: Box, side: str, at: float, width: float) -> tuple[Box, int]:
    """Metal5 tab on a cap's bottom plate with TopVia1 up to a TopMetal1 pad.
    Returns the pad, which keeps TopMetal1 spacing from the cap's own top plate
    wherever the PCell puts that plate's edge inside the MIM, and its cut count."""
    clear = -LANDING_CLEAR_UM
    if side == "left":
        tab = Box(cap.x0 - TAB_UM, at - width / 2, cap.x0 + 0.5, at + width / 2)
        pad = Box(cap.x0 - TAB_UM, tab.y0, cap.x0 + clear, tab.y1)
    elif side == "right":
        tab = Box(cap.x1 - 0.5, at - width / 2, cap.x1 + TAB_UM, at + width / 2)
        pad = Box(cap.x1 - clear, tab.y0, cap.x1 + TAB_UM, tab.y1)
    elif side == "top":
        tab = Box(at - width / 2, cap.y1 - 0.5, at + width / 2, cap.y1 + TAB_UM)
        pad = Box(tab.x0, cap.y1 - clear, tab.x1, cap.y1 + TAB_UM)
    else:
        tab = Box(at - width / 2, cap.y0 - TAB_UM, at + width / 2, cap.y0 + 0.5)
        pad = Box(tab.x0, cap.y0 - TAB_UM, tab.x1, cap.y0 + clear)
    drawing.add("Metal5", tab)
    return pad, topvia1_stack(drawing, pad)


def straight_link(drawing: Drawing, source: Box, target: Box) -> Route:
    """Top plate of a right-column cap across the gap to the left side of the next quad's cap."""
    route = Drawing()
    y = target.cy
    plate = top_plate(source)
    pad, cuts = landing(route, target, "left", y, FEED_UM + 1.0)
    route.add("TopMetal1", Box(plate.x1 - 0.5, y - FEED_UM / 2, pad.x1, y + FEED_UM / 2))
    drawing.extend(route)
    wires = (Wire("TopMetal1", pad.cx - plate.x1, FEED_UM), Wire("Metal5", target.x0 - pad.cx, FEED_UM + 1.0))
    return Route(route, wires, (("TopVia1", cuts),))


def outer_link(drawing: Drawing, source: Box, target: Box, track_y: float, upper: bool) -> Route:
    """Top plate of a left-column cap round the outside to the next quad's far cap.
    upper=True runs on TopMetal1 at the outer track; otherwise on TopMetal2."""
    route = Drawing()
    up = track_y > 0
    sign = 1.0 if up else -1.0
    half = TRACK_UM / 2
    plate = top_plate(source)
    edge = plate.y1 - 0.5 if up else plate.y0 + 0.5
    x_source, x_target = source.cx, target.cx
    pad, landing_cuts = landing(route, target, "top" if up else "bottom", x_target, TRACK_UM + 1.0)
    pad_edge = pad.y1 if up else pad.y0
    route.add("TopMetal1", Box.span(x_source - half, edge, x_source + half, track_y + sign * half))

    # Current path: up the riser, along the track, down onto the landing, into the plate
    rise = Wire("TopMetal1", abs(track_y - (plate.y1 if up else plate.y0)), TRACK_UM)
    along = abs(x_target - x_source)
    drop = Wire("TopMetal1", abs(track_y - pad.cy), TRACK_UM)
    into = Wire("Metal5", abs(pad.cy - (target.y1 if up else target.y0)), TRACK_UM + 1.0)
    if upper:
        route.add("TopMetal1", Box.span(x_source - half, track_y - half, x_target + half, track_y + half))
        route.add("TopMetal1", Box.span(x_target - half, track_y + sign * half, x_target + half, pad_edge - sign * 0.5))
        drawing.extend(route)
        return Route(route, (rise, Wire("TopMetal1", along, TRACK_UM), drop, into), (("TopVia1", landing_cuts),))
    size = TRACK_UM + 0.2
    stacks = []
    for x in (x_source, x_target):
        stacks.append(topvia2_stack(route, Box(x - size / 2, track_y - size / 2, x + size / 2, track_y + size / 2)))
    route.add("TopMetal2", Box.span(x_source - half, track_y - half, x_target + half, track_y + half))
    route.add("TopMetal1", Box.span(x_target - half, track_y, x_target + half, pad_edge - sign * 0.5))
    drawing.extend(route)
    cuts = (("TopVia2", stacks[0]), ("TopVia2", stacks[1]), ("TopVia1", landing_cuts))
    return Route(route, (rise, Wire("TopMetal2", along, TRACK_UM), drop, into), cuts)


def footprint_um(stages: Sequence[DrawnStage]) -> tuple[float, float]:
    """Width and height of the outline that build() draws round these stages, on
    the grid. For a count other than three it is the same floorplan carried to
    that many quads, since only 3-stage layouts are built."""
    if not stages:
        raise ValueError("a footprint needs at least one stage")
    outline = place(stages, draw=False).ring_out
    return outline.width, outline.height


@dataclass(frozen=True)
class Pin:
    """A port's shape at the outline, where the level above connects."""

    name: str
    layer: str
    box: Box
    direction: str
    use: str = "SIGNAL"

    def moved(self, dx: float, dy: float) -> "Pin":
        return replace(self, box=self.box.moved(dx, dy))


@dataclass(frozen=True)
class Ppf3Layout:
    drawing: Drawing
    quads: tuple[Quad, ...]
    outline: Box
    pins: tuple[Pin, ...] = ()

    @property
    def area_um2(self) -> float:
        return self.outline.width * self.outline.height


MAX_STAGES = 4


def plan(count: int) -> list[tuple[int, bool]]:
    """Ring offset and mirroring of each stage's quad. The ring turns the other way
    in every second stage, so each link is planar."""
    return [((k + 1) % 4, k % 2 == 1) for k in range(count)]


@dataclass(frozen=True)
class Placement:
    quads: tuple[Quad, ...]
    inner_track: float
    outer_track: float
    ring_in: Box
    ring_out: Box


def place(stages: Sequence[DrawnStage], draw: bool = True) -> Placement:
    """Quads side by side, the tracks above and below the tallest, and the VSS ring
    round them. Only 3-stage filters are drawn; other counts are placed for their
    outline and wiring."""
    if not 1 <= len(stages) <= MAX_STAGES:
        raise ValueError(f"a filter has 1 to {MAX_STAGES} stages, got {len(stages)}")
    frames = [QuadFrame(stage) for stage in stages]
    xs = [0.0]
    for left, right in zip(frames, frames[1:]):
        xs.append(xs[-1] + left.reach + GAP_UM + right.reach)
    quads = tuple(
        build_quad(stage, offset, mirrored, x) if draw else Quad(QuadFrame(stage), offset, mirrored, x, Drawing())
        for stage, (offset, mirrored), x in zip(stages, plan(len(stages)), xs)
    )

    # Tracks for the outer links
    top = max(frame.reach for frame in frames) + CHANNEL_CLEAR_UM + TRACK_UM / 2
    inner_track, outer_track = top, top + TRACK_PITCH_UM

    # VSS ring outside the outer tracks
    first, last = quads[0], quads[-1]
    ring_in = Box(first.box.x0 - RING_CLEAR_UM - STRAP_UM, -(outer_track + TRACK_UM / 2 + RING_CLEAR_UM),
                  last.box.x1 + RING_CLEAR_UM, outer_track + TRACK_UM / 2 + RING_CLEAR_UM)
    ring_out = ring_in.grown(RING_UM)
    return Placement(quads, inner_track, outer_track, ring_in.snapped(), ring_out.snapped())


def route_links(drawing: Drawing, placement: Placement) -> list[list[Route]]:
    """Stage-to-stage links, by stage pair and phase: b(i) of one stage is a(i) of
    the next, on the bottom plate of C(i-1)."""
    quads = placement.quads
    routes = []
    for k, (quad, following) in enumerate(zip(quads, quads[1:])):
        pair = []
        for index in range(4):
            source = quad.cap_box(index)
            target = following.cap_box((index - 1) % 4)
            here, there = quad.position(index), following.position((index - 1) % 4)
            if here[1] == "R" and there[1] == "L" and here[0] == there[0]:
                pair.append(straight_link(drawing, source, target))
            elif here[1] == "L" and there[1] == "R" and here[0] == there[0]:
                track = placement.outer_track if k % 2 else placement.inner_track
                pair.append(outer_link(drawing, source, target, track if here[0] == "T" else -track, upper=k % 2 == 1))
            else:
                raise ValueError(f"stage {k + 1} to {k + 2}: no route from {here} to {there}")
        routes.append(pair)
    return routes


def input_feeds(drawing: Drawing, placement: Placement) -> dict[str, Box]:
    """Metal5 feeds from the block edge onto the bottom plates of C3 (IN_P) and C1 (IN_N); returns their pins."""
    first, ring_out = placement.quads[0], placement.ring_out
    c3, c1 = first.cap_box(3), first.cap_box(1)
    half = FEED_UM / 2

    # Capacitors of an odd number of grid steps centre off the grid, so the feeds are snapped onto it
    x_p = kit.snap(c3.cx - INPUT_OFFSET_UM)
    x_n = kit.snap(c1.cx + INPUT_OFFSET_UM)
    drawing.add("Metal5", Box(x_p - half, ring_out.y0, x_p + half, c3.y0 + 0.5))
    drawing.add("Metal5", Box(x_n - half, c1.y1 - 0.5, x_n + half, ring_out.y1))
    return {
        "IN_P": Box(x_p - half, ring_out.y0, x_p + half, ring_out.y0 + PIN_DEPTH_UM),
        "IN_N": Box(x_n - half, ring_out.y1 - PIN_DEPTH_UM, x_n + half, ring_out.y1),
    }


def output_strips(placement: Placement) -> list[tuple[Drawing, Box]]:
    """Each output from its stage-3 top plate to the nearer edge on TopMetal2, and its pin, in phase order."""
    last, ring_out = placement.quads[-1], placement.ring_out
    strips = []
    for index in range(4):
        drawing = Drawing()
        plate = top_plate(last.cap_box(index))
        x0 = plate.x1 - OUTPUT_UM
        if plate.cy > 0:
            stack = Box(x0, plate.y1 - OUTPUT_STACK_UM, plate.x1, plate.y1)
            strip = Box(x0, stack.y0, plate.x1, ring_out.y1)
            pin = Box(x0, ring_out.y1 - PIN_DEPTH_UM, plate.x1, ring_out.y1)
        else:
            stack = Box(x0, plate.y0, plate.x1, plate.y0 + OUTPUT_STACK_UM)
            strip = Box(x0, ring_out.y0, plate.x1, stack.y1)
            pin = Box(x0, ring_out.y0, plate.x1, ring_out.y0 + PIN_DEPTH_UM)
        topvia2_stack(drawing, stack)
        drawing.add("TopMetal2", strip)
        strips.append((drawing, pin))
    return strips


def build(design: PpfDesign) -> Ppf3Layout:
    if len(design.stages) != 3:
        raise ValueError("ppf3 has exactly three stages")
    placement = place(design.stages)
    quads = placement.quads
    drawing = Drawing()
    for quad in quads:
        drawing.extend(quad.drawing)
    route_links(drawing, placement)

    first = quads[0]
    frame = first.frame
    labels: list[Label] = []

    # Centre node of stage 1: bottom plates of C0 and C2 joined through the middle of the quad
    g, w = frame.half_gap, CROSSBAR_UM
    c2 = first.cap_box(2)
    x = first.x
    if not (first.position(0) == "BR" and first.position(2) == "TL"):
        raise ValueError("stage 1 crossbar expects C0 at BR and C2 at TL")
    drawing.add("Metal5", Box(x + g - w, -g - 0.5, x + g + 0.5, w / 2))
    drawing.add("Metal5", Box(x - g, -w / 2, x + g, w / 2))
    drawing.add("Metal5", Box(x - g - 0.5, -w / 2, x - g + w, g + 0.5))

    # VSS ring with substrate ties
    ring_in, ring_out = placement.ring_in, placement.ring_out
    pins: list[Pin] = []
    for box in (Box(ring_out.x0, ring_out.y0, ring_out.x1, ring_in.y0), Box(ring_out.x0, ring_in.y1, ring_out.x1, ring_out.y1),
                Box(ring_out.x0, ring_in.y0, ring_in.x0, ring_in.y1), Box(ring_in.x1, ring_in.y0, ring_out.x1, ring_in.y1)):
        drawing.add("Metal1", box)
        pins.append(Pin("VSS", "Metal1", box, "INOUT", "GROUND"))
    tap_w = 1.0
    inset = (RING_UM - tap_w) / 2
    horizontal = ring_out.width - 2 * inset
    vertical = ring_in.height - 2 * 1.0
    for y in (ring_out.y0 + inset, ring_in.y1 + inset):
        drawing.devices.append(Device("ptap1", (("w", f"{horizontal:.3f}u"), ("l", f"{tap_w:.3f}u")), ring_out.x0 + inset, y, horizontal / 2))
    for xr in (ring_out.x0 + inset, ring_in.x1 + inset):
        drawing.devices.append(Device("ptap1", (("w", f"{tap_w:.3f}u"), ("l", f"{vertical:.3f}u")), xr, ring_in.y0 + 1.0, tap_w / 2))
    labels.append(Label("Metal1", "VSS", ring_out.x0 + RING_UM / 2, 0.0))

    # Strap from the centre node (C2 of stage 1) out to the ring
    strap = Box(ring_out.x0, c2.cy - STRAP_UM / 2, c2.x0 + 0.5, c2.cy + STRAP_UM / 2)
    drawing.add("Metal5", strap)
    lower_stack(drawing, Box(ring_out.x0, strap.y0, ring_in.x0, strap.y1))

    # Inputs from the block edge
    for name, pin in input_feeds(drawing, placement).items():
        labels.append(Label("Metal5", name, pin.cx, pin.y0 + FEED_UM / 2 if name == "IN_P" else pin.y1 - FEED_UM / 2))
        pins.append(Pin(name, "Metal5", pin, "INPUT"))

    # Outputs to the nearer edge
    for name, (strip, pin) in zip(("I_P", "Q_P", "I_N", "Q_N"), output_strips(placement)):
        drawing.extend(strip)
        labels.append(Label("TopMetal2", name, pin.cx, pin.cy))
        pins.append(Pin(name, "TopMetal2", pin, "OUTPUT"))

    # Lower-left corner of the outline at the origin, as the LEF has it
    drawing.labels += labels
    dx, dy = -ring_out.x0, -ring_out.y0
    placed = tuple(replace(quad, x=quad.x + dx, y=quad.y + dy, drawing=quad.drawing.moved(dx, dy)) for quad in quads)
    return Ppf3Layout(drawing.moved(dx, dy), placed, ring_out.moved(dx, dy), tuple(pin.moved(dx, dy) for pin in pins))


@dataclass(frozen=True)
class StageWiring:
    """Drawn wiring of one stage, alike in every phase but the links.

    input_farad sits on each a(i): the resistor's input stack and its Metal5 wire
    from the cap before. node_farad sits on each b(i): the R-C node's stack, its
    TopVia1 and its TopMetal1 wire onto the cap after. links holds, by phase, the
    resistance and capacitance of the route from the stage before.
    """

    input_farad: float
    node_farad: float
    links: tuple[tuple[float, float], ...] = ()


@dataclass(frozen=True)
class Wiring:
    stages: tuple[StageWiring, ...]
    feed_farad: float
    output_farad: tuple[float, ...]


def wiring(design: PpfDesign) -> Wiring:
    """The wiring of a drawn filter, read from the shapes that build() draws."""
    placement = place(design.stages, draw=False)
    routes = route_links(Drawing(), placement)
    found = []
    for k, stage in enumerate(design.stages):
        input_side, node_side = draw_unit(Drawing(), QuadFrame(stage), "+x")
        links = tuple((route.ohm, route.farad) for route in routes[k - 1]) if k else ()
        found.append(StageWiring(wiring_farad(input_side), wiring_farad(node_side), links))
    feeds = Drawing()
    input_feeds(feeds, placement)
    outputs = tuple(wiring_farad(strip) for strip, _ in output_strips(placement))
    return Wiring(tuple(found), wiring_farad(feeds) / 2, outputs)
