#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py  model bench: block runs, error model, whole reference
# -----------------------------------------------------------------------------
"""Usage: python3 bench/model.py [SAMPLES [WORKERS]]
       python3 bench/model.py vout|codes
       python3 bench/model.py mismatch [SAMPLES [WORKERS]]
       python3 bench/model.py current

Run by signoff as the command of benches model and model_iout, once a
corner, in $SIGNOFF_DIR. It simulates the blocks through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, writes their laws to model_parameters.json, solves the
model, and compares its VREF with its own run of the whole reference.
WORKERS block samples run at once (3 by default). The modes run one part
each after the laws: `vout` the untrimmed whole reference, `codes` its
sweep of every code, and `mismatch` the block samples at the corner's
temperature alone with the model's budget. With `current`, it runs
the laws that the core's levels need and the V-to-I's resistor unit, and
compares the model's IBIAS0 at every current code with a run of the whole
reference.
"""
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import model, post, trim  # noqa: E402
from runner import BenchError, Runner, code_sweep, current_sweep, string_instance, top_cells  # noqa: E402

# Box-method grid of top_tc, and the amplifier's coarser one
GRID = np.arange(-40.0, 125.1, 5.0)
AMPLIFIER_GRID = [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0, 110.0, 125.0]
LOG_CURRENTS = np.round(np.arange(-8.0, -4.3 + 1e-9, 0.05), 4)
SAMPLES = 30
SAMPLE_WORKERS = 3

# Temperatures of the block mismatch samples, as in bench/model_mismatch.sp
MISMATCH_GRID = [-40.0, 27.0, 125.0]

# Parts of the bench that a mode runs alone: the untrimmed VREF, the sweep
# of every code, or the block samples at the corner's temperature
MODES = ("vout", "codes", "mismatch")

# Working state: the start-up off, VBG within 1 mV of the model's level
STARTUP_OFF_V = 0.1
LEVEL_ERROR_V = 1e-3


# -----------------------------------------------------------------------------
# Block laws
# -----------------------------------------------------------------------------
def merge(grid, corner, celsius):
    """Grid rows plus the corner's row, in rising temperature."""
    temperatures = np.append(GRID, celsius)
    rows = np.vstack([grid, corner])
    order = np.argsort(temperatures, kind="stable")
    temperatures, rows = temperatures[order], rows[order]
    keep = np.append(np.diff(temperatures) > 1e-9, True)
    return temperatures[keep], rows[keep]


def pnp_law(runner):
    runner.run("pnp", runner.deck("pnp", {}))
    count = LOG_CURRENTS.size
    grid = runner.table("pnp_grid.txt", 2)
    corner = runner.table("pnp_corner.txt", 2)
    if grid.shape[0] != GRID.size * count or corner.shape[0] != count:
        raise BenchError("the PNP run's sweep has the wrong number of points")
    if not np.allclose(grid[:count, 0], LOG_CURRENTS) or not np.allclose(corner[:, 0], LOG_CURRENTS):
        raise BenchError("the PNP run's currents are not the model's grid")
    temperatures, vbe = merge(grid[:, 1].reshape(GRID.size, count), corner[:, 1], runner.temperature)
    return {"temperatures": temperatures.tolist(), "log10_currents": LOG_CURRENTS.tolist(), "vbe": vbe.tolist()}


def pnp_noise(runner, i1, i2):
    runner.run("pnp_noise", runner.deck("pnp_noise", {"i1": i1, "i2": i2}))
    return runner.table("pnp_noise_q1.txt", 2), runner.table("pnp_noise_q2.txt", 2)


def resistor_law(runner, lengths):
    params = {f"{name}_length": getattr(lengths, name) for name in model.RESISTOR_PIECES}
    runner.run("res", runner.deck("res", params))
    columns = 2 * len(model.RESISTOR_PIECES)
    values = slice(1, columns, 2)
    grid = runner.table("res_grid.txt", columns)
    corner = runner.table("res_corner.txt", columns)
    temperatures, values = merge(grid[:, values], corner[:, values], runner.temperature)
    law = {"temperatures": temperatures.tolist()}
    law.update({name: values[:, index].tolist() for index, name in enumerate(model.RESISTOR_PIECES)})
    return law


def unit_law(runner, length):
    runner.run("unit", runner.deck("unit", {"unit_length": length}))
    grid = runner.table("unit_grid.txt", 2)
    corner = runner.table("unit_corner.txt", 2)
    temperatures, ohms = merge(grid[:, 1:], corner[:, 1:], runner.temperature)
    return {"temperatures": temperatures.tolist(), "unit_ohm": ohms[:, 0].tolist()}


def write_sweep(path, measured):
    """A sweep of every code as the two columns that trim.read_sweep reads, for the datasheet's curves."""
    np.savetxt(path, np.column_stack([measured.codes, measured.volts]), fmt=["%d", "%.9e"])


def pwl(temperatures, values):
    pairs = ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temperatures, values))
    return f"pwl(temper, {pairs})"


def amplifier_law(runner, levels, beta):
    temperatures = sorted(set(AMPLIFIER_GRID + [runner.temperature]))
    lines = [f"blevel_b level_b 0 v = {pwl(temperatures, [levels[t].b for t in temperatures])}",
             f"blevel_vbg level_vbg 0 v = {pwl(temperatures, [levels[t].vbg for t in temperatures])}",
             f"blevel_core level_core_ua 0 v = "
             f"{pwl(temperatures, [1e6 * (levels[t].i1 + levels[t].i2) for t in temperatures])}"]
    lines += string_instance("xstring", "vbg", "t")
    printed = runner.run("amp", runner.deck("amp", {"beta": beta}, lines))
    rows = runner.points(printed, "amp_point", 4)
    offsets = {}
    for celsius, offset, vbg_error, start in rows:
        if start > STARTUP_OFF_V or abs(vbg_error) > LEVEL_ERROR_V:
            raise BenchError(f"the amplifier run has no working state at {celsius:g} C")
        offsets[round(celsius, 6)] = offset
    if len(offsets) != len(temperatures):
        raise BenchError("the amplifier run missed a temperature")
    loop = runner.table("amp_loop.txt", 4)
    noise = runner.table("amp_noise.txt", 2)
    gain_db = 20 * np.log10(abs(loop[0, 1] + 1j * loop[0, 3]))
    keys = sorted(offsets)
    return {"temperatures": keys, "offset": [offsets[key] for key in keys], "gain_db": float(gain_db)}, loop, noise


def mismatch(runner, levels, beta, count, workers=SAMPLE_WORKERS, grid=MISMATCH_GRID):
    """Block deviations of fixed-seed mismatch samples over temperature, and their sigmas at the corner.

    With one temperature in the grid, only the sigmas are kept.
    """
    header = runner.header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if ".param MC_MM_SWITCH=1" not in header:
        raise BenchError("the kit header has no mismatch switch")
    if runner.temperature not in grid:
        raise BenchError(f"the corner's {runner.temperature:g} C is not among the mismatch run's temperatures")
    temperatures = sorted(levels)
    laws = {"level_a": [levels[t].a for t in temperatures], "level_b": [levels[t].b for t in temperatures],
            "level_eb": [levels[t].b - levels[t].i2 * levels[t].r3 for t in temperatures],
            "level_vbg": [levels[t].vbg for t in temperatures],
            "level_core_ua": [1e6 * (levels[t].i1 + levels[t].i2) for t in temperatures],
            "level_i1_ua": [1e6 * levels[t].i1 for t in temperatures],
            "level_i2_ua": [1e6 * levels[t].i2 for t in temperatures]}
    lines = [".param MC_MM_SWITCH=1", *string_instance("xstring", "vbg", "t"),
             *string_instance("xratio", "d_vbg", "d_t")]
    lines += [f"b{node} {node} 0 v = {pwl(temperatures, values)}" for node, values in laws.items()]

    def one(seed):
        seeded = re.sub(r"seed=\d+", f"seed={seed}", header)
        body = re.sub(r"(?m)^foreach celsius .*$", "foreach celsius " + " ".join(f"{t:g}" for t in grid),
                      (ROOT / "bench/model_mismatch.sp").read_text())
        text = runner.deck("mismatch", {"beta": beta}, lines, header=seeded, body=body)
        printed = runner.run("mismatch", text, tag=f"mismatch_{seed}")
        rows = {round(row[0], 6): row[1:] for row in runner.points(printed, "sample_point", 9)}
        if sorted(rows) != sorted(grid):
            raise BenchError(f"mismatch sample {seed} printed {sorted(rows)} C, not {grid}")
        for celsius, row in rows.items():
            if row[7] > STARTUP_OFF_V:
                raise BenchError(f"mismatch sample {seed} has no working state at {celsius:g} C")
        return [rows[celsius][:7] for celsius in grid]

    # Samples are independent runs, so a few share the cores that the
    # other corners leave free
    with ThreadPoolExecutor(max_workers=workers) as pool:
        data = np.array(list(pool.map(one, range(1, count + 1))))

    # Offsets in volts about their mean, the rest as fractions of their mean
    mean = data.mean(axis=0)
    deviations = data - mean
    deviations[:, :, 2:] /= mean[:, 2:]
    corner = deviations[:, list(grid).index(runner.temperature), :]
    sigma = {name: float(np.std(corner[:, index], ddof=1)) for index, name in enumerate(model.CONTRIBUTORS)}
    result = {"samples": count, "source": f"{count} fixed-seed mismatch samples of the blocks at this corner",
              **sigma}
    if len(grid) > 1:
        result["temperatures"] = list(grid)
        result["deviations"] = {name: deviations[:, :, index].tolist()
                                for index, name in enumerate(model.CONTRIBUTORS)}
    return result


def whole_reference(runner):
    text = runner.deck("top", {}, top_cells())
    printed = runner.run("top", text)
    vout, start = runner.points(printed, "top_point", 2)[0]
    if start > STARTUP_OFF_V or not 1.144 < vout < 1.256:
        raise BenchError(f"the whole reference did not settle in its window ({vout:.4f} V)")
    return vout


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def current_output(runner, design, data, celsius):
    """Model against transistors for IBIAS0 at every current code."""
    current = model.current_design_of(ROOT)
    data["current"] = unit_law(runner, current.unit_length)
    path = runner.folder / "model_parameters.json"
    path.write_text(json.dumps(data, indent=1))
    laws = model.load(path)
    point = model.solve(design, laws, celsius)
    i_vi = model.vtoi_current(design, current, laws, celsius)
    predicted = model.ibias_codes(design, current, laws, celsius)
    print(f"vbg_model = {point.vbg:.6f}")
    print(f"a_model = {point.a:.6f}")
    print(f"vtoi_model_ua = {i_vi * 1e6:.5f}")
    print(f"vtoi_share_pct = {100 * (point.vbg - point.a) / (current.rx_units * laws.current(celsius)) / i_vi:.3f}")

    measured = current_sweep(runner)
    write_sweep(runner.folder / "current_sweep.txt", measured)
    lowest, highest = trim.limits(trim.CURRENT_BITS)
    if measured.codes.size != highest - lowest + 1:
        raise BenchError(f"the current code sweep gave {measured.codes.size} codes, not {highest - lowest + 1}")
    steps = 100 * measured.steps / measured.volts[:-1]
    print(f"iout_low_ua = {measured.at(lowest) * 1e6:.5f}")
    print(f"iout_zero_ua = {measured.at(0) * 1e6:.5f}")
    print(f"iout_high_ua = {measured.at(highest) * 1e6:.5f}")
    print(f"iout_step_pct = {steps.max():.4f}")
    print(f"iout_step_pct = {steps.min():.4f}")
    print(f"iout_step_max_code = {int(measured.codes[1 + int(steps.argmax())])}")
    print(f"iout_step_min_code = {int(measured.codes[1 + int(steps.argmin())])}")
    error = 100 * (predicted - measured.volts) / measured.volts
    worst = int(np.argmax(np.abs(error)))
    print(f"iout_zero_model_ua = {predicted[-lowest] * 1e6:.5f}")
    print(f"iout_model_worst_code = {int(measured.codes[worst])}")
    print(f"iout_model_err_pct = {abs(error[worst]):.4f}")


def first_laws(runner, design, temperatures):
    """Resistor and PNP laws, the core's levels with no offset, and the feedback factor at the corner."""
    celsius = runner.temperature
    resistor = resistor_law(runner, model.lengths_of(ROOT))
    pnp = pnp_law(runner)
    data = {"corner": runner.corner, "temperature": celsius, "pnp": pnp, "resistor": resistor,
            "amplifier": {"temperatures": [-40.0, 125.0], "offset": [0.0, 0.0], "gain_db": 0.0}}
    first = model.parameters_from(data)
    levels = {t: model.solve(design, first, t, offset=0.0) for t in sorted(set(list(temperatures) + [celsius]))}
    beta, _, _ = model.feedback(design, first, levels[celsius])
    return data, levels, beta


def main(argv):
    if argv[:1] == ["current"]:
        return main_current()
    mode = argv[0] if argv[:1] and argv[0] in MODES else None
    counts = argv[1:] if mode else argv
    samples = int(counts[0]) if counts else (SAMPLES if mode in (None, "mismatch") else 0)
    workers = int(counts[1]) if len(counts) > 1 else SAMPLE_WORKERS
    if samples < 0 or workers < 1 or (mode == "mismatch" and not samples):
        raise BenchError(f"cannot run {samples} samples on {workers} workers")
    runner = Runner()
    design = model.design_of(ROOT)
    celsius = runner.temperature
    data, levels, beta = first_laws(runner, design, AMPLIFIER_GRID + MISMATCH_GRID)
    at_corner = levels[celsius]

    # Amplifier, PNP noise at the solved currents, block mismatch
    data["amplifier"], loop, amplifier_noise = amplifier_law(runner, levels, beta)
    q1, q2 = pnp_noise(runner, at_corner.i1, at_corner.i2)
    frequency = amplifier_noise[:, 0]
    for name, table in (("loop", loop), ("Q1 noise", q1), ("Q2 noise", q2)):
        if table.shape[0] != frequency.size or not np.allclose(table[:, 0], frequency):
            raise BenchError(f"the {name} run's frequencies differ from the amplifier's")
    data["noise"] = {"frequency": frequency.tolist(), "amplifier": amplifier_noise[:, 1].tolist(),
                     "q1": q1[:, 1].tolist(), "q2": q2[:, 1].tolist(),
                     "loop_real": loop[:, 1].tolist(), "loop_imag": loop[:, 3].tolist()}
    if samples:
        grid = [celsius] if mode == "mismatch" else MISMATCH_GRID
        data["mismatch"] = mismatch(runner, levels, beta, samples, workers, grid)
    path = runner.folder / "model_parameters.json"
    path.write_text(json.dumps(data, indent=1))

    # Model
    laws = model.load(path)
    point = model.solve(design, laws, celsius)
    codes = model.vref_codes(design, laws, celsius)
    tc, _ = model.tc_ppm(design, laws, GRID)
    print(f"vbg_model = {point.vbg:.6f}")
    print(f"i1_ua = {point.i1 * 1e6:.4f}")
    print(f"i2_ua = {point.i2 * 1e6:.4f}")
    print(f"amp_offset_uv = {laws.amplifier(celsius) * 1e6:.3f}")
    print(f"amp_gain_db = {laws.amplifier.gain_db:.2f}")
    print(f"tc_model_ppm = {tc:.3f}")
    if laws.mismatch is not None:
        budget = model.budget(design, laws, celsius)
        print(f"Block sigmas from {laws.mismatch.source}")
        print(f"block_offset_sigma_mv = {laws.mismatch.offset * 1e3:.4f}")
        print(f"block_dvbe_sigma_mv = {laws.mismatch.dvbe * 1e3:.4f}")
        print(f"block_r3_sigma_pct = {laws.mismatch.r3 * 1e2:.4f}")
        for name in model.CONTRIBUTORS:
            print(f"sigma_{name}_mv = {budget.sigma[name] * 1e3:.4f}")
        print(f"sigma_model_mv = {budget.total * 1e3:.4f}")
    noise, _ = model.noise(design, laws, celsius)
    for name in noise.density:
        print(f"noise_{name}_uvrms = {noise.rms(name) * 1e6:.3f}")
    print(f"noise_model_uvrms = {noise.rms() * 1e6:.3f}")

    # Whole reference, untrimmed and at every code
    if mode in (None, "vout"):
        vout = whole_reference(runner)
        print(f"vout_top = {vout:.6f}")
        print(f"vout_model = {point.vref:.6f}")
        print(f"vout_err_mv = {(point.vref - vout) * 1e3:.4f}")
    if mode not in (None, "codes"):
        return
    measured = code_sweep(runner)
    write_sweep(runner.folder / "code_sweep.txt", measured)
    if measured.codes.size != trim.TAPS:
        raise BenchError(f"the code sweep gave {measured.codes.size} codes, not {trim.TAPS}")
    post.code_figures(measured)
    distance = np.abs(codes - measured.volts)
    worst = int(measured.codes[int(np.argmax(distance))])
    print(f"trim_model_worst_code = {worst}")
    print(f"trim_model_err_mv = {distance.max() * 1e3:.4f}")


def main_current():
    runner = Runner()
    design = model.design_of(ROOT)
    data, levels, beta = first_laws(runner, design, AMPLIFIER_GRID)
    data["amplifier"], _, _ = amplifier_law(runner, levels, beta)
    current_output(runner, design, data, runner.temperature)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, model.ModelError, trim.TrimError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"model bench: {error}")
