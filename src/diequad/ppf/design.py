# Drawn polyphase stages and the ppf3 first cut

from __future__ import annotations

import math
from dataclasses import dataclass

from diequad import kit
from diequad.ppf.unit import ResistorUnit

MIN_BODY_UM2 = 2.0
WIDTH_STEP_UM = 0.1


@dataclass(frozen=True)
class StageTarget:
    pole_ghz: float
    c_ff: float
    r_ohm: float


# Ideal set from the architecture: highest pole first, impedance rising to the output
FIRST_CUT = (
    StageTarget(2.45, 600.0, 108.0),
    StageTarget(1.41, 400.0, 282.0),
    StageTarget(0.81, 300.0, 654.0),
)


@dataclass(frozen=True)
class DrawnStage:
    index: int
    target: StageTarget
    cap_side_um: float
    unit: ResistorUnit

    @property
    def res_w_um(self) -> float:
        return self.unit.w

    @property
    def res_l_um(self) -> float:
        return self.unit.l

    def resistor_ohm(self, corner: str = "typ", temp_c: float = kit.TNOM_C) -> float:
        return kit.rppd_ohm(self.unit.w, self.unit.l, corner, temp_c) + self.unit.series_ohm

    def extracted_ohm(self, corner: str = "typ", temp_c: float = kit.TNOM_C) -> float:
        """The branch as extraction sees it: postsim rppd, contact cuts, stacks and wires."""
        return kit.rppd_extracted_ohm(self.unit.w, self.unit.l, corner, temp_c) + self.unit.series_ohm

    def capacitor_farad(self, corner: str = "typ", temp_c: float = kit.TNOM_C) -> float:
        return kit.cmim_farad(self.cap_side_um, self.cap_side_um, corner, temp_c)

    def pole_ghz(self, res: str = "typ", cap: str = "typ", temp_c: float = kit.TNOM_C) -> float:
        rc = self.resistor_ohm(res, temp_c) * self.capacitor_farad(cap, temp_c)
        return 1e-9 / (2 * math.pi * rc)


@dataclass(frozen=True)
class PpfDesign:
    stages: tuple[DrawnStage, ...]


def resistor_length(w_um: float, target_ohm: float, extracted: bool = False, grid: bool = True) -> float:
    """Body length that gives target_ohm with the ends and this unit's stacks and wires.

    With extracted=True the ends are those of the extracted netlist: the postsim
    ends and Magic's contact cuts. With grid=False the length is not snapped,
    which the sizer's optimiser uses between grid points.
    """
    ends = kit.rppd_extracted_ends_ohm(w_um) if extracted else kit.rppd_ends_ohm(w_um)
    length = 1.0
    for _ in range(20):
        series = ResistorUnit(w_um, max(length, kit.RPPD_MIN_UM)).series_ohm
        body = target_ohm - ends - series
        if body <= 0:
            return 0.0
        sheet_length = body * (w_um + kit.RPPD_DW_UM) / kit.RPPD_SHEET_OHM["typ"]
        new = kit.snap(sheet_length) if grid else sheet_length
        if abs(new - length) < kit.GRID_UM / 2:
            length = new
            break
        length = new
    return length


def snap_resistor(target_ohm: float, min_body_um2: float = MIN_BODY_UM2, extracted: bool = False, grid: bool = True) -> ResistorUnit:
    """Narrowest width on a 0.1 um step whose body reaches min_body_um2."""
    for step in range(5, 101):
        w_um = round(step * WIDTH_STEP_UM, 6)
        length = resistor_length(w_um, target_ohm, extracted, grid)
        if length >= kit.RPPD_MIN_UM and w_um * length >= min_body_um2:
            return ResistorUnit(w_um, length)
    raise ValueError(f"no rppd up to 10 um wide gives {target_ohm:.1f} ohm with {min_body_um2:g} um2 of body")


def snap_stage(index: int, target: StageTarget) -> DrawnStage:
    side = kit.cmim_side_for(target.c_ff * 1e-15)
    return DrawnStage(index, target, side, snap_resistor(target.r_ohm))


def first_cut() -> PpfDesign:
    return PpfDesign(tuple(snap_stage(i, t) for i, t in enumerate(FIRST_CUT)))
