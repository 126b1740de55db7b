import os
import re
import sys

sys.path.insert(0, os.getcwd())

from storvga.measure import MeasureError

# flops in the synthesised sequencer (Yosys, rtl/storvga_seq.sv)
FLOPS = 14
CELL = "sky130_fd_sc_hd__dfrtp_1"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

path = os.path.join(os.environ.get("PDK_ROOT", ""), LIBERTY)
try:
    with open(path) as handle:
        text = handle.read()
except OSError as error:
    raise MeasureError(f"cannot read {path}: {error}") from error
start = text.find(f'cell ("{CELL}")')
match = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", text[start:start + 20000]) if start >= 0 else None
unit = re.search(r'leakage_power_unit\s*:\s*"?1nW', text)
if not match or not unit:
    raise MeasureError(f"no leakage of {CELL} in nW in {path}")
leakage_nw = float(match.group(1))
print(f"flop_leakage_liberty_ua = {FLOPS * leakage_nw * 1e-9 / 1.8 * 1e6:.6f}")
print("note: flop leakage is a Liberty estimate at tt 25 C 1.8 V, not simulated; pd_ua leaves it out")
