# Picture of a drawn block, build/CELL.png (doc/CELL.png is a copy):
# klayout -zz -rd cell=CELL -r layout/picture.py
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# wells, diffusion, poly, Metal2, Metal3 and the resistor marker
SHOWN = {(31, 0), (1, 0), (5, 0), (10, 0), (30, 0), (128, 0)}
SIZES = {"gm_core": (900, 820), "summing_stage": (860, 940)}

name = globals().get("cell", "")
if name not in SIZES:
    raise SystemExit(f"no picture size for cell '{name}': give -rd cell=NAME, one of {', '.join(SIZES)}")
gds = ROOT / "build" / "gds" / f"{name}.gds"
png = ROOT / "build" / f"{name}.png"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(LAYER_PROPERTIES))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(str(png), *SIZES[name])
print(f"wrote {png.relative_to(ROOT)}")
