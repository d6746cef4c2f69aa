#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_cases.py  writes the raw-file test cases
# -----------------------------------------------------------------------------
"""Writes the synthetic raw files in this folder; run from anywhere.

parabola_up.raw      binary, -40 to 125 C ascending, V = 1.2 - 1e-6 (T - 42.5)^2
parabola_down.raw    ASCII, the same curve in descending temperature
truncated.raw        parabola_up.raw cut in the middle of its data
garbled.raw          parabola_up.raw with its variable count garbled
tc_sweep.raw         the parabola as the top_tc bench writes it, start-up off
tc_startup_on.raw    the same with the start-up still on at 125 C
diode_temp.raw       written by ngspice itself from diode_temp.sp (run with --ngspice)
model_garbled.json   a model parameter file cut short inside its PNP table
trim_sweep.txt       code and VREF as the trim benches write them, codes falling
trim_garbled.txt     the same with one line cut to a single field
noise_pairs.raw      integrated noise as top_noise writes it, with two counted resistors,
noise_pairs_tree.raw and the tree's resistance and the bench's list beside it
noise_pairs_counted.txt
"""
import json
import struct
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TEMPERATURES = [-40 + 5 * step for step in range(34)]


def curve(temperature):
    return 1.2 - 1e-6 * (temperature - 42.5) ** 2


def header(kind, points):
    return ("Title: synthetic parabola\nDate: none\nPlotname: DC transfer characteristic\nFlags: real\n"
            f"No. Variables: 2\nNo. Points: {points}\nVariables:\n\t0\ttemp-sweep\ttemp-sweep\n\t1\tv(vref)\tvoltage\n{kind}:\n")


def binary(temperatures):
    data = b"".join(struct.pack("<2d", temperature, curve(temperature)) for temperature in temperatures)
    return header("Binary", len(temperatures)).encode() + data


def ascii_text(temperatures):
    lines = [f" {index}\t{temperature:.15e}\n\t{curve(temperature):.15e}\n\n" for index, temperature in enumerate(temperatures)]
    return header("Values", len(temperatures)) + "".join(lines)


def sweep(start_up):
    """Constants plot with temperature, vref_v and vs_v, as top_tc writes it."""
    points = len(TEMPERATURES)
    text = ("Title: synthetic top_tc sweep\nDate: none\nPlotname: Constant values\nFlags: real\n"
            f"No. Variables: 3\nNo. Points: {points}\nVariables:\n\t0\ttemperature\tnotype\n"
            "\t1\tvref_v\tnotype\n\t2\tvs_v\tnotype\nBinary:\n").encode()
    return text + b"".join(struct.pack("<3d", temperature, curve(temperature), start_up(temperature))
                           for temperature in TEMPERATURES)


def garbled_parameters():
    """A parameter file as the model bench writes it, cut short."""
    table = {"corner": "tt", "temperature": 27.0,
             "pnp": {"temperatures": [-40.0, 27.0, 125.0], "log10_currents": [-7.0, -6.0, -5.0],
                     "vbe": [[0.80, 0.86, 0.92], [0.62, 0.68, 0.74], [0.38, 0.44, 0.50]]}}
    text = json.dumps(table, indent=1)
    return text[: text.index("0.68")]


def trim_sweep():
    """VREF = 1.2 V + 1.09 mV a code, from code 63 down to -64."""
    return "".join(f"{code:4d} {1.2 + 1.09e-3 * code:.9f}\n" for code in range(63, -65, -1))


# Integrated noise in volts: amplifier 3 uV, one tree switch 1 uV, a bias MOS
# 2 uV, and the pairs of a bias and a start-up resistor 1.5 and 0.5 uV
NOISE_PAIRS = {
    "v(onoise_total)":                                                      16.5 ** 0.5 * 1e-6,
    "v(onoise_total.m.xtop.xloop.xamp.xpp.msky130_fd_pr__pfet_g5v0d10v5)":  3e-6,
    "v(onoise_total.m.xtop.xloop.xtree.xs0_64.msky130_fd_pr__nfet_05v0_nvt)": 1e-6,
    "v(onoise_total.m.xtop.xloop.xbias.xsense.msky130_fd_pr__nfet_g5v0d10v5)": 2e-6,
    "v(onoise_total_rcount.xtop.xloop.xbias.xref1)":                        1.5e-6,
    "v(onoise_total_rcount.xtop.xloop.xbias.xref1_thermal)":                1.5e-6,
    "v(onoise_total_rcount.xtop.xloop.xstartup.xfeed1)":                    0.5e-6,
    "v(onoise_total_rcount.xtop.xloop.xstartup.xfeed1_thermal)":            0.5e-6,
}
# Tree resistance whose thermal noise over 10 Hz to 100 kHz at 27 C is 1 uV
TREE_OHM = 1e-12 / (4 * 1.380649e-23 * 300.15 * (100e3 - 10))


def constants(title, plotname, vectors):
    """One-point ASCII plot of the given vectors."""
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(vectors)]
    lines += ["Values:", f" 0\t{list(vectors.values())[0]:.15e}"]
    lines += [f"\t{value:.15e}" for value in list(vectors.values())[1:]]
    return "\n".join(lines) + "\n\n"


def main():
    whole = binary(TEMPERATURES)
    (HERE / "parabola_up.raw").write_bytes(whole)
    (HERE / "parabola_down.raw").write_text(ascii_text(TEMPERATURES[::-1]))
    (HERE / "truncated.raw").write_bytes(whole[: len(whole) - 200])
    (HERE / "garbled.raw").write_bytes(whole.replace(b"No. Variables: 2", b"No. Variables: two"))
    (HERE / "tc_sweep.raw").write_bytes(sweep(lambda temperature: 0.016))
    (HERE / "tc_startup_on.raw").write_bytes(sweep(lambda temperature: 0.016 if temperature < 125 else 0.4))
    (HERE / "model_garbled.json").write_text(garbled_parameters())
    (HERE / "trim_sweep.txt").write_text(trim_sweep())
    (HERE / "trim_garbled.txt").write_text(trim_sweep().replace("  20 1.221800000", "  20"))
    (HERE / "noise_pairs.raw").write_text(constants("synthetic top_noise", "Integrated Noise", NOISE_PAIRS))
    (HERE / "noise_pairs_tree.raw").write_text(constants("synthetic tree", "Constant values", {"tree_ohm": TREE_OHM}))
    (HERE / "noise_pairs_counted.txt").write_text("xtop.xloop.xbias.xref1 99475.8\nxtop.xloop.xstartup.xfeed1 498880\n")
    if "--ngspice" in sys.argv:
        subprocess.run(["ngspice", "-b", "diode_temp.sp"], cwd=HERE, check=True, capture_output=True)


if __name__ == "__main__":
    main()
