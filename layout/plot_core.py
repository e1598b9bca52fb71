# oleslope core layout picture
# Run as: klayout -zz -r layout/plot_core.py -rd gds=GDS -rd png=PNG
import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# keep the picture small, with the layout's own aspect
box = view.active_cellview().layout().top_cell().dbbox()
width = 1000
height = int(width * box.height() / box.width()) + 40
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print("wrote " + png)
