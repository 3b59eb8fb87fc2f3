# render a GDS to a PNG with the kit's layer colours: python render.py GDS CELL PNG [WIDTH]
import os
import sys
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1600
if "PDK_ROOT" not in os.environ:
    sys.exit("render: PDK_ROOT is not set")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)
layout = view.cellview(idx).layout()
top = layout.cell(cell)
if top is None:
    sys.exit("render: no cell %s in %s" % (cell, gds))
view.select_cell(top.cell_index(), idx)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print("render: %s (%d x %d px) from %s" % (png, width, height, cell))
