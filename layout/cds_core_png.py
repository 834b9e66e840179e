# Picture of the drawn core for the documents.
# Made by:
#   klayout -zz -r layout/cds_core_png.py -rd gds=build/layout/cds_core.gds -rd png=doc/cds_core_layout.png
# (the make target doc/cds_core_layout.png runs this line)
import os
import pya

gds = globals().get("gds", "build/layout/cds_core.gds")
png = globals().get("png", "doc/cds_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1200)
