# ----------------------------------------------------------------------------
# vmcore.py  layout of the vector modulator core
# ----------------------------------------------------------------------------
"""Kit devices in rows, straight stubs to channel tracks on Metal3, and one
trunk for each net that leaves its channel, on Metal4 or, for the outputs,
Metal5."""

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
LABEL = {4: (50, 25), 5: (67, 25)}
PIN = {4: (50, 2), 5: (67, 2)}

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

# Gilbert cluster: two half rows of ten npn13G2 each side of a centre gap,
# sign pair outside, quad inside
NPN_PITCH     = 7.10
NPN_TOP       = 3.33
EDGE          = 8.10
CENTRE_GAP    = 2.00
CLUSTER_WIDTH = 2 * (EDGE + 9 * NPN_PITCH + 3.35) + CENTRE_GAP
INNER_PITCH   = 2.40
INNER_TRACKS  = 2
RF_PITCH      = 1.60
RF_GAP        = 0.50
RF_SPACE      = 1.50


def column_x(column, dummy):
    """Real halves count from the left edge, dummy halves from the right."""
    x = EDGE + column * NPN_PITCH
    return CLUSTER_WIDTH - x if dummy else x


# RF nets stay inside the cluster. Each output trunk runs between two columns of
# its own group, and the inputs cross at the centre, clear of the output trunks.
LOCAL_TRUNKS = {
    "outn": column_x(5, False) + NPN_PITCH / 2, "outp": column_x(8, False) + NPN_PITCH / 2,
    "dumn": column_x(5, True) - NPN_PITCH / 2, "dump": column_x(8, True) - NPN_PITCH / 2,
    "ip": CLUSTER_WIDTH / 2, "in": CLUSTER_WIDTH / 2, "qp": CLUSTER_WIDTH / 2, "qn": CLUSTER_WIDTH / 2,
}
# vgdac and vka trunks sit next to the array, and a supply trunk lies between
# each of them and the signal trunks (doc/failures.rst 4.7).
LEFT_TRUNKS  = ["vka", "vss", "vsgn"]
RIGHT_TRUNKS = ["vgdac", "vcc"]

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

    def place(self, cell, x, y, flip=False):
        trans = self.pya.DTrans(self.pya.DTrans.R180 if flip else self.pya.DTrans.R0, self.pya.DVector(x, y))
        self.cell.insert(self.pya.DCellInstArray(cell.cell_index(), trans))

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


def npn(draw, x, y, collector, base, emitter, emitter_up=True, flip=False):
    """The kit's npn13G2 cell, one emitter; collector tap right, base tap left.
    A flipped cell is turned half round, so its base leaves upward."""
    sign = -1 if flip else 1
    draw.place(draw.npn, x, y, flip)
    draw.box(METAL[1], x + sign * 0.9, y + sign * 0.965, x + sign * 1.75, y + sign * 1.295)
    draw.box(METAL[1], x - sign * 1.75, y - sign * 1.305, x - sign * 0.9, y - sign * 0.975)
    draw.square(VIA[2], x, y, VIA_SIZE)
    draw.square(METAL[3], x, y, 0.5)
    pins = [(collector, x + sign * 1.55, y + sign * 1.13, sign, 1), (base, x - sign * 1.55, y - sign * 1.14, -sign, 1),
            (emitter, x, y, +1 if emitter_up else -1, 3)]
    low, high = sorted((y - sign * 3.33, y + sign * 3.78))
    return pins, (x - 3.35, low, x + 3.35, high)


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
        self.inner = None
        self.pitch, self.gap, self.space = TRACK_PITCH, CHANNEL_GAP, ROW_GAP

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

    # Gilbert cluster, each path's real half left of its dummy half
    nets = {}
    for path, dummy in ((path, dummy) for path in "iq" for dummy in (False, True)):
        name = f"gil_{path}{'d' if dummy else ''}"
        nets[path, dummy] = dict(
            bus=f"dbus_{path}" if dummy else f"bus_{path}", plus=f"{path}p", minus=f"{path}n",
            out_p="dump" if dummy else "outp", out_n="dumn" if dummy else "outn",
            sign_a="vss" if dummy else f"s{path}", sign_b="vcc" if dummy else f"s{path}b",
            **{node: f"{name}_{node}" for node in ("ea", "eb", "ba", "bb")})

    pairs = {}
    for path in "iq":
        pair = pairs[path] = Row(draw, f"gil_{path}")
        pair.pitch, pair.gap, pair.space = RF_PITCH, RF_GAP, RF_SPACE
        pair.inner = (NPN_TOP + RF_GAP + TRACK_WIDTH / 2, INNER_PITCH, INNER_TRACKS)
        upper_y = 2 * NPN_TOP + 2 * RF_GAP + TRACK_WIDTH + (INNER_TRACKS - 1) * INNER_PITCH
        for dummy in (False, True):
            n = nets[path, dummy]

            # The lower row is turned half round, so both rows' bases meet in the
            # inner channel. The output groups stay put and the inputs swap
            # between the rows, so each output keeps one straight trunk and each
            # input pair sees the same wiring.
            for flip, y, sign_base, emitter, far, near in (
                    (True, 0.0, n["ba"], n["ea"], (n["out_n"], n["plus"]), (n["out_p"], n["minus"])),
                    (False, upper_y, n["bb"], n["eb"], (n["out_n"], n["minus"]), (n["out_p"], n["plus"]))):
                devices = [(emitter, sign_base, n["bus"])] * 4 + [(*far, emitter)] * 3 + [(*near, emitter)] * 3
                start = len(pair.pins)
                for column, (collector, base, emitter_net) in enumerate(devices):
                    pair.add(npn(draw, column_x(column, dummy), y, collector, base, emitter_net,
                                 emitter_up=not flip, flip=flip))
                inward = +1 if flip else -1
                pair.pins[start:] = [(net, x, y, 0 if d == inward else d, layer)
                                     for net, x, y, d, layer in pair.pins[start:]]
                pair.add(tap(draw, CLUSTER_WIDTH - 1.0 if dummy else 0.0, y - 0.5, "vss", up=not flip))

    # sign drivers and keep-alive sinks
    mos_rows = {}
    for path in "iq":
        line = mos_rows[path] = Row(draw, f"mos_{path}")
        for dummy in (False, True):
            n = nets[path, dummy]
            x = CLUSTER_WIDTH - 30.0 if dummy else 0.0
            line.add(mos(draw, x + 2.0, 0, "p", 12, 0.45, n["sign_a"], "vsgn", n["ba"]))
            line.add(mos(draw, x + 4.2, 0, "p", 12, 0.45, n["sign_b"], "vsgn", n["bb"]))
            line.add(tap(draw, x + 6.6, 5.5, "vsgn", well=True))
            draw.box(NWELL, x + 0.8, -1.6, x + 8.6, 13.2)
            line.add(mos(draw, x + 12.0, 0, "n", 0.5, 2, n["sign_a"], "vss", n["ba"]))
            line.add(mos(draw, x + 16.0, 0, "n", 0.5, 2, n["sign_b"], "vss", n["bb"]))
            line.add(mos(draw, x + 21.0, 0, "n", 4, 1, "vka", "vss", n["ea"]))
            line.add(mos(draw, x + 24.5, 0, "n", 4, 1, "vka", "vss", n["eb"]))
            line.add(tap(draw, x + 28.0, 1.5, "vss"))
        draw.box(THICKOX, *line.box)

    # summing and replica loads under the output trunks, outputs at the top
    loads = Row(draw, "loads")
    loads.pitch, loads.gap, loads.space = RF_PITCH, RF_GAP, RF_SPACE
    for net, x in LOCAL_TRUNKS.items():
        if net.startswith(("out", "dum")):
            loads.add(rsil(draw, x - 0.5, 0, net, "vcc"))
    rows += [mos_rows["i"], loads, pairs["i"], pairs["q"], mos_rows["q"]]

    # bias decoupling
    line = Row(draw, "decoupling")
    x = 1.0
    for net, size in (("vgdac", 20), ("vka", 10), ("vsgn", 40)):
        line.add(cmim(draw, x, 0, size, net, "vss"))
        x += size + 4.0
    rows.append(line)
    return rows


def assign_tracks(intervals, first=()):
    """First-fit packing: {net: track index} for {net: (low, high)}.

    The nets in first take the tracks nearest the devices, one each, in order.
    RF nets go next and take the nearest free tracks, for the shortest stubs.
    Emitter nodes follow, so their stubs stay clear of other nets."""
    def rank(item):
        net, (low, _high) = item
        return (0 if net in LOCAL_TRUNKS else 1 if net.endswith(("_ea", "_eb")) else 2), low, net

    tracks = {net: index for index, net in enumerate(first)}
    used = [[] for _ in first]
    for net, (low, high) in sorted(intervals.items(), key=rank):
        if net in tracks:
            continue
        for index, spans in enumerate(used[len(first):], len(first)):
            if all(high + TRACK_GAP < start or end + TRACK_GAP < low for start, end in spans):
                break
        else:
            index = len(used)
            used.append([])
        used[index].append((low, high))
        tracks[net] = index
    return tracks, len(used)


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
    rest = [net for net in trunked if net not in LEFT_TRUNKS + RIGHT_TRUNKS + list(LOCAL_TRUNKS)]
    real = [net for net in rest if net.startswith(("gil_i_", "gil_q_", "bus_"))]
    dummy = [net for net in rest if net.startswith(("gil_id_", "gil_qd_", "dbus_"))]
    rest = [net for net in rest if net not in real + dummy]
    left = LEFT_TRUNKS + real + rest[0::2]
    right = RIGHT_TRUNKS + dummy + rest[1::2]
    trunk_x = {net: -3.0 - n * TRUNK_PITCH for n, net in enumerate(left)}
    trunk_x |= {net: width + 3.0 + n * TRUNK_PITCH for n, net in enumerate(right)}
    trunk_x |= LOCAL_TRUNKS

    # stack rows with their channels
    y = 0.0
    for row in rows:
        for direction in (-1, 0, +1):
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
            # A bias gate (vgdac of the DAC sources, vka of the keep-alive
            # sinks) takes the track nearest the devices, and vss the next one
            # over its whole length as a guard: a bit line beside vgdac kicked
            # every source at each code change (failures 4.7).
            first = ()
            for bias in ("vgdac", "vka"):
                if bias in spans and "vss" in spans:
                    first = (bias, "vss")
                    spans["vss"] = (min(spans["vss"][0], spans[bias][0]), max(spans["vss"][1], spans[bias][1]))
            tracks, count = assign_tracks(spans, first)
            if direction == 0 and count > (row.inner[2] if row.inner else 0):
                raise SystemExit(f"{row.name}: {count} tracks in the inner channel")
            row.tracks[direction] = (tracks, count, spans)

        below, above = (max(row.tracks[d][1] - 1, 0) * row.pitch + TRACK_WIDTH for d in (-1, +1))
        row.offset = y + below + row.gap - row.box[1]
        row.channel = {-1: y + TRACK_WIDTH / 2, +1: row.offset + row.box[3] + row.gap + TRACK_WIDTH / 2}
        y = row.offset + row.box[3] + row.gap + above + row.space

    return trunk_x, y


def draw_wires(draw, rows, trunk_x):
    trunk_span = defaultdict(list)
    for row in rows:
        for direction in (-1, 0, +1):
            tracks, _count, spans = row.tracks[direction]
            if direction == 0:
                base, pitch = (row.offset + row.inner[0], row.inner[1]) if row.inner else (0, 0)
                track_y = {net: base + index * pitch for net, index in tracks.items()}
            else:
                base = row.channel[direction]
                track_y = {net: base + (index if direction > 0 else downward(row, index)) * row.pitch
                           for net, index in tracks.items()}
            for net, (low, high) in spans.items():
                draw.box(METAL[3], low, track_y[net] - TRACK_WIDTH / 2, high, track_y[net] + TRACK_WIDTH / 2)
                if net in trunk_x:
                    via_stack(draw, trunk_x[net], track_y[net], 3, trunk_layer(net))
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
            reach = 0.15 if end > y else -0.15
            draw.box(stub, x - STUB_WIDTH / 2, y - reach, x + STUB_WIDTH / 2, end + reach)
            draw.square(via, x, end, VIA_SIZE)

    # trunks and port labels
    for net, ys in trunk_span.items():
        x, layer = trunk_x[net], trunk_layer(net)
        low, high = min(ys) - 0.3, max(ys) + 0.3
        draw.box(METAL[layer], x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        if net in PORTS:
            draw.box(PIN[layer], x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            draw.top.shapes(draw.layer(LABEL[layer])).insert(draw.pya.DText(net, draw.pya.DTrans(x, (low + high) / 2)))


def trunk_layer(net):
    """Output trunks run on Metal5, which couples less into the input tracks they cross."""
    return 5 if net.startswith(("out", "dum")) else 4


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
