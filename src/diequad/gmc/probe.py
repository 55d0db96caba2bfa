# Probe cells of the gm-C low-pass

from __future__ import annotations

import argparse
import contextlib
import ctypes
import dataclasses
import math
import os
import re
import sys
import tempfile
from collections.abc import Iterator, Sequence
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from diequad import kit as kitmod
from diequad import ngspice, spice
from diequad.gmc import design, lookup
from diequad.gmc import extracted as gmc_extracted
from diequad.gmc.gmid import Corner, load_corners, mos_library
from diequad.gmc.inverter import Shape, predict
from diequad.gmc.lookup import Table
from diequad.ppf import gds

BENT_CELL = "gmc_probe_bent"
CHAIN_CELL = "gmc_probe_chain"
CELLS = (BENT_CELL, CHAIN_CELL)
PORTS = ("A", "B", "VSS")

POLYRES = (128, 0)
METAL1 = gds.LAYERS["Metal1"]
METAL1_PIN = (METAL1[0], 2)
METAL1_LABEL = (METAL1[0], gds.LABEL_DATATYPE)
DBU_UM = 0.001

# Between 0.36 um and 0.67 um the PCell's pSD notch fill stops on a name error for
# three or more stripes, and from 0.4 um up an even bend count stops too
BENT_SPACE_BROKEN_UM = (0.36, 0.67)

# Pieces of the chain sit 0.3 um apart, so their pSD and SalBlock merge (pSD.b
# 0.31 um and Sal.b 0.42 um forbid gaps between 0.36 um and 0.82 um)
CHAIN_GAP_UM = 0.3

# Bends in the kit's rppd card: leff = (b + 1) l + (2 weff / kappa + ps) b
BEND_KAPPA = 1.85
WEFF_DW_UM = 0.006

# LVS compares the length that Magic reads within 1%
LVS_TOLERANCE = 0.01

# Substrate tie to the right of the resistor, clear of its EXTBlock (EXTB.c 0.31 um)
TIE_CLEAR_UM = 2.0

KIT_FAILURE = re.compile(r"\berror\b|traceback", re.IGNORECASE)


class ProbeError(ValueError):
    pass


@dataclass(frozen=True)
class BentForm:
    """One rppd PCell folded into stripes, space_um apart (the PCell's b and ps)."""

    bends: int
    space_um: float

    @property
    def stripes(self) -> int:
        return self.bends + 1


@dataclass(frozen=True)
class ChainForm:
    """Straight rppd PCells side by side, joined head to head by Metal1."""

    pieces: int


@dataclass(frozen=True)
class Probe:
    w_um: float
    l_um: float
    bent: BentForm
    chain: ChainForm

    def piece_um(self) -> float:
        return self.l_um / self.chain.pieces

    def stripe_um(self) -> float:
        """The PCell's l, which every stripe takes, for a model length of l_um."""
        bent = self.bent
        return kitmod.snap((self.l_um - bent.bends * model_bend_um(self.w_um, bent.space_um)) / bent.stripes)

    def model_um(self) -> float:
        """Length of the bent form in the kit's card, which the extracted netlist simulates."""
        return self.bent.stripes * self.stripe_um() + self.bent.bends * model_bend_um(self.w_um, self.bent.space_um)

    def read_um(self) -> float:
        """Length of the bent form as Magic reads it for LVS, every bend as its outer path 2 w + ps."""
        return self.bent.stripes * self.stripe_um() + self.bent.bends * (2 * self.w_um + self.bent.space_um)


def model_bend_um(w_um: float, space_um: float) -> float:
    return 2 * (w_um + WEFF_DW_UM) / BEND_KAPPA + space_um


@dataclass(frozen=True)
class Written:
    cell: str
    gds: Path
    schematic: Path
    area_um2: float
    resistor_area_um2: float


def default_probe() -> Probe:
    return Probe(w_um=0.5, l_um=1100.0, bent=BentForm(bends=19, space_um=0.18), chain=ChainForm(pieces=20))


def checked(probe: Probe) -> Probe:
    """Refuse sizes that the kit's PCell draws broken or that leave the grid."""
    w, l_um = probe.w_um, probe.l_um
    for name, value in (("w", w), ("l", l_um), ("bend space", probe.bent.space_um)):
        if not math.isfinite(value):
            raise ProbeError(f"the probe's {name} is {value}, which is not a number")
        if kitmod.snap(value) != round(value, 6):
            raise ProbeError(f"the probe's {name} of {value} um is off the {kitmod.GRID_UM} um grid")
    if w < kitmod.RPPD_MIN_UM or l_um < kitmod.RPPD_MIN_UM:
        raise ProbeError(f"rppd w {w} um and l {l_um} um must be at least {kitmod.RPPD_MIN_UM} um")

    # Check the bent form
    bent = probe.bent
    if bent.bends < 1:
        raise ProbeError(f"the bent form needs at least one bend, not {bent.bends}")
    if bent.space_um < 0.18:
        raise ProbeError(f"bend space {bent.space_um} um is below the PCell's 0.18 um minimum")
    low, high = BENT_SPACE_BROKEN_UM
    if bent.stripes > 2 and low < bent.space_um < high:
        raise ProbeError(f"bend space {bent.space_um} um lies between {low} um and {high} um, where the PCell draws {bent.stripes} stripes broken")
    if bent.bends % 2 == 0 and bent.space_um >= 0.4:
        raise ProbeError(f"{bent.bends} bends with a {bent.space_um} um space: the PCell draws an even bend count broken from 0.4 um up")
    if probe.stripe_um() < kitmod.RPPD_MIN_UM:
        raise ProbeError(f"{bent.bends} bends leave stripes of {probe.stripe_um()} um, below {kitmod.RPPD_MIN_UM} um")

    # Magic reads each bend 0.45 um longer than the card at w 0.5 um, so too many bends fail LVS
    read = probe.read_um()
    if abs(read / l_um - 1) > LVS_TOLERANCE:
        raise ProbeError(f"{bent.bends} bends read as {read:.2f} um against the schematic's {l_um:g} um, more than {LVS_TOLERANCE:.0%} apart")

    # Check the chain
    chain = probe.chain
    if chain.pieces < 2:
        raise ProbeError(f"the chain needs at least two pieces, not {chain.pieces}")
    piece = probe.piece_um()
    if kitmod.snap(piece) != round(piece, 6) or piece < kitmod.RPPD_MIN_UM:
        raise ProbeError(f"{chain.pieces} pieces of {l_um} um give {piece} um each, which is off grid or below {kitmod.RPPD_MIN_UM} um")
    return probe


@contextlib.contextmanager
def kit_output_checked(what: str) -> Iterator[None]:
    """Send the PCell code's output to stderr, and fail when it reports an error.

    The kit's PCell code prints a Python traceback and returns a half-drawn cell,
    so the printed text is the only sign of a broken device. KLayout prints it
    through sys.stderr or through fd 2, so both are caught.
    """
    libc = ctypes.CDLL(None)
    sys.stdout.flush()
    sys.stderr.flush()
    libc.fflush(None)
    saved = (os.dup(1), os.dup(2))
    with tempfile.TemporaryFile(mode="w+b") as capture:
        text = open(capture.fileno(), "w", encoding="utf-8", errors="replace", closefd=False)
        os.dup2(capture.fileno(), 1)
        os.dup2(capture.fileno(), 2)
        try:
            with contextlib.redirect_stdout(text), contextlib.redirect_stderr(text):
                yield
        finally:
            text.flush()
            libc.fflush(None)
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
            text.close()
            capture.seek(0)
            printed = capture.read().decode(errors="replace")
    if printed:
        sys.stderr.write(printed)
        sys.stderr.flush()
    failures = [line.strip() for line in printed.splitlines() if KIT_FAILURE.search(line)]
    if failures:
        raise kitmod.KitError(f"the kit's PCell code failed while drawing {what}: {' | '.join(failures[:3])}")


def pcell(layout: Any, kind: str, params: dict[str, Any]) -> Any:
    with kit_output_checked(f"{kind} {params}"):
        cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise kitmod.KitError(f"PCell {kind} is missing from SG13_dev")
    return cell


def pin_boxes(layout: Any, cell: Any) -> tuple[Any, Any]:
    """Both Metal1 pin boxes of an rppd PCell, the lower left one first."""
    import klayout.db as db

    region = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1_PIN))).merged()
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
    if len(boxes) != 2:
        raise kitmod.KitError(f"the PCell {cell.name} has {len(boxes)} Metal1 pins, expected 2")
    return boxes[0], boxes[1]


def rppd_params(w_um: float, l_um: float, bends: int = 0, space_um: float = 0.18) -> dict[str, Any]:
    return {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u", "b": bends, "ps": f"{space_um:.3f}u"}


def new_layout(kit: kitmod.Kit) -> Any:
    import klayout.db as db

    gds.load_pcells(kit)
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = "sg13g2"
    return layout


def add_label(layout: Any, top: Any, text: str, box: Any) -> None:
    import klayout.db as db

    centre = box.center()
    top.shapes(layout.layer(*METAL1_LABEL)).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def add_tie(layout: Any, top: Any, right_dbu: int) -> None:
    """A ptap1 labelled VSS right of the resistor."""
    import klayout.db as db

    tie = pcell(layout, "ptap1", {})
    x = round(TIE_CLEAR_UM / DBU_UM) + right_dbu
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(x, 0)))
    metal = tie.bbox_per_layer(layout.layer(*METAL1)).moved(x, 0)
    add_label(layout, top, "VSS", metal)


def resistor_area_um2(layout: Any, top: Any) -> float:
    """Bounding box area of every shape of the resistor, the substrate tie left out."""
    import klayout.db as db

    box = db.Box()
    for instance in top.each_inst():
        if instance.cell.name.startswith("ptap1"):
            continue
        box += instance.bbox()
    box += db.Region(top.shapes(layout.layer(*METAL1))).bbox()
    return box.width() * box.height() * DBU_UM * DBU_UM


def draw_bent(probe: Probe, kit: kitmod.Kit) -> tuple[Any, Any]:
    import klayout.db as db

    layout = new_layout(kit)
    top = layout.create_cell(BENT_CELL)
    bent = probe.bent
    resistor = pcell(layout, "rppd", rppd_params(probe.w_um, probe.stripe_um(), bent.bends, bent.space_um))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))

    # Label both heads
    first, second = pin_boxes(layout, resistor)
    add_label(layout, top, "A", first)
    add_label(layout, top, "B", second)

    add_tie(layout, top, resistor.bbox().right)
    return layout, top


def draw_chain(probe: Probe, kit: kitmod.Kit) -> tuple[Any, Any]:
    import klayout.db as db

    layout = new_layout(kit)
    top = layout.create_cell(CHAIN_CELL)
    chain = probe.chain
    piece = pcell(layout, "rppd", rppd_params(probe.w_um, probe.piece_um()))
    bottom, head = pin_boxes(layout, piece)
    pitch = round((probe.w_um + CHAIN_GAP_UM) / DBU_UM)

    # Place the pieces
    for index in range(chain.pieces):
        top.insert(db.CellInstArray(piece.cell_index(), db.Trans(index * pitch, 0)))

    # Join neighbours at the top, then at the bottom, in turn
    metal = top.shapes(layout.layer(*METAL1))
    for index in range(chain.pieces - 1):
        pin = head if index % 2 == 0 else bottom
        metal.insert(db.Box(pin.left + index * pitch, pin.bottom, pin.right + (index + 1) * pitch, pin.top))

    # Label the free ends
    last = chain.pieces - 1
    end = bottom if last % 2 == 1 else head
    add_label(layout, top, "A", bottom)
    add_label(layout, top, "B", end.moved(last * pitch, 0))

    add_tie(layout, top, piece.bbox().right + last * pitch)
    return layout, top


def schematic(cell: str, probe: Probe, drawn: str) -> str:
    return "\n".join(
        [
            f"* {cell}: rppd {probe.w_um:g} um x {probe.l_um:g} um, {drawn}",
            f".subckt {cell} {' '.join(PORTS)}",
            f"XR1 A B VSS rppd w={probe.w_um:.3f}u l={probe.l_um:.3f}u",
            f".ends {cell}",
            "",
        ]
    )


def write_probe(folder: Path, kit: kitmod.Kit, probe: Probe | None = None) -> list[Written]:
    """Write the GDS and the schematic of both probe cells into folder."""
    # Imported here, because the layout module imports this one
    from diequad.gmc.layout import write_layout

    probe = checked(probe or default_probe())
    bent = probe.bent
    forms = (
        (BENT_CELL, draw_bent, f"one PCell of {bent.bends} bends, {probe.stripe_um():g} um stripes {bent.space_um:g} um apart"),
        (CHAIN_CELL, draw_chain, f"{probe.chain.pieces} straight pieces of {probe.piece_um():g} um in series"),
    )
    written: list[Written] = []
    for cell, draw, drawn in forms:
        layout, top = draw(probe, kit)
        gds_path = folder / f"{cell}.gds"
        schematic_path = folder / f"{cell}.spice"
        write_layout(layout, gds_path)
        spice.write_text(schematic_path, schematic(cell, probe, drawn))
        area = top.bbox().width() * top.bbox().height() * DBU_UM * DBU_UM
        written.append(Written(cell, gds_path, schematic_path, area, resistor_area_um2(layout, top)))
    return written


@dataclass(frozen=True)
class Body:
    """One connected PolyRes body as read from a GDS."""

    area_um2: float
    width_um: float
    bends: int

    @property
    def length_um(self) -> float:
        """Centre line length, a bend taken as its full outer path 2 w + ps as Magic reads it."""
        return self.area_um2 / self.width_um

    def model_um(self, space_um: float) -> float:
        """Length in the kit's card, each bend counted as 2 weff / kappa + ps."""
        return self.length_um - self.bends * (2 * self.width_um + space_um - model_bend_um(self.width_um, space_um))


def read_cell(path: Path, cell: str) -> tuple[Any, Any]:
    """A GDS file's layout and its cell; a missing or garbled file, or one without the cell, fails."""
    import klayout.db as db

    if not path.is_file():
        raise ProbeError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ProbeError(f"cannot read {path}: {error}") from error
    if not layout.has_cell(cell):
        raise ProbeError(f"{path} holds no cell {cell}")
    return layout, layout.cell(cell)


def read_bodies(path: Path, cell: str) -> list[Body]:
    """The PolyRes bodies of a cell, flattened."""
    import klayout.db as db

    layout, top = read_cell(path, cell)
    index = layout.find_layer(*POLYRES)
    if index is None:
        raise ProbeError(f"{path} has no PolyRes ({POLYRES[0]}/{POLYRES[1]})")
    bodies: list[Body] = []
    dbu = layout.dbu
    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
        area = polygon.area() * dbu * dbu
        half_perimeter = polygon.perimeter() * dbu / 2

        # Solve area = L w and half perimeter = L + w for the width, which holds
        # for a bent strip of square corners as well as for a bar
        root = half_perimeter * half_perimeter - 4 * area
        if area <= 0 or root < 0:
            raise ProbeError(f"a PolyRes body in {path} is no strip ({area:.3f} um2, {2 * half_perimeter:.3f} um around)")
        width = kitmod.snap((half_perimeter - math.sqrt(root)) / 2)
        if width <= 0:
            raise ProbeError(f"a PolyRes body in {path} has no width")
        # A bar has four corners, and each bend adds two outer and two inner ones
        bodies.append(Body(area, width, (polygon.num_points_hull() - 4) // 4))
    if not bodies:
        raise ProbeError(f"{cell} in {path} has no PolyRes body")
    return bodies


OP_DECK = """rppd probe resistance from {cell} at 1 V
* Generated by diequad.gmc.probe; edit the generator, not this file.
vprobe a 0 dc 1
x1 a 0 0 {cell}

.control
set num_threads=1
op
let ohm = -1 / i(vprobe)
print ohm
.endc
.end
"""


def measure_ohm(netlist: Path, cell: str, folder: Path, kit: kitmod.Kit, res: str = "typ", temp_c: float = kitmod.TNOM_C) -> float:
    """Resistance from A to B of a probe cell's netlist, B and VSS grounded, from an ngspice op."""
    if not netlist.is_file():
        raise ProbeError(f"no netlist at {netlist}")
    text = netlist.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise ProbeError(f"{netlist} holds no .subckt {cell}")
    ports = tuple(header.group(1).split())
    if ports != PORTS:
        raise ProbeError(f"{cell} in {netlist} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    deck = ngspice.standalone_deck(OP_DECK.format(cell=cell), netlist.resolve(), kit, res=res, temp_c=temp_c)
    found = ngspice.run(deck, folder, kit)
    if "ohm" not in found:
        raise ProbeError(f"ngspice printed no ohm for {cell} in {folder}")
    ohm = found["ohm"]
    if ohm <= 0:
        raise ProbeError(f"{cell} measured {ohm} ohm, which is not a resistance")
    return ohm


def hand_ohm(w_um: float, l_um: float, sheet_ohm: float = 260.0, dw_um: float = 0.006, end_ohm_um: float = 35.0) -> float:
    """Sheet resistance over weff = w + dw, plus 35 ohm um / w at each end."""
    return sheet_ohm * l_um / (w_um + dw_um) + 2 * end_ohm_um / w_um


# Inverter group probe

GROUP = "IN_P"
GROUP_CELL = "gmc_probe_group"
GROUP_PORTS = ("GATE_P", "N1_P", "VDDF", "VSS")
GROUP_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LIMITS = Path("signoff/gmc_lpf.limits.toml")

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)

# Bias of the group bench
GROUP_CORNER = "tt"
GROUP_SUPPLY_V = 1.2
GROUP_HZ = 1e9

# The kit's card computes the diffusion when a line gives no as: z1 at an end,
# z2 between two fingers, and fingers no narrower than wmin
END_UM = 0.34
SHARED_UM = 0.38
LEAST_FINGER_UM = 0.15
NO_AREA_M2 = 1e-50


@dataclass(frozen=True)
class Diffusion:
    """Drain and source areas (um2) and perimeters (um) of a device, summed over its fingers."""

    drain_um2: float
    source_um2: float
    drain_um: float
    source_um: float

    def __add__(self, other: Diffusion) -> Diffusion:
        return Diffusion(
            self.drain_um2 + other.drain_um2, self.source_um2 + other.source_um2, self.drain_um + other.drain_um, self.source_um + other.source_um
        )

    def swapped(self) -> Diffusion:
        return Diffusion(self.source_um2, self.drain_um2, self.source_um, self.drain_um)

    def line(self) -> str:
        return f"ad {self.drain_um2:7.3f} um2  as {self.source_um2:7.3f} um2  pd {self.drain_um:7.3f} um  ps {self.source_um:7.3f} um"


NO_DIFFUSION = Diffusion(0.0, 0.0, 0.0, 0.0)


def card_diffusion(w_um: float, fingers: int) -> Diffusion:
    """The kit card's diffusion of a device given none: an odd count shares out both sides alike, an even one has sources at both ends."""
    if fingers < 1:
        raise ProbeError(f"a device of {fingers} fingers has no diffusion")
    finger = max(w_um / fingers, LEAST_FINGER_UM)
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END_UM + inner * SHARED_UM)
        perimeter = 2 * (finger * (inner + 1) + END_UM + inner * SHARED_UM)
        return Diffusion(area, area, perimeter, perimeter)
    inner = (fingers - 2) / 2
    return Diffusion(
        drain_um2=finger * SHARED_UM / 2 * fingers,
        source_um2=finger * (2 * END_UM + inner * SHARED_UM),
        drain_um=(finger + SHARED_UM) * fingers,
        source_um=2 * (finger * (2 + inner) + 2 * END_UM + inner * SHARED_UM),
    )


@dataclass(frozen=True)
class Transistor:
    """One MOS line of a netlist, its nets reduced to whole nets."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    fingers: int
    written: Diffusion | None
    pre_layout: bool
    params: tuple[str, ...]

    @property
    def takes_card(self) -> bool:
        """The card computes all four figures itself when as is missing or zero, whatever ad, pd and ps say."""
        return self.written is None or self.written.source_um2 * 1e-12 <= NO_AREA_M2

    @property
    def simulated(self) -> Diffusion:
        if self.written is None or self.takes_card:
            return card_diffusion(self.w_um, self.fingers)
        return self.written

    def facing(self, output: str) -> Transistor:
        """The same device with its drain on output, since Magic may name either side the drain."""
        if self.drain == output or self.source != output:
            return self
        written = None if self.written is None else self.written.swapped()
        return dataclasses.replace(self, drain=self.source, source=self.drain, written=written)

    def line(self) -> str:
        return " ".join((self.name, self.drain, self.gate, self.source, self.bulk, self.model, *self.params))


def read_transistor(words: Sequence[str]) -> Transistor:
    nodes = [word for word in words[1:] if "=" not in word]
    params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    if len(nodes) != 5 or nodes[-1] not in GROUP_MODELS:
        raise ValueError(f"expected four nets and one of {', '.join(GROUP_MODELS)}")
    if params.get("m", "1") != "1":
        raise ValueError(f"a multiplier m={params['m']} is not drawn by the group")
    drain, gate, source, bulk = (gmc_extracted.net_of(node) for node in nodes[:4])
    w_um = spice.spice_value(params["w"]) * 1e6
    l_um = spice.spice_value(params["l"]) * 1e6
    fingers = int(params.get("ng", "1"))
    if not (w_um > 0 and l_um > 0 and fingers >= 1):
        raise ValueError(f"w {w_um:g} um, l {l_um:g} um and {fingers} fingers are no device")

    # The card's pre_layout, 1 unless given, adds an allowance for the wiring that an extraction draws instead
    pre_layout = params.get("pre_layout", "1")
    if pre_layout not in ("0", "1"):
        raise ValueError(f"pre_layout={pre_layout} is neither 0 nor 1")

    # Diffusion: all four figures or none
    named = [key for key in ("ad", "as", "pd", "ps") if key in params]
    written = None
    if named:
        if len(named) != 4:
            raise ValueError(f"the line gives {', '.join(named)} but not all of ad, as, pd and ps")
        area, perimeter = 1e12, 1e6
        written = Diffusion(
            spice.spice_value(params["ad"]) * area,
            spice.spice_value(params["as"]) * area,
            spice.spice_value(params["pd"]) * perimeter,
            spice.spice_value(params["ps"]) * perimeter,
        )
    params_given = tuple(word for word in words[1:] if "=" in word)
    return Transistor(words[0], drain, gate, source, bulk, nodes[-1], w_um, l_um, fingers, written, pre_layout == "1", params_given)


@dataclass(frozen=True)
class GroupNetlist:
    """A group netlist read whole: ports, transistors, and the capacitors and resistors of its wiring."""

    path: Path
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    capacitors: tuple[tuple[str, str, float], ...]
    resistors: int

    def of(self, model: str) -> list[Transistor]:
        return [transistor for transistor in self.transistors if transistor.model == model]

    def wiring_farad(self, net: str) -> float:
        """Every capacitor with one end on the net and the other on another net."""
        touching = [farad for a, b, farad in self.capacitors if net in (a, b) and a != b]
        if not touching:
            raise ProbeError(f"{self.path} holds no wiring capacitor on {net}")
        return sum(touching)


def read_group_netlist(path: Path, cell: str = GROUP_CELL) -> GroupNetlist:
    """A flat group netlist, schematic or extracted; a missing, garbled or foreign file fails."""
    transistors: list[Transistor] = []
    capacitors: list[tuple[str, str, float]] = []
    resistors = 0
    subcircuit = gmc_extracted.Subcircuit(path, cell, ProbeError)
    for where, words, line in subcircuit:
        head = words[0].lower()

        # Read transistors, wires and wiring capacitors
        try:
            if head[0] == "x":
                transistors.append(read_transistor(words))
            elif head[0] in "rc" and len(words) == 4:
                if head[0] == "c" and not gmc_extracted.CAPACITANCE.fullmatch(words[3]):
                    raise ValueError(f"cannot read {words[3]!r} as a capacitance")
                value = spice.spice_value(words[3])
                if not (math.isfinite(value) and value > 0):
                    raise ValueError(f"the value {words[3]} is not above zero")
                if head[0] == "c":
                    capacitors.append((gmc_extracted.net_of(words[1]), gmc_extracted.net_of(words[2]), value))
                else:
                    resistors += 1
            else:
                raise ValueError(f"element {words[0]} is neither a transistor, a wire nor a capacitor")
        except (ValueError, KeyError, IndexError) as error:
            raise ProbeError(f"{where}: cannot read {line.strip()!r}: {error}") from error
    ports = subcircuit.ports
    if sorted(ports) != sorted(GROUP_PORTS):
        raise ProbeError(f"{cell} in {path} has ports {' '.join(ports)}, expected {' '.join(GROUP_PORTS)}")
    if not transistors:
        raise ProbeError(f"{cell} in {path} holds no transistor")
    return GroupNetlist(path, ports, tuple(transistors), tuple(capacitors), resistors)


@dataclass(frozen=True)
class Side:
    """The fingers of one model in a group netlist, faced onto the output and summed."""

    model: str
    devices: int
    fingers: int
    w_um: float
    l_um: float
    written: Diffusion | None
    simulated: Diffusion
    defaulted: int
    pre_layout: tuple[bool, ...]


def side(netlist: GroupNetlist, model: str, output: str, gate: str, supply: str) -> Side:
    """Sum the devices of one model, refusing any on other nets or of another length."""
    devices = [transistor.facing(output) for transistor in netlist.of(model)]
    if not devices:
        raise ProbeError(f"{netlist.path} holds no {model}")
    for device in devices:
        if (device.drain, device.gate, device.source, device.bulk) != (output, gate, supply, supply):
            nets = " ".join((device.drain, device.gate, device.source, device.bulk))
            raise ProbeError(f"{device.name} in {netlist.path} sits on {nets}, expected {output} {gate} {supply} {supply}")
    lengths = {round(device.l_um, 6) for device in devices}
    if len(lengths) != 1:
        raise ProbeError(f"the {model} devices in {netlist.path} have lengths {sorted(lengths)} um")
    written = [device.written for device in devices]
    return Side(
        model=model,
        devices=len(devices),
        fingers=sum(device.fingers for device in devices),
        w_um=sum(device.w_um for device in devices),
        l_um=devices[0].l_um,
        written=None if any(item is None for item in written) else sum((item for item in written if item is not None), NO_DIFFUSION),
        simulated=sum((device.simulated for device in devices), NO_DIFFUSION),
        defaulted=sum(1 for device in devices if device.takes_card),
        pre_layout=tuple(sorted({device.pre_layout for device in devices})),
    )


def devices_alone(netlist: GroupNetlist, path: Path) -> Path:
    """The netlist's transistors on whole nets, without the wires and capacitors of the extraction."""
    lines = [f"* {GROUP_CELL}: the transistors of {netlist.path} alone", f".subckt {GROUP_CELL} {' '.join(netlist.ports)}"]
    lines += [transistor.line() for transistor in netlist.transistors]
    spice.write_text(path, "\n".join([*lines, f".ends {GROUP_CELL}", ""]))
    return path


def group_sides(netlist: GroupNetlist) -> tuple[Side, Side]:
    nmos, pmos = GROUP_MODELS
    return side(netlist, nmos, "N1_P", "GATE_P", "VSS"), side(netlist, pmos, "N1_P", "GATE_P", "VDDF")


def group_lines(drawn: design.Design, name: str = GROUP) -> tuple[str, str]:
    """The NMOS and PMOS lines of one inverter group of the block's schematic."""
    found = {}
    for prefix in (f"XN_{name}", f"XP_{name}"):
        lines = [line for group in design.groups(drawn) for line in group.lines if line.split()[0] == prefix]
        if len(lines) != 1:
            raise ProbeError(f"the schematic holds {len(lines)} lines of {prefix}, expected 1")
        found[prefix] = lines[0]
    nmos, pmos = found.values()
    stray = {word for line in (nmos, pmos) for word in line.split()[1:5]} - set(GROUP_PORTS)
    if stray:
        raise ProbeError(f"the {name} group reaches {', '.join(sorted(stray))}, which the probe has no port for")
    return nmos, pmos


def group_schematic(lines: Sequence[str], name: str = GROUP) -> str:
    return "\n".join(
        [
            f"* {GROUP_CELL}: the {name} inverter group of gmc_lpf, on its own rails",
            f".subckt {GROUP_CELL} {' '.join(GROUP_PORTS)}",
            *lines,
            f".ends {GROUP_CELL}",
            "",
        ]
    )


@dataclass(frozen=True)
class GroupWritten:
    gds: Path
    schematic: Path
    lines: tuple[str, str]


def write_group(folder: Path, kit: kitmod.Kit, drawn: design.Design, name: str = GROUP) -> GroupWritten:
    """Write the GDS and the schematic of one inverter group, drawn as the block draws it."""
    # Imported here, because the layout module imports this one
    from diequad.gmc import layout

    lines = group_lines(drawn, name)
    with kit_output_checked(f"the {name} group"):
        sheet = layout.draw_group(drawn, name, kit, GROUP_CELL)
    gds_path = folder / f"{GROUP_CELL}.gds"
    schematic_path = folder / f"{GROUP_CELL}.spice"
    layout.write_gds(sheet, gds_path)
    spice.write_text(schematic_path, group_schematic(lines, name))
    return GroupWritten(gds_path, schematic_path, lines)


@dataclass(frozen=True)
class Gate:
    """One channel, GatPoly over Activ, read from a GDS."""

    width_um: float
    length_um: float
    in_well: bool


def read_gates(path: Path, cell: str = GROUP_CELL) -> list[Gate]:
    """Every channel of a cell, flattened, from left to right."""
    import klayout.db as db

    layout, top = read_cell(path, cell)

    def region(layer: tuple[int, int]) -> Any:
        index = layout.find_layer(*layer)
        if index is None:
            raise ProbeError(f"{path} has no layer {layer[0]}/{layer[1]}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    channels = region(GATPOLY) & region(ACTIV)
    well = region(NWELL)
    gates = []
    for polygon in channels.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ProbeError(f"a channel of {cell} in {path} at {box} is not a rectangle")
        in_well = (db.Region(polygon) - well).is_empty()
        gates.append((box.left, Gate(max(box.width(), box.height()) * layout.dbu, min(box.width(), box.height()) * layout.dbu, in_well)))
    if not gates:
        raise ProbeError(f"{cell} in {path} has no GatPoly over Activ")
    return [gate for _, gate in sorted(gates, key=lambda item: item[0])]


GROUP_DECK = """{cell} at {corner}, {supply:g} V: trip point and admittances at {hz:g} Hz
* Generated by diequad.gmc.probe; edit the generator, not this file.

* Trip point with the gate tied to the drain, on a supply of its own
vddt vddt 0 dc {supply:g}
{trip}

* Gate driven with the drain held (a), drain driven with the gate held (b)
vdda vdda 0 dc {supply:g}
vga ga 0 dc 0 ac 1
vda da 0 dc 0
{driven_gate}
vddb vddb 0 dc {supply:g}
vgb gb 0 dc 0
vdb db 0 dc 0 ac 1
{driven_drain}

.control
set num_threads=1
op
let trip_v = v(t)
let current_a = -i(vddt)
set trip = "$&trip_v"
print trip_v
print current_a

* Currents into the group
alter vga dc = $trip
alter vda dc = $trip
alter vgb dc = $trip
alter vdb dc = $trip
ac lin 1 {hz:g} {hz:g}
let omega = 2 * pi * {hz:g}
let gm_s = -real(i(vda))
let cgg_f = -imag(i(vga)) / omega
let cdd_f = -imag(i(vdb)) / omega
let cgd_f = imag(i(vgb)) / omega
print gm_s
print cgg_f
print cdd_f
print cgd_f
.endc
.end
"""


@dataclass(frozen=True)
class GroupFigures:
    """The group at its trip point: gate capacitance with the drain held, drain capacitance with the gate held."""

    trip_v: float
    current_a: float
    gm_s: float
    cgg_f: float
    cdd_f: float
    cgd_f: float

    def line(self) -> str:
        return (
            f"trip {self.trip_v:.4f} V  I {self.current_a * 1e6:7.1f} uA  gm {self.gm_s * 1e3:6.2f} mS"
            f"  Cgg {self.cgg_f * 1e15:6.2f} fF  Cdd {self.cdd_f * 1e15:6.2f} fF  Cgd {self.cgd_f * 1e15:6.2f} fF"
        )


def group_corner(limits: Path, name: str = GROUP_CORNER) -> Corner:
    for corner in load_corners(limits):
        if corner.name == name:
            return corner
    raise ProbeError(f"{limits} has no corner {name}")


def measure_group(netlist: Path, folder: Path, kit: kitmod.Kit, corner: Corner, supply_v: float = GROUP_SUPPLY_V) -> GroupFigures:
    """ngspice's trip point of a group netlist and its gate and drain admittances at GROUP_HZ."""
    ports = read_group_netlist(netlist).ports

    def instance(name: str, nets: dict[str, str]) -> str:
        return f"{name} {' '.join(nets[port] for port in ports)} {GROUP_CELL}"

    text = GROUP_DECK.format(
        cell=GROUP_CELL,
        corner=corner.name,
        supply=supply_v,
        hz=GROUP_HZ,
        trip=instance("xtrip", {"GATE_P": "t", "N1_P": "t", "VDDF": "vddt", "VSS": "0"}),
        driven_gate=instance("xa", {"GATE_P": "ga", "N1_P": "da", "VDDF": "vdda", "VSS": "0"}),
        driven_drain=instance("xb", {"GATE_P": "gb", "N1_P": "db", "VDDF": "vddb", "VSS": "0"}),
    )
    extra = [f'.lib "{mos_library(kit)}" mos_{corner.process}']
    deck = ngspice.standalone_deck(text, netlist.resolve(), kit, corner.res, corner.cap, corner.temp_c, extra)
    found = ngspice.run(deck, folder, kit, modules=ngspice.MOS_MODULES)
    names = ("trip_v", "current_a", "gm_s", "cgg_f", "cdd_f", "cgd_f")
    missing = [name for name in names if name not in found]
    if missing:
        raise ProbeError(f"ngspice printed no {', '.join(missing)} in {folder}")
    figures = GroupFigures(*(found[name] for name in names))
    if not 0 < figures.trip_v < supply_v or min(figures.current_a, figures.gm_s, figures.cgg_f, figures.cdd_f) <= 0:
        raise ProbeError(f"{netlist} measured no working inverter: {figures.line()}")
    return figures


def table_group(nmos_side: Side, pmos_side: Side, nmos: Table, pmos: Table, supply_v: float, folded: bool) -> GroupFigures:
    """The tables' figures for the drawn widths at the trip point, folded fingers or lone ones."""
    shape = Shape(nmos_side.w_um, pmos_side.w_um, nmos_side.l_um, folded)
    figures = predict(shape, nmos, pmos, supply_v)
    trip = figures.trip_v
    n = nmos.at(shape.l_um, trip, trip)
    p = pmos.at(shape.l_um, supply_v - trip, supply_v - trip)
    if folded:
        cgd = n.cgd_folded_f_per_um * shape.wn_um + p.cgd_folded_f_per_um * shape.wp_um
    else:
        cgd = n.cgd_f_per_um * shape.wn_um + p.cgd_f_per_um * shape.wp_um
    return GroupFigures(trip, figures.current_a, figures.gm_s, figures.cin_f, figures.cout_f, cgd)


def group_main(out: Path, extracted: Path | None, limits: Path) -> int:
    try:
        kit = kitmod.load_kit()
        corner = group_corner(limits)
        tables = lookup.tables_for([corner.name])[corner.name]
        schematic_path = out / f"{GROUP_CELL}.spice"

        # Draw the group and read its channels back
        if extracted is None:
            corners = load_corners(limits)
            drawn = design.design(corners, lookup.tables_for([item.name for item in corners]), design.load_rows(limits))
            written = write_group(out, kit, drawn)
            gates = read_gates(written.gds)
            for in_well, kind in ((False, "nmos"), (True, "pmos")):
                widths = sorted({round(gate.width_um, 3) for gate in gates if gate.in_well == in_well})
                count = sum(1 for gate in gates if gate.in_well == in_well)
                print(f"{kind}: {count} gate fingers of {', '.join(f'{width:g}' for width in widths)} um")
            print(f"wrote {written.gds} and {written.schematic}")

        # Measure the schematic, then the extraction, against the tables
        schematic = read_group_netlist(schematic_path)
        nmos_side, pmos_side = group_sides(schematic)
        rows = [("schematic", measure_group(schematic_path, out / "sim" / f"{GROUP_CELL}_schematic", kit, corner))]
        if extracted is not None:
            path = extracted / f"{GROUP_CELL}.spice"
            rows.append(("extracted", measure_group(path, out / "sim" / f"{GROUP_CELL}_extracted", kit, corner)))
            alone = devices_alone(read_group_netlist(path), out / "sim" / f"{GROUP_CELL}_devices" / f"{GROUP_CELL}.spice")
            rows.append(("extracted devices", measure_group(alone, alone.parent, kit, corner)))
        for folded, named in ((True, "tables, folded"), (False, "tables, lone fingers")):
            rows.append((named, table_group(nmos_side, pmos_side, *tables, GROUP_SUPPLY_V, folded)))
        print(f"{GROUP} at {corner.name}, {corner.temp_c:g} C, {GROUP_SUPPLY_V:g} V, {GROUP_HZ / 1e9:g} GHz:")
        reference = rows[0][1]
        for named, figures in rows:
            ratios = f"Cgg x{figures.cgg_f / reference.cgg_f:.3f}  Cdd x{figures.cdd_f / reference.cdd_f:.3f}"
            print(f"  {named:<21} {figures.line()}  ({ratios} of the schematic)")

        # Diffusion and wiring of the extraction
        if extracted is not None:
            netlist = read_group_netlist(extracted / f"{GROUP_CELL}.spice")
            for drawn_side, schematic_side in zip(group_sides(netlist), (nmos_side, pmos_side)):
                print(
                    f"  {drawn_side.model}: {drawn_side.devices} devices, {drawn_side.fingers} fingers, {drawn_side.w_um:.3f} um,"
                    f" pre_layout {'/'.join(str(int(value)) for value in drawn_side.pre_layout)}; the schematic has {schematic_side.devices},"
                    f" {schematic_side.fingers} fingers, {schematic_side.w_um:.3f} um, pre_layout {'/'.join(str(int(value)) for value in schematic_side.pre_layout)}"
                )
                if drawn_side.written is not None:
                    print(f"    extracted, written    {drawn_side.written.line()}")
                print(f"    extracted, simulated  {drawn_side.simulated.line()}  ({drawn_side.defaulted} devices take the card's own)")
                print(f"    schematic, card       {schematic_side.simulated.line()}")
            print(f"  wiring: N1_P {netlist.wiring_farad('N1_P') * 1e15:.3f} fF, GATE_P {netlist.wiring_farad('GATE_P') * 1e15:.3f} fF, {netlist.resistors} resistors")
    except (ValueError, kitmod.KitError, ngspice.NgspiceError, OSError) as error:
        print(f"gmc probe: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m diequad.gmc.probe", description="probe cells of the gm-C low-pass: the input bias rppd and one inverter group")
    parser.add_argument("--out", type=Path, required=True, help="folder of the probe GDS, schematics and ngspice runs")
    parser.add_argument(
        "--extracted", type=Path, help="measure signoff's extracted netlists in this folder against the schematics already in --out, and draw nothing"
    )
    parser.add_argument("--group", action="store_true", help=f"the {GROUP} inverter group probe instead of the rppd cells")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file of gmc_lpf, for the group's sizes and corner")
    arguments = parser.parse_args(argv)
    if arguments.group:
        return group_main(arguments.out, arguments.extracted, arguments.limits)
    probe = default_probe()
    try:
        kit = kitmod.load_kit()

        # Draw both forms and read their bodies back
        if arguments.extracted is None:
            for item in write_probe(arguments.out, kit, probe):
                bodies = read_bodies(item.gds, item.cell)
                read = sum(body.length_um for body in bodies)
                card = sum(body.model_um(probe.bent.space_um) for body in bodies)
                print(
                    f"{item.cell}: {len(bodies)} PolyRes bodies, {sum(body.bends for body in bodies)} bends, {read:.3f} um as Magic reads them,"
                    f" {card:.3f} um in the card; cell {item.area_um2:.1f} um2, resistor {item.resistor_area_um2:.1f} um2; wrote {item.gds}"
                )

        # Measure the schematics, then the extractions
        print(f"hand figure {hand_ohm(probe.w_um, probe.l_um):.1f} ohm, kit.rppd_ohm {kitmod.rppd_ohm(probe.w_um, probe.l_um):.1f} ohm")
        for cell in CELLS:
            ohm = measure_ohm(arguments.out / f"{cell}.spice", cell, arguments.out / "sim" / f"{cell}_schematic", kit)
            print(f"{cell} schematic: {ohm:.1f} ohm")
            if arguments.extracted is not None:
                extracted = measure_ohm(arguments.extracted / f"{cell}.spice", cell, arguments.out / "sim" / f"{cell}_extracted", kit)
                print(f"{cell} extracted: {extracted:.1f} ohm ({(extracted / ohm - 1) * 100:+.3f}% against its schematic)")
    except (ProbeError, kitmod.KitError, ngspice.NgspiceError, OSError) as error:
        print(f"gmc probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
