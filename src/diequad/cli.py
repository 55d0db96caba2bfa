# diequad command line

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from diequad import kit as kitmod
from diequad import spice
from diequad.ppf import design, gds, layout


def build_ppf3(out: Path, kit_name: str) -> int:
    kit = kitmod.load_kit(kit_name)
    gds.load_pcells(kit)
    drawn = design.first_cut()
    print("ppf3 first cut, 0.95 GHz to 2.15 GHz, snapped to rppd and cap_cmim")
    print(drawn.describe())

    # Build everything in memory first, so a failure leaves no partial view behind
    netlist = spice.ppf_netlist(drawn)
    drawing = layout.build(drawn)
    print(f"layout {drawing.outline.width:.2f} um x {drawing.outline.height:.2f} um = {drawing.area_um2:.0f} um2")
    # Both writers go through a partial file; drop the GDS if the netlist fails
    gds_path = out / "ppf3.gds"
    gds.write_gds(drawing.drawing, "ppf3", gds_path, kit)
    try:
        spice.write_text(out / "ppf3.spice", netlist)
    except BaseException:
        gds_path.unlink()
        raise
    print(f"wrote {out / 'ppf3.gds'} and {out / 'ppf3.spice'}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="diequad", description="RC polyphase filters on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    ppf3 = commands.add_parser("ppf3", help="build the default 3-stage filter: netlist and GDS")
    ppf3.add_argument("--out", type=Path, default=Path("build/ppf3"))
    ppf3.add_argument("--kit", default=kitmod.KIT_NAME)
    args = parser.parse_args(argv)
    try:
        if args.command == "ppf3":
            return build_ppf3(args.out, args.kit)
    except kitmod.KitError as error:
        print(f"diequad: {error}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
