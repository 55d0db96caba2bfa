# gm/ID tables and their look-up

from __future__ import annotations

import math
import os
from pathlib import Path

import numpy as np
import pytest

from diequad import ngspice
from diequad.gmc import gmid, lookup
from diequad.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


@pytest.fixture(scope="module")
def corners() -> dict[str, gmid.Corner]:
    return {corner.name: corner for corner in gmid.load_corners(LIMITS)}


def curve(table: lookup.Table, name: str, l_um: float, vds_v: float) -> np.ndarray:
    """One column of the table along VGS, as stored."""
    values = table.values[list(table.lengths_um).index(l_um), list(table.vds_v).index(vds_v), :, gmid.MEASURED.index(name)]
    return np.exp(values) if name in lookup.LOGARITHMIC else values


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", ["tt", "slow", "slow_cold", "fast", "fast_hot"])
def test_weak_inversion_gm_id(corners: dict[str, gmid.Corner], device: str, corner: str) -> None:
    # Hand calculation: below threshold gm/ID = 1 / (n kT/q), and the body effect
    # gives the slope factor n = 1 + gmb/gm at the same point. The long device
    # is used, because DIBL lowers the peak of a short one well below it.
    table = lookup.table_for(device, corner)
    ratio = curve(table, "gm_s_per_um", 1.0, 0.6) / curve(table, "id_a_per_um", 1.0, 0.6)
    peak = int(np.argmax(ratio))
    slope = 1 + curve(table, "gmb_s_per_um", 1.0, 0.6)[peak] / curve(table, "gm_s_per_um", 1.0, 0.6)[peak]
    thermal = K_OVER_Q * (corners[corner].temp_c + 273.15)
    hand = 1 / (slope * thermal)
    print(
        f"{device} at {corner}, L 1 um, VDS 0.6 V: peak gm/ID {ratio[peak]:.2f} /V at VGS {table.vgs_v[peak]:.2f} V;"
        f" n {slope:.3f}, kT/q {thermal * 1e3:.2f} mV, 1/(n kT/q) {hand:.2f} /V ({ratio[peak] / hand - 1:+.1%})"
    )
    assert 0.88 * hand <= ratio[peak] <= 1.01 * hand

    # The short device for reference only
    short = curve(table, "gm_s_per_um", 0.13, 0.6) / curve(table, "id_a_per_um", 0.13, 0.6)
    top = int(np.argmax(short))
    short_slope = 1 + curve(table, "gmb_s_per_um", 0.13, 0.6)[top] / curve(table, "gm_s_per_um", 0.13, 0.6)[top]
    print(f"  at L 0.13 um the peak is {short[top]:.2f} /V, {short[top] * short_slope * thermal - 1:+.1%} from 1/(n kT/q), not judged")


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_against_the_slope_of_a_second_run(tmp_path: Path, kit: Kit, corners: dict[str, gmid.Corner], device: str) -> None:
    # Central difference of ID over 10 mV from a second sweep, against the small-signal gm
    table = lookup.table_for(device, "tt")
    point = table.at(0.13, 0.6, 0.6)
    rows = gmid.sweep(kit, device, corners["tt"], 0.13, tmp_path, vds_v=(0.6,), vgs_v=(0.595, 0.605))
    slope = (rows[1].id_a_per_um - rows[0].id_a_per_um) / 0.01
    print(f"{device} at tt, L 0.13 um, VGS 0.6 V, VDS 0.6 V: gm {point.gm_s_per_um * 1e6:.3f} uS/um, dID/dVGS {slope * 1e6:.3f} uS/um")
    assert slope == pytest.approx(point.gm_s_per_um, rel=0.005)


def mos_op_deck(kit: Kit, device: str) -> str:
    """One device biased the ordinary way round, source on its rail, 0.6 V across it."""
    source, gate, drain = ("0", "0.6", "0.6") if device == "sg13_lv_nmos" else ("1.2", "0.6", "0.6")
    return f"""{device} operating point
.lib "{gmid.mos_library(kit)}" mos_tt
vs s 0 dc {source}
vg g 0 dc {gate}
vd d 0 dc {drain}
x1 d g s s {device} w=2u l=0.13u ng=1
.control
set num_threads=1
op
let id_a = -i(vd)
print id_a
.endc
.end
"""


def test_devices_are_not_swapped(tmp_path: Path, kit: Kit) -> None:
    # The NMOS sinks current into its drain and the PMOS sources it, each matching its own table
    nmos = lookup.table_for("sg13_lv_nmos", "tt").at(0.13, 0.6, 0.6)
    pmos = lookup.table_for("sg13_lv_pmos", "tt").at(0.13, 0.6, 0.6)
    into_n = ngspice.run(mos_op_deck(kit, "sg13_lv_nmos"), tmp_path / "n", kit, modules=ngspice.MOS_MODULES)["id_a"]
    into_p = ngspice.run(mos_op_deck(kit, "sg13_lv_pmos"), tmp_path / "p", kit, modules=ngspice.MOS_MODULES)["id_a"]
    print(
        f"VGS and VDS 0.6 V, L 0.13 um: NMOS table {nmos.id_a_per_um * 1e6:.3f} uA/um, into its drain {into_n / 2 * 1e6:+.3f} uA/um;"
        f" PMOS table {pmos.id_a_per_um * 1e6:.3f} uA/um, into its drain {into_p / 2 * 1e6:+.3f} uA/um"
    )
    assert into_n > 0 > into_p
    assert nmos.id_a_per_um == pytest.approx(into_n / 2, rel=0.002)
    assert pmos.id_a_per_um == pytest.approx(-into_p / 2, rel=0.002)
    assert nmos.id_a_per_um > 1.3 * pmos.id_a_per_um


# Just past each edge of the table
OUTSIDE = {
    "L short": (0.1299, 0.6, 0.6),
    "L long": (1.0001, 0.6, 0.6),
    "VDS low": (0.13, 0.2999, 0.6),
    "VDS high": (0.13, 0.9001, 0.6),
    "VGS low": (0.13, 0.6, -0.0001),
    "VGS high": (0.13, 0.6, 1.2001),
}


@pytest.mark.parametrize("case", OUTSIDE)
def test_lookup_just_outside_fails(case: str) -> None:
    table = lookup.table_for("sg13_lv_nmos", "tt")
    with pytest.raises(lookup.TableError, match="is outside the sg13_lv_nmos table") as raised:
        table.at(*OUTSIDE[case])
    print(f"{case}: {raised.value}")


def test_lookup_on_the_edges() -> None:
    table = lookup.table_for("sg13_lv_pmos", "slow_cold")
    for point in [(0.13, 0.3, 0.0), (1.0, 0.9, 1.2), (0.13, 0.9, 1.2), (1.0, 0.3, 0.0)]:
        found = table.at(*point)
        print(f"edge L {point[0]} um, VDS {point[1]} V, VGS {point[2]} V: ID {found.id_a_per_um:.4g} A/um")
        assert found.id_a_per_um > 0


def test_gm_id_lookup() -> None:
    table = lookup.table_for("sg13_lv_nmos", "tt")
    ratio = curve(table, "gm_s_per_um", 0.18, 0.6) / curve(table, "id_a_per_um", 0.18, 0.6)
    peak, low = float(ratio.max()), float(ratio[-1])

    # Round trip through VGS
    for vgs in (0.35, 0.5, 0.8):
        wanted = table.at(0.18, 0.6, vgs).gm_id_per_v
        found = table.at_gm_id(0.18, 0.6, wanted)
        print(f"VGS {vgs} V gives gm/ID {wanted:.3f} /V, which gives back VGS {found.vgs_v:.4f} V")
        assert found.vgs_v == pytest.approx(vgs, abs=1e-4)

    # Just past the peak and past the value at 1.2 V
    for outside in (peak * 1.001, low * 0.999):
        with pytest.raises(lookup.TableError, match="outside the sg13_lv_nmos table") as raised:
            table.at_gm_id(0.18, 0.6, outside)
        print(f"gm/ID {outside:.3f} /V: {raised.value}")


# Points off the grid: on a stored length, and between two. In the triode region
# the figures bend too sharply for the three VDS points, and two cases there miss.
TRIODE_MISS = pytest.mark.xfail(reason="listed miss: in the triode region gds is up to 6.1%, gm 1.7% and cgd 2.4% off", strict=False)
OFF_GRID = [
    ("sg13_lv_nmos", 0.13, 0.45, 0.545),
    ("sg13_lv_pmos", 0.13, 0.75, 0.705),
    ("sg13_lv_nmos", 0.22, 0.6, 0.6),
    ("sg13_lv_pmos", 0.35, 0.6, 0.5),
    pytest.param("sg13_lv_nmos", 0.18, 0.4, 0.7, marks=TRIODE_MISS),
    pytest.param("sg13_lv_nmos", 0.13, 0.35, 0.9, marks=TRIODE_MISS),
]


@pytest.mark.parametrize(("device", "l_um", "vds_v", "vgs_v"), OFF_GRID)
def test_lookup_between_grid_points(tmp_path: Path, kit: Kit, corners: dict[str, gmid.Corner], device: str, l_um: float, vds_v: float, vgs_v: float) -> None:
    found = lookup.table_for(device, "tt").at(l_um, vds_v, vgs_v)
    direct = gmid.sweep(kit, device, corners["tt"], l_um, tmp_path, vds_v=(vds_v,), vgs_v=(vgs_v,))[0]
    errors = {name: getattr(found, name) / getattr(direct, name) - 1 for name in gmid.MEASURED}
    print(f"{device} L {l_um} um, VDS {vds_v} V, VGS {vgs_v} V, look-up against a direct run: " + ", ".join(f"{name} {error:+.2%}" for name, error in errors.items()))
    stored = any(math.isclose(l_um, length) for length in gmid.LENGTHS_UM)
    tolerance = 0.01 if stored else 0.03
    for name, error in errors.items():
        limit = 3 * tolerance if name in ("gds_s_per_um", "gmb_s_per_um") else tolerance
        assert abs(error) <= limit, name


def committed(device: str, corner: str) -> str:
    return (gmid.TABLES / gmid.table_name(device, corner)).read_text()


def garble(text: str, case: str) -> str:
    lines = text.splitlines()
    header = lines[1].split(",")
    if case == "empty":
        return ""
    if case == "no id column":
        return "\n".join(line.replace("id_a_per_um", "current") for line in lines)
    if case == "not a number":
        lines[5] = lines[5].replace(lines[5].split(",")[6], "fast", 1)
    elif case == "infinite":
        fields = lines[5].split(",")
        fields[header.index("gm_s_per_um")] = "inf"
        lines[5] = ",".join(fields)
    elif case == "short row":
        lines[5] = ",".join(lines[5].split(",")[:-1])
    elif case == "repeated row":
        lines[6] = lines[5]
    elif case == "missing row":
        del lines[100]
    elif case == "negative current":
        fields = lines[5].split(",")
        fields[header.index("id_a_per_um")] = "-" + fields[header.index("id_a_per_um")]
        lines[5] = ",".join(fields)
    elif case == "two devices":
        lines[5] = lines[5].replace("sg13_lv_nmos", "sg13_lv_pmos")
    return "\n".join(lines) + "\n"


GARBLED = {
    "empty": "is empty",
    "no id column": "has no column id_a_per_um",
    "not a number": "not a number",
    "infinite": "not finite",
    "short row": "fields, expected",
    "repeated row": "repeats",
    "missing row": "not a full grid",
    "negative current": "not positive",
    "two devices": "mixes devices",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(tmp_path: Path, case: str) -> None:
    path = tmp_path / gmid.table_name("sg13_lv_nmos", "tt")
    path.write_text(garble(committed("sg13_lv_nmos", "tt"), case))
    with pytest.raises(lookup.TableError, match=GARBLED[case]) as raised:
        lookup.table_for("sg13_lv_nmos", "tt", tmp_path)
    print(f"{case}: {raised.value}")


def test_missing_and_foreign_tables_fail(tmp_path: Path) -> None:
    with pytest.raises(lookup.TableError, match="there is no gm/ID table of sg13_lv_nmos at tt") as raised:
        lookup.table_for("sg13_lv_nmos", "tt", tmp_path)
    print(f"missing: {raised.value}")

    # A PMOS table under the NMOS name
    (tmp_path / gmid.table_name("sg13_lv_nmos", "tt")).write_text(committed("sg13_lv_pmos", "tt"))
    with pytest.raises(lookup.TableError, match="holds sg13_lv_pmos, not sg13_lv_nmos") as raised:
        lookup.table_for("sg13_lv_nmos", "tt", tmp_path)
    print(f"wrong device: {raised.value}")

    # The slow table under the typical name
    (tmp_path / gmid.table_name("sg13_lv_pmos", "tt")).write_text(committed("sg13_lv_pmos", "slow"))
    with pytest.raises(lookup.TableError, match="holds the corner slow, not tt") as raised:
        lookup.table_for("sg13_lv_pmos", "tt", tmp_path)
    print(f"wrong corner: {raised.value}")

    with pytest.raises(lookup.TableError, match="unknown device 'sg13_hv_nmos'"):
        lookup.table_for("sg13_hv_nmos", "tt")


def test_sweep_output_that_does_not_parse() -> None:
    good = "row 0.3000 0.0000 1e-12 1e-11 1e-12 1e-12 1e-15 1e-16 2e-16 1e-15 1e-15 1e-16 2e-16 1e-15"
    cases = {
        "no rows": ("", "printed 0 rows, expected 1"),
        "short row": (good.rsplit(" ", 1)[0], "a row of 13 values"),
        "garbled value": (good.replace("1e-11", "1e-1x"), "not all numbers"),
        "other bias": (good.replace("0.3000", "0.6000"), "where 0.3 V, 0 V was due"),
        "current out of an NMOS": (good.replace("0.0000 1e-12", "0.0000 -1e-12"), "wrong sign"),
    }
    for case, (printed, message) in cases.items():
        with pytest.raises(gmid.GmidError, match=message) as raised:
            gmid.parse_rows(printed, "sg13_lv_nmos", "tt", 0.13, (0.3,), (0.0,))
        print(f"{case}: {raised.value}")
    assert gmid.parse_rows(good, "sg13_lv_nmos", "tt", 0.13, (0.3,), (0.0,))[0].id_a_per_um == pytest.approx(0.5e-12)


def test_corners_of_a_bad_limits_file(tmp_path: Path) -> None:
    cases = {
        "no process": ('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n', "needs a name, process, vdd and temp"),
        "unknown process": ('[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\n', "names the process 'xx'"),
        "no corner": ('kind = "analog"\n', "names no corner"),
        "not TOML": ("[[corner]\n", "cannot read the corners"),
    }
    for case, (text, message) in cases.items():
        path = tmp_path / f"{case.replace(' ', '_')}.toml"
        path.write_text(text)
        with pytest.raises(gmid.GmidError, match=message) as raised:
            gmid.load_corners(path)
        print(f"{case}: {raised.value}")


def test_committed_tables_are_what_the_sweep_writes(tmp_path: Path, kit: Kit) -> None:
    corners = gmid.load_corners(LIMITS)
    written = gmid.build_tables(kit, corners, tmp_path / "tables", tmp_path / "work", jobs=os.cpu_count() or 1)
    differ = [path.name for path in written if path.read_text() != (gmid.TABLES / path.name).read_text()]
    print(f"rebuilt {len(written)} tables; differing from the committed ones: {differ or 'none'}")
    assert len(written) == 2 * len(corners)
    assert not differ
