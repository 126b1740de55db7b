import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from storvga import runfiles
from storvga.measure import double_injection, low_frequency_gain_db, margin_from_peaking, peaking_db, phase_margin

folder = runfiles.run_folder()


def complex_columns(path, vectors):
    data = runfiles.columns(path, 3 * vectors)
    frequency = data[0]
    return frequency, [data[3 * index + 1] + 1j * data[3 * index + 2] for index in range(vectors)]


stage_files = sorted(glob.glob(os.path.join(folder, "stage_m*.txt")))
if len(stage_files) != 2:
    sys.exit(f"expected stage responses at two control settings, found {len(stage_files)}")
stage_margins = []
for path in stage_files:
    frequency, (in1, d1, s1, d2, s2, d3, s3, d4) = complex_columns(path, 8)
    for drain, source in ((d1, in1), (d2, s1), (d3, s2), (d4, s3)):
        peak = peaking_db(frequency, drain / source, 10e6)
        stage_margins.append(margin_from_peaking(peak))
print(f"stage_pm_deg = {min(stage_margins):.2f}")
print("note: stage margins are estimates from closed-loop peaking through the two-pole relation")

element_margins = []
for name in ("element_max.txt", "element_min.txt"):
    frequency, (sink,) = complex_columns(os.path.join(folder, name), 1)
    element_margins.append(margin_from_peaking(peaking_db(frequency, sink, frequency[0])))
print(f"element_pm_deg = {min(element_margins):.2f}")
print("note: the element loop margin of stage 1 is an estimate from common-mode peaking through the two-pole relation")

dcoc_files = sorted(glob.glob(os.path.join(folder, "dcoc_*.txt")))
if len(dcoc_files) != 4:
    sys.exit(f"expected four offset-loop runs, found {len(dcoc_files)}")
dcoc_margins = []
integrator_gains = []
for path in dcoc_files:
    frequency, (returned, integrator, output) = complex_columns(path, 3)
    margin = phase_margin(frequency, -returned)
    if math.isinf(margin):
        print(f"dcoc loop {os.path.basename(path)}: loop gain below one at every frequency")
    else:
        print(f"dcoc loop {os.path.basename(path)}: {margin:.2f} deg")
    dcoc_margins.append(margin)
    integrator_gains.append(low_frequency_gain_db(frequency, integrator, output))
if all(math.isinf(margin) for margin in dcoc_margins):
    sys.exit("the offset loop reaches a loop gain of one in no run, so its margin was not measured")
print(f"dcoc_pm_deg = {min(dcoc_margins):.2f}")
print(f"dcoc_dc_gain_db = {min(integrator_gains):.2f}")

common_margins = {}
for name in ("cmfb_normal", "cmfb_fast", "cms_normal", "cms_fast"):
    frequency, (common,) = complex_columns(os.path.join(folder, f"{name}.txt"), 1)
    margin = phase_margin(frequency, -common)
    if math.isinf(margin):
        sys.exit(f"the common-mode loop gain of {name} stays below one, so its margin was not measured")
    common_margins[name] = margin
print(f"cmfb_stage1_pm_deg = {min(common_margins['cmfb_normal'], common_margins['cmfb_fast']):.2f}")
print(f"cmfb_stage2_pm_deg = {min(common_margins['cms_normal'], common_margins['cms_fast']):.2f}")
print(f"cmfb_pm_deg = {min(common_margins.values()):.2f}")

# control loops, voltage and current injection at each break (Middlebrook): Tv = -v(out) / v(sense);
# the probe current i(break) flows from the sense side to the output, so the current on into the
# load is i_y = -i(break) and the driver's share of the unit test current is i_x = i_y - 1
ctrl_margins = {}
for loop in ("buffer", "replica"):
    paths = sorted(glob.glob(os.path.join(folder, f"ctrl_{loop}_*_v.txt")))
    if len(paths) != 3:
        sys.exit(f"expected three {loop} loop runs, found {len(paths)}")
    margins = []
    for path in paths:
        frequency, (output, sense) = complex_columns(path, 2)
        current_frequency, (probe,) = complex_columns(path[: -len("_v.txt")] + "_i.txt", 1)
        if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency):
            sys.exit(f"{os.path.basename(path)}: the current-injection sweep differs from the voltage one")
        load_current = -probe
        loop_gain = double_injection(-output / sense, -(load_current - 1) / load_current)
        margin = phase_margin(frequency, loop_gain)
        voltage_margin = phase_margin(frequency, -output / sense)
        name = os.path.basename(path)[: -len("_v.txt")]
        print(f"ctrl {loop} {name}: {margin:.2f} deg ({voltage_margin:.2f} deg from the voltage ratio alone)")
        margins.append(margin)
    if all(math.isinf(margin) for margin in margins):
        sys.exit(f"the {loop} loop reaches a loop gain of one in no run, so its margin was not measured")
    ctrl_margins[loop] = min(margins)
    print(f"ctrl_{loop}_pm_deg = {ctrl_margins[loop]:.2f}")
print(f"ctrl_pm_deg = {min(ctrl_margins.values()):.2f}")
