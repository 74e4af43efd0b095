# Picture of the drawn summing stage, build/summing_stage.png (doc/summing_stage.png
# is a copy): klayout -zz -r layout/summing_stage_png.py
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "summing_stage.gds"
PNG = ROOT / "build" / "summing_stage.png"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# wells, diffusion, poly, Metal2, Metal3 and the resistor marker
SHOWN = {(31, 0), (1, 0), (5, 0), (10, 0), (30, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYER_PROPERTIES))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(str(PNG), 860, 940)
print(f"wrote {PNG.relative_to(ROOT)}")
