#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# noise_pair.py  noise pair on a lone res_xhigh_po
# -----------------------------------------------------------------------------
"""Usage: python3 bench/noise_pair.py

Run by signoff as the command of bench noise_pair, once a corner, in
$SIGNOFF_DIR. It runs bench/noise_pair.sp twice, as it is and with the
pairs that bench/top_noise.py places, and prints both output densities
against 4kTR of the resistor's own V/I.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import silent  # noqa: E402
from runner import BenchError, Runner, counted_body  # noqa: E402

DECK = ROOT / "bench/noise_pair.sp"
BOLTZMANN = 1.380649e-23


def run(runner, resistors, tag):
    """Resistance, voltage and output density of one run."""
    title = f"noise_pair  lone res_xhigh_po, {len(resistors)} pairs, corner {runner.corner}"
    text = "\n".join([title, runner.header, *silent.pair_lines(resistors), *counted_body(DECK, resistors), ".end", ""])
    printed = runner.run(tag, text)
    return (*(printed_value(printed, name) for name in ("lone_ohm", "lone_v", "density")), printed)


def printed_value(printed, name):
    """The value of one vector that the deck prints, at full precision."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", printed)
    if len(found) != 1:
        raise BenchError(f"the run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"unreadable {name}: {found[0]}") from None


def main():
    runner = Runner()
    resistors = silent.find("\n".join(counted_body(DECK, [])))
    if len(resistors) != 1:
        raise BenchError(f"{DECK.name} holds {len(resistors)} silent resistors, not one")

    ohms, volts, silent_density, _ = run(runner, [], "noise_pair_plain")
    _, counted_volts, counted_density, printed = run(runner, resistors, "noise_pair_counted")
    body = silent.read_points(printed, resistors)[resistors[0].path]
    expected = math.sqrt(4 * BOLTZMANN * (runner.temperature + 273.15) * ohms)

    print(f"pair_lone_kohm = {ohms / 1e3:.4f}")
    print(f"pair_body_kohm = {body / 1e3:.4f}")
    print(f"pair_op_shift_uv = {(counted_volts - volts) * 1e6:.3g}")
    print(f"pair_silent_ratio = {silent_density / expected:.5f}")
    print(f"pair_counted_ratio = {counted_density / expected:.5f}")
    print(f"pair_error_pct = {(counted_density / expected - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, silent.SilentError, OSError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"noise_pair bench: {error}")
