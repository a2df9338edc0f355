# Usage: klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE [-rd cell=NAME] [-rd box=x1,y1,x2,y2] [-rd size=W,H]
import os
import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width, height = (int(value) for value in (size if "size" in globals() else "1200,600").split(","))

view = pya.LayoutView()
view.load_layout(gds, True)
if "cell" in globals():
    view.select_cell(view.cellview(0).layout().cell(cell).cell_index(), 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("full-hierarchy-new-cell", "true")
view.add_missing_layers()
view.max_hier()
if "box" in globals():
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, width, height)
