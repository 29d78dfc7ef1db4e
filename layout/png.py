# Kelmag core layout picture

import os
import subprocess
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Draw the whole hierarchy with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)

# Name the commit that made it
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
print(f"layout-png: {png} from {gds} at commit {commit}")
