"""Measurements on simulation results of storvga benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has a value that is not finite")
    return array


def smallest_fall(gains_db):
    """Smallest drop of gain from one control point to the next (negative where gain rises)."""
    gains = _finite("gain sweep", gains_db)
    if gains.size < 2:
        raise MeasureError("a gain sweep needs two points or more")
    return float(np.min(gains[:-1] - gains[1:]))


def element_ratio(gate, drain):
    """(vg - vd) / vg of a shunt-feedback load from its differential gate and drain voltages.

    With the folded current entering the gate, this is (gmL + Gd) / (Ge + Gd), where Ge is the
    element's conductance and Gd the drain's own; it reads gmL (R||Rtri) when Gd is small against
    Ge, and exactly 1 where the stage gain crosses zero.
    """
    gate = complex(gate)
    drain = complex(drain)
    if not (np.isfinite(gate.real) and np.isfinite(gate.imag) and np.isfinite(drain.real) and np.isfinite(drain.imag)):
        raise MeasureError("gate or drain voltage is not finite")
    if abs(gate) == 0:
        raise MeasureError("the gate carries no signal")
    return float(((gate - drain) / gate).real)


def farthest_from(values, target):
    """The value farthest from target, with its sign kept."""
    array = _finite("values", values)
    return float(array[np.argmax(np.abs(array - target))])


def uniform(time, value, start, stop, points):
    """Resample a waveform on a uniform grid over [start, stop)."""
    time = _finite("time", time)
    value = _finite("waveform", value)
    if time.shape != value.shape:
        raise MeasureError("time and waveform differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(np.clip(grid, time[0], time[-1]), time, value)


def window_mean(time, value, stop, period, points=2000):
    """Mean over the whole period that ends at stop."""
    return float(np.mean(uniform(time, value, stop - period, stop, points)))


def tone_amplitude(time, value, stop, frequency, cycles=1, points=2000):
    """Peak amplitude of one tone from a one-bin DFT over whole cycles ending at stop."""
    period = cycles / frequency
    samples = uniform(time, value, stop - period, stop, points)
    phase = 2 * math.pi * frequency * (stop - period + period * np.arange(points) / points)
    bin_value = np.sum(samples * np.exp(-1j * phase)) * 2 / points
    return float(abs(bin_value))


def hold_stops(start, hold, step):
    """Instants from start to start + hold, both included, step apart."""
    if not (math.isfinite(start) and math.isfinite(hold) and math.isfinite(step)):
        raise MeasureError("start, hold and step must be finite")
    if hold <= 0 or step <= 0:
        raise MeasureError("hold and step must be positive")
    count = round(hold / step)
    if count < 1 or abs(count * step - hold) > 1e-6 * step:
        raise MeasureError("hold is not a whole number of steps")
    return start + step * np.arange(count + 1)


def worst_deviation(readings, reference):
    """Largest distance of the readings from reference, and the index of the reading that has it."""
    signed, index = worst_signed_deviation(readings, reference)
    return abs(signed), index


def worst_signed_deviation(readings, reference):
    """The reading farthest from reference, less reference (so with its sign), and its index."""
    readings = _finite("readings", readings)
    if not math.isfinite(reference):
        raise MeasureError("reference is not finite")
    deviation = readings - reference
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), index


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain T (negative feedback: T, not -T)."""
    frequency = _finite("frequency", frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError("frequency and loop gain differ in length")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain has a value that is not finite")
    magnitude = np.abs(loop_gain)
    if np.max(magnitude) < 1:
        # no unity crossing at all is a stable loop, but only once the sweep reaches the DC plateau
        if abs(magnitude[1] / magnitude[0] - 1) > 0.01:
            raise MeasureError("loop gain stays below one but the sweep does not reach its DC value")
        return math.inf
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency but rises above it later")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    index = below[0]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = (0 - y0) / (y1 - y0)
    phase = np.unwrap(np.angle(loop_gain))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    margin = 180 + math.degrees(crossing_phase)
    return float((margin + 180) % 360 - 180)


def double_injection(voltage_ratio, current_ratio):
    """Loop gain T from voltage and current injection at one break (Middlebrook).

    voltage_ratio is -v_x / v_y with a series test voltage between the driving side x and the
    loaded side y; current_ratio is -i_x / i_y with a test current into the break, both currents
    taken in the direction of the loop. T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the loading
    on either side.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("voltage and current ratios differ in length")
    if tv.size == 0:
        raise MeasureError("the ratios are empty")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("a ratio has a value that is not finite")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) < 1e-12 * (np.abs(tv) + np.abs(ti) + 2)):
        raise MeasureError("Tv + Ti + 2 vanishes, so the two injections do not fix the loop gain")
    return (tv * ti - 1) / denominator


def low_frequency_gain_db(frequency, output, source):
    """Gain |output / source| in dB at the lowest frequency, once the sweep has reached its DC plateau."""
    frequency = _finite("frequency", frequency)
    output = np.asarray(output, dtype=complex)
    source = np.asarray(source, dtype=complex)
    if output.shape != frequency.shape or source.shape != frequency.shape:
        raise MeasureError("frequency and responses differ in length")
    if frequency.size < 2:
        raise MeasureError("a gain sweep needs two points or more")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(source))):
        raise MeasureError("a response has a value that is not finite")
    if np.any(np.abs(source[:2]) == 0):
        raise MeasureError("the source response is zero at the lowest frequencies")
    gain = np.abs(output[:2] / source[:2])
    if gain[0] == 0:
        raise MeasureError("the output response is zero at the lowest frequency")
    if abs(gain[1] / gain[0] - 1) > 0.01:
        raise MeasureError("the sweep does not start on the DC plateau of the gain")
    return float(20 * math.log10(gain[0]))


def peaking_db(frequency, response, reference_frequency):
    """Peak of |H| above its value at the reference frequency, in dB (0 where there is none)."""
    frequency = _finite("frequency", frequency)
    magnitude = _finite("response", np.abs(np.asarray(response, dtype=complex)))
    if magnitude.shape != frequency.shape:
        raise MeasureError("frequency and response differ in length")
    if not frequency[0] <= reference_frequency <= frequency[-1]:
        raise MeasureError("reference frequency lies outside the sweep")
    reference = np.interp(reference_frequency, frequency, magnitude)
    above = magnitude[frequency >= reference_frequency]
    return float(max(0.0, 20 * math.log10(np.max(above) / reference)))


def margin_from_peaking(peak_db):
    """Phase margin of a two-pole loop whose closed-loop response peaks by peak_db."""
    if not math.isfinite(peak_db) or peak_db < 0:
        raise MeasureError("peaking must be a finite, non-negative number of dB")
    peak = 10 ** (peak_db / 20)
    if peak <= 1.0 + 1e-9:
        zeta = 1 / math.sqrt(2)
    else:
        # Mp = 1 / (2 zeta sqrt(1 - zeta^2)), the root below 1/sqrt(2)
        zeta = math.sqrt((1 - math.sqrt(1 - 1 / peak ** 2)) / 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def compression_point(input_amplitudes, output_amplitudes, drop_db=1.0):
    """Output amplitude where gain has fallen by drop_db from its small-signal value (first step)."""
    inputs = _finite("input amplitudes", input_amplitudes)
    outputs = _finite("output amplitudes", output_amplitudes)
    if inputs.shape != outputs.shape or inputs.size < 2:
        raise MeasureError("a compression sweep needs two steps or more of equal length")
    if np.any(np.diff(inputs) <= 0) or inputs[0] <= 0:
        raise MeasureError("input amplitudes must rise from a positive value")
    gain_db = 20 * np.log10(outputs / inputs)
    loss = gain_db[0] - gain_db
    past = np.nonzero(loss >= drop_db)[0]
    if past.size == 0:
        raise MeasureError(f"gain never falls by {drop_db} dB in the sweep")
    index = past[0]
    if index == 0:
        raise MeasureError("the first step is already compressed")
    share = (drop_db - loss[index - 1]) / (loss[index] - loss[index - 1])
    log_out = np.log(outputs[index - 1]) + share * (np.log(outputs[index]) - np.log(outputs[index - 1]))
    return float(np.exp(log_out))


def worst_against(values, low=-math.inf, high=math.inf):
    """The value farthest beyond, or nearest to, the limits; the largest magnitude where there are none."""
    values = _finite("values", values)
    if math.isinf(low) and math.isinf(high):
        return float(values[np.argmax(np.abs(values))])
    if math.isinf(low):
        return float(np.max(values))
    if math.isinf(high):
        return float(np.min(values))
    return float(values[np.argmax(np.maximum(low - values, values - high))])
