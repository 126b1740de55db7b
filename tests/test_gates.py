import copy
import json
import os

import pytest

from storvga import gates
from storvga.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PORTS = {"clock": ("clk", 0), "reset": ("rst_n", 0), "q1": ("q", 0), "q2": ("q", 1)}
ALLOWED = {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1"}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def netlist():
    return json.loads(case("gates_netlist.json"))


def kit():
    return gates.subckt_pins(case("gates_kit.spice"))


def build(data=None, ports=PORTS, pins=None, allowed=ALLOWED, wire_ff=0):
    return gates.subcircuit(data or netlist(), "top", "seq", ports, pins or kit(), allowed, wire_ff)


def test_kit_pins_follow_continuation_lines():
    pins = kit()
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_cells_are_wired_in_kit_pin_order_with_supplies_and_ports():
    assert build() == [
        ".subckt seq clock reset q1 q2 vdd vss",
        "x0 clock n7 reset vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1",
        "x1 clock n6 reset vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1",
        "x2 q1 vss vss vdd vdd n7 sky130_fd_sc_hd__inv_1",
        "x3 vss vss vdd vdd n6 open_3_LO sky130_fd_sc_hd__conb_1",
        ".ends seq",
    ]


def test_bit_zero_of_a_bus_is_its_first_port():
    swapped = {"clock": ("clk", 0), "reset": ("rst_n", 0), "q1": ("q", 1), "q2": ("q", 0)}
    lines = build(ports=swapped)
    assert "x1 clock n6 reset vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1" in lines


def test_wire_loads_on_ports_and_inner_nets():
    lines = build(wire_ff=2)
    caps = [line for line in lines if line.startswith("c")]
    assert caps == ["cclock clock vss 2f", "creset reset vss 2f", "cq1 q1 vss 2f", "cq2 q2 vss 2f",
                    "cn6 n6 vss 2f", "cn7 n7 vss 2f"]


def test_cells_missing_from_the_setup_or_the_kit_fail():
    with pytest.raises(MeasureError, match="inv_1"):
        build(allowed=ALLOWED - {"sky130_fd_sc_hd__inv_1"})
    pins = kit()
    del pins["sky130_fd_sc_hd__conb_1"]
    with pytest.raises(MeasureError, match="lacks"):
        build(pins=pins)


def test_port_faults_fail():
    with pytest.raises(MeasureError, match="share"):
        build(ports={**PORTS, "reset": ("clk", 0)})
    with pytest.raises(MeasureError, match="rst_n"):
        build(ports={name: port for name, port in PORTS.items() if name != "reset"})
    with pytest.raises(MeasureError, match="no bit"):
        build(ports={**PORTS, "q2": ("q", 2)})
    tied = netlist()
    tied["modules"]["top"]["ports"]["q"]["bits"][1] = "0"
    with pytest.raises(MeasureError, match="tied"):
        build(tied)


def test_pin_faults_fail():
    tied = netlist()
    tied["modules"]["top"]["cells"]["flop_low"]["connections"]["D"] = ["1"]
    with pytest.raises(MeasureError, match="tie cell"):
        build(tied)
    open_input = netlist()
    del open_input["modules"]["top"]["cells"]["invert"]["connections"]["A"]
    with pytest.raises(MeasureError, match="not connected"):
        build(open_input)
    foreign = netlist()
    foreign["modules"]["top"]["cells"]["invert"]["connections"]["B"] = [4]
    with pytest.raises(MeasureError, match="lacks"):
        build(foreign)
    with pytest.raises(MeasureError, match="no module"):
        gates.subcircuit(netlist(), "other", "seq", PORTS, kit(), ALLOWED, 0)
    empty = copy.deepcopy(netlist())
    empty["modules"]["top"]["cells"] = {}
    with pytest.raises(MeasureError, match="no cells"):
        build(empty)


def test_setup_cells_are_read_and_garbled_setup_fails():
    assert gates.listed_cells('[[cell]]\nname = "a"\n[[cell]]\nname = "b"\nschematic = ""\n') == {"a", "b"}
    with pytest.raises(MeasureError):
        gates.listed_cells("[[cell]\nname = a\n")


def test_main_fails_on_garbled_or_missing_files(tmp_path):
    garbled = tmp_path / "netlist.json"
    garbled.write_text(case("gates_netlist.json")[:200])
    kit_path = os.path.join(CASES, "gates_kit.spice")
    setup = tmp_path / "setup.toml"
    setup.write_text("")
    with pytest.raises(MeasureError):
        gates.main(["gates", str(garbled), kit_path, str(setup)])
    with pytest.raises(MeasureError):
        gates.main(["gates", str(tmp_path / "none.json"), kit_path, str(setup)])
