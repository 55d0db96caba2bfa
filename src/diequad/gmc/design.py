# gm-C low-pass sizing and supply loop

from __future__ import annotations

import math
import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import numpy.typing as npt
from scipy.optimize import brentq

from diequad import kit as kitmod
from diequad import ngspice, spice
from diequad.gmc import study
from diequad.gmc.gmid import Corner, GmidError, mos_library, row_limit
from diequad.gmc.inverter import SUPPLY_RANGE_V, Figures, Shape, fingers, predict
from diequad.gmc.lookup import Table, TableError

Complex = npt.NDArray[np.complex128]
Real = npt.NDArray[np.float64]

CELL = "gmc_lpf"
PORTS = ("IN_P", "IN_N", "OUT_P", "OUT_N", "VDD", "VSS")
SIDES = (("P", "N"), ("N", "P"))
NODES = ("GATE_P", "GATE_N", "N1_P", "N1_N", "OUT_P", "OUT_N")

# Unit inverter of every transconductor, from the inverter study
UNIT = Shape(1.0, 1.1, 0.13, folded=True)
CM_SHARE = 0.5

# Typical response. The reference rppd moves the locked f0 with its sheet
# resistance and temperature, so f0 at tt sits the reference's largest rise
# above the least f0 that holds the ripple row. The peak leaves this much of
# the row for the Q, which rises at the cold corners where gm/gds is higher.
PEAK_MARGIN_DB = 0.2

# Share of the current row that the estimate may fill at its worst corner
CURRENT_SHARE = 0.95

SCALE_RANGE = (4.0, 200.0)
DESIGN_CORNER = "tt"
DESIGN_DROPOUT_V = 0.02
SOURCE_OHM = 50.0
FINGER_GRID_UM = 0.01
PASS_FINGER_UM = 2.0

# Largest input offset of the replica that the lock may use
MAX_OFFSET_V = 0.2

# The pass device's gate sits this far above VSS when the loop is saturated
PASS_GATE_FLOOR_V = 0.03

# Frequencies of the nodal response: the ripple band, then up to 40 GHz
BAND_POINTS = 601
ABOVE_POINTS = 400
TOP_HZ = 40e9


@dataclass(frozen=True)
class Drawing:
    """Fixed parts of the drawing: the unit inverter, the supply loop, the input coupling and their bias current."""

    unit: Shape = UNIT
    replica_units: float = 4.0
    lock_cm_units: float = 4.0
    input_bias_units: float = 2.0

    # Bias current: a PMOS diode into an rppd to VSS, mirrored by copies of the diode
    mirror_w_um: float = 4.0
    mirror_l_um: float = 1.0
    sink_w_um: float = 2.0
    bias_resistor_w_um: float = 0.5
    bias_resistor_l_um: float = 40.0
    reference_w_um: float = 2.0

    # Error amplifier: PMOS pair and NMOS mirror, NMOS common source, Miller capacitor
    tail_copies: int = 1
    load_copies: int = 4
    pair_w_um: float = 4.0
    pair_fingers: int = 2
    amplifier_l_um: float = 0.5
    amplifier_nmos_w_um: float = 2.0
    # The load's four copies in 16 um match the mirror's half copy in 2 um, so the second stage adds no systematic offset
    stage2_w_um: float = 16.0
    stage2_fingers: int = 8
    miller_side_um: float = 40.0
    zero_resistor_l_um: float = 6.0
    gate_cap_side_um: float = 20.0

    # Pass device and the tuned supply's decoupling
    pass_w_um: float = 1200.0
    pass_l_um: float = 0.13
    decap_w_um: float = 200.0
    decap_l_um: float = 2.0
    decap_fingers: int = 50

    # Input coupling (S1): a MIM in series, an rppd to the bias inverter
    coupling_side_um: float = 18.0
    input_resistor_w_um: float = 0.5
    input_resistor_l_um: float = 1100.0

    @property
    def mirror_copies(self) -> int:
        """Copies of the bias current drawn from VDD: diode, reference, replica, sink and amplifier."""
        return 4 + self.tail_copies + self.load_copies

    @property
    def fixed_units(self) -> float:
        """Unit inverters on the tuned supply besides the filter's."""
        return self.replica_units + self.lock_cm_units + self.input_bias_units


@dataclass(frozen=True)
class Rows:
    """The stretch rows that the design aims at, from the limits file."""

    ripple_max_db: float
    cutoff_min_hz: float
    current_max_a: float


def load_rows(limits: Path) -> Rows:
    return Rows(
        ripple_max_db=row_limit(limits, "ripple", "dB", "max"),
        cutoff_min_hz=row_limit(limits, "cutoff", "GHz", "min") * 1e9,
        current_max_a=row_limit(limits, "supply_current", "mA", "max") * 1e-3,
    )


@dataclass(frozen=True)
class Sizes:
    """Widths of the filter's inverters, in unit inverters."""

    scale: float
    damping: float
    cross_out: float
    cm: float


@dataclass(frozen=True)
class Stage:
    """One inverter of the filter: its name, input, output and width in unit inverters."""

    name: str
    gate: str
    output: str
    units: float


def stages(sizes: Sizes) -> list[Stage]:
    """Every inverter of both sides."""
    found = []
    for side, other in SIDES:
        found += [
            Stage(f"IN_{side}", f"GATE_{side}", f"N1_{side}", sizes.scale),
            Stage(f"FORWARD_{side}", f"N1_{side}", f"OUT_{side}", sizes.scale),
            Stage(f"FEEDBACK_{side}", f"OUT_{other}", f"N1_{side}", sizes.scale),
            Stage(f"DAMPING_{side}", f"N1_{side}", f"N1_{side}", sizes.damping),
            Stage(f"CM1_DIODE_{side}", f"N1_{side}", f"N1_{side}", sizes.cm),
            Stage(f"CM1_CROSS_{side}", f"N1_{other}", f"N1_{side}", sizes.cm),
            Stage(f"CM2_DIODE_{side}", f"OUT_{side}", f"OUT_{side}", sizes.cm),
            Stage(f"CM2_CROSS_{side}", f"OUT_{other}", f"OUT_{side}", sizes.cross_out),
        ]
    return found


def drawn_width(units: float, per_unit_um: float) -> tuple[float, int]:
    """Total width and finger count of a folded device, each finger on the 10 nm grid."""
    count = fingers(units * per_unit_um, True)
    finger = max(FINGER_GRID_UM, round(units * per_unit_um / count / FINGER_GRID_UM) * FINGER_GRID_UM)
    return round(finger * count, 6), count


def drawn_units(units: float, unit: Shape) -> float:
    return drawn_width(units, unit.wn_um)[0] / unit.wn_um


def filter_units(sizes: Sizes, unit: Shape) -> float:
    return sum(drawn_units(stage.units, unit) for stage in stages(sizes))


def output_cross(scale: float, gm_gds: float) -> float:
    """Width of the output's cross-coupled inverter that cancels the output conductance at node 2, as in Nauta's filter.

    Node 2 carries the second integrator's output and a diode-connected
    inverter, so the cross-coupled one is made wider than the diode by what
    cancels their output conductance. Node 1 is left with its own, which the
    damping inverter's width takes into account.
    """
    ratio = 1 / gm_gds
    if not 0 < ratio < 1:
        raise GmidError(f"the unit inverter's gm/gds of {gm_gds:g} leaves no cross-coupled width to draw")
    return (scale * ratio + (1 + ratio) * CM_SHARE * scale) / (1 - ratio)


@dataclass(frozen=True)
class TwoPort:
    """The unit inverter at its trip point.

    With the output held, the gate takes jw cgg and the output gm - jw cdg from
    the input. With the input held, the gate takes -jw cgd and the output
    gds + jw cdd from the output.
    """

    figures: Figures
    unit: Shape
    cgd_f: float
    cdg_f: float


def unit_two_port(unit: Shape, nmos: Table, pmos: Table, supply_v: float) -> TwoPort:
    figures = predict(unit, nmos, pmos, supply_v)
    trip = figures.trip_v
    n = nmos.at(unit.l_um, trip, trip)
    p = pmos.at(unit.l_um, supply_v - trip, supply_v - trip)
    cgd = n.cgd_folded_f_per_um * unit.wn_um + p.cgd_folded_f_per_um * unit.wp_um
    cdg = n.cdg_folded_f_per_um * unit.wn_um + p.cdg_folded_f_per_um * unit.wp_um
    return TwoPort(figures, unit, cgd, cdg)


def frequencies() -> Real:
    low, high = study.RIPPLE_BAND_HZ
    band = np.geomspace(low, high, BAND_POINTS)
    return np.concatenate([band, np.geomspace(high, TOP_HZ, ABOVE_POINTS)[1:]])


@dataclass(frozen=True)
class Source:
    """What the input coupling adds at one corner: the series MIM and the bias rppd."""

    coupling_f: float
    bias_ohm: float

    @property
    def highpass_hz(self) -> float:
        return 1 / (2 * math.pi * self.bias_ohm * self.coupling_f)


def source_at(drawing: Drawing, corner: Corner) -> Source:
    return Source(
        kitmod.cmim_farad(drawing.coupling_side_um, drawing.coupling_side_um, corner.cap, corner.temp_c),
        kitmod.rppd_ohm(drawing.input_resistor_w_um, drawing.input_resistor_l_um, corner.res, corner.temp_c),
    )


@dataclass(frozen=True)
class Wiring:
    """What the drawn block adds: each filter node's wiring capacitance to ground in farads, and the drawn devices' capacitance against the tables.

    The drawn fingers are extracted one device each with pre_layout=0, which
    the tables' folded columns do not describe, so the gate, drain and overlap
    capacitances are scaled by the ratios that the inverter group probe measured.
    """

    gate_p: float = 0.0
    gate_n: float = 0.0
    n1_p: float = 0.0
    n1_n: float = 0.0
    out_p: float = 0.0
    out_n: float = 0.0
    gate_ratio: float = 1.0
    drain_ratio: float = 1.0
    overlap_ratio: float = 1.0
    reference_trim: float = 1.0

    def __post_init__(self) -> None:
        for node in NODES:
            value = getattr(self, node.lower())
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value >= 0):
                raise GmidError(f"the wiring of {node} must be a capacitance of zero or more farads, got {value!r}")
        if isinstance(self.reference_trim, bool) or not isinstance(self.reference_trim, (int, float)) or not (math.isfinite(self.reference_trim) and 0.8 <= self.reference_trim <= 1.25):
            raise GmidError(f"the reference trim must lie from 0.8 to 1.25, got {self.reference_trim!r}")
        for name in ("gate_ratio", "drain_ratio", "overlap_ratio"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and 0.5 <= value <= 2.0):
                raise GmidError(f"the drawn devices' {name.replace('_', ' ')} must lie from 0.5 to 2, got {value!r}")

    @classmethod
    def none(cls) -> Wiring:
        return cls()

    @classmethod
    def of(cls, farads: Mapping[str, float], ratios: tuple[float, float, float] = (1.0, 1.0, 1.0), trim: float = 1.0) -> Wiring:
        """Wiring from a mapping of node name to farads and the drawn devices' gate, drain and overlap ratios; a node left out has none."""
        unknown = sorted(set(farads) - set(NODES))
        if unknown:
            raise GmidError(f"{', '.join(unknown)} is not a filter node (the nodes are {', '.join(NODES)})")
        gate, drain, overlap = ratios
        return cls(**{node.lower(): value for node, value in farads.items()}, gate_ratio=gate, drain_ratio=drain, overlap_ratio=overlap, reference_trim=trim)

    def farad(self, node: str) -> float:
        if node not in NODES:
            raise GmidError(f"{node} is not a filter node (the nodes are {', '.join(NODES)})")
        return float(getattr(self, node.lower()))

    def line(self) -> str:
        ratios = f"; drawn devices' gate, drain and overlap capacitance x{self.gate_ratio:g}, x{self.drain_ratio:g}, x{self.overlap_ratio:g}; reference trim x{self.reference_trim:g}"
        return "wiring to ground: " + ", ".join(f"{node} {self.farad(node) * 1e15:.2f} fF" for node in NODES) + ratios


def response(
    sizes: Sizes, port: TwoPort, source: Source, f_hz: Real, load_f: float = study.LOAD_F, wiring: Wiring = Wiring()
) -> Complex:
    """Differential output over the open-circuit differential source voltage, by nodal analysis.

    Each side's source is 50 ohm with the coupling MIM in series into the input
    gate, and the bias rppd holds the gate to the bias node, which a
    differential signal leaves at AC ground.
    """
    index = {name: number for number, name in enumerate(NODES)}
    unit = port.figures
    s = 2j * np.pi * f_hz
    cin, cout = unit.cin_f * wiring.gate_ratio, unit.cout_f * wiring.drain_ratio
    cgd, cdg = port.cgd_f * wiring.overlap_ratio, port.cdg_f * wiring.overlap_ratio
    admittance = np.zeros((f_hz.size, len(NODES), len(NODES)), dtype=np.complex128)
    for stage in stages(sizes):
        units = drawn_units(stage.units, port.unit)
        gate, output = index[stage.gate], index[stage.output]
        admittance[:, gate, gate] += units * s * cin
        admittance[:, gate, output] -= units * s * cgd
        admittance[:, output, gate] += units * (unit.gm_s - s * cdg)
        admittance[:, output, output] += units * (unit.gds_s + s * cout)

    # Sources and loads
    drive = np.zeros((f_hz.size, len(NODES)), dtype=np.complex128)
    series = 1 / (SOURCE_OHM + 1 / (s * source.coupling_f))
    for side, volt in (("P", 0.5), ("N", -0.5)):
        gate = index[f"GATE_{side}"]
        admittance[:, gate, gate] += series + 1 / source.bias_ohm
        drive[:, gate] = volt * series
        admittance[:, index[f"OUT_{side}"], index[f"OUT_{side}"]] += s * load_f

    # Add each node's wiring to ground
    for node in NODES:
        admittance[:, index[node], index[node]] += s * wiring.farad(node)
    solved = np.linalg.solve(admittance, drive[..., None])[..., 0]
    return np.asarray(solved[:, index["OUT_P"]] - solved[:, index["OUT_N"]], dtype=np.complex128)


@dataclass(frozen=True)
class Measured:
    """A response as the bench measures it, -3 dB point and ripple, with its peak, f0 and Q."""

    f3db_hz: float
    ripple_db: float
    peak_db: float
    f0_hz: float
    q: float


def crossing(x: Real, y: Real, level: float, index: int) -> float:
    """Where y passes level between x[index - 1] and x[index], on a cubic through the points around."""
    low = max(0, index - 2)
    high = min(x.size, low + 4)
    low = max(0, high - 4)
    fit = np.polyfit(x[low:high] - x[index], y[low:high] - level, high - low - 1)
    return float(x[index] + brentq(lambda step: float(np.polyval(fit, step)), x[index - 1] - x[index], 0.0, xtol=1e-12))


def measure(f_hz: Real, h: Complex) -> Measured:
    """Figures against the gain at the first frequency, which is 10 MHz; f0 where the phase passes -90 deg."""
    gain = 20 * np.log10(np.abs(h))
    relative = gain - gain[0]
    band = f_hz <= study.RIPPLE_BAND_HZ[1] * (1 + 1e-9)
    ripple = float(relative[band].max() - relative[band].min())
    logf = np.log(f_hz)
    below = np.nonzero(relative < -3)[0]
    if below.size == 0 or below[0] == 0:
        raise GmidError(f"the response has no -3 dB point from {f_hz[0] / 1e6:g} MHz to {f_hz[-1] / 1e9:g} GHz")
    f3db = math.exp(crossing(logf, relative, -3.0, int(below[0])))

    # Q is the gain at f0 against 10 MHz
    phase = np.degrees(np.unwrap(np.angle(h)))
    past = np.nonzero(phase < -90)[0]
    if past.size == 0 or past[0] == 0:
        raise GmidError("the response's phase never passes -90 deg")
    f0 = math.exp(crossing(logf, phase, -90.0, int(past[0])))
    q = float(10 ** (np.interp(math.log(f0), logf, relative) / 20))
    return Measured(f3db, ripple, float(relative.max()), f0, q)


def q_for_peak(peak_target_db: float) -> float:
    """Q of a second-order low-pass that peaks by peak_target_db above its DC gain."""
    if not peak_target_db > 0:
        raise GmidError(f"the response needs a peak above 0 dB, got {peak_target_db:g} dB")
    return float(brentq(lambda q: peak_db(q) - peak_target_db, 1 / math.sqrt(2) * (1 + 1e-9), 10.0, xtol=1e-9))


def least_f0_at(q: float, ripple_max_db: float) -> float:
    """The least f0 whose ripple at this Q holds the limit."""
    if peak_db(q) >= ripple_max_db:
        raise GmidError(f"a Q of {q:.3f} peaks by {peak_db(q):.3f} dB, more than the ripple row's {ripple_max_db:g} dB")
    high = study.RIPPLE_BAND_HZ[1]
    return float(brentq(lambda f0: study.ripple_db(f0, q) - ripple_max_db, high * 0.5, high * 20, xtol=1e3))


def reference_rise(corners: Sequence[Corner]) -> float:
    """Largest rppd resistance against typical at 27 C: the kit's wcs sheet at the hottest corner."""
    typical = kitmod.rppd_body_ohm(1.0, 10.0)
    return max(kitmod.rppd_body_ohm(1.0, 10.0, "wcs", corner.temp_c) for corner in corners) / typical


def cutoff_hz(f0_hz: float, q: float, drop_db: float = 3.0) -> float:
    """Where a second-order low-pass is drop_db below its DC gain: (1 - u)^2 + u / Q^2 = 10^(drop / 10), u = (f / f0)^2."""
    b = 1 / (q * q) - 2
    c = 1 - 10 ** (drop_db / 10)
    return f0_hz * math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)


def peak_db(q: float) -> float:
    """Peak of a second-order low-pass above its DC gain; none below Q = 1/sqrt(2)."""
    if q <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


# Supply loop

def bias_current(drawing: Drawing, corner: Corner, pmos: Table) -> float:
    """Current of the PMOS diode into the bias rppd, (VDD - VSG) / R, with VSG from the table."""
    resistor = kitmod.rppd_ohm(drawing.bias_resistor_w_um, drawing.bias_resistor_l_um, corner.res, corner.temp_c)
    low, high = pmos.vds_v[0], min(pmos.vds_v[-1], corner.vdd_v)

    def excess(vsg: float) -> float:
        return pmos.at(drawing.mirror_l_um, vsg, vsg).id_a_per_um * drawing.mirror_w_um - (corner.vdd_v - vsg) / resistor

    if excess(low) * excess(high) > 0:
        raise TableError(f"the bias diode's gate voltage at {corner.name} lies outside the {pmos.corner} tables")
    vsg = float(brentq(excess, low, high, xtol=1e-7))
    return (corner.vdd_v - vsg) / resistor


def replica_current(drawing: Drawing, nmos: Table, pmos: Table, supply_v: float, offset_v: float) -> float:
    """Current the replica sinks with its input offset_v above the trip point and its output at the trip point."""
    unit = drawing.unit
    trip = predict(unit, nmos, pmos, supply_v).trip_v
    down = nmos.at(unit.l_um, trip, trip + offset_v).id_a_per_um * unit.wn_um
    up = pmos.at(unit.l_um, supply_v - trip, supply_v - trip - offset_v).id_a_per_um * unit.wp_um
    return drawing.replica_units * (down - up)


def reference_ohm(drawing: Drawing, length_um: float, corner: Corner) -> float:
    return kitmod.rppd_ohm(drawing.reference_w_um, length_um, corner.res, corner.temp_c)


def reference_length(drawing: Drawing, corner: Corner, tables: tuple[Table, Table], supply_v: float) -> float:
    """rppd length whose conductance the replica's gm meets at supply_v, on the layout grid."""
    nmos, pmos = tables
    bias = bias_current(drawing, corner, pmos)

    # Offset at which the replica sinks the bias current, then the rppd that drops it
    if replica_current(drawing, nmos, pmos, supply_v, MAX_OFFSET_V) < bias:
        raise GmidError(
            f"the replica cannot sink {bias * 1e6:.1f} uA with its input {MAX_OFFSET_V * 1e3:g} mV above the trip point at {supply_v:.3f} V"
        )
    offset = float(brentq(lambda volt: replica_current(drawing, nmos, pmos, supply_v, volt) - bias, 1e-4, MAX_OFFSET_V, xtol=1e-8))
    target = offset / bias
    shortest = kitmod.RPPD_MIN_UM
    if reference_ohm(drawing, shortest, corner) > target:
        raise GmidError(f"the reference of {target:.0f} ohm is below the shortest rppd {drawing.reference_w_um:g} um wide")
    longest = shortest
    while reference_ohm(drawing, longest, corner) < target:
        longest *= 2
    return kitmod.snap(float(brentq(lambda length: reference_ohm(drawing, length, corner) - target, shortest, longest, xtol=1e-4)))


def pass_conductance(drawing: Drawing, pmos: Table, vdd_v: float) -> float:
    """Conductance of the fully-on pass device near zero drain voltage, from its 0.3 V and 0.6 V points."""
    vsg = min(vdd_v - PASS_GATE_FLOOR_V, pmos.vgs_v[-1])
    near = pmos.at(drawing.pass_l_um, 0.3, vsg).id_a_per_um
    far = pmos.at(drawing.pass_l_um, 0.6, vsg).id_a_per_um
    return (4 * near - far) / 0.6 * drawing.pass_w_um


def lock_supply(drawing: Drawing, corner: Corner, nmos: Table, pmos: Table, reference_l_um: float, top_v: float) -> tuple[float, str, float]:
    """Supply where the replica sinks the bias current, or top_v where it cannot reach it, and the bias current."""
    bias = bias_current(drawing, corner, pmos)
    offset = bias * reference_ohm(drawing, reference_l_um, corner)

    def excess(supply: float) -> float:
        return replica_current(drawing, nmos, pmos, supply, offset) / bias - 1

    if excess(top_v) <= 0:
        return top_v, "saturated", bias
    bottom = SUPPLY_RANGE_V[0]
    if excess(bottom) >= 0:
        raise GmidError(f"the supply loop at {corner.name} would lock below {bottom:g} V, outside the tables")
    return float(brentq(excess, bottom, top_v, xtol=1e-6)), "locked", bias


@dataclass(frozen=True)
class CornerFigures:
    """The filter at one corner, from the tables."""

    corner: str
    supply_v: float
    state: str
    port: TwoPort
    bias_a: float
    measured: Measured
    current_a: float
    highpass_hz: float

    @property
    def bound_hz(self) -> float:
        return self.port.figures.bound_hz

    def line(self) -> str:
        found = self.measured
        return (
            f"{self.corner:<10} {self.supply_v:.3f} V {self.state:<9}  f0 {found.f0_hz / 1e9:5.2f} GHz  Q {found.q:.3f}"
            f"  -3 dB {found.f3db_hz / 1e9:5.2f} GHz  ripple {found.ripple_db:5.2f} dB  IDD {self.current_a * 1e3:5.2f} mA"
            f"  bound {self.bound_hz / 1e9:5.2f} GHz"
        )


def at_corner(
    drawing: Drawing,
    corner: Corner,
    tables: tuple[Table, Table],
    sizes: Sizes,
    reference_l_um: float,
    wiring: Wiring = Wiring(),
    load_f: float = study.LOAD_F,
) -> CornerFigures:
    nmos, pmos = tables
    units = filter_units(sizes, drawing.unit) + drawing.fixed_units

    # Saturated supply: VDD less the pass device's drop at the current drawn
    conductance = pass_conductance(drawing, pmos, corner.vdd_v)
    ceiling = min(corner.vdd_v, SUPPLY_RANGE_V[1])
    top = ceiling
    for _ in range(4):
        top = ceiling - units * predict(drawing.unit, nmos, pmos, top).current_a / conductance

    supply, state, bias = lock_supply(drawing, corner, nmos, pmos, reference_l_um, top)
    port = unit_two_port(drawing.unit, nmos, pmos, supply)
    source = source_at(drawing, corner)
    f_hz = frequencies()
    found = measure(f_hz, response(sizes, port, source, f_hz, load_f, wiring))
    current = units * port.figures.current_a + drawing.mirror_copies * bias
    return CornerFigures(corner.name, supply, state, port, bias, found, current, source.highpass_hz)


# Sizing

def damping_for(
    scale: float,
    port: TwoPort,
    source: Source,
    peak_target_db: float,
    cross: float,
    wiring: Wiring = Wiring(),
    load_f: float = study.LOAD_F,
) -> tuple[Sizes, Measured]:
    """Damping width that gives the response the peak asked for."""
    f_hz = frequencies()

    def shaped(damping: float) -> tuple[Sizes, Measured]:
        sizes = Sizes(scale, damping, cross, CM_SHARE * scale)
        return sizes, measure(f_hz, response(sizes, port, source, f_hz, load_f, wiring))

    low, high = 0.02 * scale, 5.0 * scale
    if shaped(low)[1].peak_db < peak_target_db:
        raise GmidError(f"integrators of {scale:g} units at {port.figures.corner} cannot peak by {peak_target_db:.3f} dB")
    if shaped(high)[1].peak_db > peak_target_db:
        raise GmidError(f"a damping of {high:g} units still leaves a peak above {peak_target_db:.3f} dB")
    damping = float(brentq(lambda width: shaped(width)[1].peak_db - peak_target_db, low, high, xtol=1e-4))
    return shaped(damping)


@dataclass(frozen=True)
class Target:
    """Typical response: the ideal low-pass's -3 dB point and peak."""

    f0_hz: float
    q: float

    @property
    def f3db_hz(self) -> float:
        return cutoff_hz(self.f0_hz, self.q)

    @property
    def peak_db(self) -> float:
        return peak_db(self.q)


def typical_lock(
    scale: float,
    drawing: Drawing,
    corner: Corner,
    tables: tuple[Table, Table],
    target: Target,
    wiring: Wiring = Wiring(),
    load_f: float = study.LOAD_F,
) -> tuple[float, Sizes]:
    """Supply at the design corner, and the widths drawn for it, whose response with the wiring and load has the target's -3 dB point and peak."""
    nmos, pmos = tables
    top = min(corner.vdd_v, SUPPLY_RANGE_V[1]) - DESIGN_DROPOUT_V
    source = source_at(drawing, corner)

    def shaped(supply: float) -> tuple[Sizes, Measured]:
        port = unit_two_port(drawing.unit, nmos, pmos, supply)
        gm_gds = port.figures.gm_s / port.figures.gds_s
        return damping_for(scale, port, source, target.peak_db, output_cross(scale, gm_gds), wiring, load_f)

    def excess(supply: float) -> float:
        return shaped(supply)[1].f3db_hz / target.f3db_hz - 1

    if excess(top) < 0:
        raise GmidError(
            f"integrators of {scale:g} units cannot reach a -3 dB point of {target.f3db_hz / 1e9:.3f} GHz at {corner.name} below {top:.3f} V"
        )
    bottom = SUPPLY_RANGE_V[0]
    if excess(bottom) > 0:
        raise GmidError(f"integrators of {scale:g} units pass {target.f3db_hz / 1e9:.3f} GHz at {corner.name} even at {bottom:g} V")
    supply = float(brentq(excess, bottom, top, xtol=1e-5))
    return supply, shaped(supply)[0]


@dataclass(frozen=True)
class Design:
    target: Target
    sizes: Sizes
    gm_gds: float
    reference_l_um: float
    drawing: Drawing
    corners: tuple[CornerFigures, ...]
    rows: Rows
    wiring: Wiring
    load_f: float = study.LOAD_F

    def typical(self) -> CornerFigures:
        return next(figures for figures in self.corners if figures.corner == DESIGN_CORNER)

    def lines(self) -> list[str]:
        sizes = self.sizes
        lines = [
            f"target at {DESIGN_CORNER} with {self.load_f * 1e15:g} fF on each output: f0 {self.target.f0_hz / 1e9:.3f} GHz, Q {self.target.q:.3f},"
            f" -3 dB {self.target.f3db_hz / 1e9:.3f} GHz, peak {self.target.peak_db:.3f} dB",
            f"unit inverter {self.drawing.unit.label()}; integrators {sizes.scale:g} units, damping {sizes.damping:.2f},"
            f" common-mode sets {sizes.cm:g}, output cross pair {sizes.cross_out:.2f} (gm/gds {self.gm_gds:.2f})",
            f"reference rppd {self.drawing.reference_w_um:g} um x {self.reference_l_um:g} um;"
            f" {filter_units(sizes, self.drawing.unit) + self.drawing.fixed_units:.1f} unit inverters on the tuned supply",
            self.wiring.line(),
            "predicted at each corner:",
        ]
        lines += [f"  {figures.line()}" for figures in self.corners]
        lines.append("input coupling corner: " + ", ".join(f"{figures.corner} {figures.highpass_hz / 1e6:.2f} MHz" for figures in self.corners))
        misses = self.misses()
        lines.append(f"predicted to miss: {', '.join(misses)}" if misses else "predicted to meet every row at every corner")
        return lines

    def misses(self) -> list[str]:
        """The rows that the prediction misses, with the corner and the figure."""
        found = []
        for figures in self.corners:
            measured = figures.measured
            if measured.f3db_hz < self.rows.cutoff_min_hz:
                found.append(f"cutoff at {figures.corner} ({measured.f3db_hz / 1e9:.2f} GHz)")
            if measured.ripple_db > self.rows.ripple_max_db:
                found.append(f"ripple at {figures.corner} ({measured.ripple_db:.2f} dB)")
            if figures.current_a > self.rows.current_max_a:
                found.append(f"supply_current at {figures.corner} ({figures.current_a * 1e3:.2f} mA)")
        return found


def size_at(
    scale: float,
    corners: Sequence[Corner],
    tables: dict[str, tuple[Table, Table]],
    target: Target,
    drawing: Drawing,
    rows: Rows,
    wiring: Wiring = Wiring(),
    load_f: float = study.LOAD_F,
) -> Design:
    """The filter with integrators of scale units and the wiring and load given, locked for the target at the design corner."""
    typical = next((corner for corner in corners if corner.name == DESIGN_CORNER), None)
    if typical is None:
        raise GmidError(f"the specification has no corner {DESIGN_CORNER} to set the lock point at")
    supply, sizes = typical_lock(scale, drawing, typical, tables[typical.name], target, wiring, load_f)
    length = kitmod.snap(reference_length(drawing, typical, tables[typical.name], supply) * wiring.reference_trim)
    figures = tuple(at_corner(drawing, corner, tables[corner.name], sizes, length, wiring, load_f) for corner in corners)
    port = next(found.port for found in figures if found.corner == DESIGN_CORNER)
    return Design(target, sizes, port.figures.gm_s / port.figures.gds_s, length, drawing, figures, rows, wiring, load_f)


def check_tables(corners: Sequence[Corner], tables: dict[str, tuple[Table, Table]]) -> None:
    missing = [corner.name for corner in corners if corner.name not in tables]
    if missing:
        raise TableError(f"no gm/ID tables for the corners {', '.join(missing)}")
    for corner in corners:
        nmos, pmos = tables[corner.name]
        if (nmos.device, pmos.device) != ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise TableError(f"the tables of {corner.name} hold {nmos.device} and {pmos.device}, not sg13_lv_nmos and sg13_lv_pmos")
        if nmos.corner != corner.name or pmos.corner != corner.name:
            raise TableError(f"the tables given for {corner.name} are of {nmos.corner} and {pmos.corner}")


def check_load(load_f: float) -> float:
    """The load on each output, which must be a positive finite capacitance in farads."""
    if isinstance(load_f, bool) or not isinstance(load_f, (int, float)) or not (math.isfinite(load_f) and load_f > 0):
        shown = f"{load_f * 1e15:g} fF" if isinstance(load_f, (int, float)) and not isinstance(load_f, bool) else repr(load_f)
        raise GmidError(f"the load on each output must be a positive finite capacitance, got {shown}")
    return float(load_f)


def design(
    corners: Sequence[Corner],
    tables: dict[str, tuple[Table, Table]],
    rows: Rows,
    drawing: Drawing = Drawing(),
    scale: float | None = None,
    f0_hz: float | None = None,
    wiring: Wiring = Wiring(),
    load_f: float = study.LOAD_F,
) -> Design:
    """Size the low-pass: the response from the ripple row, the widest integrators that the current row allows.

    The wiring's capacitance and the load are carried at every corner, so the
    typical lock point is set for the target with both included.
    """
    if not corners:
        raise GmidError("the design needs at least one corner")
    check_load(load_f)
    check_tables(corners, tables)
    if rows.ripple_max_db <= PEAK_MARGIN_DB:
        raise GmidError(f"the ripple row of {rows.ripple_max_db:g} dB leaves no peak above the design's {PEAK_MARGIN_DB:g} dB margin")
    q = q_for_peak(rows.ripple_max_db - PEAK_MARGIN_DB)
    if f0_hz is None:
        f0_hz = least_f0_at(q, rows.ripple_max_db) * reference_rise(corners)
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise GmidError(f"the typical f0 must be a positive frequency, got {f0_hz!r}")
    target = Target(f0_hz, q)
    if scale is not None and not (math.isfinite(scale) and scale > 0):
        raise GmidError(f"the integrators must be a positive number of unit inverters, got {scale!r}")

    # Name the load in any failure of the sizing, since it decides which widths can reach the target
    try:
        if scale is not None:
            return size_at(scale, corners, tables, target, drawing, rows, wiring, load_f)
        return widest(corners, tables, target, drawing, rows, wiring, load_f)
    except (GmidError, TableError) as error:
        raise GmidError(f"with {load_f * 1e15:g} fF on each output, {error}") from error


def widest(
    corners: Sequence[Corner],
    tables: dict[str, tuple[Table, Table]],
    target: Target,
    drawing: Drawing,
    rows: Rows,
    wiring: Wiring,
    load_f: float,
) -> Design:
    """The widest integrators within the current row's share, on the schematic's own model.

    The drawn block's wiring then moves the lock point only, because the
    model's current at fast_hot with it lies about 10% above the extraction's.
    """
    budget = rows.current_max_a * CURRENT_SHARE

    def excess(units: float) -> float:
        return max(figures.current_a for figures in size_at(units, corners, tables, target, drawing, rows, load_f=load_f).corners) - budget

    # Narrow integrators cannot reach the target past the load, so start from the narrowest that can
    low, high = SCALE_RANGE
    while True:
        try:
            first = excess(low)
            break
        except GmidError:
            low *= 1.25
            if low > high:
                raise
    if first > 0:
        raise GmidError(f"integrators of {low:g} units already draw more than {budget * 1e3:.2f} mA at some corner")
    if excess(high) < 0:
        raise GmidError(f"integrators of {high:g} units still draw less than {budget * 1e3:.2f} mA at every corner")
    found = float(brentq(excess, low, high, xtol=0.01))
    return size_at(math.floor(found * 2) / 2, corners, tables, target, drawing, rows, wiring, load_f)


# Schematic

@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    fingers: int

    def line(self) -> str:
        return (
            f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model}"
            f" w={self.w_um:.3f}u l={self.l_um:.3f}u ng={self.fingers}"
        )


@dataclass(frozen=True)
class Group:
    title: str
    lines: tuple[str, ...]


def inverter_lines(name: str, gate: str, output: str, units: float, unit: Shape, supply: str = "VDDF") -> list[str]:
    """NMOS and PMOS of one inverter of units unit inverters, folded."""
    wn, count_n = drawn_width(units, unit.wn_um)
    wp, count_p = drawn_width(units, unit.wp_um)
    return [
        Mos(f"N_{name}", output, gate, "VSS", "VSS", "sg13_lv_nmos", wn, unit.l_um, count_n).line(),
        Mos(f"P_{name}", output, gate, supply, supply, "sg13_lv_pmos", wp, unit.l_um, count_p).line(),
    ]


def rppd_line(name: str, a: str, b: str, w_um: float, l_um: float) -> str:
    return f"X{name} {a} {b} VSS rppd w={w_um:.3f}u l={l_um:.3f}u"


def cmim_line(name: str, top: str, bottom: str, side_um: float) -> str:
    return f"X{name} {top} {bottom} cap_cmim w={side_um:.3f}u l={side_um:.3f}u"


def groups(drawn: Design) -> list[Group]:
    """The schematic's devices, grouped as the template prints them."""
    sizes, drawing = drawn.sizes, drawn.drawing
    found: list[Group] = []

    # Input coupling and bias; the MIM's bottom plate faces the source
    lines = []
    for side, _ in SIDES:
        lines.append(cmim_line(f"C_IN_{side}", f"GATE_{side}", f"IN_{side}", drawing.coupling_side_um))
        lines.append(rppd_line(f"R_IN_{side}", f"GATE_{side}", "INPUT_BIAS", drawing.input_resistor_w_um, drawing.input_resistor_l_um))
    lines += inverter_lines("INPUT_BIAS", "INPUT_BIAS", "INPUT_BIAS", drawing.input_bias_units, drawing.unit)
    found.append(Group("input coupling, biased at the trip point of the tuned supply", tuple(lines)))

    # Filter inverters
    titles = {
        "IN": f"integrators, {sizes.scale:g} unit inverters each",
        "DAMPING": f"damping of node 1, {sizes.damping:.2f} unit inverters",
        "CM1_DIODE": f"common-mode sets of {sizes.cm:g} units; the output's cross pair is {sizes.cross_out:.2f}, for gm/gds {drawn.gm_gds:.2f}",
    }
    order = (("IN", "FORWARD", "FEEDBACK"), ("DAMPING",), ("CM1_DIODE", "CM1_CROSS", "CM2_DIODE", "CM2_CROSS"))
    every = stages(sizes)
    for roles in order:
        lines = []
        for stage in every:
            if stage.name.rsplit("_", 1)[0] in roles:
                lines += inverter_lines(stage.name, stage.gate, stage.output, stage.units, drawing.unit)
        found.append(Group(titles[roles[0]], tuple(lines)))

    # Bias current and its copies
    def mirror(name: str, drain: str, copies: int = 1) -> str:
        return Mos(name, drain, "BIAS_P", "VDD", "VDD", "sg13_lv_pmos", drawing.mirror_w_um * copies, drawing.mirror_l_um, copies).line()

    def sink(name: str, drain: str, gate: str) -> str:
        return Mos(name, drain, gate, "VSS", "VSS", "sg13_lv_nmos", drawing.sink_w_um, drawing.mirror_l_um, 1).line()

    lines = [
        mirror("P_BIAS", "BIAS_P"),
        rppd_line("R_BIAS", "BIAS_P", "VSS", drawing.bias_resistor_w_um, drawing.bias_resistor_l_um),
        mirror("P_MIRROR_REFERENCE", "LOCK_IN"),
        mirror("P_MIRROR_REPLICA", "LOCK_OUT"),
        mirror("P_MIRROR_SINK", "BIAS_N"),
        sink("N_SINK_DIODE", "BIAS_N", "BIAS_N"),
        sink("N_SINK", "LOCK_CM", "BIAS_N"),
    ]
    found.append(Group("bias current: a PMOS diode into an rppd, and its copies", tuple(lines)))

    # Reference and replica
    lines = [rppd_line("R_REFERENCE", "LOCK_IN", "LOCK_CM", drawing.reference_w_um, drawn.reference_l_um)]
    lines += inverter_lines("LOCK_CM", "LOCK_CM", "LOCK_CM", drawing.lock_cm_units, drawing.unit)
    lines += inverter_lines("REPLICA", "LOCK_IN", "LOCK_OUT", drawing.replica_units, drawing.unit)
    found.append(Group("lock: the replica sinks the bias current when its gm meets the reference's conductance", tuple(lines)))

    # Error amplifier
    def pair(name: str, drain: str, gate: str) -> str:
        return Mos(name, drain, gate, "AMP_TAIL", "VDD", "sg13_lv_pmos", drawing.pair_w_um, drawing.amplifier_l_um, drawing.pair_fingers).line()

    def amplifier_nmos(name: str, drain: str, gate: str) -> str:
        return Mos(name, drain, gate, "VSS", "VSS", "sg13_lv_nmos", drawing.amplifier_nmos_w_um, drawing.amplifier_l_um, 1).line()

    lines = [
        mirror("P_AMP_TAIL", "AMP_TAIL", drawing.tail_copies),
        pair("P_AMP_SENSE", "AMP_MIRROR", "LOCK_OUT"),
        pair("P_AMP_REFERENCE", "AMP_OUT", "LOCK_CM"),
        amplifier_nmos("N_AMP_DIODE", "AMP_MIRROR", "AMP_MIRROR"),
        amplifier_nmos("N_AMP_MIRROR", "AMP_OUT", "AMP_MIRROR"),
        Mos("N_AMP_STAGE2", "PASS_GATE", "AMP_OUT", "VSS", "VSS", "sg13_lv_nmos", drawing.stage2_w_um, drawing.amplifier_l_um, drawing.stage2_fingers).line(),
        mirror("P_AMP_LOAD", "PASS_GATE", drawing.load_copies),
        cmim_line("C_MILLER", "PASS_GATE", "AMP_ZERO", drawing.miller_side_um),
        rppd_line("R_ZERO", "AMP_ZERO", "AMP_OUT", drawing.bias_resistor_w_um, drawing.zero_resistor_l_um),
        cmim_line("C_PASS_GATE", "PASS_GATE", "VSS", drawing.gate_cap_side_um),
    ]
    found.append(Group("error amplifier: PMOS pair, NMOS common source, Miller capacitor", tuple(lines)))

    # Pass device and decoupling
    lines = [
        Mos("P_PASS", "VDDF", "PASS_GATE", "VDD", "VDD", "sg13_lv_pmos", drawing.pass_w_um, drawing.pass_l_um, max(1, round(drawing.pass_w_um / PASS_FINGER_UM))).line(),
        Mos("N_DECAP", "VSS", "VDDF", "VSS", "VSS", "sg13_lv_nmos", drawing.decap_w_um, drawing.decap_l_um, drawing.decap_fingers).line(),
    ]
    found.append(Group("pass device from VDD to the tuned supply VDDF, and its decoupling", tuple(lines)))

    # Check that every instance name is used once
    names = [line.split()[0].upper() for group in found for line in group.lines]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise GmidError(f"the schematic names {', '.join(repeated)} more than once")
    return found


def netlist(drawn: Design, cell: str = CELL) -> str:
    return spice.render(
        "gmc_lpf.spice.j2",
        cell=cell,
        ports=" ".join(PORTS),
        groups=groups(drawn),
        f0=f"{drawn.target.f0_hz / 1e9:.3f}",
        q=f"{drawn.target.q:.3f}",
        supply=f"{drawn.typical().supply_v:.3f}",
        generator="diequad.gmc.design.netlist",
    )


# Benches outside signoff

LOAD_LINE = re.compile(r"^[ \t]*\.param[ \t]+load[ \t]*=.*$", re.MULTILINE | re.IGNORECASE)


def with_load(text: str, load_f: float, bench: Path) -> str:
    """The bench with its one .param load line set to load_f."""
    check_load(load_f)
    found = LOAD_LINE.findall(text)
    if len(found) != 1:
        raise GmidError(f"the bench {bench} must hold exactly one .param load line to set the load, found {len(found)}")
    return LOAD_LINE.sub(f".param load={load_f * 1e15:.9g}f", text)


def bench_deck(bench: Path, netlist: Path, corner: Corner, kit: kitmod.Kit, load_f: float | None = None) -> str:
    """A bench as signoff runs it on the schematic: the corner's models, temperature and supply, then the cell.

    A load given replaces the bench's own; without one the bench is left as it is.
    """
    try:
        text = bench.read_text()
    except OSError as error:
        raise GmidError(f"cannot read the bench {bench}: {error}") from error
    if load_f is not None:
        text = with_load(text, load_f, bench)
    extra = [f'.lib "{mos_library(kit)}" mos_{corner.process}', f".param vdd={corner.vdd_v:g}"]
    return ngspice.standalone_deck(text, netlist.resolve(), kit, corner.res, corner.cap, corner.temp_c, extra)


def simulate(bench: Path, netlist: Path, corner: Corner, folder: Path, kit: kitmod.Kit, load_f: float | None = None) -> dict[str, float]:
    deck = bench_deck(bench, netlist, corner, kit, load_f)
    return ngspice.run(deck, folder, kit, timeout_s=600, modules=ngspice.MOS_MODULES + ngspice.RESISTOR_MODULES)
