#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# resistors.py  writes the core resistor netlists rnet.sp and divider.sp
# -----------------------------------------------------------------------------
"""Write ip/rnet.sp and ip/divider.sp from one res_high_po unit.

Both netlists list their instances in the order they are placed in the row,
from left to right, so the layout and the netlist can be compared by eye.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
DEVICE = "sky130_fd_pr__res_high_po_1p41"
RULE = "* " + "-" * 75

# unit and trim segments (um)
UNIT_LENGTH = 46
TRIM_LENGTH = 9.85

# unit counts
CORE_UNITS = 20
PTAT_UNITS = 2
CORE_DUMMIES = 2
TOP_UNITS = 1
BOTTOM_UNITS = 12

# scale resistors Rp, one from A and one from B to VSS
SCALE_DEVICE = "sky130_fd_pr__res_high_po_0p35"
SCALE_LENGTH = 210
SCALE_UNITS = 20
SCALE_DUMMIES = 2


def line(name, first, second, length, device=DEVICE):
    return f"{name:<10} {first:<6} {second:<6} VSS {device} l={length:g}"


def chain(pieces, top, bottom, prefix):
    """Connect the pieces of one resistor in series, in placement order."""
    nodes = [top] + [f"{prefix}{index}" for index in range(1, len(pieces))] + [bottom]
    return {piece: (nodes[index], nodes[index + 1]) for index, piece in enumerate(pieces)}


def rnet_row():
    """Equal units in one run, R3 at its centre; each trim split between the two ends."""
    left = [("r1" if index % 2 == 0 else "r2") for index in range(CORE_UNITS)]
    right = list(reversed(left))
    dummies = ["dummy"] * CORE_DUMMIES
    units = dummies + left + ["r3"] * PTAT_UNITS + right + dummies
    return ["trimdummy", "r1trim", "r2trim"] + units + ["r2trim", "r1trim", "trimdummy"]


def scale_row():
    """Rp of A and of B interleaved ABBA, dummies at both ends."""
    pattern = ["pa", "pb", "pb", "pa"]
    units = [pattern[index % 4] for index in range(2 * SCALE_UNITS)]
    dummies = ["scaledummy"] * SCALE_DUMMIES
    return dummies + units + dummies


def named(row):
    counts = {}
    result = []
    for role in row:
        counts[role] = counts.get(role, 0) + 1
        result.append((role, f"x{role}_{counts[role]}"))
    return result


def rnet():
    main = named(rnet_row())
    scale = named(scale_row())

    def pieces(resistor):
        return [name for role, name in main if role in (resistor, resistor + "trim")]

    links = {}
    links.update(chain(pieces("r1"), "VBG", "A", "n1_"))
    links.update(chain(pieces("r2"), "VBG", "B", "n2_"))
    links.update(chain(pieces("r3"), "B", "EB", "n3_"))
    links.update(chain([name for role, name in scale if role == "pa"], "A", "VSS", "npa_"))
    links.update(chain([name for role, name in scale if role == "pb"], "B", "VSS", "npb_"))

    text = [
        RULE,
        "* rnet.sp  Kuijk core resistors R1, R2, R3 and the scale pair Rp",
        RULE,
        "* Written by resistors.py, which holds the counts and the row order.",
        ".subckt rnet VBG A B EB VSS",
        "",
        f"* Unit l={UNIT_LENGTH} (10.86 kOhm at 27 C)",
        f"* R1 and R2 are {CORE_UNITS} units and two l={TRIM_LENGTH:g} trim segments each, R3 is {PTAT_UNITS} units.",
        "* The trims set R1/R3 for the flattest VREF over temperature.",
        "* Main row, left to right",
    ]
    for role, name in main:
        length = TRIM_LENGTH if "trim" in role else UNIT_LENGTH
        first, second = ("VSS", "VSS") if "dummy" in role else links[name]
        text.append(line(name, first, second, length))
    text += [
        "",
        f"* Rp from A and from B to VSS, {SCALE_UNITS} units of l={SCALE_LENGTH:g} each.",
        "* R1/Rp scales VBG to about 1.30 V, so the trim string can reach 1.200 V",
        "* from any die in the untrimmed window. Rp is res_high_po like R1, because",
        "* the ratio must not move with temperature.",
        "* Scale row, left to right",
    ]
    for role, name in scale:
        first, second = ("VSS", "VSS") if "dummy" in role else links[name]
        text.append(line(name, first, second, SCALE_LENGTH, SCALE_DEVICE))
    text += ["", ".ends rnet"]
    return "\n".join(text) + "\n"


def divider():
    row = ["dummy"] + ["ra"] * TOP_UNITS + ["rb"] * BOTTOM_UNITS + ["dummy"]
    counts = {}
    named = []
    for role in row:
        counts[role] = counts.get(role, 0) + 1
        named.append((role, f"x{role}_{counts[role]}"))

    links = {}
    links.update(chain([name for role, name in named if role == "ra"], "VBG", "VREF", "na_"))
    links.update(chain([name for role, name in named if role == "rb"], "VREF", "VSS", "nb_"))

    text = [
        RULE,
        "* divider.sp  VREF tap on the bandgap voltage",
        RULE,
        "* Written by resistors.py, which holds the counts and the row order.",
        ".subckt divider VBG VREF VSS",
        "",
        f"* Unit l={UNIT_LENGTH} as in rnet",
        f"* Ra is {TOP_UNITS} unit and Rb {BOTTOM_UNITS} units, so VREF is "
        f"{BOTTOM_UNITS}/{TOP_UNITS + BOTTOM_UNITS} of VBG (1.2000 V at tt, 27 C).",
        "* Row order left to right",
    ]
    for role, name in named:
        first, second = ("VSS", "VSS") if role == "dummy" else links[name]
        text.append(line(name, first, second, UNIT_LENGTH))
    text += ["", ".ends divider"]
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    (HERE / "rnet.sp").write_text(rnet())
    (HERE / "divider.sp").write_text(divider())
