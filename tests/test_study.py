# Biquad reach, ripple response and supply loop of the inverter study

from __future__ import annotations

import math
from pathlib import Path

import pytest

from diequad import ngspice
from diequad.gmc import gmid, inverter, lookup, study
from diequad.gmc.gmid import mos_library
from diequad.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
FILTER_SHAPE = inverter.Shape(1.0, 1.1, 0.13, folded=True)


@pytest.fixture(scope="module")
def corners() -> dict[str, gmid.Corner]:
    return {corner.name: corner for corner in gmid.load_corners(LIMITS)}


@pytest.fixture(scope="module")
def tables(corners: dict[str, gmid.Corner]) -> dict[str, tuple[lookup.Table, lookup.Table]]:
    return lookup.tables_for(list(corners))


def unit_at(tables: dict[str, tuple[lookup.Table, lookup.Table]], corner: str, vdd: float) -> inverter.Figures:
    return inverter.predict(FILTER_SHAPE, *tables[corner], vdd)


def hand_ripple_db(f0: float, q: float, low: float, high: float) -> float:
    """Peak of a second-order low-pass where it falls in the band, less the lower band edge."""
    def gain(f: float) -> float:
        x = f / f0
        return -10 * math.log10((1 - x * x) ** 2 + (x / q) ** 2)

    values = [gain(low), gain(high)]
    if q > 1 / math.sqrt(2):
        peak_f = f0 * math.sqrt(1 - 1 / (2 * q * q))
        if low <= peak_f <= high:
            values.append(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))))
    return max(values) - min(values)


def test_least_f0_of_the_ripple_row() -> None:
    f0, q = study.least_f0(0.5)
    f3db = study.f3db_hz(f0, q)
    print(f"least f0 {f0 / 1e9:.4f} GHz at Q {q:.4f}, -3 dB at {f3db / 1e9:.4f} GHz (design review: about 2.66 GHz, 0.86, 3.11 GHz)")
    assert f0 == pytest.approx(2.66e9, rel=0.01)
    assert q == pytest.approx(0.86, abs=0.01)
    assert f3db == pytest.approx(3.11e9, rel=0.005)

    # The ripple there and nearby against the hand formula. Above the least f0
    # the peak alone sets the ripple, and it depends on Q alone.
    for scale, quality in ((0.98, q), (1.0, q), (1.02, q), (1.0, 0.7), (0.9, 1.0)):
        found = study.ripple_db(f0 * scale, quality)
        hand = hand_ripple_db(f0 * scale, quality, *study.RIPPLE_BAND_HZ)
        print(f"f0 x {scale}, Q {quality:.4f}: ripple {found:.4f} dB, by hand {hand:.4f} dB")
        assert found == pytest.approx(hand, abs=0.002)
    assert study.ripple_db(0.98 * f0, q) > 0.5 + 0.01
    assert study.ripple_db(1.02 * f0, q) < 0.5 + 1e-4


def test_f3db_by_hand() -> None:
    # A Butterworth pair (Q 1/sqrt 2) is 3 dB down at f0; Q 0.5 at f0 sqrt(sqrt 2 - 1)
    assert study.f3db_hz(1e9, 1 / math.sqrt(2)) == pytest.approx(1e9, rel=1e-9)
    assert study.f3db_hz(1e9, 0.5) == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


def test_bad_response_fails() -> None:
    for f0, q in ((0.0, 0.8), (2e9, -1.0)):
        with pytest.raises(gmid.GmidError, match="needs a positive f0 and Q"):
            study.ripple_db(f0, q)
    with pytest.raises(gmid.GmidError, match="ripple limit must be positive"):
        study.least_f0(0.0)


def test_ceiling_against_wide_integrators(tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    unit = unit_at(tables, "tt", 1.2)
    biquad = study.Biquad(0.864)
    top = study.ceiling_hz(unit, biquad)
    wide = study.reach(unit, 1e7, biquad)
    print(f"tt: bound {unit.bound_hz / 1e9:.3f} GHz, ceiling {top / 1e9:.4f} GHz, integrators of 1e7 units {wide.f0_hz / 1e9:.4f} GHz")
    assert wide.f0_hz == pytest.approx(top, rel=1e-3)
    assert wide.q == pytest.approx(0.864, rel=1e-6)


def test_scale_for_a_target(tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    unit = unit_at(tables, "tt", 1.2)
    biquad = study.Biquad(0.864)
    found = study.scale_for(unit, 2.9e9, biquad)
    again = study.reach(unit, found.scale, biquad)
    print(f"2.9 GHz at tt: scale {found.scale:.3f}, {found.current_a * 1e3:.3f} mA, reach again {again.f0_hz / 1e9:.5f} GHz")
    assert again.f0_hz == pytest.approx(2.9e9, rel=1e-5)

    # Just past the ceiling
    top = study.ceiling_hz(unit, biquad)
    with pytest.raises(gmid.GmidError, match="above this biquad's ceiling") as raised:
        study.scale_for(unit, top * 1.001, biquad)
    print(f"past the ceiling: {raised.value}")


def test_damping_and_common_mode_by_hand(tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    # Q = w0 C1 / (d gm) with the drawn damping, and the common-mode loop
    # s^2 / ((2 k s + d) 2 k s), which is s / (s + d) at k = 0.5
    unit = unit_at(tables, "tt", 1.2)
    found = study.reach(unit, 20.0, study.Biquad(0.864))
    omega = 2 * math.pi * found.f0_hz
    assert omega * found.node1_f / (found.damping * unit.gm_s) == pytest.approx(0.864, rel=1e-6)
    assert omega == pytest.approx(20 * unit.gm_s / math.sqrt(found.node1_f * found.node2_f), rel=1e-9)
    assert found.cm_loop_gain == pytest.approx(20 / (20 + found.damping), rel=1e-9)
    print(f"20 units: damping {found.damping:.3f} units, common-mode loop gain {found.cm_loop_gain:.3f}")


def test_reference_share_by_hand(corners: dict[str, gmid.Corner]) -> None:
    # 260 ohm/sq at typical, 234 at bcs; the body moves by 170 ppm/K and 0.4 ppm/K2
    hot = 1 + 170e-6 * 93 + 0.4e-6 * 93 * 93
    assert study.reference_share(corners["tt"]) == pytest.approx(1.0)
    assert study.reference_share(corners["fast_hot"]) == pytest.approx(260 / (234 * hot), rel=1e-6)
    cold = 1 + 170e-6 * -67 + 0.4e-6 * 67 * 67
    assert study.reference_share(corners["slow_cold"]) == pytest.approx(260 / (286 * cold), rel=1e-6)


def test_supply_loop(corners: dict[str, gmid.Corner], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    biquad = study.Biquad(0.864)
    locks = {lock.corner: lock for lock in study.lock_table(FILTER_SHAPE, list(corners.values()), tables, 20.0, 2.9e9, 0.02, biquad)}
    for lock in locks.values():
        print(f"{lock.corner}: {lock.supply_v:.3f} V {lock.state}, f0 {lock.reach.f0_hz / 1e9:.3f} GHz, {lock.reach.current_a * 1e3:.2f} mA")
    assert locks["tt"].state == "locked"
    assert locks["tt"].reach.f0_hz == pytest.approx(2.9e9, rel=1e-4)
    assert locks["slow_cold"].state == "saturated"
    assert locks["slow_cold"].supply_v == pytest.approx(1.06)

    # A gm beyond the top supply saturates; one below the floor's stays at the floor
    nmos, pmos = tables["fast_hot"]
    assert study.supply_for_gm(FILTER_SHAPE, nmos, pmos, 1.0, 1.3) == (1.3, "saturated")
    assert study.supply_for_gm(FILTER_SHAPE, nmos, pmos, 1e-9, 1.3) == (0.75, "floor")


def test_largest_scale_for_the_current_row(corners: dict[str, gmid.Corner], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    biquad = study.Biquad(0.864)
    ordered = list(corners.values())
    scale, locks = study.largest_scale(FILTER_SHAPE, ordered, tables, 2.9e9, 0.02, biquad, 6e-3)
    worst = max(locks, key=lambda lock: lock.reach.current_a)
    wider = study.lock_table(FILTER_SHAPE, ordered, tables, scale * 1.02, 2.9e9, 0.02, biquad)
    print(f"6 mA allows {scale:.2f} units, {worst.corner} draws {worst.reach.current_a * 1e3:.3f} mA; 2% wider draws {max(lock.reach.current_a for lock in wider) * 1e3:.3f} mA")
    assert worst.reach.current_a == pytest.approx(6e-3, rel=1e-3)
    assert max(lock.reach.current_a for lock in wider) > 6e-3

    # The same with the corners in the other order
    again, _ = study.largest_scale(FILTER_SHAPE, ordered[::-1], tables, 2.9e9, 0.02, biquad, 6e-3)
    assert again == pytest.approx(scale, rel=1e-4)

    # Limits that no scale in the search meets
    with pytest.raises(gmid.GmidError, match="already draw more than") as raised:
        study.largest_scale(FILTER_SHAPE, ordered, tables, 2.9e9, 0.02, biquad, 1e-6)
    print(f"1 uA: {raised.value}")
    with pytest.raises(gmid.GmidError, match="still draw less than") as raised:
        study.largest_scale(FILTER_SHAPE, ordered, tables, 2.9e9, 0.02, biquad, 1.0)
    print(f"1 A: {raised.value}")


def biquad_deck(kit: Kit, corner: gmid.Corner, vdd: float, unit: inverter.Figures, found: study.Reach) -> str:
    """The study's biquad from kit devices, output conductance cancelled as in Nauta's filter."""
    gm, gds, share = unit.gm_s, unit.gds_s, 0.5
    scale = found.scale
    cross = (scale * gds + (gm + gds) * share * scale) / (gm - gds)
    damping = (found.damping * gm - 2 * scale * gds - 2 * share * scale * gds) / (gm + gds)
    lines = [
        "study biquad from sg13_lv inverters",
        f'.lib "{mos_library(kit)}" mos_{corner.process}',
        f".temp {corner.temp_c}",
        f"vdd vdd 0 dc {vdd}",
    ]

    def inverter_lines(name: str, node_in: str, node_out: str, width: float) -> list[str]:
        wp = width * FILTER_SHAPE.ratio
        return [
            f"xn{name} {node_out} {node_in} 0 0 sg13_lv_nmos w={width:.3f}u l={FILTER_SHAPE.l_um}u ng={inverter.fingers(width, True)}",
            f"xp{name} {node_out} {node_in} vdd vdd sg13_lv_pmos w={wp:.3f}u l={FILTER_SHAPE.l_um}u ng={inverter.fingers(wp, True)}",
        ]

    for side, other in (("a", "b"), ("b", "a")):
        lines += inverter_lines(f"in{side}", f"in{side}", f"n1{side}", scale)
        lines += inverter_lines(f"fw{side}", f"n1{side}", f"n2{side}", scale)
        lines += inverter_lines(f"fb{side}", f"n2{other}", f"n1{side}", scale)
        lines += inverter_lines(f"q{side}", f"n1{side}", f"n1{side}", damping)
        lines += inverter_lines(f"c1d{side}", f"n1{side}", f"n1{side}", share * scale)
        lines += inverter_lines(f"c1x{side}", f"n1{side}", f"n1{other}", share * scale)
        lines += inverter_lines(f"c2d{side}", f"n2{side}", f"n2{side}", share * scale)
        lines += inverter_lines(f"c2x{side}", f"n2{side}", f"n2{other}", cross)
        lines.append(f"cl{side} n2{side} 0 {study.LOAD_F:g}")
    lines += inverter_lines("bias", "cm", "cm", scale)
    lines += [
        "vina ina cm dc 0 ac 0.5",
        "vinb inb cm dc 0 ac -0.5",
        ".control",
        "set num_threads=1",
        "op",
        "let node1_v = v(n1a)",
        "let node2_v = v(n2a)",
        "let trip_v = v(cm)",
        "print node1_v",
        "print node2_v",
        "print trip_v",
        "ac dec 200 100e6 20e9",
        "let gain = db(v(n2a) - v(n2b))",
        "let relative = gain - gain[0]",
        "meas ac f3db_hz when relative=-3 fall=1",
        "let peak_db = vecmax(relative)",
        "print peak_db",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_reach_against_a_transistor_biquad(tmp_path: Path, kit: Kit, corners: dict[str, gmid.Corner], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    # Second simulation: the estimate's biquad drawn from kit devices at tt, 1.2 V
    unit = unit_at(tables, "tt", 1.2)
    found = study.reach(unit, 20.0, study.Biquad(0.864))
    estimate = study.f3db_hz(found.f0_hz, found.q)
    result = ngspice.run(biquad_deck(kit, corners["tt"], 1.2, unit, found), tmp_path, kit, modules=ngspice.MOS_MODULES)
    print(
        f"20 units at tt, 1.2 V: estimate f0 {found.f0_hz / 1e9:.3f} GHz, -3 dB {estimate / 1e9:.3f} GHz;"
        f" ngspice -3 dB {result['f3db_hz'] / 1e9:.3f} GHz, peak {result['peak_db']:.3f} dB;"
        f" nodes {result['node1_v']:.3f} V and {result['node2_v']:.3f} V, trip {result['trip_v']:.3f} V"
    )
    assert abs(result["node1_v"] - result["trip_v"]) < 0.03
    assert abs(result["node2_v"] - result["trip_v"]) < 0.03
    assert result["f3db_hz"] == pytest.approx(estimate, rel=0.10)
