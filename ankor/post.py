# -----------------------------------------------------------------------------
# post.py  bench post scripts for signoff
# -----------------------------------------------------------------------------
"""Usage: python3 -m ankor.post tc RAWFILE [VECTOR [SCALE]]
       python3 -m ankor.post noise RAWFILE
       python3 -m ankor.post codes RAWFILE

tc prints `tc_ppm = value` from the temperature sweep that top_tc writes, and
refuses when any point is outside the working state.
noise prints the integrated output noise and its share from each block,
from the integrated noise plot (noise2) that bench/top_noise.py writes, with
and without the silent resistors that it lists in top_noise_counted.txt.
codes prints VREF at the lowest, untrimmed and highest codes and the largest
and smallest step, from a transient in which the code pins count through
every code.
"""
import math
import os
import sys
from pathlib import Path

from . import measure, rawfile, silent, trim


# Untrimmed window and the start-up's off level, for the working state
WINDOW_V = (1.144, 1.256)
STARTUP_OFF_V = 0.1


def tc(path, vector="vref_v", scale="temperature"):
    plot = rawfile.last_plot(path)
    temperatures, voltages = plot[scale].real, plot[vector].real
    outside = [f"{t:g} C" for t, v in zip(temperatures, voltages) if not WINDOW_V[0] < v < WINDOW_V[1]]
    if "vs_v" in plot.vectors:
        outside += [f"{t:g} C (start-up on)" for t, v in zip(temperatures, plot["vs_v"].real) if v > STARTUP_OFF_V]
    if outside:
        raise measure.MeasureError(f"no working state at {', '.join(outside)}, so no coefficient")
    print(f"tc_ppm = {measure.box_tc_ppm(temperatures, voltages):.4f}")
    print(f"vref_min = {voltages.min():.6f}")
    print(f"vref_max = {voltages.max():.6f}")


# Component suffixes of a device's noise; a name without one is the device's total.
COMPONENTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
              "ib", "ic", "rb", "rc", "re", "thermal"}


def noise_by_block(plot, top="xtop.xloop.", unread=()):
    """{block: integrated rms volts} from a noise2 plot, blocks named by their instance.

    A device whose total reads nan fails the plot, except in the blocks
    named in unread, where it is counted and left out; the count comes back
    as the second value.
    """
    squares = {}
    skipped = {}
    for name, values in plot.vectors.items():
        name = _bare(name)
        if not name.startswith("onoise_total") or name == "onoise_total":
            continue
        device = name[len("onoise_total") + 1:]
        separator = "." if device.startswith("m.") else "_"
        if device.rsplit(separator, 1)[-1] in COMPONENTS:
            continue
        path = device.split(".", 1)[1] if "." in device else device
        block = path[len(top):].split(".")[0] if path.startswith(top) else path.split(".")[0]
        value = float(abs(values[0]))
        if math.isnan(value):
            if block not in unread:
                raise measure.MeasureError(f"the noise of {device} reads nan")
            skipped[block] = skipped.get(block, 0) + 1
            continue
        squares[block] = squares.get(block, 0.0) + value ** 2
    if not squares:
        raise measure.MeasureError("the noise plot names no device's contribution")
    return {block: square ** 0.5 for block, square in squares.items()}, skipped


def _bare(name):
    """ngspice writes a noise plot's vectors as v(NAME)."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# Band of the noise row, and the block whose MOS noise is replaced
BAND_HZ = (10.0, 100e3)
TREE = "xtree"
BOLTZMANN = 1.380649e-23


def tree_noise(path, celsius):
    """Thermal noise of the tree's on-resistance over the band, from the file that top_noise writes beside its plot."""
    plot = rawfile.last_plot(path.with_name(path.stem + "_tree.raw"))
    ohms = float(plot["tree_ohm"].real[0])
    if not 0 < ohms < 1e6:
        raise measure.MeasureError(f"the tree's on-resistance reads {ohms:g} Ohm")
    return ohms, (4 * BOLTZMANN * (celsius + 273.15) * ohms * (BAND_HZ[1] - BAND_HZ[0])) ** 0.5


def counted_noise(plot):
    """{resistor path: integrated rms volts} of the noise pairs across silent resistors."""
    counted = {}
    prefix = "onoise_total_" + silent.COUNTED
    for name, values in plot.vectors.items():
        name = _bare(name)
        if not name.startswith(prefix):
            continue
        path = name[len(prefix):]
        if path.rsplit("_", 1)[-1] in COMPONENTS:
            continue
        value = float(abs(values[0]))
        if math.isnan(value):
            raise measure.MeasureError(f"the noise of the pair across {path} reads nan")
        counted[path] = value
    return counted


def name_parts(path, top="xtop.xloop."):
    """xtop.xloop.xbias.xref1 as ['bias', 'xref1']."""
    parts = (path[len(top):] if path.startswith(top) else path).split(".")
    return [parts[0].lstrip("x")] + parts[1:]


def noise(path):
    plot = rawfile.last_plot(path)
    totals = [values for name, values in plot.vectors.items() if _bare(name) == "onoise_total"]
    if len(totals) != 1:
        raise measure.MeasureError("the noise plot has no onoise_total")
    simulated = float(abs(totals[0][0]))
    if math.isnan(simulated):
        raise measure.MeasureError("the total noise reads nan")
    blocks, unread = noise_by_block(plot, unread=(TREE,))

    # The tree's switches carry no current, and their channel noise then
    # reads far below 4kTR, or nan where a switch is off, so their share is
    # swapped for a resistor's.
    if TREE not in blocks:
        raise measure.MeasureError("the noise plot has no contribution from the switch tree")
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set, so the tree's thermal noise has no temperature")
    ohms, resistor = tree_noise(path, float(os.environ["SIGNOFF_TEMP"]))
    switches = blocks.pop(TREE)
    blocks["tree"] = resistor
    total = (simulated ** 2 - switches ** 2 + resistor ** 2) ** 0.5

    # Silent resistors, counted by their pairs and listed by the bench
    try:
        listed = silent.read_table(path.with_name(path.stem + "_counted.txt"))
    except silent.SilentError as error:
        raise measure.MeasureError(f"{error} (bench/top_noise.py lists the counted resistors)") from None
    counted = counted_noise(plot)
    if set(counted) != set(listed):
        missing = sorted(set(listed) - set(counted)) + sorted(set(counted) - set(listed))
        raise measure.MeasureError(f"the pairs in the plot and the bench's list differ at {', '.join(missing[:4])}")
    counted_power = sum(volts ** 2 for volts in counted.values())
    by_block = {}
    for name, volts in counted.items():
        block = name_parts(name)[0]
        by_block[block] = by_block.get(block, 0.0) + volts ** 2

    print(f"vn_uvrms = {total * 1e6:.3f}")
    print(f"vn_silent_uvrms = {(total ** 2 - counted_power) ** 0.5 * 1e6:.3f}")
    print(f"vn_simulated_uvrms = {simulated * 1e6:.3f}")
    print(f"counted_resistors = {len(counted)}")
    print(f"counted_uvrms = {counted_power ** 0.5 * 1e6:.3f}")
    for block, power in sorted(by_block.items(), key=lambda item: -item[1]):
        print(f"counted_{block}_uvrms = {power ** 0.5 * 1e6:.3f}")
    for name in listed:
        print(f"counted_{'_'.join(name_parts(name))}_uvrms = {counted[name] * 1e6:.4g}")
    print(f"tree_kohm = {ohms / 1e3:.3f}")
    print(f"noise_tree_switches_uvrms = {switches * 1e6:.3f}")
    print(f"tree_switches_nan = {unread.get(TREE, 0)}")
    for block, volts in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"noise_{block.lstrip('x')}_uvrms = {volts * 1e6:.3f}")
    print(f"noise_sum_uvrms = {sum(volts ** 2 for volts in blocks.values()) ** 0.5 * 1e6:.3f}")


def _swept(path, what, pin, bits):
    """The vector ending in `what` at each code held on the pins named `pin`, with the start-up off."""
    plot = rawfile.last_plot(path)
    starts = [values for name, values in plot.vectors.items() if name.endswith(".start)")]
    if len(starts) != 1:
        raise measure.MeasureError("the sweep holds no single start-up node")
    if starts[0].real[-1] > STARTUP_OFF_V:
        raise measure.MeasureError("the start-up is still on at the sweep's end")
    found = [values for name, values in plot.vectors.items() if name.endswith(what)]
    if len(found) != 1:
        raise measure.MeasureError(f"the sweep holds no single vector {what}")
    pins = [plot[f"v({pin}{bit})"].real for bit in range(bits)]
    try:
        return trim.from_waveforms(plot["time"].real, found[0].real, pins)
    except trim.TrimError as error:
        raise measure.MeasureError(str(error)) from None


def code_sweep(path):
    """VREF at every code from a transient that writes v(vref), v(trim0) to v(trim6) and the start-up node."""
    return _swept(path, "v(vref)", "trim", trim.BITS)


def current_sweep(path):
    """IBIAS0 at every current code from a transient that writes IBIAS0, v(itrim0) to v(itrim5) and the start-up node."""
    return _swept(path, "vout0)", "itrim", trim.CURRENT_BITS)


def codes(path):
    code_figures(code_sweep(path))


def code_figures(measured):
    """Range and steps of a sweep of every code, as rows trim_low, trim_high and trim_step read them."""
    if measured.codes.size != trim.TAPS:
        raise measure.MeasureError(f"the sweep read {measured.codes.size} codes, not {trim.TAPS}")
    steps = measured.steps * 1e3
    print(f"trim_low_v = {measured.at(trim.LOWEST):.6f}")
    print(f"trim_zero_v = {measured.at(0):.6f}")
    print(f"trim_high_v = {measured.at(trim.HIGHEST):.6f}")
    print(f"trim_step_mv = {steps.max():.5f}")
    print(f"trim_step_mv = {steps.min():.5f}")
    print(f"trim_step_max_code = {int(measured.codes[1 + int(steps.argmax())])}")
    print(f"trim_step_min_code = {int(measured.codes[1 + int(steps.argmin())])}")


COMMANDS = {"tc": tc, "noise": noise, "codes": codes}


def main(argv):
    if len(argv) < 2 or argv[0] not in COMMANDS:
        raise SystemExit(__doc__)
    path = Path(argv[1])
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        COMMANDS[argv[0]](path, *argv[2:4])
    except (rawfile.RawFileError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"ankor.post: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
