# gm-C biquad reach from the inverter figures

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from diequad import kit as kitmod
from diequad.gmc.gmid import Corner, GmidError
from diequad.gmc.inverter import SUPPLY_RANGE_V, Figures, Shape, predict
from diequad.gmc.lookup import Table

RIPPLE_BAND_HZ = (10e6, 2.15e9)
RIPPLE_POINTS = 2001
LOAD_F = 100e-15

# rppd of the reference conductance, for its corner and temperature terms
REFERENCE_W_UM = 2.0
REFERENCE_L_UM = 20.0


def gain_db(f_hz: np.ndarray, f0_hz: float, q: float) -> np.ndarray:
    x = f_hz / f0_hz
    return np.asarray(-10 * np.log10((1 - x * x) ** 2 + (x / q) ** 2), dtype=np.float64)


def ripple_db(f0_hz: float, q: float, band_hz: tuple[float, float] = RIPPLE_BAND_HZ) -> float:
    """Peak-to-peak gain of a second-order low-pass over the band."""
    if not (f0_hz > 0 and q > 0):
        raise GmidError(f"a low-pass needs a positive f0 and Q, got {f0_hz!r} and {q!r}")
    gain = gain_db(np.geomspace(band_hz[0], band_hz[1], RIPPLE_POINTS), f0_hz, q)
    return float(gain.max() - gain.min())


def f3db_hz(f0_hz: float, q: float) -> float:
    shape = 1 - 1 / (2 * q * q)
    return f0_hz * math.sqrt(shape + math.sqrt(shape * shape + 1))


def least_f0(ripple_max_db: float, band_hz: tuple[float, float] = RIPPLE_BAND_HZ) -> tuple[float, float]:
    """The lowest f0 of a second-order low-pass whose ripple holds the limit, and its Q."""
    if not ripple_max_db > 0:
        raise GmidError(f"the ripple limit must be positive, got {ripple_max_db!r}")

    def f0_for(q: float) -> float:
        return float(brentq(lambda f0: ripple_db(f0, q, band_hz) - ripple_max_db, band_hz[1] * 0.5, band_hz[1] * 20, xtol=1e3))

    found = minimize_scalar(f0_for, bounds=(0.6, 1.5), method="bounded", options={"xatol": 1e-4})
    q = float(found.x)
    return f0_for(q), q


@dataclass(frozen=True)
class Biquad:
    """The planned low-pass, one side of the differential pair.

    Node 1 holds the outputs of the input and feedback transconductors, the input
    of the second integrator's, and a diode-connected inverter that sets Q. Node 2
    is the output: the second integrator's output, the feedback transconductor's
    input and the load. Each node also holds a common-mode set as in Nauta's
    transconductor, a diode-connected and a cross-coupled inverter each cm_share
    of the integrator, which draws no differential current. The inverters'
    output conductance is taken as cancelled, as Nauta's filter does by making
    the cross-coupled inverters a little wider than the diode-connected ones.
    """

    q: float
    load_f: float = LOAD_F
    gain: float = 1.0
    cm_share: float = 0.5


@dataclass(frozen=True)
class Reach:
    """A biquad built from one inverter shape, its integrators scale unit inverters wide."""

    scale: float
    f0_hz: float
    q: float
    damping: float
    units: float
    current_a: float
    node1_f: float
    node2_f: float
    cm_share: float

    @property
    def cm_loop_gain(self) -> float:
        """Common-mode gain round the loop at low frequency; both integrators invert, so it is positive."""
        node1 = 2 * self.cm_share * self.scale + self.damping
        node2 = 2 * self.cm_share * self.scale
        return self.scale * self.scale / (node1 * node2)


def reach(unit: Figures, scale: float, biquad: Biquad, damping: float | None = None) -> Reach:
    """f0, Q, damping and current of the biquad with integrators of scale unit inverters.

    Without a damping given, it is sized for the biquad's Q. With C1 = A + d
    (Cin + Cout) and d gm = w0 C1 / Q, C1 = A / (1 - w0 / (Q wb)), where A is
    node 1 without the damping and wb is the inverter's own bound, and
    w0 = scale gm / sqrt(C1 C2) is solved for w0. A damping given stays as
    drawn, and Q follows.
    """
    if not (math.isfinite(scale) and scale > 0):
        raise GmidError(f"the integrator scale must be positive, got {scale!r}")
    gm, cin, cout = unit.gm_s, unit.cin_f, unit.cout_f
    bound = gm / (cin + cout)
    common = 2 * biquad.cm_share * scale * (cin + cout)
    node1_base = scale * (biquad.gain * cout + cout + cin) + common
    node2 = scale * (cout + cin) + common + biquad.load_f

    if damping is None:
        def node1(omega: float) -> float:
            return node1_base / (1 - omega / (biquad.q * bound))

        def excess(omega: float) -> float:
            return omega - scale * gm / math.sqrt(node1(omega) * node2)

        omega = float(brentq(excess, 1e-9 * bound, biquad.q * bound * (1 - 1e-12), xtol=1e-3))
        node1_f = node1(omega)
        damping = omega * node1_f / (biquad.q * gm)
    else:
        if not (math.isfinite(damping) and damping > 0):
            raise GmidError(f"the damping must be positive, got {damping!r}")
        node1_f = node1_base + damping * (cin + cout)
        omega = scale * gm / math.sqrt(node1_f * node2)
    q = omega * node1_f / (damping * gm)
    units = 2 * (biquad.gain * scale + 2 * scale + damping + 4 * biquad.cm_share * scale)
    return Reach(scale, omega / (2 * math.pi), q, damping, units, units * unit.current_a, node1_f, node2, biquad.cm_share)


def ceiling_hz(unit: Figures, biquad: Biquad) -> float:
    """f0 of the biquad as its widths grow without limit, where the load no longer counts.

    With x = w0 / wb, node 1 without damping beta scale (Cin + Cout), where
    beta = (gain Cout + Cout + Cin) / (Cin + Cout) + 2 cm_share, and node 2
    k scale (Cin + Cout), where k = 1 + 2 cm_share, x solves
    beta k x^2 + x / Q - 1 = 0.
    """
    beta = (biquad.gain * unit.cout_f + unit.cout_f + unit.cin_f) / (unit.cin_f + unit.cout_f) + 2 * biquad.cm_share
    a = beta * (1 + 2 * biquad.cm_share)
    b = 1 / biquad.q
    x = (-b + math.sqrt(b * b + 4 * a)) / (2 * a)
    return x * unit.bound_hz


def scale_for(unit: Figures, f0_hz: float, biquad: Biquad) -> Reach:
    """The least integrator scale that reaches f0."""
    top = ceiling_hz(unit, biquad)
    if f0_hz >= top:
        raise GmidError(f"{f0_hz / 1e9:.2f} GHz is above this biquad's ceiling of {top / 1e9:.2f} GHz at {unit.corner}, {unit.vdd_v:g} V")
    high = 1.0
    while reach(unit, high, biquad).f0_hz < f0_hz:
        high *= 2
        if high > 1e9:
            raise GmidError(f"{f0_hz / 1e9:.2f} GHz needs an integrator wider than 1e9 unit inverters")
    scale = float(brentq(lambda s: reach(unit, s, biquad).f0_hz - f0_hz, high / 2 if high > 1 else 1e-6, high, xtol=1e-6))
    return reach(unit, scale, biquad)


def reference_share(corner: Corner) -> float:
    """Conductance of the rppd reference at a corner, against typical at 27 C."""
    typical = kitmod.rppd_body_ohm(REFERENCE_W_UM, REFERENCE_L_UM)
    return typical / kitmod.rppd_body_ohm(REFERENCE_W_UM, REFERENCE_L_UM, corner.res, corner.temp_c)


@dataclass(frozen=True)
class Lock:
    """Where a supply loop that holds the inverter's gm settles at one corner."""

    corner: str
    supply_v: float
    state: str
    unit: Figures
    reach: Reach


def supply_for_gm(shape: Shape, nmos: Table, pmos: Table, gm_s: float, top_v: float) -> tuple[float, str]:
    """The supply that gives the inverter a gm, within the study's range and below top_v."""
    bottom = SUPPLY_RANGE_V[0]

    def excess(vdd: float) -> float:
        return predict(shape, nmos, pmos, vdd).gm_s - gm_s

    if excess(top_v) <= 0:
        return top_v, "saturated"
    if excess(bottom) >= 0:
        return bottom, "floor"
    return float(brentq(excess, bottom, top_v, xtol=1e-6)), "locked"


def locked(
    shape: Shape,
    corner: Corner,
    nmos: Table,
    pmos: Table,
    design: Reach,
    gm_lock_s: float,
    dropout_v: float,
    biquad: Biquad,
) -> Lock:
    """The drawn biquad at a corner whose supply loop holds the unit inverter at the reference's gm."""
    target = gm_lock_s * reference_share(corner)
    supply, state = supply_for_gm(shape, nmos, pmos, target, corner.vdd_v - dropout_v)
    unit = predict(shape, nmos, pmos, supply)
    return Lock(corner.name, supply, state, unit, reach(unit, design.scale, biquad, design.damping))


def lock_point(shape: Shape, nmos: Table, pmos: Table, scale: float, f0_hz: float, top_v: float, biquad: Biquad) -> tuple[float, Reach]:
    """The unit gm that puts the biquad at f0 at the tables' corner, and the biquad drawn there."""

    def excess(vdd: float) -> float:
        return reach(predict(shape, nmos, pmos, vdd), scale, biquad).f0_hz - f0_hz

    if excess(top_v) < 0:
        raise GmidError(f"integrators of {scale:g} units cannot reach {f0_hz / 1e9:.2f} GHz at {nmos.corner} below {top_v:g} V")
    if excess(SUPPLY_RANGE_V[0]) > 0:
        raise GmidError(f"integrators of {scale:g} units pass {f0_hz / 1e9:.2f} GHz at {nmos.corner} even at {SUPPLY_RANGE_V[0]:g} V")
    supply = float(brentq(excess, SUPPLY_RANGE_V[0], top_v, xtol=1e-6))
    unit = predict(shape, nmos, pmos, supply)
    return unit.gm_s, reach(unit, scale, biquad)


def lock_table(
    shape: Shape,
    corners: Sequence[Corner],
    tables: dict[str, tuple[Table, Table]],
    scale: float,
    f0_hz: float,
    dropout_v: float,
    biquad: Biquad,
    reference: str = "tt",
) -> list[Lock]:
    typical = next((corner for corner in corners if corner.name == reference), None)
    if typical is None:
        raise GmidError(f"no corner named {reference} to set the lock point at")
    gm_lock, design = lock_point(shape, *tables[reference], scale, f0_hz, typical.vdd_v - dropout_v, biquad)
    return [locked(shape, corner, *tables[corner.name], design, gm_lock, dropout_v, biquad) for corner in corners]


def largest_scale(
    shape: Shape,
    corners: Sequence[Corner],
    tables: dict[str, tuple[Table, Table]],
    f0_hz: float,
    dropout_v: float,
    biquad: Biquad,
    current_max_a: float,
    scales: tuple[float, float] = (10.0, 400.0),
) -> tuple[float, list[Lock]]:
    """The widest integrators whose locked biquad draws at most current_max_a at every corner."""

    def excess(scale: float) -> float:
        locks = lock_table(shape, corners, tables, scale, f0_hz, dropout_v, biquad)
        return max(lock.reach.current_a for lock in locks) - current_max_a

    low, high = scales
    if excess(low) > 0:
        raise GmidError(f"integrators of {low:g} units already draw more than {current_max_a * 1e3:g} mA at some corner")
    if excess(high) < 0:
        raise GmidError(f"integrators of {high:g} units still draw less than {current_max_a * 1e3:g} mA at every corner")
    scale = float(brentq(excess, low, high, xtol=1e-3))
    return scale, lock_table(shape, corners, tables, scale, f0_hz, dropout_v, biquad)
