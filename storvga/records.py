"""Statistics and spectra of the long records: Monte Carlo yield and the model's two-tone test."""

import math

import numpy as np

from storvga.measure import MeasureError, _finite


def spread(values, low=-math.inf, high=math.inf):
    """Count, mean, sigma, |mean| + 3 sigma, and the share of values within [low, high]."""
    values = _finite("values", values)
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    inside = int(np.count_nonzero((values >= low) & (values <= high)))
    return {
        "count": int(values.size),
        "mean": mean,
        "sigma": sigma,
        "three_sigma": abs(mean) + 3 * sigma,
        "worst": float(values[np.argmax(np.abs(values))]),
        "inside": inside,
        "yield": inside / values.size,
    }


def tone(time, signal, frequency, start, stop):
    """Amplitude of one tone over [start, stop] by a one-bin DFT on a uniform grid; the window must
    hold whole cycles of it."""
    time = _finite("times", time)
    signal = _finite("values", signal)
    if time.shape != signal.shape or np.any(np.diff(time) < 0):
        raise MeasureError("a tone needs rising times and one value each")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency:g} Hz does not fit whole cycles into the window")
    points = 16384
    grid = start + (stop - start) * np.arange(points) / points
    value = np.interp(grid, time, signal)
    return float(2 * np.abs(np.mean(value * np.exp(-2j * np.pi * frequency * grid))))


def third_order(time, signal, first, second, start, stop):
    """Tones and third-order products of a two-tone record: (first, second, lower IM3, upper IM3)."""
    if not 0 < first < second:
        raise MeasureError("the first tone must lie below the second")
    products = [first, second, 2 * first - second, 2 * second - first]
    if products[2] <= 0:
        raise MeasureError("the lower third-order product falls below zero frequency")
    return tuple(tone(time, signal, frequency, start, stop) for frequency in products)


def intercept(input_amplitude, tone_amplitude, product_amplitude):
    """Input and output third-order intercept amplitudes, extrapolated from one point in the
    weakly compressed region at slopes 1 and 3."""
    values = _finite("amplitudes", [input_amplitude, tone_amplitude, product_amplitude])
    if np.any(values <= 0):
        raise MeasureError("intercept needs positive amplitudes")
    if values[2] >= values[1]:
        raise MeasureError("the third-order product is not below the tone")
    input_intercept = float(values[0] * math.sqrt(values[1] / values[2]))
    return input_intercept, float(input_intercept * values[1] / values[0])
