# ============================================================================
# arosh_seq_png.py  Picture of the routed sequencer
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Devices and routing up to metal 4, so that the metal 5 straps do not hide
# the cells
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]

RESULTS = "results/sky130hd/arosh_seq/base/6_final.gds"


def main():
    parser = argparse.ArgumentParser(description="Render the routed arosh_seq to PNG")
    parser.add_argument("--gds", type=Path, default=Path("build/flow") / RESULTS)
    parser.add_argument("--out", type=Path, default=Path("doc/arosh_seq_layout.png"))
    parser.add_argument("--size", type=int, default=600)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"{args.gds}: no routed layout, run make flow first")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"{properties}: no layer properties")
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(args.size * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(args.out), args.size, height)
    print(f"{args.out}: {args.size} x {height} px, {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
