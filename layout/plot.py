import os
import pya

# Run as: klayout -zz -rd gds=build/gds/vco_tune.gds -rd png=doc/plots/vco_tune_layout.png -r layout/plot.py
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 900, 360)
