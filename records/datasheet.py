#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet.py  datasheet curves from transistor runs
# -----------------------------------------------------------------------------
"""Run the top benches at the datasheet corners and draw the curves into doc/."""
import io
import itertools
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ankor import measure, model, post, rawfile  # noqa: E402
from record import commit  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ankor.toml"
LIMITS = ROOT / "signoff/ankor.limits.toml"
CORE   = "extracted core (amp, pnp_array, rnet from their layout, other cells as schematics)"

# Each run gets its own folder, so a characterisation started in the same
# checkout cannot empty it while the script reads it.
BUILD     = "build/datasheet"
TIMEOUT_S = 600

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# Parts of the testbench that post.noise_by_block reports beside the blocks
TESTBENCH = {"xload": "load (testbench)", "rsupply": "rsupply (testbench)"}

# bench, corners, raw files, printed figures the curves need
BENCHES = [
    ("top_tc",    CORNERS, ["top_tc.raw"],                             ["tc_ppm"]),
    ("top_psrr",  CORNERS, ["top_psrr.raw"],                           ["psrr_dc_db", "psrr_100k_db"]),
    ("top_loop",  CORNERS, ["top_loop.raw"],                           ["ugf_hz", "pm_deg"]),
    ("top_tran",  CORNERS, ["top_tran.raw"],                           ["vout", "t_settle_us"]),
    ("top_noise", ["tt"],  ["top_noise_density.raw", "top_noise.raw"], ["vn_uvrms"]),
    ("model",     CORNERS, [],                                         ["vout_model", "vout_err_mv"]),
]

# Records that the mismatch histogram reads, made by make mismatch and make model-sweep
TRANSISTOR_SAMPLES = ROOT / "build/mismatch/vref_mv.npy"
MODEL_SAMPLES      = ROOT / "build/model_sweep/vref_mv.npy"

# Picture size, 800 px wide
WIDTH_IN  = 8
HEIGHT_IN = 4.5
DPI       = 100

# Printed figures, name = value
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    figures: dict
    plots: dict

    @property
    def name(self):
        return f"{self.bench} at {self.corner}"


def simulate(bench, corner, files, needed):
    """One bench at one corner through signoff sim, checked for its working state."""
    name = f"{bench} at {corner}"
    out = f"{BUILD}/{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"datasheet.py: {name} timed out after {TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise SystemExit(f"datasheet.py: {name}: signoff is not installed") from None
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise SystemExit(f"datasheet.py: {name}: signoff sim exited {result.returncode}\n{tail}")

    found = re.search(r"runs in (\S+)$", result.stdout, re.MULTILINE)
    if found is None:
        raise SystemExit(f"datasheet.py: {name}: signoff sim named no run folder")
    folder = ROOT / found.group(1) / bench / corner
    text = ""
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).exists():
            text += (folder / log).read_text(errors="replace")
    figures = {key: float(value) for key, value in FIGURE.findall(text)}

    missing = [figure for figure in needed if figure not in figures]
    if missing:
        raise SystemExit(f"datasheet.py: {name} printed no {', '.join(missing)} (see {folder / 'run.log'})")
    plots = {}
    for file in files:
        if not (folder / file).is_file():
            raise SystemExit(f"datasheet.py: {name} wrote no {file} in {folder}")
        try:
            plots[file] = rawfile.read(folder / file)
        except rawfile.RawFileError as error:
            raise SystemExit(f"datasheet.py: {name}: {error}") from None
    print(f"{name}: {time.monotonic() - started:.0f} s, {folder.relative_to(ROOT)}")
    return Run(bench, corner, folder, figures, plots)


def simulate_all():
    """{bench: {corner: Run}}, one ngspice run at a time."""
    runs = {}
    for bench, corners, files, needed in BENCHES:
        runs[bench] = {corner: simulate(bench, corner, files, needed) for corner in corners}

    # top_tran prints its figures even when VREF settles outside the window,
    # so its final value is checked here, before any figure is drawn.
    low, high = post.WINDOW_V
    for run in runs["top_tran"].values():
        if not low < run.figures["vout"] < high:
            raise SystemExit(f"datasheet.py: {run.name}: VREF ends at {run.figures['vout']:.4f} V, "
                             f"outside {low} to {high} V")
    return runs


def agree(run, what, drawn, printed, tolerance):
    """Stop when a curve read from the raw file disagrees with what the deck printed."""
    if not abs(drawn - printed) <= tolerance:
        raise SystemExit(f"datasheet.py: {run.name}: {what} is {drawn:.6g} from the raw file, "
                         f"{printed:.6g} printed")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def corner_label(corner):
    """tt (tt, 3.3 V) from the corner's row in the limits."""
    for row in tomllib.loads(LIMITS.read_text())["corner"]:
        if row["name"] == corner:
            return f"{corner} ({row['process']}, {row['vdd']:g} V)"
    raise SystemExit(f"datasheet.py: {LIMITS.name} has no corner {corner}")


def finish(figure, file, bench, corners, note=""):
    """Run line at the foot of the figure, then the PNG into doc/."""
    if len(corners) == 1:
        command = f"signoff sim {CONFIG} {bench} --corner {corners[0]}"
    else:
        command = f"signoff sim {CONFIG} {bench} --corner C, one run for each C in {', '.join(corners)}"
    lines = [f"{command}{note}",
             f"{CORE}, commit {commit('ip', 'bench', 'layout')}, {date.today().isoformat()}, make datasheet"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, file)


def save(figure, file):
    path = ROOT / "doc" / file

    # A plot needs few colours, so a 256-colour palette keeps the curves sharp
    # at about a third of the size of a full-colour PNG.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=256).save(path, optimize=True)
    print(f"doc/{file}: {image.width} x {image.height} px, {path.stat().st_size / 1000:.1f} kB")


def laws_of(run):
    """The model's parameters from a model bench run."""
    try:
        return model.load(run.folder / "model_parameters.json")
    except model.ModelError as error:
        raise SystemExit(f"datasheet.py: {run.name}: {error}") from None


def draw_temperature(runs, models):
    """doc/vref_temperature.png from top_tc runs and the model at each corner, {corner: Run}."""
    design = model.design_of(ROOT)
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, run in runs.items():
        plot = run.plots["top_tc.raw"][-1]
        temperature, vref = plot["temperature"].real, plot["vref_v"].real
        tc = measure.box_tc_ppm(temperature, vref)
        agree(run, "the box-method TC", tc, run.figures["tc_ppm"], 1e-3)
        axes.plot(temperature, vref, marker=".", color=COLOURS[corner],
                  label=f"{corner_label(corner)}, {tc:.1f} ppm/C")
        model_tc, model_vref = model.tc_ppm(design, laws_of(models[corner]), temperature)
        axes.plot(temperature, model_vref, color=COLOURS[corner], linestyle="--", linewidth=0.9,
                  label=f"model at {corner}, {model_tc:.1f} ppm/C")
    axes.set_xlim(-40, 125)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("VREF against temperature, transistors (dots) and model (dashed)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, "vref_temperature.png", "top_tc", list(runs), note=", and bench model at the same corners")


def draw_psrr(runs):
    """doc/psrr.png from top_psrr runs, {corner: Run}."""
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, run in runs.items():
        plot = run.plots["top_psrr.raw"][-1]
        frequency = plot["frequency"].real
        psrr = -20 * np.log10(np.abs(plot["v(vref)"]))
        dc, at_100k = run.figures["psrr_dc_db"], run.figures["psrr_100k_db"]
        agree(run, "PSRR at 0.1 Hz", psrr[0], dc, 0.01)
        agree(run, "PSRR at 100 kHz", np.interp(5, np.log10(frequency), psrr), at_100k, 0.01)
        axes.semilogx(frequency, psrr, color=COLOURS[corner],
                      label=f"{corner_label(corner)}, {dc:.1f} dB at DC, {at_100k:.1f} dB at 100 kHz")
        axes.plot([frequency[0], 1e5], [dc, at_100k], "o", color=COLOURS[corner], markersize=4)
    axes.set_xlim(0.1, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at VREF", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    finish(figure, "psrr.png", "top_psrr", list(runs))


def draw_loop_gain(runs):
    """doc/loop_gain.png from top_loop runs, {corner: Run}."""
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 6))
    for corner, run in runs.items():
        plot = run.plots["top_loop.raw"][-1]
        frequency = plot["frequency"].real
        ugf, margin = run.figures["ugf_hz"], run.figures["pm_deg"]
        colour = COLOURS[corner]
        magnitude.semilogx(frequency, plot["loop_db"].real, color=colour,
                           label=f"{corner_label(corner)}, UGF {ugf / 1e3:.1f} kHz, PM {margin:.1f} deg")
        phase.semilogx(frequency, plot["loop_deg"].real, color=colour)
        magnitude.plot(ugf, 0, "o", color=colour, markersize=4)
        phase.plot(ugf, margin - 180, "o", color=colour, markersize=4)
        phase.vlines(ugf, -180, margin - 180, color=colour, linestyle=":")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(frequency[0], frequency[-1])
    magnitude.set_title("Loop gain at the follower gate, Tian's method, margin dotted", fontsize=10)
    magnitude.legend(fontsize=8)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    finish(figure, "loop_gain.png", "top_loop", list(runs))


def draw_startup(runs):
    """doc/startup.png from top_tran runs, {corner: Run}."""
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, run in runs.items():
        plot = run.plots["top_tran.raw"][-1]
        seconds, vref = plot["time"].real, plot["v(vref)"].real
        settle = run.figures["t_settle_us"]
        colour = COLOURS[corner]
        axes.plot(seconds * 1e6, vref, color=colour,
                  label=f"VREF, {corner_label(corner)}, settles in {settle:.1f} us")
        axes.plot(seconds * 1e6, plot["v(vdd)"].real, color=colour, linestyle="--", linewidth=0.9)
        axes.axvline(settle, color=colour, linestyle=":", linewidth=0.9)
    axes.plot([], [], color="grey", linestyle="--", label="VDD, same colours")
    axes.set_xlim(0, 150)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Start-up after a 10 us supply ramp, settling to 1 % dotted", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    axes.grid(alpha=0.3)
    finish(figure, "startup.png", "top_tran", list(runs))


def model_noise(run):
    """The model's output noise at one corner, grouped as (frequency, density, label) series."""
    laws = laws_of(run)
    noise, _ = model.noise(model.design_of(ROOT), laws, laws.temperature)
    groups = {"amplifier": ["amplifier"], "PNPs": ["q1", "q2"], "resistors": ["r1", "r2", "r3", "rp", "string"]}
    series = [(noise.frequency, noise.total_density, f"model total, {noise.rms() * 1e6:.1f} uVrms")]
    for label, names in groups.items():
        density = np.sqrt(sum(noise.density[name] ** 2 for name in names))
        power = sum(noise.rms(name) ** 2 for name in names)
        series.append((noise.frequency, density, f"model {label}, {power ** 0.5 * 1e6:.3g} uVrms"))
    return series


def record_run(path):
    """Date and commit of a record in doc/, from its run line."""
    found = re.search(r"Run of (\S+) on commit (\w+( with local changes)?)", path.read_text())
    if found is None:
        raise SystemExit(f"datasheet.py: {path.name} names no run")
    return f"{found.group(1)}, commit {found.group(2)}"


def draw_mismatch():
    """doc/mismatch_histogram.png from the records of make mismatch and make model-sweep."""
    for path, target in ((TRANSISTOR_SAMPLES, "make mismatch"), (MODEL_SAMPLES, "make model-sweep")):
        if not path.is_file():
            raise SystemExit(f"datasheet.py: {path.relative_to(ROOT)} is missing; run {target}")
    transistors = np.load(TRANSISTOR_SAMPLES)
    dice = np.load(MODEL_SAMPLES)
    measured, modelled = measure.spread(transistors), measure.spread(dice)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    edges = np.linspace(min(transistors.min(), dice.min()), max(transistors.max(), dice.max()), 41)
    axes.hist(transistors, bins=edges, density=True, color="tab:blue", alpha=0.6,
              label=f"transistors, {measured.count} samples, sigma {measured.sigma:.2f} mV")
    axes.hist(dice, bins=edges, density=True, histtype="step", color="black",
              label=f"model, {modelled.count} dice, sigma {modelled.sigma:.2f} mV")
    grid = np.linspace(edges[0], edges[-1], 200)
    axes.plot(grid, np.exp(-0.5 * ((grid - modelled.mean) / modelled.sigma) ** 2)
              / (modelled.sigma * np.sqrt(2 * np.pi)), color="black", linestyle="--", linewidth=0.9,
              label="normal law of the model's sigma")
    for limit in (1144, 1256):
        if edges[0] < limit < edges[-1]:
            axes.axvline(limit, color="tab:red", linestyle=":")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.set_title("VREF under mismatch at tt, extracted core", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    lines = [f"transistors: make mismatch (top_mc at tt), {record_run(ROOT / 'doc/mismatch.rst')}",
             f"model: make model-sweep (bench model, block samples at tt), {record_run(ROOT / 'doc/model_sweep.rst')}"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, "mismatch_histogram.png")


def noise_blocks(plot):
    """{block: density in V/sqrt(Hz)} from a noise1 plot, blocks as ankor.post names them.

    The device vectors of noise1 carry the names of noise2 with onoise in place
    of onoise_total, so each frequency point is handed to post.noise_by_block
    as a one-point noise2 plot.
    """
    devices = {"onoise_total" + name[len("onoise"):]: values for name, values in plot.vectors.items()
               if name.startswith("onoise") and name != "onoise_spectrum"}
    points = [post.noise_by_block(rawfile.Plot(plot.title, "noise2", False,
                                               {name: values[index:index + 1] for name, values in devices.items()}),
                                  unread=(post.TREE,))[0]
              for index in range(len(plot["frequency"]))]
    return {block: np.array([point[block] for point in points]) for block in points[0]}


def draw_noise(run, extra=()):
    """doc/noise_density.png from the top_noise run at tt.

    extra holds further (frequency in Hz, density in V/sqrt(Hz), label) series,
    drawn dashed over the transistor curves.
    """
    densities = [plot for plot in run.plots["top_noise_density.raw"] if plot.name.lower().startswith("noise spectral")]
    if len(densities) != 1:
        raise SystemExit(f"datasheet.py: {run.name}: top_noise_density.raw holds {len(densities)} density plots")
    plot = densities[0]
    frequency, total = plot["frequency"].real, plot["onoise_spectrum"].real
    blocks = noise_blocks(plot)
    integrated, _ = post.noise_by_block(run.plots["top_noise.raw"][-1], unread=(post.TREE,))

    # Block sum and band integral against the deck's own figures
    summed = np.sqrt(sum(density ** 2 for density in blocks.values()))
    gap = float(np.max(np.abs(summed / total - 1)))
    if gap > 1e-3:
        raise SystemExit(f"datasheet.py: {run.name}: the blocks' densities miss the total by up to {gap:.2%}")
    band = float(np.sqrt(np.trapezoid(total ** 2, frequency))) * 1e6
    agree(run, "the integrated noise (uVrms)", band, run.figures["vn_uvrms"], 0.01 * run.figures["vn_uvrms"])

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    colours = itertools.cycle(plt.get_cmap("tab10").colors)
    axes.loglog(frequency, total * 1e9, color="black", linewidth=2, label=f"total, {run.figures['vn_uvrms']:.1f} uVrms")
    for block, density in sorted(blocks.items(), key=lambda item: -integrated[item[0]]):
        label = f"{TESTBENCH.get(block, block.lstrip('x'))}, {integrated[block] * 1e6:.3g} uVrms"
        axes.loglog(frequency, density * 1e9, color=next(colours), linewidth=1, label=label)
    for series_frequency, density, label in extra:
        axes.loglog(series_frequency, np.asarray(density) * 1e9, color=next(colours), linestyle="--", label=label)
    axes.set_xlim(10, 1e5)
    axes.set_ylim(0.1, 10 ** np.ceil(np.log10(total.max() * 1e9)))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density at VREF, integrated 10 Hz to 100 kHz in the legend", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    axes.grid(alpha=0.3, which="both")
    finish(figure, "noise_density.png", "top_noise", [run.corner],
           note=", noise1 plot in top_noise_density.raw, and bench model at tt (dashed)")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    started = time.monotonic()
    runs = simulate_all()
    draw_temperature(runs["top_tc"], runs["model"])
    draw_psrr(runs["top_psrr"])
    draw_loop_gain(runs["top_loop"])
    draw_startup(runs["top_tran"])
    draw_noise(runs["top_noise"]["tt"], model_noise(runs["model"]["tt"]))
    draw_mismatch()
    print(f"datasheet.py: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
