# xschem batch netlist check

from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from diequad.spice import PORTS

TIMEOUT_S = 60
NETLIST_NAME = "testbench.spice"


def testbench_nets(ports: Sequence[str]) -> tuple[str, ...]:
    """The net that a symbol testbench ties to each port: in_p_net for IN_P."""
    return tuple(f"{port.lower()}_net" for port in ports)


TESTBENCH_NETS = testbench_nets(PORTS)

# xschem reports a missing symbol, a missing library and an rcfile that stops
# with an error only as text, and may still write a netlist and exit 0. The
# line "no matching .subckt found in spice_sym_def. Ignore", printed for every
# netlist that places a cell defined by spice_sym_def, must stay clear of these patterns.
FAILURE = re.compile(r"not found|is missing|\berror\b", re.IGNORECASE)

# Pin boxes of a symbol file, attributes possibly over several lines
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PIN_START = re.compile(r"^B 5\b", re.MULTILINE)
PIN_BOX = re.compile(rf"B 5(?: +{NUMBER}){{4}} *\{{((?:[^\\{{}}]|\\.)*)\}}[ \t]*(?:\n|\Z)", re.DOTALL)
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)')

# Component lines of a schematic: symbol, x, y, rotation, flip, attributes
COMPONENT_START = re.compile(r"^C \{", re.MULTILINE)
COMPONENT = re.compile(rf"C \{{([^{{}}\s]+)\}}(?: +{NUMBER}){{4}} *\{{((?:[^\\{{}}]|\\.)*)\}}[ \t]*(?:\n|\Z)", re.DOTALL)


class XschemError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlisting:
    exit_status: int
    stdout: str
    stderr: str
    netlist: Path


def netlist(schematic: Path, rcfile: Path, folder: Path, timeout_s: int = TIMEOUT_S) -> Netlisting:
    """Netlist a schematic in xschem batch mode with the given rcfile, and return what xschem did."""
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not on PATH")
    for need in (schematic, rcfile):
        if not need.is_file():
            raise XschemError(f"{need} does not exist")

    # Start from an empty HOME, so no ~/.xschem takes part, and from no netlist
    folder = folder.resolve()
    home = folder / "home"
    scratch = folder / "tmp"
    for private in (home, scratch):
        shutil.rmtree(private, ignore_errors=True)
        private.mkdir(parents=True)
    (folder / NETLIST_NAME).unlink(missing_ok=True)
    environment = dict(os.environ, HOME=str(home))
    environment.pop("DISPLAY", None)

    # Run without X, readline or the interactive loop. xschem names its scratch
    # folders from rand() seeded with the time in seconds, so runs started in the
    # same second collide in /tmp and some exit 1 or crash. Keep them in the run
    # folder, and keep undo in memory.
    command = [
        program, "-q", "-x", "-r", "-n", "-s",
        "--rcfile", str(rcfile.resolve()),
        "--tcl", f"set XSCHEM_TMP_DIR {{{scratch}}}; set undo_type memory",
        "-o", str(folder), "-N", NETLIST_NAME,
        str(schematic.resolve()),
    ]
    try:
        done = subprocess.run(
            command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as error:
        raise XschemError(f"xschem ran past {timeout_s} s netlisting {schematic}") from error
    (folder / "xschem.log").write_text(done.stdout + done.stderr)
    return Netlisting(done.returncode, done.stdout, done.stderr, folder / NETLIST_NAME)


def failure(text: str) -> str | None:
    """The first failure message in xschem's output, or None."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if FAILURE.search(line):
            # An rcfile error gives its reason on the line after "please fix:"
            if line.endswith(":") and index + 1 < len(lines):
                return f"{line} {lines[index + 1]}"
            return line
    return None


def read_netlist(path: Path) -> list[str]:
    """Lines of an xschem SPICE netlist, continuation lines joined."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise XschemError(f"xschem wrote no netlist at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise XschemError(f"cannot read the netlist {path}: {error}") from error

    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    if not lines or not lines[0].startswith("** sch_path:"):
        raise XschemError(f"{path} does not begin as an xschem netlist (** sch_path:)")
    if lines[-1].lower() != ".end":
        raise XschemError(f"{path} stops before its .end line")
    return lines


def instance_nets(lines: Sequence[str], instance: str = "x1", cell: str = "ppf3") -> list[str]:
    """Nets of the one instance line of a cell."""
    found = [line.split() for line in lines if line.split()[0].lower() == instance.lower()]
    if not found:
        raise XschemError(f"the netlist has no instance line for {instance}")
    if len(found) > 1:
        raise XschemError(f"the netlist has {len(found)} instance lines for {instance}")
    tokens = found[0]
    if tokens[-1] != cell:
        raise XschemError(f"{instance} is not an instance of {cell}: {' '.join(tokens)}")
    return tokens[1:-1]


def subcircuit_count(lines: Sequence[str], cell: str = "ppf3") -> int:
    """Number of .subckt lines that define the cell."""
    return sum(1 for line in lines if line.lower().split()[:2] == [".subckt", cell.lower()])


def symbol_path(lines: Sequence[str], cell: str = "ppf3") -> Path:
    """The symbol file of the cell that xschem resolved, from the netlist's sym_path line."""
    paths = [Path(line.removeprefix("** sym_path:").strip()) for line in lines if line.startswith("** sym_path:")]
    found = [path for path in paths if path.name == f"{cell}.sym"]
    if len(found) != 1:
        raise XschemError(f"the netlist has {len(found)} sym_path lines for {cell}.sym, expected 1")
    return found[0]


def symbol_pins(path: Path) -> list[str]:
    """Pin names of a symbol file in sim_pinnumber order, the order of @pinlist."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise XschemError(f"the symbol {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise XschemError(f"cannot read the symbol {path}: {error}") from error

    numbered: dict[int, str] = {}
    for start in PIN_START.finditer(text):
        line = text[start.start():].partition("\n")[0]
        box = PIN_BOX.match(text, start.start())
        if box is None:
            raise XschemError(f"cannot read the pin box {line!r} of {path}")

        # Take name and sim_pinnumber, quoted or not
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(box.group(1))}
        name, number = attributes.get("name"), attributes.get("sim_pinnumber")
        if not name or number is None:
            raise XschemError(f"the pin box {line!r} of {path} has no name or no sim_pinnumber")
        try:
            index = int(number)
        except ValueError:
            raise XschemError(f"pin {name} of {path} has sim_pinnumber={number}, which is not a whole number") from None
        if index in numbered:
            raise XschemError(f"pins {numbered[index]} and {name} of {path} share sim_pinnumber={index}")
        numbered[index] = name
    if not numbered:
        raise XschemError(f"the symbol {path} has no pin boxes (B 5)")
    return [numbered[index] for index in sorted(numbered)]


def placed_cell(schematic: Path, instance: str = "x1") -> str:
    """The cell that a schematic places as instance, from the symbol file that the component names."""
    try:
        text = schematic.read_text()
    except FileNotFoundError:
        raise XschemError(f"the schematic {schematic} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise XschemError(f"cannot read the schematic {schematic}: {error}") from error

    found = []
    for start in COMPONENT_START.finditer(text):
        component = COMPONENT.match(text, start.start())
        if component is None:
            line = text[start.start():].partition("\n")[0]
            raise XschemError(f"cannot read the component {line!r} of {schematic}")
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(component.group(2))}
        if attributes.get("name") == instance:
            found.append(component.group(1))
    if len(found) != 1:
        raise XschemError(f"{schematic} places {len(found)} components named {instance}, expected 1")
    symbol = Path(found[0])
    if symbol.suffix != ".sym":
        raise XschemError(f"{instance} of {schematic} places {symbol}, which is no .sym file")
    return symbol.stem


def check_placement(
    schematic: Path,
    rcfile: Path,
    folder: Path,
    nets: Sequence[str] = TESTBENCH_NETS,
    cell: str = "ppf3",
    instance: str = "x1",
    ports: Sequence[str] = PORTS,
    timeout_s: int = TIMEOUT_S,
    symbol: Path | None = None,
) -> list[str]:
    """Netlist a testbench that places the cell once, and return the instance's nets in port order.

    symbol, when given, must be the file that xschem resolved for the cell.
    """
    done = netlist(schematic, rcfile, folder, timeout_s)

    # Fail on xschem's messages before the exit status, which stays 0 for most of them
    for source, text in (("stderr", done.stderr), ("stdout", done.stdout)):
        message = failure(text)
        if message is not None:
            raise XschemError(f"xschem {source}: {message}")
    if done.exit_status != 0:
        raise XschemError(f"xschem exited {done.exit_status} netlisting {schematic}")

    # Read the netlist, then the instance and the pins it was given
    lines = read_netlist(done.netlist)
    message = failure("\n".join(lines))
    if message is not None:
        raise XschemError(f"xschem netlist: {message}")
    found = instance_nets(lines, instance, cell)
    if found != list(nets):
        raise XschemError(f"{instance} connects {' '.join(found)}, expected {' '.join(nets)}")

    # Fail on an empty subcircuit, which would hide a missing include from ngspice
    count = subcircuit_count(lines, cell)
    if count:
        raise XschemError(f"xschem wrote {count} .subckt {cell} from the symbol, which must define it by spice_sym_def")

    # Read the pin names from the symbol file, since the netlist no longer lists them
    resolved = symbol_path(lines, cell)
    if symbol is not None and not (resolved.is_file() and symbol.is_file() and resolved.samefile(symbol)):
        raise XschemError(f"xschem resolved {cell} to {resolved}, not to {symbol}")
    symbol_ports = symbol_pins(resolved)
    if symbol_ports != list(ports):
        raise XschemError(f"the symbol {resolved} lists its pins as {' '.join(symbol_ports)}, expected {' '.join(ports)}")
    return found
