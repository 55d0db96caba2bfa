# Kit device formulas against the kit's ngspice models

from __future__ import annotations

import math
from collections.abc import Callable
from pathlib import Path

import pytest

from diequad import kit as kitmod
from diequad import ngspice
from diequad.kit import Kit

RPPD_W_UM = 2.6
RPPD_L_UM = 0.78
RPPD_VOLT = 0.01
CMIM_SIDE_UM = 19.945
CMIM_HZ = 1e9
TOLERANCE = 0.003


def rppd_deck(kit: Kit, corner: str, temp_c: float) -> str:
    return f"""rppd operating point
.lib "{kit.models / 'cornerRES.lib'}" res_{corner}
.temp {temp_c:g}
vr a 0 dc {RPPD_VOLT}
xr a 0 0 rppd w={RPPD_W_UM}u l={RPPD_L_UM}u
.control
set num_threads=1
op
let r_ohm = {RPPD_VOLT} / -i(vr)
print r_ohm
.endc
.end
"""


def cmim_deck(kit: Kit, corner: str) -> str:
    return f"""cap_cmim admittance
.lib "{kit.models / 'cornerCAP.lib'}" cap_{corner}
vc a 0 dc 0 ac 1
xc a 0 cap_cmim w={CMIM_SIDE_UM}u l={CMIM_SIDE_UM}u
.control
set num_threads=1
ac lin 1 {CMIM_HZ:g} {CMIM_HZ:g}
let c_farad = mag(i(vc)) / (2 * pi * {CMIM_HZ:g})
print c_farad
.endc
.end
"""


@pytest.mark.parametrize(
    ("corner", "temp_c"),
    [("typ", 27.0), ("typ", -40.0), ("typ", 120.0), ("bcs", 27.0), ("wcs", 27.0)],
)
def test_rppd_ohm(tmp_path: Path, kit: Kit, corner: str, temp_c: float) -> None:
    simulated = ngspice.run(rppd_deck(kit, corner, temp_c), tmp_path, kit)["r_ohm"]
    formula = kitmod.rppd_ohm(RPPD_W_UM, RPPD_L_UM, corner, temp_c)
    error = formula / simulated - 1
    print(
        f"rppd {RPPD_W_UM} x {RPPD_L_UM} um, res_{corner}, {temp_c:g} C:"
        f" ngspice {simulated:.4f} ohm, kit {formula:.4f} ohm, {100 * error:+.4f} %"
    )
    assert abs(error) <= TOLERANCE


@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_cmim_farad(tmp_path: Path, kit: Kit, corner: str) -> None:
    simulated = ngspice.run(cmim_deck(kit, corner), tmp_path, kit)["c_farad"]
    formula = kitmod.cmim_farad(CMIM_SIDE_UM, CMIM_SIDE_UM, corner)
    error = formula / simulated - 1
    print(
        f"cap_cmim {CMIM_SIDE_UM} um square, cap_{corner}, {CMIM_HZ:g} Hz:"
        f" ngspice {simulated * 1e15:.3f} fF, kit {formula * 1e15:.3f} fF, {100 * error:+.4f} %"
    )
    assert abs(error) <= TOLERANCE


@pytest.mark.parametrize(
    ("w_um", "l_um"), [(0.495, RPPD_L_UM), (RPPD_W_UM, 0.495), (0.495, 0.495)]
)
def test_rppd_below_minimum(w_um: float, l_um: float) -> None:
    with pytest.raises(kitmod.KitError, match="minimum") as caught:
        kitmod.rppd_ohm(w_um, l_um)
    print(f"rppd {w_um} x {l_um} um: {caught.value}")


def test_rppd_at_minimum() -> None:
    ohm = kitmod.rppd_ohm(kitmod.RPPD_MIN_UM, kitmod.RPPD_MIN_UM)
    print(f"rppd 0.5 x 0.5 um: {ohm:.2f} ohm")
    assert math.isfinite(ohm) and ohm > 0


@pytest.mark.parametrize(
    "call",
    [
        lambda: kitmod.rppd_ohm(RPPD_W_UM, RPPD_L_UM, "fast"),
        lambda: kitmod.cmim_farad(CMIM_SIDE_UM, CMIM_SIDE_UM, "fast"),
    ],
    ids=["rppd", "cmim"],
)
def test_unknown_corner(call: Callable[[], float]) -> None:
    with pytest.raises(kitmod.KitError, match="unknown corner 'fast'") as caught:
        call()
    print(f"corner 'fast': {caught.value}")


def test_load_kit_without_pdk_root() -> None:
    with pytest.raises(kitmod.KitError, match="PDK_ROOT is not set") as caught:
        kitmod.load_kit(environ={})
    print(f"environ {{}}: {caught.value}")


def test_load_kit_wrong_name(kit: Kit) -> None:
    environ = {"PDK_ROOT": str(kit.root.parent)}
    with pytest.raises(kitmod.KitError, match="unknown kit 'nokit'") as caught:
        kitmod.load_kit("nokit", environ=environ)
    print(f"kit nokit: {caught.value}")


def test_load_kit_empty_root(tmp_path: Path) -> None:
    with pytest.raises(kitmod.KitError, match="not found under PDK_ROOT") as caught:
        kitmod.load_kit(environ={"PDK_ROOT": str(tmp_path)})
    print(f"empty PDK_ROOT: {caught.value}")


def test_load_kit_incomplete(tmp_path: Path) -> None:
    (tmp_path / kitmod.KIT_NAME / "libs.tech").mkdir(parents=True)
    with pytest.raises(kitmod.KitError, match="incomplete") as caught:
        kitmod.load_kit(environ={"PDK_ROOT": str(tmp_path)})
    print(f"kit without models: {caught.value}")


def rppd_body_deck(kit: Kit, w_um: float, l_um: float, postsim: bool) -> str:
    return f"""rppd body capacitance, both ends driven together
.lib "{kit.models / 'cornerRES.lib'}" res_typ
vr a 0 dc 0 ac 1
xr a a 0 rppd w={w_um}u l={l_um}u postsim={int(postsim)}
.control
set num_threads=1
ac lin 1 {CMIM_HZ:g} {CMIM_HZ:g}
let c_farad = imag(-i(vr)) / (2 * pi * {CMIM_HZ:g})
print c_farad
.endc
.end
"""


@pytest.mark.parametrize(
    ("w_um", "l_um", "postsim"),
    [(2.6, 0.78, False), (1.0, 2.265, False), (2.0, 10.0, True), (2.0, 10.0, False)],
)
def test_rppd_body_capacitance(tmp_path: Path, kit: Kit, w_um: float, l_um: float, postsim: bool) -> None:
    simulated = ngspice.run(rppd_body_deck(kit, w_um, l_um, postsim), tmp_path, kit)["c_farad"]
    formula = 2 * kitmod.rppd_end_farad(w_um, l_um, postsim)
    print(f"rppd {w_um} x {l_um} um, postsim={int(postsim)}: ngspice {simulated * 1e15:.5f} fF, both ends {formula * 1e15:.5f} fF")
    assert formula == pytest.approx(simulated, rel=TOLERANCE)


def test_rppd_body_capacitance_postsim_floor() -> None:
    # The first-cut stage-1 body loses its whole head area and perimeter under postsim
    value = kitmod.rppd_end_farad(2.6, 0.78, postsim=True)
    print(f"rppd 2.6 x 0.78 um, postsim=1: {value} F per end")
    assert value == 0.0


@pytest.mark.parametrize(("w_um", "expected"), [(0.5, 1), (0.975, 2), (0.98, 3), (1.0, 3), (1.5, 4), (2.6, 7)])
def test_rppd_contact_cuts(w_um: float, expected: int) -> None:
    # Cuts on the 0.34 um Cont pitch inside 0.07 um of poly; 1.0, 1.5 and 2.6 um gave 3, 4 and 7
    # cuts of 15 ohm in Magic's extraction of the first cut
    cuts = kitmod.rppd_contact_cuts(w_um)
    print(f"rppd w {w_um} um: {cuts} contact cuts")
    assert cuts == expected


def test_bottom_plate_worked() -> None:
    # 19.945 um plate plus 0.6 um of Metal5 each side: 447.11 um2 x 7.136 aF + 84.58 um x 27.527 aF
    value = kitmod.cmim_bottom_plate_farad(19.945)
    print(f"cap_cmim 19.945 um bottom plate: {value * 1e15:.4f} fF (worked value 5.5188 fF)")
    assert value == pytest.approx(5.5188e-15, rel=1e-4)


def test_extracted_rppd_worked() -> None:
    # 260 x 0.78 / 2.612 = 77.64 ohm body (weff and the card's xw add 6 nm each),
    # 2 x 30.5 / 2.6 = 23.46 ohm postsim ends, 2 x 15 / 7 = 4.29 ohm of contact cuts
    value = kitmod.rppd_extracted_ohm(2.6, 0.78)
    print(f"rppd 2.6 x 0.78 um as extracted: {value:.3f} ohm (worked value 105.39 ohm)")
    assert value == pytest.approx(77.642 + 23.462 + 4.286, abs=0.01)
