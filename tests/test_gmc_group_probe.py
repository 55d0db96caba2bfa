# Inverter group probe of the gm-C low-pass

from __future__ import annotations

from pathlib import Path

import pytest

from diequad import kit as kitmod
from diequad.gmc import design, gmid, lookup, probe

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
HEADER = ".subckt gmc_probe_group GATE_P N1_P VDDF VSS"

# Two NMOS fingers as Magic writes them, the second with drain and source swapped
EXTRACTED = """* gmc_probe_group, extracted by Magic
.subckt gmc_probe_group GATE_P N1_P VDDF VSS
X0 N1_P__a GATE_P__g VSS__a VSS__b sg13_lv_nmos ad=0.3952p pd=2.46u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X1 VSS__c GATE_P__g N1_P__b VSS__b sg13_lv_nmos ad=0.7072p pd=4.84u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X2 N1_P__a GATE_P__g VDDF__a VDDF__b sg13_lv_pmos ad=0.4p pd=2.5u as=0.7p ps=4.8u w=2.06u l=0.13u pre_layout=0
Rw0 N1_P N1_P__a 5.0
Rw1 N1_P__a N1_P__b 7.5
Rw2 GATE_P GATE_P__g 28.0
Cw0 N1_P__a VSS 1.25e-15
Cw1 N1_P__b VDDF__a 0.5f
Cw2 N1_P__a N1_P__b 3e-15
Cw3 GATE_P__g N1_P__b 2e-16
.ends gmc_probe_group
"""


@pytest.fixture(scope="module")
def drawn() -> design.Design:
    corners = gmid.load_corners(LIMITS)
    found = design.design(corners, lookup.tables_for([corner.name for corner in corners]), design.load_rows(LIMITS))
    print(f"designed gmc_lpf: {found.sizes.scale:g} unit inverters a side")
    return found


@pytest.fixture(scope="module")
def written(drawn: design.Design, kit: kitmod.Kit, tmp_path_factory: pytest.TempPathFactory) -> probe.GroupWritten:
    found = probe.write_group(tmp_path_factory.mktemp("gmc_group"), kit, drawn)
    print(f"wrote {found.gds} and {found.schematic}")
    return found


@pytest.fixture(scope="module")
def corner() -> gmid.Corner:
    return probe.group_corner(LIMITS)


def write(folder: Path, text: str, name: str = "group.spice") -> Path:
    path = folder / name
    path.write_text(text)
    return path


def test_schematic_holds_the_block_lines(drawn: design.Design, written: probe.GroupWritten) -> None:
    block = [line for group in design.groups(drawn) for line in group.lines if line.split()[0] in ("XN_IN_P", "XP_IN_P")]
    lines = [line for line in written.schematic.read_text().splitlines() if line and not line.startswith("*")]
    print("\n".join(lines))
    assert lines == [HEADER, *block, ".ends gmc_probe_group"]
    assert len(block) == 2
    assert "w=37.440u l=0.130u ng=18" in block[0] and "w=41.200u l=0.130u ng=20" in block[1]


def test_gds_holds_every_finger(written: probe.GroupWritten) -> None:
    gates = probe.read_gates(written.gds)
    nmos = [gate for gate in gates if not gate.in_well]
    pmos = [gate for gate in gates if gate.in_well]
    print(f"{len(nmos)} NMOS and {len(pmos)} PMOS channels, widths {sorted({g.width_um for g in gates})} um")
    assert len(nmos) == 18 and len(pmos) == 20
    assert all(gate.width_um == pytest.approx(2.08) for gate in nmos)
    assert all(gate.width_um == pytest.approx(2.06) for gate in pmos)
    assert all(gate.length_um == pytest.approx(0.13) for gate in gates)


def test_gate_and_drain_capacitance_against_the_tables(written: probe.GroupWritten, kit: kitmod.Kit, corner: gmid.Corner, tmp_path: Path) -> None:
    measured = probe.measure_group(written.schematic, tmp_path, kit, corner)
    print(f"schematic: {measured.line()}")

    # Folded columns per um times the drawn widths, at the measured trip point
    nmos, pmos = lookup.tables_for([corner.name])[corner.name]
    trip, supply = measured.trip_v, probe.GROUP_SUPPLY_V
    n = nmos.at(0.13, trip, trip)
    p = pmos.at(0.13, supply - trip, supply - trip)
    cgg = n.cgg_folded_f_per_um * 37.44 + p.cgg_folded_f_per_um * 41.2
    cdd = n.cdd_folded_f_per_um * 37.44 + p.cdd_folded_f_per_um * 41.2
    print(f"hand: Cgg {cgg * 1e15:.2f} fF, Cdd {cdd * 1e15:.2f} fF")
    assert 0.55 < trip < 0.61
    assert measured.cgg_f == pytest.approx(cgg, rel=0.05)
    assert measured.cdd_f == pytest.approx(cdd, rel=0.05)



def test_group_without_pull_up_fails(written: probe.GroupWritten, kit: kitmod.Kit, corner: gmid.Corner, tmp_path: Path) -> None:
    text = "\n".join(line for line in written.schematic.read_text().splitlines() if not line.startswith("XP_"))
    with pytest.raises(probe.ProbeError, match="no working inverter") as raised:
        probe.measure_group(write(tmp_path, text + "\n"), tmp_path / "sim", kit, corner)
    print(f"NMOS alone: {raised.value}")

def test_ports_read_by_name(written: probe.GroupWritten, kit: kitmod.Kit, corner: gmid.Corner, tmp_path: Path) -> None:
    text = written.schematic.read_text().replace(HEADER, ".subckt gmc_probe_group VSS VDDF N1_P GATE_P")
    shuffled = write(tmp_path, text)
    first = probe.measure_group(written.schematic, tmp_path / "first", kit, corner)
    second = probe.measure_group(shuffled, tmp_path / "second", kit, corner)
    print(f"ports in order: {first.line()}\nports shuffled: {second.line()}")
    assert second.cgg_f == pytest.approx(first.cgg_f, rel=1e-6)
    assert second.cdd_f == pytest.approx(first.cdd_f, rel=1e-6)


def test_card_diffusion_by_hand() -> None:
    # 18 fingers of 2.08 um: nine inner drains of z2, two end sources of z1 and eight inner ones
    even = probe.card_diffusion(37.44, 18)
    assert even.drain_um2 == pytest.approx(2.08 * 0.19 * 18)
    assert even.source_um2 == pytest.approx(2.08 * (2 * 0.34 + 8 * 0.38))
    assert even.drain_um == pytest.approx((2.08 + 0.38) * 18)
    assert even.source_um == pytest.approx(2 * (2.08 * 10 + 0.68 + 8 * 0.38))

    # Three fingers share out both sides alike
    odd = probe.card_diffusion(6.0, 3)
    assert odd.drain_um2 == odd.source_um2 == pytest.approx(2.0 * (0.34 + 0.38))
    assert odd.drain_um == pytest.approx(2 * (2.0 * 2 + 0.34 + 0.38))
    print(f"18 fingers: {even.line()}\n3 fingers: {odd.line()}")


def test_extracted_fingers_faced_and_summed(tmp_path: Path) -> None:
    netlist = probe.read_group_netlist(write(tmp_path, EXTRACTED))
    nmos = probe.side(netlist, "sg13_lv_nmos", "N1_P", "GATE_P", "VSS")
    print(f"two NMOS fingers: {nmos.written.line() if nmos.written else None}")
    assert (nmos.devices, nmos.fingers, nmos.defaulted, nmos.pre_layout) == (2, 2, 0, (False,))
    assert nmos.w_um == pytest.approx(4.16)
    assert nmos.written == nmos.simulated
    assert nmos.written is not None
    assert nmos.written.drain_um2 == pytest.approx(2 * 0.3952)
    assert nmos.written.source_um2 == pytest.approx(2 * 0.7072)
    assert nmos.written.drain_um == pytest.approx(2 * 2.46)

    # Wiring: pieces of N1_P coupled to each other load nothing
    assert netlist.wiring_farad("N1_P") == pytest.approx(1.25e-15 + 0.5e-15 + 0.2e-15)
    assert netlist.wiring_farad("GATE_P") == pytest.approx(0.2e-15)
    assert netlist.resistors == 3


@pytest.mark.parametrize(("area", "card"), [("1e-50", True), ("2e-50", False), ("0", True)])
def test_zero_source_area_takes_the_card(tmp_path: Path, area: str, card: bool) -> None:
    text = EXTRACTED.replace("as=0.7072p ps=4.84u w=2.08u", f"as={area} ps=4.84u w=2.08u", 1)
    nmos = probe.side(probe.read_group_netlist(write(tmp_path, text)), "sg13_lv_nmos", "N1_P", "GATE_P", "VSS")
    print(f"as={area} m2: {nmos.defaulted} of 2 fingers take the card's own")
    assert nmos.defaulted == (1 if card else 0)

    # The card then replaces the finger's written drain too, with a lone finger's
    lone = probe.card_diffusion(2.08, 1)
    if card:
        assert nmos.simulated.source_um2 == pytest.approx(lone.source_um2 + 0.7072)
        assert nmos.simulated.drain_um2 == pytest.approx(lone.drain_um2 + 0.3952)


@pytest.mark.parametrize(
    ("old", "new", "message"),
    [
        (".subckt gmc_probe_group GATE_P N1_P VDDF VSS", ".subckt gmc_probe_group GATE_P N1_P VDDF", "ports"),
        (".subckt gmc_probe_group", ".subckt other_cell", "expected one flat subcircuit"),
        (".ends gmc_probe_group", "", "no complete subcircuit"),
        ("ad=0.3952p pd=2.46u as=0.7072p", "ad=0.3952p as=0.7072p", "not all of ad"),
        ("w=2.08u l=0.13u pre_layout=0\nX1", "w=2.08u l=0.13u pre_layout=2\nX1", "pre_layout"),
        ("w=2.08u l=0.13u pre_layout=0\nX1", "w=2.08u l=0.13u m=2\nX1", "multiplier"),
        ("Cw0 N1_P__a VSS 1.25e-15", "Cw0 N1_P__a VSS 1.25q", "capacitance"),
        ("Rw0 N1_P N1_P__a 5.0", "Rw0 N1_P N1_P__a -5.0", "above zero"),
        ("Rw0 N1_P N1_P__a 5.0", "D0 N1_P N1_P__a dio", "neither"),
        ("sg13_lv_pmos ad=0.4p", "sg13_hv_pmos ad=0.4p", "expected four nets"),
    ],
)
def test_garbled_netlist_fails(tmp_path: Path, old: str, new: str, message: str) -> None:
    assert old in EXTRACTED
    with pytest.raises(probe.ProbeError, match=message) as raised:
        probe.read_group_netlist(write(tmp_path, EXTRACTED.replace(old, new, 1)))
    print(f"{new.strip().splitlines()[0] if new.strip() else 'no .ends'}: {raised.value}")


def test_devices_on_the_wrong_nets_fail(tmp_path: Path) -> None:
    text = EXTRACTED.replace("X2 N1_P__a GATE_P__g VDDF__a", "X2 N1_P__a GATE_P__g VSS__d")
    netlist = probe.read_group_netlist(write(tmp_path, text))
    with pytest.raises(probe.ProbeError, match="sits on"):
        probe.group_sides(netlist)
    print("a PMOS on VSS refused")


def test_missing_inputs_fail(tmp_path: Path, written: probe.GroupWritten, drawn: design.Design, kit: kitmod.Kit, corner: gmid.Corner) -> None:
    with pytest.raises(probe.ProbeError, match="cannot read"):
        probe.read_group_netlist(tmp_path / "absent.spice")
    with pytest.raises(probe.ProbeError, match="cannot read"):
        probe.measure_group(tmp_path / "absent.spice", tmp_path / "sim", kit, corner)
    with pytest.raises(probe.ProbeError, match="no GDS"):
        probe.read_gates(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(probe.ProbeError, match="cannot read"):
        probe.read_gates(garbled)
    with pytest.raises(probe.ProbeError, match="no cell"):
        probe.read_gates(written.gds, "ppf3")
    with pytest.raises(probe.ProbeError, match="lines of XN_NONE"):
        probe.group_lines(drawn, "NONE")
    with pytest.raises(probe.ProbeError, match="no corner"):
        probe.group_corner(LIMITS, "nokit")
    netlist = probe.read_group_netlist(written.schematic)
    with pytest.raises(probe.ProbeError, match="no wiring capacitor"):
        netlist.wiring_farad("N1_P")
    print("missing and garbled inputs refused")


def test_group_beyond_the_probe_ports_refused(drawn: design.Design) -> None:
    # The forward integrator drives OUT_P, which the probe has no port for
    with pytest.raises(probe.ProbeError, match="OUT_P"):
        probe.group_lines(drawn, "FORWARD_P")
    print("FORWARD_P refused for reaching OUT_P")
