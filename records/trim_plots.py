#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim_plots.py  datasheet curves of the trim and the supply ramps
# -----------------------------------------------------------------------------
"""Usage: python3 records/trim_plots.py [RUN_FOLDER]

Draws doc/trim_codes.png, doc/trimmed_samples.png, doc/ramp.png and the
current output's doc/iout_codes.png, doc/iout_trimmed.png and
doc/iout_compliance.png from the run folders of a `signoff run
signoff/ankor.toml` (build/signoff/ankor by default), and names that run's
commit in each caption.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import post, rawfile  # noqa: E402
from record import commit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RAMPS = ["1u", "10u", "1m"]
WIDTH_IN, HEIGHT_IN, DPI = 8, 4.5, 100


def folder_of(run, bench, name):
    path = run / "spec" / bench / name
    if not path.is_dir():
        raise SystemExit(f"trim_plots.py: {path} is missing; run signoff run signoff/ankor.toml first")
    return path


def caption(axes, text):
    axes.figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


def codes(run, label):
    figure, (whole, steps) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in CORNERS:
        measured = post.code_sweep(folder_of(run, "model_codes", corner) / "top_codes.raw")
        whole.plot(measured.codes, measured.volts, color=COLOURS[corner], label=corner)
        steps.plot(measured.codes[1:], measured.steps * 1e3, color=COLOURS[corner], label=corner)
    for level in (1.140, 1.200, 1.260):
        whole.axhline(level, color="0.6", lw=0.6, ls="--")
    whole.set(xlabel="Code", ylabel="VREF (V)", title="VREF against code")
    steps.set(xlabel="Code", ylabel="Step (mV)", title="Step from the code below", ylim=(0, 1.4))
    steps.axhline(1.2, color="0.6", lw=0.6, ls="--")
    steps.axhline(0.3, color="0.6", lw=0.6, ls="--")
    whole.legend()
    caption(whole, f"model_codes at each corner, {label}")
    save(figure, "trim_codes.png")


def samples(run, label):
    folders = sorted((run / "spec" / "trim").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit("trim_plots.py: the run holds no trim samples at tt")
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    worst = 0.0
    for folder in folders:
        plot = rawfile.last_plot(folder / "trim_curve.raw")
        error = (plot["vref_v"].real - 1.2) * 1e3
        worst = max(worst, float(np.max(np.abs(error))))
        axes.plot(plot["temperature"].real, error, color="tab:green", lw=0.8, alpha=0.6)
    for corner in CORNERS:
        plot = rawfile.last_plot(folder_of(run, "trim", corner) / "trim_curve.raw")
        axes.plot(plot["temperature"].real, (plot["vref_v"].real - 1.2) * 1e3, color=COLOURS[corner], lw=2,
                  label=f"{corner}, nominal")
    for level in (-6, 6):
        axes.axhline(level, color="0.6", lw=0.6, ls="--")
    axes.set(xlabel="Temperature (C)", ylabel="VREF - 1.200 V (mV)",
             title=f"Trimmed at 27 C: {len(folders)} samples at tt (thin), worst {worst:.2f} mV")
    axes.legend()
    caption(axes, f"bench trim, {len(folders)} samples at tt and nominal at each corner, {label}")
    save(figure, "trimmed_samples.png")


def ramps(run, label):
    figure, panels = plt.subplots(1, len(RAMPS), figsize=(WIDTH_IN, HEIGHT_IN), sharey=True)
    for panel, ramp in zip(panels, RAMPS):
        for corner in CORNERS:
            found = [path for path in (run / "spec" / "top_ramp").glob(f"{corner}_*")
                     if re.search(rf"ramp_{re.escape(ramp)}(_|$)", path.name)]
            if len(found) != 1:
                raise SystemExit(f"trim_plots.py: no single top_ramp run at {corner}, ramp {ramp}")
            plot = rawfile.last_plot(found[0] / "top_ramp.raw")
            time = plot["time"].real
            panel.plot(time * 1e6, plot["v(vref)"].real, color=COLOURS[corner], label=corner)
        panel.set(xlabel="Time (us)", title=f"{ramp}s ramp")
    panels[0].set_ylabel("VREF (V)")
    panels[0].legend()
    caption(panels[0], f"top_ramp at each corner and ramp, {label}")
    save(figure, "ramp.png")


def current_codes(run, label):
    figure, (whole, steps) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in CORNERS:
        measured = post.current_sweep(folder_of(run, "model_iout", corner) / "top_icodes.raw")
        whole.plot(measured.codes, measured.volts * 1e6, color=COLOURS[corner], label=corner)
        steps.plot(measured.codes[1:], 100 * measured.steps / measured.volts[:-1], color=COLOURS[corner],
                   label=corner)
    for level in (0.95, 1.0, 1.05):
        whole.axhline(level, color="0.6", lw=0.6, ls="--")
    whole.set(xlabel="Current code", ylabel="IBIAS0 (uA)", title="IBIAS0 against code")
    steps.set(xlabel="Current code", ylabel="Step (%)", title="Step from the code below", ylim=(0, 1.1))
    steps.axhline(1.0, color="0.6", lw=0.6, ls="--")
    steps.axhline(0.2, color="0.6", lw=0.6, ls="--")
    whole.legend()
    caption(whole, f"model_iout at each corner, {label}")
    save(figure, "iout_codes.png")


def current_trimmed(run, label):
    folders = sorted((run / "spec" / "trim").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit("trim_plots.py: the run holds no trim samples at tt")
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    worst = 0.0
    for folder in folders:
        plot = rawfile.last_plot(folder / "trim_curve.raw")
        for output in range(4):
            error = 100 * (plot[f"ibias{output}_a"].real / 1e-6 - 1)
            worst = max(worst, float(np.max(np.abs(error))))
            axes.plot(plot["temperature"].real, error, color="tab:green", lw=0.6, alpha=0.4)
    for corner in CORNERS:
        plot = rawfile.last_plot(folder_of(run, "trim", corner) / "trim_curve.raw")
        axes.plot(plot["temperature"].real, 100 * (plot["ibias0_a"].real / 1e-6 - 1), color=COLOURS[corner],
                  lw=2, label=f"{corner}, nominal, IBIAS0")
    for level in (-3, 3):
        axes.axhline(level, color="0.6", lw=0.6, ls="--")
    axes.set(xlabel="Temperature (C)", ylabel="IBIAS / 1.000 uA - 1 (%)",
             title=f"Current trimmed at 27 C: every output of {len(folders)} samples at tt (thin), "
                   f"worst {worst:.2f} %")
    axes.legend()
    caption(axes, f"bench trim, {len(folders)} samples at tt and nominal at each corner, {label}")
    save(figure, "iout_trimmed.png")


def current_compliance(run, label):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner in CORNERS:
        plot = rawfile.last_plot(folder_of(run, "top_icomp", corner) / "top_icomp.raw")
        time, pin, current = plot["time"].real, plot["v(pin)"].real, plot["i(vammeter)"].real
        # the settled end of each level of the pin staircase, before the supply staircase
        ends = [73e-6, 88e-6, 103e-6, 118e-6, 133e-6, 146e-6]
        points = [(float(np.interp(end + 1e-6, time, pin)),
                   float(np.mean(current[(time >= end) & (time <= end + 2e-6)]))) for end in ends]
        volts, amps = zip(*points)
        reference = amps[0]
        axes.plot(volts, [100 * (amp / reference - 1) for amp in amps], marker="o", color=COLOURS[corner],
                  label=f"{corner}, {reference * 1e6:.3f} uA at 0.5 V")
    for level in (-0.5, 0.5):
        axes.axhline(level, color="0.6", lw=0.6, ls="--")
    axes.set(xlabel="IBIAS0 pin voltage (V)", ylabel="Change from 0.5 V (%)",
             title="IBIAS0 against its pin voltage, code 0")
    axes.legend()
    caption(axes, f"top_icomp at each corner, {label}")
    save(figure, "iout_compliance.png")


def main(argv):
    run = Path(argv[0]) if argv else ROOT / "build/signoff/ankor"
    label = f"signoff run of commit {commit('ip', 'bench', 'layout', 'ankor', 'signoff')}"
    codes(run, label)
    samples(run, label)
    ramps(run, label)
    current_codes(run, label)
    current_trimmed(run, label)
    current_compliance(run, label)


if __name__ == "__main__":
    main(sys.argv[1:])
