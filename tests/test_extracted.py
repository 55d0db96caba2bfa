# Extracted netlist solved by nodes against ngspice

from __future__ import annotations

from pathlib import Path

import pytest

from diequad import ngspice
from diequad.kit import Kit
from diequad.ppf import extracted as extraction
from diequad.ppf.model import Corner

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ppf3_ac.sp"

SMALL = """* two-phase scrap of an extracted filter
.subckt ppf3 IN_P IN_N I_P I_N Q_P Q_N VSS
X0 IN_P I_P__a1 VSS__b rppd l=1u w=1u b=0 postsim=1
X1 I_P I_N cap_cmim l=10u w=10u
Rw0 I_P I_P__a1 2.5
Rw1 VSS VSS__b 1.0
Cw0 I_P VSS__b 1f
Cw1 I_P__a1 I_P 2f
Cw2 I_P Q_P 3f
Cw3 Q_N__x IN_N 4f
.ends ppf3
"""


@pytest.mark.parametrize("corner", [Corner("tt"), Corner("high_rc_cold", "wcs", "wcs", -40.0)], ids=lambda corner: corner.name)
def test_nodal_solve_is_ngspice(tmp_path: Path, kit: Kit, extracted: Path, corner: Corner) -> None:
    deck = ngspice.standalone_deck(BENCH.read_text(), extracted, kit, corner.res, corner.cap, corner.temp_c)
    simulated = ngspice.run(deck, tmp_path / "run", kit)
    solved = extraction.figures(extraction.read(extracted), corner).as_dict()
    print(f"{corner.name}: ngspice {simulated}")
    print(f"{corner.name}: nodal   {solved}")
    for name, value in solved.items():
        assert value == pytest.approx(simulated[name], abs=1e-3)


def test_parts_move_the_figures(extracted: Path) -> None:
    network = extraction.read(extracted)
    whole = extraction.figures(network, Corner("tt"))
    uncoupled = extraction.figures(network, Corner("tt"), coupling=False)
    alike = extraction.figures(network, Corner("tt"), coupling=False, outputs_alike=True)
    bare = extraction.figures(network, Corner("tt"), coupling=False, wiring_c=False)
    print(f"whole        {whole.line()}\nno coupling  {uncoupled.line()}\noutputs alike {alike.line()}\nno wiring C  {bare.line()}")
    assert bare.loss_db < uncoupled.loss_db < whole.loss_db
    assert bare.phase_error_deg < uncoupled.phase_error_deg < whole.phase_error_deg

    # Alike outputs keep their total capacitance, so the loss moves far less than the imbalance
    assert alike.amp_imbalance_db < uncoupled.amp_imbalance_db
    assert abs(alike.loss_db - uncoupled.loss_db) < 0.01


def test_small_network(tmp_path: Path) -> None:
    path = tmp_path / "small.spice"
    path.write_text(SMALL)
    network = extraction.read(path)
    kinds = [element.kind for element in network.elements]
    coupled = sorted(element.value for element in network.coupling())
    print(f"elements {kinds}; coupling {coupled}")
    assert kinds == ["rppd", "cmim", "R", "R", "C", "C", "C", "C"]
    assert network.elements[0].postsim and network.elements[0].w_um == pytest.approx(1.0)

    # Pieces of one net and pieces of VSS are no coupling; two signal nets are, in either order
    assert coupled == pytest.approx([3e-15, 4e-15])
    assert network.to_ground("I_P") == pytest.approx(1e-15) and network.to_ground("Q_N") == 0.0


@pytest.mark.parametrize(
    ("case", "old", "new", "message"),
    [
        ("garbled value", "Rw0 I_P I_P__a1 2.5", "Rw0 I_P I_P__a1 2.5x7", "cannot read"),
        ("zero wire", "Rw1 VSS VSS__b 1.0", "Rw1 VSS VSS__b 0", "not above zero"),
        ("unknown device", "X1 I_P I_N cap_cmim", "X1 I_P I_N cap_rfcmim", "not an rppd or a cap_cmim"),
        ("inductor", "Cw3 Q_N__x IN_N 4f", "L1 Q_N__x IN_N 4n", "neither a wire nor a device"),
        ("no end", ".ends ppf3", "", "no complete subcircuit"),
        ("missing port", ".subckt ppf3 IN_P IN_N I_P I_N Q_P Q_N VSS", ".subckt ppf3 IN_P IN_N I_P I_N Q_P VSS", "lacks the ports Q_N"),
    ],
)
def test_bad_netlist_fails(tmp_path: Path, case: str, old: str, new: str, message: str) -> None:
    path = tmp_path / "bad.spice"
    assert old in SMALL
    path.write_text(SMALL.replace(old, new))
    with pytest.raises(extraction.ExtractedError, match=message) as caught:
        extraction.read(path)
    print(f"{case}: {caught.value}")


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(extraction.ExtractedError, match="cannot read") as caught:
        extraction.read(tmp_path / "none.spice")
    print(f"missing file: {caught.value}")
