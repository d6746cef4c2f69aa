#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# startup_plot.py  waveforms of the slowest start-up with offset
# -----------------------------------------------------------------------------
"""Run top_start at one corner, rerun its slowest case with the start-up and
amplifier nodes saved, and write doc/startup_slowest.png."""
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/ankor.sim.top_start/spec/top_start"
NODES = [("v(vref)", "VREF"), ("v(xtop.vbg)", "VBG"), ("v(xtop.start)", "START"),
         ("v(xtop.xamp.diode)", "DIODE"), ("v(vdd)", "VDD")]


def slowest(corner):
    subprocess.run(["signoff", "sim", "signoff/ankor.toml", "top_start", "--corner", corner],
                   cwd=ROOT, check=True, capture_output=True)
    times = {}
    for folder in RUNS.glob(f"{corner}_*"):
        found = re.search(r"(?m)^t_settle_us = (\S+)$", (folder / "run.log").read_text())
        if found is None:
            raise SystemExit(f"startup_plot.py: {folder.name} printed no settling time")
        times[folder] = float(found.group(1))
    return max(times.items(), key=lambda item: item[1])


def waveforms(folder):
    deck = (folder / "run.sp").read_text()
    saved = " ".join(node for node, _ in NODES)
    control = (f".control\nset num_threads=1\nsave {saved}\ntran 50n 60u 0 200n uic\n"
               f"wrdata waves.dat {saved}\n.endc\n")
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc\n")
    (folder / "waves.sp").write_text(deck[:start] + control + deck[end:])
    subprocess.run(["ngspice", "-b", "waves.sp"], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "waves.dat")
    return data[:, 0], data[:, 1::2]


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_cold"
    folder, settle = slowest(corner)
    time, volts = waveforms(folder)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for column, (_, label) in enumerate(NODES):
        axes.plot(time * 1e6, volts[:, column], label=label)
    axes.axvline(settle, color="grey", linestyle=":", label=f"settled, {settle:.1f} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"Slowest start-up with offset: {folder.name}", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"top_start on commit {head.stdout.strip()}, {date.today().isoformat()}, "
                "drawn core extracted, records/startup_plot.py", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc/startup_slowest.png")
    print(f"doc/startup_slowest.png: {folder.name}, settled at {settle:.2f} us")


if __name__ == "__main__":
    main()
