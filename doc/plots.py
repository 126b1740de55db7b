"""Draws the datasheet figures from the run folders of a signoff run or sim."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from storvga import runfiles  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_m40C_1v60", "ss_085C_1v60", "ff_m40C_1v98", "ff_085C_1v98"]


def nominal(runs, bench, corner):
    folder = os.path.join(runs, bench, corner)
    if not os.path.isdir(folder):
        sys.exit(f"no run folder {folder}: run signoff first")
    return folder


def gain_against_control(runs, out):
    plt.figure(figsize=(5, 3.4))
    for corner in CORNERS:
        rows = runfiles.tagged_rows(runfiles.run_log(nominal(runs, "ac_gain", corner)), "sweep:", 3)
        rows.sort(key=lambda row: row[0])
        plt.plot([row[1] for row in rows], [row[2] for row in rows], label=corner)
    plt.xlabel("vctrl (V)")
    plt.ylabel("gain at 10 MHz (dB)")
    plt.grid(True, alpha=0.3)
    plt.legend(fontsize=7)
    plt.tight_layout()
    plt.savefig(os.path.join(out, "gain_vctrl.png"), dpi=110)


def response(runs, out):
    plt.figure(figsize=(5, 3.4))
    for corner in CORNERS:
        frequency, gain = runfiles.columns(os.path.join(nominal(runs, "ac_gain", corner), "response.txt"), 2)
        plt.semilogx(frequency, gain, label=corner)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("gain at vctrl = 0 (dB)")
    plt.ylim(0, 50)
    plt.grid(True, which="both", alpha=0.3)
    plt.legend(fontsize=7)
    plt.tight_layout()
    plt.savefig(os.path.join(out, "response.png"), dpi=110)


def wake(runs, out):
    folder = nominal(runs, "wake", "tt_027C_1v80")
    enable = runfiles.figures(folder)["enable_s"]
    time, _, _, output = runfiles.columns(os.path.join(folder, "wake.txt"), 4)
    plt.figure(figsize=(5, 3.4))
    plt.plot(time * 1e6, output * 1e3, linewidth=0.6)
    plt.axvline(enable * 1e6, color="gray", linestyle=":")
    plt.axvline((enable + 2e-6) * 1e6, color="gray", linestyle="--")
    plt.xlabel(f"time (us), enable at {enable * 1e6:g} us")
    plt.ylabel("outp - outn (mV)")
    plt.grid(True, alpha=0.3)
    plt.tight_layout()
    plt.savefig(os.path.join(out, "wake.png"), dpi=110)


if len(sys.argv) != 4 or sys.argv[1] not in ("all", "wake"):
    sys.exit("usage: plots.py all|wake RUNS OUT")
kind, runs, out = sys.argv[1:]
os.makedirs(out, exist_ok=True)
if kind == "all":
    gain_against_control(runs, out)
    response(runs, out)
wake(runs, out)
