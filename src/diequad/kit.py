# Process kit access and device formulas

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

KIT_NAME = "ihp-sg13g2"
GRID_UM = 0.005
TNOM_C = 27.0


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def osdi(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "osdi"

    @property
    def klayout_python(self) -> list[Path]:
        base = self.root / "libs.tech" / "klayout" / "python"
        return [base, base / "pycell4klayout-api" / "source" / "python"]


def load_kit(name: str = KIT_NAME, environ: Mapping[str, str] | None = None) -> Kit:
    env = os.environ if environ is None else environ
    if name != KIT_NAME:
        raise KitError(f"unknown kit {name!r}: diequad draws on {KIT_NAME} only")
    pdk_root = env.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {name!r} not found under PDK_ROOT ({root} has no libs.tech)")
    return kit_checked(Kit(name, root))


def kit_checked(kit: Kit) -> Kit:
    for need in (kit.models / "cornerRES.lib", kit.models / "cornerCAP.lib", kit.osdi / "r3_cmc.osdi"):
        if not need.is_file():
            raise KitError(f"kit {kit.name!r} is incomplete: {need} is missing")
    return kit


def snap(value_um: float) -> float:
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def snap_up(value_um: float) -> float:
    return round(math.ceil(value_um / GRID_UM - 1e-9) * GRID_UM, 6)


# rppd: sheet resistance by corner, ends and temperature terms of the R3-CMC card
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_END_OHM_UM = 35.0
RPPD_CONTACT_OHM_UM = 4.5
RPPD_DW_UM = 0.012
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_END_TC1 = -950e-6
RPPD_MIN_UM = 0.5

# rppd body capacitance of the R3-CMC card, split equally between the two ends;
# postsim=1 takes the contacted head off, because Magic extracts that part
RPPD_HEAD_UM = 0.86
RPPD_AREA_F_UM2 = 90e-18
RPPD_PERIM_F_UM = 25e-18
RPPD_POSTSIM_AREA_F_UM2 = 175e-18
RPPD_POSTSIM_PERIM_UM = 4.6

# rppd contact row as Magic counts it: the PCell's contact bar becomes cuts on the Cont pitch
CONT_UM = 0.16
CONT_SPACE_UM = 0.18
CONT_POLY_ENCLOSURE_UM = 0.07
CONT_CUT_OHM = 15.0

# cap_cmim: area term moves with the corner, perimeter term does not
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_PERIM_F_UM = 40e-18
CMIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9
CMIM_SERIES_OHM = 0.055

# Magic extraction values, nominal style of the kit's ihp-sg13g2-extract.tech:
# sheet resistance, cut resistance, and area and perimeter capacitance to the substrate
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
AREA_F_UM2 = {
    "Metal1": 35.015e-18,
    "Metal2": 18.180e-18,
    "Metal3": 11.994e-18,
    "Metal4": 8.948e-18,
    "Metal5": 7.136e-18,
    "TopMetal1": 5.649e-18,
    "TopMetal2": 3.233e-18,
}
FRINGE_F_UM = {
    "Metal1": 39.585e-18,
    "Metal2": 34.798e-18,
    "Metal3": 31.352e-18,
    "Metal4": 29.083e-18,
    "Metal5": 27.527e-18,
    "TopMetal1": 37.383e-18,
    "TopMetal2": 31.175e-18,
}
METALS = tuple(AREA_F_UM2)
METAL5_AREA_F_UM2 = AREA_F_UM2["Metal5"]
METAL5_FRINGE_F_UM = FRINGE_F_UM["Metal5"]
MIM_METAL5_MARGIN_UM = 0.6
VIA_CUT_OHM = CUT_OHM["Via1"]
TOPVIA1_CUT_OHM = CUT_OHM["TopVia1"]


def _corner(table: Mapping[str, float], corner: str) -> float:
    if corner not in table:
        raise KitError(f"unknown corner {corner!r}; expected one of {sorted(table)}")
    return table[corner]


def rppd_body_ohm(w_um: float, l_um: float, corner: str = "typ", temp_c: float = TNOM_C) -> float:
    if w_um < RPPD_MIN_UM or l_um < RPPD_MIN_UM:
        raise KitError(f"rppd {w_um} x {l_um} um is below the 0.5 um minimum")
    dt = temp_c - TNOM_C
    sheet = _corner(RPPD_SHEET_OHM, corner)
    return sheet * l_um / (w_um + RPPD_DW_UM) * (1 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt)


def rppd_end_farad(w_um: float, l_um: float, postsim: bool = False) -> float:
    """Body capacitance from one end of an rppd to its bulk; it follows no corner or temperature."""
    area = 0.5 * (l_um + RPPD_HEAD_UM) * w_um
    perimeter = l_um + RPPD_HEAD_UM + w_um
    if postsim:
        area -= w_um * RPPD_POSTSIM_AREA_F_UM2 / RPPD_AREA_F_UM2 * (1 - 1 / (1.5 * l_um + 1))
        perimeter -= RPPD_POSTSIM_PERIM_UM
    return RPPD_AREA_F_UM2 * max(area, 0.0) + RPPD_PERIM_F_UM * max(perimeter, 0.0)


def rppd_contact_cuts(w_um: float) -> int:
    pitch = CONT_UM + CONT_SPACE_UM
    return max(1, math.floor((w_um - 2 * CONT_POLY_ENCLOSURE_UM + CONT_SPACE_UM) / pitch + 1e-9))


def rppd_extracted_ends_ohm(w_um: float, temp_c: float = TNOM_C) -> float:
    """Both ends of an rppd as the extracted netlist holds them: postsim ends plus Magic's contact cuts."""
    return rppd_ends_ohm(w_um, temp_c, postsim=True) + 2 * CONT_CUT_OHM / rppd_contact_cuts(w_um)


def rppd_extracted_ohm(w_um: float, l_um: float, corner: str = "typ", temp_c: float = TNOM_C) -> float:
    return rppd_body_ohm(w_um, l_um, corner, temp_c) + rppd_extracted_ends_ohm(w_um, temp_c)


def cmim_bottom_plate_farad(side_um: float) -> float:
    """Metal5 bottom plate of a square cap_cmim to the substrate, as Magic extracts it."""
    plate = side_um + 2 * MIM_METAL5_MARGIN_UM
    return METAL5_AREA_F_UM2 * plate * plate + METAL5_FRINGE_F_UM * 4 * plate


def rppd_ends_ohm(w_um: float, temp_c: float = TNOM_C, postsim: bool = False) -> float:
    per_um = RPPD_END_OHM_UM - (RPPD_CONTACT_OHM_UM if postsim else 0.0)
    return 2 * per_um / w_um * (1 + RPPD_END_TC1 * (temp_c - TNOM_C))


def rppd_ohm(w_um: float, l_um: float, corner: str = "typ", temp_c: float = TNOM_C) -> float:
    return rppd_body_ohm(w_um, l_um, corner, temp_c) + rppd_ends_ohm(w_um, temp_c)


def cmim_farad(w_um: float, l_um: float, corner: str = "typ", temp_c: float = TNOM_C) -> float:
    dt = temp_c - TNOM_C
    area = CMIM_AREA_F_UM2 * _corner(CMIM_CORNER, corner) * w_um * l_um
    perimeter = CMIM_PERIM_F_UM * 2 * (w_um + l_um)
    return (area + perimeter) * (1 + CMIM_TC1 * dt + CMIM_TC2 * dt * dt)


def cmim_side_for(c_farad: float, grid: bool = True) -> float:
    # Solve 1.5 s^2 + 0.16 s = C (fF) for a square plate
    a = CMIM_AREA_F_UM2
    b = 4 * CMIM_PERIM_F_UM
    side = (-b + math.sqrt(b * b + 4 * a * c_farad)) / (2 * a)
    return snap(side) if grid else side
