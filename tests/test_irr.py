# Image-rejection budget equation and its inverse

from __future__ import annotations

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from diequad import irr

DIEQUAD = os.path.join(os.path.dirname(sys.executable), "diequad")

# Worked pairs of the Ka-band paper, section II
PAPER_PAIRS = [(0.06, 0.21, 48.16), (0.22, 1.74, 34.08)]


@pytest.mark.parametrize(("amp_db", "phase_deg", "expected"), PAPER_PAIRS)
def test_paper_pairs(amp_db: float, phase_deg: float, expected: float) -> None:
    value = irr.irr_dbc(amp_db, phase_deg)
    print(f"{amp_db} dB and {phase_deg} deg: {value:.4f} dBc (paper {expected} dBc)")
    assert abs(value - expected) <= 0.1


@pytest.mark.parametrize(("amp_db", "phase_deg", "expected"), PAPER_PAIRS)
def test_paper_pairs_on_the_lo_side(amp_db: float, phase_deg: float, expected: float) -> None:
    value = irr.irr_dbc(0.0, 0.0, amp_db, phase_deg)
    print(f"LO errors {amp_db} dB and {phase_deg} deg: {value:.4f} dBc")
    assert abs(value - expected) <= 0.1


def test_if_and_lo_swapped() -> None:
    # Unequal values, and the phase errors of opposite sign
    forward = irr.irr_dbc(0.3, 2.0, 0.1, -0.5)
    backward = irr.irr_dbc(0.1, -0.5, 0.3, 2.0)
    print(f"IF (0.3 dB, 2 deg) LO (0.1 dB, -0.5 deg): {forward:.6f} dBc; swapped {backward:.6f} dBc")
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward != pytest.approx(irr.irr_dbc(0.3, 2.0, 0.1, 0.5), abs=0.1)


def test_lo_amplitude_alone() -> None:
    # Worked value: r = 10^(0.5/20) = 1.059254, 20 log10((r + 1) / (r - 1)) = 30.8199 dBc
    value = irr.irr_dbc(0.0, 0.0, 0.5, 0.0)
    print(f"LO amplitude error 0.5 dB alone: {value:.4f} dBc (worked value 30.8199 dBc)")
    assert value == pytest.approx(30.8199, abs=1e-4)


def test_phase_errors_of_opposite_sign() -> None:
    # Worked value: 1 - cos(2 deg) = 6.0917e-4, so 10 log10(4 / 1.21835e-3) = 35.1629 dBc
    opposite = irr.irr_dbc(0.0, 1.0, 0.0, -1.0)
    print(f"IF +1 deg, LO -1 deg: {opposite:.4f} dBc (worked value 35.1629 dBc)")
    assert opposite == pytest.approx(35.1629, abs=1e-4)
    assert irr.irr_dbc(0.0, -1.0, 0.0, 1.0) == pytest.approx(opposite, abs=1e-9)


def test_phase_errors_of_equal_sign() -> None:
    # Worked value: g = 1.011579, (g^2 + 2 g cos 2 deg + 1) / (g - 1)^2 = 4.045219 / 1.34084e-4
    same = irr.irr_dbc(0.1, 1.0, 0.0, 1.0)
    print(f"IF 0.1 dB and +1 deg, LO +1 deg: {same:.4f} dBc (worked value 44.7957 dBc)")
    assert same == pytest.approx(44.7957, abs=1e-4)
    assert same > irr.irr_dbc(0.1, 1.0, 0.0, -1.0) + 5


def test_rows_together() -> None:
    # Worked value: g = 1.023293, cos 1 deg = 0.999848, 4.093403 / 8.54268e-4 is 36.8049 dBc
    value = irr.irr_dbc(0.2, 1.0)
    print(f"0.2 dB and 1.0 deg together: {value:.4f} dBc (worked value 36.8049 dBc)")
    assert value == pytest.approx(36.8049, abs=1e-4)


def test_exact_cancellation() -> None:
    value = irr.irr_dbc(0.2, 1.5, -0.2, 1.5)
    print(f"IF (0.2 dB, 1.5 deg) against LO (-0.2 dB, 1.5 deg): {value} dBc")
    assert value > 100


def test_budget_for_30_dbc() -> None:
    # Worked value: (sqrt(1000) + 1) / (sqrt(1000) - 1) = 1.065311 is 0.5495 dB,
    # and 2 atan(1 / sqrt(1000)) = 3.6225 deg
    found = irr.budget(30.0)
    print("\n".join(found.lines()))
    assert found.amp_db == pytest.approx(0.5495, abs=1e-4)
    assert found.phase_deg == pytest.approx(3.6225, abs=1e-4)


@pytest.mark.parametrize(("lo_amp_db", "lo_phase_deg"), [(0.0, 0.0), (0.1, 1.0), (-0.1, 1.0), (0.1, -1.0), (0.3, 0.0)])
def test_budget_edges(lo_amp_db: float, lo_phase_deg: float) -> None:
    target = 30.0
    amp = irr.amplitude_budget_db(target, 0.0, lo_amp_db, lo_phase_deg)
    phase = irr.phase_budget_deg(target, 0.0, lo_amp_db, lo_phase_deg)
    print(f"LO {lo_amp_db} dB, {lo_phase_deg} deg: amplitude {amp:.5f} dB, phase {phase:.5f} deg")

    # Both signs hold at the budget, and the worse sign fails just past it
    step = 1e-6
    at_amp = [irr.irr_dbc(sign * amp, 0.0, lo_amp_db, lo_phase_deg) for sign in (1, -1)]
    past_amp = [irr.irr_dbc(sign * (amp + step), 0.0, lo_amp_db, lo_phase_deg) for sign in (1, -1)]
    at_phase = [irr.irr_dbc(0.0, sign * phase, lo_amp_db, lo_phase_deg) for sign in (1, -1)]
    past_phase = [irr.irr_dbc(0.0, sign * (phase + step), lo_amp_db, lo_phase_deg) for sign in (1, -1)]
    assert min(at_amp) == pytest.approx(target, abs=1e-6) and min(past_amp) < target
    assert min(at_phase) == pytest.approx(target, abs=1e-6) and min(past_phase) < target


def test_joint_budget() -> None:
    phase = irr.phase_budget_deg(30.0, if_amp_db=0.2)
    amp = irr.amplitude_budget_db(30.0, if_phase_deg=phase)
    print(f"with 0.2 dB the phase may reach {phase:.4f} deg; with that phase the amplitude may reach {amp:.6f} dB")
    assert amp == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("target", [0.0, -3.0, math.nan, math.inf])
def test_target_out_of_range(target: float) -> None:
    with pytest.raises(irr.IrrError) as caught:
        irr.budget(target)
    print(f"target {target}: {caught.value}")


def test_lo_errors_alone_miss() -> None:
    alone = irr.irr_dbc(0.0, 0.0, 0.3, 2.0)
    small = irr.budget(alone - 0.01, 0.3, 2.0)
    print(f"LO errors alone give {alone:.4f} dBc; 0.01 dB below that: {small.amp_db:.5f} dB, {small.phase_deg:.5f} deg")
    assert 0 < small.amp_db < 0.01 and 0 < small.phase_deg < 0.1
    with pytest.raises(irr.IrrError, match="alone give") as caught:
        irr.budget(alone + 0.01, 0.3, 2.0)
    print(f"0.01 dB above: {caught.value}")


@pytest.mark.parametrize(
    ("case", "call"),
    [
        ("NaN amplitude", lambda: irr.irr_dbc(math.nan, 1.0)),
        ("NaN phase", lambda: irr.irr_dbc(0.1, math.nan)),
        ("infinite LO phase", lambda: irr.irr_dbc(0.1, 1.0, 0.0, math.inf)),
        ("negative ratio", lambda: irr.irr_from_ratios(-1.01, 1.0)),
        ("zero ratio", lambda: irr.irr_from_ratios(0.0, 1.0)),
        ("negative LO ratio", lambda: irr.irr_from_ratios(1.01, 1.0, -1.0)),
        ("text for a number", lambda: irr.irr_dbc("0.1", 1.0)),  # type: ignore[arg-type]
        ("ratio array with NaN", lambda: irr.irr_array(np.array([1.01, math.nan]), np.array([0.0, 0.0]))),
        ("negative ratio array", lambda: irr.irr_array(np.array([1.01, -1.0]), np.array([0.0, 0.0]))),
        ("arrays of two lengths", lambda: irr.irr_array(np.array([1.01, 1.02]), np.array([0.0]))),
    ],
)
def test_garbled_input(case: str, call: object) -> None:
    with pytest.raises(irr.IrrError) as caught:
        call()  # type: ignore[operator]
    print(f"{case}: {caught.value}")


def test_array_matches_scalar() -> None:
    ratios = np.array([1.02, 0.97, 1.001])
    phases = np.array([0.5, -1.2, 3.0])
    swept = irr.irr_array(ratios, phases)
    single = [irr.irr_from_ratios(float(r), float(p)) for r, p in zip(ratios, phases)]
    print(f"array {swept}, scalar {single}")
    assert swept == pytest.approx(single, abs=1e-12)


def run_cli(*args: str) -> subprocess.CompletedProcess[str]:
    print(f"run diequad irr {' '.join(args)}")
    return subprocess.run([DIEQUAD, "irr", *args], capture_output=True, text=True, timeout=60)


def test_cli_prints_both() -> None:
    done = run_cli("--amp-db", "0.22", "--phase-deg", "1.74", "--target", "30")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "IRR 34.08 dBc" in done.stdout
    assert "0.5495 dB" in done.stdout and "3.6225 deg" in done.stdout


@pytest.mark.parametrize(
    ("args", "message"),
    [
        ((), "give --amp-db and --phase-deg"),
        (("--amp-db", "0.2"), "together"),
        (("--amp-db", "nan", "--phase-deg", "1"), "finite"),
        (("--target", "-1"), "above 0 dBc"),
        (("--target", "30", "--lo-amp-db", "0.6"), "alone give"),
        (("--amp-db", "abc", "--phase-deg", "1"), "invalid float value"),
        (("--target",), "expected one argument"),
    ],
)
def test_cli_refuses(args: tuple[str, ...], message: str) -> None:
    done = run_cli(*args)
    print(f"exit {done.returncode}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 2
    assert message in done.stderr
    assert "Traceback" not in done.stderr
