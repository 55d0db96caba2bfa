# diequad command line

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from diequad import irr
from diequad import kit as kitmod
from diequad import spice
from diequad.ppf import bandwidth, design, gds, layout, model

LIMITS = Path("signoff/ppf3.limits.toml")


def build_ppf3(out: Path, kit_name: str, limits: Path) -> int:
    kit = kitmod.load_kit(kit_name)
    gds.load_pcells(kit)
    corners = model.load_corners(limits)
    drawn = design.first_cut()
    print("ppf3 first cut, 0.95 GHz to 2.15 GHz, snapped to rppd and cap_cmim")
    print(drawn.describe())

    # Predict the figures at the locked corners
    print(f"\nkit-aware model with layout parasitics, corners of {limits}")
    for corner in corners:
        print(f"  {corner.name:14} {model.figures(model.kit_stages(drawn, corner)).line()}")

    # Build everything in memory first, so a failure leaves no partial view behind
    netlist = spice.ppf_netlist(drawn)
    drawing = layout.build(drawn)
    print(f"\nlayout {drawing.outline.width:.2f} um x {drawing.outline.height:.2f} um = {drawing.area_um2:.0f} um2")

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


def print_irr(args: argparse.Namespace) -> int:
    given = (args.amp_db is not None, args.phase_deg is not None)
    if given[0] != given[1]:
        raise irr.IrrError("give --amp-db and --phase-deg together")
    if not any(given) and args.target is None:
        raise irr.IrrError("give --amp-db and --phase-deg for an IRR, or --target for a budget, or both")
    if all(given):
        value = irr.irr_dbc(args.amp_db, args.phase_deg, args.lo_amp_db, args.lo_phase_deg)
        print(
            f"IRR {value:.2f} dBc with IF errors {args.amp_db:g} dB and {args.phase_deg:g} deg"
            f" and LO errors {args.lo_amp_db:g} dB and {args.lo_phase_deg:g} deg"
        )
    if args.target is not None:
        print("\n".join(irr.budget(args.target, args.lo_amp_db, args.lo_phase_deg).lines()))
    return 0


def print_bandwidths() -> int:
    centre = math.sqrt(0.95e9 * 2.15e9)
    print(f"ideal stages, equal capacitors, ideal drive, open outputs, centred on {centre / 1e9:.3f} GHz")
    print("edges in GHz with their ratio; the paper's column is for comparison only")
    print("\n".join(bandwidth.table(centre)))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="diequad", description="RC polyphase filters on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    ppf3 = commands.add_parser("ppf3", help="build the default 3-stage filter: netlist and GDS")
    ppf3.add_argument("--out", type=Path, default=Path("build/ppf3"))
    ppf3.add_argument("--kit", default=kitmod.KIT_NAME)
    ppf3.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file with the corners")

    budget = commands.add_parser("irr", help="IRR from I/Q errors, and the largest errors for an IRR target")
    budget.add_argument("--amp-db", type=float, help="IF amplitude error (dB)")
    budget.add_argument("--phase-deg", type=float, help="IF phase error (deg)")
    budget.add_argument("--target", type=float, help="IRR target (dBc)")
    budget.add_argument("--lo-amp-db", type=float, default=0.0, help="LO amplitude error (dB)")
    budget.add_argument("--lo-phase-deg", type=float, default=0.0, help="LO phase error (deg)")

    commands.add_parser("bandwidths", help="ideal 1- to 4-stage bandwidths beside the paper's")

    args = parser.parse_args(argv)
    try:
        if args.command == "ppf3":
            return build_ppf3(args.out, args.kit, args.limits)
        if args.command == "irr":
            return print_irr(args)
        if args.command == "bandwidths":
            return print_bandwidths()
    except (kitmod.KitError, irr.IrrError, ValueError) as error:
        print(f"diequad: {error}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
