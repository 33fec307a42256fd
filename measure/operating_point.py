"""Operating points of the small-signal benches, started from a power-up transient."""

import math
import os
import re

from .wrdata import MeasureError

_NODE_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
_FIGURE_LINE = re.compile(r"^\s*(?:\w+\.)*(\w+)\s*=\s*(\S+)\s*$")

# Logic nodes sit within this of a rail
RAIL_V = 0.1

# A draw that survives sourcing is reproduced exactly, so only print rounding separates the two values
DRAW_TOLERANCE = 1e-5


def nodesets(path):
    """The .ic lines of a wrnodev file, as .nodeset lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"no node voltages {path}")
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("*"):
                continue
            match = _NODE_LINE.match(line)
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not a node voltage")
            lines.append(f".nodeset v({match.group(1)}) = {match.group(2)}\n")
    if not lines:
        raise MeasureError(f"no node voltages in {path}")
    return lines


def circuit_lines(source):
    """The lines of a deck without its control block and its .end line."""
    if not os.path.isfile(source):
        raise MeasureError(f"no deck {source}")
    lines, control = [], False
    with open(source) as handle:
        for line in handle:
            head = line.split()[0].lower() if line.split() else ""
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            elif not control and head != ".end":
                lines.append(line)
    if not any(line.strip() and not line.lstrip().startswith("*") for line in lines):
        raise MeasureError(f"{source} holds no circuit")
    return lines


def circuit_deck(source, target):
    """Copy a deck without its control block, so that a deck can source its own circuit again."""
    lines = circuit_lines(source)
    with open(target, "w") as handle:
        handle.writelines(lines)
        handle.write(".end\n")


def start_deck(source, nodes, target, aliases=None, free_rails=False):
    """Copy a deck without its control block, with the node voltages of a wrnodev file as .nodeset lines.

    aliases maps a node that the recorded circuit lacks to one that it has,
    whose voltage the new node is started at. free_rails leaves out every node
    within RAIL_V of ground or of v(avdd), for a start recorded in another
    logic state. The first Newton run from such a start may take more than the
    default 100 iterations, so the copy raises itl1.
    """
    starts = nodesets(nodes)
    recorded = {line.split()[1].lower(): line.split()[-1] for line in starts}
    if free_rails:
        if "v(avdd)" not in recorded:
            raise MeasureError(f"no supply voltage v(avdd) in {nodes}")
        supply = float(recorded["v(avdd)"])
        starts = [line for line in starts
                  if min(abs(float(line.split()[-1])), abs(float(line.split()[-1]) - supply)) >= RAIL_V]
    for node, twin in (aliases or {}).items():
        if f"v({twin.lower()})" not in recorded:
            raise MeasureError(f"no voltage of {twin} in {nodes} to start {node} from")
        starts.append(f".nodeset v({node}) = {recorded[f'v({twin.lower()})']}\n")
    lines = circuit_lines(source)
    with open(target, "w") as handle:
        handle.writelines(lines + starts)
        handle.write(".option itl1=1000\n.end\n")


def read_figures(path):
    """{name: value} from lines "name = value", as a deck's print writes them.

    ngspice's print puts plot names in front of a vector of another plot
    (const.run_pair, even const.const.run_pair), and they are dropped here.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no bench output {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = _FIGURE_LINE.match(line)
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not a value")
            values[match.group(1)] = value
    if not values:
        raise MeasureError(f"{path} holds no values")
    return values


def check_draw(path, mismatch):
    """Check that the circuit sourced again kept the mismatch draw of the run.

    The deck writes each probed device parameter twice, as run_NAME from the
    circuit that signoff loaded and start_NAME from the circuit sourced with the
    node voltages. Under mismatch at least one draw must be nonzero, so that a
    run whose mismatch never acted cannot pass.
    """
    values = read_figures(path)
    names = sorted(name[4:] for name in values if name.startswith("run_"))
    if not names:
        raise MeasureError(f"{path}: no draw of the run")
    for name in names:
        if f"start_{name}" not in values:
            raise MeasureError(f"{path}: no draw of the sourced circuit for {name}")
        run, start = values[f"run_{name}"], values[f"start_{name}"]
        if abs(start - run) > DRAW_TOLERANCE * max(abs(run), abs(start)) + 1e-15:
            raise MeasureError(f"{path}: {name} is {run:.6g} in the run and {start:.6g} in the sourced circuit")
    if mismatch and not any(values[f"run_{name}"] for name in names):
        raise MeasureError(f"{path}: a mismatch run with no draw on any probed device")
    return values
