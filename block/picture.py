"""Picture of the routed block."""

# Run as: klayout -zz -r block/picture.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

import sys

import pya

WIDTH = 1600
HEIGHT = 1800

for name in ("gds", "lyp", "png"):
    if name not in globals():
        print(f"picture: -rd {name}=... is missing", file=sys.stderr)
        sys.exit(1)

# draw every level with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"picture: wrote {png}")
