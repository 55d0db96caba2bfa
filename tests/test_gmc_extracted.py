# gm-C low-pass against its rc extraction

from __future__ import annotations

import re
from pathlib import Path

import pytest

from diequad.gmc import design, extracted, gmid, lookup
from diequad.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
AC_BENCH = ROOT / "benches" / "gmc_lpf_ac.sp"
BUILT = ROOT / "build" / "gmc_lpf" / "gmc_lpf.spice"
CASES = ROOT / "tests" / "cases"
TABLE = gmid.TABLES / extracted.TABLE_NAME
FF = 1e-15

CUTOFF_SHARE = 0.05
WIRING_SHARE = 0.10

# A capacitor value as plain SPICE writes it, in farads or with an f for fF
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(f?)", re.IGNORECASE)


class Miss(AssertionError):
    """A figure outside its tolerance; only this is listed by an xfail mark, so a broken run still fails."""


@pytest.fixture(scope="module")
def drawn() -> design.Design:
    """The design sized with the committed wiring table, as make gmc_lpf draws it (about 12 s)."""
    corners = gmid.load_corners(LIMITS)
    tables = lookup.tables_for([corner.name for corner in corners])
    found = design.design(corners, tables, design.load_rows(LIMITS), wiring=extracted.load_table(TABLE))
    print("\n".join(found.lines()))

    # Check that the extracted layout was drawn from this design
    assert BUILT.is_file(), f"{BUILT} is missing: run make gmc_lpf first"
    assert BUILT.read_text() == design.netlist(found), f"{BUILT} is not the design sized with {TABLE.name}: run make gmc_lpf again"
    return found


def hand_sum(path: Path, node: str) -> tuple[float, int]:
    """Capacitance on node and the count of C lines summed: every C line with one end on a piece of node and the other off it."""

    def net(name: str) -> str:
        return re.split(r"__|\.", name)[0].upper()

    total, count = 0.0, 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        match = VALUE.fullmatch(words[3]) if len(words) == 4 else None
        if match is None:
            raise ValueError(f"{path}:{number}: cannot read {line!r} as a capacitor with a value in F or fF")
        ends = {net(words[1]), net(words[2])}
        if node in ends and len(ends) == 2:
            total += float(match.group(1)) * (FF if match.group(2) else 1.0)
            count += 1
    if count == 0:
        raise ValueError(f"{path} has no capacitor on {node}")
    return total, count


@pytest.mark.xfail(
    strict=True,
    raises=Miss,
    reason="listed miss: at tt the design predicts -3 dB at 3.458 GHz, the rc extraction gives 3.200 to 3.203 GHz in ngspice"
    " (prediction 8.0 to 8.1% above); ripple 0.29 dB predicted, 0.45 to 0.46 dB extracted",
)
def test_predicted_cutoff_against_the_extraction_at_typical(tmp_path: Path, drawn: design.Design, gmc_extracted: Path, kit: Kit) -> None:
    typical = next(corner for corner in gmid.load_corners(LIMITS) if corner.name == design.DESIGN_CORNER)
    print(f"ngspice {AC_BENCH.name} at {typical.name} on {gmc_extracted}")
    run = design.simulate(AC_BENCH, gmc_extracted, typical, tmp_path / typical.name, kit)
    predicted = drawn.typical().measured
    found_hz = run["f3db_ghz"] * 1e9
    off = predicted.f3db_hz / found_hz - 1
    print(
        f"{typical.name}: -3 dB predicted {predicted.f3db_hz / 1e9:.3f} GHz, extracted {found_hz / 1e9:.3f} GHz ({off:+.1%});"
        f" ripple predicted {predicted.ripple_db:.2f} dB, extracted {run['ripple_db']:.2f} dB;"
        f" f0 predicted {predicted.f0_hz / 1e9:.3f} GHz, extracted {run['f0_ghz']:.3f} GHz;"
        f" VDDF {run['vddf_v']:.3f} V, lock error {run['lock_error_mv']:.2f} mV"
    )
    if abs(off) > CUTOFF_SHARE:
        raise Miss(f"the predicted -3 dB point is {off:+.1%} off the extraction's, outside {CUTOFF_SHARE:.0%}")


def test_committed_table_against_the_extraction(gmc_extracted: Path) -> None:
    table = extracted.load_table(TABLE)
    found = extracted.read(gmc_extracted)
    misses = []
    for node in design.NODES:
        committed, read = table.farad(node), found.farad(node)
        off = committed / read - 1
        print(f"{node:<7} table {committed / FF:7.3f} fF, extraction {read / FF:7.3f} fF ({off:+.2%})")
        if abs(off) > WIRING_SHARE:
            misses.append(f"{node} {off:+.1%}")
    if misses:
        raise Miss(f"the committed table is outside {WIRING_SHARE:.0%} of the extraction at {', '.join(misses)}")


def test_reader_sum_by_hand_on_the_extraction(gmc_extracted: Path) -> None:
    total, count = hand_sum(gmc_extracted, "OUT_P")
    read = extracted.read(gmc_extracted).farad("OUT_P")
    print(f"OUT_P: {count} C lines sum to {total / FF:.4f} fF by hand, the reader gives {read / FF:.4f} fF")
    assert read == pytest.approx(total, rel=1e-9)


def test_hand_sum_of_the_small_case(tmp_path: Path) -> None:
    # N1_P_TAP is another net, and the VDDF and OUT_P capacitors on N1_P count fully
    case = CASES / "gmc_wiring_c.spice"
    for node, (hand, count) in {"N1_P": (10 + 2 + 1.5 + 1.5, 4), "OUT_P": (1.5 + 6.25 + 2, 3)}.items():
        total, summed = hand_sum(case, node)
        print(f"{node}: {summed} C lines, {total / FF:.3f} fF")
        assert total / FF == pytest.approx(hand)
        assert summed == count

    # Refuse a garbled value and a node with no capacitor
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(case.read_text().replace("C11 OUT_P VSS 6.25f", "C11 OUT_P VSS 6.25q"))
    with pytest.raises(ValueError, match="cannot read") as raised:
        hand_sum(garbled, "OUT_P")
    print(raised.value)
    with pytest.raises(ValueError, match="no capacitor on N2_P"):
        hand_sum(case, "N2_P")
