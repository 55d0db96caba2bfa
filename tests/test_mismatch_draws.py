# Kit mismatch draws in ngspice

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from diequad import ngspice
from diequad.kit import Kit, cmim_farad, rppd_ohm
from diequad.ngspice import Real
from diequad.ppf import mismatch
from diequad.ppf.sizing import Sizing

COUNT = 400
# Seeds differ between sizes, so each size is a check of its own
SEED = 1
CMIM_HZ = 1e6

# Allow four standard errors each: the mean's is sigma / sqrt(400), 5 % of sigma,
# and the sigma's about sigma / sqrt(2 * 400), 3.5 % of it, so 15 % relative
MEAN_ERRORS = 4
SIGMA_RELATIVE = 0.15

# Bound the lag-one correlation at four of its standard errors, 1 / sqrt(400) each
CORRELATION_LIMIT = 4 / math.sqrt(COUNT)


def draw_deck(kit: Kit, title: str, section: str, elements: list[str], analysis: str, values: list[str], seed: int) -> str:
    """A deck of many instances that prints value_0, value_1 and so on, one per instance."""
    return "\n".join([
        title,
        *ngspice.corner_lines(kit, section, section),
        f".option seed={seed}",
        *elements,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        analysis,
        *values,
        *(f"print value_{index}" for index in range(len(values))),
        ".endc",
        ".end",
        "",
    ])


def rppd_deck(kit: Kit, w_um: float, l_um: float, section: str, count: int = COUNT, seed: int = SEED) -> str:
    # Measure from terminal to terminal, so the ends count as in the schematic
    elements = []
    for index in range(count):
        elements += [f"v{index} n{index} 0 dc 1", f"x{index} n{index} 0 0 rppd w={w_um:.3f}u l={l_um:.3f}u"]
    values = [f"let value_{index} = -1 / i(v{index})" for index in range(count)]
    title = f"{count} rppd {w_um:.3f} x {l_um:.3f} um, res_{section}"
    return draw_deck(kit, title, section, elements, "op", values, seed)


def cmim_deck(kit: Kit, side_um: float, section: str, count: int = COUNT, seed: int = SEED) -> str:
    # Take C from the impedance's imaginary part, so the 55 mohm series resistor drops out
    elements = []
    for index in range(count):
        elements += [f"v{index} n{index} 0 dc 0 ac 1", f"x{index} n{index} 0 cap_cmim w={side_um:.3f}u l={side_um:.3f}u"]
    values = [f"let value_{index} = 1 / (2 * pi * {CMIM_HZ:g} * imag(1 / i(v{index})))" for index in range(count)]
    title = f"{count} cap_cmim {side_um:.3f} um square, cap_{section}"
    return draw_deck(kit, title, section, elements, f"ac lin 1 {CMIM_HZ:g} {CMIM_HZ:g}", values, seed)


def values_of(results: dict[str, float], count: int) -> Real:
    """The value of every instance, in instance order; anything missing, extra or not above zero fails."""
    # Check every name, and no other
    names = [f"value_{index}" for index in range(count)]
    missing = [name for name in names if name not in results]
    if missing:
        raise ngspice.NgspiceError(f"the draw deck printed {count - len(missing)} of {count} values; {missing[0]} is missing")
    extra = sorted(set(results) - set(names))
    if extra:
        raise ngspice.NgspiceError(f"the draw deck printed names it should not: {', '.join(extra[:3])}")

    # Check the values
    values = np.array([results[name] for name in names], dtype=np.float64)
    if np.any(values <= 0):
        raise ngspice.NgspiceError(f"the draw deck printed {np.count_nonzero(values <= 0)} of {count} values at or below zero")
    return values


def measure(deck: str, folder: Path, kit: Kit, count: int = COUNT) -> Real:
    return values_of(ngspice.run(deck, folder, kit), count)


def relative_draws(typical: Real, drawn: Real) -> Real:
    """Draws relative to the typical value, after checking both runs for what they should hold."""
    # Check one typical value
    reference = float(typical[0])
    assert np.all(typical == reference), f"the typical run spreads by {np.ptp(typical):.3g}"

    # Check independent draws
    relative = drawn / reference - 1
    distinct = np.unique(drawn).size
    correlation = float(np.corrcoef(relative[:-1], relative[1:])[0, 1])
    print(f"  {distinct} distinct values of {drawn.size}, lag-one correlation {correlation:+.3f} (limit {CORRELATION_LIMIT:.3f})")
    assert np.std(relative) > 0
    assert distinct == drawn.size
    assert abs(correlation) <= CORRELATION_LIMIT
    return relative


def compare(relative: Real, predicted: mismatch.DrawStats) -> None:
    # Compare mean and sigma
    mean = float(np.mean(relative))
    sigma = float(np.std(relative, ddof=1))
    mean_limit = MEAN_ERRORS * predicted.sigma / math.sqrt(relative.size)
    print(
        f"  ngspice    mean {100 * mean:+.4f} %  sigma {100 * sigma:.4f} %\n"
        f"  predictor  mean {100 * predicted.mean:+.4f} %  sigma {100 * predicted.sigma:.4f} %\n"
        f"  mean differs by {100 * (mean - predicted.mean):+.4f} % (limit {100 * mean_limit:.4f} %),"
        f" sigma by {100 * (sigma / predicted.sigma - 1):+.2f} % of itself (limit {100 * SIGMA_RELATIVE:.0f} %)"
    )
    assert abs(mean - predicted.mean) <= mean_limit
    assert abs(sigma / predicted.sigma - 1) <= SIGMA_RELATIVE


def check_rppd(folder: Path, kit: Kit, label: str, w_um: float, l_um: float, seed: int) -> None:
    # Measure without and with mismatch
    typical = measure(rppd_deck(kit, w_um, l_um, "typ"), folder / "typ", kit)
    drawn = measure(rppd_deck(kit, w_um, l_um, "typ_mismatch", seed=seed), folder / "typ_mismatch", kit)
    print(
        f"{label}: rppd {w_um:.3f} x {l_um:.3f} um, typical {typical[0]:.4f} ohm in ngspice at 1 V"
        f" ({rppd_ohm(w_um, l_um):.4f} ohm by kit.rppd_ohm), {drawn.size} draws at seed {seed}"
    )
    compare(relative_draws(typical, drawn), mismatch.rppd_stats(w_um, l_um))


def check_cmim(folder: Path, kit: Kit, label: str, side_um: float, seed: int) -> None:
    # Measure without and with mismatch
    typical = measure(cmim_deck(kit, side_um, "typ"), folder / "typ", kit)
    drawn = measure(cmim_deck(kit, side_um, "typ_mismatch", seed=seed), folder / "typ_mismatch", kit)
    print(
        f"{label}: cap_cmim {side_um:.3f} um square, typical {typical[0] * 1e15:.4f} fF in ngspice"
        f" ({cmim_farad(side_um, side_um) * 1e15:.4f} fF by kit.cmim_farad), {drawn.size} draws at seed {seed}"
    )
    compare(relative_draws(typical, drawn), mismatch.cmim_stats(side_um))


@pytest.mark.parametrize("stage", [0, 1, 2])
def test_rppd_of_sized_stage(tmp_path: Path, kit: Kit, sized: Sizing, stage: int) -> None:
    drawn = sized.design.stages[stage]
    check_rppd(tmp_path, kit, f"stage {stage + 1}", drawn.res_w_um, drawn.res_l_um, SEED + stage)


def test_rppd_of_kit_notes(tmp_path: Path, kit: Kit) -> None:
    # Compare with kit notes: 1.03 % and 1.10 % sigma of the total, +0.95 % mean
    check_rppd(tmp_path, kit, "kit notes", 2.6, 0.78, SEED)


@pytest.mark.parametrize("stage", [0, 1, 2])
def test_cmim_of_sized_stage(tmp_path: Path, kit: Kit, sized: Sizing, stage: int) -> None:
    check_cmim(tmp_path, kit, f"stage {stage + 1}", sized.design.stages[stage].cap_side_um, SEED + stage)


# Break a small deck
FEW = 4
GARBLES = {
    "missing value": (f"print value_{FEW - 1}\n", ""),
    "garbled value": ("print value_0\n", 'echo "value_0 = notanumber"\n'),
    "no values": ("print value_", "* value_"),
    "wrong sign": ("let value_0 = -1 /", "let value_0 = 1 /"),
    "zeros": ("-1 / i(", "0 * i("),
    "stray name": ("print value_0\n", "print value_0\nprint v(n0)\n"),
    "no analysis": ("\nop\n", "\n"),
}


@pytest.mark.parametrize("case", list(GARBLES))
def test_garbled_measurement_fails(tmp_path: Path, kit: Kit, case: str) -> None:
    deck = rppd_deck(kit, 2.6, 0.78, "typ_mismatch", FEW)
    old, new = GARBLES[case]
    assert old in deck
    with pytest.raises(ngspice.NgspiceError) as caught:
        measure(deck.replace(old, new), tmp_path, kit, FEW)
    print(f"{case}: {caught.value}")
