# gm-C low-pass: wiring capacitance in the sizing model and from the extracted netlist

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from diequad.gmc import design, extracted, gmid, lookup, study
from diequad.ppf.extracted import ExtractedError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
CASES = ROOT / "tests" / "cases"
FF = 1e-15

# Sums written into both hand-made netlists, in fF
KNOWN_FF = {"GATE_P": 11.5, "GATE_N": 12.25, "N1_P": 15.0, "N1_N": 16.5, "OUT_P": 9.75, "OUT_N": 10.5}


@pytest.fixture(scope="module")
def bare(corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> design.Design:
    """What make gmc_lpf draws, without wiring (about 10 s)."""
    found = design.design(corners, tables, design.load_rows(LIMITS))
    print("\n".join(found.lines()))
    return found


@pytest.fixture(scope="module")
def wired(corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]]) -> design.Design:
    """The design sized with 15 fF on each node 1 and 10 fF on each output (about 10 s)."""
    wiring = design.Wiring(n1_p=15 * FF, n1_n=15 * FF, out_p=10 * FF, out_n=10 * FF)
    found = design.design(corners, tables, design.load_rows(LIMITS), wiring=wiring)
    print("\n".join(found.lines()))
    return found


def test_wiring_refuses_bad_values() -> None:
    assert design.Wiring.none() == design.Wiring()
    assert all(design.Wiring().farad(node) == 0.0 for node in design.NODES)
    partial = design.Wiring.of({"N1_N": 16.5 * FF, "OUT_P": 9.75 * FF})
    print(partial.line())
    assert (partial.farad("N1_N"), partial.farad("OUT_P"), partial.farad("N1_P")) == (16.5 * FF, 9.75 * FF, 0.0)

    # Zero is the limit; just below it, and values that are not finite, are refused
    assert design.Wiring(gate_p=0.0).farad("GATE_P") == 0.0
    assert design.Wiring(gate_p=1e-21).farad("GATE_P") == 1e-21
    for value in (-1e-21, math.inf, math.nan, -math.inf):
        with pytest.raises(gmid.GmidError, match="zero or more farads") as raised:
            design.Wiring(out_n=value)
        print(f"{value!r}: {raised.value}")
    with pytest.raises(gmid.GmidError, match="zero or more farads"):
        design.Wiring.of({"N1_P": "15f"})  # type: ignore[dict-item]

    # Nodes that the filter does not have
    with pytest.raises(gmid.GmidError, match="N2_P is not a filter node") as raised:
        design.Wiring.of({"N1_P": 15 * FF, "N2_P": 15 * FF})
    print(raised.value)
    with pytest.raises(gmid.GmidError, match="n1_p is not a filter node"):
        design.Wiring().farad("n1_p")


def test_no_wiring_leaves_the_response_alone(bare: design.Design, corners: tuple[gmid.Corner, ...]) -> None:
    typical = bare.typical()
    source = design.source_at(bare.drawing, corners[0])
    f_hz = design.frequencies()
    plain = design.response(bare.sizes, typical.port, source, f_hz)
    for wiring in (design.Wiring(), design.Wiring.none(), design.Wiring.of({})):
        assert np.array_equal(design.response(bare.sizes, typical.port, source, f_hz, wiring=wiring), plain)
    assert bare.wiring == design.Wiring()
    print(f"no wiring: {bare.sizes}, reference {bare.reference_l_um:g} um, {typical.supply_v:.4f} V at tt")


def node_capacitance(sizes: design.Sizes, port: design.TwoPort) -> tuple[float, float]:
    """Capacitance of node 1 and of the output in the differential half circuit, with the load.

    A diode-connected inverter gives cin + cout less both feedthrough
    capacitances, and a cross-coupled one adds its feedthrough to the twin
    node, which moves the other way.
    """
    unit = port.figures

    def drawn(units: float) -> float:
        return design.drawn_units(units, port.unit)

    scale, damping, cm, cross = drawn(sizes.scale), drawn(sizes.damping), drawn(sizes.cm), drawn(sizes.cross_out)
    diode = unit.cin_f + unit.cout_f - port.cgd_f - port.cdg_f
    node1 = (
        unit.cin_f * (scale + cm) + cm * port.cgd_f
        + unit.cout_f * (2 * scale + cm) + cm * port.cdg_f
        + (damping + cm) * diode
    )
    node2 = (
        unit.cin_f * (scale + cross) + cross * port.cgd_f
        + unit.cout_f * (scale + cross) + cross * port.cdg_f
        + cm * diode + study.LOAD_F
    )
    return node1, node2


def test_wiring_lowers_f0_by_hand(bare: design.Design, corners: tuple[gmid.Corner, ...]) -> None:
    # f0 goes as 1 / sqrt(C1 C2), so 10 fF on every node lowers it by
    # 1 - sqrt(C1 C2 / ((C1 + 10 fF)(C2 + 10 fF))); the Q, and so the -3 dB
    # point's ratio to f0, stays where both nodes rise alike
    typical = bare.typical()
    port, sizes = typical.port, bare.sizes
    source = design.source_at(bare.drawing, corners[0])
    f_hz = design.frequencies()
    plain = design.measure(f_hz, design.response(sizes, port, source, f_hz))
    every = design.Wiring(*[10 * FF] * len(design.NODES))
    loaded = design.measure(f_hz, design.response(sizes, port, source, f_hz, wiring=every))
    fall = 1 - loaded.f0_hz / plain.f0_hz
    cutoff_fall = 1 - loaded.f3db_hz / plain.f3db_hz

    node1, node2 = node_capacitance(sizes, port)
    hand = 1 - math.sqrt(node1 * node2 / ((node1 + 10 * FF) * (node2 + 10 * FF)))

    # The plan's figures are the plain sums of cin and cout on each node, with the load
    unit = port.figures
    units = {stage.name: design.drawn_units(stage.units, port.unit) for stage in design.stages(sizes)}
    gates_1 = sum(units[stage.name] for stage in design.stages(sizes) if stage.gate == "N1_P")
    outputs_1 = sum(units[stage.name] for stage in design.stages(sizes) if stage.output == "N1_P")
    gates_2 = sum(units[stage.name] for stage in design.stages(sizes) if stage.gate == "OUT_P")
    outputs_2 = sum(units[stage.name] for stage in design.stages(sizes) if stage.output == "OUT_P")
    sum_1 = unit.cin_f * gates_1 + unit.cout_f * outputs_1
    sum_2 = unit.cin_f * gates_2 + unit.cout_f * outputs_2 + study.LOAD_F
    plan = 1 - math.sqrt(460 * 400 / (470 * 410))
    print(
        f"node 1 {node1 / FF:.1f} fF, output {node2 / FF:.1f} fF in the half circuit;"
        f" plain sums {sum_1 / FF:.1f} fF and {sum_2 / FF:.1f} fF against the plan's 460 fF and 400 fF"
    )
    print(
        f"10 fF on every node at tt: f0 {plain.f0_hz / 1e9:.4f} -> {loaded.f0_hz / 1e9:.4f} GHz ({fall:.3%} lower),"
        f" -3 dB {cutoff_fall:.3%} lower; by hand {hand:.3%}, from the plan's figures {plan:.3%}"
    )
    assert sum_1 == pytest.approx(460 * FF, rel=0.03)
    assert sum_2 == pytest.approx(400 * FF, rel=0.03)
    assert fall == pytest.approx(hand, rel=0.05)
    assert cutoff_fall == pytest.approx(hand, rel=0.02)
    assert fall == pytest.approx(plan, rel=0.15)
    assert loaded.q == pytest.approx(plain.q, rel=1e-3)

    # One node pair at a time, for the record: unequal wiring moves the Q as well
    for nodes in (("N1_P", "N1_N"), ("OUT_P", "OUT_N"), ("GATE_P", "GATE_N")):
        one = design.measure(f_hz, design.response(sizes, port, source, f_hz, wiring=design.Wiring.of({node: 10 * FF for node in nodes})))
        print(
            f"10 fF on {' and '.join(nodes)}: f0 {1 - one.f0_hz / plain.f0_hz:.3%} lower,"
            f" -3 dB {1 - one.f3db_hz / plain.f3db_hz:.3%} lower, Q {one.q / plain.q - 1:+.3%}"
        )


def test_typical_lock_holds_the_target_with_wiring(
    bare: design.Design, wired: design.Design, corners: tuple[gmid.Corner, ...], tables: dict[str, tuple[lookup.Table, lookup.Table]]
) -> None:
    target = wired.target.f3db_hz
    typical = wired.typical()
    print(
        f"-3 dB at tt: target {target / 1e9:.4f} GHz, with wiring {typical.measured.f3db_hz / 1e9:.4f} GHz"
        f" at {typical.supply_v:.4f} V, reference {wired.reference_l_um:g} um"
        f" (none: {bare.typical().supply_v:.4f} V, {bare.reference_l_um:g} um)"
    )
    assert wired.target == bare.target
    assert typical.state == "locked"
    assert typical.measured.f3db_hz == pytest.approx(target, rel=1e-3)

    # The lock point drawn for no wiring misses the target once the wiring is on
    unlocked = design.at_corner(bare.drawing, corners[0], tables["tt"], bare.sizes, bare.reference_l_um, wired.wiring)
    print(f"lock point drawn for no wiring, with the wiring on: -3 dB {unlocked.measured.f3db_hz / 1e9:.4f} GHz")
    assert unlocked.measured.f3db_hz < target * 0.99
    assert wired.typical().supply_v > bare.typical().supply_v
    assert wired.reference_l_um != bare.reference_l_um

    # The wiring is printed and kept out of the schematic
    assert any(line.startswith("wiring to ground: GATE_P 0.00 fF, GATE_N 0.00 fF, N1_P 15.00 fF, N1_N 15.00 fF, OUT_P 10.00 fF, OUT_N 10.00 fF;") for line in wired.lines())
    for drawn in (bare, wired):
        body = [line.split() for line in design.netlist(drawn).splitlines() if line and not line.startswith(("*", "."))]
        models = sorted({[word for word in words if "=" not in word][-1] for words in body})
        mims = [words[0] for words in body if "cap_cmim" in words]
        print(f"{len(body)} instances of {models}; MIMs {mims}")
        assert all(words[0].startswith("X") for words in body)
        assert models == ["cap_cmim", "rppd", "sg13_lv_nmos", "sg13_lv_pmos"]
        assert mims == ["XC_IN_P", "XC_IN_N", "XC_MILLER", "XC_PASS_GATE"]


# Extracted netlist

def case(name: str) -> str:
    return (CASES / name).read_text()


def written(tmp_path: Path, name: str, text: str) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", ["gmc_wiring_c.spice", "gmc_wiring_rc.spice"])
def test_extracted_wiring_by_hand(name: str) -> None:
    # The rc case splits each node into NET__ and NET.n pieces, joins one
    # device line with a continuation, and puts 0.8 fF between two pieces of
    # N1_P, which loads nothing. N1_P_TAP is another net.
    found = extracted.read(CASES / name)
    print(f"{name}: {found.line()}")
    for node, value in KNOWN_FF.items():
        assert found.farad(node) == pytest.approx(value * FF, rel=1e-12), node


def test_extracted_wiring_follows_each_side(tmp_path: Path) -> None:
    # The twins hold unequal sums, in both orders: swapping the sides' names swaps the sums
    text = case("gmc_wiring_c.spice")
    swapped = re.sub(r"\b(GATE|N1|OUT|IN)_([PN])\b", lambda match: f"{match[1]}_{'N' if match[2] == 'P' else 'P'}", text)
    straight = extracted.read(CASES / "gmc_wiring_c.spice")
    turned = extracted.read(written(tmp_path, "swapped.spice", swapped))
    print(f"straight: {straight.line()}\nswapped:  {turned.line()}")
    for stem in ("GATE", "N1", "OUT"):
        assert straight.farad(f"{stem}_P") != straight.farad(f"{stem}_N")
        assert turned.farad(f"{stem}_P") == straight.farad(f"{stem}_N")
        assert turned.farad(f"{stem}_N") == straight.farad(f"{stem}_P")


def test_extracted_wiring_refuses_a_bad_netlist(tmp_path: Path) -> None:
    text = case("gmc_wiring_c.spice")
    lines = text.splitlines()
    capacitor = "C5 N1_P N1_N 2f"
    assert capacitor in lines

    def garbled(line: str) -> str:
        return text.replace(capacitor, line)

    cases = {
        "no capacitor on OUT_N": (
            "\n".join(line for line in lines if not (line.startswith("C") and "OUT_N" in line.split())),
            "no wiring capacitor on node OUT_N",
        ),
        "no node N1_N": (re.sub(r"\bN1_N\b", "N1_X", text), "holds no node N1_N"),
        "capacitor without a value": (garbled("C5 N1_P N1_N"), "two nodes and a value"),
        "capacitor with two values": (garbled("C5 N1_P N1_N 2f 3f"), "two nodes and a value"),
        "capacitance in an unknown unit": (garbled("C5 N1_P N1_N 2q"), "cannot read '2q' as a capacitance"),
        "capacitance with two points": (garbled("C5 N1_P N1_N 2.0.1f"), "cannot read '2.0.1f'"),
        "negative capacitance": (garbled("C5 N1_P N1_N -2f"), "is not above zero"),
        "zero capacitance": (garbled("C5 N1_P N1_N 0f"), "is not above zero"),
        "inductor": (garbled("L5 N1_P N1_N 1n"), "neither a wire, a capacitor nor a kit device"),
        "diode": (garbled("D5 VSS N1_P dantenna"), "neither a wire, a capacitor nor a kit device"),
        "device of another kind": (garbled("X20 N1_P GATE_P VSS VSS sg13_hv_nmos w=1u l=0.45u"), "sg13_hv_nmos is not one of"),
        "MOS with three terminals": (garbled("X20 N1_P GATE_P VSS sg13_lv_nmos w=1u l=0.13u"), "has 4 terminals, not 3"),
        "dot card inside": (garbled(".param scale=1"), "neither a wire"),
        "continuation first": ("+ w=1u\n" + text, "first.spice:1: the first line is a continuation"),
        "element after the subcircuit": (text.replace(".end\n", "C99 N1_P VSS 1f\n.end\n"), "outside the subcircuit gmc_lpf"),
        "no .ends": (text.replace(".ends gmc_lpf\n", ""), ".end inside the subcircuit gmc_lpf, which has no .ends"),
        "cut short": (text.replace(".ends gmc_lpf\n.end\n", ""), "no complete subcircuit gmc_lpf"),
        "another cell": (text.replace(".subckt gmc_lpf", ".subckt gmc_inv").replace(".ends gmc_lpf", ".ends gmc_inv"), "expected one flat subcircuit gmc_lpf"),
        "a second subcircuit": (text + ".subckt gmc_lpf IN_P IN_N OUT_P OUT_N VDD VSS\n.ends\n", "expected one flat subcircuit gmc_lpf"),
        "port missing": (text.replace(" VDD VSS\n", " VSS\n", 1), "lacks the ports VDD"),
        "empty": ("", "no complete subcircuit gmc_lpf"),
    }
    for name, (changed, message) in cases.items():
        assert changed != text, name
        with pytest.raises(ExtractedError, match=re.escape(message)) as raised:
            extracted.read(written(tmp_path, f"{name.replace(' ', '_')}.spice", changed))
        print(f"{name}: {raised.value}")

    # A netlist that is not there
    with pytest.raises(ExtractedError, match="cannot read") as raised:
        extracted.read(tmp_path / "absent.spice")
    print(f"absent: {raised.value}")
