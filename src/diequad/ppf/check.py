# Layout check of a drawn polyphase filter

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from diequad.ppf.gds import LABEL_DATATYPE, LAYERS
from diequad.ppf.model import OUTPUTS, PHASES

TOLERANCE_UM = 0.1
INPUT_LABELS = ("IN_P", "IN_N")
MIM = (36, 0)
POLY_RES = (128, 0)

# Metals and vias from the bottom up, as they connect
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
VIAS = tuple(name for name in STACK if "Via" in name)

# The capacitor plate each side of a resistor lands on, and its metal
SIDES = {"input": ("bottom", "Metal5"), "node": ("top", "TopMetal1")}


class LayoutError(ValueError):
    """The GDS cannot be read, or it holds no polyphase filter."""


@dataclass(frozen=True)
class PathFigure:
    stage: int
    phase: int
    side: str
    length_um: float
    vias: tuple[int, ...]
    wire: tuple[float, float, float, float]

    @property
    def pair(self) -> str:
        return "I" if self.phase % 2 == 0 else "Q"

    @property
    def name(self) -> str:
        return f"stage {self.stage} phase {self.phase} ({self.pair}) {self.side} side"


@dataclass(frozen=True)
class Strap:
    x_um: float
    y_um: float
    vias: tuple[int, ...]


@dataclass
class LayoutReport:
    cell: str
    stage_count: int
    paths: list[PathFigure] = field(default_factory=list)
    straps: list[Strap] = field(default_factory=list)
    centre_joined: bool = False
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    def path(self, stage: int, phase: int, side: str) -> PathFigure:
        for figure in self.paths:
            if (figure.stage, figure.phase, figure.side) == (stage, phase, side):
                return figure
        raise KeyError(f"no path for stage {stage} phase {phase} {side} side")

    def lines(self) -> list[str]:
        vias = " ".join(f"{name:>9s}" for name in VIAS)
        lines = [f"{self.cell}: {self.stage_count} stages, R-C paths from each resistor's stack to its capacitor plate",
                 f"stage  phase  pair  side    length_um  {vias}"]
        for figure in self.paths:
            counts = " ".join(f"{count:9d}" for count in figure.vias)
            lines.append(f"{figure.stage:5d}  {figure.phase:5d}  {figure.pair:>4s}  {figure.side:6s}  {figure.length_um:9.3f}  {counts}")
        for stage in range(1, self.stage_count + 1):
            for side in SIDES:
                chosen = [f for f in self.paths if f.stage == stage and f.side == side]
                if len(chosen) == PHASES:
                    pairs = pair_lengths(chosen)
                    lines.append(f"stage {stage} {side} side: I pair {pairs['I']:.3f} um, Q pair {pairs['Q']:.3f} um")
        if self.centre_joined:
            for strap in self.straps:
                counts = ", ".join(f"{name} {count}" for name, count in zip(VIAS, strap.vias) if count)
                lines.append(f"strap: stage-1 centre node joined to the VSS ring at ({strap.x_um:.3f}, {strap.y_um:.3f}) um through {counts}")
        else:
            lines.append("strap: stage-1 centre node is not joined to the VSS ring")
        lines += [f"FAIL {problem}" for problem in self.problems]
        count = len(self.problems)
        lines.append("layout check PASS" if self.passed else f"layout check FAIL ({count} problem{'' if count == 1 else 's'})")
        return lines


def pair_lengths(figures: list[PathFigure]) -> dict[str, float]:
    """Total length of the I pair (phases 0 and 2) and of the Q pair (1 and 3)."""
    return {pair: sum(f.length_um for f in figures if f.pair == pair) for pair in ("I", "Q")}


@dataclass(frozen=True)
class Resistor:
    heads: tuple[Any, Any]
    nets: tuple[int, int]


@dataclass(frozen=True)
class Capacitor:
    bottom: Any
    top: Any
    nets: dict[str, int]


class Extraction:
    """Connectivity of the drawn metal and vias, with the devices found in the instances."""

    def __init__(self, path: Path, cell: str | None) -> None:
        import klayout.db as db

        self.db = db
        if not path.is_file():
            raise LayoutError(f"no GDS at {path}")
        if path.stat().st_size == 0:
            raise LayoutError(f"{path} is empty")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from error
        self.layout = layout
        self.top = self._top_cell(path, cell)
        self.dbu = layout.dbu

        # Devices from the instances, before the cell is flattened
        self.device_metal = {name: db.Region() for name in STACK}
        self.resistor_heads: list[tuple[Any, Any]] = []
        self.capacitor_plates: list[tuple[Any, Any]] = []
        for instance in self.top.each_inst():
            self._add_device(instance)
        resistors, capacitors = len(self.resistor_heads), len(self.capacitor_plates)
        if resistors == 0 or resistors != capacitors or resistors % PHASES:
            raise LayoutError(f"cell {self.top.name} in {path} holds {resistors} rppd and {capacitors} cmim devices, so it is not a polyphase filter")

        # Labels on the metals
        self.labels: dict[str, tuple[str, Any]] = {}
        for name in STACK:
            number, _ = LAYERS[name]
            index = layout.find_layer(number, LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    shift = shape.text_trans.disp
                    self.labels[shape.text_string] = (name, db.Point(shift.x, shift.y))
        missing = [name for name in (*INPUT_LABELS, *OUTPUTS, "VSS") if name not in self.labels]
        if missing:
            raise LayoutError(f"cell {self.top.name} in {path} has no label {', '.join(missing)}, so it is not a polyphase filter")

        # Connectivity, flat
        self.top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        self.layers: dict[str, Any] = {}
        for name in STACK:
            number, datatype = LAYERS[name]
            self.layers[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower])
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers[STACK[-1]])
        self.l2n.extract_netlist()
        self.resistors = [Resistor(heads, (self.net_at("Metal1", heads[0]), self.net_at("Metal1", heads[1]))) for heads in self.resistor_heads]
        self.capacitors = [
            Capacitor(bottom, top, {"bottom": self.net_at("Metal5", bottom), "top": self.net_at("TopMetal1", top)})
            for bottom, top in self.capacitor_plates
        ]

    def _top_cell(self, path: Path, cell: str | None) -> Any:
        if cell is not None:
            found = self.layout.cell(cell)
            if found is None:
                raise LayoutError(f"{path} has no cell {cell}")
            return found
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        return tops[0]

    def _region(self, cell: Any, name: str | tuple[int, int], trans: Any) -> Any:
        number, datatype = LAYERS[name] if isinstance(name, str) else name
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return self.db.Region()
        return self.db.Region(cell.begin_shapes_rec(index)).transformed(trans)

    def _add_device(self, instance: Any) -> None:
        cell = instance.cell
        trans = instance.cplx_trans
        if not self._region(cell, MIM, trans).is_empty():
            bottom, top = self._region(cell, "Metal5", trans), self._region(cell, "TopMetal1", trans)
            if bottom.is_empty() or top.is_empty():
                raise LayoutError(f"capacitor {cell.name} has no Metal5 or TopMetal1 plate")
            self.capacitor_plates.append((bottom.merged(), top.merged()))
        elif not self._region(cell, POLY_RES, trans).is_empty():
            heads = list(self._region(cell, "Metal1", trans).merged().each())
            if len(heads) != 2:
                raise LayoutError(f"resistor {cell.name} has {len(heads)} Metal1 heads, not 2")
            self.resistor_heads.append((self.db.Region(heads[0]), self.db.Region(heads[1])))
        else:
            return
        for name in STACK:
            self.device_metal[name] += self._region(cell, name, trans)

    def net_at(self, layer: str, region: Any) -> int:
        """The net of a device's metal, probed inside its first polygon."""
        polygon = next(region.each())
        point = self._inside(polygon)
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            raise LayoutError(f"no net on {layer} at {point}")
        return int(net.cluster_id)

    def _inside(self, polygon: Any) -> Any:
        # A point strictly inside the polygon: the centre of its largest trapezoid
        pieces = sorted(self.db.Region(polygon).decompose_trapezoids_to_region().each(), key=lambda piece: piece.area(), reverse=True)
        return pieces[0].bbox().center()

    def net_shapes(self, net: int, layer: str) -> Any:
        found = self.l2n.netlist().circuit_by_name(self.top.name).net_by_cluster_id(net)
        return self.l2n.shapes_of_net(found, self.layers[layer], True)

    def label_net(self, text: str) -> int:
        layer, point = self.labels[text]
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            raise LayoutError(f"label {text} on {layer} is on no metal")
        return int(net.cluster_id)


@dataclass
class Chain:
    """The resistors and capacitors of one phase, from the output back to the input."""

    resistors: list[int] = field(default_factory=list)
    node_heads: list[int] = field(default_factory=list)
    capacitors: list[int] = field(default_factory=list)
    input_net: int = -1


def trace_phase(extraction: Extraction, output: str, problems: list[str]) -> Chain | None:
    chain = Chain()
    net = extraction.label_net(output)
    while True:
        tops = [k for k, cap in enumerate(extraction.capacitors) if cap.nets["top"] == net]
        if not tops:
            break
        if len(tops) > 1:
            problems.append(f"the net of {output}'s phase holds {len(tops)} capacitor top plates where one belongs")
            return None
        taken = chain.resistors[-1:]
        resistors = [(k, head) for k, res in enumerate(extraction.resistors) for head in (0, 1) if res.nets[head] == net and k not in taken]
        if len(resistors) != 1:
            problems.append(f"the net of {output}'s phase joins {len(resistors)} resistors where one belongs")
            return None
        resistor, head = resistors[0]
        chain.capacitors.append(tops[0])
        chain.resistors.append(resistor)
        chain.node_heads.append(head)
        net = extraction.resistors[resistor].nets[1 - head]
    if not chain.resistors:
        problems.append(f"{output} reaches no capacitor top plate")
        return None
    chain.input_net = net
    return chain


def measure_path(extraction: Extraction, resistor: int, head: int, plate: Any, layer: str) -> tuple[float, tuple[int, ...], Any] | None:
    """Centre-line length on one layer from the resistor's stack to the plate, and the
    via cuts in that stack. The stack is the footprint of the Metal1 pad on the head,
    on every layer; the centre line is half the wire's perimeter less its two cut ends."""
    db = extraction.db
    found = extraction.resistors[resistor]
    net = found.nets[head]
    pads = extraction.net_shapes(net, "Metal1").merged().interacting(found.heads[head])
    if pads.is_empty():
        return None
    column = db.Region(pads.bbox())
    vias = tuple((extraction.net_shapes(net, via) & column).count() for via in VIAS)
    wires = (extraction.net_shapes(net, layer) - column - extraction.device_metal[layer]).merged()
    touching = wires.interacting(column.sized(1)).interacting(plate.sized(1))
    if touching.is_empty():
        return None
    ends = column.edges() + plate.edges()
    length = 0.0
    for polygon in touching.each():
        edges = db.Region(polygon).edges()
        length += (edges.length() - (edges & ends).length()) / 2
    return length * extraction.dbu, vias, touching.bbox()


def check_layout(path: Path, cell: str | None = None) -> LayoutReport:
    extraction = Extraction(path, cell)
    problems: list[str] = []

    # Chains of the four phases
    chains = [trace_phase(extraction, output, problems) for output in OUTPUTS]
    outputs = [extraction.label_net(name) for name in OUTPUTS]
    for i, j in ((i, j) for i in range(PHASES) for j in range(i + 1, PHASES)):
        if outputs[i] == outputs[j]:
            problems.append(f"{OUTPUTS[i]} and {OUTPUTS[j]} are one net")
    counts = {len(chain.resistors) for chain in chains if chain is not None}
    stage_count = max(counts) if counts else 0
    if len(counts) > 1:
        problems.append(f"the phases have {sorted(counts)} stages, not one count")
    report = LayoutReport(extraction.top.name, stage_count, problems=problems)
    if problems or any(chain is None for chain in chains):
        return report
    complete = [chain for chain in chains if chain is not None]

    # Stage inputs: IN_P, the centre node, IN_N, the centre node
    inputs = [chain.input_net for chain in complete]
    if inputs[0] != extraction.label_net("IN_P") or inputs[2] != extraction.label_net("IN_N"):
        problems.append("stage 1 phases 0 and 2 are not driven from IN_P and IN_N")
    if inputs[1] != inputs[3] or inputs[1] in (inputs[0], inputs[2]):
        problems.append("stage 1 phases 1 and 3 do not share a centre node of their own")

    # Capacitor of phase i from b(i) to a(i+1)
    for i, chain in enumerate(complete):
        following = complete[(i + 1) % PHASES]
        for depth, capacitor in enumerate(chain.capacitors):
            stage = stage_count - depth
            resistor = following.resistors[depth]
            input_net = extraction.resistors[resistor].nets[1 - following.node_heads[depth]]
            if extraction.capacitors[capacitor].nets["bottom"] != input_net:
                problems.append(f"stage {stage} phase {i}: the capacitor's bottom plate is not on the input of phase {(i + 1) % PHASES}")

    # Paths of every stage and phase
    for i, chain in enumerate(complete):
        previous = complete[(i - 1) % PHASES]
        for depth in reversed(range(stage_count)):
            stage = stage_count - depth
            resistor, head = chain.resistors[depth], chain.node_heads[depth]
            after = extraction.capacitors[chain.capacitors[depth]]
            before = extraction.capacitors[previous.capacitors[depth]]
            for side, (plate, layer) in SIDES.items():
                target = after.top if side == "node" else before.bottom
                measured = measure_path(extraction, resistor, head if side == "node" else 1 - head, target, layer)
                figure = f"stage {stage} phase {i} {side} side"
                if measured is None:
                    problems.append(f"{figure}: no {layer} wire joins the resistor's stack to the capacitor's {plate} plate")
                    continue
                length, vias, wire = measured
                box = (wire.left * extraction.dbu, wire.bottom * extraction.dbu, wire.right * extraction.dbu, wire.top * extraction.dbu)
                report.paths.append(PathFigure(stage, i, side, round(length, 4), vias, box))
    report.paths.sort(key=lambda figure: (figure.stage, figure.side != "input", figure.phase))

    # Agreement within each stage
    for stage in range(1, stage_count + 1):
        for side in SIDES:
            problems += judge_stage([f for f in report.paths if f.stage == stage and f.side == side])

    # Strap from the centre node to the VSS ring
    ring = extraction.label_net("VSS")
    report.centre_joined = inputs[1] == ring
    if report.centre_joined:
        report.straps = find_straps(extraction, ring)
    else:
        problems.append("the stage-1 centre node is not joined to the VSS ring")

    # Wires of other nets over or under a capacitor
    names = {inputs[1]: "the stage-1 centre node"}
    names.update({extraction.label_net(label): label for label in (*INPUT_LABELS, *OUTPUTS, "VSS")})
    plates = {}
    for i, chain in enumerate(complete):
        for depth, resistor in enumerate(chain.resistors):
            stage = stage_count - depth
            node = extraction.resistors[resistor].nets[chain.node_heads[depth]]
            names.setdefault(node, f"s{stage}_b{i}")
            plates[chain.capacitors[depth]] = f"C{stage}{i}"
    problems += crossings(extraction, plates, names)
    return report


def crossings(extraction: Extraction, plates: dict[int, str], names: dict[int, str]) -> list[str]:
    """Metal of any net but a capacitor's own two inside the footprint of its bottom plate."""
    problems = []
    circuit = extraction.l2n.netlist().circuit_by_name(extraction.top.name)
    for index, capacitor in enumerate(extraction.capacitors):
        own = set(capacitor.nets.values())
        for net in circuit.each_net():
            if net.cluster_id in own:
                continue
            for layer in STACK:
                if not (extraction.l2n.shapes_of_net(net, extraction.layers[layer], True) & capacitor.bottom).is_empty():
                    name = names.get(net.cluster_id, "a net of no device")
                    problems.append(f"{name} passes over or under {plates[index]} on {layer}")
    return problems


def judge_stage(figures: list[PathFigure]) -> list[str]:
    """Problems of one stage's four paths on one side: length spread, via counts and the I and Q pairs."""
    if len(figures) != PHASES:
        return []
    problems = []
    longest = max(figures, key=lambda f: f.length_um)
    shortest = min(figures, key=lambda f: f.length_um)
    spread = longest.length_um - shortest.length_um
    if spread > TOLERANCE_UM + 1e-9:
        problems.append(f"{longest.name} is {longest.length_um:.3f} um, {spread:.3f} um longer than {shortest.name} ({shortest.length_um:.3f} um)")
    for figure in figures:
        if figure.vias != figures[0].vias:
            problems.append(f"{figure.name} has vias {figure.vias} where phase {figures[0].phase} has {figures[0].vias}")
    pairs = pair_lengths(figures)
    longer, shorter = ("I", "Q") if pairs["I"] >= pairs["Q"] else ("Q", "I")
    difference = pairs[longer] - pairs[shorter]
    if difference > TOLERANCE_UM + 1e-9:
        stage, side = figures[0].stage, figures[0].side
        problems.append(f"stage {stage} {side} side: the {longer} pair is {pairs[longer]:.3f} um, {difference:.3f} um longer than the {shorter} pair")
    return problems


def find_straps(extraction: Extraction, ring: int) -> list[Strap]:
    """Via stacks that land on the ring's Metal1, each with its cut counts."""
    db = extraction.db
    ring_metal = extraction.net_shapes(ring, "Metal1").merged()
    _, point = extraction.labels["VSS"]
    ring_polygon = ring_metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    landed = extraction.net_shapes(ring, "Via1") & ring_polygon
    straps = []
    for cluster in landed.sized(500).merged().each():
        area = db.Region(cluster)
        counts = tuple((extraction.net_shapes(ring, via) & area).count() for via in VIAS)
        centre = cluster.bbox().center()
        straps.append(Strap(centre.x * extraction.dbu, centre.y * extraction.dbu, counts))
    return straps
