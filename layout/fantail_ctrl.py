import os
import shutil

import pya

CELL = "fantail_ctrl"
FLOW_GDS = f"build/flow/results/ihp-sg13g2/{CELL}/base/6_final.gds"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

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
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
bbox = layout.top_cell().dbbox()
view.save_image(PNG, 800, round(800 * bbox.height() / bbox.width()))
