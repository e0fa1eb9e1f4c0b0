import os
import shutil

import pya
from plot import render

CELL = "fantail_ctrl"
FLOW_GDS = f"build/flow/results/ihp-sg13g2/{CELL}/base/6_final.gds"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"

# the stock flow's final GDS, built from rtl/fantail_ctrl.sv by flow/run.sh
if not os.path.isfile(FLOW_GDS):
    raise SystemExit(f"{FLOW_GDS} is missing: run flow/run.sh build/flow first")
os.makedirs(os.path.dirname(GDS), exist_ok=True)
shutil.copyfile(FLOW_GDS, GDS)

layout = pya.Layout()
layout.read(GDS)
if layout.top_cell().name != CELL:
    raise SystemExit(f"{FLOW_GDS} has top cell {layout.top_cell().name}, not {CELL}")

# plot
# the die is five times taller than wide
render(GDS, PNG, width=240)
