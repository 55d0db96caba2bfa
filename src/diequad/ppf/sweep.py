# Filter transfer in ngspice

from __future__ import annotations

from collections.abc import Sequence
from pathlib import Path

import numpy as np

from diequad import ngspice, spice
from diequad.kit import Kit
from diequad.ppf.model import OUTPUTS, Bench, Response


def columns(nodes: Sequence[str]) -> tuple[str, ...]:
    return tuple(f"{node.lower()}_{part}" for node in nodes for part in ("re", "im"))


def response_of(table: dict[str, ngspice.Real], nodes: Sequence[str], bench: Bench = Bench()) -> Response:
    """The nodes of a sweep table against the open-circuit source voltage."""
    outputs = {
        node: np.asarray(table[f"{node.lower()}_re"] + 1j * table[f"{node.lower()}_im"], dtype=np.complex128) / bench.source_volt
        for node in nodes
    }
    return Response(np.asarray(table["frequency"], dtype=np.float64), outputs)


def read_response(path: Path, nodes: Sequence[str] = OUTPUTS, bench: Bench = Bench()) -> Response:
    return response_of(ngspice.read_table(path, columns(nodes)), nodes, bench)


def simulate(
    netlist: Path,
    cell: str,
    folder: Path,
    kit: Kit,
    start_hz: float = 0.1e9,
    stop_hz: float = 10e9,
    points_per_decade: int = 25,
    bench: Bench = Bench(),
    libraries: Sequence[str] = (),
    nodes: Sequence[str] = OUTPUTS,
    osdi: Sequence[Path] = (),
) -> Response:
    """Sweep a filter netlist in its bench and return its nodes (the four outputs by default) against the source voltage."""
    deck = spice.sweep_deck(netlist.resolve(), cell, start_hz, stop_hz, points_per_decade, bench, libraries, nodes=nodes)
    folder.mkdir(parents=True, exist_ok=True)
    return response_of(ngspice.run_table(deck, folder, kit, columns(nodes), osdi=osdi), nodes, bench)
