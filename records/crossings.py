#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# crossings.py  short benches at the specification's range crossings
# -----------------------------------------------------------------------------
"""Run the short benches once at each crossing and write doc/crossings.rst.

Each crossing gets its own configuration and netlist copy under
build/crossings/, so the locked corners stay as they are. Where the
res_xhigh_po body coefficient is restored, every res_xhigh_po length in the
bias and start-up cells is scaled by 1 + tc1 dT + tc2 dT^2, because ngspice
drops both terms of the kit's model.
"""
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from record import commit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/crossings"
CELLS = ["bias", "startup", "amp", "follower", "rail", "pnp_array", "rnet", "string", "tree", "shifter",
         "vtoi", "itrim", "isink"]
BENCHES = ["top_tran", "top_loop", "top_psrr", "top_line", "top_codes", "top_icomp", "amp_gain", "pnp_dvbe",
           "rnet_ratio"]
POSTS = {"top_codes": "python3 -m ankor.post codes top_codes.raw"}

# res_xhigh_po body, the kit's model at its nominal sheet resistance
TC1 = -2.47e-3
TC2 = 2.7e-6
TNOM = 25

# Logic supply at each crossing, its lowest with the lowest VDD
VDDL = {2.7: 1.62, 3.3: 1.8, 3.6: 1.98}

# name, process, vdd, temp, res and cap, coefficient restored
CROSSINGS = [
    ("ss_2v7_cold", "ss", 2.7, -40, None, False),
    ("ss_3v6_cold", "ss", 3.6, -40, None, False),
    ("ff_2v7_hot", "ff", 2.7, 125, None, False),
    ("sf_cold", "sf", 3.3, -40, None, False),
    ("sf_hot", "sf", 3.3, 125, None, False),
    ("fs_cold", "fs", 3.3, -40, None, False),
    ("fs_hot", "fs", 3.3, 125, None, False),
    ("ss_low_rc_cold", "ss", 2.7, -40, "low", False),
    ("ss_low_rc_hot", "ss", 2.7, 125, "low", False),
    ("ff_low_rc_cold", "ff", 3.6, -40, "low", False),
    ("ff_high_rc_cold", "ff", 3.6, -40, "high", False),
    ("ff_high_rc_hot", "ff", 3.6, 125, "high", False),
    ("tt_cold_tc", "tt", 3.3, -40, None, True),
    ("tt_hot_tc", "tt", 3.3, 125, None, True),
    ("ss_cold_tc", "ss", 2.7, -40, "high", True),
    ("ff_hot_tc", "ff", 3.6, 125, "low", True),
]

# figure, heading, and the row whose limits judge it ("" for none)
FIGURES = [
    ("top_tran.vout", "VREF (V)", "ankor.limits:vout"),
    ("top_tran.t_settle_us", "Settle (us)", "ankor.limits:startup"),
    ("top_tran.overshoot_pct", "Overshoot (%)", ""),
    ("top_tran.idd_ua", "IDD (uA)", "ankor.limits:idd"),
    ("top_loop.pm_deg", "PM (deg)", "ankor.limits:pm"),
    ("top_loop.ugf_hz", "UGF (kHz)", ""),
    ("top_loop.fold_margin_mv", "Fold margin (mV)", "fold"),
    ("top_psrr.psrr_dc_db", "PSRR DC (dB)", "ankor.limits:psrr_dc"),
    ("top_line.line_step_mv", "1 us line step (mV)", "ankor:line_step"),
    ("top_codes.trim_low_v", "Code -64 (V)", "ankor:trim_low"),
    ("top_codes.trim_high_v", "Code +63 (V)", "ankor:trim_high"),
    ("top_codes.trim_step_mv", "Step (mV)", "ankor:trim_step"),
    ("top_tran.ibias0_ua", "IBIAS0 (uA)", ""),
    ("top_tran.iout_settle_us", "IBIAS0 settle (us)", "ankor:iout_ramp"),
    ("top_icomp.iout_compliance_pct", "IBIAS0 compliance (%)", "ankor:iout_compliance"),
    ("amp_gain.gain_db", "Amp gain (dB)", "amp:gain"),
    ("pnp_dvbe.dvbe_ratio", "dVBE / VT ln 8", "pnp_array:dvbe_ratio"),
    ("rnet_ratio.k", "R1 / R3", "rnet:ratio"),
]

# The fold nodes must stay 100 mV above the sinks' saturation edge.
FOLD_MARGIN_MV = 100


def limits(row):
    """(lowest, highest) of a [[spec]] row in signoff/, or of the fold margin."""
    if not row:
        return None, None
    if row == "fold":
        return FOLD_MARGIN_MV, None
    config, name = row.split(":")
    specs = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())["spec"]
    found = [spec for spec in specs if spec["name"] == name]
    if len(found) != 1:
        raise SystemExit(f"crossings.py: no single row {name} in signoff/{config}.toml")
    return found[0].get("min"), found[0].get("max")


CONFIG = """kind = "models"
kit = "sky130"
name = "{name}"

[models]
no_liberty = "a crossing run outside sign-off"

[library]
cells = {cells}
schematic = "build/crossings/{name}/{{cell}}.sp"

[spice]
options = "reltol=1e-4"

[[corner]]
name = "{name}"
process = "{process}"
vdd = {vdd}
temp = {temp}
params = {{vddl = {vddl}}}
{rescap}
{benches}
"""


def scale(temp):
    delta = temp - TNOM
    return 1 + TC1 * delta + TC2 * delta * delta


def netlists(name, temp, restored):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (ROOT / "ip" / f"{cell}.sp").read_text()
        if restored and cell in ("bias", "startup"):
            text = re.sub(r"(res_xhigh_po_0p35 l=)([\d.]+)",
                          lambda match: f"{match.group(1)}{float(match.group(2)) * scale(temp):.4f}", text)
        (folder / f"{cell}.sp").write_text(text)
    return folder


def run(crossing):
    name, process, vdd, temp, rescap, restored = crossing
    folder = netlists(name, temp, restored)
    config = folder / f"{name}.toml"
    config.write_text(CONFIG.format(
        name=name, cells=CELLS, process=process, vdd=vdd, temp=temp, vddl=VDDL[vdd],
        rescap=f'res = "{rescap}"\ncap = "{rescap}"' if rescap else "",
        benches="\n".join(f'[[bench]]\nname = "{bench}"\ndeck = "bench/{bench}.sp"\n'
                           + (f'post = "{POSTS[bench]}"\n' if bench in POSTS else "") for bench in BENCHES)))
    figures = {}
    for bench in BENCHES:
        done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", name],
                              cwd=ROOT, capture_output=True, text=True)
        line = re.search(rf"(?m)^{bench} {name}: (.*)$", done.stdout)
        if line is None:
            continue
        # A figure printed more than once shows as a range, low..high
        for key, low, high in re.findall(r"(\w+)=([-+\d.eE]+?)(?:\.\.([-+\d.eE]+))?(?:,|$)", line.group(1)):
            figures[f"{bench}.{key}"] = (float(low), float(high)) if high else float(low)
    return crossing, figures


def cell(figure, value):
    if value is None:
        return "no value", True
    if isinstance(value, tuple):
        return " to ".join(cell(figure, end)[0] for end in value), False
    if figure == "top_loop.ugf_hz":
        value /= 1000
    text = f"{value:.4g}" if abs(value) >= 1e-3 else "0"
    return text, False


def table(results):
    lines = [".. Generated by records/crossings.py (make crossings); do not edit.", "",
             "Crossings", "=========", "",
             f"Run of {date.today().isoformat()} on commit {commit('ip', 'bench')}, `make crossings`, with the schematic",
             "netlists of every cell.",
             "A mark (*) is a figure outside its limit, and a miss is listed below the table.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - Process, VDD, temperature"]
    lines += [f"     - {heading}" for _, heading, _ in FIGURES]
    misses = []
    for (name, process, vdd, temp, rescap, restored), figures in results:
        conditions = f"{process}, {vdd} V, {temp} C"
        if rescap:
            conditions += f", R and C {rescap}"
        if restored:
            conditions += ", xhigh_po coefficient restored"
        lines += [f"   * - {name}", f"     - {conditions}"]
        for figure, heading, row in FIGURES:
            lowest, highest = limits(row)
            value = figures.get(figure)
            text, missing = cell(figure, value)
            ends = value if isinstance(value, tuple) else (value,)
            outside = value is not None and any((lowest is not None and end < lowest)
                                                or (highest is not None and end > highest) for end in ends)
            if missing or outside:
                misses.append(f"- {name}: {heading} {text}")
                text += " (*)"
            lines.append(f"     - {text}")
    lines += ["", "Misses", "------", ""] + (misses or ["None."]) + [""]
    return "\n".join(lines)


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, CROSSINGS))
    (ROOT / "doc/crossings.rst").write_text(table(results))
    print(table(results))


if __name__ == "__main__":
    main()
