# Filter transfer in ngspice

from __future__ import annotations

from collections.abc import Sequence
from pathlib import Path

import numpy as np

from diequad import ngspice, spice
from diequad.kit import Kit
from diequad.ppf.model import OUTPUTS, Bench, Response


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
) -> Response:
    """Sweep a filter netlist in its bench and return the four outputs against the source voltage."""
    deck = spice.sweep_deck(netlist, cell, start_hz, stop_hz, points_per_decade, bench, libraries)
    columns = tuple(f"{name.lower()}_{part}" for name in OUTPUTS for part in ("re", "im"))
    table = ngspice.run_table(deck, folder, kit, columns)
    outputs = {
        name: np.asarray(table[f"{name.lower()}_re"] + 1j * table[f"{name.lower()}_im"], dtype=np.complex128)
        / bench.source_volt
        for name in OUTPUTS
    }
    return Response(np.asarray(table["frequency"], dtype=np.float64), outputs)
