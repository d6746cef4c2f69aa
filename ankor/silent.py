# -----------------------------------------------------------------------------
# silent.py  noise pairs for resistors silent in .noise
# -----------------------------------------------------------------------------
"""Noise pairs across the kit resistors whose body is silent in .noise.

In the kit's combined models, res_xhigh_po holds its body as a behavioural
resistor, which ngspice turns into a B source with no noise. A noiseless -R
and a noisy +R in parallel across the body, placed at the top level on its
hierarchical nodes, carry no net current, so the operating point and every
transfer function stay as they were, and they add the body's 4kT/R. R is
the body's V/I at the operating point, set by alter before the analysis.
"""
import math
import re
from dataclasses import dataclass


class SilentError(ValueError):
    """The netlist or the run cannot place or read a pair."""


# Kit devices with a silent body. A fixed-width device wraps the generic one
# as x0, whose body rbody runs from t1 to t2.
KIT = "sky130_fd_pr__"
GENERIC = "sky130_fd_pr__res_xhigh_po"
FIXED_WIDTH = re.compile(GENERIC + r"_\d+p\d+")
WRAPPER = "x0"
BODY = ("rbody", "t1", "t2")

# Names of the pair's elements, each followed by the resistor's path
COUNTED = "rcount."
CANCEL = "rcancel."
PLACEHOLDER_OHM = 1e6

# A pair is across its body when its voltage matches the body's
ACROSS_RELATIVE = 1e-6
ACROSS_ABSOLUTE_V = 1e-12


@dataclass(frozen=True)
class Resistor:
    path: str
    cell: str

    @property
    def body(self):
        """Hierarchical prefix of the body's nodes and B source."""
        return f"{self.path}.{WRAPPER}" if self.cell != GENERIC else self.path

    @property
    def nodes(self):
        return f"{self.body}.{BODY[1]}", f"{self.body}.{BODY[2]}"

    @property
    def source(self):
        return f"@b.{self.body}.b{BODY[0]}"


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined, comments and control blocks dropped, in lower case."""
    lines = []
    control = False
    for raw in text.lower().splitlines():
        stripped = raw.split("$", 1)[0].strip()
        if stripped.startswith(".control"):
            control = True
            continue
        if stripped.startswith(".endc"):
            control = False
            continue
        if control or not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SilentError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_cell(line):
    """(name, cell) of an X line; parameters and brace expressions are skipped."""
    line = re.sub(r"\{[^}]*\}", "{}", line)
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = [token for token in line.split() if "=" not in token and token != "params:"]
    if len(tokens) < 2:
        raise SilentError(f"cannot read the instance line '{line}'")
    return tokens[0], tokens[-1]


def hierarchy(text):
    """{subcircuit: [(instance, cell)]} and the top level's instances, from a netlist or deck."""
    cells, top, stack = {}, [], []
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise SilentError(f"a subcircuit has no name: '{line}'")
            stack.append(fields[1])
            cells.setdefault(fields[1], [])
        elif line.startswith(".ends"):
            if not stack:
                raise SilentError(".ends without .subckt")
            stack.pop()
        elif line.startswith("x"):
            (cells[stack[-1]] if stack else top).append(instance_cell(line))
    if stack:
        raise SilentError(f"subcircuit {stack[-1]} has no .ends")
    return cells, top


def find(text):
    """Every silent kit resistor below the top level, by hierarchical path.

    text is the deck without its title and kit models. Every cell that it
    does not define must be a kit device, so a cell left out fails here
    rather than hiding its resistors.
    """
    cells, top = hierarchy(text)
    found = []

    def walk(instances, prefix, depth):
        if depth > 50:
            raise SilentError(f"the hierarchy at {prefix} nests too deep")
        for name, cell in instances:
            path = prefix + name
            if cell in cells:
                walk(cells[cell], path + ".", depth + 1)
            elif cell == GENERIC or FIXED_WIDTH.fullmatch(cell):
                found.append(Resistor(path, cell))
            elif cell.startswith(GENERIC):
                raise SilentError(f"{path} is a {cell}, whose body is not known here")
            elif not cell.startswith(KIT):
                raise SilentError(f"{path} is a {cell}, which the netlist does not define")

    walk(top, "", 0)
    return found


# -----------------------------------------------------------------------------
# Deck lines
# -----------------------------------------------------------------------------
def pair_lines(resistors):
    """The pairs, at a placeholder value that alter_lines replaces."""
    lines = []
    for resistor in resistors:
        first, second = resistor.nodes
        lines.append(f"{COUNTED}{resistor.path} {first} {second} {PLACEHOLDER_OHM:g}")
        lines.append(f"{CANCEL}{resistor.path} {first} {second} {-PLACEHOLDER_OHM:g} noisy=0")
    return lines


def alter_lines(resistors):
    """Control lines, after an operating point: read each body, echo it and set its pair."""
    lines = []
    for index, resistor in enumerate(resistors):
        counted, cancel = f"@{COUNTED}{resistor.path}", f"@{CANCEL}{resistor.path}"
        lines += [f"let body_v = {resistor.source}[v]",
                  f"let body_ohm = body_v / {resistor.source}[i]",
                  f"let pair_gap = abs({counted}[i] * {counted}[resistance] - body_v)",
                  f'echo "counted_point {index} $&body_ohm $&body_v $&pair_gap"',
                  f"alter {counted}[resistance] = body_ohm",
                  "let body_ohm = -body_ohm",
                  f"alter {cancel}[resistance] = body_ohm"]
    return lines


def read_points(printed, resistors):
    """{path: ohms} from the echoed points, each pair checked to sit across its body."""
    points = {}
    for line in printed.splitlines():
        fields = line.split()
        if not fields or fields[0] != "counted_point":
            continue
        try:
            index, ohms, body_v, gap = int(fields[1]), *map(float, fields[2:5])
        except (ValueError, TypeError, IndexError):
            raise SilentError(f"unreadable counted_point line: {line.strip()}") from None
        if len(fields) != 5 or not 0 <= index < len(resistors) or index in points:
            raise SilentError(f"unexpected counted_point line: {line.strip()}")
        path = resistors[index].path
        if not math.isfinite(ohms) or ohms <= 0:
            raise SilentError(f"the body of {path} reads {ohms:g} Ohm")
        if not gap <= ACROSS_RELATIVE * abs(body_v) + ACROSS_ABSOLUTE_V:
            raise SilentError(f"the pair of {path} is not across its body ({gap:g} V apart)")
        points[index] = ohms
    if len(points) != len(resistors):
        raise SilentError(f"the run read {len(points)} of {len(resistors)} silent resistors")
    return {resistors[index].path: ohms for index, ohms in sorted(points.items())}


def write_table(path, ohms):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in ohms.items()))


def read_table(path):
    """{path: ohms} as write_table writes it."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SilentError(f"cannot read {path}: {error.strerror}") from None
    table = {}
    for line in text.splitlines():
        fields = line.split()
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise SilentError(f"{path.name}: unreadable line '{line}'") from None
        if len(fields) != 2 or not math.isfinite(value) or value <= 0 or name in table:
            raise SilentError(f"{path.name}: bad line '{line}'")
        table[name] = value
    return table
