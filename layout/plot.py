import os
import pya

gds = os.environ.get("SENSE_CORE_GDS", "build/gds/sense_core.gds")
png = os.environ.get("SENSE_CORE_PNG", "doc/sense_core_layout.png")
size = int(os.environ.get("SENSE_CORE_PNG_WIDTH", "900"))
window = os.environ.get("SENSE_CORE_WINDOW")  # x1,y1,x2,y2 in um, for a close look

view = pya.LayoutView()
view.load_layout(gds, True)
props = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
if window:
    view.zoom_box(pya.DBox(*[float(value) for value in window.split(",")]))
else:
    view.zoom_fit()
box = view.box() if window else view.active_cellview().cell.dbbox()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
print(f"plot.py: wrote {png}, {size} x {height}")
