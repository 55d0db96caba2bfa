# ppf3 first-cut design, snapped to drawable devices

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

    def capacitor_farad(self, corner: str = "typ", temp_c: float = kit.TNOM_C) -> float:
        return kit.cmim_farad(self.cap_side_um, self.cap_side_um, corner, temp_c)

    def pole_ghz(self, res: str = "typ", cap: str = "typ", temp_c: float = kit.TNOM_C) -> float:
        rc = self.resistor_ohm(res, temp_c) * self.capacitor_farad(cap, temp_c)
        return 1e-9 / (2 * math.pi * rc)


@dataclass(frozen=True)
class Ppf3Design:
    stages: tuple[DrawnStage, ...]
    source_ohm: float = 100.0
    load_ff: float = 100.0

    def describe(self) -> str:
        lines = ["stage  pole GHz  C fF    side um  R ohm   w um   l um   series ohm"]
        for stage in self.stages:
            lines.append(
                f"{stage.index + 1:>5}  {stage.pole_ghz():8.3f}  {stage.capacitor_farad() * 1e15:6.1f}"
                f"  {stage.cap_side_um:7.3f}  {stage.resistor_ohm():6.1f}  {stage.res_w_um:5.2f}"
                f"  {stage.res_l_um:5.3f}  {stage.unit.series_ohm:6.2f}"
            )
        return "\n".join(lines)


def resistor_length(w_um: float, target_ohm: float) -> float:
    """Body length that gives target_ohm with the ends and this unit's stacks and wires."""
    length = 1.0
    for _ in range(20):
        series = ResistorUnit(w_um, max(length, kit.RPPD_MIN_UM)).series_ohm
        body = target_ohm - kit.rppd_ends_ohm(w_um) - series
        if body <= 0:
            return 0.0
        sheet_length = body * (w_um + kit.RPPD_DW_UM) / kit.RPPD_SHEET_OHM["typ"]
        new = kit.snap(sheet_length)
        if abs(new - length) < kit.GRID_UM / 2:
            break
        length = new
    return length


def snap_resistor(target_ohm: float) -> ResistorUnit:
    """Narrowest width on a 0.1 um step whose body reaches MIN_BODY_UM2."""
    for step in range(5, 101):
        w_um = round(step * WIDTH_STEP_UM, 6)
        length = resistor_length(w_um, target_ohm)
        if length >= kit.RPPD_MIN_UM and w_um * length >= MIN_BODY_UM2:
            return ResistorUnit(w_um, length)
    raise ValueError(f"no rppd up to 10 um wide gives {target_ohm} ohm with {MIN_BODY_UM2} um2 of body")


def snap_stage(index: int, target: StageTarget) -> DrawnStage:
    side = kit.cmim_side_for(target.c_ff * 1e-15)
    return DrawnStage(index, target, side, snap_resistor(target.r_ohm))


def first_cut() -> Ppf3Design:
    return Ppf3Design(tuple(snap_stage(i, t) for i, t in enumerate(FIRST_CUT)))
