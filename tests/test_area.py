import pytest

from storvga import area
from storvga.measure import MeasureError

NETLIST = """* two levels
.subckt top a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 mult=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=8 mult=2 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1
X1 a b vss unit k=2
.ends top
.subckt unit a b vss k=1
XM2 a b vss vss sky130_fd_pr__pfet_01v8 L=1 W='4*k'
+ nf=1
.ends unit
"""


def test_footprint_of_a_known_netlist():
    cells = area.subcircuits(NETLIST)
    mos = 10 * (0.5 + 2 * area.DIFFUSION_UM)
    resistors = 2 * 1 * (8 + area.RESISTOR_HEADS_UM)
    cap = 10 * 20
    child = 8 * (1 + 2 * area.DIFFUSION_UM)
    assert area.footprint(cells, "top") == pytest.approx(mos + resistors + cap + child)
    assert area.footprint(cells, "unit") == pytest.approx(4 * (1 + 2 * area.DIFFUSION_UM))


def test_expressions():
    assert area.evaluate("'0.5*(40*k)*0.29'", {"k": 0.5}) == pytest.approx(2.9)
    assert area.evaluate("rlen/k", {"rlen": 11.5, "k": 0.5}) == pytest.approx(23)
    with pytest.raises(MeasureError):
        area.evaluate("4*q", {"k": 1})
    with pytest.raises(MeasureError):
        area.evaluate("__import__('os')", {})


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        area.footprint(area.subcircuits(NETLIST), "nothing")
    with pytest.raises(MeasureError):
        area.footprint(area.subcircuits(NETLIST.replace("unit k=2", "other k=2")), "top")


def test_liberty_and_netlist_cells():
    liberty = 'library (x) { cell ("sky130_fd_sc_hd__buf_2") { area : 3.75 ; } cell ("sky130_fd_sc_hd__dfrtp_1") { area : 25.02 ; } }'
    assert area.liberty_areas(liberty) == {"sky130_fd_sc_hd__buf_2": 3.75, "sky130_fd_sc_hd__dfrtp_1": 25.02}
    verilog = "module m(a);\n sky130_fd_sc_hd__dfrtp_1 \\q_reg[0] (.D(a));\n sky130_fd_sc_hd__dfrtp_1 r1 (.D(a));\n  sky130_fd_sc_hd__buf_2 b (.A(a));\nendmodule\n"
    assert area.netlist_cells(verilog) == {"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__buf_2": 1}
    with pytest.raises(MeasureError):
        area.liberty_areas("library (x) { }")
    with pytest.raises(MeasureError):
        area.netlist_cells("module m; endmodule")
