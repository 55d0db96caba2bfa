# Inverter transconductor

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from diequad import kit as kitmod
from diequad import ngspice, spice
from diequad.gmc.gmid import FINGER_UM, Corner, GmidError, mos_library
from diequad.gmc.lookup import Table, TableError

CELL = "gmc_inv"
PORTS = ("IN", "OUT", "VDD", "VSS")

# Frequency of the small-signal run, where the speed bound matters
PROBE_HZ = 1e9

# Supply range the study covers: the tuned supply can sit anywhere in it
SUPPLY_RANGE_V = (0.75, 1.32)

# Shapes the study tries at slow_cold
RATIOS = tuple(round(0.5 + 0.1 * step, 1) for step in range(46))


def fingers(width_um: float, folded: bool) -> int:
    """Finger count of a device: one, or an even count of fingers near 2 um that share their drains."""
    if not folded:
        return 1
    return 2 * max(1, round(width_um / (2 * FINGER_UM)))


@dataclass(frozen=True)
class Shape:
    """NMOS and PMOS of one inverter, each a single finger or folded into fingers near 2 um."""

    wn_um: float
    wp_um: float
    l_um: float
    folded: bool = False

    def __post_init__(self) -> None:
        for name, value in (("NMOS width", self.wn_um), ("PMOS width", self.wp_um), ("gate length", self.l_um)):
            if not math.isfinite(value) or value <= 0:
                raise GmidError(f"the inverter's {name} must be a positive number of um, got {value!r}")

    @property
    def ratio(self) -> float:
        return self.wp_um / self.wn_um

    def label(self) -> str:
        style = "folded" if self.folded else "single fingers"
        return f"{self.wn_um:g} um and {self.wp_um:g} um at L {self.l_um:g} um, {style}"


@dataclass(frozen=True)
class Figures:
    """Small-signal figures of an inverter at its trip point."""

    corner: str
    vdd_v: float
    trip_v: float
    gm_s: float
    gds_s: float
    current_a: float
    cin_f: float
    cout_f: float

    @property
    def bound_hz(self) -> float:
        return self.gm_s / (2 * math.pi * (self.cin_f + self.cout_f))

    def line(self) -> str:
        return (
            f"{self.corner:<10} {self.vdd_v:5.2f} V  trip {self.trip_v:.3f} V  gm {self.gm_s * 1e6:7.1f} uS"
            f"  I {self.current_a * 1e6:7.1f} uA  Cin {self.cin_f * 1e15:6.2f} fF  Cout {self.cout_f * 1e15:6.2f} fF"
            f"  gm/gds {self.gm_s / self.gds_s:5.1f}  bound {self.bound_hz / 1e9:6.2f} GHz"
        )


def check_supply(vdd_v: float) -> float:
    low, high = SUPPLY_RANGE_V
    if not math.isfinite(vdd_v) or not low - 1e-9 <= vdd_v <= high + 1e-9:
        raise GmidError(f"the inverter supply must lie from {low:g} V to {high:g} V, got {vdd_v!r}")
    return vdd_v


def predict(shape: Shape, nmos: Table, pmos: Table, vdd_v: float) -> Figures:
    """The inverter at its trip point from the tables: equal currents, VDS equal to VGS on both sides."""
    check_supply(vdd_v)
    if nmos.device != "sg13_lv_nmos" or pmos.device != "sg13_lv_pmos":
        raise TableError(f"the inverter needs the sg13_lv_nmos and sg13_lv_pmos tables, got {nmos.device} and {pmos.device}")
    if nmos.corner != pmos.corner:
        raise TableError(f"the NMOS table is at {nmos.corner} and the PMOS table at {pmos.corner}")

    # Solve the trip point inside the tables
    low = max(nmos.vds_v[0], vdd_v - pmos.vds_v[-1])
    high = min(nmos.vds_v[-1], vdd_v - pmos.vds_v[0])

    def excess(trip: float) -> float:
        down = nmos.at(shape.l_um, trip, trip).id_a_per_um * shape.wn_um
        up = pmos.at(shape.l_um, vdd_v - trip, vdd_v - trip).id_a_per_um * shape.wp_um
        return math.log(down / up)

    if low >= high or excess(low) * excess(high) > 0:
        raise TableError(f"the trip point of {shape.label()} at {vdd_v:g} V lies outside the {nmos.corner} tables")
    trip = float(brentq(excess, low, high, xtol=1e-7))

    # Sum both devices at the trip point
    n = nmos.at(shape.l_um, trip, trip)
    p = pmos.at(shape.l_um, vdd_v - trip, vdd_v - trip)
    if shape.folded:
        cin = n.cgg_folded_f_per_um * shape.wn_um + p.cgg_folded_f_per_um * shape.wp_um
        cout = n.cdd_folded_f_per_um * shape.wn_um + p.cdd_folded_f_per_um * shape.wp_um
    else:
        cin = n.cgg_f_per_um * shape.wn_um + p.cgg_f_per_um * shape.wp_um
        cout = n.cdd_f_per_um * shape.wn_um + p.cdd_f_per_um * shape.wp_um
    return Figures(
        corner=nmos.corner,
        vdd_v=vdd_v,
        trip_v=trip,
        gm_s=n.gm_s_per_um * shape.wn_um + p.gm_s_per_um * shape.wp_um,
        gds_s=n.gds_s_per_um * shape.wn_um + p.gds_s_per_um * shape.wp_um,
        current_a=n.id_a_per_um * shape.wn_um,
        cin_f=cin,
        cout_f=cout,
    )


def size_for_gm(gm_s: float, ratio: float, l_um: float, nmos: Table, pmos: Table, vdd_v: float, folded: bool = True) -> Shape:
    """Widths on the layout grid that give a transconductance at the tables' corner and a supply."""
    if not math.isfinite(gm_s) or gm_s <= 0:
        raise GmidError(f"the target transconductance must be positive, got {gm_s!r}")
    unit = predict(Shape(1.0, ratio, l_um, folded), nmos, pmos, vdd_v)
    wn = kitmod.snap(gm_s / unit.gm_s)
    if wn < 0.15:
        raise GmidError(f"{gm_s * 1e6:g} uS needs an NMOS narrower than the kit's 0.15 um")
    return Shape(wn, kitmod.snap(wn * ratio), l_um, folded)


def best_shape(
    nmos: Table, pmos: Table, vdd_v: float, lengths_um: Sequence[float], ratios: Sequence[float] = RATIOS, folded: bool = True
) -> tuple[Shape, Figures]:
    """The length and PMOS to NMOS ratio with the highest speed bound at one corner and supply."""
    best: tuple[Shape, Figures] | None = None
    for l_um in lengths_um:
        for ratio in ratios:
            shape = Shape(1.0, ratio, l_um, folded)
            try:
                figures = predict(shape, nmos, pmos, vdd_v)
            except TableError:
                continue
            if best is None or figures.bound_hz > best[1].bound_hz:
                best = (shape, figures)
    if best is None:
        raise TableError(f"no shape has its trip point inside the {nmos.corner} tables at {vdd_v:g} V")
    return best


def cell_netlist(shape: Shape, cell: str = CELL) -> str:
    return spice.render(
        "gmc_inv.spice.j2",
        cell=cell,
        ports=" ".join(PORTS),
        wn=f"{shape.wn_um:.3f}",
        wp=f"{shape.wp_um:.3f}",
        l=f"{shape.l_um:.3f}",
        ngn=fingers(shape.wn_um, shape.folded),
        ngp=fingers(shape.wp_um, shape.folded),
        generator="diequad.gmc.inverter.cell_netlist",
    )


def bench_deck(netlist: Path, corner: Corner, vdd_v: float, kit: kitmod.Kit, cell: str = CELL) -> str:
    return spice.render(
        "gmc_inv_bench.sp.j2",
        cell=cell,
        netlist=netlist,
        library=mos_library(kit),
        corner=corner,
        vdd=f"{check_supply(vdd_v):g}",
        probe_hz=f"{PROBE_HZ:g}",
        generator="diequad.gmc.inverter.bench_deck",
    )


def simulate(shape: Shape, corner: Corner, vdd_v: float, folder: Path, kit: kitmod.Kit) -> Figures:
    """ngspice's operating point and 1 GHz admittances of the cell at its trip point."""
    folder = folder.resolve()
    netlist = folder / f"{CELL}.spice"
    spice.write_text(netlist, cell_netlist(shape))
    found = ngspice.run(bench_deck(netlist, corner, vdd_v, kit), folder, kit, modules=ngspice.MOS_MODULES)
    names = ("trip_v", "current_a", "gm_s", "gds_s", "cin_f", "cout_f")
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.NgspiceError(f"the inverter bench in {folder} printed no {', '.join(missing)}")
    return Figures(corner.name, vdd_v, **{name: found[name] for name in names})
