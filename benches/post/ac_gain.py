import os
import sys

sys.path.insert(0, os.getcwd())

from storvga import runfiles
from storvga.measure import element_ratio, farthest_from, smallest_fall

log = runfiles.run_log()
rows = runfiles.tagged_rows(log, "sweep:", 3)
if len(rows) != 25:
    sys.exit(f"expected 25 sweep points, found {len(rows)}")
gains = [row[2] for row in sorted(rows, key=lambda row: row[0])]
print(f"fall_min_db = {smallest_fall(gains):.4f}")

# gmL (R||Rtri) of every stage at vctrl = vdd, from its load gate and drain
stages = sorted(runfiles.tagged_rows(log, "stage:", 5))
if [row[0] for row in stages] != [1, 2, 3, 4]:
    sys.exit(f"expected stages 1 to 4 at vctrl = vdd, found {[row[0] for row in stages]}")
loops = [element_ratio(complex(row[1], row[2]), complex(row[3], row[4])) for row in stages]
for number, loop in enumerate(loops, start=1):
    print(f"stage{number}_gml_rpar = {loop:.4f}")
print(f"gml_rpar_min = {min(loops):.4f}")
print(f"gml_rpar_max = {max(loops):.4f}")
print(f"gml_rpar_worst = {farthest_from(loops, 1.6):.4f}")
