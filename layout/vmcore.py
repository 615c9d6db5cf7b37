# ----------------------------------------------------------------------------
# vmcore.py  layout of the vector modulator core
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy

KITS = ("ihp-sg13g2",)

# ============================================================================
# Device sizes
# ============================================================================
# Every size of cells/vmcore.sp that the layout draws, as (PCell, w, l) in um.
# LVS compares sizes within 1 %, so a netlist change is copied here.
SIZES = {
    "unit":      ("nmosHV", 16.0, 1.0),
    "switch4":   ("nmos",   12.0, 0.13),
    "switch2":   ("nmos",    6.0, 0.13),
    "switch1":   ("nmos",    3.0, 0.13),
    "bleed":     ("nmosHV",  1.0, 4.0),
    "keepalive": ("nmosHV",  4.0, 1.0),
    "sign_up":   ("pmosHV", 16.0, 0.45),
    "sign_down": ("pmosHV", 12.0, 0.45),
}
RSIL_W, RSIL_L = 1.0, 42.0
DECAP_SIDE     = {"vgdac": 20.0, "vka": 10.0, "vsgn": 40.0}
SWITCH_OF_CELL = ["switch4"] * 7 + ["switch2", "switch1"]

# ============================================================================
# Layers
# ============================================================================
GATPOLY, CONT, NWELL, THICKOX = (5, 0), (6, 0), (31, 0), (44, 0)
METAL                         = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA                           = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1            = (125, 0), (126, 0)
LABEL                         = {4: (50, 25), 5: (67, 25)}
PIN                           = {4: (50, 2), 5: (67, 2)}

# ============================================================================
# Kit figures for supplies
# ============================================================================
# Sheet resistance (ohm/sq) and DC current density limit (mA per um of width,
# mA per cut for vias) from the kit's technology LEF,
# libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef (RESISTANCE RPERSQ,
# DCCURRENTDENSITY AVERAGE, RESISTANCE of each cut layer). Its metal figures
# are the higher of the kit's two sets (the KLayout extraction deck has 0.088).
SHEET_OHM       = {1: 0.135, 2: 0.103, 3: 0.103, 4: 0.103, 5: 0.103, "tm1": 0.021}
LIMIT_MA_PER_UM = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, "tm1": 15.0}
VIA_OHM         = {1: 20.0, 2: 20.0, 3: 20.0, 4: 20.0, "tv1": 4.0}
VIA_LIMIT_MA    = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, "tv1": 1.4}
UNIT_CURRENT_MA = 0.040
DROP_LIMIT_MV   = 0.2

# ============================================================================
# Pitches and wire widths (um)
# ============================================================================
VIA_SIZE      = 0.19
VIA_PITCH     = 0.48
TOPVIA_SIZE   = 0.42
TOPVIA_PITCH  = 0.84
VIA_MARGIN    = 0.06
TOPVIA_MARGIN = 0.45
STUB_WIDTH    = 0.30
TRACK_PITCH   = 1.60
TRACK_WIDTH   = 0.40

# current-source array
CORE               = 8
RING               = 1
SIDE               = CORE + 2 * RING
SITE_X             = 4.2
SITE_Y             = 19.0
ARRAY_X0           = -SIDE * SITE_X / 2
ARRAY_Y0           = 35.0
DEVICE_DX          = 1.0
DEVICE_DY          = 2.4
STRAP_LOW          = 0.4
STRAP_HIGH         = 7.6
SOURCE_TRACK_Y     = 9.4
SOURCE_TRACK_PITCH = 1.2
VGDAC_LINE_Y       = -0.85
GUARD_LINE_Y       = -1.85
EDGE_WIDTH         = 7.0
BAR_LOW, BAR_HIGH  = 27.0, 33.0
TOP_BAR_LOW        = ARRAY_Y0 + SIDE * SITE_Y + 1.0
TOP_BAR_HIGH       = TOP_BAR_LOW + 6.0
VGDAC_TRUNK_X      = ARRAY_X0 + 0.6

# switch array and DAC trunks, distances from the centre line
SOURCE_TRUNK_X     = 29.0
SOURCE_TRUNK_PITCH = 1.0
SWITCH_TIE_X       = 38.6
SWITCH_ON_X        = 40.0
SWITCH_OFF_X       = 41.8
SWITCH_SOURCE_Y    = 0.6
SWITCH_BUS_Y       = 1.5
SWITCH_DUMMY_Y     = 2.4
LINE_TRUE_Y        = -1.6
LINE_COMPLEMENT_Y  = -2.6
SWITCH_BUS_X       = 48.5
SWITCH_DUMMY_BUS_X = 50.5
LINE_PIN_X         = 53.0
BUS_JOG_Y          = {"bus": 228.0, "dbus": 230.0}

# Gilbert cluster
NPN_PITCH      = 7.1
NPN_HALF       = 3.35
CENTRE_GAP     = 4.0
INNER_TRACK    = (4.03, 6.43)
ROW_PAIR       = 10.46
OUTPUT_TRUNK_X = 2.0
INPUT_TRUNK_X  = {"plus": 30.2, "minus": 16.0}
# driver groups sit where their stubs miss the npn stubs of the same channel
GROUP_X  = {(False, -1): -72.3, (False, +1): 44.9, (True, -1): -69.2, (True, +1): 40.9}
LOAD_X   = {"outp": -3.5, "outn": 2.5}
DUMMY_OF = {"outp": "dump", "outn": "dumn"}

# Trunks of the cluster, distance from the centre line, width and layer.
# Each side carries its own path's nets, so the I and Q sets are mirrored.
FIELD = {
    "ba":   (75.2, 0.4, 4),
    "bb":   (76.2, 0.4, 4),
    "tail": (77.4, 0.8, 4),
    "bus":  (79.0, 1.0, 4),
    "dbus": (80.6, 1.0, 4),
    "vcc":  (82.6, 1.6, 4),
    "vss":  (85.0, 2.0, 4),
    "vsgn": (87.2, 0.8, 4),
    "vka":  (88.6, 0.6, 4),
}
PORT_X          = 91.0
PORT_TRUNK_SIDE = {"outp": False, "outn": True, "ip": False, "in": False, "qp": True, "qn": True,
                   "vcc": True, "vss": True, "vsgn": True, "vka": False}

# Wire widths by current: a bus carries 31 units (1.24 mA), an emitter node
# a whole path, a summing load half of both paths on average and vcc all of
# the core's current.
WIDE            = {"bus": 1.0, "tail": 0.8, "out": 0.8, "out_track": 0.4, "vcc": 1.6, "vss": 0.8}
WIRE_CURRENT_MA = {"bus": 1.24, "tail": 1.24, "out": 1.24, "out_track": 0.62, "vcc": 2.8, "vss": 1.4}


# ============================================================================
# Array plan
# ============================================================================
# The 8 x 8 core is split into orbits of four sites, mirrored about both axes.
# Each four-unit cell owns one orbit. Orbits alternate between the paths in a
# checkerboard of the quadrant, so I and Q interleave across the whole array.
SHARED_ORBIT, BINARY_ORBIT = (2, 3), (3, 3)
SHARED_CROSSING            = (5, 4)


def orbit(i, j):
    last = CORE - 1
    return [(i, j), (i, last - j), (last - i, j), (last - i, last - j)]


def array_plan():
    """{(row, column) of the core: (path, cell)}, path None for a spare site."""
    plan = {}
    counts = {"i": 0, "q": 0}
    for i in range(CORE // 2):
        for j in range(CORE // 2):
            if (i, j) in (BINARY_ORBIT, SHARED_ORBIT):
                continue
            path = "i" if (i + j) % 2 == 0 else "q"
            for site in orbit(i, j):
                plan[site] = (path, counts[path])
            counts[path] += 1

    a, b, c, d = orbit(*SHARED_ORBIT)
    plan[a] = plan[d] = ("i", 7)
    plan[b] = plan[c] = ("q", 7)
    a, b, c, d = orbit(*BINARY_ORBIT)
    plan[a] = ("i", 8)
    plan[d] = ("q", 8)
    plan[b] = plan[c] = (None, None)
    return plan


def site_origin(row, column):
    """Lower left corner of an array site, ring included."""
    return ARRAY_X0 + column * SITE_X, ARRAY_Y0 + row * SITE_Y


def check_array(plan, origins):
    """Fail unless each four-unit cell holds one orbit and the pitch is fixed.

    plan maps core sites to (path, cell); origins maps every array site,
    ring included, to the device origin that was drawn there."""
    cells = {}
    for site, owner in plan.items():
        if owner[0] is not None:
            cells.setdefault(owner, set()).add(site)
    last = CORE - 1
    for (path, cell), sites in sorted(cells.items()):
        units = 4 if cell < 7 else 2 if cell == 7 else 1
        if len(sites) != units:
            raise ValueError(f"cell {path}{cell} has {len(sites)} units, want {units}")
        if units == 4:
            first = min(sites)
            if sites != set(orbit(min(first[0], last - first[0]), min(first[1], last - first[1]))):
                raise ValueError(f"cell {path}{cell} is not mirrored about both axes: {sorted(sites)}")
    for path in "iq":
        total = sum(len(sites) for (owner, _), sites in cells.items() if owner == path)
        if total != 31:
            raise ValueError(f"path {path} has {total} units, want 31")

    reference = origins[(0, 0)]
    for (row, column), (x, y) in origins.items():
        want = (reference[0] + column * SITE_X, reference[1] + row * SITE_Y)
        if abs(x - want[0]) > 1e-6 or abs(y - want[1]) > 1e-6:
            raise ValueError(f"site {row},{column} at {x:.3f},{y:.3f}, off the {SITE_X} x {SITE_Y} um pitch")


def source_track(site):
    """Track of a core site's steering cell within its array row. In the
    shared orbit's second row the I unit lies right of the Q unit, so it
    takes a track of its own."""
    row, column = site
    if (row, column) == SHARED_CROSSING:
        return CORE // 2
    return min(column, CORE - 1 - column)


# ============================================================================
# Supply check
# ============================================================================
def solve(conductance, current):
    """Node voltages of G v = i."""
    return numpy.linalg.solve(numpy.array(conductance, float), numpy.array(current, float)).tolist()


def via_grid(width, height, size, pitch, margin):
    across = max(int((width - size - 2 * margin) / pitch + 1e-9) + 1, 1)
    along = max(int((height - size - 2 * margin) / pitch + 1e-9) + 1, 1)
    return across, along


def via_count(width, height, pitch=VIA_PITCH, size=VIA_SIZE):
    margin = TOPVIA_MARGIN if size == TOPVIA_SIZE else VIA_MARGIN
    across, along = via_grid(width, height, size, pitch, margin)
    return across * along


def vss_mesh(plan):
    """(worst source-to-source drop in mV, largest density as a fraction of
    the limit, description) for the vss mesh under the unit sources."""
    strap = STRAP_HIGH - STRAP_LOW
    plate = (EDGE_WIDTH - 0.8, strap - 0.8)
    edge_cuts = (via_count(*plate), via_count(*plate, TOPVIA_PITCH, TOPVIA_SIZE))
    stack = 3 * VIA_OHM[2] / edge_cuts[0] + VIA_OHM["tv1"] / edge_cuts[1]
    feed = (FIELD["vss"][1], BAR_HIGH - BAR_LOW)
    feed_cuts = (via_count(*feed), via_count(*feed, TOPVIA_PITCH, TOPVIA_SIZE))
    feed_stack = VIA_OHM[4] / feed_cuts[0] + VIA_OHM["tv1"] / feed_cuts[1]
    edge_x = ARRAY_X0 - EDGE_WIDTH / 2
    bar_height = BAR_HIGH - BAR_LOW

    nodes, resistors, sinks = {}, [], {}

    def node(name):
        return nodes.setdefault(name, len(nodes))

    def wire(a, b, ohm, width, layer, what):
        resistors.append((node(a), node(b), ohm, width, layer, what))

    rows = range(RING, RING + CORE)
    for row in rows:
        for column in range(SIDE - 1):
            wire(("site", row, column), ("site", row, column + 1),
                 SHEET_OHM[2] * SITE_X / strap, strap, 2, "Metal2 strap")
        for side, column in ((-1, 0), (+1, SIDE - 1)):
            x = site_origin(row, column)[0] + DEVICE_DX + 0.15
            length = abs(side * abs(edge_x) - x)
            wire(("site", row, column), ("end", row, side), SHEET_OHM[2] * length / strap, strap, 2, "Metal2 strap")
            wire(("end", row, side), ("edge", row, side), stack, edge_cuts, "via", "edge via stack")
        for column in range(SIDE):
            core = (row - RING, column - RING)
            if core in plan and plan[core][0] is not None:
                sinks[node(("site", row, column))] = UNIT_CURRENT_MA
    for side in (-1, +1):
        for row in list(rows)[:-1]:
            wire(("edge", row, side), ("edge", row + 1, side),
                 SHEET_OHM["tm1"] * SITE_Y / EDGE_WIDTH, EDGE_WIDTH, "tm1", "TopMetal1 edge")
        for end, row, bar_y in (("bottom", rows[0], (BAR_LOW + BAR_HIGH) / 2),
                                ("top", rows[-1], (TOP_BAR_LOW + TOP_BAR_HIGH) / 2)):
            row_y = site_origin(row, 0)[1] + DEVICE_DY + (STRAP_LOW + STRAP_HIGH) / 2
            wire(("edge", row, side), ("corner", end, side),
                 SHEET_OHM["tm1"] * abs(row_y - bar_y) / EDGE_WIDTH, EDGE_WIDTH, "tm1", "TopMetal1 edge")
            wire(("corner", end, side), ("feed", end, side),
                 SHEET_OHM["tm1"] * (FIELD["vss"][0] - abs(edge_x)) / bar_height, bar_height, "tm1", "TopMetal1 bar")
            wire(("feed", end, side), "ground", feed_stack, feed_cuts, "via", "feed via stack")

    ground = nodes["ground"]
    size = len(nodes)
    conductance = [[0.0] * size for _ in range(size)]
    for a, b, ohm, *_ in resistors:
        for one, other in ((a, b), (b, a)):
            conductance[one][one] += 1 / ohm
            conductance[one][other] -= 1 / ohm
    conductance[ground] = [0.0] * size
    conductance[ground][ground] = 1.0
    current = [-sinks.get(index, 0.0) for index in range(size)]
    current[ground] = 0.0
    volts = solve(conductance, current)          # mA and ohm give V in mV

    drops = [volts[index] for index in sinks]
    worst_drop = max(drops) - min(drops)
    density, what = UNIT_CURRENT_MA / 0.16 / LIMIT_MA_PER_UM[1], "Metal1 source strip of a unit"
    for a, b, ohm, width, layer, name in resistors:
        amps = abs(volts[a] - volts[b]) / ohm
        if layer == "via":
            ratio = max(amps / width[0] / VIA_LIMIT_MA[2], amps / width[1] / VIA_LIMIT_MA["tv1"])
        else:
            ratio = amps / width / LIMIT_MA_PER_UM[layer]
        if ratio > density:
            density, what = ratio, name
    return worst_drop, density, what


def check_wires():
    """Largest density of the drawn wide nets against the Metal limit."""
    worst, what = 0.0, ""
    for kind, current in WIRE_CURRENT_MA.items():
        ratio = current / WIDE[kind] / LIMIT_MA_PER_UM[3]
        if ratio > worst:
            worst, what = ratio, kind
    return worst, what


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
        self.pcells = {}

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
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None or cell.bbox().empty():
                raise SystemExit(f"the kit's {name} PCell drew nothing for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def label(self, net, layer, x1, y1, x2, y2):
        self.box(PIN[layer], x1, y1, x2, y2)
        self.top.shapes(self.layer(LABEL[layer])).insert(self.pya.DText(net, self.pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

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


def via_stack(draw, x, y, low, high):
    for level in range(low, high):
        draw.square(VIA[level], x, y, VIA_SIZE)
        draw.square(METAL[level + 1], x, y, 0.39)
    draw.square(METAL[low], x, y, 0.39)


def via_array(draw, level, x1, y1, x2, y2, size=VIA_SIZE, pitch=VIA_PITCH):
    """Cuts of one via level filling a box, with at least 0.05 um of metal round them."""
    spec = VIA[level] if level != "tv1" else TOPVIA1
    margin = TOPVIA_MARGIN if level == "tv1" else VIA_MARGIN
    across, along = via_grid(x2 - x1, y2 - y1, size, pitch, margin)
    x0 = (x1 + x2) / 2 - (across - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (along - 1) * pitch / 2
    for i in range(across):
        for j in range(along):
            draw.square(spec, x0 + i * pitch, y0 + j * pitch, size)


def stack_box(draw, x1, y1, x2, y2, low, high):
    """Metal plates and via arrays from Metal low up to Metal high (6 for TopMetal1)."""
    for level in range(low, high):
        draw.box(METAL[level], x1, y1, x2, y2)
        if level == 5:
            via_array(draw, "tv1", x1, y1, x2, y2, TOPVIA_SIZE, TOPVIA_PITCH)
        else:
            via_array(draw, level, x1, y1, x2, y2)
    draw.box(METAL[high] if high <= 5 else TOPMETAL1, x1, y1, x2, y2)


# ============================================================================
# Devices
# ============================================================================
# Each helper returns its pins as (x, y, layer) in a fixed order; the caller
# gives every pin its net and channel.

def mos(draw, x, y, size, flip=False):
    """Kit MOS PCell, one finger. Gate contact below (above when flipped),
    source and drain taps at the far end from it. Pins: gate, source, drain."""
    name, w, l = SIZES[size]
    draw.place(draw.pcell(name, w=f"{w}u", l=f"{l}u", ng=1), x, y)
    gate_x, drain_x = x + 0.34 + l / 2, x + l + 0.53
    if flip:
        base, sign, tap_y = y + w, +1, y + min(0.25, w / 2)
    else:
        base, sign, tap_y = y, -1, y + max(w - 0.25, w / 2)
    draw.box(GATPOLY, x + 0.34, base, x + 0.34 + l, base + sign * 0.80)
    draw.square(GATPOLY, gate_x, base + sign * 0.65, 0.36)
    draw.square(CONT, gate_x, base + sign * 0.65, 0.16)
    draw.box(METAL[1], gate_x - 0.145, base + sign * 0.52, gate_x + 0.145, base + sign * 1.15)
    return [(gate_x, base + sign * 0.95, 1), (x + 0.15, tap_y, 1), (drain_x, tap_y, 1)]


def npn(draw, x, y, flip=False):
    """The kit's npn13G2 cell, one emitter. Pins: collector, base, emitter.
    A flipped cell is turned half round, so its base faces up."""
    sign = -1 if flip else 1
    draw.place(draw.npn, x, y, flip)
    draw.box(METAL[1], x + sign * 0.9, y + sign * 0.965, x + sign * 1.75, y + sign * 1.295)
    draw.box(METAL[1], x - sign * 1.75, y - sign * 1.305, x - sign * 0.9, y - sign * 0.975)
    draw.square(VIA[2], x, y, VIA_SIZE)
    draw.square(METAL[3], x, y, 0.5)
    return [(x + sign * 1.55, y + sign * 1.13, 1), (x - sign * 1.55, y - sign * 1.14, 1), (x, y, 3)]


def tap(draw, x, y, well=False):
    draw.place(draw.pcell("ntap1" if well else "ptap1", w="1u", l="1u"), x, y)
    return [(x + 0.5, y + 0.5, 1)]


def rsil(draw, x, y):
    """Pins: top, bottom."""
    draw.place(draw.pcell("rsil", w=f"{RSIL_W}u", l=f"{RSIL_L}u"), x, y)
    return [(x + 0.5, y + RSIL_L + 0.2, 1), (x + 0.5, y - 0.2, 1)]


def cmim(draw, x, y, size):
    """cap_cmim; the top plate leaves upward on TopMetal1 and drops to Metal4.
    Pins: top plate, bottom plate, both on Metal4."""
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
    return [(middle, y + size + 2.8, 4), (middle, y - 1.5, 4)]


# ============================================================================
# Channel wiring
# ============================================================================
# A channel is a band of Metal3 tracks between two device rows. Its table
# lists the nets of each track from the bottom up; nets that share a track
# sit on opposite sides of the centre line. A pin reaches its track with a
# straight stub (Metal2, or Metal4 from a Metal3 or Metal4 pin), and a trunk
# joins one net's tracks in several channels.
class Wiring:
    def __init__(self, draw):
        self.draw = draw
        self.channels = {}
        self.guards = {}
        self.pins = []
        self.trunks = []

    def channel(self, name, bottom, tracks):
        """Pins of a net go to its first track; further tracks of the net
        (guards) join it through its trunks."""
        y, more = {}, {}
        for index, nets in enumerate(tracks):
            for net in nets:
                if net in y:
                    more.setdefault(net, []).append(bottom + index * TRACK_PITCH)
                else:
                    y[net] = bottom + index * TRACK_PITCH
        self.channels[name] = y
        self.guards[name] = more
        return bottom + (len(tracks) - 1) * TRACK_PITCH

    def connect(self, channel, pins, nets):
        for (x, y, layer), net in zip(pins, nets):
            if net is not None:
                self.pins.append((channel, net, x, y, layer))

    def trunk(self, net, x, width, layer, channels, extra=()):
        """Vertical trunk at x joining net's tracks in channels; extra holds
        further heights that it reaches (jogs, pins)."""
        self.trunks.append((net, x, width, layer, channels, tuple(extra)))

    def draw_all(self, widths):
        draw = self.draw
        spans = {}
        for channel, net, x, _y, _layer in self.pins:
            spans.setdefault((channel, net), []).append((x - 0.25, x + 0.25))
        for net, x, width, _layer, channels, _extra in self.trunks:
            for channel in channels:
                spans.setdefault((channel, net), []).append((x - width / 2, x + width / 2))

        # tracks
        drawn = {}
        for (channel, net), xs in spans.items():
            if net not in self.channels[channel]:
                raise SystemExit(f"channel {channel} has no track for {net}")
            width = widths.get(net, TRACK_WIDTH)
            low, high = min(low for low, _ in xs), max(high for _, high in xs)
            for y in [self.channels[channel][net]] + self.guards[channel].get(net, []):
                draw.box(METAL[3], low, y - width / 2, high, y + width / 2)
                drawn.setdefault((channel, y), []).append((low, high, net, width))
        for (channel, y), pieces in drawn.items():
            pieces.sort()
            for (low, high, net, _w), (other_low, _h, other, _w2) in zip(pieces, pieces[1:]):
                if other_low < high + 0.6:
                    raise SystemExit(f"channel {channel}: {net} and {other} overlap on one track")

        # Stubs must not meet: two stubs of one metal that are closer than a
        # stub pitch and overlap in height would short or merge their vias.
        for channel in self.channels:
            for metal in ((1,), (3, 4)):
                stubs = sorted((x, min(y, self.channels[channel][net]), max(y, self.channels[channel][net]), net)
                               for name, net, x, y, layer in self.pins if name == channel and layer in metal)
                for index, (x, low, high, net) in enumerate(stubs):
                    for other_x, other_low, other_high, other in stubs[index + 1:]:
                        if other_x - x >= 0.62:
                            break
                        if other == net and other_x == x:
                            continue
                        if other_low < high + 0.5 and low < other_high + 0.5:
                            raise SystemExit(f"channel {channel}: stubs of {net} and {other} meet at x = {x:.2f}")

        # stubs
        for channel, net, x, y, layer in self.pins:
            if layer == 0:
                continue
            end = self.channels[channel][net]
            reach = 0.15 if end > y else -0.15
            if layer == 1:
                via_stack(draw, x, y, 1, 2)
                stub, via = METAL[2], VIA[2]
            elif layer == 3:
                draw.square(VIA[3], x, y, VIA_SIZE)
                stub, via = METAL[4], VIA[3]
            else:
                stub, via = METAL[4], VIA[3]
            draw.box(stub, x - STUB_WIDTH / 2, y - reach, x + STUB_WIDTH / 2, end + reach)
            draw.square(via, x, end, VIA_SIZE)

        # trunks
        for net, x, width, layer, channels, extra in self.trunks:
            ys = [self.channels[channel][net] for channel in channels] + list(extra)
            track = widths.get(net, TRACK_WIDTH)
            for channel in channels:
                for y in [self.channels[channel][net]] + self.guards[channel].get(net, []):
                    stack_via(draw, x, y, width, track, 3, layer)
                    ys.append(y)
            draw.box(METAL[layer], x - width / 2, min(ys) - track / 2, x + width / 2, max(ys) + track / 2)


def stack_via(draw, x, y, width, height, low, high):
    """Via arrays between Metal low and Metal high over a crossing."""
    for level in range(low, high):
        via_array(draw, level, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if level > low:
            draw.box(METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ============================================================================
# Current-source array
# ============================================================================
def draw_array(draw, plan):
    """Units, ring, vss mesh and vgdac lines. Returns the device origins and
    the steering cells' tracks, {(path, cell): {y: [drain x, ...]}}."""
    origins, source_y = {}, {}
    width = SITE_X * SIDE
    for row in range(SIDE):
        sx, sy = site_origin(row, 0)
        y0 = sy + DEVICE_DY

        # supply strap, guard and vgdac line
        draw.box(METAL[2], ARRAY_X0 - EDGE_WIDTH, y0 + STRAP_LOW, ARRAY_X0 + width + EDGE_WIDTH, y0 + STRAP_HIGH)
        draw.box(METAL[2], ARRAY_X0 - EDGE_WIDTH, y0 + GUARD_LINE_Y - 0.2, ARRAY_X0 + width + EDGE_WIDTH, y0 + GUARD_LINE_Y + 0.2)
        last_gate = site_origin(row, SIDE - 1)[0] + DEVICE_DX + 0.34 + SIZES["unit"][2] / 2
        draw.box(METAL[2], VGDAC_TRUNK_X - 0.2, y0 + VGDAC_LINE_Y - 0.2, last_gate + 0.2, y0 + VGDAC_LINE_Y + 0.2)
        via_stack(draw, VGDAC_TRUNK_X, y0 + VGDAC_LINE_Y, 2, 4)

        for column in range(SIDE):
            x0 = site_origin(row, column)[0] + DEVICE_DX
            origins[(row, column)] = (x0, y0)
            gate, source, drain = mos(draw, x0, y0, "unit")
            core = (row - RING, column - RING)
            path, cell = plan.get(core, (None, None))

            # source to the strap
            for k in range(7):
                via_stack(draw, source[0], y0 + STRAP_LOW + 0.6 + k * 1.0, 1, 2)
            tap(draw, x0 + 2.2, y0 + 3.0)
            via_stack(draw, x0 + 2.7, y0 + 3.5, 1, 2)

            if path is None:
                # ring and spare sites: drain and gate on vss
                for k in range(7):
                    via_stack(draw, drain[0], y0 + STRAP_LOW + 0.6 + k * 1.0, 1, 2)
                draw.box(METAL[1], gate[0] - 0.145, y0 + GUARD_LINE_Y - 0.2, gate[0] + 0.145, y0 - 0.52)
                via_stack(draw, gate[0], y0 + GUARD_LINE_Y, 1, 2)
                continue

            via_stack(draw, gate[0], y0 + VGDAC_LINE_Y, 1, 2)
            track_y = y0 + SOURCE_TRACK_Y + source_track(core) * SOURCE_TRACK_PITCH
            via_stack(draw, drain[0], track_y, 1, 3)
            source_y.setdefault((path, cell), {}).setdefault(track_y, []).append(drain[0])

    # substrate ties for the switch pairs on the straps' ends
    for row in range(RING, SIDE):
        y0 = site_origin(row, 0)[1] + DEVICE_DY
        for side in (-1, +1):
            draw.box(METAL[2], side * (ARRAY_X0 * -1 + EDGE_WIDTH), y0 + STRAP_LOW, side * SWITCH_TIE_X, y0 + STRAP_HIGH)
            tap(draw, side * SWITCH_TIE_X - (0 if side < 0 else 1.0), y0 + 3.0)
            via_stack(draw, side * (SWITCH_TIE_X - 0.5), y0 + 3.5, 1, 2)

    draw.box(THICKOX, ARRAY_X0 - 0.5, ARRAY_Y0 + DEVICE_DY - 2.4, ARRAY_X0 + width + 0.5,
             ARRAY_Y0 + (SIDE - 1) * SITE_Y + DEVICE_DY + 16.8)
    return origins, source_y


def draw_edges(draw):
    """vss edges of the array on Metal2 and TopMetal1, and the two bars that
    feed them from the vss trunks."""
    width = SITE_X * SIDE
    top = TOP_BAR_HIGH
    for side in (-1, +1):
        inner = side * width / 2
        outer = side * (width / 2 + EDGE_WIDTH)
        draw.box(METAL[2], inner, BAR_HIGH, outer, TOP_BAR_LOW)
        draw.box(TOPMETAL1, inner, BAR_LOW, outer, top)
        for row in range(SIDE):
            y0 = site_origin(row, 0)[1] + DEVICE_DY
            stack_box(draw, min(inner, outer) + 0.4, y0 + STRAP_LOW + 0.4,
                      max(inner, outer) - 0.4, y0 + STRAP_HIGH - 0.4, 2, 6)
    x, width_vss = FIELD["vss"][0], FIELD["vss"][1]
    for low, high in ((BAR_LOW, BAR_HIGH), (TOP_BAR_LOW, TOP_BAR_HIGH)):
        draw.box(TOPMETAL1, -x - width_vss / 2 - 0.5, low, x + width_vss / 2 + 0.5, high)
        for side in (-1, +1):
            stack_box(draw, side * x - width_vss / 2, low, side * x + width_vss / 2, high, 4, 6)


# ============================================================================
# Switch array
# ============================================================================
def draw_switches(draw, source_y):
    """One switch pair a steering cell beside each array row. Returns the
    heights that each bus trunk must reach."""
    reach = {}
    for side, path in ((-1, "i"), (+1, "q")):
        for cell, size in enumerate(SWITCH_OF_CELL):
            row = cell + 1
            y0 = site_origin(row, 0)[1] + DEVICE_DY
            width = SIZES[size][2] + 0.68
            on_x = -SWITCH_ON_X if side < 0 else SWITCH_ON_X - width
            off_x = -SWITCH_OFF_X if side < 0 else SWITCH_OFF_X - width
            on_gate, on_left, on_right = mos(draw, on_x, y0, size)
            off_gate, off_left, off_right = mos(draw, off_x, y0, size)

            # the source strip faces the array on both sides
            if side < 0:
                on_source, on_drain, off_source, off_drain = on_right, on_left, off_right, off_left
            else:
                on_source, on_drain, off_source, off_drain = on_left, on_right, off_left, off_right

            trunk_x = side * (SOURCE_TRUNK_X + cell * SOURCE_TRUNK_PITCH)
            y = y0 + SWITCH_SOURCE_Y
            for pin in (on_source, off_source):
                via_stack(draw, pin[0], y, 1, 3)
            draw.box(METAL[3], min(off_source[0], trunk_x) - 0.25, y - 0.2, max(off_source[0], trunk_x) + 0.25, y + 0.2)
            draw.square(VIA[3], trunk_x, y, VIA_SIZE)
            source_y.setdefault((path, cell), {}).setdefault(y, [])
            reach.setdefault((path, cell), []).append(y)

            for pin, line_y, bus_x, bus in ((on_drain, SWITCH_BUS_Y, SWITCH_BUS_X, "bus"),
                                            (off_drain, SWITCH_DUMMY_Y, SWITCH_DUMMY_BUS_X, "dbus")):
                y = y0 + line_y
                via_stack(draw, pin[0], y, 1, 3)
                draw.box(METAL[3], pin[0], y - 0.2, side * (bus_x + WIDE["bus"] / 2), y + 0.2)
                stack_via(draw, side * bus_x, y, WIDE["bus"], 0.4, 3, 4)
                reach.setdefault((path, bus), []).append(y)

            # steering lines, true and complement side by side out to their pins
            for gate, line_y, suffix in ((on_gate, LINE_TRUE_Y, ""), (off_gate, LINE_COMPLEMENT_Y, "b")):
                y = y0 + line_y
                via_stack(draw, gate[0], gate[1], 1, 2)
                draw.box(METAL[2], gate[0] - STUB_WIDTH / 2, y - 0.15, gate[0] + STUB_WIDTH / 2, gate[1] + 0.15)
                draw.square(VIA[2], gate[0], y, VIA_SIZE)
                end = side * LINE_PIN_X
                draw.box(METAL[3], gate[0] - side * 0.25, y - 0.2, end + side * 0.3, y + 0.2)
                draw.square(VIA[3], end, y, VIA_SIZE)
                draw.box(METAL[4], end - 0.4, y - 0.25, end + 0.4, y + 0.25)
                draw.label(f"w{path}{cell}{suffix}", 4, end - 0.4, y - 0.25, end + 0.4, y + 0.25)
    return reach


def draw_source_trunks(draw, source_y, reach):
    """Each steering cell's tracks run out to its own trunk in the field beside
    its switch; the trunk joins the cell's array rows and its switch."""
    for (path, cell), tracks in source_y.items():
        side = -1 if path == "i" else +1
        trunk_x = side * (SOURCE_TRUNK_X + cell * SOURCE_TRUNK_PITCH)
        for y, drains in tracks.items():
            if drains:
                far = max(drains) if side < 0 else min(drains)
                draw.box(METAL[3], min(trunk_x, far) - 0.25, y - 0.2, max(trunk_x, far) + 0.25, y + 0.2)
                draw.square(VIA[3], trunk_x, y, VIA_SIZE)
        ys = list(tracks)
        draw.box(METAL[4], trunk_x - 0.2, min(ys) - 0.2, trunk_x + 0.2, max(ys) + 0.2)


# ============================================================================
# Gilbert cluster
# ============================================================================
def column_x(side, column):
    """Column 0 holds the outermost sign device, column 9 sits next to the centre."""
    return side * (CENTRE_GAP / 2 + NPN_HALF + (9 - column) * NPN_PITCH)


def half_nets(path, dummy):
    suffix = f"{path}{'d' if dummy else ''}"
    plus, minus = (f"{path}p", f"{path}n")
    return dict(
        bus=f"dbus_{path}" if dummy else f"bus_{path}", plus=plus, minus=minus,
        op="dump" if dummy else "outp", on="dumn" if dummy else "outn",
        sa="vss" if dummy else f"s{path}", sb="vcc" if dummy else f"s{path}b",
        ea=f"ea_{suffix}", eb=f"eb_{suffix}", ba=f"ba_{suffix}", bb=f"bb_{suffix}")


def draw_pair(draw, wiring, y_low, dummy, low, inner, up):
    """One row pair: both paths' halves, I left of the centre line and Q right.
    The lower row is turned half round, so both rows' bases meet in the inner
    channel."""
    y_up = y_low + ROW_PAIR
    for side, path in ((-1, "i"), (+1, "q")):
        n = half_nets(path, dummy)
        for column in range(10):
            x = column_x(side, column)
            if column < 4:
                lower = (n["ea"], n["ba"], n["bus"])
                upper = (n["eb"], n["bb"], n["bus"])
            elif column < 7:
                lower = (n["on"], n["plus"], n["ea"])
                upper = (n["op"], n["plus"], n["eb"])
            else:
                lower = (n["op"], n["minus"], n["ea"])
                upper = (n["on"], n["minus"], n["eb"])
            collector, base, emitter = npn(draw, x, y_low, flip=True)
            wiring.connect(low, [collector, emitter], [lower[0], lower[2]])
            wiring.connect(inner, [base], [lower[1]])
            collector, base, emitter = npn(draw, x, y_up)
            wiring.connect(up, [collector, emitter], [upper[0], upper[2]])
            wiring.connect(inner, [base], [upper[1]])
        edge = side * (column_x(side, 0) * side + NPN_HALF + 0.4) - (1.0 if side < 0 else 0.0)
        wiring.connect(low, tap(draw, edge, y_low - 0.5), ["vss"])
        wiring.connect(up, tap(draw, edge, y_up - 0.5), ["vss"])


def draw_drivers(draw, wiring, y, dummy, gates, drains):
    """Sign drivers, keep-alive sinks and the bus bleed of each half; a
    flipped row has its gates on top."""
    for side, path in ((-1, "i"), (+1, "q")):
        n = half_nets(path, dummy)
        x0 = GROUP_X[(dummy, side)]
        devices = [
            (2.0, "sign_up", n["sa"], "vsgn", n["ba"]),
            (4.2, "sign_up", n["sb"], "vsgn", n["bb"]),
            (11.0, "sign_down", n["sa"], "vss", n["bb"]),
            (13.5, "sign_down", n["sb"], "vss", n["ba"]),
            (18.8, "keepalive", "vka", "vss", n["ea"]),
            (22.2, "keepalive", "vka", "vss", n["eb"]),
            (25.6, "bleed", "vka", "vss", n["bus"]),
        ]
        for offset, size, gate, source, drain in devices:
            pins = mos(draw, x0 + offset, y, size, flip=dummy)
            wiring.connect(gates, pins[:1], [gate])
            wiring.connect(drains, pins[1:], [source, drain])
        wiring.connect(drains, tap(draw, x0 + 6.6, y + 5.5, well=True), ["vsgn"])
        wiring.connect(drains, tap(draw, x0 + 16.8, y + 1.5), ["vss"])
        if dummy:
            draw.box(NWELL, x0 + 0.8, y - 1.2, x0 + 16.0, y + 13.6)
            draw.box(THICKOX, x0 + 0.5, y - 1.6, x0 + 31.5, y + 14.0)
        else:
            draw.box(NWELL, x0 + 0.8, y - 1.6, x0 + 16.0, y + 13.2)
            draw.box(THICKOX, x0 + 0.5, y - 2.0, x0 + 31.5, y + 13.6)


def cluster_tracks():
    """Track tables of the cluster's channels, bottom up. In the middle channel
    the real pair's nets lie below the dummy pair's, so that stubs from the two
    rows never overlap. Empty tracks keep the outputs off their neighbours, and
    each output lies nearest its row in one channel and farthest in the other."""
    def both(kind, dummy=False):
        return tuple(half_nets(path, dummy)[kind] for path in "iq")

    return {
        "vcc_real": [("vcc",)],
        "gates_real": [("vka",), ("vss",), ("si", "sqb"), ("sib", "sq"), ("vss",)],
        "real_low": [("vss",), ("vsgn",), both("ba"), both("bb"), both("eb"), both("bus"), (),
                     ("outn",), (), both("ea"), (), ("outp",)],
        "mid": [("outn",), (), both("eb"), (), ("outp",), both("bus"), ("vss",),
                both("bus", True), ("dump",), (), both("ea", True), (), ("dumn",)],
        "dummy_up": [("dump",), (), both("eb", True), (), ("dumn",), both("ea", True), both("bus", True),
                     both("bb", True), both("ba", True), ("vsgn",), ("vss",)],
        "gates_dummy": [("vss",), ("vcc",), ("vka",)],
        "vcc_dummy": [("vcc",)],
    }


def inner_tracks():
    """Inner channel: the sign bases share tracks with the inputs of their own side."""
    return {dummy: [tuple(half_nets(path, dummy)["ba"] for path in "iq") + ("ip", "qp"),
                    tuple(half_nets(path, dummy)["bb"] for path in "iq") + ("in", "qn")]
            for dummy in (False, True)}


def track_widths():
    widths = {"vcc": WIDE["vcc"], "vss": WIDE["vss"]}
    for net in ("outp", "outn", "dump", "dumn"):
        widths[net] = WIDE["out_track"]
    for path in "iq":
        for dummy in (False, True):
            n = half_nets(path, dummy)
            widths[n["bus"]] = WIDE["bus"]
            widths[n["ea"]] = widths[n["eb"]] = WIDE["tail"]
    return widths


def draw_cluster(draw, y_base):
    """Returns the cluster's Wiring and its top edge."""
    wiring = Wiring(draw)
    tables = cluster_tracks()
    inner = inner_tracks()

    # heights, bottom up; each load stands beside its driver rows with its
    # output end at its pair's outer channel
    wiring.channel("vcc_real", y_base + 1.0, tables["vcc_real"])
    y_real_loads = y_base + 2.6
    top = wiring.channel("gates_real", y_real_loads + 14.0, tables["gates_real"])
    y_real_drivers = top + 2.2
    bottom = max(y_real_drivers + 14.2, y_real_loads + RSIL_L + 1.4)
    top = wiring.channel("real_low", bottom, tables["real_low"])
    y_real = top + 5.0
    wiring.channel("real_inner", y_real + INNER_TRACK[0], inner[False])
    top = wiring.channel("mid", y_real + ROW_PAIR + 3.78 + 1.2, tables["mid"])
    y_dummy = top + 5.0
    wiring.channel("dummy_inner", y_dummy + INNER_TRACK[0], inner[True])
    top = wiring.channel("dummy_up", y_dummy + ROW_PAIR + 3.78 + 1.2, tables["dummy_up"])
    y_dummy_loads = top + 1.4
    y_dummy_drivers = top + 2.0
    top = wiring.channel("gates_dummy", y_dummy_drivers + 14.8, tables["gates_dummy"])
    top = wiring.channel("vcc_dummy", max(top + 1.6, y_dummy_loads + RSIL_L + 1.8), tables["vcc_dummy"])

    # devices
    draw_drivers(draw, wiring, y_real_drivers, False, "gates_real", "real_low")
    draw_pair(draw, wiring, y_real, False, "real_low", "real_inner", "mid")
    draw_pair(draw, wiring, y_dummy, True, "mid", "dummy_inner", "dummy_up")
    draw_drivers(draw, wiring, y_dummy_drivers, True, "gates_dummy", "dummy_up")
    for net, x in LOAD_X.items():
        top_pin, bottom_pin = rsil(draw, x, y_real_loads)
        wiring.connect("real_low", [top_pin], [net])
        wiring.connect("vcc_real", [bottom_pin], ["vcc"])
        top_pin, bottom_pin = rsil(draw, x, y_dummy_loads)
        wiring.connect("dummy_up", [bottom_pin], [DUMMY_OF[net]])
        wiring.connect("vcc_dummy", [top_pin], ["vcc"])

    # outputs on Metal5 through each pair
    wiring.trunk("outp", -OUTPUT_TRUNK_X, WIDE["out"], 5, ["real_low", "mid"])
    wiring.trunk("outn", +OUTPUT_TRUNK_X, WIDE["out"], 5, ["real_low", "mid"])
    wiring.trunk("dump", -OUTPUT_TRUNK_X, WIDE["out"], 5, ["mid", "dummy_up"])
    wiring.trunk("dumn", +OUTPUT_TRUNK_X, WIDE["out"], 5, ["mid", "dummy_up"])

    # inputs from the real pair's inner channel to the dummy pair's
    for side, path in ((-1, "i"), (+1, "q")):
        wiring.trunk(f"{path}p", side * INPUT_TRUNK_X["plus"], 0.4, 4, ["real_inner", "dummy_inner"])
        wiring.trunk(f"{path}n", side * INPUT_TRUNK_X["minus"], 0.4, 4, ["real_inner", "dummy_inner"])

    # side fields
    for side, path in ((-1, "i"), (+1, "q")):
        real, dummy = half_nets(path, False), half_nets(path, True)
        x = {name: side * value[0] for name, value in FIELD.items()}
        width = {name: value[1] for name, value in FIELD.items()}
        wiring.trunk(real["ba"], x["ba"], width["ba"], 4, ["real_inner", "real_low"])
        wiring.trunk(real["bb"], x["bb"], width["bb"], 4, ["real_inner", "real_low"])
        wiring.trunk(real["eb"], x["tail"], width["tail"], 4, ["real_low", "mid"])
        wiring.trunk(dummy["ba"], x["ba"], width["ba"], 4, ["dummy_inner", "dummy_up"])
        wiring.trunk(dummy["bb"], x["bb"], width["bb"], 4, ["dummy_inner", "dummy_up"])
        wiring.trunk(dummy["ea"], x["tail"], width["tail"], 4, ["mid", "dummy_up"])
        wiring.trunk(real["bus"], x["bus"], width["bus"], 4, ["real_low", "mid"], [BUS_JOG_Y["bus"]])
        wiring.trunk(dummy["bus"], x["dbus"], width["dbus"], 4, ["mid", "dummy_up"], [BUS_JOG_Y["dbus"]])
        wiring.trunk("vcc", x["vcc"], width["vcc"], 4, ["vcc_real", "gates_dummy", "vcc_dummy"])
        wiring.trunk("vss", x["vss"], width["vss"], 4,
                     ["gates_real", "real_low", "mid", "dummy_up", "gates_dummy"],
                     [-DECAP_BOTTOM_Y, TOP_BAR_LOW, BAR_HIGH])
        wiring.trunk("vsgn", x["vsgn"], width["vsgn"], 4, ["real_low", "dummy_up"],
                     [DECAP_PIN_Y] if side > 0 else [])
        wiring.trunk("vka", x["vka"], width["vka"], 4, ["gates_real", "gates_dummy"],
                     [DECAP_PIN_Y] if side < 0 else [])

    # sign inputs out to their pins
    for side, path in ((-1, "i"), (+1, "q")):
        for net in (f"s{path}", f"s{path}b"):
            y = wiring.channels["gates_real"][net]
            end = side * PORT_X
            draw.box(METAL[4], end - 0.4, y - 0.25, end + 0.4, y + 0.25)
            draw.label(net, 4, end - 0.4, y - 0.25, end + 0.4, y + 0.25)
            draw.square(VIA[3], end, y, VIA_SIZE)
            wiring.pins.append(("gates_real", net, end, y, 0))
    return wiring, top


# ============================================================================
# Decoupling
# ============================================================================
DECAP_TOP_Y    = -5.0
DECAP_PIN_Y    = DECAP_TOP_Y + 2.8
DECAP_BOTTOM_Y = 48.0
DECAP_X        = {"vka": -70.0, "vgdac": -10.0, "vsgn": 40.0}


def draw_decaps(draw):
    for net, side in DECAP_SIDE.items():
        x, y = DECAP_X[net], DECAP_TOP_Y - side
        top_pin, bottom_pin = cmim(draw, x, y, side)
        trunk = {"vka": -FIELD["vka"][0], "vsgn": FIELD["vsgn"][0], "vgdac": VGDAC_TRUNK_X}[net]
        draw.box(METAL[3], min(trunk, top_pin[0]) - 0.25, DECAP_PIN_Y - 0.2,
                 max(trunk, top_pin[0]) + 0.25, DECAP_PIN_Y + 0.2)
        draw.square(VIA[3], top_pin[0], DECAP_PIN_Y, VIA_SIZE)
        draw.square(VIA[3], trunk, DECAP_PIN_Y, VIA_SIZE)
        draw.box(METAL[4], bottom_pin[0] - STUB_WIDTH / 2, -DECAP_BOTTOM_Y - 0.15,
                 bottom_pin[0] + STUB_WIDTH / 2, bottom_pin[1] + 0.15)
        draw.square(VIA[3], bottom_pin[0], -DECAP_BOTTOM_Y, VIA_SIZE)
    x = FIELD["vss"][0]
    draw.box(METAL[3], -x - FIELD["vss"][1] / 2, -DECAP_BOTTOM_Y - 0.4, x + FIELD["vss"][1] / 2, -DECAP_BOTTOM_Y + 0.4)
    for side in (-1, +1):
        stack_via(draw, side * x, -DECAP_BOTTOM_Y, FIELD["vss"][1], 0.8, 3, 4)

    # vgdac trunk from the array down to its decap, with the port
    top = site_origin(SIDE - 1, 0)[1] + DEVICE_DY + VGDAC_LINE_Y
    draw.box(METAL[4], VGDAC_TRUNK_X - 0.2, DECAP_PIN_Y - 0.2, VGDAC_TRUNK_X + 0.2, top + 0.2)
    draw.label("vgdac", 4, VGDAC_TRUNK_X - 0.2, DECAP_PIN_Y + 2.0, VGDAC_TRUNK_X + 0.2, BAR_LOW - 1.0)


def draw_bus_trunks(draw, reach):
    """Bus trunks beside the switch columns, jogging out to the cluster's field."""
    for side, path in ((-1, "i"), (+1, "q")):
        for bus, x, field in (("bus", SWITCH_BUS_X, "bus"), ("dbus", SWITCH_DUMMY_BUS_X, "dbus")):
            ys = reach[(path, bus)]
            jog = BUS_JOG_Y[bus]
            width = WIDE["bus"]
            draw.box(METAL[4], side * x - width / 2, min(ys) - 0.2, side * x + width / 2, jog + width / 2)
            far = side * FIELD[field][0]
            draw.box(METAL[3], min(side * x, far) - width / 2, jog - width / 2, max(side * x, far) + width / 2, jog + width / 2)
            for trunk_x in (side * x, far):
                stack_via(draw, trunk_x, jog, width, width, 3, 4)


# ============================================================================
# Main
# ============================================================================
def build(pya):
    draw = Drawing(pya)
    plan = array_plan()
    origins, source_y = draw_array(draw, plan)
    check_array(plan, origins)
    draw_edges(draw)
    reach = draw_switches(draw, source_y)
    draw_source_trunks(draw, source_y, reach)
    draw_bus_trunks(draw, reach)
    draw_decaps(draw)
    wiring, _top = draw_cluster(draw, TOP_BAR_HIGH + 3.0)
    wiring.draw_all(track_widths())

    # port labels on trunks
    for net, x, width, layer, channels, _extra in wiring.trunks:
        if PORT_TRUNK_SIDE.get(net) == (x > 0):
            ys = [wiring.channels[channel][net] for channel in channels]
            low, high = min(ys), max(ys)
            draw.label(net, layer, x - width / 2, low + 0.5, x + width / 2, high - 0.5)
    return draw, plan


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

    plan = array_plan()
    drop, density, where = vss_mesh(plan)
    wire_density, wire = check_wires()
    print(f"vmcore.py: worst source-to-source vss drop {drop * 1000:.1f} uV (limit {DROP_LIMIT_MV * 1000:.0f} uV)")
    print(f"vmcore.py: largest vss mesh current density {density * 100:.0f} % of the kit's limit ({where})")
    print(f"vmcore.py: largest signal wire current density {wire_density * 100:.0f} % of the kit's limit ({wire})")
    if drop > DROP_LIMIT_MV or density > 1.0 or wire_density > 1.0:
        sys.exit("vmcore.py: supply check failed")

    kit_python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[0:0] = [str(kit_python), str(kit_python / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    try:
        draw, _plan = build(pya)
    except ValueError as error:
        sys.exit(f"vmcore.py: {error}")
    draw.layout.write(str(output))
    box = draw.top.dbbox()
    print(f"vmcore.py: wrote {output}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
