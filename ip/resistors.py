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

# unit and trim segment (um)
UNIT_LENGTH = 46
TRIM_LENGTH = 20

# unit counts
CORE_UNITS = 19
PTAT_UNITS = 2
CORE_DUMMIES = 2
TOP_UNITS = 1
BOTTOM_UNITS = 36


def line(name, first, second, length):
    return f"{name:<8} {first:<6} {second:<6} VSS {DEVICE} l={length}"


def chain(pieces, top, bottom, prefix):
    """Connect the pieces of one resistor in series, in placement order."""
    nodes = [top] + [f"{prefix}{index}" for index in range(1, len(pieces))] + [bottom]
    return {piece: (nodes[index], nodes[index + 1]) for index, piece in enumerate(pieces)}


def rnet_row():
    """R1 and R2 alternate on each half, R3 sits at the centre between the trim segments."""
    left = [("r1" if index % 2 == 0 else "r2") for index in range(CORE_UNITS)]
    right = [("r2" if name == "r1" else "r1") for name in reversed(left)]
    dummies = ["dummy"] * CORE_DUMMIES
    return dummies + left + ["r2trim"] + ["r3"] * PTAT_UNITS + ["r1trim"] + right + dummies


def rnet():
    row = rnet_row()
    counts = {}
    named = []
    for role in row:
        counts[role] = counts.get(role, 0) + 1
        named.append((role, f"x{role}_{counts[role]}" if "trim" not in role else f"x{role}"))

    def pieces(resistor):
        return [name for role, name in named if role in (resistor, resistor + "trim")]

    links = {}
    links.update(chain(pieces("r1"), "VBG", "A", "n1_"))
    links.update(chain(pieces("r2"), "VBG", "B", "n2_"))
    links.update(chain(pieces("r3"), "B", "EB", "n3_"))

    text = [
        RULE,
        "* rnet.sp  Kuijk core resistors R1, R2 and R3",
        RULE,
        "* Written by resistors.py, which holds the counts and the row order.",
        ".subckt rnet VBG A B EB VSS",
        "",
        f"* Unit l={UNIT_LENGTH} (10.87 kOhm at 27 C)",
        f"* R1 and R2 are {CORE_UNITS} units and one l={TRIM_LENGTH} trim segment each, R3 is {PTAT_UNITS} units.",
        "* The trim sets K = R1/R3 = 9.725 at 27 C, the flattest VREF over temperature.",
        "* Row order left to right",
    ]
    for role, name in named:
        if role == "dummy":
            text.append(line(name, "VSS", "VSS", UNIT_LENGTH))
        else:
            first, second = links[name]
            text.append(line(name, first, second, TRIM_LENGTH if "trim" in role else UNIT_LENGTH))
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
