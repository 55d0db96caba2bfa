# Inverter transconductor from the tables against ngspice

from __future__ import annotations

from pathlib import Path

import pytest

from diequad import ngspice
from diequad.gmc import gmid, inverter, lookup
from diequad.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"

# The design review's inverter, drawn as it was measured there: single fingers
REFERENCE = inverter.Shape(2.0, 4.0, 0.13)
REFERENCE_BOUND_HZ = 10.4e9


@pytest.fixture(scope="module")
def corners() -> tuple[gmid.Corner, ...]:
    return gmid.load_corners(LIMITS)


def pair(corner: str) -> tuple[lookup.Table, lookup.Table]:
    return lookup.table_for("sg13_lv_nmos", corner), lookup.table_for("sg13_lv_pmos", corner)


@pytest.mark.parametrize("shape", [REFERENCE, inverter.Shape(20.0, 22.0, 0.18, folded=True)], ids=["reference", "folded"])
def test_table_against_ngspice_at_every_corner(tmp_path: Path, kit: Kit, corners: tuple[gmid.Corner, ...], shape: inverter.Shape) -> None:
    print(f"inverter {shape.label()}")
    found = {}
    for corner in corners:
        predicted = inverter.predict(shape, *pair(corner.name), corner.vdd_v)
        simulated = inverter.simulate(shape, corner, corner.vdd_v, tmp_path / corner.name, kit)
        found[corner.name] = (predicted, simulated)
        print(f"  table    {predicted.line()}")
        print(f"  ngspice  {simulated.line()}")

    # Typical within 10% on gm and the bound
    predicted, simulated = found["tt"]
    assert predicted.gm_s == pytest.approx(simulated.gm_s, rel=0.10)
    assert predicted.bound_hz == pytest.approx(simulated.bound_hz, rel=0.10)


def test_reference_bound_at_typical(tmp_path: Path, kit: Kit, corners: tuple[gmid.Corner, ...]) -> None:
    # 906 uS over 2 pi (8.79 fF + 5.03 fF) is 10.4 GHz in the design review's run.
    # A factor of 2 or 2 pi either way lands outside 10.4 GHz +-20%.
    typical = corners[0]
    assert (typical.name, typical.vdd_v, typical.temp_c) == ("tt", 1.2, 27.0)
    predicted = inverter.predict(REFERENCE, *pair("tt"), 1.2)
    simulated = inverter.simulate(REFERENCE, typical, 1.2, tmp_path, kit)
    hand = predicted.gm_s / (2 * 3.141592653589793 * (predicted.cin_f + predicted.cout_f))
    print(
        f"2 um and 4 um at L 0.13 um, tt, 1.2 V, 27 C: table {predicted.bound_hz / 1e9:.2f} GHz"
        f" (gm {predicted.gm_s * 1e6:.1f} uS over 2 pi times {(predicted.cin_f + predicted.cout_f) * 1e15:.2f} fF is {hand / 1e9:.2f} GHz),"
        f" ngspice {simulated.bound_hz / 1e9:.2f} GHz"
    )
    for bound in (predicted.bound_hz, simulated.bound_hz):
        assert 0.8 * REFERENCE_BOUND_HZ <= bound <= 1.2 * REFERENCE_BOUND_HZ


def test_cell_sized_for_gm(tmp_path: Path, kit: Kit, corners: tuple[gmid.Corner, ...]) -> None:
    shape = inverter.size_for_gm(6e-3, 1.1, 0.18, *pair("tt"), 1.2)
    simulated = inverter.simulate(shape, corners[0], 1.2, tmp_path, kit)
    netlist = (tmp_path / f"{inverter.CELL}.spice").read_text()
    print(f"sized for 6 mS: {shape.label()}, ngspice gm {simulated.gm_s * 1e3:.3f} mS")
    print(netlist)
    assert "ng=10" in netlist
    assert simulated.gm_s == pytest.approx(6e-3, rel=0.02)


def test_finger_counts() -> None:
    cases = {(2.0, False): 1, (2.0, True): 2, (19.81, True): 10, (21.79, True): 10, (30.0, True): 16, (0.5, True): 2}
    for (width, folded), expected in cases.items():
        found = inverter.fingers(width, folded)
        print(f"{width} um {'folded' if folded else 'single'}: {found} fingers")
        assert found == expected


def test_best_shape_in_both_orders() -> None:
    # slow_cold favours L 0.18 um (4.07 GHz against 3.42 GHz at L 0.13 um, folded) and a low ratio
    nmos, pmos = pair("slow_cold")
    for lengths in ((0.13, 0.18), (0.18, 0.13)):
        shape, figures = inverter.best_shape(nmos, pmos, 1.08, lengths)
        print(f"lengths {lengths}: L {shape.l_um} um, ratio {shape.ratio}, {figures.bound_hz / 1e9:.3f} GHz")
        assert shape.l_um == 0.18
    for ratios in ((1.1, 3.0), (3.0, 1.1)):
        shape, figures = inverter.best_shape(nmos, pmos, 1.08, (0.18,), ratios)
        print(f"ratios {ratios}: ratio {shape.ratio}, {figures.bound_hz / 1e9:.3f} GHz")
        assert shape.ratio == 1.1


def test_supply_just_outside_fails() -> None:
    nmos, pmos = pair("tt")
    for vdd in (0.75, 1.32):
        print(f"{vdd} V: {inverter.predict(REFERENCE, nmos, pmos, vdd).line()}")
    for vdd in (0.749, 1.321):
        with pytest.raises(gmid.GmidError, match="supply must lie from 0.75 V to 1.32 V") as raised:
            inverter.predict(REFERENCE, nmos, pmos, vdd)
        print(f"{vdd} V: {raised.value}")


def test_wrong_tables_fail() -> None:
    nmos, pmos = pair("tt")
    slow_pmos = lookup.table_for("sg13_lv_pmos", "slow")
    cases = {
        "swapped": ((pmos, nmos), "needs the sg13_lv_nmos and sg13_lv_pmos tables"),
        "two corners": ((nmos, slow_pmos), "the NMOS table is at tt and the PMOS table at slow"),
    }
    for case, (tables, message) in cases.items():
        with pytest.raises(lookup.TableError, match=message) as raised:
            inverter.predict(REFERENCE, *tables, 1.2)
        print(f"{case}: {raised.value}")

    # A PMOS a thousand times the NMOS, or a thousandth of it, pulls the trip point out of the tables
    for ratio in (1000.0, 0.001):
        with pytest.raises(lookup.TableError, match="lies outside the tt tables") as raised:
            inverter.predict(inverter.Shape(1.0, ratio, 0.13), nmos, pmos, 1.32)
        print(f"trip outside: {raised.value}")


def test_bench_without_a_figure_fails(tmp_path: Path, kit: Kit, corners: tuple[gmid.Corner, ...], monkeypatch: pytest.MonkeyPatch) -> None:
    original = inverter.bench_deck

    def without_gm(*args: object, **kwargs: object) -> str:
        return original(*args, **kwargs).replace("print gm_s\n", "")  # type: ignore[arg-type]

    monkeypatch.setattr(inverter, "bench_deck", without_gm)
    with pytest.raises(ngspice.NgspiceError, match="printed no gm_s") as raised:
        inverter.simulate(REFERENCE, corners[0], 1.2, tmp_path, kit)
    print(f"bench without gm_s: {raised.value}")
