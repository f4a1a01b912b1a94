import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(lyp)
view.zoom_fit()
view.save_image(png, 900, 800)
