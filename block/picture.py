# Picture of the routed block
#
# Usage: klayout -b -r block/picture.py -rd gds=GDS -rd lyp=LAYER_PROPERTIES -rd out=PNG
import os
import sys

import klayout.lay as lay


def fail(message):
    print(f"block picture: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("gds", "lyp", "out"):
    if not globals().get(name):
        fail(f"no -rd {name}=...")
for path in (gds, lyp):
    if not os.path.isfile(path):
        fail(f"no file {path}")

# Draw the whole block with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 1000)
print(f"block picture: wrote {out}")
