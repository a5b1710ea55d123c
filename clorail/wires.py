"""The drawn top's wire loads, as tools/wireload.py writes them, for the SPICE tops and the benches."""
import re
from pathlib import Path

from clorail.spice import WIRES, SimulationError

LOOP_WIRES = "clorail_pll_wires"
TILE_WIRES = "clorail_top_wires"
LOAD = re.compile(r"^xw(\S+)\s+(\S+)\s+vss\s+cparasitic\s+c=([0-9.]+)f\s*$")


def joined_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def body(text, cell):
    """The joined lines of one .subckt, its .subckt line first."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} definitions of {cell}, not one")
    for index in range(starts[0], len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[starts[0]:index]
    raise SimulationError(f"{cell} has no .ends")


def ports(text, cell):
    return [field for field in body(text, cell)[0].split()[2:] if "=" not in field]


def instances(text, cell):
    """(cell, nets) of each subcircuit instance in cell, leaving out the wire loads."""
    found = []
    for line in body(text, cell)[1:]:
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0][0] not in "xX":
            continue
        if fields[-1] in ("cparasitic", LOOP_WIRES, TILE_WIRES):
            continue
        found.append((fields[-1], fields[1:-1]))
    return found


def figures(path=WIRES):
    """Each net's wire load in farads, by the loop top's name for its nets and the tile top's for its own."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} not found: make wireload writes it")
    loads = {}
    for line in path.read_text().splitlines():
        match = LOAD.match(line)
        if match:
            if match.group(1) != match.group(2) or match.group(2) in loads:
                raise SimulationError(f"unexpected wire load line {line!r}")
            loads[match.group(2)] = float(match.group(3)) * 1e-15
    if not loads:
        raise SimulationError(f"{path} holds no wire load")
    return loads


def load(net, node=None, ground="0", table=None):
    """The drawn load of net as one instance on node (net itself unless the bench names it otherwise)."""
    table = figures() if table is None else table
    if net not in table:
        raise SimulationError(f"no drawn wire load for {net}")
    node = node or net
    return f"xw{node} {node} {ground} cparasitic c={table[net] * 1e15:.2f}f"


def loads(*nets, ground="0"):
    """Lines of load for each of nets, each a net name or a (net, node) pair."""
    table = figures()
    lines = []
    for item in nets:
        net, node = (item, None) if isinstance(item, str) else item
        lines.append(load(net, node, ground, table))
    return "\n".join(lines)
