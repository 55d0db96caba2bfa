# Wiring of the extracted gm-C low-pass

from __future__ import annotations

import re
import tomllib
from collections.abc import Iterator, Sequence
from pathlib import Path

from diequad.gmc.design import CELL, NODES, PORTS, Wiring
from diequad.gmc.gmid import GmidError
from diequad.ppf import extracted as ppf_extracted
from diequad.ppf.extracted import Element, ExtractedError

# Terminals of each kit device that the block draws
DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

# A capacitance as Magic writes it (0.085f, 2.07e-15); the shared reader would take 2q as 2 F
CAPACITANCE = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[fpnumk])?f?", re.IGNORECASE)


def net_of(node: str) -> str:
    """The net a node belongs to: Magic names the pieces of NET as NET__... or, before renaming, NET.n.

    Magic writes a net named by an inner label in lower case (gate_p__label15xt0), so
    names are compared in upper case.
    """
    return ppf_extracted.net_of(node).split(".")[0].upper()


def logical_lines(text: str, path: Path, error: type[ValueError] = ExtractedError) -> list[tuple[int, str]]:
    """The netlist's lines with each continuation (+) joined to the line it continues, and their first line numbers."""
    found: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not found:
                raise error(f"{path}:{number}: the first line is a continuation")
            first, head = found[-1]
            found[-1] = (first, f"{head} {line[1:]}")
        else:
            found.append((number, line))
    return found


class Subcircuit:
    """The one flat subcircuit of a netlist file, read in order, with each element line inside it handed out.

    A .end inside the subcircuit is handed out too, so that each reader words that fault its own way.
    """

    def __init__(self, path: Path, cell: str, error: type[ValueError] = ExtractedError) -> None:
        self.path = path
        self.cell = cell
        self.error = error
        self.ports: tuple[str, ...] = ()

    def __iter__(self) -> Iterator[tuple[str, list[str], str]]:
        path, cell, error = self.path, self.cell, self.error
        try:
            text = path.read_text()
        except OSError as failure:
            raise error(f"cannot read {path}: {failure.strerror or failure}") from failure
        inside = ended = False
        for number, line in logical_lines(text, path, error):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            where = f"{path}:{number}"
            head = words[0].lower()

            # Check the subcircuit bounds; the netlist is flat, so it holds the cell alone
            if head == ".subckt":
                if inside or ended or len(words) < 2 or words[1] != cell:
                    raise error(f"{where}: expected one flat subcircuit {cell}, found {line.strip()!r}")
                inside, self.ports = True, tuple(words[2:])
                continue
            if head == ".ends":
                if not inside:
                    raise error(f"{where}: .ends outside the subcircuit {cell}")
                inside, ended = False, True
                continue
            if head == ".end" and not inside:
                continue
            if not inside:
                raise error(f"{where}: cannot read {line.strip()!r} outside the subcircuit {cell}")
            yield where, words, line
        if not ended:
            raise error(f"{path} holds no complete subcircuit {cell}")


def device_nets(words: Sequence[str]) -> list[str]:
    """The nets of one kit device, refusing a device that the block does not draw."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise ValueError("the device names no nodes")
    device = nodes[-1]
    if device not in DEVICES:
        raise ValueError(f"device {device} is not one of {', '.join(DEVICES)}")
    if len(nodes) - 1 != DEVICES[device]:
        raise ValueError(f"{device} has {DEVICES[device]} terminals, not {len(nodes) - 1}")
    return nodes[:-1]


def read(path: Path, cell: str = CELL) -> Wiring:
    """Wiring capacitance of each filter node, summed over every capacitor with one end on the node or its pieces."""
    capacitors: list[Element] = []
    nets: set[str] = set()
    subcircuit = Subcircuit(path, cell)
    for where, words, line in subcircuit:
        head = words[0].lower()
        if head == ".end":
            raise ExtractedError(f"{where}: .end inside the subcircuit {cell}, which has no .ends")

        # Elements: wires, wiring capacitors and kit devices
        try:
            if head[0] in "rc":
                element = ppf_extracted._element(words)
                if element.kind == "C" and not CAPACITANCE.fullmatch(words[3]):
                    raise ValueError(f"cannot read {words[3]!r} as a capacitance")
                if element.kind == "C":
                    capacitors.append(element)
                nets.update(net_of(node) for node in (element.a, element.b))
            elif head[0] == "x":
                nets.update(net_of(node) for node in device_nets(words))
            else:
                raise ValueError(f"element {words[0]} is neither a wire, a capacitor nor a kit device")
        except (ValueError, KeyError, IndexError) as error:
            raise ExtractedError(f"{where}: cannot read {line.strip()!r}: {error}") from error
    missing = [port for port in PORTS if port not in subcircuit.ports]
    if missing:
        raise ExtractedError(f"subcircuit {cell} of {path} lacks the ports {', '.join(missing)}")

    # Sum each node
    farads = {}
    for node in NODES:
        if node not in nets:
            raise ExtractedError(f"{path} holds no node {node}")

        # A coupling capacitor to another net counts fully, as its Miller-free share to ground.
        # One between two pieces of the node loads nothing.
        touching = [
            capacitor.value for capacitor in capacitors
            if node in (net_of(capacitor.a), net_of(capacitor.b)) and net_of(capacitor.a) != net_of(capacitor.b)
        ]
        if not touching:
            raise ExtractedError(f"{path} holds no wiring capacitor on node {node}")
        farads[node] = sum(touching)
    return Wiring.of(farads)


# Committed table of the extracted figures

TABLE_NAME = "gmc_lpf_wiring.toml"

# Gate, drain and overlap capacitance of the drawn IN_P group's extracted fingers
# against the schematic's two devices, at tt, 27 C and the trip point (inverter
# group probe, benches/probes/gmc_group.toml)
DRAWN_RATIOS = (0.866, 1.019, 1.032)


def write_table(wiring: Wiring, path: Path, named: str) -> None:
    """The wiring of each filter node in fF, with the run that it was read from."""
    lines = [
        "# gmc_lpf: wiring capacitance of each filter node to ground, in fF",
        f"# Generated by diequad gmc-wiring from {named}; regenerate it, do not edit it.",
        "",
        "[wiring_ff]",
    ]
    lines += [f"{node} = {wiring.farad(node) * 1e15:.3f}" for node in NODES]
    lines += ["", "[drawn_devices]", f"gate_ratio = {wiring.gate_ratio:g}", f"drain_ratio = {wiring.drain_ratio:g}", f"overlap_ratio = {wiring.overlap_ratio:g}"]
    lines += ["", "[lock]", f"reference_trim = {wiring.reference_trim:g}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def load_table(path: Path) -> Wiring:
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractedError(f"cannot read the wiring table {path}: {error}") from error
    table = data.get("wiring_ff")
    if not isinstance(table, dict):
        raise ExtractedError(f"{path} has no [wiring_ff] table")
    missing = [node for node in NODES if node not in table]
    if missing:
        raise ExtractedError(f"{path} gives no wiring for {', '.join(missing)}")
    devices = data.get("drawn_devices")
    if not isinstance(devices, dict) or sorted(devices) != ["drain_ratio", "gate_ratio", "overlap_ratio"]:
        raise ExtractedError(f"{path} needs a [drawn_devices] table with gate_ratio, drain_ratio and overlap_ratio")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in devices.values()):
        raise ExtractedError(f"{path}: the drawn devices' ratios must be numbers")
    ratios = (float(devices["gate_ratio"]), float(devices["drain_ratio"]), float(devices["overlap_ratio"]))
    lock = data.get("lock")
    trim = lock.get("reference_trim") if isinstance(lock, dict) else None
    if isinstance(trim, bool) or not isinstance(trim, (int, float)):
        raise ExtractedError(f"{path} needs a [lock] table with a reference_trim")
    values = {}
    for node, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ExtractedError(f"{path}: the wiring of {node} is not a number of fF")
        values[node] = float(value) * 1e-15
    try:
        return Wiring.of(values, ratios, float(trim))
    except GmidError as error:
        raise ExtractedError(f"{path}: {error}") from error
