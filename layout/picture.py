# ----------------------------------------------------------------------------
# picture.py  labelled PNG of the vmcore layout
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import sys
from pathlib import Path

# shown layers and colours
SHOWN = [
    ((1, 0), 0x00c000), ((5, 0), 0xd00000), ((31, 0), 0x8080ff), ((8, 0), 0x0060ff),
    ((10, 0), 0xc0a000), ((30, 0), 0x00b0b0), ((50, 0), 0xb000b0), ((67, 0), 0x808080),
    ((36, 0), 0xff8000), ((126, 0), 0x604020), ((128, 0), 0xff40ff),
]

# marks drawn over the layout
I_SITES, Q_SITES, RING_SITES, SPARE_SITES = (1001, 0), (1002, 0), (1003, 0), (1004, 0)
PINS, NOTES, SCALE = (1005, 0), (1006, 0), (1007, 0)
MARKS = [
    (I_SITES, 0xe02020, 0), (Q_SITES, 0x2040e0, 0), (RING_SITES, 0x909090, 0), (SPARE_SITES, 0xffffff, 0),
    (PINS, 0xff00ff, 0), (SCALE, 0x000000, 0), (NOTES, 0x000000, 1),
]
SCALE_UM = 50.0
MARGIN_UM = 55.0
PORT_LAYERS = ((50, 25), (67, 25))


def load_script():
    path = Path(__file__).resolve().parent / "vmcore.py"
    spec = importlib.util.spec_from_file_location("vmcore_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pin_groups(layout, top):
    """{name: (x, y)} of the port labels, the steering lines and sign inputs of
    one path shown as one group."""
    groups = {}
    for spec in PORT_LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            if name[:2] in ("wi", "wq"):
                name = f"{name[:2]}0 to {name[:2]}8b"
            elif name in ("si", "sib", "sq", "sqb"):
                name = f"{name[:2]}, {name[:2]}b"
            point = shape.text_dpos
            groups.setdefault(name, []).append((point.x, point.y))
    return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for name, points in groups.items()}


def annotate(db, layout, top, vmcore, frame):
    def box(spec, x1, y1, x2, y2):
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def note(text, x, y):
        top.shapes(layout.layer(*NOTES)).insert(db.DText(text, db.DTrans(x, y)))

    # array sites by path
    plan = vmcore.array_plan()
    for row in range(vmcore.SIDE):
        for column in range(vmcore.SIDE):
            x, y = vmcore.site_origin(row, column)
            owner = plan.get((row - vmcore.RING, column - vmcore.RING))
            spec = RING_SITES if owner is None else SPARE_SITES if owner[0] is None else \
                I_SITES if owner[0] == "i" else Q_SITES
            box(spec, x + 0.6, y + vmcore.DEVICE_DY, x + 2.9, y + vmcore.DEVICE_DY + 16.0)

    # pins, names of the left side's pins in the left margin, close names moved apart
    placed = []
    for name, (x, y) in sorted(pin_groups(layout, top).items(), key=lambda item: item[1]):
        box(PINS, x - 1.5, y - 1.5, x + 1.5, y + 1.5)
        text_x = x + 2.0 if x > -50.0 else frame.left - MARGIN_UM + 2.0
        while any(abs(text_x - other_x) < 20.0 and abs(y - other_y) < 6.0 for other_x, other_y in placed):
            y -= 6.0
        placed.append((text_x, y))
        note(name, text_x, y)

    # blocks
    bottom = vmcore.ARRAY_Y0
    height = vmcore.SIDE * vmcore.SITE_Y
    note("I sites red", frame.right + 2.0, bottom + height / 2 + 8.0)
    note("Q sites blue", frame.right + 2.0, bottom + height / 2)
    note("dummy ring grey", frame.right + 2.0, bottom + height / 2 - 8.0)
    for side, path in ((-1, "I"), (+1, "Q")):
        note(f"{path} switch array", side * vmcore.SWITCH_OFF_X - (18.0 if side < 0 else 0.0), bottom + height - 6.0)
    cluster = frame.top
    note("Gilbert cluster, real halves below, dummy halves above", -80.0, cluster + 8.0)
    note("I left, Q right", -80.0, cluster + 2.0)

    # scale bar
    x0, y0 = frame.left + 5.0, frame.bottom - 10.0
    box(SCALE, x0, y0, x0 + SCALE_UM, y0 + 1.5)
    note(f"{SCALE_UM:.0f} um", x0 + SCALE_UM + 3.0, y0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a labelled PNG of the vmcore layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"picture.py: {args.gds}: no such file")

    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    frame = top.dbbox()
    annotate(db, layout, top, load_script(), frame)
    view.max_hier()
    view.clear_layers()

    for layer, colour in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer[0]}/{layer[1]}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 1 if layer[0] in (1, 31, 67, 126) else 5
        view.insert_layer(view.end_layers(), node)
    for layer, colour, text in MARKS:
        node = lay.LayerProperties()
        node.source = f"{layer[0]}/{layer[1]}@1"
        node.fill_color = node.frame_color = node.text_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)

    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("cell-box-visible", "false"), ("markers-visible", "false"), ("text-color", "#000000"),
                       ("default-text-size", "6")):
        view.set_config(key, value)
    box = db.DBox(frame.left - MARGIN_UM, frame.bottom - 16.0, frame.right + MARGIN_UM, frame.top + 16.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
