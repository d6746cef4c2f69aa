#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim.py  trim search bench: code at 27 C, then the curve
# -----------------------------------------------------------------------------
"""Usage: python3 bench/trim.py

Run by signoff as the command of bench trim, once a corner and sample, in
$SIGNOFF_DIR. A tester's trim: the whole reference is swept through every
code at 27 C, the code nearest the trim target is kept, and the trimmed
reference is powered up at each temperature from -40 to 125 C.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import rawfile, trim  # noqa: E402
from runner import BenchError, Runner, code_sweep, top_cells  # noqa: E402

TRIM_CELSIUS = 27.0
NOMINAL_V = 1.2
STARTUP_OFF_V = 0.1

# The sweep and the curve are two runs of one sample; at 27 C they must
# agree far inside a step, or they did not draw the same mismatch.
SAME_SAMPLE_V = 50e-6


def target():
    path = ROOT / "ankor/trim_target.json"
    try:
        value = float(json.loads(path.read_text())["target_v"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no trim target in {path.name}: {error}") from None
    if not 1.19 < value < 1.21:
        raise BenchError(f"the trim target {value} V lies far from 1.2 V")
    return value


def curve(runner, code):
    body = (ROOT / "bench/trim_curve.sp").read_text()
    runner.run("curve", runner.deck("curve", {"code": code}, top_cells(), body=body))
    try:
        plot = rawfile.last_plot(runner.folder / "trim_curve.raw")
        temperatures, volts, starts = (plot[name].real for name in ("temperature", "vref_v", "vs_v"))
    except rawfile.RawFileError as error:
        raise BenchError(f"the trimmed curve: {error}") from None
    for celsius, start in zip(temperatures, starts):
        if start > STARTUP_OFF_V:
            raise BenchError(f"the trimmed reference kept its start-up on at {celsius:g} C")
    return temperatures, volts


def main():
    runner = Runner()
    aim = target()

    measured = code_sweep(runner, celsius=TRIM_CELSIUS)
    if measured.codes.size != trim.TAPS:
        raise BenchError(f"the code sweep gave {measured.codes.size} codes, not {trim.TAPS}")
    code = trim.nearest_code(measured, aim)

    temperatures, volts = curve(runner, code)
    at_trim = volts[np.argmin(np.abs(temperatures - TRIM_CELSIUS))]
    if abs(at_trim - measured.at(code)) > SAME_SAMPLE_V:
        raise BenchError(f"the curve gives {at_trim:.6f} V at {TRIM_CELSIUS:g} C against the sweep's "
                         f"{measured.at(code):.6f} V, so the two runs are not one sample")

    error = volts - NOMINAL_V
    worst = int(np.argmax(np.abs(error)))
    print(f"trim_target_v = {aim:.6f}")
    print(f"untrimmed_v = {measured.at(0):.6f}")
    print(f"trim_code = {code}")
    print(f"trimmed_27_v = {measured.at(code):.6f}")
    print(f"trimmed_low_v = {volts.min():.6f}")
    print(f"trimmed_high_v = {volts.max():.6f}")
    print(f"trimmed_worst_celsius = {temperatures[worst]:g}")
    print(f"trimmed_error_mv = {abs(error[worst]) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        raise SystemExit(f"trim bench: {error}")
