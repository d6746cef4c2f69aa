# -----------------------------------------------------------------------------
# trim.py  trim code law and trim search
# -----------------------------------------------------------------------------
"""Code pins, the string's code-to-VREF law and the search for a trim code.

The code is two's complement on TRIM0..TRIM6, so code 0 selects the
untrimmed tap T64 and tap = code + 64. Tap k of the string sits at

    VREF(k) = VBG (Rbottom + k Rfine) / (Rbottom + 127 Rfine + Rtop)
"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 7
TAPS = 1 << BITS
LOWEST = -(TAPS // 2)
HIGHEST = TAPS // 2 - 1

# Current trim code on ITRIM0..ITRIM5, two's complement as well
CURRENT_BITS = 6


class TrimError(ValueError):
    """The input cannot give a code or a figure."""


# -----------------------------------------------------------------------------
# Codes and pins
# -----------------------------------------------------------------------------
def limits(bits=BITS):
    """Lowest and highest code of a two's complement word."""
    if bits not in (CURRENT_BITS, BITS):
        raise TrimError(f"a code has {CURRENT_BITS} or {BITS} bits, not {bits}")
    return -(1 << (bits - 1)), (1 << (bits - 1)) - 1


def _code(code, bits=BITS):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TrimError(f"a code must be a whole number, not {code!r}")
    lowest, highest = limits(bits)
    if not lowest <= code <= highest:
        raise TrimError(f"code {code} lies outside {lowest} to {highest}")
    return int(code)


def tap_of(code):
    return _code(code) - LOWEST


def pin_levels(code, bits=BITS):
    """TRIM0..TRIM6 (or ITRIM0..ITRIM5) as 0 or 1, two's complement."""
    word = _code(code, bits) % (1 << bits)
    return [(word >> bit) & 1 for bit in range(bits)]


def codes(bits=BITS):
    lowest, highest = limits(bits)
    return list(range(lowest, highest + 1))


# -----------------------------------------------------------------------------
# String law
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class String:
    """Resistances of the string at one temperature, in ohms."""
    bottom: float             # VSS to T0
    fine: tuple               # T0 to T1, ..., T126 to T127
    top: float                # T127 to VBG

    def __post_init__(self):
        values = [self.bottom, self.top, *self.fine]
        if len(self.fine) != TAPS - 1:
            raise TrimError(f"the string needs {TAPS - 1} fine units, not {len(self.fine)}")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise TrimError("a resistance of the string is not a positive number")

    @property
    def total(self):
        return self.bottom + sum(self.fine) + self.top

    def ratios(self):
        """Tap voltage over VBG, T0 to T127."""
        below = self.bottom + np.concatenate(([0.0], np.cumsum(self.fine)))
        return below / self.total

    def vref(self, vbg, code):
        return vbg * self.ratios()[tap_of(code)]


def uniform(bottom, fine, top):
    """A string of equal fine units."""
    return String(bottom, (fine,) * (TAPS - 1), top)


# -----------------------------------------------------------------------------
# Measured sweeps
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sweep:
    """VREF against code, held in rising code order."""
    codes: np.ndarray
    volts: np.ndarray

    @property
    def steps(self):
        """Rise from each code to the next, in volts."""
        if np.any(np.diff(self.codes) != 1):
            raise TrimError("the sweep skips a code, so its steps are not defined")
        return np.diff(self.volts)

    def at(self, code):
        found = np.nonzero(self.codes == _code(code))[0]
        if found.size != 1:
            raise TrimError(f"the sweep has no code {code}")
        return float(self.volts[found[0]])


def sweep(codes_in, volts_in):
    """Codes and voltages in any order, as a Sweep in rising code order."""
    try:
        code_array = np.asarray(codes_in, dtype=float)
        volts = np.asarray(volts_in, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("a sweep holds something that is not a number") from None
    if code_array.ndim != 1 or volts.ndim != 1 or code_array.size != volts.size or code_array.size < 1:
        raise TrimError("a sweep needs two equal lists of at least one point")
    if not np.all(np.isfinite(code_array)) or not np.all(np.isfinite(volts)):
        raise TrimError("a sweep holds a value that is not finite")
    if np.any(code_array != np.round(code_array)):
        raise TrimError("a code of the sweep is not a whole number")
    code_array = code_array.astype(int)
    for code in code_array:
        _code(int(code))
    order = np.argsort(code_array, kind="stable")
    code_array, volts = code_array[order], volts[order]
    if np.any(np.diff(code_array) == 0):
        raise TrimError("a code appears twice in the sweep")
    return Sweep(code_array, volts)


def read_sweep(path):
    """A two-column table of code and VREF, as the benches write it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimError(f"{path.name} line {number} has {len(fields)} fields, not 2")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise TrimError(f"{path.name} line {number} is not two numbers") from None
    if not rows:
        raise TrimError(f"{path.name} holds no points")
    return sweep([row[0] for row in rows], [row[1] for row in rows])


def from_waveforms(time, vref, pins, read=1e-6, shortest=2e-6):
    """VREF of each code that the pins hold, averaged over the last `read` seconds of its span.

    The code at each time point is decoded from the pin voltages (seven
    for VREF, six for the current) against half their highest level. A
    span shorter than `shortest`, as the pins pass through while their
    edges skew, is passed over.
    """
    try:
        time = np.asarray(time, dtype=float)
        vref = np.asarray(vref, dtype=float)
        pins = np.asarray(pins, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("a waveform holds something that is not a number") from None
    bits = pins.shape[0] if pins.ndim == 2 else 0
    if time.ndim != 1 or vref.shape != time.shape or pins.shape != (bits, time.size) or time.size < 2 \
            or bits not in (CURRENT_BITS, BITS):
        raise TrimError(f"a sweep needs a time axis, VREF and {CURRENT_BITS} or {BITS} pins of equal length")
    if not all(np.all(np.isfinite(array)) for array in (time, vref, pins)) or np.any(np.diff(time) < 0):
        raise TrimError("a waveform holds a value that is not finite, or time runs back")
    if not 0 < read < shortest:
        raise TrimError("the read window must be positive and shorter than the shortest span")
    threshold = pins.max() / 2
    if threshold <= 0:
        raise TrimError("the code pins never rise")
    words = ((pins > threshold).astype(int) * (1 << np.arange(bits))[:, None]).sum(axis=0)
    signed = np.where(words >= 1 << (bits - 1), words - (1 << bits), words)

    edges = np.flatnonzero(np.diff(signed)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [time.size])) - 1
    found_codes, found_volts = [], []
    for start, end in zip(starts, ends):
        if time[end] - time[start] < shortest:
            continue
        window = time >= time[end] - read
        window[:start] = False
        window[end + 1:] = False
        span = time[window]
        if span.size < 2:
            raise TrimError(f"code {signed[start]} has under two points in its read window")
        found_codes.append(int(signed[start]))
        found_volts.append(float(np.trapezoid(vref[window], span) / (span[-1] - span[0])))
    if not found_codes:
        raise TrimError("the pins hold no code long enough to read")
    return sweep(found_codes, found_volts)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
def nearest_code(measured, target):
    """The code whose VREF lies nearest the target.

    VREF must rise with the code, because a tester searches a monotonic
    trim; a sweep that falls anywhere is refused rather than searched.
    """
    if not math.isfinite(target):
        raise TrimError("the trim target is not a number")
    if np.any(np.diff(measured.volts) <= 0):
        raise TrimError("VREF does not rise with the code")
    distance = np.abs(measured.volts - target)
    return int(measured.codes[int(np.argmin(distance))])


def predicted_code(untrimmed, target, step, bits=BITS):
    """The code that a nominal step would need to move VREF from its untrimmed value to the target."""
    if not all(math.isfinite(value) for value in (untrimmed, target, step)) or step <= 0:
        raise TrimError("a prediction needs finite voltages and a positive step")
    lowest, highest = limits(bits)
    return int(min(highest, max(lowest, round((target - untrimmed) / step))))


def window(centre, half, bits=BITS):
    """Codes within half of the centre, inside the code range."""
    centre = _code(centre, bits)
    lowest, highest = limits(bits)
    return list(range(max(lowest, centre - half), min(highest, centre + half) + 1))


def _settle(measured, codes, target, bits):
    """The nearest code of one window, or None and the centre of the next window."""
    if list(measured.codes) != codes:
        raise TrimError(f"a window of codes {codes[0]} to {codes[-1]} read back other codes")
    lowest, highest = limits(bits)
    code = nearest_code(measured, target)
    inside = (code != codes[0] or code == lowest) and (code != codes[-1] or code == highest)
    if inside:
        return code, None
    step = (measured.volts[-1] - measured.volts[0]) / (codes[-1] - codes[0])
    return None, predicted_code(measured.at(code) - step * code, target, step, bits)


def search(read, target, centre, half=4, rounds=4, bits=BITS):
    """The code nearest the target, read a window of codes at a time.

    read(codes) returns the Sweep of those codes. VREF rises with the code,
    so a nearest code inside a window is the nearest of all. One on a
    window's edge, short of the code range's own ends, moves the window to
    where the window's own mean step predicts the target.
    """
    for _ in range(rounds):
        codes = window(centre, half, bits)
        measured = read(codes)
        code, centre = _settle(measured, codes, target, bits)
        if code is not None:
            return code, measured
    raise TrimError(f"the search did not settle on a code in {rounds} windows")


@dataclass(frozen=True)
class Search:
    """One of two searches that share their runs."""
    target: float
    centre: int
    half: int = 4
    bits: int = BITS


def search_pair(read, first, second, rounds=4):
    """Two searches whose windows are read in the same runs.

    read(codes_first, codes_second) returns the two Sweeps. Each search
    moves its own window as search() does; one that has settled reads its
    last window again until the other settles too.
    """
    searches = [first, second]
    centres = [first.centre, second.centre]
    found = [None, None]
    for _ in range(rounds):
        windows = [found[index][2] if found[index] else window(centres[index], item.half, item.bits)
                   for index, item in enumerate(searches)]
        measured = read(*windows)
        for index, item in enumerate(searches):
            if found[index]:
                continue
            code, centres[index] = _settle(measured[index], windows[index], item.target, item.bits)
            if code is not None:
                found[index] = (code, measured[index], windows[index])
        if all(found):
            return [(code, sweep_) for code, sweep_, _ in found]
    raise TrimError(f"the searches did not both settle on a code in {rounds} windows")


def target_from_curve(temperatures, volts, nominal=1.2, at=27.0):
    """Trim target at one temperature: nominal plus the curve's offset from the midpoint of its extremes."""
    try:
        temperatures = np.asarray(temperatures, dtype=float)
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("a curve holds something that is not a number") from None
    if temperatures.ndim != 1 or temperatures.size != volts.size or temperatures.size < 3:
        raise TrimError("a curve needs two equal lists of at least three points")
    if not np.all(np.isfinite(temperatures)) or not np.all(np.isfinite(volts)):
        raise TrimError("a curve holds a value that is not finite")
    order = np.argsort(temperatures)
    temperatures, volts = temperatures[order], volts[order]
    if not temperatures[0] <= at <= temperatures[-1]:
        raise TrimError(f"the curve does not reach {at:g} C")
    middle = (volts.max() + volts.min()) / 2
    return nominal + float(np.interp(at, temperatures, volts)) - middle
