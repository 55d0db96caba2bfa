# gm-C low-pass: sizing, schematic, benches and supply loop

from __future__ import annotations

import math
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from typing import Any

import numpy as np
from scipy.optimize import brentq
import pytest

from diequad import cli, ngspice, spice
from diequad.gmc import design, gmid, inverter, lookup, study
from diequad.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
CONFIG = ROOT / "signoff" / "gmc_lpf.toml"
AC_BENCH = ROOT / "benches" / "gmc_lpf_ac.sp"
STARTUP_BENCH = ROOT / "benches" / "gmc_lpf_startup.sp"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def drawn(corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> design.Design:
    """What make gmc_lpf draws (about 10 s)."""
    found = design.design(corners, tables, design.load_rows(LIMITS))
    print("\n".join(found.lines()))
    return found


@pytest.fixture(scope="module")
def netlist(tmp_path_factory: pytest.TempPathFactory, drawn: design.Design) -> Path:
    path = tmp_path_factory.mktemp("gmc_lpf") / "gmc_lpf.spice"
    spice.write_text(path, design.netlist(drawn))
    return path


def run_corners(bench: Path, netlist: Path, corners: tuple[gmid.Corner, ...], folder: Path, kit: Kit) -> dict[str, dict[str, float]]:
    """One ngspice run a corner, in folders of their own."""

    def one(corner: gmid.Corner) -> dict[str, float]:
        return design.simulate(bench, netlist, corner, folder / corner.name, kit)

    with ThreadPoolExecutor(max_workers=min(len(corners), os.cpu_count() or 1)) as pool:
        return dict(zip((corner.name for corner in corners), pool.map(one, corners)))


def own_row(name: str) -> dict[str, Any]:
    """One [[spec]] row of signoff/gmc_lpf.toml."""
    rows: list[dict[str, Any]] = [row for row in tomllib.loads(CONFIG.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{CONFIG.name} has {len(rows)} [[spec]] rows named {name}")
    return rows[0]


@pytest.fixture(scope="module")
def ac_runs(tmp_path_factory: pytest.TempPathFactory, netlist: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> dict[str, dict[str, float]]:
    found = run_corners(AC_BENCH, netlist, corners, tmp_path_factory.mktemp("ac"), kit)
    for name, figures in found.items():
        print(f"ngspice {name:<10} " + "  ".join(f"{key} {value:.4g}" for key, value in figures.items() if not key.endswith("_hz")))
    return found


def test_predicted_cutoff_against_ngspice_at_typical(drawn: design.Design, ac_runs: dict[str, dict[str, float]]) -> None:
    for figures in drawn.corners:
        run = ac_runs[figures.corner]
        print(
            f"{figures.corner:<10} -3 dB predicted {figures.measured.f3db_hz / 1e9:.3f} GHz, ngspice {run['f3db_ghz']:.3f} GHz"
            f" ({figures.measured.f3db_hz / 1e9 / run['f3db_ghz'] - 1:+.1%});"
            f" ripple {figures.measured.ripple_db:.3f} / {run['ripple_db']:.3f} dB;"
            f" IDD {figures.current_a * 1e3:.3f} / {run['idd_ma']:.3f} mA; VDDF {figures.supply_v:.4f} / {run['vddf_v']:.4f} V"
        )
    typical = drawn.typical()
    assert typical.measured.f3db_hz / 1e9 == pytest.approx(ac_runs["tt"]["f3db_ghz"], rel=0.15)


def test_lock_against_ngspice(drawn: design.Design, ac_runs: dict[str, dict[str, float]]) -> None:
    # Second simulation of the supply loop: the tables' lock against ngspice's at every corner
    for figures in drawn.corners:
        run = ac_runs[figures.corner]
        print(f"{figures.corner:<10} {figures.state:<9} VDDF predicted {figures.supply_v:.4f} V, ngspice {run['vddf_v']:.4f} V")
        assert figures.supply_v == pytest.approx(run["vddf_v"], abs=0.015)
        assert figures.current_a * 1e3 == pytest.approx(run["idd_ma"], rel=0.1)
    states = {figures.corner: figures.state for figures in drawn.corners}
    assert states == {"tt": "locked", "slow": "saturated", "slow_cold": "saturated", "fast": "locked", "fast_hot": "locked"}


def test_f0_never_above_the_inverter_bound(drawn: design.Design, ac_runs: dict[str, dict[str, float]], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    for figures in drawn.corners:
        run = ac_runs[figures.corner]
        bound = design.unit_two_port(drawn.drawing.unit, *tables[figures.corner], run["vddf_v"]).figures.bound_hz
        print(
            f"{figures.corner:<10} bound {figures.bound_hz / 1e9:.3f} GHz; f0 predicted {figures.measured.f0_hz / 1e9:.3f} GHz"
            f" ({figures.measured.f0_hz / figures.bound_hz:.1%} of it); ngspice f0 {run['f0_ghz']:.3f} GHz"
            f" against {bound / 1e9:.3f} GHz at its own supply ({run['f0_ghz'] * 1e9 / bound:.1%})"
        )
        assert figures.measured.f0_hz < figures.bound_hz
        assert run["f0_ghz"] * 1e9 < bound


def test_startup_reaches_the_operating_point(tmp_path: Path, netlist: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    found = run_corners(STARTUP_BENCH, netlist, corners, tmp_path, kit)
    for name, figures in found.items():
        print(f"{name:<10} 20 us after VDD ramps up from 0 V: {figures['settle_mv']:.4f} mV from the operating point, VDDF {figures['vddf_end']:.4f} V")
    for name in ("slow_cold", "fast_hot", "tt", "slow", "fast"):
        assert found[name]["settle_mv"] < 1.0, name


@pytest.mark.parametrize("corner", ["tt", "fast", "fast_hot"])
def test_lock_error_where_the_loop_locks(drawn: design.Design, ac_runs: dict[str, dict[str, float]], corner: str) -> None:
    row = own_row("lock_error")
    state = next(figures.state for figures in drawn.corners if figures.corner == corner)
    run = ac_runs[corner]
    print(f"{corner:<10} {state:<9} LOCK_OUT {run['lock_error_mv']:.4f} mV from LOCK_CM, VDDF {run['vddf_v']:.4f} V")
    assert state == "locked"
    assert corner in row["corners"]
    assert ac_runs[corner]["lock_error_mv"] <= row["max"]


def test_lock_error_where_the_loop_saturates(drawn: design.Design, ac_runs: dict[str, dict[str, float]], corners: tuple[gmid.Corner, ...]) -> None:
    # The corners left out of the row must be those where the loop saturates, and there it shows
    row = own_row("lock_error")
    saturated = [figures.corner for figures in drawn.corners if figures.state == "saturated"]
    for name in saturated:
        print(f"{name:<10} saturated: LOCK_OUT {ac_runs[name]['lock_error_mv']:.3f} mV from LOCK_CM")
    assert saturated == [corner.name for corner in corners if corner.name not in row["corners"]]
    for name in saturated:
        assert ac_runs[name]["lock_error_mv"] > row["max"], name


def test_output_offset_of_the_symmetric_schematic(ac_runs: dict[str, dict[str, float]]) -> None:
    # The two sides are equal, so only the solver's tolerance is left
    for name, figures in ac_runs.items():
        print(f"{name:<10} offset {figures['offset_mv']:.3g} mV")
        assert abs(figures["offset_mv"]) < 1e-3, name


def test_schematic_holds_kit_devices_only(netlist: Path) -> None:
    text = netlist.read_text()
    body = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    models = sorted({[token for token in tokens if "=" not in token][-1] for tokens in body})
    print(f"{len(body)} instances of {models}")
    assert all(tokens[0].startswith("X") for tokens in body)
    assert set(models) == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    assert not re.search(r"\bm\s*=", text)
    assert ".subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS" in text.splitlines()


def test_nodal_response_of_an_ideal_biquad() -> None:
    # A unit inverter with no capacitance between its ports, no output
    # conductance, no load and a source of negligible impedance: the nodal
    # model must give the textbook biquad of gm and C
    figures = inverter.Figures("ideal", 1.2, 0.6, gm_s=1e-4, gds_s=1e-15, current_a=1e-6, cin_f=1e-15, cout_f=1e-15)
    port = design.TwoPort(figures, design.UNIT, 0.0, 0.0)
    sizes = design.Sizes(scale=10.0, damping=4.0, cross_out=5.0, cm=5.0)
    source = design.Source(coupling_f=1.0, bias_ohm=1e15)
    f_hz = design.frequencies()
    found = design.measure(f_hz, design.response(sizes, port, source, f_hz, load_f=0.0))

    # By hand, with cin = cout = 1 fF: node 1 holds two integrator outputs and
    # one input (30 fF), the damping and common-mode diodes (18 fF), and one
    # cross inverter's output and the other's input (10 fF). Node 2 holds one
    # output and one input (20 fF), its diode (10 fF) and its cross pair (10 fF).
    node1 = 58e-15
    node2 = 40e-15
    g1 = 4 * 1e-4 + 5 * 1e-4 - 5 * 1e-4
    g2 = 5 * 1e-4 - 5 * 1e-4
    gm = 10 * 1e-4
    omega = math.sqrt((gm * gm + g1 * g2) / (node1 * node2))
    q = omega * node1 * node2 / (node1 * g2 + node2 * g1)
    print(f"nodal f0 {found.f0_hz / 1e9:.4f} GHz, Q {found.q:.4f}; by hand {omega / 2 / math.pi / 1e9:.4f} GHz, Q {q:.4f}")
    assert found.f0_hz == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    assert found.q == pytest.approx(q, rel=2e-3)
    assert found.f3db_hz == pytest.approx(design.cutoff_hz(omega / (2 * math.pi), q), rel=2e-3)
    assert found.ripple_db == pytest.approx(study.ripple_db(omega / (2 * math.pi), q), abs=2e-3)


def test_measure_of_a_known_response() -> None:
    f_hz = design.frequencies()
    for f0, q in ((3e9, 0.83), (2.5e9, 0.6), (4e9, 1.1)):
        x = f_hz / f0
        h = np.asarray(1 / (1 - x * x + 1j * x / q), dtype=np.complex128)
        found = design.measure(f_hz, h)
        print(f"f0 {f0 / 1e9:g} GHz, Q {q}: measured {found.f0_hz / 1e9:.4f} GHz, Q {found.q:.4f}, -3 dB {found.f3db_hz / 1e9:.4f} GHz, ripple {found.ripple_db:.4f} dB")
        assert found.f0_hz == pytest.approx(f0, rel=1e-3)
        assert found.q == pytest.approx(q, rel=1e-3)
        assert found.f3db_hz == pytest.approx(design.cutoff_hz(f0, q), rel=1e-3)
        assert found.ripple_db == pytest.approx(study.ripple_db(f0, q), abs=2e-3)

    # A response that never falls 3 dB, and one that never turns by 90 deg
    with pytest.raises(gmid.GmidError, match="no -3 dB point"):
        design.measure(f_hz, np.ones(f_hz.size, dtype=np.complex128))
    with pytest.raises(gmid.GmidError, match="never passes -90 deg"):
        design.measure(f_hz, 1 / (1 + 1j * f_hz / 1e9))


def test_cutoff_by_hand() -> None:
    # Half power of a Butterworth pair is at f0; 3.0 dB exactly lies a little below it
    assert design.cutoff_hz(1e9, 1 / math.sqrt(2), 10 * math.log10(2)) == pytest.approx(1e9, rel=1e-12)
    assert design.cutoff_hz(1e9, 1 / math.sqrt(2)) == pytest.approx(1e9 * (10 ** 0.3 - 1) ** 0.25, rel=1e-12)
    assert design.cutoff_hz(1e9, 0.6, 10 * math.log10(2)) == pytest.approx(study.f3db_hz(1e9, 0.6), rel=1e-12)


def test_target_by_hand(corners: tuple[gmid.Corner, ...]) -> None:
    # Q that peaks 0.3 dB: Q / sqrt(1 - 1 / 4Q^2) = 10^(0.3 / 20)
    q = design.q_for_peak(0.3)
    print(f"Q for a 0.3 dB peak {q:.5f}, its peak {design.peak_db(q):.5f} dB")
    assert q / math.sqrt(1 - 1 / (4 * q * q)) == pytest.approx(10 ** (0.3 / 20), rel=1e-9)

    # Least f0 at that Q: the band edge 0.2 dB under the 10 MHz gain, so
    # (1 - x^2)^2 + (x / Q)^2 = 10^(0.02) at x = 2.15 GHz / f0
    f0 = design.least_f0_at(q, 0.5)
    b = 1 / (q * q) - 2
    c = 1 - 10 ** 0.02
    hand = study.RIPPLE_BAND_HZ[1] / math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    print(f"least f0 at Q {q:.4f}: {f0 / 1e9:.5f} GHz, by hand {hand / 1e9:.5f} GHz")
    assert f0 == pytest.approx(hand, rel=1e-4)
    design.least_f0_at(design.q_for_peak(0.4999), 0.5)
    with pytest.raises(gmid.GmidError, match="more than the ripple row"):
        design.least_f0_at(design.q_for_peak(0.5001), 0.5)
    with pytest.raises(gmid.GmidError, match="needs a peak above 0 dB"):
        design.q_for_peak(0.0)

    # The reference's largest rise: 286 over 260 ohm per square, and 170 ppm/K and 0.4 ppm/K2 at 120 C
    hot = 1 + 170e-6 * 93 + 0.4e-6 * 93 * 93
    assert design.reference_rise(corners) == pytest.approx(286 / 260 * hot, rel=1e-9)
    assert design.reference_rise(corners[:1]) == pytest.approx(286 / 260, rel=1e-9)


def stand_in(name: str) -> str:
    return (CASES / name).read_text()


def with_lock(cell: str, lock_out_v: float, lock_cm_v: float) -> str:
    """A stand-in with LOCK_OUT and LOCK_CM held by ideal sources to VSS, which draw nothing from VDD."""
    if cell.count(".ends gmc_lpf") != 1:
        raise ValueError("the stand-in has no single .ends gmc_lpf")
    sources = f"V_LOCK_OUT LOCK_OUT VSS {lock_out_v:g}\nV_LOCK_CM LOCK_CM VSS {lock_cm_v:g}\n"
    return cell.replace(".ends gmc_lpf", sources + ".ends gmc_lpf")


def run_stand_in(bench: Path, cell: str, folder: Path, corner: gmid.Corner, kit: Kit) -> dict[str, float]:
    netlist = folder / "stand_in.spice"
    spice.write_text(netlist, cell)
    return design.simulate(bench, netlist, corner, folder, kit)


def test_ac_bench_against_a_hand_calculation(tmp_path: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    # Stand-in: a series R-L into C on each side, f0 3 GHz and Q 0.85 with the
    # bench's 50 ohm and 100 fF, and 1 kohm from VDD to VSS through VDDF
    typical = corners[0]
    found = run_stand_in(AC_BENCH, with_lock(stand_in("gmc_lpf_rlc.spice"), 0.55, 0.54), tmp_path / "rlc", typical, kit)
    capacitance = 200e-15 + 100e-15
    inductance = 1 / ((2 * math.pi * 3e9) ** 2 * capacitance)
    resistance = 158.0 + 50.0
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = math.sqrt(inductance / capacitance) / resistance
    hand = {"f3db_ghz": design.cutoff_hz(f0, q) / 1e9, "ripple_db": study.ripple_db(f0, q), "idd_ma": 1.2, "vddf_v": 1.08, "f0_ghz": f0 / 1e9}
    print(f"stand-in f0 {f0 / 1e9:.4f} GHz, Q {q:.4f}; bench {found}; by hand {hand}")
    assert found["f3db_ghz"] == pytest.approx(hand["f3db_ghz"], rel=0.005)
    assert found["f0_ghz"] == pytest.approx(hand["f0_ghz"], rel=0.005)
    assert found["ripple_db"] == pytest.approx(hand["ripple_db"], abs=0.005)
    assert found["idd_ma"] == pytest.approx(1.2, rel=1e-6)
    assert found["vddf_v"] == pytest.approx(1.08, rel=1e-6)
    assert found["lock_error_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_lock_and_offset_figures_against_a_hand_calculation(tmp_path: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    # LOCK_OUT 0.1 mV past the row above LOCK_CM, then 0.1 mV inside it below.
    # 10 kohm from one output to VSS pulls it below VDD/2 through the 208 ohm
    # of its side, so the offset takes the sign of the other side.
    typical = corners[0]
    limit = own_row("lock_error")["max"]
    shunted = 1000 * (0.6 * 10e3 / (10e3 + 208.0) - 0.6)
    cases = {
        "past_above_p_shunted": (0.54 + (limit + 0.1) / 1000, "OUT_P", limit + 0.1, shunted),
        "inside_below_n_shunted": (0.54 - (limit - 0.1) / 1000, "OUT_N", limit - 0.1, -shunted),
    }
    for case, (lock_out_v, output, lock_error, offset) in cases.items():
        cell = with_lock(stand_in("gmc_lpf_rlc.spice"), lock_out_v, 0.54).replace(".ends gmc_lpf", f"R_SHUNT {output} VSS 10k\n.ends gmc_lpf")
        found = run_stand_in(AC_BENCH, cell, tmp_path / case, typical, kit)
        print(f"{case}: lock error {found['lock_error_mv']:.6g} mV, offset {found['offset_mv']:.6g} mV; by hand {lock_error:.6g} mV, {offset:.6g} mV")
        assert found["lock_error_mv"] == pytest.approx(lock_error, abs=1e-6)
        assert found["offset_mv"] == pytest.approx(offset, rel=1e-4)


def test_startup_bench_against_a_hand_calculation(tmp_path: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    # Stand-in: every probed node charges from VDD through R into C. VDD ramps
    # over T = 1 us, so 20 us in each node lags its end value by
    # (V tau / T)(exp(T / tau) - 1) exp(-20 us / tau)
    typical = corners[0]
    for tau, name in ((5e-6, "slow"), (50e-9, "fast")):
        text = stand_in("gmc_lpf_rc.spice").replace("{tau_r}", f"{tau / 1e-12:g}")
        found = run_stand_in(STARTUP_BENCH, text, tmp_path / name, typical, kit)
        hand = 1.2 * tau / 1e-6 * math.expm1(1e-6 / tau) * math.exp(-20e-6 / tau) * 1e3
        print(f"tau {tau * 1e6:g} us: settle {found['settle_mv']:.6g} mV, by hand {hand:.6g} mV")
        assert found["settle_mv"] == pytest.approx(hand, rel=0.02, abs=0.01)


def test_benches_fail_on_a_broken_cell(tmp_path: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    typical = corners[0]

    # No VDDF inside the cell, so the probe cannot be read
    cell = with_lock(stand_in("gmc_lpf_rlc.spice"), 0.55, 0.54).replace("VDDF", "INNER")
    with pytest.raises(ngspice.NgspiceError) as raised:
        run_stand_in(AC_BENCH, cell, tmp_path / "no_vddf", typical, kit)
    print(f"no VDDF: {raised.value}")

    # Outputs straight through the resistors, which never fall 3 dB
    flat = "\n".join(line for line in with_lock(stand_in("gmc_lpf_rlc.spice"), 0.55, 0.54).splitlines() if not line.startswith(("L_", "C_")))
    flat = flat.replace("MID_P", "OUT_P").replace("MID_N", "OUT_N")
    with pytest.raises(ngspice.NgspiceError) as raised:
        run_stand_in(AC_BENCH, flat, tmp_path / "flat", typical, kit)
    print(f"flat response: {raised.value}")

    # No LOCK_CM inside the cell
    cell = with_lock(stand_in("gmc_lpf_rlc.spice"), 0.55, 0.54).replace("V_LOCK_CM LOCK_CM VSS 0.54\n", "")
    assert "LOCK_CM" not in cell
    with pytest.raises(ngspice.NgspiceError) as raised:
        run_stand_in(AC_BENCH, cell, tmp_path / "no_lock_cm", typical, kit)
    print(f"no LOCK_CM: {raised.value}")

    # A bench that is not there
    with pytest.raises(gmid.GmidError, match="cannot read the bench"):
        design.bench_deck(tmp_path / "absent.sp", tmp_path / "cell.spice", typical, kit)


def test_design_errors_write_nothing(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    # Tables without the slow NMOS one, and the PMOS table under the NMOS name
    missing = tmp_path / "missing"
    shutil.copytree(gmid.TABLES, missing)
    (missing / gmid.table_name("sg13_lv_nmos", "slow")).unlink()
    swapped = tmp_path / "swapped"
    shutil.copytree(gmid.TABLES, swapped)
    shutil.copy(gmid.TABLES / gmid.table_name("sg13_lv_pmos", "tt"), swapped / gmid.table_name("sg13_lv_nmos", "tt"))
    tight = tmp_path / "tight.limits.toml"
    tight.write_text(LIMITS.read_text().replace("max = 0.5\n", "max = 0.15\n"))
    assert "max = 0.15" in tight.read_text()
    cases = {
        "missing table": (["--tables", str(missing)], "there is no gm/ID table of sg13_lv_nmos at slow"),
        "wrong device": (["--tables", str(swapped)], "holds sg13_lv_pmos, not sg13_lv_nmos"),
        "unreachable target": (["--scale", "40", "--f0", "6G"], "cannot reach a -3 dB point of"),
        "ripple row below the peak margin": (["--limits", str(tight)], "leaves no peak above the design's 0.2 dB margin"),
        "garbled scale": (["--scale", "forty"], "cannot read 'forty' as a number"),
        "no integrators": (["--scale", "0"], "must be a positive number of unit inverters"),
    }
    for case, (args, message) in cases.items():
        out = tmp_path / case.replace(" ", "_")
        limits = [] if "--limits" in args else ["--limits", str(LIMITS)]
        code = cli.main(["gmc-lpf", *limits, "--out", str(out), *args])
        error = capsys.readouterr().err.strip()
        with capsys.disabled():
            print(f"{case}: exit {code}, {error}")
        assert code == 2
        assert error.startswith("diequad: ") and message in error
        assert not out.exists()


def test_rows_of_a_bad_limits_file(tmp_path: Path) -> None:
    text = LIMITS.read_text()
    cases = {
        "cut-off without a min": (text.replace("min = 2.5", "max = 2.5"), "has no min for the row 'cutoff'"),
        "cut-off in MHz": (text.replace('min = 2.5\nstretch = true\nunit = "GHz"', 'min = 2500\nstretch = true\nunit = "MHz"'), "expected 'GHz'"),
        "no ripple row": (text.replace('name = "ripple"', 'name = "flatness"'), "has no max for the row 'ripple'"),
    }
    for case, (changed, message) in cases.items():
        assert changed != text, case
        path = tmp_path / f"{case.replace(' ', '_')}.toml"
        path.write_text(changed)
        with pytest.raises(gmid.GmidError, match=message) as raised:
            design.load_rows(path)
        print(f"{case}: {raised.value}")
    with pytest.raises(gmid.GmidError, match="max or min"):
        gmid.row_limit(LIMITS, "cutoff", "GHz", "typ")
    rows = design.load_rows(LIMITS)
    assert (rows.ripple_max_db, rows.cutoff_min_hz, rows.current_max_a) == (0.5, 2.5e9, 6e-3)


def test_predicted_misses(drawn: design.Design) -> None:
    # The rows judged on the prediction, in both orders of a row's bound
    misses = drawn.misses()
    print(f"predicted to miss: {misses}")
    assert [miss.split(" (")[0] for miss in misses] == ["ripple at slow", "cutoff at slow_cold", "ripple at slow_cold"]
    tighter = design.Rows(ripple_max_db=0.25, cutoff_min_hz=3.6e9, current_max_a=4e-3)
    names = [miss.split(" (")[0] for miss in replace(drawn, rows=tighter).misses()]
    print(f"against tighter rows: {names}")
    assert "cutoff at tt" in names and "ripple at tt" in names and "supply_current at tt" in names
    assert "cutoff at fast" not in names and "ripple at fast_hot" not in names and "supply_current at slow" not in names


def test_widest_integrators_within_the_current_row(drawn: design.Design, corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> None:
    budget = 6e-3 * design.CURRENT_SHARE
    worst = max(drawn.corners, key=lambda figures: figures.current_a)
    wider = design.design(corners, tables, design.load_rows(LIMITS), scale=drawn.sizes.scale + 0.5)
    wider_worst = max(figures.current_a for figures in wider.corners)
    print(f"{drawn.sizes.scale:g} units: {worst.corner} draws {worst.current_a * 1e3:.3f} mA; {drawn.sizes.scale + 0.5:g} units draw {wider_worst * 1e3:.3f} mA; budget {budget * 1e3:.2f} mA")
    assert worst.current_a <= budget < wider_worst


def split_supply(netlist: str) -> str:
    """The schematic with the replica's and the lock inverter's PMOS sources on VDDF_SENSE."""
    split, count = re.subn(r"^(XP_(?:LOCK_CM|REPLICA) \S+ \S+) VDDF VDDF ", r"\1 VDDF_SENSE VDDF_SENSE ", netlist, flags=re.M)
    assert count == 2, "the schematic no longer has the replica's and the lock inverter's PMOS"
    return split


def loop_gain(cell: str, corner: gmid.Corner, folder: Path, kit: Kit) -> dict[str, float]:
    netlist = folder / "split.spice"
    spice.write_text(netlist, cell)
    return design.simulate(CASES / "gmc_lpf_loop.sp", netlist, corner, folder, kit)


def test_loop_gain_method_against_a_hand_calculation(tmp_path: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    # T = 100 / ((1 + jf / 1 MHz)(1 + jf / 50 MHz)): unity where |T| = 1, margin 180 - both pole angles
    found = loop_gain(stand_in("gmc_lpf_two_pole_loop.spice"), corners[0], tmp_path, kit)

    def magnitude(f: float) -> float:
        return 100 / math.sqrt((1 + (f / 1e6) ** 2) * (1 + (f / 50e6) ** 2))

    unity = float(brentq(lambda f: magnitude(f) - 1, 1e6, 1e9))
    margin = 180 - math.degrees(math.atan(unity / 1e6) + math.atan(unity / 50e6))
    print(f"two-pole loop: unity {found['unity_hz'] / 1e6:.3f} MHz, margin {found['margin_deg']:.2f} deg; by hand {unity / 1e6:.3f} MHz, {margin:.2f} deg")
    assert found["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert found["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.5)


def test_supply_loop_phase_margin(tmp_path: Path, drawn: design.Design, netlist: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    # The locked corners only; where the loop saturates its gain is below 1
    cell = split_supply(netlist.read_text())
    locked = [corner for corner in corners if next(f for f in drawn.corners if f.corner == corner.name).state == "locked"]

    def one(corner: gmid.Corner) -> dict[str, float]:
        return loop_gain(cell, corner, tmp_path / corner.name, kit)

    with ThreadPoolExecutor(max_workers=len(locked)) as pool:
        found = dict(zip((corner.name for corner in locked), pool.map(one, locked)))
    for name, figures in found.items():
        print(f"{name:<10} loop gain {figures['dc_gain_db']:.1f} dB at 1 kHz, unity at {figures['unity_hz'] / 1e6:.1f} MHz, phase margin {figures['margin_deg']:.1f} deg")
    assert [corner.name for corner in locked] == ["tt", "fast", "fast_hot"]
    for name, figures in found.items():
        assert figures["margin_deg"] > 45, name
        assert figures["dc_gain_db"] > 40, name


def test_coupling_corner_by_hand(drawn: design.Design) -> None:
    # rppd 0.5 um x 1100 um: 260 ohm/sq over w + 12 nm, and 35 ohm um / w at each end;
    # cap_cmim 18 um square: 1.5 fF/um2 and 40 aF/um of perimeter
    resistance = 260 * 1100 / 0.512 + 2 * 35 / 0.5
    capacitance = 1.5e-15 * 18 * 18 + 40e-18 * 4 * 18
    hand = 1 / (2 * math.pi * resistance * capacitance)
    typical = drawn.typical()
    print(f"coupling corner at tt {typical.highpass_hz / 1e3:.2f} kHz, by hand {hand / 1e3:.2f} kHz")
    assert typical.highpass_hz == pytest.approx(hand, rel=1e-6)


def without_damping_of_one_side(netlist: str) -> str:
    kept = [line for line in netlist.splitlines() if not line.startswith(("XN_DAMPING_P ", "XP_DAMPING_P "))]
    if len(kept) != len(netlist.splitlines()) - 2:
        raise ValueError("the schematic has no single XN_DAMPING_P and XP_DAMPING_P")
    return "\n".join(kept) + "\n"


def sense_gate_on_vss(netlist: str) -> str:
    moved, count = re.subn(r"^(XP_AMP_SENSE \S+) LOCK_OUT ", r"\1 VSS ", netlist, flags=re.M)
    if count != 1:
        raise ValueError("the schematic has no XP_AMP_SENSE with its gate on LOCK_OUT")
    return moved


def run_fault(cell: str, folder: Path, corners: tuple[gmid.Corner, ...], kit: Kit) -> dict[str, dict[str, float]]:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "gmc_lpf.spice"
    spice.write_text(path, cell)
    return run_corners(AC_BENCH, path, corners, folder, kit)


def test_fault_copies_refuse_a_changed_schematic(netlist: Path) -> None:
    text = netlist.read_text()
    for fault in (without_damping_of_one_side, sense_gate_on_vss):
        with pytest.raises(ValueError, match="the schematic has no") as raised:
            fault(fault(text))
        print(f"{fault.__name__} applied twice: {raised.value}")


def test_fault_damping_of_one_side_removed(tmp_path: Path, netlist: Path, ac_runs: dict[str, dict[str, float]], corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    found = run_fault(without_damping_of_one_side(netlist.read_text()), tmp_path, corners, kit)
    row = own_row("ripple_held")
    for name, figures in found.items():
        clean = ac_runs[name]
        print(
            f"{name:<10} without damping on P: ripple {figures['ripple_db']:.3f} dB (clean {clean['ripple_db']:.3f}),"
            f" -3 dB {figures['f3db_ghz']:.3f} GHz (clean {clean['f3db_ghz']:.3f}), offset {figures['offset_mv']:.3f} mV"
        )

    # Catch it where the row holds without the fault
    caught = [name for name in row["corners"] if ac_runs[name]["ripple_db"] <= row["max"] < found[name]["ripple_db"]]
    print(f"ripple_held caught at {caught}")
    assert caught


def test_fault_sense_gate_on_vss(tmp_path: Path, netlist: Path, ac_runs: dict[str, dict[str, float]], corners: tuple[gmid.Corner, ...], kit: Kit) -> None:
    found = run_fault(sense_gate_on_vss(netlist.read_text()), tmp_path, corners, kit)
    lock = own_row("lock_error")
    cutoff = own_row("cutoff_held")
    for name, figures in found.items():
        clean = ac_runs[name]
        print(
            f"{name:<10} sense gate on VSS: lock error {figures['lock_error_mv']:.1f} mV (clean {clean['lock_error_mv']:.2f}),"
            f" -3 dB {figures['f3db_ghz']:.4f} GHz (clean {clean['f3db_ghz']:.3f}), IDD {figures['idd_ma']:.3f} mA, VDDF {figures['vddf_v']:.3f} V"
        )

    # Catch it where the row holds without the fault
    caught = [name for name in lock["corners"] if ac_runs[name]["lock_error_mv"] <= lock["max"] < found[name]["lock_error_mv"]]
    print(f"lock_error caught at {caught}")
    assert caught

    # Check the cut-off falls at every corner, below the row where it is held
    for name, figures in found.items():
        assert figures["f3db_ghz"] < ac_runs[name]["f3db_ghz"], name
    for name in cutoff["corners"]:
        assert found[name]["f3db_ghz"] < cutoff["min"], name
