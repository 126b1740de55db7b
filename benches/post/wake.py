import math
import os
import sys

sys.path.insert(0, os.getcwd())

from storvga import runfiles
from storvga.measure import MeasureError, hold_stops, tone_amplitude, window_mean, worst_deviation, worst_signed_deviation

WAKE = 2e-6
HOLD = 0.6e-6
STEP = 10e-9
AFTER_READY = 2.5e-6


def figure(text, name):
    values = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith(name + " =")]
    if len(values) != 1:
        raise MeasureError(f"{name} printed {len(values)} times")
    return float(values[0])


log = runfiles.run_log()
enable = figure(log, "enable_s")
tone = figure(log, "tone_hz")
final_offset = figure(log, "final_offset_mv")
final_gain = figure(log, "final_gain_db")
time, source, _, output = runfiles.columns(os.path.join(runfiles.run_folder(), "wake.txt"), 4)


def gain_db(stop):
    return 20 * math.log10(tone_amplitude(time, output, stop, tone) / tone_amplitude(time, source, stop, tone))


# from the wake time on, every reading must stay within the limit
stops = hold_stops(enable + WAKE, HOLD, STEP)
offsets = [1e3 * window_mean(time, output, stop, 1 / tone) for stop in stops]
gains = [gain_db(stop) for stop in stops]
offset_deviation, offset_index = worst_signed_deviation(offsets, final_offset)
offset_error = abs(offset_deviation)
gain_error, gain_index = worst_deviation(gains, final_gain)
print(f"wake_offset_mv = {offsets[0]:.3f}")
print(f"offset_err_mv = {offset_error:.3f}")
print(f"offset_dev_mv = {offset_deviation:.3f}")
print(f"offset_err_at_us = {1e6 * (stops[offset_index] - enable):.2f}")
print(f"gain_err_db = {gain_error:.4f}")
print(f"gain_err_at_us = {1e6 * (stops[gain_index] - enable):.2f}")
print(f"gain_db = {gain_db(enable + AFTER_READY):.3f}")
