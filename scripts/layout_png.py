#!/usr/bin/env python3
"""Draw a small PNG of a drawn block with the kit's KLayout layer colours,
for its page: the ring (build/layout/hipq_ring.gds, from `make layout`) or
the routed logic (the stock flow's 6_final.gds in build/flow, from
`make flow`).

Run with the Python that carries KLayout's module:
    $PYTHON_EXE scripts/layout_png.py ring|logic [GDS] [PNG]
It fails (exit 1) when the GDS, the kit's layer file or KLayout's module is
missing, or the PNG comes out larger than the block's byte limit.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# GDS layer/datatype pairs shown for each block
RING_LAYERS = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
               (71, 20), (89, 44), (64, 20)}
LOGIC_LAYERS = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
# name: (GDS, PNG, pixels across, byte limit, layers shown, margin in um)
BLOCKS = {
    # diffusion, poly, li, metals and MIM; wells, implants and labels would
    # hide the wiring
    "ring": (ROOT / "build" / "layout" / "hipq_ring.gds",
             ROOT / "doc" / "plots" / "ring_layout.png",
             900, 150_000, RING_LAYERS, 0.5),
    # met1 to met5 only; the cells' own li1 wiring, diffusion and poly
    # would hide the routing
    "logic": (ROOT / "build" / "flow" / "results" / "sky130hd" / "hipq_ctrl"
              / "base" / "6_final.gds",
              ROOT / "doc" / "plots" / "logic_layout.png",
              800, 200_000, LOGIC_LAYERS, 1.0),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BLOCKS:
        print(f"usage: layout_png.py {'|'.join(BLOCKS)} [GDS] [PNG]", file=sys.stderr)
        return 1
    gds, png, width, max_bytes, shown, margin = BLOCKS[argv[1]]
    gds = Path(argv[2]) if len(argv) > 2 else gds
    png = Path(argv[3]) if len(argv) > 3 else png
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
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(margin, margin))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    if size > max_bytes:
        print(f"{png}: {size} bytes, over {max_bytes}", file=sys.stderr)
        return 1
    print(f"{png}: {width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
