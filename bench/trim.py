#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim.py  trim search bench: codes at 27 C, then the curves
# -----------------------------------------------------------------------------
"""Usage: python3 bench/trim.py

Run by signoff as the command of bench trim, once a corner and sample, in
$SIGNOFF_DIR. A tester's trim at 27 C: the untrimmed VREF gives a first
guess of the code, a window of codes around it is read through the pins,
and the code nearest the trim target is kept. The current code is searched
the same way on IBIAS0 against its own target, its windows held in the
same runs. The trimmed reference is then powered up at each temperature
from -40 to 125 C, and VREF and all four output currents are read.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import rawfile, trim  # noqa: E402
from runner import BenchError, Runner, read_windows, top_cells  # noqa: E402

TRIM_CELSIUS = 27.0
NOMINAL_V = 1.2
STARTUP_OFF_V = 0.1

# Search: a nominal step for the first guess, nine codes a window, each
# held 10 us after the window's power-up. The sinks' gate line settles
# slower than VREF after a current code change.
STEP_V = 1.09e-3
HALF_WINDOW = 4
HOLD_S = 10e-6

# The window and the curve are runs of one sample, so at 27 C they must
# agree within a fifth of a step. Two samples differ by about 10 mV.
SAME_SAMPLE_V = 0.2e-3

# Current search, a nominal step of 1/145 of the current
NOMINAL_A = 1e-6
CURRENT_STEP = 1 / 145
SAME_SAMPLE_FRACTION = 0.1 * CURRENT_STEP

# Curve: one power-up a temperature, read over its last 10 us
CURVE_S = 55e-6


def target(name, key, scale, lowest, highest):
    """One number of a committed trim target file, in volts or amperes."""
    path = ROOT / "ankor" / name
    try:
        value = float(json.loads(path.read_text())[key]) * scale
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no trim target in {path.name}: {error}") from None
    if not lowest < value < highest:
        raise BenchError(f"the trim target {value:g} in {path.name} lies outside {lowest:g} to {highest:g}")
    return value


def curve(runner, code, current_code):
    body = (ROOT / "bench/trim_curve.sp").read_text()
    params = {"code": code, "icode": current_code, "curve_time": CURVE_S, "read_from": CURVE_S - 10e-6}
    runner.run("curve", runner.deck("curve", params, top_cells(), body=body))
    try:
        plot = rawfile.last_plot(runner.folder / "trim_curve.raw")
        temperatures, volts, starts = (plot[name].real for name in ("temperature", "vref_v", "vs_v"))
        currents = np.array([plot[f"ibias{output}_a"].real for output in range(4)])
    except rawfile.RawFileError as error:
        raise BenchError(f"the trimmed curve: {error}") from None
    for celsius, start in zip(temperatures, starts):
        if start > STARTUP_OFF_V:
            raise BenchError(f"the trimmed reference kept its start-up on at {celsius:g} C")
    return temperatures, volts, currents


def main():
    runner = Runner()
    aim = target("trim_target.json", "target_v", 1.0, 1.19, 1.21)
    current_aim = target("itrim_target.json", "target_ua", 1e-6, 0.98e-6, 1.02e-6)
    first, first_current = read_windows(runner, [0], [0], HOLD_S, TRIM_CELSIUS)
    untrimmed, current_untrimmed = first.at(0), first_current.at(0)
    guess = trim.predicted_code(untrimmed, aim, STEP_V)
    current_guess = trim.predicted_code(current_untrimmed / NOMINAL_A, current_aim / NOMINAL_A, CURRENT_STEP,
                                        trim.CURRENT_BITS)
    (code, measured), (current_code, current_measured) = trim.search_pair(
        lambda codes, current_codes: read_windows(runner, codes, current_codes, HOLD_S, TRIM_CELSIUS),
        trim.Search(aim, guess, HALF_WINDOW), trim.Search(current_aim, current_guess, HALF_WINDOW, trim.CURRENT_BITS))

    temperatures, volts, currents = curve(runner, code, current_code)
    index = int(np.argmin(np.abs(temperatures - TRIM_CELSIUS)))
    at_trim = volts[index]
    if abs(at_trim - measured.at(code)) > SAME_SAMPLE_V:
        raise BenchError(f"the curve gives {at_trim:.6f} V at {TRIM_CELSIUS:g} C against the window's "
                         f"{measured.at(code):.6f} V, so the two runs are not one sample")
    current_at_trim = currents[0, index]
    if abs(current_at_trim / current_measured.at(current_code) - 1) > SAME_SAMPLE_FRACTION:
        raise BenchError(f"the curve gives {current_at_trim * 1e6:.5f} uA at {TRIM_CELSIUS:g} C against the "
                         f"window's {current_measured.at(current_code) * 1e6:.5f} uA, so the two runs are not "
                         f"one sample")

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

    deviation = 100 * (currents / NOMINAL_A - 1)
    output, point = np.unravel_index(int(np.argmax(np.abs(deviation))), deviation.shape)
    print(f"itrim_target_ua = {current_aim * 1e6:.5f}")
    print(f"iuntrimmed_ua = {current_untrimmed * 1e6:.5f}")
    print(f"itrim_guess = {current_guess}")
    print(f"itrim_code = {current_code}")
    print(f"itrimmed_27_ua = {current_measured.at(current_code) * 1e6:.5f}")
    for number in range(4):
        print(f"itrimmed_low_ua_{number} = {currents[number].min() * 1e6:.5f}")
        print(f"itrimmed_high_ua_{number} = {currents[number].max() * 1e6:.5f}")
    print(f"itrimmed_worst_output = {output}")
    print(f"itrimmed_worst_celsius = {temperatures[point]:g}")
    print(f"itrimmed_error_pct = {abs(deviation[output, point]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        raise SystemExit(f"trim bench: {error}")
