import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from storvga import model, runfiles  # noqa: E402
from storvga.measure import MeasureError, compression_point, tone_amplitude  # noqa: E402

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "veriloga", "storvga.osdi")
CONTROL_POINTS = [0, 6, 12, 18, 24]

# tone steps of the transient decks
TONE = 10e6
STEP = 250e-9
FIRST_STEP_END = 2050e-9
STEPS = 9
RELEASE = 300e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_deck(folder, template, name, lines_after_title, replace):
    with open(os.path.join(DECKS, template)) as handle:
        title, body = handle.read().split("\n", 1)
    for key, value in replace.items():
        body = body.replace(key, value)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title, *lines_after_title, body]))
    return path


def simulate(folder, name):
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp, see {log}")
    # a failed measure keeps an old value, and an aborted analysis leaves old vectors
    failed = [line for line in text.splitlines() if "error" in line.lower() or "aborted" in line.lower()]
    if failed:
        raise MeasureError(f"{name}.sp: {failed[0].strip()}")
    return text


def ac_figures(folder, text, prefix):
    rows = sorted(runfiles.tagged_rows(text, "sweep:", 3))
    if [int(row[0]) for row in rows] != list(range(25)):
        raise MeasureError(f"{prefix}: expected 25 sweep points")
    gears = sorted(runfiles.tagged_rows(text, "gear:", 2))
    if [int(row[0]) for row in gears] != list(range(model.GEARS + 1)):
        raise MeasureError(f"{prefix}: expected a loop corner at each of {model.GEARS + 1} gears")
    frequency, gain = runfiles.columns(os.path.join(folder, prefix + "_response.txt"), 2)[:2]
    return {
        "vctrl": np.array([row[1] for row in rows]),
        "gain": np.array([row[2] for row in rows]),
        "corners": [row[1] for row in gears],
        "frequency": frequency,
        "response": gain,
    }


def tran_figures(folder, prefix):
    time, outp, _, outn, _, source, _, supply = runfiles.columns(os.path.join(folder, prefix + "_transient.txt"), 8)
    common = (outp + outn) / 2
    output = outp - outn
    inputs, outputs = [], []
    for step in range(STEPS):
        stop = FIRST_STEP_END + step * STEP
        inputs.append(tone_amplitude(time, source, stop, TONE, cycles=1))
        outputs.append(tone_amplitude(time, output, stop, TONE, cycles=1))
    return {
        "out_cm": model.window_average(time, common, 1.5e-6, 1.8e-6),
        "i_down": model.window_average(time, supply, 0.1e-6, RELEASE),
        "i_active": model.window_average(time, supply, 1.5e-6, 1.8e-6),
        "ramp_s": model.ramp_time(time, supply, RELEASE, 1.5e-6, 1.8e-6),
        "p1db": compression_point(inputs, outputs),
    }


def main():
    folder = runfiles.run_folder()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    if not os.path.exists(OSDI):
        raise MeasureError(f"{OSDI} is missing; make all compiles the model")

    # block benches on transistors
    cells = [f".include {header}", f".include {netlist}"]
    for template, name in [("core_ac.sp", "core_ac"), ("core_tran.sp", "core_tran")]:
        write_deck(folder, template, name, cells, {"$ROOT": ROOT, "response.txt": "core_response.txt",
                                                   "transient.txt": "core_transient.txt"})
    core_ac = simulate(folder, "core_ac")
    simulate(folder, "core_tran")
    measured = ac_figures(folder, core_ac, "core")
    (vlim,) = runfiles.tagged_rows(core_ac, "vlim:", 1)[0]
    (point,) = runfiles.tagged_rows(core_ac, "point:", 3)
    tran = tran_figures(folder, "core")

    # fit
    params = model.fit_gain(measured["vctrl"], measured["gain"], vlim)
    params.update(model.fit_poles(measured["frequency"], measured["response"]))
    # the sweep reads gain at 10 MHz, where the poles already take a little
    params["gain_max_db"] -= 20 * np.log10(np.abs(model.chain_response(params, TONE)))
    # every gear's corner is read 3 dB below the largest gain in band; the specification's corner,
    # read against the 10 MHz gain, comes out a few percent lower
    params.update(model.fit_gears(measured["corners"]))
    params["out_cm"] = tran["out_cm"]
    params["out_swing"] = model.swing_from_compression(tran["p1db"])
    params["i_active"] = tran["i_active"]
    params["i_down"] = max(tran["i_down"], 0.0)
    params["ramp_s"] = tran["ramp_s"]
    params["iref_r"] = point[2] / 20e-6
    card = os.path.join(folder, "storvga_model.mod")
    with open(card, "w") as handle:
        handle.write(f"* fitted at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')} by benches/model.py\n")
        handle.write(model.model_card("vga", params))
    for key in model.PARAMETERS:
        print(f"parameter: {key} {params[key]:.6g}")

    # the model in the same benches
    replace = {"$MODEL_CARD": card, "$MODEL_OSDI": OSDI, "response.txt": "model_response.txt",
               "transient.txt": "model_transient.txt"}
    supply = [f".param vdd={environment('SIGNOFF_VDD')}", f".temp {environment('SIGNOFF_TEMP')}"]
    for template, name in [("model_ac.sp", "model_ac"), ("model_tran.sp", "model_tran")]:
        write_deck(folder, template, name, supply, replace)
    simulated = ac_figures(folder, simulate(folder, "model_ac"), "model")
    simulate(folder, "model_tran")
    model_tran = tran_figures(folder, "model")

    errors = []
    for index in CONTROL_POINTS:
        error = simulated["gain"][index] - measured["gain"][index]
        errors.append(abs(error))
        print(f"control: {measured['vctrl'][index]:.4f} {measured['gain'][index]:.4f} {simulated['gain'][index]:.4f}")
    core_hp, core_bw = model.band_edges(measured["frequency"], measured["response"])
    model_hp, model_bw = model.band_edges(simulated["frequency"], simulated["response"])
    print(f"compare: hp_khz {core_hp / 1e3:.4g} {model_hp / 1e3:.4g}")
    print(f"compare: bw_mhz {core_bw / 1e6:.4g} {model_bw / 1e6:.4g}")
    for gear in range(model.GEARS + 1):
        print(f"compare: gear{gear}_khz {measured['corners'][gear] / 1e3:.4g} {simulated['corners'][gear] / 1e3:.4g}")
    print(f"compare: p1db_vppd {2 * tran['p1db']:.4g} {2 * model_tran['p1db']:.4g}")
    print(f"compare: ramp_ns {tran['ramp_s'] * 1e9:.4g} {model_tran['ramp_s'] * 1e9:.4g}")
    print(f"compare: active_ma {tran['i_active'] * 1e3:.4g} {model_tran['i_active'] * 1e3:.4g}")
    print(f"hp_khz = {model_hp / 1e3:.4f}")
    print(f"bw_mhz = {model_bw / 1e6:.4f}")
    print(f"gain_err_db = {max(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
