# Extracted ppf3 netlist as a nodal network

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import numpy.typing as npt

from diequad import kit, spice
from diequad.ppf import model
from diequad.ppf.model import Bench, Complex, Corner, Figures, Response

GROUND = "VSS"


class ExtractedError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    kind: str
    a: str
    b: str
    value: float = 0.0
    w_um: float = 0.0
    l_um: float = 0.0
    postsim: bool = False


def net_of(node: str) -> str:
    """The net a node belongs to: Magic names the pieces of NET as NET__..."""
    return node.split("__")[0]


@dataclass(frozen=True)
class Network:
    cell: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]

    def to_ground(self, net: str) -> float:
        """Wiring capacitance from one net to VSS."""
        return sum(
            element.value for element in self.elements
            if element.kind == "C" and sorted((net_of(element.a), net_of(element.b))) == sorted((net, GROUND))
        )

    def coupling(self) -> list[Element]:
        """Capacitors between two signal nets."""
        return [
            element for element in self.elements
            if element.kind == "C" and GROUND not in (net_of(element.a), net_of(element.b)) and net_of(element.a) != net_of(element.b)
        ]


def read(path: Path, cell: str = "ppf3") -> Network:
    """The wires, wiring capacitors, rppd and cap_cmim of one subcircuit of an extracted netlist."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractedError(f"cannot read {path}: {error.strerror or error}") from error
    ports: tuple[str, ...] = ()
    elements: list[Element] = []
    inside = ended = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == cell:
                inside, ports = True, tuple(words[2:])
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        try:
            elements.append(_element(words))
        except (ValueError, KeyError, IndexError) as error:
            raise ExtractedError(f"{where}: cannot read {line.strip()!r}: {error}") from error
    if not ended:
        raise ExtractedError(f"{path} holds no complete subcircuit {cell}")
    missing = [port for port in ("IN_P", "IN_N", *model.OUTPUTS, GROUND) if port not in ports]
    if missing:
        raise ExtractedError(f"subcircuit {cell} of {path} lacks the ports {', '.join(missing)}")
    return Network(cell, ports, tuple(elements))


def _element(words: Sequence[str]) -> Element:
    name = words[0]
    if name[0] in "Rr" or name[0] in "Cc":
        if len(words) != 4:
            raise ValueError("a wire element has two nodes and a value")
        value = spice.spice_value(words[3])
        if not value > 0:
            raise ValueError(f"the value {words[3]} is not above zero")
        return Element(name[0].upper(), words[1], words[2], value)
    if name[0] not in "Xx":
        raise ValueError(f"element {name} is neither a wire nor a device")
    params = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    device = nodes[-1]
    w_um, l_um = spice.spice_value(params["w"]) * 1e6, spice.spice_value(params["l"]) * 1e6
    if device == "rppd" and len(nodes) == 4:
        return Element("rppd", nodes[0], nodes[1], w_um=w_um, l_um=l_um, postsim=params.get("postsim", "0") == "1")
    if device == "cap_cmim" and len(nodes) == 3:
        return Element("cmim", nodes[0], nodes[1], w_um=w_um, l_um=l_um)
    raise ValueError(f"device {device} with {len(nodes) - 1} nodes is not an rppd or a cap_cmim")


def response(
    network: Network,
    corner: Corner,
    freqs: npt.ArrayLike,
    bench: Bench = Bench(),
    coupling: bool = True,
    wiring_c: bool = True,
    outputs_alike: bool = False,
) -> Response:
    """The outputs in the ac bench, with the kit's devices at one corner.

    coupling=False leaves out the capacitors between two signal nets, and
    wiring_c=False every wiring capacitor. outputs_alike=True scales each output's
    capacitance to VSS to the mean of the four.
    """
    scale = {name: 1.0 for name in model.OUTPUTS}
    if outputs_alike:
        grounded = {name: network.to_ground(name) for name in model.OUTPUTS}
        mean = sum(grounded.values()) / len(grounded)
        scale = {name: mean / value if value > 0 else 1.0 for name, value in grounded.items()}
    hz = np.atleast_1d(np.asarray(freqs, dtype=np.float64))
    s = np.asarray(2j * np.pi * hz, dtype=np.complex128)
    index: dict[str, int] = {"IN_P": 0, "IN_N": 1}

    def node(name: str) -> int:
        if name == GROUND:
            return -1
        return index.setdefault(name, len(index))

    elements: list[tuple[int, int, Complex]] = []

    def add(a: str, b: str, admittance: Complex) -> None:
        elements.append((node(a), node(b), np.asarray(np.broadcast_to(admittance, (1, hz.size)), dtype=np.complex128)))

    dropped = {id(element) for element in network.coupling()} if not coupling else set()
    for element in network.elements:
        if element.kind == "R":
            add(element.a, element.b, np.full(hz.shape, 1 / element.value, dtype=np.complex128))
        elif element.kind == "C":
            if wiring_c and id(element) not in dropped:
                nets = {net_of(element.a), net_of(element.b)}
                factor = next((scale[name] for name in model.OUTPUTS if nets == {name, GROUND}), 1.0)
                add(element.a, element.b, s * element.value * factor)
        elif element.kind == "rppd":
            ohm = kit.rppd_body_ohm(element.w_um, element.l_um, corner.res, corner.temp_c)
            ohm += kit.rppd_ends_ohm(element.w_um, corner.temp_c, postsim=element.postsim)
            add(element.a, element.b, np.full(hz.shape, 1 / ohm, dtype=np.complex128))
            end = kit.rppd_end_farad(element.w_um, element.l_um, postsim=element.postsim)
            add(element.a, GROUND, s * end)
            add(element.b, GROUND, s * end)
        else:
            farad = kit.cmim_farad(element.w_um, element.l_um, corner.cap, corner.temp_c)
            add(element.a, element.b, 1 / (kit.CMIM_SERIES_OHM + 1 / (s * farad)))
    for name in model.OUTPUTS:
        add(name, GROUND, s * bench.load_farad)
    volts = model.solve_network(elements, len(index), (0, 1), (1, hz.size), bench)
    return Response(hz, {name: volts[0, :, index[name]] for name in model.OUTPUTS})


def figures(
    network: Network, corner: Corner, bench: Bench = Bench(), coupling: bool = True, wiring_c: bool = True, outputs_alike: bool = False
) -> Figures:
    return model.figures_of(response(network, corner, bench.band(), bench, coupling, wiring_c, outputs_alike), bench)
