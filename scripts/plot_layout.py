# Picture of a GDS with the kit's layer colours:
# klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/humtri_slice.gds -rd png=doc/slice_layout.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1100
view.save_image(png, max(200, int(height * box.width() / box.height())), height)
