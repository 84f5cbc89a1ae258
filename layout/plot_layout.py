"""Generates the PNG of the drawn transconductor from its GDS with KLayout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 2400
MARGIN_UM = 1.0

gds_path, png_path = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = db.Layout(True)
layout.read(gds_path)
top = layout.top_cell()

# Only the top cell's port names are shown, not the generated cells' pin names
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
height_px = max(64, round(WIDTH_PX * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png_path, WIDTH_PX, height_px)
