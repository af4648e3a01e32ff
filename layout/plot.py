import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUT.png")
source, output = sys.argv[1:]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(output, 800, 800)
if not os.path.getsize(output):
    sys.exit(f"plot.py: {output} is empty")
