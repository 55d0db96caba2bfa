# Netlist and drawing of a pickled design, as JSON

from __future__ import annotations

import json
import pickle
import sys

import diequad
from diequad import spice
from diequad.ppf import layout
from diequad.ppf.geometry import Box


def corners(box: Box) -> list[float]:
    return [box.x0, box.y0, box.x1, box.y1]


def main() -> None:
    # Read the design and draw it with whichever diequad comes first on the path
    design = pickle.load(sys.stdin.buffer)
    drawn = layout.build(design)

    # Write what the fault tests measure
    json.dump(
        {
            "package": diequad.__file__,
            "netlist": spice.ppf_netlist(design),
            "shapes": [[layer, *corners(box)] for layer, box in drawn.drawing.shapes],
            "devices": [[device.kind, dict(device.params), device.x, device.y] for device in drawn.drawing.devices],
            "caps": [[corners(quad.cap_box(index)) for index in range(4)] for quad in drawn.quads],
            "outline": corners(drawn.outline),
        },
        sys.stdout,
    )


if __name__ == "__main__":
    main()
