import argparse
import os
import pathlib

import klayout.lay as lay

WIDTH_PX = 900
MAX_BYTES = 200_000


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG for the documentation.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # frame the top cell with a small margin, at its own aspect ratio
    bbox = view.active_cellview().layout().top_cell().dbbox()
    margin = 0.02 * max(bbox.width(), bbox.height())
    view.zoom_box(bbox.enlarged(margin, margin))
    height_px = round(WIDTH_PX * (bbox.height() + 2 * margin) / (bbox.width() + 2 * margin))

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), WIDTH_PX, height_px)

    # a dense view can outgrow the size kept in the repository
    size = args.png.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{args.png} is {size} bytes, over {MAX_BYTES}")


if __name__ == "__main__":
    main()
