import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def elements(path, start=None, stop=None):
    """Instance and capacitor lines of a netlist file (or of one subcircuit in it), by name."""
    found = {}
    inside = start is None
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words:
                continue
            if start is not None and words[0] == ".subckt" and words[1] == start:
                inside = True
                continue
            if words[0] == ".ends" and inside and start is not None:
                break
            if inside and words[0][0] in "xc":
                found[words[0]] = words[1:]
    return found


def as_top_level(words):
    renamed = {"vss": "0", "fast1": "fast", "fast2": "fast", "fast3": "fast", "fast4": "fast"}
    return [renamed.get(word, word) for word in words]


def test_core_top_and_ac_gain_wire_the_core_as_storvga_core_does():
    core = elements("spice/storvga_core.spice", start="storvga_core")
    top = elements("benches/fixtures/core_top.spice")
    top.update({name: words for name, words in elements("benches/ac_gain.sp").items() if name in ("xdcoc", "xctrl")})
    assert sorted(top) == sorted(core)
    for name, words in core.items():
        assert top[name] == as_top_level(words), name


def test_the_comparison_sees_a_changed_net():
    core = elements("spice/storvga_core.spice", start="storvga_core")
    changed = list(core["xchain"])
    changed[5] = "vctrl"
    assert changed != as_top_level(core["xchain"])
