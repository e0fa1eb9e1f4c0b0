import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def render(gds, png, extra=0, width=800):
    """The cell in the kit's layer colours, 800 pixels wide unless told; extra pixels of
    height leave room for the scale bar under a flat cell."""
    layout = pya.Layout()
    layout.read(gds)
    bbox = layout.top_cell().dbbox()
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, round(width * bbox.height() / bbox.width()) + extra)
