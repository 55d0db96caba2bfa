# Inverter study report

from __future__ import annotations

from collections.abc import Callable, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from diequad import kit as kitmod
from diequad.gmc import study
from diequad.gmc.gmid import FINGER_UM, FOLDED_FINGERS, LENGTHS_UM, Corner, GmidError
from diequad.gmc.inverter import RATIOS, Figures, Shape, best_shape, predict, simulate
from diequad.gmc.lookup import Table, TableError

REFERENCE_SHAPE = Shape(2.0, 4.0, 0.13)
SUPPLIES_V = (0.9, 1.0, 1.08, 1.2, 1.32)
SEARCH_CORNER = "slow_cold"

# Lock point of the supply loop: f0 at typical, 10% above the least f0 that
# holds the ripple row, for the wiring and output conductance the estimate leaves out
F0_MARGIN = 1.1
DROPOUT_V = 0.02
SCALES = (20.0, 40.0)


@dataclass(frozen=True)
class Options:
    corners: tuple[Corner, ...]
    tables: dict[str, tuple[Table, Table]]
    ripple_max_db: float
    current_max_a: float
    work: Path | None = None
    jobs: int = 1
    scales: Sequence[float] = SCALES
    dropout_v: float = DROPOUT_V
    kit: kitmod.Kit | None = None
    lengths_um: Sequence[float] = LENGTHS_UM


def _corner(options: Options, name: str) -> Corner:
    for corner in options.corners:
        if corner.name == name:
            return corner
    raise GmidError(f"the specification has no corner {name}")


def _simulated(options: Options, runs: Sequence[tuple[Shape, Corner, float]]) -> list[Figures]:
    if options.work is None or options.kit is None:
        return []
    work, kit = options.work, options.kit

    def one(run: tuple[Shape, Corner, float]) -> Figures:
        shape, corner, vdd = run
        folder = work / f"{corner.name}_{vdd:g}V_{shape.wn_um:g}_{shape.wp_um:g}_{shape.l_um:g}"
        return simulate(shape, corner, vdd, folder, kit)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        return list(pool.map(one, runs))


def compare_lines(options: Options, shape: Shape, runs: Sequence[tuple[Corner, float]]) -> list[str]:
    """Table and ngspice figures of one shape, run by run."""
    predicted = [predict(shape, *options.tables[corner.name], vdd) for corner, vdd in runs]
    simulated = _simulated(options, [(shape, corner, vdd) for corner, vdd in runs])
    lines = []
    for index, figures in enumerate(predicted):
        lines.append(f"  table    {figures.line()}")
        if simulated:
            found = simulated[index]
            lines.append(f"  ngspice  {found.line()}")
            lines.append(
                f"           table against ngspice: gm {figures.gm_s / found.gm_s - 1:+.1%},"
                f" bound {figures.bound_hz / found.bound_hz - 1:+.1%}, current {figures.current_a / found.current_a - 1:+.1%}"
            )
    return lines


def lock_line(lock: study.Lock) -> str:
    held = lock.reach
    return (
        f"    {lock.corner:<10} {lock.supply_v:5.3f} V {lock.state:<9}  f0 {held.f0_hz / 1e9:4.2f} GHz Q {held.q:5.3f}"
        f"  ripple {study.ripple_db(held.f0_hz, held.q):5.2f} dB  -3 dB {study.f3db_hz(held.f0_hz, held.q) / 1e9:4.2f} GHz"
        f"  {held.current_a * 1e3:5.2f} mA"
    )


def print_study(options: Options, out: Callable[[str], None] = print) -> None:
    unit_note = "figures of one inverter at its trip point; 'unit' inverters are folded with an NMOS of 1 um"
    out("gm-C inverter study")
    out(f"corners: {', '.join(f'{c.name} ({c.process}, {c.vdd_v:g} V, {c.temp_c:g} C)' for c in options.corners)}")
    out(unit_note)
    if options.work is None:
        out("ngspice: not run (--no-simulate)")

    # Compare the reference inverter
    out("")
    out(f"1. Reference inverter, {REFERENCE_SHAPE.label()}, at each corner's supply")
    for text in compare_lines(options, REFERENCE_SHAPE, [(corner, corner.vdd_v) for corner in options.corners]):
        out(text)

    # Search the shapes at slow_cold
    search = _corner(options, SEARCH_CORNER)
    nmos, pmos = options.tables[search.name]
    out("")
    out(f"2. Shape search at {search.name}, {search.vdd_v:g} V, folded: PMOS to NMOS ratio {RATIOS[0]:g} to {RATIOS[-1]:g} at each length")
    for l_um in options.lengths_um:
        try:
            shape, figures = best_shape(nmos, pmos, search.vdd_v, [l_um])
        except TableError as error:
            out(f"  L {l_um:g} um: {error}")
            continue
        out(f"  L {l_um:<5g} um  best ratio {shape.ratio:3.1f}  bound {figures.bound_hz / 1e9:5.2f} GHz  gm/gds {figures.gm_s / figures.gds_s:5.1f}")
    best, figures = best_shape(nmos, pmos, search.vdd_v, options.lengths_um)
    out(f"  highest bound at {search.name}: L {best.l_um:g} um, ratio {best.ratio:g}, {figures.bound_hz / 1e9:.2f} GHz")

    # Run that shape over corners and supplies
    unit = Shape(1.0, best.ratio, best.l_um, folded=True)
    drawn = Shape(FINGER_UM * FOLDED_FINGERS, FINGER_UM * FOLDED_FINGERS * best.ratio, best.l_um, folded=True)
    out("")
    out(f"3. L {best.l_um:g} um, ratio {best.ratio:g} at each corner's supply, drawn as {drawn.label()}")
    for text in compare_lines(options, drawn, [(corner, corner.vdd_v) for corner in options.corners]):
        out(text)
    out(f"   and against the supply (table, bound in GHz at {', '.join(f'{v:g} V' for v in SUPPLIES_V)})")
    for corner in options.corners:
        bounds = [predict(unit, *options.tables[corner.name], vdd).bound_hz / 1e9 for vdd in SUPPLIES_V]
        out(f"  {corner.name:<10} " + "  ".join(f"{value:6.2f}" for value in bounds))

    # Find the best shape at every corner
    out("")
    out("4. Highest bound at each corner's supply (table, folded)")
    shapes: dict[str, Shape] = {}
    for corner in options.corners:
        shape, found = best_shape(*options.tables[corner.name], corner.vdd_v, options.lengths_um)
        shapes[corner.name] = shape
        out(f"  {corner.name:<10} L {shape.l_um:g} um, ratio {shape.ratio:3.1f}: {found.bound_hz / 1e9:5.2f} GHz")

    # Find the target response
    f0, q = study.least_f0(options.ripple_max_db)
    biquad = study.Biquad(q)
    out("")
    out(f"5. Ripple row: {options.ripple_max_db:g} dB from {study.RIPPLE_BAND_HZ[0] / 1e6:g} MHz to {study.RIPPLE_BAND_HZ[1] / 1e9:g} GHz")
    out(f"  least f0 {f0 / 1e9:.3f} GHz at Q {q:.3f}, -3 dB at {study.f3db_hz(f0, q) / 1e9:.3f} GHz")

    # Reach the target at every corner
    candidates = {f"slow_cold shape (L {best.l_um:g} um, ratio {best.ratio:g})": unit}
    slow_shape = shapes.get("slow")
    if slow_shape is not None and slow_shape != best:
        candidates[f"slow shape (L {slow_shape.l_um:g} um, ratio {slow_shape.ratio:g})"] = Shape(1.0, slow_shape.ratio, slow_shape.l_um, folded=True)
    out("")
    out(f"6. Biquad at Q {q:.3f} with {biquad.load_f * 1e15:g} fF per output, gain {biquad.gain:g}, common-mode sets of {biquad.cm_share:g} of each kind")
    out(f"  at each corner's supply less {options.dropout_v * 1e3:g} mV: the inverter's bound, the biquad's ceiling, and what {f0 / 1e9:.2f} GHz takes")
    for title, shape in candidates.items():
        out(f"  {title}")
        for corner in options.corners:
            found = predict(shape, *options.tables[corner.name], corner.vdd_v - options.dropout_v)
            top = study.ceiling_hz(found, biquad)
            text = f"    {corner.name:<10} bound {found.bound_hz / 1e9:5.2f} GHz  ceiling {top / 1e9:5.2f} GHz"
            if top > f0:
                cost = study.scale_for(found, f0, biquad)
                text += f"  scale {cost.scale:6.1f}  {cost.current_a * 1e3:5.2f} mA"
            else:
                text += "  out of reach"
            out(text)

    # Lock the supply loop on the slow corner's shape
    f0_lock = F0_MARGIN * f0
    shape = unit if slow_shape is None else Shape(1.0, slow_shape.ratio, slow_shape.l_um, folded=True)
    out("")
    out(
        f"7. Supply loop on L {shape.l_um:g} um, ratio {shape.ratio:g}: unit gm held at {f0_lock / 1e9:.2f} GHz at tt times the rppd"
        f" reference's conductance share, supply at most VDD less {options.dropout_v * 1e3:g} mV"
    )
    for scale in options.scales:
        out(f"  integrators of {scale:g} units")
        try:
            locks = study.lock_table(shape, options.corners, options.tables, scale, f0_lock, options.dropout_v, biquad)
        except GmidError as error:
            out(f"    {error}")
            continue
        out(f"    damping {locks[0].reach.damping:.1f} units, common-mode loop gain {locks[0].reach.cm_loop_gain:.2f}")
        for lock in locks:
            untuned = study.reach(predict(shape, *options.tables[lock.corner], _corner(options, lock.corner).vdd_v), scale, biquad, lock.reach.damping)
            out(f"{lock_line(lock)}   untuned at VDD: f0 {untuned.f0_hz / 1e9:4.2f} GHz, {untuned.current_a * 1e3:5.2f} mA")

    # Find the widest integrators the current row allows
    scale, locks = study.largest_scale(shape, options.corners, options.tables, f0_lock, options.dropout_v, biquad, options.current_max_a)
    worst = max(locks, key=lambda lock: lock.reach.current_a)
    out(f"  the current row of {options.current_max_a * 1e3:g} mA allows integrators of up to {scale:.1f} units ({worst.corner} draws the most)")
    for lock in locks:
        out(lock_line(lock))
