# -----------------------------------------------------------------------------
# runner.py  decks of the command benches and their runs
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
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


def code_sweep(runner):
    """VREF of the whole reference at every code, driven through its pins, as top_codes runs it."""
    text = (ROOT / "bench/top_codes.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in text if not line.lower().startswith(".include"))
    runner.run("codes", runner.deck("codes", {}, top_cells(), body=body))
    try:
        return post.code_sweep(runner.folder / "top_codes.raw")
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise BenchError(f"the code sweep: {error}") from None


def current_sweep(runner):
    """IBIAS0 of the whole reference at every current code, driven through its pins, as top_icodes runs it."""
    text = (ROOT / "bench/top_icodes.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in text if not line.lower().startswith(".include"))
    runner.run("icodes", runner.deck("icodes", {}, top_cells(), body=body))
    try:
        return post.current_sweep(runner.folder / "top_icodes.raw")
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise BenchError(f"the current code sweep: {error}") from None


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
