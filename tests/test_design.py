# ppf3 first-cut sizing and resistor units

from __future__ import annotations

import pytest

from diequad import kit
from diequad.ppf import design, unit

TARGET_OHM = (108.0, 282.0, 654.0)
TARGET_FF = (600.0, 400.0, 300.0)


def on_grid(value_um: float) -> bool:
    steps = value_um / kit.GRID_UM
    return abs(steps - round(steps)) < 1e-6


def test_first_cut_resistor_bodies() -> None:
    for stage in design.first_cut().stages:
        w, l = stage.res_w_um, stage.res_l_um
        print(f"stage {stage.index + 1}: rppd {w} x {l} um, body {w * l:.4f} um2")
        assert w * l >= 2.0
        assert w >= kit.RPPD_MIN_UM and l >= kit.RPPD_MIN_UM
        assert on_grid(w) and on_grid(l)


def test_first_cut_values() -> None:
    stages = design.first_cut().stages
    assert len(stages) == 3
    for stage, ohm, ff in zip(stages, TARGET_OHM, TARGET_FF):
        r_error = stage.resistor_ohm() / ohm - 1
        c_error = stage.capacitor_farad() * 1e15 / ff - 1
        print(
            f"stage {stage.index + 1}: R {stage.resistor_ohm():.2f} ohm ({100 * r_error:+.3f} % of {ohm:g}),"
            f" C {stage.capacitor_farad() * 1e15:.2f} fF ({100 * c_error:+.3f} % of {ff:g}), side {stage.cap_side_um} um"
        )
        assert abs(r_error) <= 0.005
        assert abs(c_error) <= 0.002
        assert on_grid(stage.cap_side_um)


def test_resistor_includes_stacks_and_wires() -> None:
    for stage in design.first_cut().stages:
        bare = kit.rppd_ohm(stage.res_w_um, stage.res_l_um)
        print(f"stage {stage.index + 1}: rppd {bare:.2f} ohm, with stacks and wires {stage.resistor_ohm():.2f} ohm")
        assert stage.resistor_ohm() == pytest.approx(bare + stage.unit.series_ohm, rel=1e-12)
        assert stage.unit.series_ohm > 0


# Cut rules: (size, pitch, enclosure) for Via1..Via4 and TopVia1
CUT_RULES = {
    "via": (unit.VIA_UM, unit.VIA_PITCH_UM, unit.VIA_ENCLOSURE_UM),
    "topvia1": (unit.TOPVIA1_UM, unit.TOPVIA1_PITCH_UM, unit.TOPVIA1_TM1_ENCLOSURE_UM),
}


@pytest.mark.parametrize("rule", CUT_RULES)
@pytest.mark.parametrize(
    ("offset_um", "pitches", "expected"),
    [(-kit.GRID_UM, 0, 0), (0.0, 0, 1), (-kit.GRID_UM, 1, 1), (0.0, 1, 2), (0.0, 2, 3)],
)
def test_cuts_edges(rule: str, offset_um: float, pitches: int, expected: int) -> None:
    size, pitch, enclosure = CUT_RULES[rule]
    length = round(size + 2 * enclosure + pitches * pitch + offset_um, 6)
    count = unit.cuts(length, size, pitch, enclosure)
    print(f"{rule}: {length} um holds {count} cuts")
    assert count == expected


def test_cuts_zero_room() -> None:
    count = unit.cuts(0.0, unit.VIA_UM, unit.VIA_PITCH_UM, unit.VIA_ENCLOSURE_UM)
    print(f"via: 0 um holds {count} cuts")
    assert count == 0


def test_snap_resistor_impossible() -> None:
    with pytest.raises(ValueError, match="1.0 ohm") as caught:
        design.snap_resistor(1.0)
    print(f"snap_resistor(1.0): {caught.value}")
