"""SPICE subcircuit of a synthesised gate netlist, built from kit cells."""

import json
import re
import sys
import tomllib

from storvga.measure import MeasureError

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def subckt_pins(text):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    pins = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def listed_cells(text):
    """Names of the [[cell]] entries of a bench setup."""
    try:
        setup = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"bench setup is not TOML: {error}") from error
    return {cell["name"] for cell in setup.get("cell", [])}


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_nodes(module, ports):
    """Node of every port bit; ports maps each subcircuit port to a (module port, bit) pair."""
    nodes = {}
    for node, (port, index) in ports.items():
        if port not in module["ports"]:
            raise MeasureError(f"the netlist has no port {port}")
        bits = module["ports"][port]["bits"]
        if index >= len(bits):
            raise MeasureError(f"port {port} has no bit {index}")
        bit = bits[index]
        if isinstance(bit, str):
            raise MeasureError(f"port {port}[{index}] is tied to {bit}")
        if bit in nodes:
            raise MeasureError(f"ports {nodes[bit]} and {node} share one net")
        nodes[bit] = node
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            if bit not in nodes:
                raise MeasureError(f"port {port}[{index}] is not a port of the subcircuit")
    return nodes


def pin_direction(modules, cell, pin):
    direction = cell["port_directions"].get(pin)
    if direction is None:
        direction = modules.get(cell["type"], {}).get("ports", {}).get(pin, {}).get("direction")
    return direction


def instances(modules, module, pins, nodes):
    """One (name, nodes, cell) entry for every cell, nodes in the kit's pin order."""
    found = []
    for index, name in enumerate(sorted(module["cells"])):
        cell = module["cells"][name]
        kind = cell["type"]
        if kind not in pins:
            raise MeasureError(f"{name} is a {kind}, which the kit's SPICE library lacks")
        wired = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                wired.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                direction = pin_direction(modules, cell, pin)
                if direction != "output":
                    raise MeasureError(f"input {pin} of {name} is not connected")
                wired.append(f"open_{index}_{node_name(pin)}")
                continue
            if len(bits) != 1:
                raise MeasureError(f"pin {pin} of {name} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise MeasureError(f"pin {pin} of {name} is tied to {bit}, not to a tie cell")
            wired.append(nodes.get(bit, f"n{bit}"))
        missing = set(cell["connections"]) - set(pins[kind])
        if missing:
            raise MeasureError(f"{name} connects {sorted(missing)}, which {kind} lacks in the kit")
        found.append((f"x{index}", wired, kind))
    return found


def subcircuit(netlist, top, name, ports, pins, allowed, wire_ff):
    """Lines of the subcircuit; ports is ordered, vdd and vss are appended."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise MeasureError(f"the netlist has no module {top}")
    module = modules[top]
    nodes = port_nodes(module, ports)
    cells = instances(modules, module, pins, nodes)
    if not cells:
        raise MeasureError(f"{top} has no cells")
    unlisted = sorted({kind for _, _, kind in cells} - allowed)
    if unlisted:
        raise MeasureError(f"cells not listed in the bench setup: {', '.join(unlisted)}")

    lines = [f".subckt {name} {' '.join(list(ports) + ['vdd', 'vss'])}"]
    for instance, wired, kind in cells:
        lines.append(f"{instance} {' '.join(wired)} {kind}")
    internal = sorted({node for _, wired, _ in cells for node in wired if re.fullmatch(r"n\d+", node)},
                      key=lambda node: int(node[1:]))
    if wire_ff > 0:
        lines.append("")
        lines.append(f"* estimated wire loads, {wire_ff:g} fF a net")
        for node in list(ports) + internal:
            lines.append(f"c{node} {node} vss {wire_ff:g}f")
    lines.append(f".ends {name}")
    return lines


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m storvga.gates NETLIST.json KIT.spice SETUP.toml")
    netlist_path, kit_path, setup_path = argv[1:]
    try:
        with open(netlist_path) as handle:
            netlist = json.load(handle)
        with open(kit_path) as handle:
            pins = subckt_pins(handle.read())
        with open(setup_path) as handle:
            allowed = listed_cells(handle.read())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(str(error)) from error

    ports = {
        "clk_gated": ("clk", 0),
        "rst_n": ("rst_n", 0),
        "en": ("en", 0),
        "bias_en": ("bias_en", 0),
        "fast1": ("fast", 0),
        "fast2": ("fast", 1),
        "fast3": ("fast", 2),
        "fast4": ("fast", 3),
        "mute": ("mute", 0),
        "ready": ("ready", 0),
    }
    # 2 fF is the mean wire capacitance of a net in the routed sequencer
    lines = subcircuit(netlist, "storvga_seq", "storvga_sequencer", ports, pins, allowed, wire_ff=2)
    print(f"* generated by storvga/gates.py from {netlist_path}: the synthesised sequencer, kit cells")
    print()
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
