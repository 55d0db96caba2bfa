# Resistor unit: rppd with its two via stacks

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property

from diequad import kit

# rppd PCell heads, measured from the end of the body
STRIP_GAP_UM = 0.13
STRIP_UM = 0.30

# Via and pad rules used for the stacks (Via1..Via4 arrays wider than 3 x 3 need 0.29 um)
VIA_UM = 0.19
VIA_PITCH_UM = 0.19 + 0.29
VIA_ENCLOSURE_UM = 0.10
TOPVIA1_UM = 0.42
TOPVIA1_PITCH_UM = 0.84
TOPVIA1_M5_ENCLOSURE_UM = 0.10
TOPVIA1_TM1_ENCLOSURE_UM = 0.42
TOPMETAL1_MIN_UM = 1.64

# Ring wires: Metal5 for the input side, TopMetal1 for the R-C node
WIRE_UM = 1.70
PATH_UM = 2.0

# MIM: Metal5 reaches 0.6 um beyond the MIM. The PCell's TopMetal1 starts inside the MIM
# by 0.06 um to 0.565 um in a sweep of sides from 5 um to 30 um, so wires that land
# on it reach 0.55 um inside the MIM and 0.5 um more.
MIM_M5_MARGIN_UM = 0.60
MIM_TM1_INSET_UM = 0.55


def cuts(length_um: float, size_um: float, pitch_um: float, enclosure_um: float) -> int:
    room = length_um - 2 * enclosure_um - size_um
    if room < -1e-9:
        return 0
    return math.floor(room / pitch_um + 1e-9) + 1


@dataclass(frozen=True)
class ResistorUnit:
    """Geometry of one resistor and its stacks, in um from the body centre."""

    w: float
    l: float

    @cached_property
    def strip_inner(self) -> float:
        return self.l / 2 + STRIP_GAP_UM

    @cached_property
    def half(self) -> float:
        # Pads end on the diagonal, so a wire reaching a pad from the side and one
        # reaching it from the end are equally long.
        return kit.snap_up(max(self.strip_inner + max(WIRE_UM, TOPMETAL1_MIN_UM), self.w / 2 + 1.0))

    @cached_property
    def pad_height(self) -> float:
        return round(self.half - self.strip_inner, 6)

    @cached_property
    def via_cuts(self) -> tuple[int, int]:
        across = cuts(2 * self.half, VIA_UM, VIA_PITCH_UM, VIA_ENCLOSURE_UM)
        along = cuts(self.pad_height, VIA_UM, VIA_PITCH_UM, VIA_ENCLOSURE_UM)
        return across, along

    @cached_property
    def topvia1_cuts(self) -> tuple[int, int]:
        enclosure = max(TOPVIA1_M5_ENCLOSURE_UM, TOPVIA1_TM1_ENCLOSURE_UM)
        across = cuts(2 * self.half, TOPVIA1_UM, TOPVIA1_PITCH_UM, enclosure)
        along = cuts(self.pad_height, TOPVIA1_UM, TOPVIA1_PITCH_UM, enclosure)
        return across, along

    def stack_ohm(self, to_topmetal1: bool) -> float:
        across, along = self.via_cuts
        ohm = 4 * kit.VIA_CUT_OHM / (across * along)
        if to_topmetal1:
            tv_across, tv_along = self.topvia1_cuts
            ohm += kit.TOPVIA1_CUT_OHM / (tv_across * tv_along)
        return ohm

    @cached_property
    def wire_ohm(self) -> float:
        input_side = PATH_UM / WIRE_UM * kit.SHEET_OHM["Metal5"]
        node_side = (PATH_UM + MIM_M5_MARGIN_UM + MIM_TM1_INSET_UM) / WIRE_UM * kit.SHEET_OHM["TopMetal1"]
        return input_side + node_side

    @cached_property
    def series_ohm(self) -> float:
        """Everything in the branch besides the rppd itself."""
        return self.stack_ohm(False) + self.stack_ohm(True) + self.wire_ohm
