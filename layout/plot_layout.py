"""Generates a picture of one drawn block from its GDS, such as doc/bandgap_core_layout.png; `make png` runs it for every block."""
import argparse
import os

import klayout.lay as lay

# cell names, device texts and thermal markers only clutter the picture
HIDDEN = {(63, 0), (51, 0), (52, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=900, help="pixels")
    parser.add_argument("--width", type=int, default=2200, help="pixels at most, for a long flat block")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    outline = view.active_cellview().cell.dbbox()
    height = min(args.height, round(args.width * outline.height() / outline.width()))
    view.save_image(args.png, round(height * outline.width() / outline.height()), height)


if __name__ == "__main__":
    main()
