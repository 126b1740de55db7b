import math

import numpy as np
import pytest

from storvga import records
from storvga.measure import MeasureError


def test_spread_of_known_values():
    values = [-2.0, 0.0, 2.0, 40.0]
    result = records.spread(values, -30, 30)
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(10.0)
    assert result["sigma"] == pytest.approx(math.sqrt(np.var(values, ddof=1)))
    assert result["three_sigma"] == pytest.approx(10 + 3 * result["sigma"])
    assert result["inside"] == 3
    assert result["yield"] == pytest.approx(0.75)


def test_spread_worst_in_either_order():
    assert records.spread([1.0, -5.0, 3.0])["worst"] == -5.0
    assert records.spread([-5.0, 1.0, 3.0][::-1])["worst"] == -5.0
    assert records.spread([5.0, -1.0])["worst"] == 5.0
    # a negative mean counts by its magnitude
    assert records.spread([-10.0, -12.0])["three_sigma"] == pytest.approx(11 + 3 * math.sqrt(2))


def test_spread_rejects_short_or_bad_input():
    with pytest.raises(MeasureError):
        records.spread([1.0])
    with pytest.raises(MeasureError):
        records.spread([1.0, float("nan")])


def test_two_tone_of_a_cubic():
    # y = x - a x^3 with two tones of amplitude A gives products of 3/4 a A^3
    gain, a, amplitude = 100.0, 0.05, 0.2
    first, second = 9e6, 11e6
    time = np.linspace(0, 3e-6, 60001)
    x = amplitude * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
    y = gain * (x - a * x ** 3)
    tones = records.third_order(time, y, first, second, 1e-6, 3e-6)
    product = gain * 0.75 * a * amplitude ** 3
    assert tones[2] == pytest.approx(product, rel=1e-3)
    assert tones[3] == pytest.approx(product, rel=1e-3)
    fundamental = gain * (amplitude - a * (0.75 + 1.5) * amplitude ** 3)
    assert tones[0] == pytest.approx(fundamental, rel=1e-3)
    input_intercept, output_intercept = records.intercept(amplitude, tones[0], tones[2])
    # weak compression: close to sqrt(4 / (3 a))
    assert input_intercept == pytest.approx(math.sqrt(4 / (3 * a)), rel=0.02)
    assert output_intercept == pytest.approx(gain * input_intercept, rel=0.02)


def test_two_tone_rejects_bad_windows_and_order():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(MeasureError):
        records.tone(time, signal, 10e6, 0, 2e-6)
    with pytest.raises(MeasureError):
        records.tone(time, signal, 10.5e6, 0, 0.3e-6)
    with pytest.raises(MeasureError):
        records.third_order(time, signal, 11e6, 9e6, 0, 1e-6)
    with pytest.raises(MeasureError):
        records.intercept(0.1, 1e-3, 1e-2)
    assert records.tone(time, 0.3 * signal, 10e6, 0, 1e-6) == pytest.approx(0.3, rel=1e-3)
