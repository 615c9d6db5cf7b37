# ----------------------------------------------------------------------------
# vmcore.py  layout of the vector modulator core
# ----------------------------------------------------------------------------
"""Kit devices in rows, straight stubs to channel tracks on Metal3, and one
Metal4 trunk for each net that leaves its channel."""

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

KITS = ("ihp-sg13g2",)

# layers (number, datatype)
GATPOLY, CONT, NWELL, THICKOX = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = {4: (50, 25)}
PIN = {4: (50, 2)}

# wiring pitch, um
VIA_SIZE    = 0.19
STUB_WIDTH  = 0.30
TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80
TRUNK_WIDTH = 0.40
TRUNK_PITCH = 0.90
TRACK_GAP   = 1.00
CHANNEL_GAP = 1.20
ROW_GAP     = 3.00

# Inputs and outputs each sit between quiet nets, because a long trunk beside
# the other side's trunk feeds the inputs straight into the sum.
LEFT_TRUNKS  = ["vss", "ip", "in", "vka", "qp", "qn", "vsgn"]
RIGHT_TRUNKS = ["vcc", "outp", "outn", "vgdac", "dump", "dumn"]

PORTS = ("ip in qp qn outp outn si sib sq sqb "
         + " ".join(f"w{p}{n}{b}" for p in "iq" for n in range(9) for b in ("", "b"))
         + " vgdac vsgn vka vcc vss").split()


# ============================================================================
# Array plan
# ============================================================================
# The 8 x 8 core is split into orbits of four sites, mirrored about both axes.
# Each four-unit cell owns one orbit. Orbits alternate between the paths in a
# checkerboard of the quadrant, so I and Q interleave across the whole array.

CORE = 8
RING = 1


def orbit(i, j):
    last = CORE - 1
    return [(i, j), (i, last - j), (last - i, j), (last - i, last - j)]


def array_plan():
    """{(row, column) of the core: (path, cell)}, path None for a dummy."""
    plan = {}
    binary_orbit, shared_orbit = (3, 3), (2, 3)
    counts = {"i": 0, "q": 0}
    for i in range(CORE // 2):
        for j in range(CORE // 2):
            if (i, j) in (binary_orbit, shared_orbit):
                continue
            path = "i" if (i + j) % 2 == 0 else "q"
            for site in orbit(i, j):
                plan[site] = (path, counts[path])
            counts[path] += 1
    if counts != {"i": 7, "q": 7}:
        raise SystemExit(f"array plan: thermometer cells per path {counts}, want 7 each")

    a, b, c, d = orbit(*shared_orbit)
    plan[a] = plan[d] = ("i", 7)
    plan[b] = plan[c] = ("q", 7)
    a, b, c, d = orbit(*binary_orbit)
    plan[a] = ("i", 8)
    plan[d] = ("q", 8)
    plan[b] = plan[c] = (None, None)
    return plan


def unit_nets(path, cell):
    """Nets of a unit: gil, dum, t, tb, vgdac and the source's node."""
    if path is None:
        return dict(gil="vss", dum="vss", t="vss", tb="vss", vgdac="vss", x="vss")
    return dict(gil=f"bus_{path}", dum=f"dbus_{path}", t=f"w{path}{cell}", tb=f"w{path}{cell}b",
                vgdac="vgdac", x=None)


# ============================================================================
# Drawing
# ============================================================================
class Drawing:
    def __init__(self, pya):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vmcore")
        self.cell = self.top
        self.layers = {}
        self.npn = self._kit_npn()

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(self.pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.insert(self.pya.DCellInstArray(cell.cell_index(), self.pya.DTrans(x, y)))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"the kit's {name} PCell drew nothing for {params}")
        return cell

    def _kit_npn(self):
        path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
        kit = self.pya.Layout()
        kit.read(str(path))
        source = kit.cell("npn13G2")
        if source is None:
            raise SystemExit(f"{path}: no npn13G2 cell")
        cell = self.layout.create_cell("npn13G2")
        cell.copy_tree(source)
        return cell


# ============================================================================
# Devices
# ============================================================================
# A pin is (net, x, y, direction, layer): a via stack at (x, y) from the pin's
# metal to a stub on Metal2 (Metal4 from a Metal2 pin) that runs up (+1) or
# down (-1) to the row's channel.

def via_stack(draw, x, y, low, high):
    for level in range(low, high):
        draw.square(VIA[level], x, y, VIA_SIZE)
        draw.square(METAL[level + 1], x, y, 0.39)
    draw.square(METAL[low], x, y, 0.39)


def mos(draw, x, y, kind, w, l, gate, source, drain):
    """sg13_hv_nmos or sg13_hv_pmos; gate contact below, source and drain taps near the top."""
    draw.place(draw.pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w}u", l=f"{l}u", ng=1), x, y)
    gate_x, drain_x, tap_y = x + 0.34 + l / 2, x + l + 0.53, y + max(w - 0.25, 0.25)

    # gate contact
    draw.box(GATPOLY, x + 0.34, y - 0.80, x + 0.34 + l, y)
    draw.square(GATPOLY, gate_x, y - 0.65, 0.36)
    draw.square(CONT, gate_x, y - 0.65, 0.16)
    draw.box(METAL[1], gate_x - 0.145, y - 1.15, gate_x + 0.145, y - 0.52)

    pins = [(gate, gate_x, y - 0.95, -1, 1), (source, x + 0.15, tap_y, +1, 1), (drain, drain_x, tap_y, +1, 1)]
    return pins, (x - 0.7, y - 1.4, x + l + 1.4, y + w + 0.7)


def npn(draw, x, y, collector, base, emitter, emitter_up=True):
    """The kit's npn13G2 cell, one emitter; collector tap right, base tap left."""
    draw.place(draw.npn, x, y)
    draw.box(METAL[1], x + 0.9, y + 0.965, x + 1.75, y + 1.295)
    draw.box(METAL[1], x - 1.75, y - 1.305, x - 0.9, y - 0.975)
    draw.square(VIA[2], x, y, VIA_SIZE)
    draw.square(METAL[3], x, y, 0.5)
    pins = [(collector, x + 1.55, y + 1.13, +1, 1), (base, x - 1.55, y - 1.14, -1, 1),
            (emitter, x, y, +1 if emitter_up else -1, 3)]
    return pins, (x - 3.35, y - 3.33, x + 3.35, y + 3.78)


def tap(draw, x, y, net, well=False, up=True):
    draw.place(draw.pcell("ntap1" if well else "ptap1", w="1u", l="1u"), x, y)
    return [(net, x + 0.5, y + 0.5, +1 if up else -1, 1)], (x - 0.3, y - 0.3, x + 1.3, y + 1.3)


def rsil(draw, x, y, top, bottom):
    draw.place(draw.pcell("rsil", w="1u", l="42u"), x, y)
    return [(top, x + 0.5, y + 42.2, +1, 1), (bottom, x + 0.5, y - 0.2, -1, 1)], (x - 0.2, y - 0.6, x + 1.2, y + 42.6)


def cmim(draw, x, y, size, top, bottom):
    """cap_cmim; the top plate leaves upward on TopMetal1 and drops to Metal4."""
    draw.place(draw.pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
    middle = x + size / 2
    draw.box(METAL[5], middle - 0.5, y - 2.0, middle + 0.5, y)
    draw.square(VIA[4], middle, y - 1.5, VIA_SIZE)
    draw.square(METAL[4], middle, y - 1.5, 0.39)
    draw.box(TOPMETAL1, middle - 1.0, y + size - 1.0, middle + 1.0, y + size + 4.7)
    draw.box(METAL[5], middle - 0.5, y + size + 2.4, middle + 0.5, y + size + 4.4)
    draw.square(TOPVIA1, middle, y + size + 3.9, 0.42)
    draw.square(VIA[4], middle, y + size + 2.8, VIA_SIZE)
    draw.square(METAL[4], middle, y + size + 2.8, 0.39)
    pins = [(top, middle, y + size + 2.8, +1, 4), (bottom, middle, y - 1.5, -1, 4)]
    return pins, (x - 0.6, y - 2.0, x + size + 0.6, y + size + 4.7)


# ============================================================================
# Rows and channels
# ============================================================================
class Row:
    def __init__(self, draw, name):
        self.name = name
        self.cell = draw.layout.create_cell(name)
        draw.cell = self.cell
        self.pins = []
        self.box = None
        self.tracks = {}

    def add(self, result):
        pins, box = result
        self.pins += pins
        self.box = box if self.box is None else (min(self.box[0], box[0]), min(self.box[1], box[1]),
                                                 max(self.box[2], box[2]), max(self.box[3], box[3]))


def build_rows(draw):
    """Every row's devices at y = 0; place_rows stacks them."""
    rows = []
    plan = array_plan()
    side = CORE + 2 * RING
    tile = 8.4

    # unit array, ring of dummies round the core
    for row in range(side):
        line = Row(draw, f"array{row}")
        for column in range(side):
            core = (row - RING, column - RING)
            path, cell = plan.get(core, (None, None))
            nets = unit_nets(path, cell)
            node = nets["x"] or f"x_{row}_{column}"
            x = column * tile
            line.add(mos(draw, x, 0, "n", 16, 1, nets["vgdac"], "vss", node))
            line.add(mos(draw, x + 2.6, 0, "n", 2, 0.45, nets["t"], node, nets["gil"]))
            line.add(mos(draw, x + 4.6, 0, "n", 2, 0.45, nets["tb"], node, nets["dum"]))
            line.add(tap(draw, x + 6.5, 4.0, "vss"))
        draw.box(THICKOX, *line.box)
        rows.append(line)

    # Gilbert cells: I, its dummy, Q, its dummy
    for path in "iq":
        for dummy in (False, True):
            name = f"gil_{path}{'d' if dummy else ''}"
            bus = f"dbus_{path}" if dummy else f"bus_{path}"
            plus, minus = (f"{path}p", f"{path}n")
            out_p, out_n = ("dump", "dumn") if dummy else ("outp", "outn")
            sign_a, sign_b = ("vss", "vcc") if dummy else (f"s{path}", f"s{path}b")
            ea, eb, ba, bb = (f"{name}_{node}" for node in ("ea", "eb", "ba", "bb"))
            pitch = 7.1

            # quad and sign pair, two rows of npn13G2
            for half, (sign_base, emitter, quad) in enumerate(
                    ((ba, ea, ((out_n, plus), (out_p, minus))), (bb, eb, ((out_p, plus), (out_n, minus))))):
                line = Row(draw, f"{name}_npn{half}")
                devices = [(emitter, sign_base, bus)] * 4
                devices += [(quad[0][0], quad[0][1], emitter)] * 3 + [(quad[1][0], quad[1][1], emitter)] * 3
                for n, (collector, base, emitter_net) in enumerate(devices):
                    line.add(npn(draw, 3.35 + n * pitch, 0, collector, base, emitter_net))
                line.add(tap(draw, 3.35 + len(devices) * pitch, -0.5, "vss"))
                rows.append(line)

            # sign drivers and keep-alive sinks
            line = Row(draw, f"{name}_mos")
            line.add(mos(draw, 2.0, 0, "p", 12, 0.45, sign_a, "vsgn", ba))
            line.add(mos(draw, 4.2, 0, "p", 12, 0.45, sign_b, "vsgn", bb))
            line.add(tap(draw, 6.6, 5.5, "vsgn", well=True))
            draw.box(NWELL, 0.8, -1.6, 8.6, 13.2)
            line.add(mos(draw, 12.0, 0, "n", 0.5, 2, sign_a, "vss", ba))
            line.add(mos(draw, 16.0, 0, "n", 0.5, 2, sign_b, "vss", bb))
            line.add(mos(draw, 21.0, 0, "n", 4, 1, "vka", "vss", ea))
            line.add(mos(draw, 24.5, 0, "n", 4, 1, "vka", "vss", eb))
            line.add(tap(draw, 28.0, 1.5, "vss"))
            draw.box(THICKOX, *line.box)
            rows.append(line)

    # summing and replica loads
    line = Row(draw, "loads")
    for n, out in enumerate(("outp", "outn", "dump", "dumn")):
        line.add(rsil(draw, 2.0 + n * 6.0, 0, "vcc", out))
    rows.append(line)

    # bias decoupling
    line = Row(draw, "decoupling")
    x = 1.0
    for net, size in (("vgdac", 20), ("vka", 10), ("vsgn", 40)):
        line.add(cmim(draw, x, 0, size, net, "vss"))
        x += size + 4.0
    rows.append(line)
    return rows


def assign_tracks(intervals):
    """Left-edge packing: {net: track index} for {net: (low, high)}."""
    ends, tracks = [], {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_GAP < low:
                ends[index], tracks[net] = high, index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def route(draw, rows):
    # nets that leave their channel get a trunk
    channels = defaultdict(set)
    for index, row in enumerate(rows):
        for net, _x, _y, direction, _layer in row.pins:
            channels[net].add((index, direction))
    trunked = sorted(net for net, places in channels.items() if len(places) > 1 or net in PORTS)
    missing = sorted(set(PORTS) - set(channels))
    if missing:
        raise SystemExit(f"ports with no pin in the layout: {' '.join(missing)}")

    width = max(row.box[2] for row in rows)
    rest = [net for net in trunked if net not in LEFT_TRUNKS + RIGHT_TRUNKS]
    left = LEFT_TRUNKS + rest[0::2]
    right = RIGHT_TRUNKS + rest[1::2]
    trunk_x = {net: -3.0 - n * TRUNK_PITCH for n, net in enumerate(left)}
    trunk_x |= {net: width + 3.0 + n * TRUNK_PITCH for n, net in enumerate(right)}

    # stack rows with their channels
    y = 0.0
    for row in rows:
        for direction in (-1, +1):
            intervals = defaultdict(list)
            for net, x, _y, d, _layer in row.pins:
                if d == direction:
                    intervals[net].append(x)
            spans = {}
            for net, xs in intervals.items():
                low, high = min(xs), max(xs)
                if net in trunk_x:
                    low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
                spans[net] = (low - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2)
            tracks, count = assign_tracks(spans)
            row.tracks[direction] = (tracks, count, spans)

        below = row.tracks[-1][1]
        channel_low = y
        row.offset = channel_low + below * TRACK_PITCH + CHANNEL_GAP - row.box[1]
        row.channel = {-1: channel_low + TRACK_PITCH / 2}
        row.channel[+1] = row.offset + row.box[3] + CHANNEL_GAP + TRACK_PITCH / 2
        y = row.channel[+1] + row.tracks[+1][1] * TRACK_PITCH + ROW_GAP

    return trunk_x, y


def draw_wires(draw, rows, trunk_x):
    trunk_span = defaultdict(list)
    for row in rows:
        for direction in (-1, +1):
            tracks, _count, spans = row.tracks[direction]
            base = row.channel[direction]
            track_y = {net: base + (index if direction > 0 else downward(row, index)) * TRACK_PITCH
                       for net, index in tracks.items()}
            for net, (low, high) in spans.items():
                draw.box(METAL[3], low, track_y[net] - TRACK_WIDTH / 2, high, track_y[net] + TRACK_WIDTH / 2)
                if net in trunk_x:
                    draw.square(VIA[3], trunk_x[net], track_y[net], VIA_SIZE)
                    trunk_span[net].append(track_y[net])
            row.track_y = getattr(row, "track_y", {}) | {direction: track_y}

        for net, x, y, direction, layer in row.pins:
            y += row.offset
            end = row.track_y[direction][net]
            if layer == 1:
                via_stack(draw, x, y, 1, 2)
                stub, via = METAL[2], VIA[2]
            elif layer == 3:
                draw.square(VIA[3], x, y, VIA_SIZE)
                stub, via = METAL[4], VIA[3]
            else:
                stub, via = METAL[4], VIA[3]
            reach = 0.15 * direction
            draw.box(stub, x - STUB_WIDTH / 2, y - reach, x + STUB_WIDTH / 2, end + reach)
            draw.square(via, x, end, VIA_SIZE)

    # trunks and port labels
    for net, ys in trunk_span.items():
        x = trunk_x[net]
        low, high = min(ys) - 0.3, max(ys) + 0.3
        draw.box(METAL[4], x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        if net in PORTS:
            draw.box(PIN[4], x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            draw.top.shapes(draw.layer(LABEL[4])).insert(draw.pya.DText(net, draw.pya.DTrans(x, (low + high) / 2)))


def downward(row, index):
    """Tracks below a row count down from the row, so the lowest index is nearest it."""
    return row.tracks[-1][1] - 1 - index


def stack_rows(draw, rows):
    draw.cell = draw.top
    for row in rows:
        draw.place(row.cell, 0, row.offset)


# ============================================================================
# Main
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the vmcore layout.")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)

    if args.kit not in KITS:
        sys.exit(f"vmcore.py: kit {args.kit!r} is not supported (only {', '.join(KITS)})")
    output = Path(args.output)
    if not output.parent.is_dir():
        sys.exit(f"vmcore.py: output folder {output.parent} does not exist")
    if "PDK_ROOT" not in os.environ:
        sys.exit("vmcore.py: PDK_ROOT is not set")

    kit_python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[0:0] = [str(kit_python), str(kit_python / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    draw = Drawing(pya)
    rows = build_rows(draw)
    trunk_x, height = route(draw, rows)
    width = max(trunk_x.values()) - min(trunk_x.values())
    stack_rows(draw, rows)
    draw_wires(draw, rows, trunk_x)
    draw.layout.write(str(output))
    print(f"vmcore.py: wrote {output}, {width:.0f} x {height:.0f} um")


if __name__ == "__main__":
    main()
