#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# top_noise.py  output noise with the silent resistors counted
# -----------------------------------------------------------------------------
"""Usage: python3 bench/top_noise.py

Run by signoff as the command of bench top_noise, once a corner, in
$SIGNOFF_DIR. It runs bench/top_noise.sp on $SIGNOFF_NETLIST with a noise
pair across the body of every res_xhigh_po found in that netlist, lists the
counted resistors with their resistance in top_noise_counted.txt, and prints
the figures of `python3 -m ankor.post noise top_noise.raw`.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import measure, post, rawfile, silent  # noqa: E402
from runner import BenchError, Runner, counted_body, top_cells  # noqa: E402

DECK = ROOT / "bench/top_noise.sp"
LIBRARIES = [ROOT / "bench/gate_load.sp", ROOT / "bench/code_pins.sp"]
REFUSAL = "no working operating point"


def main():
    runner = Runner()
    cells = top_cells()
    simulated = [Path(runner.netlist).read_text(), *cells, *(path.read_text() for path in LIBRARIES)]
    resistors = silent.find("\n".join(simulated + counted_body(DECK, [])))

    title = f"top_noise  output noise with {len(resistors)} silent resistors counted, corner {runner.corner}"
    body = "\n".join(counted_body(DECK, resistors))
    printed = runner.run("top_noise", runner.deck("top_noise", {}, cells + silent.pair_lines(resistors),
                                                  body=body, title=title))
    if REFUSAL in printed:
        raise BenchError(f"the deck found {REFUSAL}, so no figures")
    silent.write_table(runner.folder / "top_noise_counted.txt", silent.read_points(printed, resistors))
    post.noise(runner.folder / "top_noise.raw")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, silent.SilentError, measure.MeasureError, rawfile.RawFileError, OSError,
            subprocess.TimeoutExpired) as error:
        raise SystemExit(f"top_noise bench: {error}")
