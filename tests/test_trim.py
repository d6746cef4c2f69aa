# -----------------------------------------------------------------------------
# test_trim.py  trim code law and search
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ankor import trim

CASES = Path(__file__).resolve().parent / "cases"

# Ideal string, equal fine units
BOTTOM = 565e3
FINE = 545.0
TOP = 15.9e3
VBG = 1.3


def ideal_vref(code):
    total = BOTTOM + 127 * FINE + TOP
    return VBG * (BOTTOM + (code + 64) * FINE) / total


# Pins and taps
def test_pins_are_twos_complement():
    assert trim.pin_levels(0) == [0] * 7
    assert trim.pin_levels(-1) == [1] * 7
    assert trim.pin_levels(-64) == [0, 0, 0, 0, 0, 0, 1]
    assert trim.pin_levels(63) == [1, 1, 1, 1, 1, 1, 0]
    assert trim.pin_levels(5) == [1, 0, 1, 0, 0, 0, 0]
    assert trim.pin_levels(-6) == [0, 1, 0, 1, 1, 1, 1]


def test_current_pins_are_twos_complement():
    assert trim.limits(trim.CURRENT_BITS) == (-32, 31)
    assert trim.pin_levels(0, 6) == [0] * 6
    assert trim.pin_levels(-1, 6) == [1] * 6
    assert trim.pin_levels(-32, 6) == [0, 0, 0, 0, 0, 1]
    assert trim.pin_levels(31, 6) == [1, 1, 1, 1, 1, 0]
    assert trim.codes(6)[0] == -32 and trim.codes(6)[-1] == 31
    with pytest.raises(trim.TrimError):
        trim.pin_levels(32, 6)
    with pytest.raises(trim.TrimError):
        trim.limits(5)


def test_taps_run_from_lowest_code():
    assert trim.tap_of(-64) == 0
    assert trim.tap_of(0) == 64
    assert trim.tap_of(63) == 127
    assert trim.codes()[0] == -64 and trim.codes()[-1] == 63


@pytest.mark.parametrize("code", [-65, 64, 1.5, True, "3"])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(trim.TrimError):
        trim.pin_levels(code)


# String law
def test_string_of_equal_units_matches_closed_form():
    string = trim.uniform(BOTTOM, FINE, TOP)
    for code in (-64, -20, 0, 1, 37, 63):
        assert string.vref(VBG, code) == pytest.approx(ideal_vref(code), abs=1e-12)
    step = string.vref(VBG, 1) - string.vref(VBG, 0)
    assert step == pytest.approx(VBG * FINE / (BOTTOM + 127 * FINE + TOP), rel=1e-12)
    assert 1.08e-3 < step < 1.10e-3


def test_one_long_fine_unit_moves_only_the_taps_above_it():
    fine = [FINE] * 127
    fine[83] = 2 * FINE
    string = trim.String(BOTTOM, tuple(fine), TOP)
    ratios = string.ratios()
    steps = np.diff(ratios)
    assert steps[83] == pytest.approx(2 * steps[82], rel=1e-12)
    assert steps[84] == pytest.approx(steps[82], rel=1e-12)


def test_a_string_with_a_bad_unit_fails():
    with pytest.raises(trim.TrimError):
        trim.String(BOTTOM, (FINE,) * 126, TOP)
    with pytest.raises(trim.TrimError):
        trim.String(BOTTOM, (FINE,) * 126 + (float("nan"),), TOP)
    with pytest.raises(trim.TrimError):
        trim.uniform(-BOTTOM, FINE, TOP)


# Sweeps and search
def linear_sweep(order=1):
    codes = trim.codes()[::order]
    return trim.sweep(codes, [1.2 + 1.09e-3 * code for code in codes])


def test_search_finds_the_nearest_code_in_both_orders():
    for order in (1, -1):
        measured = linear_sweep(order)
        assert measured.codes[0] == -64
        assert trim.nearest_code(measured, 1.2 + 1.09e-3 * 5.4) == 5
        assert trim.nearest_code(measured, 1.2 + 1.09e-3 * 5.6) == 6
        assert trim.nearest_code(measured, 1.2 - 1.09e-3 * 30.2) == -30


def test_search_clamps_at_the_ends():
    measured = linear_sweep()
    assert trim.nearest_code(measured, 1.5) == 63
    assert trim.nearest_code(measured, 1.0) == -64


def test_search_refuses_a_sweep_that_falls():
    codes = trim.codes()
    volts = [1.2 + 1.09e-3 * code for code in codes]
    volts[84], volts[85] = volts[85], volts[84]
    with pytest.raises(trim.TrimError):
        trim.nearest_code(trim.sweep(codes, volts), 1.2)


def test_steps_of_a_sweep():
    steps = linear_sweep(-1).steps
    assert steps.size == 127
    assert np.allclose(steps, 1.09e-3)


def test_sweep_with_a_repeated_code_fails():
    with pytest.raises(trim.TrimError):
        trim.sweep([0, 1, 1], [1.2, 1.201, 1.202])


def test_table_reads_in_either_order():
    measured = trim.read_sweep(CASES / "trim_sweep.txt")
    assert measured.codes.size == 128
    assert measured.at(0) == pytest.approx(1.2)
    assert measured.at(20) == pytest.approx(1.2218)
    assert trim.nearest_code(measured, 1.2034) == 3


@pytest.mark.parametrize("name", ["trim_garbled.txt", "no_such_sweep.txt"])
def test_a_garbled_or_missing_table_fails(name):
    with pytest.raises(trim.TrimError):
        trim.read_sweep(CASES / name)


# Target
def test_target_is_offset_from_the_midpoint_of_the_extremes():
    temperatures = np.sort(np.append(np.arange(-40.0, 125.1, 5.0), 27.0))
    volts = 1.2 - 1e-6 * (temperatures - 40.0) ** 2
    middle = (1.2 + (1.2 - 1e-6 * 85.0 ** 2)) / 2
    expected = 1.2 + (1.2 - 1e-6 * 13.0 ** 2) - middle
    assert trim.target_from_curve(temperatures, volts) == pytest.approx(expected, abs=1e-12)
    assert trim.target_from_curve(temperatures[::-1], volts[::-1]) == pytest.approx(expected, abs=1e-12)
    assert expected - 1.2 == pytest.approx(3.44e-3, abs=1e-5)


def test_target_needs_the_trim_temperature():
    temperatures = np.arange(30.0, 125.1, 5.0)
    with pytest.raises(trim.TrimError):
        trim.target_from_curve(temperatures, 1.2 + 0 * temperatures)


# Sweeps read from waveforms
def waveforms(order, hold=5e-6, points=50, glitch=False):
    """Pins counting through every code in the given order, VREF a known line of the code."""
    sequence = trim.codes()[::order]
    time, vref, pins = [], [], [[] for _ in range(trim.BITS)]
    for index, code in enumerate(sequence):
        start = index * hold
        span = list(np.linspace(start, start + hold, points, endpoint=False))
        levels = trim.pin_levels(code)
        if glitch and index:
            # a 50 ns pass through code 0 while the edges skew
            span = [start, start + 25e-9] + span[1:]
            time += span[:2]
            vref += [1.2, 1.2]
            for bit, level in enumerate(trim.pin_levels(0)):
                pins[bit] += [1.8 * level] * 2
            span = span[2:]
        time += span
        vref += [1.2 + 1.09e-3 * code] * len(span)
        for bit, level in enumerate(levels):
            pins[bit] += [1.8 * level] * len(span)
    return np.array(time), np.array(vref), np.array(pins)


def test_waveforms_give_every_code_in_both_orders():
    for order in (1, -1):
        measured = trim.from_waveforms(*waveforms(order))
        assert measured.codes.size == 128
        assert measured.at(-64) == pytest.approx(1.2 - 1.09e-3 * 64, abs=1e-12)
        assert measured.at(63) == pytest.approx(1.2 + 1.09e-3 * 63, abs=1e-12)
        assert np.allclose(measured.steps, 1.09e-3)


def test_short_passes_through_other_codes_are_passed_over():
    measured = trim.from_waveforms(*waveforms(1, glitch=True))
    assert measured.codes.size == 128
    assert measured.at(5) == pytest.approx(1.2 + 1.09e-3 * 5, abs=1e-12)


def test_waveforms_of_the_wrong_shape_fail():
    time, vref, pins = waveforms(1)
    with pytest.raises(trim.TrimError):
        trim.from_waveforms(time, vref, pins[:5])
    with pytest.raises(trim.TrimError):
        trim.from_waveforms(time, vref[:-1], pins)
    with pytest.raises(trim.TrimError):
        trim.from_waveforms(time, vref, 0 * pins)


# Search by windows
class Reader:
    """A die whose VREF is a line of the code, read a window at a time."""

    def __init__(self, offset):
        self.offset = offset
        self.windows = []

    def __call__(self, codes):
        self.windows.append(codes)
        return trim.sweep(codes, [1.2 + self.offset + 1.09e-3 * code for code in codes])


def test_prediction_from_the_untrimmed_value():
    assert trim.predicted_code(1.19, 1.202, 1.09e-3) == 11
    assert trim.predicted_code(1.21, 1.2, 1.09e-3) == -9
    assert trim.predicted_code(1.0, 1.2, 1.09e-3) == 63
    with pytest.raises(trim.TrimError):
        trim.predicted_code(1.2, 1.2, 0.0)


def test_window_stays_in_the_code_range():
    assert trim.window(0, 4) == list(range(-4, 5))
    assert trim.window(62, 4) == list(range(58, 64))
    assert trim.window(-63, 4) == list(range(-64, -58))


def test_search_finds_the_nearest_code_in_one_window():
    reader = Reader(offset=-10.3e-3)
    code, measured = trim.search(reader, 1.202, centre=11)
    assert code == 11
    assert len(reader.windows) == 1 and measured.codes.size == 9


def test_search_moves_a_window_that_missed():
    for offset, expected in ((-20e-3, 20), (25e-3, -21)):
        reader = Reader(offset)
        code, _ = trim.search(reader, 1.202, centre=0)
        assert code == expected
        assert len(reader.windows) == 2


def test_search_stops_at_the_end_of_the_range():
    reader = Reader(offset=-0.2)
    code, _ = trim.search(reader, 1.202, centre=60)
    assert code == 63


def test_search_gives_up_after_its_rounds():
    with pytest.raises(trim.TrimError):
        trim.search(Reader(offset=-60e-3), 1.202, centre=0, half=2, rounds=1)


def test_search_refuses_a_reader_that_skips_codes():
    with pytest.raises(trim.TrimError):
        trim.search(lambda codes: trim.sweep(codes[:-1], [1.2 + 1e-3 * c for c in codes[:-1]]), 1.2, centre=0)


# Current code
def current_waveforms(hold=10e-6, points=20):
    """ITRIM pins counting through every current code, IBIAS0 a known line of the code."""
    time, current, pins = [], [], [[] for _ in range(trim.CURRENT_BITS)]
    for index, code in enumerate(trim.codes(trim.CURRENT_BITS)):
        span = list(np.linspace(index * hold, (index + 1) * hold, points, endpoint=False))
        time += span
        current += [1e-6 * (1 + code / 145)] * len(span)
        for bit, level in enumerate(trim.pin_levels(code, trim.CURRENT_BITS)):
            pins[bit] += [1.8 * level] * len(span)
    return np.array(time), np.array(current), np.array(pins)


def test_current_waveforms_give_every_code():
    measured = trim.from_waveforms(*current_waveforms())
    assert list(measured.codes) == trim.codes(trim.CURRENT_BITS)
    assert measured.at(-32) == pytest.approx(1e-6 * (1 - 32 / 145), rel=1e-12)
    assert np.allclose(measured.steps, 1e-6 / 145)


def test_current_search_stays_in_its_range():
    def reader(codes):
        return trim.sweep(codes, [0.8e-6 * (1 + code / 145) for code in codes])
    code, _ = trim.search(reader, 1.0e-6, centre=28, bits=trim.CURRENT_BITS)
    assert code == 31
    assert trim.window(30, 4, trim.CURRENT_BITS) == list(range(26, 32))
    assert trim.predicted_code(0.8, 1.0, 1 / 145, trim.CURRENT_BITS) == 29


def test_paired_searches_share_their_runs():
    voltage = Reader(offset=-10.3e-3)
    windows = []

    def read(codes_first, codes_second):
        windows.append((codes_first, codes_second))
        currents = trim.sweep(codes_second, [0.9e-6 * (1 + code / 145) for code in codes_second])
        return voltage(codes_first), currents

    (code, _), (current_code, measured) = trim.search_pair(
        read, trim.Search(1.202, 11), trim.Search(1.0e-6, 0, bits=trim.CURRENT_BITS))
    assert code == 11 and current_code == 16
    assert measured.at(16) == pytest.approx(0.9e-6 * (1 + 16 / 145))
    assert len(windows) == 2
    assert windows[1][0] == windows[0][0]


def test_paired_searches_give_up_after_their_rounds():
    def read(codes_first, codes_second):
        return (trim.sweep(codes_first, [1.14 + 1.09e-3 * code for code in codes_first]),
                trim.sweep(codes_second, [0.9e-6 + 1e-9 * code for code in codes_second]))

    with pytest.raises(trim.TrimError):
        trim.search_pair(read, trim.Search(1.202, 0, half=2), trim.Search(1e-6, 0, bits=6), rounds=1)
