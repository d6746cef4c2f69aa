# -----------------------------------------------------------------------------
# test_measure.py  box-method TC, spread and worst pick
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ankor import measure, rawfile

CASES = Path(__file__).resolve().parent / "cases"
TEMPERATURES = np.arange(-40.0, 126.0, 5.0)

# V = 1.2 - 1e-6 (T - 42.5)^2 on the 34 points -40, -35 ... 125 C.
# Box: max - min = 1e-6 (82.5^2 - 2.5^2) = 6.8 mV.  Mean: 1.2 - 1e-6 * 25 * (34^2 - 1) / 12
# = 1.19759375 V.  TC = 6.8e-3 / 1.19759375 / 165 C = 34.4124 ppm/C.
PARABOLA_PPM = 6.8e-3 / 1.19759375 / 165 * 1e6


def parabola(temperatures, sign=-1):
    return 1.2 + sign * 1e-6 * (temperatures - 42.5) ** 2


def test_parabola_known_answer():
    assert measure.box_tc_ppm(TEMPERATURES, parabola(TEMPERATURES)) == pytest.approx(PARABOLA_PPM, rel=1e-4)
    assert PARABOLA_PPM == pytest.approx(34.4124, abs=1e-3)


def test_order_does_not_matter():
    ascending = measure.box_tc_ppm(TEMPERATURES, parabola(TEMPERATURES))
    descending = measure.box_tc_ppm(TEMPERATURES[::-1], parabola(TEMPERATURES[::-1]))
    assert descending == pytest.approx(ascending, rel=1e-12)


def test_inverted_curve_is_positive():
    value = measure.box_tc_ppm(TEMPERATURES, parabola(TEMPERATURES, sign=+1))
    assert value > 0
    assert value == pytest.approx(6.8e-3 / (1.2 + 2.40625e-3) / 165 * 1e6, rel=1e-4)


def test_linear_slope():
    # 100 uV/C over 165 C on a mean of 1.2 V is 83.33 ppm/C
    volts = 1.2 + 1e-4 * (TEMPERATURES - 42.5)
    assert measure.box_tc_ppm(TEMPERATURES, volts) == pytest.approx(1e-4 / 1.2 * 1e6, rel=1e-6)
    assert measure.box_tc_ppm(TEMPERATURES, volts[::-1]) == pytest.approx(1e-4 / 1.2 * 1e6, rel=1e-6)


def test_from_raw_files_in_both_orders():
    for name in ("parabola_up.raw", "parabola_down.raw"):
        plot = rawfile.last_plot(CASES / name)
        value = measure.box_tc_ppm(plot["temp-sweep"], plot["v(vref)"])
        assert value == pytest.approx(PARABOLA_PPM, rel=1e-4)


@pytest.mark.parametrize("temperatures, volts, message", [
    ([], [], "non-empty"),
    ([1, 2, 3], [1, 2], "against"),
    ([25, 25, 25], [1, 1.1, 1.2], "span"),
    ([0, 1, 2], [1, math.nan, 1], "finite"),
    ([0, 1], [1, 1], "three points"),
])
def test_bad_sweeps_fail(temperatures, volts, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.box_tc_ppm(temperatures, volts)


def test_spread_known_answer():
    result = measure.spread([1196.0, 1198.0, 1200.0, 1202.0, 1204.0])
    assert result.mean == pytest.approx(1200.0)
    assert result.sigma == pytest.approx(math.sqrt(10.0))
    assert result.high == pytest.approx(1200.0 + 3 * math.sqrt(10.0))
    assert result.low == pytest.approx(1200.0 - 3 * math.sqrt(10.0))


def test_spread_needs_two_samples():
    with pytest.raises(measure.MeasureError):
        measure.spread([1200.0])


@pytest.mark.parametrize("values", [[1.21, 1.19, 1.235], [1.235, 1.19, 1.21]])
def test_worst_shift_both_orders(values):
    value, shift = measure.worst_shift(values, 1.2)
    assert value == 1.235 and shift == pytest.approx(0.035)


@pytest.mark.parametrize("values", [[1.21, 1.17, 1.225], [1.225, 1.17, 1.21]])
def test_worst_shift_keeps_sign(values):
    value, shift = measure.worst_shift(values, 1.2)
    assert value == 1.17 and shift == pytest.approx(-0.03)


def test_sigma_interval_known_answer():
    # chi-square table, 29 degrees of freedom: 16.047 and 45.722
    low, high = measure.Spread(30, 0.0, 1.0).sigma_interval()
    assert low == pytest.approx(math.sqrt(29 / 45.722), rel=2e-3)
    assert high == pytest.approx(math.sqrt(29 / 16.047), rel=2e-3)


def test_sigma_interval_scales_and_narrows():
    low, high = measure.Spread(300, 5.0, 2.0).sigma_interval()
    assert low == pytest.approx(2.0 * 0.9259, rel=2e-3)
    assert high == pytest.approx(2.0 * 1.0871, rel=2e-3)


@pytest.mark.parametrize("confidence", [0, 1, 1.5, -0.1])
def test_sigma_interval_bad_confidence_fails(confidence):
    with pytest.raises(measure.MeasureError):
        measure.Spread(30, 0.0, 1.0).sigma_interval(confidence)
