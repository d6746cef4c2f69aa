# -----------------------------------------------------------------------------
# runner.py  decks of the command benches and their runs
# -----------------------------------------------------------------------------
import copy
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ankor import measure, post, rawfile, silent, trim  # noqa: E402


class BenchError(RuntimeError):
    """A block run failed or printed no figures."""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
class Runner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; signoff runs this bench") from None

    def deck(self, name, params, lines=(), header=None, body=None, title=None):
        """Title, kit, cells and the body of bench/model_NAME.sp, or of another deck."""
        params = {"vdd": self.vdd, "vddl": self.vddl, "corner_temp": self.temperature, **params}
        text = [title or f"model_{name}  model bench, corner {self.corner}",
                header or self.header,
                f".include {self.netlist}",
                f".include {ROOT / 'bench/gate_load.sp'}",
                f".include {ROOT / 'bench/code_pins.sp'}"]
        text += [f".param {key}={value:.12g}" for key, value in params.items()]
        text += [f".csparam {key}={value:.12g}" for key, value in params.items()]
        text += list(lines)
        text += [body if body is not None else (ROOT / f"bench/model_{name}.sp").read_text(), ".end", ""]
        return "\n".join(text)

    def run(self, name, text, tag=None):
        tag = tag or name
        deck = self.folder / f"{tag}.sp"
        deck.write_text(text)
        log = self.folder / f"{tag}.log"
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=600)
        printed = log.read_text()
        if result.returncode != 0 or re.search(r"(?mi)^\s*error", printed):
            raise BenchError(f"ngspice failed on {deck.name}; see {log.name}")
        return printed

    def table(self, name, columns):
        path = self.folder / name
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"cannot read {name}: {error}") from None
        if data.shape[1] != columns:
            raise BenchError(f"{name} has {data.shape[1]} columns, not {columns}")
        return data

    def points(self, printed, key, count):
        found = [line.split()[1:] for line in printed.splitlines() if line.startswith(key + " ")]
        rows = []
        for fields in found:
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise BenchError(f"unreadable {key} line: {' '.join(fields)}") from None
        if not rows or any(len(row) != count for row in rows):
            raise BenchError(f"the run printed no complete {key} line")
        return rows


def string_instance(name, top, prefix, bottom="0"):
    """One trim string from top to bottom, its taps named prefix0 to prefix127."""
    taps = [f"{prefix}{index}" for index in range(trim.TAPS)]
    rows = [f"{name} {top}"] + ["+ " + " ".join(taps[start:start + 16]) for start in range(0, trim.TAPS, 16)]
    return rows + [f"+ {bottom} string"]


# -----------------------------------------------------------------------------
# Codes through the pins
# -----------------------------------------------------------------------------
# A 60 us power-up at the first code, then each code held in turn, with the
# 5 ns edges of a logic cell behind 1 kOhm
POWER_UP_S = 60e-6
EDGE_S = 5e-9

# Holds of a sweep of every code: VREF settles through the string's own
# resistance in 5 us, the sinks' gate line in about 10 us
VREF_HOLD_S = 5e-6
CURRENT_HOLD_S = 10e-6


def pin_sources(codes, level, bits, prefix, slots, hold):
    """PWL sources on the code pins that hold each code in turn, the last one to the end."""
    codes = list(codes) + [codes[-1]] * (slots - len(codes))
    changes = [POWER_UP_S + hold * index for index in range(slots - 1)]
    lines = []
    for bit in range(bits):
        levels = [trim.pin_levels(code, bits)[bit] * level for code in codes]
        points = [(0.0, levels[0])]
        for time, before, after in zip(changes, levels, levels[1:]):
            points += [(time, before), (time + EDGE_S, after)]
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl("
                     + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")")
    return lines


def read_windows(runner, codes, current_codes, hold, celsius):
    """VREF and IBIAS0 at each code of a window each, read through the pins in one run of bench/trim_window.sp."""
    slots = max(len(codes), len(current_codes))
    lines = pin_sources(codes, runner.vddl, trim.BITS, "bit", slots, hold)
    lines += pin_sources(current_codes, runner.vddl, trim.CURRENT_BITS, "ibit", slots, hold)
    body = (ROOT / "bench/trim_window.sp").read_text()
    params = {"trim_temp": celsius, "stop_time": POWER_UP_S + hold * (slots - 1)}
    runner.run("window", runner.deck("window", params, top_cells() + lines, body=body),
               tag=f"window_{codes[0]}_{codes[-1]}_{current_codes[0]}_{current_codes[-1]}")
    path = runner.folder / "trim_window.raw"
    try:
        return post.code_sweep(path), post.current_sweep(path)
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise BenchError(f"the window of codes: {error}") from None


def _halves(runner, codes, read):
    """Two halves of a sweep of every code, run at once in folders of their own, as one sweep."""
    def one(index):
        half = copy.copy(runner)
        half.folder = runner.folder / f"half{index}"
        half.folder.mkdir(exist_ok=True)
        return read(half, codes[index * len(codes) // 2:(index + 1) * len(codes) // 2])

    with ThreadPoolExecutor(max_workers=2) as pool:
        first, second = pool.map(one, (0, 1))
    return trim.sweep(list(first.codes) + list(second.codes), list(first.volts) + list(second.volts))


def code_sweep(runner):
    """VREF of the whole reference at every code, driven through its pins at the current code 0."""
    def read(half, codes):
        return read_windows(half, codes, [0], VREF_HOLD_S, runner.temperature)[0]

    return _halves(runner, trim.codes(), read)


def current_sweep(runner):
    """IBIAS0 of the whole reference at every current code, driven through its pins at the VREF code 0."""
    def read(half, codes):
        return read_windows(half, [0], codes, CURRENT_HOLD_S, runner.temperature)[1]

    return _halves(runner, trim.codes(trim.CURRENT_BITS), read)


def top_cells():
    """The top wiring of ip/ankor.sp; the cells come from the netlist."""
    text = (ROOT / "ip/ankor.sp").read_text()
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


def counted_body(deck, resistors):
    """A deck less its title and includes, with the silent resistors' pairs set just before its noise analysis."""
    lines = [line for line in deck.read_text().splitlines()[1:] if not line.lower().startswith(".include")]
    analyses = [index for index, line in enumerate(lines) if re.match(r"\s*noise\s", line, re.IGNORECASE)]
    if len(analyses) != 1:
        raise BenchError(f"{deck.name} holds {len(analyses)} noise analyses, not one")
    index = analyses[0]
    indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
    return lines[:index] + [indent + line for line in silent.alter_lines(resistors)] + lines[index:]
