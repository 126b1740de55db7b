import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from storvga import runfiles, sequence  # noqa: E402
from storvga.measure import MeasureError  # noqa: E402

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "sequencer")
OSDI = os.path.join(ROOT, "build", "veriloga", "storvga.osdi")
COSIM = os.path.join(ROOT, "build", "cosim", "storvga_seq_cosim.so")
FIXTURE = os.path.join(ROOT, "benches", "fixtures", "sequencer.spice")

# buffered nets at the model's pins sit inside the macro, ready is its output pin
COLUMNS = {name: name for name in sequence.WAVES}
COLUMNS.update({name: f"xdut.{name}" for name in ("bias_en", *sequence.GROUPS, "mute")})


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
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write("\n".join([title, *lines_after_title, body]))


def simulate(folder, name):
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp, see {log}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "error:" in line.lower():
            raise MeasureError(f"{name}.sp: {line.strip()}")
    return text


def main():
    folder = runfiles.run_folder()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    for path, target in ((OSDI, "osdi"), (COSIM, "cosim")):
        if not os.path.exists(path):
            raise MeasureError(f"{path} is missing; make {target} builds it")

    # the fixture names the library through $ROOT, which only signoff's own decks have replaced
    with open(FIXTURE) as handle:
        fixture = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, "sequencer.spice"), "w") as handle:
        handle.write(fixture)

    # settled figures of the model
    supply = [f".param vdd={vdd}", f".temp {environment('SIGNOFF_TEMP')}"]
    write_deck(folder, "settled.sp", "settled", supply, {"$MODEL_OSDI": OSDI})
    rows = runfiles.tagged_rows(simulate(folder, "settled"), "settled:", 2)
    if len(rows) != 1:
        raise MeasureError(f"settled.sp printed {len(rows)} settled lines, not one")
    cm_settled, gain_settled = rows[0]
    print(f"settled: gain {gain_settled:.3f} dB, output common mode {cm_settled:.4f} V")

    failures, checks = [], 0
    for toggled in sequence.INPUTS:
        segments = sequence.schedule(toggled)
        held = "0 {vdd}" if toggled == "rst_n" else "0 0 100n 0 101n {vdd}"
        drive = {toggled: sequence.pwl(segments, "{vdd}"), ("en" if toggled == "rst_n" else "rst_n"): held}
        name = f"wake_{toggled}"
        write_deck(folder, "wake.sp", name, [f".include {header}", f".include {netlist}"], {
            "$MODEL_OSDI": OSDI,
            "$ROOT": ROOT,
            "$EN": drive["en"],
            "$RST_N": drive["rst_n"],
            "$STOP": f"{sequence.stop_time(segments) * 1e9:.0f}n",
            "waves.txt": f"{name}.txt",
        })
        simulate(folder, name)
        time, columns = runfiles.named_columns(os.path.join(folder, f"{name}.txt"), list(COLUMNS.values()))
        waves = {key: columns[column] for key, column in COLUMNS.items()}
        found, made = sequence.check(time, waves, segments, vdd, (gain_settled, cm_settled))
        print(f"{name}: {made} checks, {len(found)} failed")
        failures += found
        checks += made

    for line in failures:
        print(f"failed: {line}")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"seq_bench: {error}")
