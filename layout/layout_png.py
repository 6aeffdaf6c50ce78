import sys

import klayout.lay as lay

gds, layers, png, width, height = sys.argv[1:6]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
