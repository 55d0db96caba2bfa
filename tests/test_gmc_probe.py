# rppd probe cells of the gm-C input bias resistor

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import pytest

from diequad import kit as kitmod
from diequad import ngspice
from diequad.gmc import probe

BENT = probe.BENT_CELL
CHAIN = probe.CHAIN_CELL


@pytest.fixture(scope="module")
def written(kit: kitmod.Kit, tmp_path_factory: pytest.TempPathFactory) -> dict[str, probe.Written]:
    folder = tmp_path_factory.mktemp("gmc_probe")
    found = {item.cell: item for item in probe.write_probe(folder, kit)}
    for item in found.values():
        print(f"{item.cell}: wrote {item.gds} and {item.schematic}, {item.resistor_area_um2:.1f} um2 of resistor")
    return found


def with_bent(bends: int, space_um: float) -> probe.Probe:
    return dataclasses.replace(probe.default_probe(), bent=probe.BentForm(bends, space_um))


def test_chain_bodies_add_up(written: dict[str, probe.Written]) -> None:
    bodies = probe.read_bodies(written[CHAIN].gds, CHAIN)
    print(f"chain: {len(bodies)} bodies of {', '.join(f'{body.length_um:.3f}' for body in bodies[:3])} ... um")
    assert len(bodies) == 20
    assert all(body.width_um == pytest.approx(0.5) and body.bends == 0 for body in bodies)
    assert all(body.length_um == pytest.approx(55.0, abs=1e-6) for body in bodies)
    assert sum(body.length_um for body in bodies) == pytest.approx(1100.0, abs=1e-6)


def test_bent_body_adds_up(written: dict[str, probe.Written]) -> None:
    default = probe.default_probe()
    bodies = probe.read_bodies(written[BENT].gds, BENT)
    assert len(bodies) == 1
    body = bodies[0]
    card = body.model_um(default.bent.space_um)
    print(f"bent: {body.bends} bends, {body.width_um} um wide, {body.length_um:.3f} um as Magic reads it, {card:.3f} um in the card")
    assert body.bends == 19
    assert body.width_um == pytest.approx(0.5)

    # Every stripe is snapped to the 5 nm grid, so 20 of them move the card's length by at most 0.05 um
    assert card == pytest.approx(1100.0, abs=0.05)
    assert body.length_um == pytest.approx(default.read_um(), abs=0.01)
    assert abs(body.length_um / 1100.0 - 1) < probe.LVS_TOLERANCE


def test_labels_and_schematics(written: dict[str, probe.Written]) -> None:
    import klayout.db as db

    for cell, item in written.items():
        layout = db.Layout()
        layout.read(str(item.gds))
        texts = db.Texts(layout.cell(cell).begin_shapes_rec(layout.layer(*probe.METAL1_LABEL)))
        names = sorted(text.string for text in texts.each())
        print(f"{cell}: labels {names}")
        assert names == sorted(probe.PORTS)
        lines = item.schematic.read_text().splitlines()
        assert f".subckt {cell} A B VSS" in lines
        assert "XR1 A B VSS rppd w=0.500u l=1100.000u" in lines


def test_chain_area_above_bent(written: dict[str, probe.Written]) -> None:
    bent, chain = written[BENT].resistor_area_um2, written[CHAIN].resistor_area_um2
    print(f"resistor area: bent {bent:.1f} um2, chain {chain:.1f} um2")
    assert 500 < bent < chain < 2000


def test_bends_just_inside_and_past_lvs_tolerance() -> None:
    # Magic reads each bend 0.453 um longer than the card: 24 bends are 0.99% long, 25 are 1.03%
    inside, past = with_bent(24, 0.18), with_bent(25, 0.18)
    print(f"24 bends read {inside.read_um():.2f} um, 25 bends read {past.read_um():.2f} um")
    assert probe.checked(inside) == inside
    with pytest.raises(probe.ProbeError, match="more than 1% apart"):
        probe.checked(past)


@pytest.mark.parametrize(
    ("bends", "space_um", "broken"),
    [(3, 0.36, False), (3, 0.37, True), (3, 0.66, True), (3, 0.67, False), (2, 0.36, False), (2, 0.7, True), (1, 0.5, False)],
)
def test_broken_bend_spaces_refused(bends: int, space_um: float, broken: bool) -> None:
    candidate = with_bent(bends, space_um)
    print(f"{bends} bends {space_um} um apart: expect {'refused' if broken else 'taken'}")
    if broken:
        with pytest.raises(probe.ProbeError, match="broken"):
            probe.checked(candidate)
    else:
        assert probe.checked(candidate) == candidate


def test_broken_pcell_caught(kit: kitmod.Kit) -> None:
    # Three bends 0.4 um apart stop the kit's pSD notch fill on a NameError
    layout = probe.new_layout(kit)
    with pytest.raises(kitmod.KitError, match="PCell code failed"):
        probe.pcell(layout, "rppd", probe.rppd_params(0.5, 10.0, 3, 0.4))
    print("a broken rppd PCell raised KitError")


@pytest.mark.parametrize(
    "change",
    [
        {"w_um": 0.45},
        {"w_um": 0.502},
        {"l_um": math.nan},
        {"chain": probe.ChainForm(7)},
        {"chain": probe.ChainForm(1)},
        {"bent": probe.BentForm(0, 0.18)},
        {"bent": probe.BentForm(19, 0.1)},
        {"bent": probe.BentForm(2000, 0.18)},
    ],
)
def test_garbled_probe_refused(change: dict[str, object]) -> None:
    candidate = dataclasses.replace(probe.default_probe(), **change)  # type: ignore[arg-type]
    with pytest.raises(probe.ProbeError) as raised:
        probe.checked(candidate)
    print(f"{change}: {raised.value}")


def test_missing_or_garbled_gds_fails(tmp_path: Path, written: dict[str, probe.Written]) -> None:
    with pytest.raises(probe.ProbeError, match="no GDS"):
        probe.read_bodies(tmp_path / "absent.gds", CHAIN)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(probe.ProbeError, match="cannot read"):
        probe.read_bodies(garbled, CHAIN)
    with pytest.raises(probe.ProbeError, match="no cell"):
        probe.read_bodies(written[CHAIN].gds, "ppf3")
    print("missing, garbled and wrong-cell GDS refused")


def test_resistance_against_hand(kit: kitmod.Kit, tmp_path: Path, written: dict[str, probe.Written]) -> None:
    # 260 ohm/sq over 1100 / 0.506 squares, 35 ohm um / 0.5 um at each end
    hand = 260.0 * 1100.0 / 0.506 + 2 * 35.0 / 0.5
    assert probe.hand_ohm(0.5, 1100.0) == pytest.approx(hand)
    ohm = probe.measure_ohm(written[CHAIN].schematic, CHAIN, tmp_path / "schematic", kit)
    print(f"schematic device {ohm:.1f} ohm, hand {hand:.1f} ohm, kit.rppd_ohm {kitmod.rppd_ohm(0.5, 1100.0):.1f} ohm")

    # The card's model adds 6 nm more width (xw), which the hand figure leaves out
    assert ohm == pytest.approx(hand, rel=0.02)
    assert ohm == pytest.approx(kitmod.rppd_ohm(0.5, 1100.0), rel=1e-3)


def test_measure_missing_or_garbled_netlist_fails(kit: kitmod.Kit, tmp_path: Path) -> None:
    with pytest.raises(probe.ProbeError, match="no netlist"):
        probe.measure_ohm(tmp_path / "absent.spice", CHAIN, tmp_path / "absent", kit)

    other = tmp_path / "other.spice"
    other.write_text(f".subckt {CHAIN} A B\nXR1 A B 0 rppd w=0.5u l=10u\n.ends {CHAIN}\n")
    with pytest.raises(probe.ProbeError, match="has ports A B"):
        probe.measure_ohm(other, CHAIN, tmp_path / "other", kit)

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {CHAIN} A B VSS\nXR1 A B VSS rppd w=0.5u l=banana\n.ends {CHAIN}\n")
    with pytest.raises(ngspice.NgspiceError):
        probe.measure_ohm(garbled, CHAIN, tmp_path / "garbled", kit)
    print("missing, mis-ported and garbled netlists refused")
