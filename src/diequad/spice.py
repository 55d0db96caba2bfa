# SPICE netlists written through jinja2

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from diequad.ppf.design import Ppf3Design

PORTS = ("IN_P", "IN_N", "I_P", "I_N", "Q_P", "Q_N", "VSS")
OUTPUTS = ("I_P", "Q_P", "I_N", "Q_N")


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


def ppf_netlist(design: Ppf3Design, cell: str = "ppf3") -> str:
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


def write_text(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name("partial-" + path.name)
    partial.write_text(text)
    partial.replace(path)
