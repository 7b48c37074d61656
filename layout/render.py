# ------------------------------------------------------------------------------
# render.py  Generates the layout figure of the core
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]

# Layers shown, bottom first, with their fill colours
SHOWN = [
    ((31, 0),  0xd8e8d0, "NWell"),
    ((1, 0),   0x3fa33f, "Activ"),
    ((5, 0),   0xd03030, "GatPoly"),
    ((8, 0),   0x3060d0, "Metal1"),
    ((10, 0),  0xe0a000, "Metal2"),
    ((30, 0),  0x8040c0, "Metal3"),
    ((36, 0),  0x40b0b0, "MIM"),
    ((126, 0), 0x808080, "TopMetal1")]

# The core is a tall strip along the DAC, so it is turned on its side
layout = db.Layout()
layout.read(GDS)
core = layout.top_cell()
turned = layout.create_cell("core_turned")
turned.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R90)))

view = lay.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("core_turned")
view.clear_layers()
for (number, datatype), colour, name in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = 0xff000000 | colour
    properties.frame_color = 0xff000000 | colour
    properties.dither_pattern = 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image_with_options(PNG, 1600, 300, 1, 2, 0, db.DBox(), False)
