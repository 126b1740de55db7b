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


def subcircuits(paths):
    ports = {}
    for path in paths:
        with open(os.path.join(ROOT, path)) as handle:
            text = handle.read().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == ".subckt":
                ports[words[1]] = len([word for word in words[2:] if "=" not in word])
    return ports


def instance_counts(path, ports):
    """Node counts of every instance of a known subcircuit in a deck, against the subcircuit's ports."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read().replace("\n+", " ")
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            name = nodes[-1]
            if name in ports:
                found.append((words[0], len(nodes) - 1, ports[name]))
    return found


def test_every_deck_wires_the_hand_written_subcircuits_with_all_their_ports():
    ports = subcircuits(["spice/storvga.spice", "spice/storvga_core.spice", "benches/fixtures/sequencer.spice"])
    assert set(ports) == {"storvga", "storvga_core", "storvga_sequencer"}
    decks = [os.path.join("benches", name) for name in sorted(os.listdir(os.path.join(ROOT, "benches"))) if name.endswith(".sp")]
    checked = 0
    for deck in decks + ["spice/storvga.spice"]:
        for name, count, expected in instance_counts(deck, ports):
            assert count == expected, f"{deck}: {name} has {count} nodes, its subcircuit {expected}"
            checked += 1
    assert checked >= 8
