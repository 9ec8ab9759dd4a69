# ============================================================================
# arosh_disc_png.py  Picture of the discriminator layout
# ============================================================================

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Drawn layers only, so that implants and markers do not hide the devices
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]


def main():
    parser = argparse.ArgumentParser(description="Render arosh_disc to PNG")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/arosh_disc.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/arosh_disc_layout.png"))
    parser.add_argument("--height", type=int, default=1100)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = int(args.height * box.width() / box.height())
    view.set_config("background-color", "#ffffff")
    view.save_image(str(args.out), width, args.height)
    print(f"{args.out}: {width} x {args.height} px, {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
