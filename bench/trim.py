#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim.py  trim search bench: code at 27 C, then the curve
# -----------------------------------------------------------------------------
"""Usage: python3 bench/trim.py

Run by signoff as the command of bench trim, once a corner and sample, in
$SIGNOFF_DIR. A tester's trim at 27 C: the untrimmed VREF gives a first
guess of the code, a window of codes around it is read through the pins,
and the code nearest the trim target is kept. The trimmed reference is then
powered up at each temperature from -40 to 125 C.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import measure, post, rawfile, trim  # noqa: E402
from runner import BenchError, Runner, top_cells  # noqa: E402

TRIM_CELSIUS = 27.0
NOMINAL_V = 1.2
STARTUP_OFF_V = 0.1

# Search: a nominal step for the first guess, nine codes a window, each
# held 5 us after a 60 us power-up at the window's first code
STEP_V = 1.09e-3
HALF_WINDOW = 4
POWER_UP_S = 60e-6
HOLD_S = 5e-6
EDGE_S = 5e-9

# The window and the curve are runs of one sample, so at 27 C they must
# agree within a fifth of a step. Two samples differ by about 10 mV.
SAME_SAMPLE_V = 0.2e-3


def target():
    path = ROOT / "ankor/trim_target.json"
    try:
        value = float(json.loads(path.read_text())["target_v"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no trim target in {path.name}: {error}") from None
    if not 1.19 < value < 1.21:
        raise BenchError(f"the trim target {value} V lies far from 1.2 V")
    return value


def pin_sources(codes, level):
    """PWL sources on bit0 to bit6 that hold each code in turn."""
    changes = [POWER_UP_S + HOLD_S * index for index in range(len(codes) - 1)]
    lines = []
    for bit in range(trim.BITS):
        levels = [trim.pin_levels(code)[bit] * level for code in codes]
        points = [(0.0, levels[0])]
        for time, before, after in zip(changes, levels, levels[1:]):
            points += [(time, before), (time + EDGE_S, after)]
        lines.append(f"vbit{bit} bit{bit} 0 pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")")
    return lines, POWER_UP_S + HOLD_S * (len(codes) - 1)


def read_window(runner, codes):
    """VREF at each code of a window, read through the pins."""
    lines, stop = pin_sources(codes, runner.vddl)
    body = (ROOT / "bench/trim_window.sp").read_text()
    params = {"trim_temp": TRIM_CELSIUS, "stop_time": stop}
    runner.run("window", runner.deck("window", params, top_cells() + lines, body=body),
               tag=f"window_{codes[0]}_{codes[-1]}")
    try:
        return post.code_sweep(runner.folder / "trim_window.raw")
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise BenchError(f"the window of codes: {error}") from None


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

    untrimmed = read_window(runner, [0]).at(0)
    guess = trim.predicted_code(untrimmed, aim, STEP_V)
    code, measured = trim.search(lambda codes: read_window(runner, codes), aim, guess, HALF_WINDOW)

    temperatures, volts = curve(runner, code)
    at_trim = volts[np.argmin(np.abs(temperatures - TRIM_CELSIUS))]
    if abs(at_trim - measured.at(code)) > SAME_SAMPLE_V:
        raise BenchError(f"the curve gives {at_trim:.6f} V at {TRIM_CELSIUS:g} C against the window's "
                         f"{measured.at(code):.6f} V, so the two runs are not one sample")

    error = volts - NOMINAL_V
    worst = int(np.argmax(np.abs(error)))
    print(f"trim_target_v = {aim:.6f}")
    print(f"untrimmed_v = {untrimmed:.6f}")
    print(f"trim_guess = {guess}")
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
