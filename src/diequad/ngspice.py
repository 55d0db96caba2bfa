# ngspice batch runner

from __future__ import annotations

import math
import re
import shutil
import subprocess
from collections.abc import Sequence
from pathlib import Path

import numpy as np
import numpy.typing as npt

from diequad.kit import TNOM_C, Kit

Real = npt.NDArray[np.float64]

RESULT = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")

# OSDI modules of the kit's resistors, and of its transistors with the NQS
# variant that the MOS library names too
RESISTOR_MODULES = ("r3_cmc.osdi",)
MOS_MODULES = ("psp103.osdi", "psp103_nqs.osdi")

# ngspice goes on after control-section errors and skips malformed element
# lines with a warning, still exiting 0; treat those messages as failures.
# A node that ngspice calls singular is left floating, and its voltages come out as zeros
FAILURE = re.compile(r"^\s*error\b|no such command|is not available|\bignored\b|singular matrix", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def corner_lines(kit: Kit, res: str = "typ", cap: str = "typ", temp_c: float = TNOM_C) -> list[str]:
    """Library and temperature lines of one passive corner."""
    return [
        f'.lib "{kit.models / "cornerRES.lib"}" res_{res}',
        f'.lib "{kit.models / "cornerCAP.lib"}" cap_{cap}',
        f".temp {temp_c:g}",
    ]


def standalone_deck(
    bench_text: str,
    netlist_path: Path,
    kit: Kit,
    res: str = "typ",
    cap: str = "typ",
    temp_c: float = TNOM_C,
    extra: Sequence[str] = (),
) -> str:
    """A bench with the passive corner's libraries and temperature, any extra lines, then the cell's netlist."""
    title, _, body = bench_text.partition("\n")
    return "\n".join([title, *corner_lines(kit, res, cap, temp_c), *extra, f'.include "{netlist_path}"', body])


def execute(
    deck: str,
    folder: Path,
    kit: Kit,
    timeout_s: int = 120,
    modules: Sequence[str] = RESISTOR_MODULES,
    osdi: Sequence[Path] = (),
) -> str:
    """Run a deck in batch mode in its own folder and return what ngspice printed.

    osdi names compiled modules from outside the kit, loaded after the kit's own.
    """
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice is not on PATH")
    for module in modules:
        if not (kit.osdi / module).is_file():
            raise NgspiceError(f"the kit has no OSDI module {kit.osdi / module}")
    for path in osdi:
        if not path.is_file():
            raise NgspiceError(f"no OSDI file at {path}")

    # Write the deck and a local .spiceinit, so no home .spiceinit takes part
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    loads = [kit.osdi / module for module in modules] + [path.resolve() for path in osdi]
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in loads))

    # Run in batch mode
    try:
        done = subprocess.run(
            [program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout_s
        )
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice ran past {timeout_s} s in {folder}") from error
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)

    # Check exit code and error lines
    lines = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if line.strip()]
    failures = [line for line in lines if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = " | ".join(failures[:2] or lines[-3:])
        raise NgspiceError(f"ngspice failed (exit {done.returncode}) in {folder}: {reason}")
    return done.stdout


def run(deck: str, folder: Path, kit: Kit, timeout_s: int = 120, modules: Sequence[str] = RESISTOR_MODULES) -> dict[str, float]:
    """Run a deck and collect its name = value lines."""
    printed = execute(deck, folder, kit, timeout_s, modules)
    results: dict[str, float] = {}
    for line in printed.splitlines():
        match = RESULT.match(line)
        if match is None:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NgspiceError(f"ngspice printed {name} = {text!r}, which is not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"ngspice printed {name} = {text}, which is not finite")
        if name in results:
            raise NgspiceError(f"ngspice printed {name} twice")
        results[name] = value
    if not results:
        raise NgspiceError(f"ngspice printed no name = value lines in {folder}")
    return results


def read_table(path: Path, columns: tuple[str, ...]) -> dict[str, Real]:
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NgspiceError(f"ngspice wrote no table at {path}: {error}") from error
    if len(lines) < 2:
        raise NgspiceError(f"the table {path} has no data rows")
    header = lines[0]
    expected = ["frequency", *columns]
    if header != expected:
        raise NgspiceError(f"the table {path} has columns {header}, expected {expected}")
    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(header):
            raise NgspiceError(f"line {number} of {path} has {len(tokens)} values, expected {len(header)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise NgspiceError(f"line {number} of {path} holds a value that is not a number: {tokens}") from None
        if not all(math.isfinite(value) for value in values):
            raise NgspiceError(f"line {number} of {path} holds a value that is not finite: {tokens}")
        rows.append(values)
    data = np.array(rows, dtype=np.float64)
    return {name: data[:, index] for index, name in enumerate(header)}


def run_table(
    deck: str,
    folder: Path,
    kit: Kit,
    columns: tuple[str, ...],
    table: str = "table.txt",
    timeout_s: int = 120,
    osdi: Sequence[Path] = (),
) -> dict[str, Real]:
    """Run a deck that writes a wrdata table, and read the table."""
    (folder / table).unlink(missing_ok=True)
    execute(deck, folder, kit, timeout_s, osdi=osdi)
    return read_table(folder / table, columns)
