import re
from dataclasses import dataclass, field
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
NODES = ("in", "n1", "n2", "out")
SIDES = {"inp": ("in", "p"), "inn": ("in", "n"), "n1p": ("n1", "p"), "n1n": ("n1", "n"),
         "n2p": ("n2", "p"), "n2n": ("n2", "n"), "outp": ("out", "p"), "outn": ("out", "n")}
GROUND = {"vss", "vdd", "0"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class LadderError(Exception):
    pass


@dataclass
class Ladder:
    mims: list = field(default_factory=list)        # (name, net a, net b)
    capacitors: list = field(default_factory=list)  # (name, net a, net b, farads)
    cells: list = field(default_factory=list)       # (name, ina node, inb node, out node)
    amplifiers: list = field(default_factory=list)  # (name, sensed node)
    trims: set = field(default_factory=set)         # nets that carry both trim gates of a cell


def _farads(text):
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise LadderError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def _pair(positive, negative, where):
    """Ladder node of a differential pin pair; the order of the two sides does not matter."""
    try:
        (node_a, side_a), (node_b, side_b) = SIDES[positive], SIDES[negative]
    except KeyError:
        raise LadderError(f"{where}: {positive} {negative} is not a ladder node pair")
    if node_a != node_b or side_a == side_b:
        raise LadderError(f"{where}: {positive} {negative} is not one node's two sides")
    return node_a


def parse(path):
    """Capacitors, transconductors and CMFB amplifiers of the ladder subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LadderError(str(error))
    match = re.search(r"^\.subckt\s+ladder\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise LadderError(f"{path}: no ladder subcircuit")

    ladder = Ladder()
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("x") and MIM in words:
            ladder.mims.append((name, words[1].lower(), words[2].lower()))
        elif name.startswith("x") and words[-1] == "gm_cell":
            if len(words) != 18:
                raise LadderError(f"{name}: {len(words) - 2} gm_cell pins, 16 expected")
            pins = [word.lower() for word in words[1:7]]
            ladder.cells.append((name, _pair(*pins[0:2], name), _pair(*pins[2:4], name),
                                 _pair(*pins[4:6], name)))
            if words[9].lower() == words[10].lower():
                ladder.trims.add(words[9].lower())
        elif name.startswith("x") and words[-1] == "cmfb_amp":
            ladder.amplifiers.append((name, _pair(words[1].lower(), words[2].lower(), name)))
        elif name.startswith("c"):
            if len(words) != 4:
                raise LadderError(f"{name}: {line.strip()!r} is not 'name a b value'")
            ladder.capacitors.append((name, words[1].lower(), words[2].lower(), _farads(words[3])))
        elif not name.startswith("."):
            raise LadderError(f"{name}: an element the model does not know")
    if len(ladder.cells) != 4 or not ladder.mims:
        raise LadderError(f"{path}: {len(ladder.cells)} cells and {len(ladder.mims)} MIMs")
    return ladder


def _add(matrix, a, b, farads, where, quiet):
    """One capacitor in differential-mode quantities: the voltage is the difference of the two
    sides and the current half the difference of their currents."""
    side_a, side_b = SIDES.get(a), SIDES.get(b)
    if side_a is None and a not in quiet or side_b is None and b not in quiet:
        if side_a or side_b:
            raise LadderError(f"{where}: {a} {b} joins a ladder node to an inner net")
        return
    if side_a is None and side_b is None:
        return
    if side_a is None or side_b is None:
        node = (side_a or side_b)[0]
        matrix[node, node] = matrix.get((node, node), 0.0) + farads / 4
    elif side_a[0] == side_b[0]:
        if side_a[1] == side_b[1]:
            raise LadderError(f"{where}: both plates on {a}")
        matrix[side_a[0], side_a[0]] = matrix.get((side_a[0], side_a[0]), 0.0) + farads
    elif side_a[1] == side_b[1]:
        key = tuple(sorted((side_a[0], side_b[0])))
        matrix[key] = matrix.get(key, 0.0) + farads / 4
    else:
        raise LadderError(f"{where}: {a} {b} couples opposite sides of two nodes")


def capacitances(ladder, mim_farads):
    """Passive capacitances: {(node, node): self} and {(node_a, node_b): coupling}.

    A capacitor across a node's two sides counts whole. One from a side to ground,
    or between like sides of two nodes, counts a quarter, because its twin on the
    other side carries the other half of the differential current. A net that
    carries both trim gates of a cell moves with the common mode only, so it is
    ground to the differential mode."""
    matrix, quiet = {}, GROUND | ladder.trims
    for name, a, b in ladder.mims:
        if name not in mim_farads:
            raise LadderError(f"{name}: no value")
        _add(matrix, a, b, mim_farads[name], name, quiet)
    for name, a, b, farads in ladder.capacitors:
        _add(matrix, a, b, farads, name, quiet)
    return matrix


def loads(ladder):
    """How many cell outputs, pair inputs and amplifier inputs sit on each node."""
    count = {node: {"outputs": 0, "inputs": 0, "amplifiers": 0} for node in NODES}
    for _, ina, inb, out in ladder.cells:
        count[ina]["inputs"] += 1
        count[inb]["inputs"] += 1
        count[out]["outputs"] += 1
    for _, node in ladder.amplifiers:
        count[node]["amplifiers"] += 1
    return count
