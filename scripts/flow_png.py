#!/usr/bin/env python3
"""Draw a small PNG of the routed logic (hipq_ctrl through the stock flow,
6_final.gds) with the kit's KLayout layer colours, for the logic's page.

Run with the Python that carries KLayout's module, after the flow bench:
    $PYTHON_EXE scripts/flow_png.py [GDS] [PNG]
defaults build/flow/results/sky130hd/hipq_ctrl/base/6_final.gds and
doc/plots/logic_layout.png. It fails (exit 1) when the GDS, the kit's layer
file or KLayout's module is missing, or the PNG comes out larger than
MAX_BYTES.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "hipq_ctrl" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "plots" / "logic_layout.png"
WIDTH = 800                 # pixels across; the height follows the block
MAX_BYTES = 200_000
# the routing only (GDS layer/datatype): met1 to met5; li1 (the cells' own
# wiring), diffusion, poly, wells and implants would hide it
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    lyp = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for f in (gds, lyp):
        if not f.is_file():
            print(f"{f} is missing", file=sys.stderr)
            return 1
    try:
        import klayout.lay as lay
    except ImportError as exc:
        print(f"KLayout's Python module is missing: {exc}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    size = png.stat().st_size
    if size > MAX_BYTES:
        print(f"{png}: {size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"{png}: {WIDTH} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
