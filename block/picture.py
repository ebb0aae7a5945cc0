import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a block's GDS to a PNG file.")
    parser.add_argument("gds_path")
    parser.add_argument("png_path")
    parser.add_argument("--layers", required=True, help="the kit's layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=1600)
    arguments = parser.parse_args()

    for path in [arguments.gds_path, arguments.layers]:
        if not os.path.isfile(path):
            print(f"picture: no file {path}", file=sys.stderr)
            sys.exit(1)

    view = lay.LayoutView()
    view.load_layout(arguments.gds_path, True)
    view.load_layer_props(arguments.layers)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(arguments.width * box.height() / box.width()))

    partial = arguments.png_path + ".partial.png"
    view.save_image(partial, arguments.width, height)
    os.replace(partial, arguments.png_path)


if __name__ == "__main__":
    main()
