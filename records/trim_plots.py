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
from ankor import rawfile, trim  # noqa: E402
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


def sweep_figure(sweeps, scale, unit, name, limits, steps_band, relative, note):
    """A sweep of every code at each corner, and its steps, in two panels."""
    figure, (whole, steps) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, measured in sweeps.items():
        step = 100 * measured.steps / measured.volts[:-1] if relative else measured.steps * scale
        whole.plot(measured.codes, measured.volts * scale, color=COLOURS[corner], label=corner)
        steps.plot(measured.codes[1:], step, color=COLOURS[corner], label=corner)
    for level in limits:
        whole.axhline(level, color="0.6", lw=0.6, ls="--")
    for level in steps_band:
        steps.axhline(level, color="0.6", lw=0.6, ls="--")
    whole.set(xlabel="Code", ylabel=f"{name} ({unit})", title=f"{name} against code")
    steps.set(xlabel="Code", ylabel="Step (%)" if relative else "Step (mV)", title="Step from the code below",
              ylim=(0, 1.1 * max(steps_band)))
    whole.legend()
    caption(whole, note)
    return figure


def codes(run, label):
    sweeps = {corner: trim.read_sweep(folder_of(run, "model_codes", corner) / "code_sweep.txt") for corner in CORNERS}
    figure = sweep_figure(sweeps, 1.0, "V", "VREF", (1.140, 1.200, 1.260), (0.3, 1.2), False,
                          f"model_codes at each corner, {label}")
    save(figure, "trim_codes.png")


def trimmed_figure(run, errors, band, ylabel, title, legend, note, name):
    """Trimmed curves of the samples at tt (thin) and the nominal corners; errors(plot) gives the curves."""
    folders = sorted((run / "spec" / "trim").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit("trim_plots.py: the run holds no trim samples at tt")
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    worst = 0.0
    for folder in folders:
        plot = rawfile.last_plot(folder / "trim_curve.raw")
        for error in errors(plot):
            worst = max(worst, float(np.max(np.abs(error))))
            axes.plot(plot["temperature"].real, error, color="tab:green", lw=0.6, alpha=0.5)
    for corner in CORNERS:
        plot = rawfile.last_plot(folder_of(run, "trim", corner) / "trim_curve.raw")
        axes.plot(plot["temperature"].real, errors(plot)[0], color=COLOURS[corner], lw=2, label=f"{corner}, {legend}")
    for level in band:
        axes.axhline(level, color="0.6", lw=0.6, ls="--")
    axes.set(xlabel="Temperature (C)", ylabel=ylabel, title=title.format(count=len(folders), worst=worst))
    axes.legend()
    caption(axes, f"bench trim, {len(folders)} samples at tt and nominal at each corner, {note}")
    save(figure, name)


def samples(run, label):
    trimmed_figure(run, lambda plot: [(plot["vref_v"].real - 1.2) * 1e3], (-6, 6), "VREF - 1.200 V (mV)",
                   "Trimmed at 27 C: {count} samples at tt (thin), worst {worst:.2f} mV", "nominal", label,
                   "trimmed_samples.png")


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
    sweeps = {corner: trim.read_sweep(folder_of(run, "model_iout", corner) / "current_sweep.txt")
              for corner in CORNERS}
    figure = sweep_figure(sweeps, 1e6, "uA", "IBIAS0", (0.95, 1.0, 1.05), (0.2, 1.0), True,
                          f"model_iout at each corner, {label}")
    save(figure, "iout_codes.png")


def current_trimmed(run, label):
    def errors(plot):
        return [100 * (plot[f"ibias{output}_a"].real / 1e-6 - 1) for output in range(4)]

    trimmed_figure(run, errors, (-3, 3), "IBIAS / 1.000 uA - 1 (%)",
                   "Current trimmed at 27 C: every output of {count} samples at tt (thin), worst {worst:.2f} %",
                   "nominal, IBIAS0", label, "iout_trimmed.png")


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
