# Generates doc/swale_quad.png from build/layout/swale_quad.gds

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/swale_quad.gds"
PNG = ROOT / "doc/swale_quad.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small image, tall like the cell
box = view.active_cellview().cell.dbbox()
height = 800
width = round(height * box.width() / box.height())
view.save_image_with_options(str(PNG), width, height, 1, 2, 0, box.enlarged(2, 2), False)
print(f"wrote {PNG}, {width} x {height} px, {PNG.stat().st_size // 1024} kB")
