#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_sweep.py  trimmed error of the model over corners and mismatch
# -----------------------------------------------------------------------------
"""Usage: python3 records/model_sweep.py [DRAWS [BLOCK_SAMPLES]]

Runs bench trim through signoff sim (nominal at every corner, its samples at
tt), reruns bench model at each corner with BLOCK_SAMPLES block samples on the
kit header and netlists of that corner's trim run, takes DRAWS dice at each
corner through the trim search on the model, and writes doc/model_sweep.rst.
"""
import importlib.util
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from ankor import measure, model, trim  # noqa: E402
from record import commit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SWEEP = ROOT / "build/model_sweep"
RECORD = ROOT / "doc/model_sweep.rst"
SIGNOFF_OUT = SWEEP / "signoff"
TRIM_RUNS = SIGNOFF_OUT / "spec/trim"
SEED = 1

# One-sided 3 sigma of a normal law
TAIL_PERCENT = 99.865

# Two ngspice runs at a time: signoff's jobs, and the model bench's block samples
JOBS = 2

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------
def figures_of(log, names):
    """The printed figures of one run, all of names among them."""
    text = log.read_text() if log.is_file() else ""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SystemExit(f"model_sweep: {log} prints {name} = {value}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"model_sweep: {log} has no {', '.join(missing)}; the run failed")
    return found


def configuration():
    return tomllib.loads((ROOT / "signoff/ankor.toml").read_text())


def same_cells(first, second):
    """The model bench runs on the trim bench's netlists, so both must list the same cells."""
    cells = {bench.get("name"): bench.get("cell") for bench in configuration().get("bench", [])}
    if not cells.get(first) or cells.get(first) != cells.get(second):
        raise SystemExit(f"model_sweep: benches {first} and {second} list different cells in signoff/ankor.toml")


def row_value(name, key):
    """One number of a row of signoff/ankor.toml."""
    found = [entry for entry in configuration().get("spec", []) if entry.get("name") == name]
    value = found[0].get(key) if len(found) == 1 else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SystemExit(f"model_sweep: signoff/ankor.toml has no row {name} with {key}")
    return value


def transistor_trim():
    """Bench trim through signoff sim: nominal at every corner, the samples of row trimmed_samples at tt.

    A run that failed stops the record. A row that only missed its limit
    is returned by name, so that the record can still be written.
    """
    command = ["signoff", "sim", "signoff/ankor.toml", "trim", "-j", str(JOBS), "--out",
               str(SIGNOFF_OUT.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = SWEEP / "signoff_trim.log"
    log.write_text(result.stdout + result.stderr)
    statuses = dict(re.findall(r"(?m)^row (\w+), ([^:]+):", result.stdout))
    missed = sorted(name for name, status in statuses.items() if status.startswith("missed"))
    if result.returncode != 0 and (not missed or any(status.startswith("not measured") for status in statuses.values())):
        raise SystemExit(f"model_sweep: signoff sim of bench trim returned {result.returncode}; see {log}")

    names = ("trim_code", "untrimmed_v", "trimmed_error_mv", "trimmed_worst_celsius")
    nominal = {corner: figures_of(TRIM_RUNS / corner / "command.log", names) for corner in CORNERS}
    count = row_value("trimmed_samples", "samples")
    if not isinstance(count, int) or count < 2:
        raise SystemExit(f"model_sweep: row trimmed_samples asks for {count} samples")
    samples = [figures_of(TRIM_RUNS / f"tt_sample_{index}" / "command.log", names) for index in range(1, count + 1)]
    return " ".join(command), nominal, samples, missed


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------
def corner_settings(header):
    """Temperature, VDD and VDDL of a corner, from the kit header that signoff wrote."""
    text = header.read_text()
    found = {key: re.search(pattern, text, re.M) for key, pattern in
             (("temp", r"^\.temp\s+(\S+)$"), ("vdd", r"^\.param\s+vdd=(\S+)$"), ("vddl", r"^\.param\s+vddl=(\S+)$"))}
    if not all(found.values()):
        raise SystemExit(f"model_sweep: {header} lacks the corner's temperature, vdd or vddl")
    return {key: match.group(1) for key, match in found.items()}


def block_run(corner, count):
    """bench/model.py at one corner with count block samples, in build/model_sweep/CORNER."""
    folder = SWEEP / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    run = TRIM_RUNS / corner
    settings = corner_settings(run / "header.spice")
    environment = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=settings["temp"],
                       SIGNOFF_VDD=settings["vdd"], SIGNOFF_VDDL=settings["vddl"],
                       SPICE_USERINIT_DIR=str(SIGNOFF_OUT / "spice"), OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(ROOT / "bench/model.py"), str(count), str(JOBS)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    log = folder / "command.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"model_sweep: bench model with {count} block samples failed at {corner}; see {log}")
    figures = figures_of(log, ("vout_top", "vout_model", "vout_err_mv", "trim_model_err_mv"))
    laws = model.load(folder / "model_parameters.json")
    if laws.mismatch is None or laws.mismatch.deviations is None or laws.mismatch.samples != count \
            or laws.corner != corner:
        raise SystemExit(f"model_sweep: {folder}/model_parameters.json does not hold {count} block samples "
                         f"over temperature at {corner}")
    return laws, figures


# -----------------------------------------------------------------------------
# Trim search on the model
# -----------------------------------------------------------------------------
def trim_bench():
    """bench/trim.py as a module, for its search settings and target."""
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench/trim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def curve_temperatures():
    """The temperatures of bench trim's curve, from its deck."""
    found = re.search(r"(?m)^\s*foreach\s+celsius\s+([-+\d.\s]+)$", (ROOT / "bench/trim_curve.sp").read_text())
    if found is None:
        raise SystemExit("model_sweep: bench/trim_curve.sp has no foreach celsius line")
    return [float(word) for word in found.group(1).split()]


def sweep(design, laws, draws, search):
    """Untrimmed VREF at the corner's temperature, and the trimmed code and error, of every die."""
    untrimmed, codes, errors = np.empty(draws), np.empty(draws, dtype=int), np.empty(draws)
    for index, die in enumerate(model.dice(laws, draws, seed=SEED)):
        try:
            untrimmed[index] = model.solve(design, laws, laws.temperature, die).vref
            result = model.trim_die(design, laws, deviation=die, **search)
        except (model.ModelError, trim.TrimError) as error:
            raise SystemExit(f"model_sweep: die {index} at {laws.corner} ({die}): {error}") from None
        codes[index], errors[index] = result.code, result.error
    return untrimmed * 1e3, codes, errors * 1e3


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def transistor_record():
    """Sigma, interval and run of doc/mismatch.rst."""
    text = (ROOT / "doc/mismatch.rst").read_text()
    run = re.search(r"Run of (\S+) on commit (\w+( with local changes)?)", text)
    row = re.search(r"\* - VREF \(mV\)\s+- (\d+)\s+- (\S+)\s+- (\S+)\s+- (\S+) to (\S+)", text)
    if not run or not row:
        raise SystemExit("model_sweep: doc/mismatch.rst has no VREF row")
    return {"date": run.group(1), "commit": run.group(2), "samples": int(row.group(1)),
            "mean": float(row.group(2)), "sigma": float(row.group(3)),
            "low": float(row.group(4)), "high": float(row.group(5))}


def drift(design, laws, trim_celsius):
    """Sigma over the block samples of each contributor's change of VREF from the trim temperature, mV."""
    temperatures = [float(celsius) for celsius in laws.mismatch.temperatures]
    if trim_celsius not in temperatures:
        raise SystemExit(f"model_sweep: the block samples were not read at {trim_celsius:g} C")
    slopes = [model.sensitivities(design, laws, celsius) for celsius in temperatures]
    reference = temperatures.index(trim_celsius)
    result = {}
    for index, name in enumerate(model.CONTRIBUTORS):
        vref = np.array([laws.mismatch.deviations[:, point, index] * slopes[point][name]
                         for point in range(len(temperatures))])
        result[name] = {celsius: 1e3 * float(np.std(vref[point] - vref[reference], ddof=1))
                        for point, celsius in enumerate(temperatures) if point != reference}
    return result


def frozen_pnp(design):
    """ff_hot solved with the PNP law of tt: the PNP's IS held at the typical corner."""
    typical = json.loads((SWEEP / "tt/model_parameters.json").read_text())
    hot = json.loads((SWEEP / "ff_hot/model_parameters.json").read_text())
    hot["pnp"] = typical["pnp"]
    laws = model.parameters_from(hot)
    return model.solve(design, laws, laws.temperature).vref


def table(heading, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading, *rows]:
        lines += [f"   * - {row[0]}".rstrip(), *(f"     - {cell}".rstrip() for cell in row[1:])]
    return lines + [""]


def main(argv):
    draws = int(argv[0]) if argv else 10000
    count = int(argv[1]) if len(argv) > 1 else 300
    started = time.monotonic()
    run = f"{date.today().isoformat()} on commit {commit('ip', 'bench', 'layout', 'ankor', 'signoff', 'records/model_sweep.py')}"
    limit = row_value("trimmed", "max")
    SWEEP.mkdir(parents=True, exist_ok=True)

    # Transistors, then the blocks on the same kit headers
    same_cells("trim", "model")
    command, nominal, samples, missed = transistor_trim()
    runs = {corner: block_run(corner, count) for corner in CORNERS}

    # Dice through the trim search
    bench = trim_bench()
    try:
        target = bench.target()
    except bench.BenchError as error:
        raise SystemExit(f"model_sweep: {error}") from None
    search = {"target": target, "temperatures": curve_temperatures(), "step": bench.STEP_V,
              "half": bench.HALF_WINDOW, "trim_celsius": bench.TRIM_CELSIUS, "nominal": bench.NOMINAL_V}
    design = model.design_of(ROOT)
    results = {}
    for corner, (laws, _) in runs.items():
        untrimmed, codes, errors = sweep(design, laws, draws, search)
        folder = SWEEP / corner
        np.save(folder / "untrimmed_mv.npy", untrimmed)
        np.save(folder / "trim_code.npy", codes)
        np.save(folder / "trimmed_error_mv.npy", errors)
        results[corner] = {"untrimmed": measure.spread(untrimmed), "codes": codes,
                           "trimmed": measure.spread(errors), "worst": float(errors.max()),
                           "tail": float(np.percentile(errors, TAIL_PERCENT)),
                           "over": 100 * float(np.mean(errors > limit)),
                           "nominal": model.trim_die(design, laws, **search),
                           "budget": model.budget(design, laws, laws.temperature),
                           "drift": drift(design, laws, search["trim_celsius"])}
    np.save(SWEEP / "vref_mv.npy", np.load(SWEEP / "tt/untrimmed_mv.npy"))
    minutes = (time.monotonic() - started) / 60

    # Transistor samples at tt
    measured = measure.spread([sample["trimmed_error_mv"] for sample in samples])
    measured_worst = max(sample["trimmed_error_mv"] for sample in samples)
    typical = results["tt"]
    beyond = 100 * float(np.mean(np.load(SWEEP / "tt/trimmed_error_mv.npy") > measured_worst))
    curve = ", ".join(f"{celsius:g}" for celsius in search["temperatures"])
    temperatures = ", ".join(f"{celsius:g}" for celsius in runs["tt"][0].mismatch.temperatures)

    lines = [".. Generated by records/model_sweep.py (make model-sweep); do not edit.", "",
             "Model sweep over corners and mismatch", "=====================================", "",
             f"Run of {run}: `make model-sweep`, {minutes:.0f} minutes.", "",
             f"Bench trim ran through `{command}`, nominal at every corner and with the",
             f"{len(samples)} fixed-seed samples of row trimmed_samples at tt. Bench model's command",
             f"(`bench/model.py {count} {JOBS}`) then ran at each corner on the kit header and the netlists",
             "of that corner's trim run, the drawn cells extracted, so the block laws and the",
             f"{count} block mismatch samples of each corner come from one run at that corner. Each block",
             f"sample was read at {temperatures} C with its mismatch held, and {draws} dice (seed {SEED}) were",
             "drawn at each corner with the samples' covariance across blocks and temperatures, linear",
             "between those temperatures, and solved in full.", "",
             "1. Trimmed error", "----------------", "",
             "Each die is trimmed as bench trim trims a sample. The untrimmed VREF at "
             f"{search['trim_celsius']:g} C gives a", f"first code from a step of {search['step'] * 1e3:.2f} mV, "
             f"windows of {2 * search['half'] + 1} codes are read until the code nearest",
             f"{target:.6f} V (`ankor/trim_target.json`) lies inside one, and the trimmed error is the largest",
             f"distance from {search['nominal']:.3f} V at {curve} C. The table gives the error per corner.", ""]
    rows = []
    for corner, result in results.items():
        spread = result["trimmed"]
        rows.append([corner, f"{spread.mean:.3f}", f"{spread.sigma:.3f}", f"{spread.high:.3f}", f"{result['tail']:.3f}",
                     f"{result['over']:.2f}", f"{result['worst']:.3f}", f"{result['nominal'].error * 1e3:.3f}",
                     f"{result['codes'].min()} to {result['codes'].max()}"])
    lines += table(["Corner", "Mean (mV)", "Sigma (mV)", "Mean + 3 sigma (mV)", f"{TAIL_PERCENT} % of dice below (mV)",
                    f"Dice over {limit:g} mV (%)", f"Worst of {draws} (mV)", "Nominal die (mV)", "Codes"], rows)
    lines += [f"The row trimmed allows {limit:g} mV. No die's error can be less than half the span of its own curve,",
              f"so the law is skewed, and the table gives its {TAIL_PERCENT} % point (one-sided 3 sigma of a normal",
              "law) beside the mean plus 3 sigma. The trim takes up every deviation that is the same at all",
              "temperatures, so the spread comes from the code's rounding and from each die's own drift,",
              "which section 4 splits by contributor. The string's tap ratio deviation is taken at code 0",
              "and applied at every code, and the tree and the shifters carry no mismatch in the model.", ""]
    if missed:
        lines += [f"Bench trim missed the limit of row {', row '.join(missed)} in this run.", ""]
    lines += [
              "2. Model beside the transistors", "-------------------------------", "",
              "The table sets the nominal die of the model beside bench trim's nominal run at each corner.", ""]
    rows = []
    for corner, result in results.items():
        ran = nominal[corner]
        rows.append([corner, f"{result['nominal'].code}", f"{ran['trim_code']:.0f}", f"{result['nominal'].error * 1e3:.3f}",
                     f"{ran['trimmed_error_mv']:.3f}", f"{result['nominal'].error * 1e3 - ran['trimmed_error_mv']:+.3f}",
                     f"{result['nominal'].worst_celsius:g}, {ran['trimmed_worst_celsius']:g}"])
    lines += table(["Corner", "Model code", "Transistor code", "Model error (mV)", "Transistor error (mV)",
                    "Model less transistors (mV)", "Worst at (C), model and transistors"], rows)
    lines += [f"The next table sets the {draws} dice at tt beside the {len(samples)} transistor samples of bench trim.", ""]
    rows = [[f"Model, {draws} dice", f"{typical['trimmed'].mean:.3f}", f"{typical['trimmed'].sigma:.3f}",
             f"{typical['trimmed'].high:.3f}", f"{typical['worst']:.3f}",
             f"{typical['codes'].min()} to {typical['codes'].max()}"],
            [f"Transistors, {len(samples)} samples", f"{measured.mean:.3f}", f"{measured.sigma:.3f}",
             f"{measured.high:.3f}", f"{measured_worst:.3f}",
             f"{min(s['trim_code'] for s in samples):.0f} to {max(s['trim_code'] for s in samples):.0f}"],
            ["Model less transistors", f"{typical['trimmed'].mean - measured.mean:+.3f}",
             f"{typical['trimmed'].sigma - measured.sigma:+.3f}", f"{typical['trimmed'].high - measured.high:+.3f}",
             "", ""]]
    lines += table(["Source at tt", "Mean (mV)", "Sigma (mV)", "Mean + 3 sigma (mV)", "Worst (mV)", "Codes"], rows)
    lows, highs = measured.sigma_interval()
    lines += [f"The transistors' sigma from {len(samples)} samples lies between {lows:.3f} and {highs:.3f} mV "
              "(95 %), and", f"{beyond:.2f} % of the model's dice at tt lie beyond the transistors' worst sample "
              f"({measured_worst:.3f} mV).", ""]

    lines += ["3. Untrimmed spread", "-------------------", "",
              "The table gives the model's spread of VREF at code 0 at each corner's temperature, with the",
              "transistors' record at tt.", ""]
    transistors = transistor_record()
    rows = []
    for corner, result in results.items():
        spread = result["untrimmed"]
        low, high = spread.sigma_interval()
        rows.append([f"Model at {corner}", f"{spread.count}", f"{spread.mean:.3f}", f"{spread.sigma:.3f}",
                     f"{low:.3f} to {high:.3f}", f"{result['budget'].total * 1e3:.3f}", "this run"])
    rows.append(["Transistors at tt, top_mc", f"{transistors['samples']}", f"{transistors['mean']:.3f}",
                 f"{transistors['sigma']:.3f}", f"{transistors['low']:.3f} to {transistors['high']:.3f}", "",
                 f"`make mismatch`, {transistors['date']}, commit {transistors['commit']}"])
    lines += table(["Source", "Samples", "Mean (mV)", "Sigma (mV)", "95 % interval of sigma (mV)",
                    "Linear budget (mV)", "Run"], rows)
    lines += [f"The model's interval holds the scatter of the {draws} dice alone. Each block sigma from {count} samples",
              f"carries its own scatter of about {100 * 1.96 / (2 * (count - 1)) ** 0.5:.0f} % (95 %), "
              "which the interval leaves out.", "",
              "4. Contributors", "---------------", "",
              "The contributors below are the block sigmas times the model's sensitivity of VREF at each corner.", ""]
    units = {"offset": ("mV", 1e3), "dvbe": ("mV", 1e3), "r1": ("%", 1e2), "r2": ("%", 1e2),
             "r3": ("%", 1e2), "rp": ("%", 1e2), "string": ("%", 1e2)}
    names = {"offset": "Amplifier offset", "dvbe": "Q1 against Q2 delta-VBE", "r1": "R1", "r2": "R2",
             "r3": "R3", "rp": "Rp from A against Rp from B", "string": "String tap ratio at code 0"}
    rows = []
    for name in model.CONTRIBUTORS:
        unit, scale = units[name]
        row = [names[name]]
        for corner in CORNERS:
            laws, result = runs[corner][0], results[corner]
            row += [f"{getattr(laws.mismatch, name) * scale:.4f} {unit}", f"{result['budget'].sigma[name] * 1e3:.3f}"]
        rows.append(row)
    heading = ["Contributor"]
    for corner in CORNERS:
        heading += [f"Block sigma, {corner}", f"VREF sigma, {corner} (mV)"]
    lines += table(heading, rows)
    ends = [celsius for celsius in runs["tt"][0].mismatch.temperatures if celsius != search["trim_celsius"]]
    lines += [f"The next table gives the sigma of each contributor's change of VREF from {search['trim_celsius']:g} C "
              f"to {' and '.join(f'{celsius:g}' for celsius in ends)} C,", "from the block samples of each corner. "
              "These changes are what the trim leaves.", ""]
    rows = []
    for name in model.CONTRIBUTORS:
        rows.append([names[name], *(f"{results[corner]['drift'][name][celsius]:.3f}"
                                    for corner in CORNERS for celsius in ends)])
    lines += table(["Contributor", *(f"{corner}, to {celsius:g} C (mV)" for corner in CORNERS for celsius in ends)],
                   rows)

    lines += ["5. Model against the transistors' VREF", "---------------------------------------", "",
              "The table gives the model row from the same block runs, as bench model printed it, with the",
              "worst of the 128 codes.", ""]
    rows = []
    for corner, (_, figures) in runs.items():
        rows.append([corner, f"{figures['vout_model']:.6f}", f"{figures['vout_top']:.6f}",
                     f"{figures['vout_err_mv']:.4f}", f"{figures['trim_model_err_mv']:.4f}"])
    hot = runs["ff_hot"][1]
    frozen_mv = (frozen_pnp(design) - hot["vout_top"]) * 1e3
    rows.append(["ff_hot, PNP law of tt", f"{hot['vout_top'] + frozen_mv / 1e3:.6f}", f"{hot['vout_top']:.6f}",
                 f"{frozen_mv:.4f}", ""])
    lines += table(["Corner", "Model VREF (V)", "Transistor VREF (V)", "Error (mV)", "Worst code error (mV)"], rows)
    lines += ["The last row solves ff_hot with the PNP law taken at tt, so the PNP's saturation current",
              "does not follow the resistor corner. The model row allows 3 mV.", ""]
    RECORD.write_text("\n".join(lines))
    print("\n".join(lines))
    if missed:
        raise SystemExit(f"model_sweep: row {', row '.join(missed)} of bench trim missed its limit; see {RECORD}")


if __name__ == "__main__":
    main(sys.argv[1:])
