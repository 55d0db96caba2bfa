# diequad command line

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import replace
from pathlib import Path
from typing import Any, NoReturn

from diequad import irr
from diequad import kit as kitmod
from diequad import ngspice, spice
from diequad.gmc import design, gmid, inverter, lookup, report
from diequad.gmc import extracted as gmc_extracted
from diequad.gmc import layout as gmc_layout
from diequad.ppf import bandwidth, check, compare, extracted, gds, layout, model
from diequad.ppf import sizing as sizing_mod
from diequad.views import datasheet, lef, symbol, veriloga, xschem

LIMITS = Path("signoff/ppf3.limits.toml")
GMC_LIMITS = Path("signoff/gmc_lpf.limits.toml")

# About the integrator transconductor of the inverter study's biquad: 20 um of NMOS in ten fingers
DEFAULT_GM_S = 6e-3
SI_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnumkMGT]?)")
SI_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9, "T": 1e12}


class OutputError(Exception):
    """An output folder that cannot be made or written."""


def prepare_output(out: Path) -> list[Path]:
    """Make the output folder and write a probe file there; return the folders made, deepest first."""
    missing: list[Path] = []
    try:
        missing = [folder for folder in (out, *out.parents) if not folder.exists()]
        out.mkdir(parents=True, exist_ok=True)
    except FileExistsError as error:
        raise OutputError(f"cannot make the output folder {out}: a file of that name exists") from error
    except OSError as error:
        remove_folders(missing)
        raise OutputError(f"cannot make the output folder {out}: {error.strerror or error}") from error

    # Check for write access now rather than after the sizing
    try:
        with tempfile.NamedTemporaryFile(dir=out, prefix="partial-"):
            pass
    except OSError as error:
        remove_folders(missing)
        raise OutputError(f"cannot write to the output folder {out}: {error.strerror or error}") from error
    return missing


def remove_folders(folders: list[Path]) -> None:
    """Remove the given folders, deepest first, where they exist and are empty."""
    for folder in folders:
        try:
            folder.rmdir()
        except OSError:
            pass


def remove_files(paths: list[Path]) -> None:
    """Remove each view already written, where it is a plain file."""
    for path in paths:
        try:
            if path.is_file() or path.is_symlink():
                path.unlink()
        except OSError:
            pass


def write_view(path: Path, text: str) -> None:
    """Write one view through its partial file, naming the view in any error."""
    try:
        spice.write_text(path, text)
    except OSError as error:
        raise OSError(f"cannot write {path}: {error.strerror or error}") from error


def build_views(sizing: sizing_mod.Sizing, out: Path, kit: kitmod.Kit) -> list[Path]:
    """Write the netlist, and the GDS, LEF and xschem symbol of a 3-stage filter, each through a partial file."""
    drawn = sizing.design
    count = len(drawn.stages)
    cell = f"ppf{count}"
    netlist = spice.ppf_netlist(drawn, cell)
    if count != 3:
        write_view(out / f"{cell}.spice", netlist)
        print(f"diequad: layouts of {count}-stage filters are not built yet; wrote the netlist only", file=sys.stderr)
        return [out / f"{cell}.spice"]

    # Layout and abstract in memory before any file
    drawing = layout.build(drawn)
    abstract = lef.lef_text(cell, drawing.outline, drawing.pins)
    placed = symbol.symbol_text(cell)
    gds_path = out / f"{cell}.gds"
    views = [(out / f"{cell}.spice", netlist), (out / f"{cell}.lef", abstract), (out / f"{cell}.sym", placed)]
    written = [gds_path, *(path for path, _ in views)]
    try:
        gds.write_gds(drawing.drawing, cell, gds_path, kit)
        for path, text in views:
            write_view(path, text)
    except BaseException:
        remove_files(written)
        raise
    return written


def run_sizer(request: sizing_mod.Request, kit_name: str, limits: Path, out: Path | None, as_json: bool) -> int:
    kit = kitmod.load_kit(kit_name)
    if out is not None:
        gds.load_pcells(kit)
    spec = sizing_mod.load_spec(limits)
    made = [] if out is None else prepare_output(out)

    # Write the views before the tables, so a failed write prints its error alone
    try:
        sized = sizing_mod.size(request, spec)
        written = [] if out is None else build_views(sized, out, kit)
    except BaseException:
        remove_folders(made)
        raise
    if as_json:
        print(json.dumps(sized.as_json(), indent=2))
    else:
        print("\n".join(sized.lines()))
    if written:
        print(f"wrote {' and '.join(str(path) for path in written)}", file=sys.stderr if as_json else sys.stdout)
    return 0


def si_number(text: str) -> float:
    """A number with an optional SI suffix: 950M, 2.15G, 100f."""
    match = SI_NUMBER.fullmatch(text.strip())
    if match is None:
        raise sizing_mod.SizingError(f"cannot read {text!r} as a number (SI suffixes f p n u m k M G T)")
    return float(match.group(1)) * SI_SCALE[match.group(2) or ""]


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


def check_layout(gds_path: Path, cell: str | None) -> int:
    report = check.check_layout(gds_path, cell)
    print(f"layout check of {gds_path}")
    print("\n".join(report.lines()))
    return 0 if report.passed else 1


def check_symbol(testbench: Path, rcfile: Path, work: Path, placed: Path | None) -> int:
    known = {"ppf3": spice.PORTS, design.CELL: design.PORTS}
    try:
        cell = xschem.placed_cell(testbench)
        if cell not in known:
            raise xschem.XschemError(f"{testbench} places {cell} as x1, but check-symbol knows the ports of {' and '.join(known)} only")
        ports = known[cell]
        nets = xschem.check_placement(testbench, rcfile, work, xschem.testbench_nets(ports), cell, ports=ports, symbol=placed)
    except xschem.XschemError as error:
        print(f"diequad: check-symbol: {error}", file=sys.stderr)
        return 1
    print(f"xschem netlisted {testbench} with {rcfile}; x1 ({cell}) connects:")
    width = max(len(port) for port in ports)
    for port, net in zip(ports, nets):
        print(f"  {port:<{width}} {net}")
    return 0


def print_extracted_parts(path: Path, bench: model.Bench, limits: Path) -> int:
    network = extracted.read(path)
    coupled = sum(element.value for element in network.coupling())
    low, high = bench.band_hz
    print(
        f"{path}: {len(network.elements)} elements, {coupled * 1e15:.2f} fF between signal nets;"
        f" nodal solve from {low / 1e9:g} GHz to {high / 1e9:g} GHz, loss at {bench.loss_hz / 1e9:.4f} GHz"
    )
    grounded = ", ".join(f"{name} {network.to_ground(name) * 1e15:.2f} fF" for name in model.OUTPUTS)
    print(f"outputs to VSS: {grounded}")
    cases = (("whole", True, True, False), ("no coupling", False, True, False), ("outputs alike", False, True, True), ("no wiring C", False, False, False))
    for corner in model.load_corners(limits):
        for label, coupling, wiring_c, alike in cases:
            found = extracted.figures(network, corner, bench, coupling=coupling, wiring_c=wiring_c, outputs_alike=alike)
            print(f"  {corner.name:13} {label:13} {found.line()}")
    return 0


def print_bandwidths() -> int:
    centre = math.sqrt(0.95e9 * 2.15e9)
    print(f"ideal stages, equal capacitors, ideal drive, open outputs, centred on {centre / 1e9:.3f} GHz")
    print("edges in GHz with their ratio; the paper's column is for comparison only")
    print("\n".join(bandwidth.table(centre)))
    return 0


def build_gmid(args: argparse.Namespace) -> int:
    kit = kitmod.load_kit(args.kit)
    corners = gmid.load_corners(args.limits)
    written = gmid.build_tables(kit, corners, args.out, args.work, jobs=args.jobs)
    print(f"wrote {len(written)} tables to {args.out}")
    return 0


def gmc_tables(corners: tuple[gmid.Corner, ...], folder: Path) -> dict[str, tuple[lookup.Table, lookup.Table]]:
    return lookup.tables_for([corner.name for corner in corners], folder)


def inverter_shape(args: argparse.Namespace, corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> inverter.Shape:
    """The shape given, or the slow_cold search's length and ratio sized for --gm at the first corner."""
    if args.ratio is not None and any(value is not None for value in (args.wn, args.wp)):
        raise gmid.GmidError("give --ratio with --gm, not with --wn and --wp")
    given = [args.wn, args.wp]
    if any(value is not None for value in given):
        if None in given or args.gm is not None:
            raise gmid.GmidError("give --wn and --wp together, or --gm alone")
        return inverter.Shape(si_number(args.wn) * 1e6, si_number(args.wp) * 1e6, si_number(args.l) * 1e6 if args.l is not None else 0.13, not args.single)
    search = next((corner for corner in corners if corner.name == report.SEARCH_CORNER), corners[0])
    best, _ = inverter.best_shape(*tables[search.name], search.vdd_v, gmid.LENGTHS_UM)
    l_um = si_number(args.l) * 1e6 if args.l is not None else best.l_um
    ratio = si_number(args.ratio) if args.ratio is not None else best.ratio
    first = corners[0]
    gm = si_number(args.gm) if args.gm is not None else DEFAULT_GM_S
    return inverter.size_for_gm(gm, ratio, l_um, *tables[first.name], first.vdd_v, not args.single)


def print_inverter(args: argparse.Namespace) -> int:
    corners = gmid.load_corners(args.limits)
    tables = gmc_tables(corners, args.tables)
    shape = inverter_shape(args, corners, tables)
    kit = kitmod.load_kit(args.kit)
    print(f"inverter {shape.label()} (PMOS to NMOS ratio {shape.ratio:.2f}) from the tables in {args.tables}")
    for corner in corners:
        vdd = corner.vdd_v if args.vdd is None else si_number(args.vdd)
        print(f"  table    {inverter.predict(shape, *tables[corner.name], vdd).line()}")
        if args.simulate:
            folder = args.work / f"{corner.name}_{vdd:g}V"
            print(f"  ngspice  {inverter.simulate(shape, corner, vdd, folder, kit).line()}")
    if args.out is not None:
        path = args.out / f"{inverter.CELL}.spice"
        spice.write_text(path, inverter.cell_netlist(shape))
        print(f"wrote {path}")
    return 0


def build_gmc_lpf(args: argparse.Namespace) -> int:
    corners = gmid.load_corners(args.limits)
    rows = design.load_rows(args.limits)
    tables = gmc_tables(corners, args.tables)
    scale = None if args.scale is None else si_number(args.scale)
    f0 = None if args.f0 is None else si_number(args.f0)
    try:
        load = si_number(args.load)
    except sizing_mod.SizingError as error:
        raise gmid.GmidError(f"the load on each output: {error}") from error
    drawing = design.Drawing()
    if args.length is not None:
        unit = drawing.unit
        drawing = replace(drawing, unit=inverter.Shape(unit.wn_um, unit.wp_um, si_number(args.length) * 1e6, unit.folded))
    if args.pass_width is not None:
        drawing = replace(drawing, pass_w_um=si_number(args.pass_width) * 1e6)
    wiring = design.Wiring.none() if args.wiring is None else gmc_extracted.load_table(args.wiring)
    drawn = design.design(corners, tables, rows, drawing, scale=scale, f0_hz=f0, wiring=wiring, load_f=load)
    text = design.netlist(drawn)
    print("\n".join(drawn.lines()))
    if args.simulate:
        kit = kitmod.load_kit(args.kit)
        netlist = args.work / f"{design.CELL}.spice"
        spice.write_text(netlist, text)
        print(f"ngspice, {args.bench}:")
        for corner in corners:
            found = design.simulate(args.bench, netlist, corner, args.work / corner.name, kit, load)
            print(
                f"  {corner.name:<10} {found['vddf_v']:.3f} V  -3 dB {found['f3db_ghz']:5.2f} GHz"
                f"  ripple {found['ripple_db']:5.2f} dB  IDD {found['idd_ma']:5.2f} mA"
            )
    if args.out is not None:
        path = args.out / f"{design.CELL}.spice"
        spice.write_text(path, text)
        print(f"wrote {path}")
    if args.out is not None and not args.no_layout:
        kit = kitmod.load_kit(args.kit)
        sheet, placed = gmc_layout.draw(drawn, kit)

        # Abstract and symbol in memory before any file
        abstract = lef.lef_text(design.CELL, placed.outline.in_um(), placed.pins, design.PORTS)
        views = [(args.out / f"{design.CELL}.lef", abstract), (args.out / f"{design.CELL}.sym", symbol.symbol_text(design.CELL, design.PORTS))]
        gds_path = args.out / f"{design.CELL}.gds"
        written = [gds_path, *(view for view, _ in views)]
        try:
            gmc_layout.write_gds(sheet, gds_path)
            for view, view_text in views:
                write_view(view, view_text)
        except BaseException:
            remove_files(written)
            raise
        box = placed.outline
        print(f"layout {box.width / 1000:.2f} um x {box.height / 1000:.2f} um; generator's wiring estimate:")
        print("  " + placed.wiring().line())
        for view in written:
            print(f"wrote {view}")
    return 0


def write_gmc_wiring(args: argparse.Namespace) -> int:
    found = gmc_extracted.read(args.extracted)
    wiring = design.Wiring.of({node: found.farad(node) for node in design.NODES}, gmc_extracted.DRAWN_RATIOS, args.reference_trim)
    print(wiring.line())
    gmc_extracted.write_table(wiring, args.out, args.named)
    print(f"wrote {args.out}")
    return 0


def run_study(args: argparse.Namespace) -> int:
    corners = gmid.load_corners(args.limits)
    options = report.Options(
        corners=corners,
        tables=gmc_tables(corners, args.tables),
        ripple_max_db=gmid.row_limit(args.limits, "ripple", "dB", "max"),
        current_max_a=gmid.row_limit(args.limits, "supply_current", "mA", "max") * 1e-3,
        work=None if args.no_simulate else args.work,
        jobs=args.jobs,
        kit=kitmod.load_kit(args.kit),
    )
    report.print_study(options)
    return 0


def size_request(args: argparse.Namespace) -> sizing_mod.Request:
    stages = None
    if args.stages is not None:
        if not re.fullmatch(r"\d+", args.stages.strip()):
            raise sizing_mod.SizingError(f"the stage count must be a whole number from 1 to {sizing_mod.MAX_STAGES}, got {args.stages!r}")
        stages = int(args.stages)
    return sizing_mod.Request(
        band_hz=(si_number(args.band[0]), si_number(args.band[1])),
        irr_dbc=None if args.irr is None else si_number(args.irr),
        irr_mismatch_dbc=None if args.irr_mismatch is None else si_number(args.irr_mismatch),
        source_ohm=si_number(args.source),
        load_farad=si_number(args.load),
        stages=stages,
        lo_amp_db=si_number(args.lo_amp_db),
        lo_phase_deg=si_number(args.lo_phase_deg),
    )


class Parser(argparse.ArgumentParser):
    """Reports a usage error in one line, and reads -1G as a value, not an option."""

    def __init__(self, *args: Any, **kwargs: Any) -> None:
        super().__init__(*args, **kwargs)
        self._negative_number_matcher = re.compile(r"^-(\d|\.\d)")

    def error(self, message: str) -> NoReturn:
        print(f"diequad: {self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv: list[str] | None = None) -> int:
    parser = Parser(prog="diequad", description="RC polyphase filters on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    ppf3 = commands.add_parser("ppf3", help="size the default 0.95 GHz to 2.15 GHz filter and build its netlist and GDS")
    ppf3.add_argument("--out", type=Path, default=Path("build/ppf3"))
    ppf3.add_argument("--kit", default=kitmod.KIT_NAME)
    ppf3.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file with the corners and rows")

    size = commands.add_parser("size", help="size a polyphase filter for a band, an IRR target, a source and a load")
    size.add_argument("--band", nargs=2, metavar=("F_LOW", "F_HIGH"), default=["950M", "2.15G"], help="band edges in Hz")
    size.add_argument("--irr", metavar="DBC", help="IRR target at every corner with an ideal LO (default: the specification's typical row)")
    size.add_argument("--irr-mismatch", metavar="DBC", help="IRR target of the 0.1th percentile of mismatch samples at typical (default: the specification's mismatch row)")
    size.add_argument("--source", metavar="OHM", default="100", help="differential source resistance")
    size.add_argument("--load", metavar="FARAD", default="100f", help="load on each output")
    size.add_argument("--stages", metavar="N", help="stage count, 1 to 4 (default: the least that holds the budget)")
    size.add_argument("--lo-amp-db", metavar="DB", default="0", help="LO amplitude error, magnitude")
    size.add_argument("--lo-phase-deg", metavar="DEG", default="0", help="LO phase error, magnitude")
    size.add_argument("--json", action="store_true", help="print one JSON object instead of the tables")
    size.add_argument("--out", type=Path, help="write the netlist, and the GDS of a 3-stage filter, here")
    size.add_argument("--kit", default=kitmod.KIT_NAME)
    size.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file with the corners and rows")

    budget = commands.add_parser("irr", help="IRR from I/Q errors, and the largest errors for an IRR target")
    budget.add_argument("--amp-db", type=float, help="IF amplitude error (dB)")
    budget.add_argument("--phase-deg", type=float, help="IF phase error (deg)")
    budget.add_argument("--target", type=float, help="IRR target (dBc)")
    budget.add_argument("--lo-amp-db", type=float, default=0.0, help="LO amplitude error (dB)")
    budget.add_argument("--lo-phase-deg", type=float, default=0.0, help="LO phase error (deg)")

    commands.add_parser("bandwidths", help="ideal 1- to 4-stage bandwidths beside the paper's")

    sweep = commands.add_parser("gmid", help="sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and write the gm/ID tables")
    sweep.add_argument("--out", type=Path, default=gmid.TABLES, help="folder for the tables")
    sweep.add_argument("--work", type=Path, default=Path("build/gmid"), help="run folders, one a sweep")
    sweep.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="sweeps run at once")
    sweep.add_argument("--kit", default=kitmod.KIT_NAME)
    sweep.add_argument("--limits", type=Path, default=GMC_LIMITS, help="locked limits file with the gm-C corners")

    cell = commands.add_parser("inverter", help="the inverter transconductor at every gm-C corner, from the tables and ngspice")
    cell.add_argument("--wn", metavar="METRE", help="NMOS width (with --wp), such as 2u")
    cell.add_argument("--wp", metavar="METRE", help="PMOS width (with --wn)")
    cell.add_argument("--l", metavar="METRE", help="gate length (default: the slow_cold search's with --gm, 0.13u with --wn)")
    cell.add_argument("--gm", metavar="SIEMENS", help="size the shape for this gm at the first corner (default 6m)")
    cell.add_argument("--ratio", metavar="WP/WN", help="PMOS to NMOS width ratio with --gm (default: the slow_cold search's)")
    cell.add_argument("--vdd", metavar="VOLT", help="supply at every corner (default: the corner's own)")
    cell.add_argument("--single", action="store_true", help="draw each device as one finger (default: folded into fingers near 2 um)")
    cell.add_argument("--simulate", action="store_true", help="also run the cell in ngspice")
    cell.add_argument("--work", type=Path, default=Path("build/inverter"), help="run folders for --simulate")
    cell.add_argument("--out", type=Path, help=f"write the cell's netlist ({inverter.CELL}.spice) here")
    cell.add_argument("--tables", type=Path, default=gmid.TABLES, help="folder of the gm/ID tables")
    cell.add_argument("--kit", default=kitmod.KIT_NAME)
    cell.add_argument("--limits", type=Path, default=GMC_LIMITS, help="locked limits file with the gm-C corners")

    inverter_study = commands.add_parser("inverter-study", help="the inverter's speed bound over the corners and the biquad it allows")
    inverter_study.add_argument("--no-simulate", action="store_true", help="table figures only, no ngspice runs")
    inverter_study.add_argument("--work", type=Path, default=Path("build/inverter_study"), help="run folders")
    inverter_study.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    inverter_study.add_argument("--tables", type=Path, default=gmid.TABLES, help="folder of the gm/ID tables")
    inverter_study.add_argument("--kit", default=kitmod.KIT_NAME)
    inverter_study.add_argument("--limits", type=Path, default=GMC_LIMITS, help="locked limits file with the gm-C corners and rows")

    lowpass = commands.add_parser("gmc-lpf", help="size the gm-C low-pass and its supply loop from the tables, and write its schematic")
    lowpass.add_argument("--scale", metavar="UNITS", help="integrators of this many unit inverters (default: the widest that the current row allows)")
    lowpass.add_argument("--f0", metavar="HZ", help="f0 of the typical response (default: the least that holds the ripple row at the design's Q, times the reference's largest rise)")
    lowpass.add_argument("--length", metavar="METRE", help="gate length of the unit inverter (default 0.13u)")
    lowpass.add_argument("--pass-width", metavar="METRE", help="width of the pass device (default 1200u)")
    lowpass.add_argument("--load", metavar="FARAD", default="100f", help="load on each output, which --simulate sets in the bench")
    lowpass.add_argument("--simulate", action="store_true", help="also run the ac bench in ngspice at every corner")
    lowpass.add_argument("--bench", type=Path, default=Path("benches/gmc_lpf_ac.sp"), help="ac bench for --simulate")
    lowpass.add_argument("--work", type=Path, default=Path("build/gmc_lpf_runs"), help="run folders for --simulate")
    lowpass.add_argument("--out", type=Path, help=f"write the schematic ({design.CELL}.spice) and the layout ({design.CELL}.gds) here")
    lowpass.add_argument("--no-layout", action="store_true", help="write the schematic alone")
    lowpass.add_argument("--wiring", type=Path, default=gmid.TABLES / gmc_extracted.TABLE_NAME, help="table of each filter node's wiring capacitance (default: the committed extracted figures)")
    lowpass.add_argument("--no-wiring", dest="wiring", action="store_const", const=None, help="size without wiring capacitance")
    lowpass.add_argument("--tables", type=Path, default=gmid.TABLES, help="folder of the gm/ID tables")
    lowpass.add_argument("--kit", default=kitmod.KIT_NAME)
    lowpass.add_argument("--limits", type=Path, default=GMC_LIMITS, help="locked limits file with the gm-C corners and rows")

    wiring_table = commands.add_parser("gmc-wiring", help="read each filter node's wiring capacitance from an extracted gmc_lpf and write the table that gmc-lpf sizes with")
    wiring_table.add_argument("--extracted", type=Path, default=Path("build/signoff/gmc_lpf/netlists/gmc_lpf.spice"), help="extracted netlist of gmc_lpf")
    wiring_table.add_argument("--named", required=True, help="the run that made the extraction, for the table's header")
    wiring_table.add_argument("--reference-trim", type=float, required=True, help="the reference length over the model's, chosen on the extracted netlist")
    wiring_table.add_argument("--out", type=Path, default=gmid.TABLES / gmc_extracted.TABLE_NAME)

    layout_check = commands.add_parser("check-layout", help="R-C path lengths, via counts and the ground strap of a drawn filter")
    layout_check.add_argument("gds", type=Path, metavar="GDS")
    layout_check.add_argument("--cell", help="the filter's cell (default: the only top cell)")

    symbol_check = commands.add_parser("check-symbol", help="netlist a testbench that places a cell's symbol as x1 in xschem batch mode and check the instance's pins against the cell's ports")
    symbol_check.add_argument("testbench", type=Path, metavar="SCHEMATIC")
    symbol_check.add_argument("--rcfile", type=Path, default=Path("views/xschemrc"), help="xschem rcfile (default views/xschemrc)")
    symbol_check.add_argument("--work", type=Path, default=Path("build/check_symbol"), help="run folder")
    symbol_check.add_argument("--symbol", type=Path, help="the symbol file that xschem must resolve for x1's cell")

    va_model = commands.add_parser("ppf3-model", help="fit the ppf3 Verilog-A model to an extracted netlist, or check a model against one")
    va_model.add_argument("--extracted", type=Path, default=Path("build/extracted/ppf3.spice"), help="extracted netlist of ppf3")
    va_model.add_argument("--out", type=Path, default=Path("views/ppf3.va"), help="the model to write, or with --check to compare")
    va_model.add_argument("--check", action="store_true", help="compile the model and compare it with the extracted netlist in ngspice; exit 1 on a miss")
    va_model.add_argument("--work", type=Path, default=Path("build/ppf3_model"), help="run folders")
    va_model.add_argument("--kit", default=kitmod.KIT_NAME)

    sheet = commands.add_parser("datasheet", help="write the datasheet of ppf3 or gmc_lpf and its plots from a signoff run and the LEF")
    sheet.add_argument("--cell", choices=list(datasheet.CELLS), help="the block; without it the one MACRO of --lef names the block, and without --lef too it is ppf3")
    sheet.add_argument("--run", type=Path, help="signoff run folder with spec/table.md, spec/values.csv and the ac runs (build/signoff/CELL)")
    sheet.add_argument("--lef", type=Path, help="LEF abstract with the pins and the outline (views/CELL.lef)")
    sheet.add_argument("--named", required=True, metavar="TEXT", help="how the datasheet names the run, such as 'signoff run signoff/ppf3.toml at commit 1234abc'")
    sheet.add_argument("--out", type=Path, help="the datasheet, doc/CELL_datasheet.md; its plots go to the folder of the same name")
    sheet.add_argument("--limits", type=Path, help="limits file with the corners and rows, whose include is followed (signoff/ppf3.limits.toml, signoff/gmc_lpf.toml)")

    sheet_compare = commands.add_parser("datasheet-compare", help="hold a committed datasheet to one rebuilt from another run of the same design, number by number")
    sheet_compare.add_argument("committed", type=Path, metavar="COMMITTED")
    sheet_compare.add_argument("rebuilt", type=Path, metavar="REBUILT")
    sheet_compare.add_argument("--relative", type=float, default=0.01, help="largest relative difference of a number (default 0.01)")
    sheet_compare.add_argument("--absolute", type=float, default=0.001, help="largest difference of a number near zero, in its own unit (default 0.001)")

    model_table = commands.add_parser("model-table", help="the sizer's predicted figures beside the extracted layout's at every corner")
    model_table.add_argument("--sized", type=Path, required=True, metavar="JSON", help="output of diequad size --json")
    model_table.add_argument("--run", type=Path, default=Path("build/signoff/ppf3"), help="signoff run or sim folder with spec/values.csv")
    model_table.add_argument("--rst", action="store_true", help="print an rst list-table, and the notes on standard error")
    model_table.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file with the corners")

    parts = commands.add_parser("extracted-parts", help="the figures of an extracted ppf3 solved whole, without its coupling capacitors and without any wiring capacitance")
    parts.add_argument("--extracted", type=Path, default=Path("build/extracted/ppf3.spice"), help="extracted netlist of ppf3")
    parts.add_argument("--band", nargs=2, metavar=("F_LOW", "F_HIGH"), default=["950M", "2.15G"], help="band that the filter was sized for, with its loss point as diequad size takes it")
    parts.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file with the corners")

    args = parser.parse_args(argv)
    try:
        if args.command == "ppf3":
            return run_sizer(sizing_mod.Request(), args.kit, args.limits, args.out, as_json=False)
        if args.command == "size":
            return run_sizer(size_request(args), args.kit, args.limits, args.out, args.json)
        if args.command == "irr":
            return print_irr(args)
        if args.command == "bandwidths":
            return print_bandwidths()
        if args.command == "check-layout":
            return check_layout(args.gds, args.cell)
        if args.command == "gmid":
            return build_gmid(args)
        if args.command == "inverter":
            return print_inverter(args)
        if args.command == "gmc-lpf":
            return build_gmc_lpf(args)
        if args.command == "gmc-wiring":
            return write_gmc_wiring(args)
        if args.command == "inverter-study":
            return run_study(args)
        if args.command == "check-symbol":
            return check_symbol(args.testbench, args.rcfile, args.work, args.symbol)
        if args.command == "datasheet":
            return datasheet.main(args.run, args.lef, args.limits, args.named, args.out, args.cell)
        if args.command == "datasheet-compare":
            return datasheet.compare_main(args.committed, args.rebuilt, datasheet.Tolerance(args.relative, args.absolute))
        if args.command == "ppf3-model":
            return veriloga.main(args.extracted, args.out, args.work, kitmod.load_kit(args.kit), args.check)
        if args.command == "model-table":
            return compare.main(args.sized, args.run, args.limits, args.rst)
        if args.command == "extracted-parts":
            band = sizing_mod.Request(band_hz=(si_number(args.band[0]), si_number(args.band[1])))
            return print_extracted_parts(args.extracted, band.bench(), args.limits)
    except (kitmod.KitError, irr.IrrError, ngspice.NgspiceError, OutputError, ValueError) as error:  # SizingError, LayoutError, GmidError and TableError are ValueErrors
        print(f"diequad: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"diequad: {where}{error.strerror or error}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
