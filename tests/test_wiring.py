# Drawn wiring of the kit-aware model against hand calculations

from __future__ import annotations

import pytest

from diequad import kit
from diequad.ppf import design, layout, model
from diequad.ppf.geometry import Box, Drawing
from diequad.ppf.layout import FEED_UM, GAP_UM, LANDING_CLEAR_UM, TAB_UM, TOPVIA1_PITCH_UM, TOPVIA1_TM1_ENCLOSURE_UM, TOPVIA1_UM
from diequad.ppf.unit import MIM_M5_MARGIN_UM, MIM_TM1_INSET_UM, cuts


@pytest.fixture(scope="module")
def wired() -> layout.Wiring:
    found = layout.wiring(design.first_cut())
    for number, stage in enumerate(found.stages, start=1):
        links = ", ".join(f"{ohm:.3f} ohm {farad * 1e15:.2f} fF" for ohm, farad in stage.links)
        print(f"stage {number}: input side {stage.input_farad * 1e15:.2f} fF, node side {stage.node_farad * 1e15:.2f} fF; links {links or 'none'}")
    return found


def test_straight_link_by_hand(wired: layout.Wiring) -> None:
    # Stage 1 to 2, phase 0: TopMetal1 from the source's top plate across the 8 um gap to
    # a landing pad left of the target cap, TopVia1 down, Metal5 into the bottom plate.
    # The pad sits from 4 um to 1.1 um left of the target's Metal5 edge, 4 um tall; the
    # bar starts 0.5 um inside a plate that ends 1.15 um inside its Metal5 box.
    inset = MIM_M5_MARGIN_UM + MIM_TM1_INSET_UM
    pad_w, pad_h = TAB_UM - LANDING_CLEAR_UM, FEED_UM + 1.0
    bar_um = GAP_UM + inset + 0.5 - LANDING_CLEAR_UM
    pad_centre_um = LANDING_CLEAR_UM + pad_w / 2
    along_tm1 = GAP_UM + inset - pad_centre_um
    enclosure = TOPVIA1_TM1_ENCLOSURE_UM
    cut_count = cuts(pad_w, TOPVIA1_UM, TOPVIA1_PITCH_UM, enclosure) * cuts(pad_h, TOPVIA1_UM, TOPVIA1_PITCH_UM, enclosure)
    ohm = (
        kit.SHEET_OHM["TopMetal1"] * along_tm1 / FEED_UM
        + kit.CUT_OHM["TopVia1"] / cut_count
        + kit.SHEET_OHM["Metal5"] * pad_centre_um / pad_h
    )

    # TopMetal1 bar and the pad's extra height, Metal5 tab; the TopMetal1 pad over its own Metal5 is shielded
    tm1_area = bar_um * FEED_UM + pad_w * (pad_h - FEED_UM)
    tm1_perimeter = 2 * (bar_um + pad_h)
    tab_w = TAB_UM + 0.5
    farad = (
        kit.AREA_F_UM2["TopMetal1"] * (tm1_area - pad_w * pad_h)
        + kit.FRINGE_F_UM["TopMetal1"] * tm1_perimeter
        + kit.AREA_F_UM2["Metal5"] * tab_w * pad_h
        + kit.FRINGE_F_UM["Metal5"] * 2 * (tab_w + pad_h)
    )
    found_ohm, found_farad = wired.stages[1].links[0]
    print(
        f"straight link: {cut_count} TopVia1 cuts, {bar_um:.2f} um of TopMetal1; hand calculation {ohm:.4f} ohm and {farad * 1e15:.3f} fF,"
        f" drawn {found_ohm:.4f} ohm and {found_farad * 1e15:.3f} fF"
    )
    assert found_ohm == pytest.approx(ohm, rel=0.05)
    assert found_farad == pytest.approx(farad, rel=0.1)


def test_links_alternate_in_each_pair(wired: layout.Wiring) -> None:
    # Two straight and two outer links a stage, one of each in the I pair (0, 2) and the Q pair (1, 3)
    for number, stage in enumerate(wired.stages[1:], start=2):
        farads = [farad for _, farad in stage.links]
        outer = [farad > 2 * min(farads) for farad in farads]
        print(f"stage {number}: outer links at phases {[i for i, long in enumerate(outer) if long]}")
        assert sum(outer) == 2
        assert outer[0] != outer[2] and outer[1] != outer[3]


def test_outer_link_on_topmetal2_by_hand(wired: layout.Wiring) -> None:
    # Stage 1 to 2 outer links run on TopMetal2 along the inner track: the track alone
    # is at least its length times the TopMetal2 terms, and the route is less than twice that
    # with its risers and landing.
    placement = layout.place(design.first_cut().stages, draw=False)
    first, second = placement.quads[0], placement.quads[1]
    along = abs(second.cap_box(1).cx - first.cap_box(2).cx)
    track = kit.AREA_F_UM2["TopMetal2"] * along * FEED_UM + kit.FRINGE_F_UM["TopMetal2"] * 2 * along
    found = max(farad for _, farad in wired.stages[1].links)
    print(f"outer link: {along:.2f} um of TopMetal2 track gives {track * 1e15:.3f} fF; the route {found * 1e15:.3f} fF")
    assert track < found < 2 * track


def test_model_carries_the_links(wired: layout.Wiring) -> None:
    stages = model.kit_stages(design.first_cut(), wiring=wired)
    assert stages[0].links == ()
    for stage, drawn in zip(stages[1:], wired.stages[1:]):
        assert [(link.ohm, link.farad) for link in stage.links] == list(drawn.links)
        assert not stage.symmetric
    averaged = model.kit_stages(design.first_cut(), wiring=wired, averaged=True)
    assert all(stage.symmetric for stage in averaged)
    print("kit_stages holds each link phase by phase, and spreads them equally when averaged")


def test_output_strips_and_feeds_alike(wired: layout.Wiring) -> None:
    # The model spreads the output strips equally, so they must be drawn alike
    print(f"output strips {[round(farad * 1e15, 4) for farad in wired.output_farad]} fF, each feed {wired.feed_farad * 1e15:.3f} fF")
    assert max(wired.output_farad) - min(wired.output_farad) < 1e-18
    assert wired.feed_farad > 0


def test_shielded_area_counts_once() -> None:
    # A 10 um x 2 um Metal5 wire over a Metal1 pad of the same net: Metal1 area and both perimeters
    drawing = Drawing()
    drawing.add("Metal1", Box(0, 0, 10, 2))
    drawing.add("Metal5", Box(0, 0, 10, 2))
    expected = kit.AREA_F_UM2["Metal1"] * 20 + (kit.FRINGE_F_UM["Metal1"] + kit.FRINGE_F_UM["Metal5"]) * 24
    found = layout.wiring_farad(drawing)
    print(f"stacked wire: {found * 1e15:.4f} fF, hand calculation {expected * 1e15:.4f} fF")
    assert found == pytest.approx(expected, rel=1e-6)


def test_unknown_layer_fails() -> None:
    drawing = Drawing()
    drawing.add("Metal9", Box(0, 0, 1, 1))
    with pytest.raises(ValueError, match="Metal9") as caught:
        layout.wiring_farad(drawing)
    print(f"unknown layer: {caught.value}")
