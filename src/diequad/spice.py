# SPICE netlists written through jinja2

from __future__ import annotations

import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import jinja2

from diequad.ppf.design import PpfDesign
from diequad.ppf.model import OUTPUTS, Bench, Stage

PORTS = ("IN_P", "IN_N", "I_P", "I_N", "Q_P", "Q_N", "VSS")

# SPICE scale factors; letters after the factor (ohm, F) are ignored, as ngspice does
SPICE_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
SPICE_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    w: str
    l: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    side: str


def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.PackageLoader("diequad", "templates"),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def node_names(stage_count: int) -> list[list[str]]:
    """Input nodes a(i) of every stage, and the outputs of the last one."""
    inputs = [["IN_P", "VSS", "IN_N", "VSS"]]
    for k in range(1, stage_count + 1):
        inputs.append(list(OUTPUTS) if k == stage_count else [f"s{k}_b{i}" for i in range(4)])
    return inputs


def ppf_netlist(design: PpfDesign, cell: str = "ppf3") -> str:
    nodes = node_names(len(design.stages))
    stages = []
    for k, stage in enumerate(design.stages):
        a, b = nodes[k], nodes[k + 1]
        w, length, side = f"{stage.res_w_um:.3f}", f"{stage.res_l_um:.3f}", f"{stage.cap_side_um:.3f}"
        stages.append({
            "number": k + 1,
            "r_note": f"{stage.resistor_ohm():.1f} ohm with stacks and wires",
            "c_note": f"{stage.capacitor_farad() * 1e15:.1f} fF",
            "resistors": [Resistor(f"R{k + 1}{i}", a[i], b[i], w, length) for i in range(4)],
            # Top plate on the R-C node, bottom plate on the next phase's input
            "capacitors": [Capacitor(f"C{k + 1}{i}", b[i], a[(i + 1) % 4], side) for i in range(4)],
        })
    return _environment().get_template("ppf3.spice.j2").render(cell=cell, stages=stages, generator="diequad.spice.ppf_netlist")


def _value(number: float) -> str:
    return f"{number:.12g}"


def ideal_netlist(stages: Sequence[Stage], cell: str = "ppf_ideal") -> str:
    """The model's own stages as ideal R and C elements, node for node."""
    if stages and stages[0].linked:
        raise ValueError("the first stage has no stage before it to link to")
    nodes = node_names(len(stages))
    rendered = []
    for k, stage in enumerate(stages):
        number = k + 1
        a, b = list(nodes[k]), nodes[k + 1]
        elements = []

        # Links from the stage before, each with its own resistance and capacitance
        for i, link in enumerate(stage.links):
            if link.ohm > 0:
                linked = f"s{number}_a{i}"
                elements.append(f"RL{number}{i} {a[i]} {linked} {_value(link.ohm)}")
                a[i] = linked
            if link.farad > 0:
                elements.append(f"CL{number}{i} {a[i]} VSS {_value(link.farad)}")

        for i in range(4):
            elements.append(f"R{number}{i} {a[i]} {b[i]} {_value(stage.r_ohm)}")
            plate = b[i]
            if stage.c_series_ohm > 0:
                plate = f"s{number}_c{i}"
                elements.append(f"RC{number}{i} {b[i]} {plate} {_value(stage.c_series_ohm)}")
            elements.append(f"C{number}{i} {plate} {a[(i + 1) % 4]} {_value(stage.c_farad)}")
            if stage.input_shunt_farad > 0 and a[i] != "VSS":
                elements.append(f"CA{number}{i} {a[i]} VSS {_value(stage.input_shunt_farad)}")
            if stage.output_shunt_farad > 0:
                elements.append(f"CB{number}{i} {b[i]} VSS {_value(stage.output_shunt_farad)}")
        rendered.append({"number": number, "pole": f"{stage.pole_hz / 1e9:.4f} GHz", "elements": elements})
    template = _environment().get_template("ppf_ideal.spice.j2")
    return template.render(cell=cell, stages=rendered, generator="diequad.spice.ideal_netlist")


def sweep_deck(
    netlist: Path,
    cell: str,
    start_hz: float,
    stop_hz: float,
    points_per_decade: int,
    bench: Bench = Bench(),
    libraries: Sequence[str] = (),
    table: str = "table.txt",
    nodes: Sequence[str] = OUTPUTS,
) -> str:
    """An ngspice deck that writes nodes of a filter, real and imaginary, to a table.

    Ports are probed as they are, other nodes inside the instance (xdut.s1_b0).
    """
    probes = [(node, f"v({node})" if node in PORTS else f"v(xdut.{node})") for node in nodes]
    return _environment().get_template("ppf_sweep.sp.j2").render(
        cell=cell,
        netlist=netlist,
        libraries=libraries,
        start_hz=_value(start_hz),
        stop_hz=_value(stop_hz),
        points_per_decade=points_per_decade,
        source_ohm=bench.source_ohm,
        source_volt=bench.source_volt,
        load_farad=bench.load_farad,
        outputs=OUTPUTS,
        probes=probes,
        table=table,
        generator="diequad.spice.sweep_deck",
    )


def spice_value(text: str) -> float:
    """A number as a SPICE netlist writes it: 2.5u, 100f, 1meg, 50ohm."""
    match = SPICE_VALUE.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"cannot read {text!r} as a SPICE value")
    return float(match.group(1)) * SPICE_SCALE[(match.group(2) or "").lower()]


def write_text(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name("partial-" + path.name)
    try:
        partial.write_text(text)
        partial.replace(path)
    except OSError:
        if partial.is_file():
            partial.unlink()
        raise


def render(template: str, **values: object) -> str:
    return _environment().get_template(template).render(**values)
