# -----------------------------------------------------------------------------
# model.py  error and noise model of the Ankor core
# -----------------------------------------------------------------------------
"""Error and noise model of the Ankor reference.

The core is solved from its own equations, with the laws of one PNP unit,
one resistor unit and the amplifier taken from block simulations:

    A    = VBE1(I1)                  Q1, one unit
    B    = VBE2(I2) + I2 R3          Q2, eight units in parallel
    A - B = VOS                      amplifier offset at the loop's levels
    VBG  = A + (I1 + A/Rp) R1 = B + (I2 + B/Rp) R2
    VREF = VBG (Rbottom + (code + 64) Rfine) / Rstring

The current output follows from the same solution, with R_F and R_X as
counts of one resistor unit and the trim's weights as counts of its
mirror units:

    I_VI  = VBG / R_F + (VBG - A) / R_X
    IBIAS = I_VI W(code) / N_MP x N_OUT / N_REF
"""
import importlib.util
import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import measure, trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class ModelError(ValueError):
    """The parameters cannot give a figure."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


# -----------------------------------------------------------------------------
# Design counts
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    r1_units: int
    r1_trims: int
    r2_units: int
    r2_trims: int
    r3_units: int
    rp_units: int
    string_bottom_units: int
    string_top_units: int
    string_top_segments: int
    q1_units: int
    q2_units: int


@dataclass(frozen=True)
class Lengths:
    """Lengths of the resistor pieces whose laws the model bench runs, um."""
    unit: float
    trim: float
    scale: float
    fine: float
    segment: float


def _resistors(root):
    spec = importlib.util.spec_from_file_location("resistors", Path(root) / "ip/resistors.py")
    resistors = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(resistors)
    return resistors


def lengths_of(root):
    resistors = _resistors(root)
    return Lengths(unit=resistors.UNIT_LENGTH, trim=resistors.TRIM_LENGTH, scale=resistors.SCALE_LENGTH,
                   fine=resistors.FINE_LENGTH, segment=resistors.STRING_TOP_SEGMENT_LENGTH)


def design_of(root):
    """Counts from ip/resistors.py and the PNP array's schematic."""
    root = Path(root)
    resistors = _resistors(root)
    main = resistors.rnet_row()
    scale = resistors.scale_row()
    if resistors.FINE_UNITS != trim.TAPS - 1:
        raise ModelError(f"the string has {resistors.FINE_UNITS} fine units, not {trim.TAPS - 1}")

    emitters = {"EA": 0, "EB": 0}
    text = (root / "ip/pnp_array.sp").read_text()
    for match in re.finditer(r"(?mi)^x\S+\s+\S+\s+\S+\s+(\S+)\s+sky130_fd_pr__pnp_05v5\S*", text):
        emitter = match.group(1).upper()
        if emitter in emitters:
            emitters[emitter] += 1
    if not all(emitters.values()):
        raise ModelError("the PNP array's schematic has no unit on EA or on EB")
    if scale.count("pa") != scale.count("pb"):
        raise ModelError("the two scale resistors have different unit counts")

    return Design(r1_units=main.count("r1"), r1_trims=main.count("r1trim"),
                  r2_units=main.count("r2"), r2_trims=main.count("r2trim"),
                  r3_units=main.count("r3"), rp_units=scale.count("pa"),
                  string_bottom_units=resistors.STRING_BOTTOM_UNITS,
                  string_top_units=resistors.STRING_TOP_UNITS, string_top_segments=1,
                  q1_units=emitters["EA"], q2_units=emitters["EB"])


@dataclass(frozen=True)
class CurrentDesign:
    """Counts of the current output: resistor units, mirror units and code weights."""
    rf_units: int
    rx_units: int
    unit_length: float
    mp_units: int             # PMOS units of the V-to-I's output device
    fixed_units: int          # PMOS units always into SUM
    coarse_units: tuple       # PMOS units steered by ITRIM bits 3, 4 and 5
    feed_units: int           # PMOS units into the fine divider
    divider_units: int        # NMOS diode units of the fine divider
    fine_units: tuple         # NMOS units steered by bits 0, 1 and 2, out of SUM while low
    reference_units: int      # sink units on SUM
    output_units: int         # sink units on each IBIAS pin

    def weight(self, code):
        """IBIAS over the V-to-I's current at one code."""
        word = trim._code(code, trim.CURRENT_BITS) + (1 << (trim.CURRENT_BITS - 1))
        bits = [(word >> bit) & 1 for bit in range(trim.CURRENT_BITS)]
        coarse = sum(bit * units for bit, units in zip(bits[3:], self.coarse_units))
        fine = sum((1 - bit) * units for bit, units in zip(bits[:3], self.fine_units))
        into_sum = self.fixed_units + coarse - fine * self.feed_units / self.divider_units
        return into_sum / self.mp_units * self.output_units / self.reference_units


def _count(text, pattern):
    return len(re.findall(pattern, text, re.IGNORECASE | re.MULTILINE))


def current_design_of(root):
    """Counts from the V-to-I's, the trim's and the sinks' schematics."""
    root = Path(root)
    vtoi = (root / "ip/vtoi.sp").read_text()
    lengths = {float(value) for value in
               re.findall(r"(?mi)^xr[fx]\d+\s.*res_high_po_0p35\s+l=([\d.]+)", vtoi)}
    if len(lengths) != 1:
        raise ModelError(f"R_F and R_X are not built from one unit length: {sorted(lengths)}")
    itrim = (root / "ip/itrim.sp").read_text()
    isink = (root / "ip/isink.sp").read_text()
    unit = r"\s+\S+\s+PI\s+VDD\s+VDD\s+sky130_fd_pr__pfet_g5v0d10v5\s"
    divider = r"\s+\S+\s+FINE\s+VSS\s+VSS\s+sky130_fd_pr__nfet_g5v0d10v5\s"
    design = CurrentDesign(
        rf_units=_count(vtoi, r"^xrf\d+\s.*res_high_po_0p35"),
        rx_units=_count(vtoi, r"^xrx\d+\s.*res_high_po_0p35"),
        unit_length=lengths.pop(),
        mp_units=_count(itrim, r"^xmp\d+" + unit),
        fixed_units=_count(itrim, r"^xfix\d+" + unit),
        coarse_units=tuple(_count(itrim, rf"^xc{bit}[a-z]+" + unit) for bit in (3, 4, 5)),
        feed_units=_count(itrim, r"^xfeed\d*" + unit),
        divider_units=_count(itrim, r"^xfd\d+" + divider),
        fine_units=tuple(_count(itrim, rf"^xf{bit}[a-z]+" + divider) for bit in (0, 1, 2)),
        reference_units=_count(isink, r"^x\S+\s+SUM\s+\S+\s+\S+\s+VSS\s+sky130_fd_pr__nfet_g5v0d10v5\s"),
        output_units=_count(isink, r"^x\S+\s+IBIAS0\s+\S+\s+\S+\s+VSS\s+sky130_fd_pr__nfet_g5v0d10v5\s"))
    counts = [design.rf_units, design.rx_units, design.mp_units, design.fixed_units, *design.coarse_units,
              design.feed_units, design.divider_units, *design.fine_units, design.reference_units,
              design.output_units]
    if not all(counts):
        raise ModelError(f"a group of the current output has no units: {design}")
    return design


# -----------------------------------------------------------------------------
# Device laws
# -----------------------------------------------------------------------------
def _table(values, what, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} holds something that is not a number") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{what} is empty or holds a value that is not finite")
    if shape is not None and array.shape != shape:
        raise ModelError(f"{what} has shape {array.shape}, not {shape}")
    return array


def _axis(values, what):
    array = _table(values, what)
    if array.ndim != 1 or array.size < 2 or np.any(np.diff(array) <= 0):
        raise ModelError(f"{what} must rise in at least two steps")
    return array


def _at_temperature(temperatures, values, celsius, what):
    """Linear in temperature between the run's points, exact on them."""
    if not temperatures[0] - 1e-9 <= celsius <= temperatures[-1] + 1e-9:
        raise ModelError(f"{what} covers {temperatures[0]:g} to {temperatures[-1]:g} C, not {celsius:g} C")
    return np.array([np.interp(celsius, temperatures, column) for column in np.atleast_2d(values.T)]).squeeze()


@dataclass(frozen=True)
class PnpLaw:
    """VBE of one unit against emitter current and temperature."""
    temperatures: np.ndarray
    log_currents: np.ndarray
    vbe: np.ndarray

    def at(self, celsius):
        """VBE against emitter current at one temperature."""
        row = _at_temperature(self.temperatures, self.vbe, celsius, "the PNP run")

        def vbe(current):
            if not current > 0:
                raise ModelError(f"no VBE for an emitter current of {current:g} A")
            log_current = math.log10(current)
            if not self.log_currents[0] <= log_current <= self.log_currents[-1]:
                raise ModelError(f"{current:g} A lies outside the PNP run's currents")
            return float(np.interp(log_current, self.log_currents, row))

        return vbe

    def __call__(self, current, celsius):
        return self.at(celsius)(current)

    def resistance(self, current, celsius):
        """Small-signal emitter resistance dVBE/dIE."""
        vbe = self.at(celsius)
        step = 1e-3
        return (vbe(current * (1 + step)) - vbe(current * (1 - step))) / (2 * step * current)


RESISTOR_PIECES = ("unit", "trim", "scale", "fine", "segment")


@dataclass(frozen=True)
class ResistorLaw:
    """Each resistor piece against temperature: core unit, core trim, Rp unit, fine unit, string segment."""
    temperatures: np.ndarray
    values: dict

    def __call__(self, celsius):
        return {name: float(_at_temperature(self.temperatures, self.values[name], celsius, "the resistor run"))
                for name in RESISTOR_PIECES}


@dataclass(frozen=True)
class AmplifierLaw:
    """Input difference that holds the output at the loop's level."""
    temperatures: np.ndarray
    offset: np.ndarray
    gain_db: float

    def __call__(self, celsius):
        return float(_at_temperature(self.temperatures, self.offset, celsius, "the amplifier run"))


@dataclass(frozen=True)
class NoiseLaw:
    """Block densities at the corner's temperature, V/sqrt(Hz)."""
    frequency: np.ndarray
    amplifier: np.ndarray
    q1: np.ndarray
    q2: np.ndarray
    loop: np.ndarray          # amplifier and follower, VBG over (INP - INN)


# Mismatch contributors, as named in Deviation and the parameter file
CONTRIBUTORS = ("offset", "dvbe", "r1", "r2", "r3", "rp", "string")


@dataclass(frozen=True)
class Mismatch:
    """Sigmas of the block samples: volts for offsets, fractions for resistors.

    Where the samples were run at several temperatures, deviations holds
    each sample's deviation from the mean, samples by temperatures by
    CONTRIBUTORS, so that a die can keep its own drift.
    """
    samples: int
    source: str
    offset: float
    dvbe: float
    r1: float
    r2: float
    r3: float
    rp: float
    string: float
    temperatures: np.ndarray | None = None
    deviations: np.ndarray | None = None


@dataclass(frozen=True)
class UnitLaw:
    """The V-to-I's resistor unit against temperature."""
    temperatures: np.ndarray
    ohms: np.ndarray

    def __call__(self, celsius):
        return float(_at_temperature(self.temperatures, self.ohms, celsius, "the V-to-I resistor run"))


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float
    pnp: PnpLaw
    resistor: ResistorLaw
    amplifier: AmplifierLaw
    noise: NoiseLaw | None = None
    mismatch: Mismatch | None = None
    current: UnitLaw | None = None


def _section(data, key):
    if not isinstance(data.get(key), dict):
        raise ModelError(f"the parameter file has no section {key}")
    return data[key]


def _field(section, key, name):
    if key not in section:
        raise ModelError(f"section {name} of the parameter file has no {key}")
    return section[key]


def parameters_from(data):
    """Parameters from the dictionary that the model bench writes."""
    if not isinstance(data, dict):
        raise ModelError("the parameter file does not hold a table")
    pnp = _section(data, "pnp")
    temperatures = _axis(_field(pnp, "temperatures", "pnp"), "pnp temperatures")
    log_currents = _axis(_field(pnp, "log10_currents", "pnp"), "pnp currents")
    vbe = _table(_field(pnp, "vbe", "pnp"), "pnp vbe", (temperatures.size, log_currents.size))

    resistor = _section(data, "resistor")
    resistor_temperatures = _axis(_field(resistor, "temperatures", "resistor"), "resistor temperatures")
    size = (resistor_temperatures.size,)
    pieces = {name: _table(_field(resistor, name, "resistor"), f"resistor {name}", size)
              for name in RESISTOR_PIECES}
    if any(np.any(values <= 0) for values in pieces.values()):
        raise ModelError("a resistor value is not positive")

    amplifier = _section(data, "amplifier")
    amplifier_temperatures = _axis(_field(amplifier, "temperatures", "amplifier"), "amplifier temperatures")
    offset = _table(_field(amplifier, "offset", "amplifier"), "amplifier offset", (amplifier_temperatures.size,))
    gain_db = float(_table(_field(amplifier, "gain_db", "amplifier"), "amplifier gain"))

    noise = None
    if "noise" in data:
        section = _section(data, "noise")
        frequency = _axis(_field(section, "frequency", "noise"), "noise frequency")
        size = (frequency.size,)
        loop = _table(_field(section, "loop_real", "noise"), "loop", size) \
            + 1j * _table(_field(section, "loop_imag", "noise"), "loop", size)
        noise = NoiseLaw(frequency,
                         _table(_field(section, "amplifier", "noise"), "amplifier noise", size),
                         _table(_field(section, "q1", "noise"), "Q1 noise", size),
                         _table(_field(section, "q2", "noise"), "Q2 noise", size),
                         loop)

    mismatch = None
    if "mismatch" in data:
        section = _section(data, "mismatch")
        sigmas = {name: float(_table(_field(section, name, "mismatch"), f"sigma of {name}"))
                  for name in CONTRIBUTORS}
        samples = int(_field(section, "samples", "mismatch"))
        drift_temperatures = deviations = None
        if "deviations" in section:
            drift_temperatures = _axis(_field(section, "temperatures", "mismatch"), "mismatch temperatures")
            table = _section(section, "deviations")
            shape = (samples, drift_temperatures.size)
            deviations = np.stack([_table(_field(table, name, "mismatch deviations"), f"deviations of {name}", shape)
                                   for name in CONTRIBUTORS], axis=-1)
        mismatch = Mismatch(samples, str(_field(section, "source", "mismatch")), **sigmas,
                            temperatures=drift_temperatures, deviations=deviations)

    current = None
    if "current" in data:
        section = _section(data, "current")
        current_temperatures = _axis(_field(section, "temperatures", "current"), "current temperatures")
        ohms = _table(_field(section, "unit_ohm", "current"), "current unit", (current_temperatures.size,))
        if np.any(ohms <= 0):
            raise ModelError("the V-to-I resistor unit is not positive")
        current = UnitLaw(current_temperatures, ohms)

    return Parameters(corner=str(data.get("corner", "")),
                      temperature=float(_table(_field(data, "temperature", "top"), "temperature")),
                      pnp=PnpLaw(temperatures, log_currents, vbe),
                      resistor=ResistorLaw(resistor_temperatures, pieces),
                      amplifier=AmplifierLaw(amplifier_temperatures, offset, gain_db),
                      noise=noise, mismatch=mismatch, current=current)


def load(path):
    """Parameters from a file; a missing or garbled file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None
    return parameters_from(data)


# -----------------------------------------------------------------------------
# Core solution
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Deviation:
    """Mismatch of one die: offsets in volts, resistors as fractions."""
    offset: float = 0.0       # amplifier, in series with INP
    dvbe: float = 0.0         # Q1 against the Q2 units, in series with Q1's emitter
    r1: float = 0.0
    r2: float = 0.0
    r3: float = 0.0
    rp: float = 0.0           # Rp from A against Rp from B
    string: float = 0.0       # tap ratio of the untrimmed tap


NOMINAL = Deviation()


@dataclass(frozen=True, eq=False)
class Die:
    """Mismatch of one die at the block run's temperatures, linear between them."""
    temperatures: np.ndarray
    values: np.ndarray        # temperatures by CONTRIBUTORS

    def at(self, celsius):
        return Deviation(*_at_temperature(self.temperatures, self.values, celsius, "the die's mismatch"))


def _deviation_at(deviation, celsius):
    return deviation.at(celsius) if isinstance(deviation, Die) else deviation


@dataclass(frozen=True)
class Point:
    temperature: float
    i1: float
    i2: float
    a: float
    b: float
    vbg: float
    vref: float
    r1: float
    r2: float
    r3: float
    ratio: float              # VREF over VBG at the point's code


@dataclass(frozen=True)
class Core:
    """The core's resistors and the trim string at one temperature."""
    r1: float
    r2: float
    r3: float
    rp_a: float
    rp_b: float
    string: trim.String


def core_at(design, laws, celsius, deviation=NOMINAL):
    piece = laws.resistor(celsius)
    unit = piece["unit"]
    rp = design.rp_units * piece["scale"] if design.rp_units else math.inf
    string = trim.uniform(design.string_bottom_units * unit, piece["fine"],
                          design.string_top_units * unit + design.string_top_segments * piece["segment"])
    return Core(r1=(design.r1_units * unit + design.r1_trims * piece["trim"]) * (1 + deviation.r1),
                r2=(design.r2_units * unit + design.r2_trims * piece["trim"]) * (1 + deviation.r2),
                r3=design.r3_units * unit * (1 + deviation.r3),
                rp_a=rp * (1 + deviation.rp), rp_b=rp, string=string)


def _parallel(*values):
    return 1 / sum(1 / value for value in values)


def solve(design, laws, celsius, deviation=NOMINAL, offset=None, code=0):
    """I1, I2, VBG and VREF at one code from the core's equations at one temperature."""
    deviation = _deviation_at(deviation, celsius)
    core = core_at(design, laws, celsius, deviation)
    vos = (laws.amplifier(celsius) if offset is None else offset) + deviation.offset

    unit_vbe = laws.pnp.at(celsius)

    def vbe1(current):
        return unit_vbe(current / design.q1_units) + deviation.dvbe

    def vbe2(current):
        return unit_vbe(current / design.q2_units)

    def levels(i2):
        b = vbe2(i2) + i2 * core.r3
        a = b + vos
        vbg = b + (i2 + b / core.rp_b) * core.r2
        i1 = (vbg - a) / core.r1 - a / core.rp_a
        return i1, a, b, vbg

    def balance(log_i2):
        i1, a, _, _ = levels(10.0 ** log_i2)
        return vbe1(i1) - a

    # Bracket the working point, scanning down from the highest current:
    # there the balance is negative, and it turns positive below the working
    # point. Further down, an offset larger than I2 R2 gives a second,
    # false root where I1 vanishes.
    high = laws.pnp.log_currents[-1] + math.log10(min(design.q1_units, design.q2_units)) - 0.01
    floor = laws.pnp.log_currents[0] + math.log10(max(design.q1_units, design.q2_units))
    high_value = _balance_or_none(balance, high)
    while high_value is None and high > floor:
        high -= 0.05
        high_value = _balance_or_none(balance, high)
    low, low_value = high, high_value
    while low_value is not None and low_value < 0 and low > floor:
        high = low
        low -= 0.05
        low_value = _balance_or_none(balance, low)
    if high_value is None or high_value >= 0 or low_value is None or low_value < 0:
        raise ModelError(f"the core has no working point at {celsius:g} C within the PNP run's currents")
    for _ in range(60):
        middle = (low + high) / 2
        value = balance(middle)
        if (value > 0) == (low_value > 0):
            low, low_value = middle, value
        else:
            high = middle

    i2 = 10.0 ** ((low + high) / 2)
    i1, a, b, vbg = levels(i2)
    ratio = core.string.ratios()[trim.tap_of(code)] * (1 + deviation.string)
    return Point(celsius, i1, i2, a, b, vbg, vbg * ratio, core.r1, core.r2, core.r3, ratio)


def vref_codes(design, laws, celsius):
    """VREF at every code, lowest first."""
    point = solve(design, laws, celsius)
    return point.vbg * core_at(design, laws, celsius).string.ratios()


def vtoi_current(design, current, laws, celsius, deviation=NOMINAL):
    """The V-to-I's current from the core's VBG and A at one temperature."""
    if laws.current is None:
        raise ModelError("the parameters hold no V-to-I resistor run")
    point = solve(design, laws, celsius, deviation)
    unit = laws.current(celsius)
    return point.vbg / (current.rf_units * unit) + (point.vbg - point.a) / (current.rx_units * unit)


def ibias_codes(design, current, laws, celsius):
    """IBIAS at every current code, lowest first."""
    i_vi = vtoi_current(design, current, laws, celsius)
    return np.array([i_vi * current.weight(code) for code in trim.codes(trim.CURRENT_BITS)])


def ibias_curve(design, current, laws, temperatures, code=0, deviation=NOMINAL):
    """IBIAS at one code against temperature."""
    return np.array([vtoi_current(design, current, laws, celsius, deviation) * current.weight(code)
                     for celsius in temperatures])


def _balance_or_none(balance, log_i2):
    try:
        return balance(log_i2)
    except ModelError:
        return None


def feedback(design, laws, point):
    """Loop feedback factor beta = -d(A - B)/dVBG, and the emitter resistances of Q1 and Q2."""
    core = core_at(design, laws, point.temperature)
    re1 = laws.pnp.resistance(point.i1 / design.q1_units, point.temperature) / design.q1_units
    re2 = laws.pnp.resistance(point.i2 / design.q2_units, point.temperature) / design.q2_units
    lower_a = _parallel(re1, core.rp_a)
    lower_b = _parallel(core.r3 + re2, core.rp_b)
    beta = lower_b / (core.r2 + lower_b) - lower_a / (core.r1 + lower_a)
    return beta, re1, re2


def tc_ppm(design, laws, temperatures, deviation=NOMINAL):
    """Box-method coefficient of the model's VREF, and the curve."""
    vref = [solve(design, laws, celsius, deviation).vref for celsius in temperatures]
    return measure.box_tc_ppm(temperatures, vref), np.array(vref)


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Budget:
    sensitivity: dict         # volts of VREF per unit of each deviation
    sigma: dict               # volts of VREF from each contributor

    @property
    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.sigma.values()))


def sensitivities(design, laws, celsius):
    """dVREF/d(deviation), by central differences on the full solution."""
    step = 1e-4
    result = {}
    for name in CONTRIBUTORS:
        high = solve(design, laws, celsius, replace(NOMINAL, **{name: step})).vref
        low = solve(design, laws, celsius, replace(NOMINAL, **{name: -step})).vref
        result[name] = (high - low) / (2 * step)
    return result


def budget(design, laws, celsius):
    if laws.mismatch is None:
        raise ModelError("the parameters hold no mismatch sigmas")
    slopes = sensitivities(design, laws, celsius)
    sigma = {name: abs(slopes[name]) * getattr(laws.mismatch, name) for name in CONTRIBUTORS}
    return Budget(slopes, sigma)


def dice(laws, count, seed=1):
    """Deviations of count dice drawn from the block sigmas.

    With deviations over temperature, each die is a normal draw with the
    samples' own covariance across contributors and temperatures: a sum of
    the centred samples with independent normal weights.
    """
    if laws.mismatch is None:
        raise ModelError("the parameters hold no mismatch sigmas")
    generator = np.random.default_rng(seed)
    if laws.mismatch.deviations is not None:
        samples = laws.mismatch.deviations
        if samples.shape[0] < 2:
            raise ModelError("a drift over temperature needs two or more block samples")
        centred = (samples - samples.mean(axis=0)).reshape(samples.shape[0], -1)
        weights = generator.standard_normal((count, samples.shape[0]))
        drawn = (weights @ centred / math.sqrt(samples.shape[0] - 1)).reshape(count, *samples.shape[1:])
        return [Die(laws.mismatch.temperatures, values) for values in drawn]
    draws = generator.standard_normal((count, len(CONTRIBUTORS)))
    sigmas = np.array([getattr(laws.mismatch, name) for name in CONTRIBUTORS])
    return [Deviation(*row) for row in draws * sigmas]


def sample(design, laws, celsius, count, seed=1):
    """VREF of count dice drawn from the block sigmas, solved in full."""
    return np.array([solve(design, laws, celsius, deviation).vref for deviation in dice(laws, count, seed)])


# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Trimmed:
    """One die after a trim at one temperature, and its curve at the chosen code."""
    code: int
    untrimmed: float          # VREF at code 0 at the trim temperature
    temperatures: np.ndarray
    vref: np.ndarray
    worst_celsius: float
    error: float              # largest distance of the curve from the nominal, volts


def trim_die(design, laws, target, temperatures, deviation=NOMINAL, step=1.09e-3, half=4,
             trim_celsius=27.0, nominal=1.2):
    """The trim bench's search on the model: a guess from the untrimmed VREF, windows of codes, the nearest kept."""
    try:
        temperatures = np.asarray(temperatures, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the curve's temperatures are not numbers") from None
    if temperatures.ndim != 1 or temperatures.size < 2 or not np.all(np.isfinite(temperatures)):
        raise ModelError("the curve needs two or more finite temperatures")
    if not all(math.isfinite(value) for value in (target, nominal)):
        raise ModelError("the trim target or the nominal is not a number")

    at_trim = solve(design, laws, trim_celsius, deviation)
    string = _deviation_at(deviation, trim_celsius).string
    volts = at_trim.vbg * core_at(design, laws, trim_celsius).string.ratios() * (1 + string)

    def read(codes):
        return trim.sweep(codes, [volts[trim.tap_of(code)] for code in codes])

    untrimmed = float(volts[trim.tap_of(0)])
    code, _ = trim.search(read, target, trim.predicted_code(untrimmed, target, step), half)

    curve = np.array([solve(design, laws, celsius, deviation, code=code).vref for celsius in temperatures])
    worst = int(np.argmax(np.abs(curve - nominal)))
    return Trimmed(code, untrimmed, temperatures, curve, float(temperatures[worst]),
                   float(abs(curve[worst] - nominal)))


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Noise:
    frequency: np.ndarray
    density: dict = field(default_factory=dict)      # V/sqrt(Hz) at VREF, each contributor

    @property
    def total_density(self):
        return np.sqrt(sum(values ** 2 for values in self.density.values()))

    def rms(self, name=None, low=10.0, high=100e3):
        values = self.total_density if name is None else self.density[name]
        inside = (self.frequency >= low * (1 - 1e-9)) & (self.frequency <= high * (1 + 1e-9))
        power = values[inside] ** 2
        frequency = self.frequency[inside]
        return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def noise(design, laws, celsius):
    """Output noise by contributor, through the loop's own transfer.

    Each source is referred to the amplifier's input (A - B at a fixed VBG),
    and the loop gives VBG = H / (1 + H beta) times that sum.
    """
    if laws.noise is None:
        raise ModelError("the parameters hold no noise densities")
    core = core_at(design, laws, celsius)
    beta, re1, re2 = feedback(design, laws, solve(design, laws, celsius))
    kt4 = 4 * BOLTZMANN * (celsius + KELVIN)

    # Referred sources
    node_a = _parallel(core.r1, re1, core.rp_a)
    node_b = _parallel(core.r2, core.r3 + re2, core.rp_b)
    upper_b = _parallel(core.r2, core.rp_b)
    to_a = _parallel(core.r1, core.rp_a) / (_parallel(core.r1, core.rp_a) + re1)
    to_b = upper_b / (upper_b + core.r3 + re2)
    flat = np.ones_like(laws.noise.frequency)
    referred = {
        "amplifier": laws.noise.amplifier,
        "q1": laws.noise.q1 * to_a,
        "q2": laws.noise.q2 * to_b,
        "r1": math.sqrt(kt4 / core.r1) * node_a * flat,
        "r2": math.sqrt(kt4 / core.r2) * node_b * flat,
        "r3": math.sqrt(kt4 * core.r3) * to_b * flat,
        "rp": math.hypot(math.sqrt(kt4 / core.rp_a) * node_a, math.sqrt(kt4 / core.rp_b) * node_b) * flat,
    }
    loop = laws.noise.loop
    closed = np.abs(loop / (1 + loop * beta))
    ratio = core.string.ratios()[trim.tap_of(0)]
    density = {name: values * closed * ratio for name, values in referred.items()}
    below = ratio * core.string.total
    density["string"] = math.sqrt(kt4 * below * (core.string.total - below) / core.string.total) * flat
    return Noise(laws.noise.frequency, density), beta
