# ----------------------------------------------------------------------------
# picture.py  PNG of a GDS layout for the documents
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

# shown layers and colours
SHOWN = [
    ((1, 0), 0x00c000), ((5, 0), 0xd00000), ((31, 0), 0x8080ff), ((8, 0), 0x0060ff),
    ((10, 0), 0xc0a000), ((30, 0), 0x00b0b0), ((50, 0), 0xb000b0), ((67, 0), 0x808080),
    ((36, 0), 0xff8000), ((126, 0), 0x604020), ((128, 0), 0xff40ff),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"picture.py: {args.gds}: no such file")

    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.max_hier()
    for layer, colour in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer[0]}/{layer[1]}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 1 if layer[0] in (1, 31, 67, 126) else 5
        view.insert_layer(view.end_layers(), node)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("cell-box-visible", "false"), ("markers-visible", "false")):
        view.set_config(key, value)
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
