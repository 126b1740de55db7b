import math

import numpy as np
import pytest

from storvga.measure import (
    MeasureError,
    compression_point,
    double_injection,
    hold_stops,
    element_ratio,
    farthest_from,
    low_frequency_gain_db,
    margin_from_peaking,
    peaking_db,
    phase_margin,
    smallest_fall,
    tone_amplitude,
    window_mean,
    worst_against,
    worst_deviation,
    worst_signed_deviation,
)


def test_smallest_fall_finds_the_one_rise():
    assert smallest_fall([40.0, 30.0, 30.5, 10.0]) == pytest.approx(-0.5)
    assert smallest_fall([40.0, 39.0, 20.0]) == pytest.approx(1.0)


def test_smallest_fall_either_order_of_unequal_steps():
    assert smallest_fall([10.0, 7.0, 6.0]) == pytest.approx(1.0)
    assert smallest_fall([10.0, 9.0, 6.0]) == pytest.approx(1.0)


def test_smallest_fall_rejects_short_or_garbled_sweeps():
    with pytest.raises(MeasureError):
        smallest_fall([3.0])
    with pytest.raises(MeasureError):
        smallest_fall([3.0, float("nan")])


def sine(amplitude, frequency, offset=0.0, phase=0.3, stop=2e-6, step=0.5e-9):
    time = np.arange(0, stop + step / 2, step)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_tone_amplitude_and_mean_of_a_known_sine():
    time, value = sine(0.2, 10e6, offset=-0.015)
    assert tone_amplitude(time, value, 2e-6, 10e6) == pytest.approx(0.2, rel=1e-3)
    assert window_mean(time, value, 2e-6, 1e-7) == pytest.approx(-0.015, abs=1e-5)


def test_tone_amplitude_sees_only_the_window():
    time, value = sine(0.1, 10e6)
    value = np.where(time > 1e-6, 2 * value, value)
    assert tone_amplitude(time, value, 1e-6, 10e6) == pytest.approx(0.1, rel=1e-2)
    assert tone_amplitude(time, value, 2e-6, 10e6) == pytest.approx(0.2, rel=1e-2)


def test_window_outside_the_waveform_fails():
    time, value = sine(0.1, 10e6)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, 3e-6, 10e6)
    with pytest.raises(MeasureError):
        window_mean(time[:10], value, 1e-6, 1e-7)


def integrator_loop(unity, second_pole, frequency):
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity / s) / (1 + s / (2 * math.pi * second_pole))


def test_phase_margin_of_an_integrator_with_a_second_pole():
    frequency = np.logspace(1, 9, 801)
    # unity near 1 MHz, second pole at 1 MHz: about 45 deg less a little
    margin = phase_margin(frequency, integrator_loop(1e6, 1e6, frequency))
    crossing = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 1e6)), abs=0.5)


def test_phase_margin_sign_of_the_loop_matters():
    frequency = np.logspace(1, 9, 801)
    loop = integrator_loop(1e5, 1e8, frequency)
    assert phase_margin(frequency, loop) == pytest.approx(90, abs=1)
    assert phase_margin(frequency, -loop) == pytest.approx(-90, abs=1)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 10 * np.ones(21))


def test_loop_below_one_everywhere_is_stable_only_from_its_dc_value():
    frequency = np.logspace(-2, 6, 161)
    low = 0.3 / (1 + 1j * frequency / 1e3)
    assert phase_margin(frequency, low) == math.inf
    with pytest.raises(MeasureError):
        phase_margin(frequency[100:], low[100:])


def test_margin_from_peaking_two_pole_values():
    assert margin_from_peaking(0.0) == pytest.approx(65.5, abs=0.2)
    # zeta 0.3: peak 1.747 (4.85 dB), margin 33.3 deg
    assert margin_from_peaking(20 * math.log10(1.747)) == pytest.approx(33.3, abs=0.3)
    with pytest.raises(MeasureError):
        margin_from_peaking(-1.0)


def second_order(zeta, natural, frequency):
    s = 2j * math.pi * frequency / natural
    return 1 / (s * s + 2 * zeta * s + 1)


def test_peaking_of_a_second_order_response():
    frequency = np.logspace(6, 10, 4001)
    assert peaking_db(frequency, second_order(0.3, 1e9, frequency), 1e7) == pytest.approx(4.85, abs=0.05)
    assert peaking_db(frequency, second_order(1.0, 1e9, frequency), 1e7) == pytest.approx(0.0, abs=1e-3)


def test_compression_point_of_a_clipping_amplifier():
    inputs = np.arange(1, 13) * 0.25e-3
    outputs = 0.3 * np.tanh(100 * inputs / 0.3)
    point = compression_point(inputs, outputs)
    # tanh(x)/x falls by 1 dB at x = 0.616
    assert point == pytest.approx(0.3 * math.tanh(0.616), rel=0.01)


def test_compression_point_rejects_unordered_or_uncompressed_sweeps():
    with pytest.raises(MeasureError):
        compression_point([2e-3, 1e-3], [0.2, 0.1])
    with pytest.raises(MeasureError):
        compression_point([1e-3, 2e-3], [0.1, 0.2])


def test_worst_against_limits_in_both_orders():
    assert worst_against([41.0, 38.0], low=36) == 38.0
    assert worst_against([38.0, 41.0], low=36) == 38.0
    assert worst_against([3.0, -9.0], high=6) == 3.0
    assert worst_against([-9.0, 3.0], high=6) == 3.0
    assert worst_against([1.2, 1.85], low=1.3, high=1.9) == 1.2
    assert worst_against([1.85, 1.2], low=1.3, high=1.9) == 1.2
    assert worst_against([-4.0, 2.0]) == -4.0
    assert worst_against([2.0, -4.0]) == -4.0


def test_worst_against_rejects_empty_or_garbled_values():
    with pytest.raises(MeasureError):
        worst_against([])
    with pytest.raises(MeasureError):
        worst_against([1.0, float("nan")], high=2)


def test_low_frequency_gain_of_a_one_pole_integrator():
    frequency = np.logspace(-2, 6, 161)
    source = np.full(frequency.shape, 0.5 + 0j)
    output = source * 1000 / (1 + 1j * frequency / 10)
    assert low_frequency_gain_db(frequency, output, source) == pytest.approx(60.0, abs=0.01)
    assert low_frequency_gain_db(frequency, output / 2, source) == pytest.approx(60.0 - 6.02, abs=0.01)


def test_low_frequency_gain_needs_the_dc_plateau():
    frequency = np.logspace(1, 6, 101)
    source = np.ones(frequency.shape, dtype=complex)
    output = 1000 / (1 + 1j * frequency / 10)
    with pytest.raises(MeasureError):
        low_frequency_gain_db(frequency, output, source)


def test_low_frequency_gain_rejects_garbled_input():
    frequency = np.logspace(-2, 2, 41)
    source = np.ones(frequency.shape, dtype=complex)
    output = np.full(frequency.shape, 100 + 0j)
    with pytest.raises(MeasureError):
        low_frequency_gain_db(frequency, output[:-1], source)
    output[0] = np.nan
    with pytest.raises(MeasureError):
        low_frequency_gain_db(frequency, output, source)
    with pytest.raises(MeasureError):
        low_frequency_gain_db(frequency, np.full(frequency.shape, 100 + 0j), np.zeros(frequency.shape))


def test_element_ratio_of_a_known_load():
    # gmL = 2 mS, element 800 ohm, drain conductance 0.1 mS, 1 uA into the gate
    gm, element, drain_conductance = 2e-3, 1 / 800, 1e-4
    gate = 1e-6 / gm
    drain = gate * (element - gm) / (element + drain_conductance)
    assert element_ratio(gate, drain) == pytest.approx((gm + drain_conductance) / (element + drain_conductance))
    assert element_ratio(1.0, -0.6) == pytest.approx(1.6)
    assert element_ratio(1.0, 0.2) == pytest.approx(0.8)


def test_element_ratio_rejects_missing_or_garbled_voltages():
    with pytest.raises(MeasureError):
        element_ratio(0.0, 0.1)
    with pytest.raises(MeasureError):
        element_ratio(complex(float("nan"), 0), 0.1)


def test_farthest_from_picks_either_side_in_any_order():
    assert farthest_from([1.62, 1.35, 1.8], 1.6) == pytest.approx(1.35)
    assert farthest_from([1.8, 1.35, 1.62], 1.6) == pytest.approx(1.35)
    assert farthest_from([1.5, 1.95, 1.6], 1.6) == pytest.approx(1.95)
    assert farthest_from([1.95, 1.6, 1.5], 1.6) == pytest.approx(1.95)


def test_farthest_from_rejects_missing_or_garbled_values():
    with pytest.raises(MeasureError):
        farthest_from([], 1.6)
    with pytest.raises(MeasureError):
        farthest_from([1.5, float("inf")], 1.6)


def loaded_loop(frequency, unity, second_pole, output_ohm, load_ohm, load_farad):
    """Integrator loop whose driver has an output resistance and whose load an RC input.

    Returns the true loop gain and the two injection ratios at the break between them.
    """
    s = 2j * math.pi * frequency
    forward = integrator_loop(unity, second_pole, frequency)
    load = load_ohm / (1 + s * load_ohm * load_farad)
    true = forward * load / (load + output_ohm)
    voltage_ratio = forward + output_ohm / load
    current_ratio = (1 + forward) * load / output_ohm
    return true, voltage_ratio, current_ratio


def test_double_injection_recovers_a_loaded_loop():
    frequency = np.logspace(1, 9, 801)
    true, voltage_ratio, current_ratio = loaded_loop(frequency, 1e6, 3e6, 20e3, 200e3, 1e-12)
    loop = double_injection(voltage_ratio, current_ratio)
    assert np.allclose(loop, true, rtol=1e-9)
    margin = phase_margin(frequency, loop)
    assert margin == pytest.approx(phase_margin(frequency, true), abs=0.01)
    # the voltage ratio alone reads the margin too high here
    assert phase_margin(frequency, voltage_ratio) > margin + 5


def test_double_injection_either_order_and_sign():
    frequency = np.logspace(1, 9, 801)
    true, voltage_ratio, current_ratio = loaded_loop(frequency, 1e6, 3e6, 20e3, 200e3, 1e-12)
    assert np.allclose(double_injection(current_ratio, voltage_ratio), true, rtol=1e-9)
    # a current ratio of the wrong sign is not the same loop
    assert not np.allclose(double_injection(voltage_ratio, -current_ratio), true, rtol=0.1)


def test_double_injection_rejects_garbled_input():
    with pytest.raises(MeasureError):
        double_injection([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        double_injection([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(MeasureError):
        double_injection([-1.0], [-1.0])
    with pytest.raises(MeasureError):
        double_injection([], [])


def test_hold_stops_span_the_hold():
    stops = hold_stops(2.2e-6, 0.6e-6, 10e-9)
    assert stops.size == 61
    assert stops[0] == pytest.approx(2.2e-6)
    assert stops[-1] == pytest.approx(2.8e-6)


def test_hold_stops_reject_bad_spans():
    with pytest.raises(MeasureError):
        hold_stops(2e-6, 0.6e-6, 0.25e-6)
    with pytest.raises(MeasureError):
        hold_stops(2e-6, -0.6e-6, 10e-9)
    with pytest.raises(MeasureError):
        hold_stops(float("nan"), 0.6e-6, 10e-9)


def test_worst_deviation_finds_a_late_excursion():
    # an offset that leaves its final value again after the first reading, as a slow loop does
    time = np.linspace(0, 4e-6, 4001)
    final = 1.0e-3
    value = final + 8e-3 * np.exp(-time / 1e-6) + 4e-3 * np.exp(-((time - 2.4e-6) / 0.2e-6) ** 2)
    stops = hold_stops(2e-6, 0.6e-6, 10e-9)
    readings = [window_mean(time, value, stop, 100e-9) for stop in stops]
    error, index = worst_deviation(readings, final)
    assert stops[index] > 2.3e-6
    assert error > abs(readings[0] - final) + 1e-3


def test_worst_deviation_either_order_and_sign():
    assert worst_deviation([1.0, 4.0, 2.5], 2.0) == (2.0, 1)
    assert worst_deviation([2.5, 4.0, 1.0], 2.0) == (2.0, 1)
    assert worst_deviation([3.0, -1.0], 0.5) == (2.5, 0)
    assert worst_deviation([-1.0, 3.0], 0.5) == (2.5, 1)


def test_worst_signed_deviation_keeps_the_sign_either_order():
    assert worst_signed_deviation([1.0, 4.0, 2.5], 2.0) == (2.0, 1)
    assert worst_signed_deviation([2.5, 4.0, 1.0], 2.0) == (2.0, 1)
    assert worst_signed_deviation([2.0, -1.5], 0.5) == (-2.0, 1)
    assert worst_signed_deviation([-1.5, 2.0], 0.5) == (-2.0, 0)
    assert worst_signed_deviation([0.0, 3.5], 0.5) == (3.0, 1)


def test_worst_deviation_rejects_garbled_input():
    with pytest.raises(MeasureError):
        worst_deviation([], 0.0)
    with pytest.raises(MeasureError):
        worst_deviation([1.0, float("inf")], 0.0)
    with pytest.raises(MeasureError):
        worst_deviation([1.0], float("nan"))
    with pytest.raises(MeasureError):
        worst_signed_deviation([1.0, float("nan")], 0.0)
    with pytest.raises(MeasureError):
        worst_signed_deviation([], 0.0)
