# -----------------------------------------------------------------------------
# measure.py  temperature coefficient and spread statistics
# -----------------------------------------------------------------------------
"""Box-method temperature coefficient, mismatch spread and worst-case picks."""
import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """The input cannot give a figure."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


def box_tc_ppm(temperatures, voltages):
    """(max - min) / mean / (temperature span), in ppm/C; points in any order."""
    temperatures = _finite(temperatures, "temperatures")
    voltages = _finite(voltages, "voltages")
    if temperatures.size != voltages.size:
        raise MeasureError(f"{temperatures.size} temperatures against {voltages.size} voltages")
    if temperatures.size < 3:
        raise MeasureError("a box needs at least three points")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    mean = voltages.mean()
    if mean <= 0:
        raise MeasureError("the mean voltage is not positive")
    return (voltages.max() - voltages.min()) / mean / span * 1e6


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    def sigma_interval(self, confidence=0.95):
        """Two-sided interval of the true sigma, from the chi-square law."""
        if not 0 < confidence < 1:
            raise MeasureError("the confidence must lie between 0 and 1")
        freedom = self.count - 1
        tail = (1 - confidence) / 2
        upper = _chi2_quantile(1 - tail, freedom)
        lower = _chi2_quantile(tail, freedom)
        return self.sigma * math.sqrt(freedom / upper), self.sigma * math.sqrt(freedom / lower)


def _normal_quantile(probability):
    """Inverse of the standard normal law, by bisection on erf."""
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _chi2_quantile(probability, freedom):
    """Wilson-Hilferty approximation, within 0.1 % from 10 degrees of freedom up."""
    z = _normal_quantile(probability)
    return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3


def spread(values):
    """Mean and sample sigma (n - 1) of a mismatch run."""
    values = _finite(values, "samples")
    if values.size < 2:
        raise MeasureError("a spread needs at least two samples")
    return Spread(int(values.size), float(values.mean()), float(values.std(ddof=1)))


def worst_shift(values, reference):
    """The value farthest from the reference, and its signed distance."""
    values = _finite(values, "values")
    if not math.isfinite(reference):
        raise MeasureError("the reference is not finite")
    index = int(np.argmax(np.abs(values - reference)))
    return float(values[index]), float(values[index] - reference)
