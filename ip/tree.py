#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# tree.py  writes tree.sp, the trim string's switch tree
# -----------------------------------------------------------------------------
"""Write ip/tree.sp, a binary tree of NMOS switches from 128 taps to VREF.

Level n takes bit n of the tap index, with Sn closing the odd branch and SBn
the even one.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
RULE = "* " + "-" * 75

# switch (um)
DEVICE = "sky130_fd_pr__nfet_05v0_nvt"
WIDTH = 4
LENGTH = 1

# tree
LEVELS = 7
TAPS = 2 ** LEVELS


def node(level, index):
    """Node at the input of a level, the taps at level 0 and VREF after the last."""
    if level == 0:
        return f"T{index}"
    if level == LEVELS:
        return "VREF"
    return f"L{level}_{index}"


def switch(level, index, odd):
    drain = node(level, 2 * index + odd)
    gate = f"S{level}" if odd else f"SB{level}"
    source = node(level + 1, index)
    area = WIDTH / 2
    name = f"xs{level}_{2 * index + odd}"
    return (f"{name:<10} {drain:<6} {gate:<4} {source:<6} VSS {DEVICE} "
            f"w={WIDTH} l={LENGTH} ad={area:g} as={area:g} pd={2 * WIDTH + 1:g} ps={2 * WIDTH + 1:g}")


def tree():
    taps = [node(0, index) for index in range(TAPS)]
    selects = [f"S{level}" for level in range(LEVELS)] + [f"SB{level}" for level in range(LEVELS)]
    ports = taps + selects + ["VREF", "VSS"]
    header = [".subckt tree " + " ".join(ports[:16])]
    header += ["+ " + " ".join(ports[start:start + 16]) for start in range(16, len(ports), 16)]

    text = [
        RULE,
        "* tree.sp  switch tree from the trim string's taps to VREF",
        RULE,
        "* Written by tree.py.",
        *header,
        "",
        f"* {2 * (TAPS - 1)} native NMOS switches, w={WIDTH} l={LENGTH}, body at VSS",
        "* NMOS, because a PMOS passing 1.26 V from VSS is nearly off when cold.",
        "* The gates swing to VH, about 2.0 V, which does not follow VDD. At that",
        "* level w=4 keeps the seven in series at 23 kOhm at tt and 29 kOhm at",
        "* ff_hot. Native rather than nfet_g5v0d10v5, because its junctions leak",
        "* far less when hot. The tree moves VREF by 0.13 mV at",
        "* ff_hot, where a g5v0d10v5 tree of w=4 l=0.5 moved it by 0.73 mV. With",
        "* no drain current neither device's channel noise is 4kTR in .noise, so",
        "* a noise bench counts the tree as its on-resistance from the operating",
        "* point.",
    ]
    for level in range(LEVELS):
        text += ["", f"* Level {level}, S{level} and SB{level}"]
        for index in range(TAPS >> (level + 1)):
            text.append(switch(level, index, 0))
            text.append(switch(level, index, 1))
    text += ["", ".ends tree"]
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    (HERE / "tree.sp").write_text(tree())
