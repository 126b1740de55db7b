import math
import os
import sys

sys.path.insert(0, os.getcwd())

from storvga import runfiles
from storvga.measure import MeasureError, tone_amplitude, window_mean

WAKE = 2e-6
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


wake_offset = 1e3 * window_mean(time, output, enable + WAKE, 1 / tone)
print(f"wake_offset_mv = {wake_offset:.3f}")
print(f"offset_err_mv = {abs(wake_offset - final_offset):.3f}")
print(f"gain_err_db = {abs(gain_db(enable + WAKE) - final_gain):.4f}")
print(f"gain_db = {gain_db(enable + AFTER_READY):.3f}")
