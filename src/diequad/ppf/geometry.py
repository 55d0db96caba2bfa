# Plain geometry for the layout generator

from __future__ import annotations

from dataclasses import dataclass, field

from diequad import kit


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self) -> None:
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    @staticmethod
    def span(xa: float, ya: float, xb: float, yb: float) -> "Box":
        return Box(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self) -> "Box":
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def grown(self, d: float) -> "Box":
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def snapped(self) -> "Box":
        return Box(kit.snap(self.x0), kit.snap(self.y0), kit.snap(self.x1), kit.snap(self.y1))


@dataclass(frozen=True)
class Device:
    """A PCell placed with its own origin at (x, y), never rotated or mirrored."""

    kind: str
    params: tuple[tuple[str, str], ...]
    x: float
    y: float
    anchor_dx: float = 0.0

    def moved(self, dx: float, dy: float) -> "Device":
        return Device(self.kind, self.params, self.x + dx, self.y + dy, self.anchor_dx)

    def mirrored(self) -> "Device":
        # The PCells used here are symmetric about their vertical centre line, so a
        # mirrored placement is the same cell moved to the mirrored centre.
        return Device(self.kind, self.params, -self.x - 2 * self.anchor_dx, self.y, self.anchor_dx)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float

    def moved(self, dx: float, dy: float) -> "Label":
        return Label(self.layer, self.text, self.x + dx, self.y + dy)

    def mirrored(self) -> "Label":
        return Label(self.layer, self.text, -self.x, self.y)


@dataclass
class Drawing:
    shapes: list[tuple[str, Box]] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer: str, box: Box) -> Box:
        self.shapes.append((layer, box))
        return box

    def extend(self, other: "Drawing") -> None:
        self.shapes += other.shapes
        self.devices += other.devices
        self.labels += other.labels

    def moved(self, dx: float, dy: float) -> "Drawing":
        return Drawing(
            [(layer, box.moved(dx, dy)) for layer, box in self.shapes],
            [device.moved(dx, dy) for device in self.devices],
            [label.moved(dx, dy) for label in self.labels],
        )

    def mirrored(self) -> "Drawing":
        return Drawing(
            [(layer, box.mirrored()) for layer, box in self.shapes],
            [device.mirrored() for device in self.devices],
            [label.mirrored() for label in self.labels],
        )

    def bbox(self) -> Box:
        boxes = [box for _, box in self.shapes]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))
