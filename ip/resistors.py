#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# resistors.py  writes the resistor netlists rnet.sp and string.sp
# -----------------------------------------------------------------------------
"""Write ip/rnet.sp and ip/string.sp from res_high_po units.

Every netlist lists its instances in the order they are placed in the row,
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

# scale resistors Rp, one from A and one from B to VSS
SCALE_DEVICE = "sky130_fd_pr__res_high_po_0p35"
SCALE_LENGTH = 202
SCALE_UNITS = 20
SCALE_DUMMIES = 2

# trim string: fine units between taps, long units above and below (um)
FINE_DEVICE = "sky130_fd_pr__res_high_po_5p73"
FINE_LENGTH = 8.31
FINE_UNITS = 127
FINE_DUMMIES = 1
STRING_BOTTOM_UNITS = 52
STRING_TOP_UNITS = 1
STRING_TOP_SEGMENT_LENGTH = 20
STRING_DUMMIES = 1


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


def string_line(name, upper, lower, device, length):
    return f"{name:<12} {upper:<6} {lower:<6} VSS {device} l={length}"


def string():
    """Long units below T0, the fine run from T0 to T127, then the long units to VBG."""
    taps = [f"T{index}" for index in range(FINE_UNITS + 1)]
    bottom_nodes = ["VSS"] + [f"nb_{index}" for index in range(1, STRING_BOTTOM_UNITS)] + [taps[0]]
    top_nodes = [taps[-1]] + [f"nt_{index}" for index in range(1, STRING_TOP_UNITS + 1)] + ["VBG"]
    rows = []
    dummy = 0

    def dummies(device, length, count):
        nonlocal dummy
        for _ in range(count):
            dummy += 1
            rows.append(string_line(f"xdummy_{dummy}", "VSS", "VSS", device, length))

    # bottom run
    dummies(DEVICE, UNIT_LENGTH, STRING_DUMMIES)
    for index in range(STRING_BOTTOM_UNITS):
        rows.append(string_line(f"xbottom_{index + 1}", bottom_nodes[index + 1], bottom_nodes[index],
                                DEVICE, UNIT_LENGTH))
    dummies(DEVICE, UNIT_LENGTH, STRING_DUMMIES)

    # fine run
    dummies(FINE_DEVICE, FINE_LENGTH, FINE_DUMMIES)
    for index in range(FINE_UNITS):
        rows.append(string_line(f"xfine_{index + 1}", taps[index + 1], taps[index], FINE_DEVICE, FINE_LENGTH))
    dummies(FINE_DEVICE, FINE_LENGTH, FINE_DUMMIES)

    # top run, the segment beside a dummy of its own length
    dummies(DEVICE, UNIT_LENGTH, STRING_DUMMIES)
    for index in range(STRING_TOP_UNITS):
        rows.append(string_line(f"xtop_{index + 1}", top_nodes[index + 1], top_nodes[index], DEVICE, UNIT_LENGTH))
    rows.append(string_line("xtopsegment", top_nodes[-1], top_nodes[-2], DEVICE, STRING_TOP_SEGMENT_LENGTH))
    dummies(DEVICE, STRING_TOP_SEGMENT_LENGTH, STRING_DUMMIES)

    ports = ["VBG"] + taps + ["VSS"]
    header = [".subckt string " + " ".join(ports[:9])]
    header += ["+ " + " ".join(ports[start:start + 16]) for start in range(9, len(ports), 16)]

    text = [
        RULE,
        "* string.sp  trim string, 128 taps from VBG to VSS",
        RULE,
        "* Written by resistors.py, which holds the counts and the row order.",
        *header,
        "",
        f"* Fine unit res_high_po_5p73 l={FINE_LENGTH} (543 Ohm at 27 C, a step of 1.087 mV at VBG = 1.300 V)",
        f"* Below T0 {STRING_BOTTOM_UNITS} units of l={UNIT_LENGTH}, above T127 {STRING_TOP_UNITS} unit and one "
        f"segment of l={STRING_TOP_SEGMENT_LENGTH}.",
        "* T64 is 0.9231 of VBG and T127 0.9758, about 2 uA in all.",
        "* A fine unit is 11 % head, which has no temperature coefficient, so the",
        "* taps drift against the long units by about 0.3 mV over temperature.",
        "* Row order left to right, from the VSS end",
        *rows,
        "",
        ".ends string",
    ]
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    (HERE / "rnet.sp").write_text(rnet())
    (HERE / "string.sp").write_text(string())
