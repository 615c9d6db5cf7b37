# ----------------------------------------------------------------------------
# steering.py  thin-oxide steering: levels, sign change, line settling
# ----------------------------------------------------------------------------
"""Command bench: vmcore with its bias and steer, driven at vdig levels.

The unit drains and switch terminals are read at every code's operating
point, the I sign is flipped through steer's sign cell and back, and every
steering line of steer is timed on its estimated load.
"""

import re
from pathlib import Path

import numpy as np

from benches.ngspice import BenchError, bench_main, environment, run as run_ngspice
from benches.rotator import children_cpu_s
from model import weights

PATHS = ("i", "q")
CELLS = range(9)
EDGE = 20e-12 / 0.8             # 0 to 100 % of a 20 ps 10-90 % edge
SUM_WIRE = "40f"                # summing node wire, no limiter couplers

# sign change: flip at FLIP, flip back at BACK, read each READ later
FLIP = 0.1e-9
BACK = 0.8e-9
READ = 0.3e-9
SIGN_STOP = 1.2e-9
SETTLED = 0.05e-9               # last stretch of a state, taken as its settled level

# steering lines: every cell toggles at TOGGLE and returns at RETURN, then
# the I path goes to no weight at EMPTY and to two units at REFILL
TOGGLE = 0.1e-9
RETURN = 0.45e-9
EMPTY = 0.8e-9
REFILL = 1.15e-9
LINE_STOP = 1.5e-9
BAND = 0.1                      # settled within this share of vdig

# weights: the sign deck leaves Q with none, the line deck weights both
SIGN_I = 20
SIGN_Q = 0
LINE_I = 20
LINE_Q = 11
REFILL_I = 2

GMIN_LADDER = (1e-10, 1e-11, 1e-9)
# ngspice's last resort after gmin and source stepping, a 10 us transient
# from zero, takes about 90 s for each code it fails at fast_hot and has not
# found a point there; off, a failed code moves on to the next gmin in 4 s
NO_OPTRAN = "optran 1 1 1 0 0 0"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ----------------------------------------------------------------------------
# nets inside vmcore
# ----------------------------------------------------------------------------

def inner_nets(netlist):
    """Probe names of each path's bus, dummy bus and unit drains.

    The schematic keeps its hierarchy; the extraction flattens it and names
    each net as its schematic path joined by underscores (xpi_bus), or the
    bench stops here.
    """
    text = Path(netlist).read_text().lower()
    nets = {}
    if re.search(r"(?m)^\.subckt\s+vmcore_path\b", text):
        for path in PATHS:
            inner = f"xvm.xp{path}"
            nets[path] = {"bus": f"{inner}.bus", "dbus": f"{inner}.dbus",
                          "src": [f"{inner}.src{cell}" for cell in CELLS],
                          "pair": [f"@q.{inner}.xgil.{device}.qnpn13g2[ic]" for device in ("xsa", "xsb")]}
        return nets
    for path in PATHS:
        wanted = {"bus": f"xp{path}_bus", "dbus": f"xp{path}_dbus", "src": [f"xp{path}_src{cell}" for cell in CELLS]}
        for name in [wanted["bus"], wanted["dbus"], *wanted["src"]]:
            if not re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", text):
                raise BenchError(f"the extracted vmcore has no net {name}")
        nets[path] = {"bus": f"xvm.{wanted['bus']}", "dbus": f"xvm.{wanted['dbus']}",
                      "src": [f"xvm.{name}" for name in wanted["src"]],
                      "pair": sign_pair(text, wanted["bus"])}
    return nets


def sign_pair(text, bus):
    """Collector-current probes of the two npn13G2 whose emitters sit on bus.

    The quads' emitters and the dummy half are elsewhere, so exactly two
    devices must be found, in the order of their base nets (ba before bb).
    """
    body = re.search(r"(?ms)^\.subckt\s+vmcore\b.*?^\.ends", text)
    found = []
    for line in (body.group(0) if body else "").splitlines():
        words = line.split()
        if len(words) >= 5 and words[0].startswith("x") and "npn13g2" in words and words[3] == bus:
            found.append((words[2], words[0]))
    if len(found) != 2:
        raise BenchError(f"{len(found)} npn13G2 with their emitter on {bus} in the extracted vmcore, not 2")
    return [f"@q.xvm.{name}.qnpn13g2[ic]" for _, name in sorted(found)]


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def line_names():
    return [f"w{path}{cell}{side}" for path in PATHS for cell in CELLS for side in ("", "b")]


def pin_names():
    return [f"c{path}{cell}{side}" for path in PATHS for cell in CELLS for side in ("", "b")]


def vmcore_lines(signs=("si", "sib", "sq", "sqb")):
    lines = " ".join(line_names())
    return [f"xvm ip in qp qn sum_p sum_n {' '.join(signs)}",
            f"+ {lines}",
            "+ vgdac vsgn vka vcc 0 vmcore"]


def head(title, header, netlist, gmin=1e-10):
    """Models, cells, supplies, bias and the quad bases held at their DC level.

    The operating point at fast_hot fails at some codes with ngspice's gmin
    of 1e-12 S. 1e-10 S leaks 0.1 nA at a volt, a ten-thousandth of a bleed.
    """
    return [f"* {title}", f".include {header}", f".include {netlist}", f".option gmin={gmin:g}",
            "vcc   vcc  0 {vdd}", "vdig  vdig 0 {vdig}", "iref  vcc  iref 100u",
            "xbias iref vbn vpaf vlim vgdac vsgn vka vcc 0 bias",
            f"xcsp  sum_p 0 cparasitic c={SUM_WIRE}", f"xcsn  sum_n 0 cparasitic c={SUM_WIRE}",
            "vip ip 0 {vdd - 0.45}", "vin in 0 {vdd - 0.45}", "vqp qp 0 {vdd - 0.45}", "vqn qn 0 {vdd - 0.45}"]


def code_bits(code):
    sign_i, sign_q, units_i, units_q = weights.entry(code)
    return {"i": (sign_i, weights.cells(units_i)), "q": (sign_q, weights.cells(units_q))}


def levels_deck(header, netlist, nets, vdig, codes, gmin):
    """Each code at its operating point, lines from sources."""
    lines = head("steering levels over every code", header, netlist, gmin)
    for name in ["si", "sib", "sq", "sqb", *line_names()]:
        lines.append(f"v{name} {name} 0 dc 0")
    lines += vmcore_lines()
    probes = [f"v({net})" for net in saves(nets, PATHS)]
    lines += [".control", NO_OPTRAN, "set numdgt=7"]
    for code in codes:
        bits = code_bits(code)
        for path in PATHS:
            sign, cells = bits[path]
            lines += [f"alter @vs{path}[dc] = {vdig * sign}", f"alter @vs{path}b[dc] = {vdig * (1 - sign)}"]
            for cell, bit in enumerate(cells):
                lines += [f"alter @vw{path}{cell}[dc] = {vdig * bit}",
                          f"alter @vw{path}{cell}b[dc] = {vdig * (1 - bit)}"]
        lines += ["op", f"echo code {code}", f"print {' '.join(probes)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step(name, level, times, vdig):
    """PWL of a pin starting at level and inverting at each of times."""
    points = [(0.0, level)]
    for time in times:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, 1 - level)]
        level = 1 - level
    text = " ".join(f"{time:.6g} {vdig * value:.6g}" for time, value in points)
    return f"v{name} {name} 0 pwl({text})"


def saves(nets, paths):
    nodes = []
    for path in paths:
        nodes += [nets[path]["bus"], nets[path]["dbus"], *nets[path]["src"]]
    return nodes


def sign_deck(header, netlist, nets, vdig, gmin):
    """Steer's sign cell for I flips the I sign and back."""
    bits = {"i": (0, weights.cells(SIGN_I)), "q": (0, weights.cells(SIGN_Q))}
    lines = head("I sign change through steer's sign cell", header, netlist, gmin)
    lines += [step("si", 0, [FLIP, BACK], vdig), step("sib", 1, [FLIP, BACK], vdig),
              f"vsq sq 0 0", f"vsqb sqb 0 {vdig}",
              "xsgn si sib ysi ysib vdig 0 steer_sign",
              "xcyi ysi 0 cparasitic c=20f", "xcyb ysib 0 cparasitic c=20f"]
    for path in PATHS:
        for cell, bit in enumerate(bits[path][1]):
            lines += [f"vw{path}{cell} w{path}{cell} 0 {vdig * bit}", f"vw{path}{cell}b w{path}{cell}b 0 {vdig * (1 - bit)}"]
    lines += vmcore_lines(("ysi", "ysib", "sq", "sqb"))
    nodes = ["si", "sib", "ysi", "ysib"] + saves(nets, ["i"])
    vectors = [f"v({node})" for node in nodes] + nets["i"]["pair"]
    lines += [f".tran 1p {SIGN_STOP:.4g}", ".control", NO_OPTRAN, f"save {' '.join(vectors)}", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata sign.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes + ["ia", "ib"]


def line_deck(header, netlist, nets, vdig, gmin):
    """The whole of steer, every cell toggled and back."""
    lines = head("steering lines through steer", header, netlist, gmin)
    for path in PATHS:
        lines += [f"vs{path} s{path} 0 0", f"vs{path}b s{path}b 0 {vdig}"]
        for cell in CELLS:
            times = line_steps(path, cell)
            bit = line_start(path)[cell]
            lines += [step(f"c{path}{cell}", bit, times, vdig), step(f"c{path}{cell}b", 1 - bit, times, vdig)]
    true_pins = " ".join(f"c{path}{cell}" for path in PATHS for cell in CELLS)
    false_pins = " ".join(f"c{path}{cell}b" for path in PATHS for cell in CELLS)
    lines += [f"xst si sq {true_pins}", f"+ sib sqb {false_pins}",
              "+ ysi ysib ysq ysqb", f"+ {' '.join(line_names())}", "+ vdig 0 steer"]
    for name in ["ysi", "ysib", "ysq", "ysqb", *line_names()]:
        lines.append(f"xcw{name} {name} 0 cparasitic c={LINE_WIRE[name]}")
    lines += vmcore_lines(("ysi", "ysib", "ysq", "ysqb"))
    nodes = line_names() + pin_names() + saves(nets, PATHS)
    lines += [f".tran 1p {LINE_STOP:.4g}", ".control", NO_OPTRAN, f"save {' '.join(f'v({node})' for node in nodes)}", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata lines.txt {' '.join(f'v({node})' for node in nodes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def line_start(path):
    return weights.cells(LINE_I if path == "i" else LINE_Q)


def line_steps(path, cell):
    """Edges of one cell's pins: toggle and back, then for I to no weight and to REFILL_I units."""
    times = [TOGGLE, RETURN]
    if path == "i":
        start, refill = line_start(path)[cell], weights.cells(REFILL_I)[cell]
        if start:
            times.append(EMPTY)
        if refill:
            times.append(REFILL)
    return times


# wire from steer to the switch array, as in cells/rotator.sp
LINE_WIRE = {name: "20f" for name in ["ysi", "ysib", "ysq", "ysqb", *line_names()]}


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def read_levels(text, count):
    """Per code, the printed values in order; a code whose operating point failed prints none."""
    blocks = re.split(r"(?m)^code (\d+)\s*$", text)
    codes = {}
    for index in range(1, len(blocks), 2):
        values = []
        for line in blocks[index + 1].splitlines():
            match = re.match(r"\s*v\([^)]*\)\s*=\s*(" + NUMBER.pattern + r")\s*$", line)
            if match:
                values.append(float(match.group(1)))
        if values and len(values) != count:
            raise BenchError(f"code {blocks[index]}: {len(values)} levels printed for {count} asked")
        if values:
            codes[int(blocks[index])] = values
    return codes


def all_levels(folder, header, netlist, nets, vdig):
    """Every code's levels, with a code whose operating point fails tried again at the next gmin.

    The operating point at fast_hot fails at a few codes, and at which ones
    changes with gmin, so each later deck holds only the codes still missing.
    A code that fails at every gmin fails the bench.
    """
    levels, missing = {}, list(range(weights.CODES))
    for attempt, gmin in enumerate(GMIN_LADDER):
        name = f"levels{attempt}"
        (folder / f"{name}.sp").write_text(levels_deck(header, netlist, nets, vdig, missing, gmin))
        try:
            text = run_ngspice(folder, f"{name}.sp", f"{name}.log")
        except BenchError:
            text = (folder / f"{name}.log").read_text(errors="replace")
        levels |= read_levels(text, len(saves(nets, PATHS)))
        missing = [code for code in range(weights.CODES) if code not in levels]
        if not missing:
            return levels, attempt
    raise BenchError(f"no operating point at codes {missing} with gmin {GMIN_LADDER}")


def switch_terminals(levels, vdig, bits):
    """Largest difference between any two terminals of any switch (body at 0 V)."""
    worst = 0.0
    for path in PATHS:
        sign, cells = bits[path]
        for cell, bit in enumerate(cells):
            source = levels[path]["src"][cell]
            for gate, drain in ((vdig * bit, levels[path]["bus"]), (vdig * (1 - bit), levels[path]["dbus"])):
                terminals = (gate, drain, source, 0.0)
                worst = max(worst, max(terminals) - min(terminals))
    return worst


def level_figures(codes, vdig):
    spread, lowest, highest, terminal, zero_bus = 0.0, np.inf, -np.inf, 0.0, []
    for code, values in codes.items():
        levels = {}
        for index, path in enumerate(PATHS):
            part = values[index * 11:(index + 1) * 11]
            levels[path] = {"bus": part[0], "dbus": part[1], "src": part[2:]}
        drains = levels["i"]["src"] + levels["q"]["src"]
        spread = max(spread, max(drains) - min(drains))
        lowest, highest = min(lowest, min(drains)), max(highest, max(drains))
        bits = code_bits(code)
        terminal = max(terminal, switch_terminals(levels, vdig, bits))
        for path in PATHS:
            if not any(bits[path][1]):
                zero_bus.append(levels[path]["bus"])
    if not zero_bus:
        raise BenchError("no code left a path with no weight")
    return {"drain_spread_mv": 1e3 * spread, "drain_min_v": lowest, "drain_max_v": highest,
            "thin_oxide_dc_v": terminal, "bus_zero_weight_v": max(zero_bus)}


def read_waves(path, nodes):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(nodes) + 1:
        raise BenchError(f"{path.name} holds {data.shape} values for {len(nodes)} nodes")
    return data[:, 0], {node: data[:, index + 1] for index, node in enumerate(nodes)}


def at(time, values, when):
    return float(np.interp(when, time, values))


def mean_over(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise BenchError(f"no points between {start:.3g} and {stop:.3g} s")
    return float(values[window].mean())


def stress(*terminals):
    """Largest difference between any two of a device's terminals over the run."""
    stacked = np.vstack(np.broadcast_arrays(*terminals))
    return float((stacked.max(axis=0) - stacked.min(axis=0)).max())


def switch_stress(waves, nets, paths, gates):
    """Every DAC switch: gate, drain (bus or dummy bus), source (unit drain), body at 0 V."""
    worst = 0.0
    for path in paths:
        for cell in CELLS:
            source = waves[nets[path]["src"][cell]]
            for side, drain in (("", nets[path]["bus"]), ("b", nets[path]["dbus"])):
                worst = max(worst, stress(gates(f"w{path}{cell}{side}"), waves[drain], source, 0.0))
    return worst


def driver_stress(waves, pairs, vdig):
    """Every inverter of steer: input, output and each rail it sits on."""
    return max(max(stress(waves[gate], waves[drain], 0.0), stress(waves[gate], waves[drain], vdig))
               for gate, drain in pairs)


def sign_figures(time, waves, nets, vdig):
    """Share of the pair's current left in the old-sign device READ after each flip."""
    first, second = waves["ia"], waves["ib"]
    total = first + second
    settled = mean_over(time, total, FLIP - 2 * SETTLED, FLIP - EDGE)
    if settled <= 0 or at(time, first, FLIP - EDGE) < 0.99 * settled:
        raise BenchError(f"the I sign pair does not start in its first device ({settled:.4g} A)")
    if at(time, second, BACK - EDGE) < 0.99 * mean_over(time, total, BACK - SETTLED, BACK - EDGE):
        raise BenchError("the I sign pair did not move to its second device before the flip back")
    flip_left = at(time, first, FLIP + READ) / at(time, total, FLIP + READ)
    back_left = at(time, second, BACK + READ) / at(time, total, BACK + READ)
    bus = waves[nets["i"]["bus"]]
    window = time >= FLIP
    bits = dict(zip((f"wi{cell}" for cell in CELLS), weights.cells(SIGN_I)))
    static = lambda line: vdig * (bits[line] if line in bits else 1 - bits[line[:-1]])
    oxide = max(switch_stress(waves, nets, ["i"], static),
                driver_stress(waves, [("sib", "ysi"), ("si", "ysib")], vdig))
    make = crossing(time, waves["ysib"], vdig / 2, FLIP, falling=True)
    later = crossing(time, waves["ysi"], vdig / 2, FLIP, falling=False)
    return {"sign_old_pct": 100 * max(abs(flip_left), abs(back_left)),
            "sign_old_flip_pct": 100 * flip_left, "sign_old_back_pct": 100 * back_left,
            "sign_bus_min_v": float(bus[window].min()), "sign_bus_before_v": at(time, bus, FLIP - EDGE),
            "sign_pair_min_pct": 100 * float(total[window].min()) / settled,
            "sign_make_lead_ps": 1e12 * (later - make), "thin_oxide_sign_v": oxide}


def crossing(time, values, level, start, falling):
    """First time after start that values cross level in the given direction."""
    window = time >= start
    side = values[window] < level if falling else values[window] > level
    if not side.any():
        raise BenchError(f"no crossing of {level:.3g} V after {start:.3g} s")
    return float(time[window][np.argmax(side)])


def settle_time(time, values, start, stop, final, band):
    """From start to the last moment outside final +- band before stop."""
    window = (time >= start) & (time <= stop)
    outside = np.abs(values[window] - final) > band
    if outside[-1]:
        return np.inf
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[window][last + 1] - start)


def line_figures(time, waves, nets, vdig):
    bits = {path: line_start(path) for path in PATHS}
    times = {}
    for path in PATHS:
        for cell in CELLS:
            for side in ("", "b"):
                name = f"w{path}{cell}{side}"
                level = bits[path][cell] if side == "" else 1 - bits[path][cell]
                final = [vdig * (1 - level), vdig * level]
                times[name] = max(settle_time(time, waves[name], TOGGLE, RETURN - EDGE / 2, final[0], BAND * vdig),
                                  settle_time(time, waves[name], RETURN, EMPTY - EDGE / 2, final[1], BAND * vdig))
    pairs = [(f"c{line[1:-1]}", line) if line.endswith("b") else (f"c{line[1:]}b", line) for line in line_names()]
    oxide = max(switch_stress(waves, nets, PATHS, lambda line: waves[line]), driver_stress(waves, pairs, vdig))
    slowest = max(times, key=times.get)
    empty = mean_over(time, waves[nets["i"]["bus"]], REFILL - SETTLED, REFILL - EDGE)
    return times, {"line_settle_ps": 1e12 * times[slowest], "thin_oxide_lines_v": oxide,
                   "bus_empty_v": empty, "bus_refill_max_v": float(waves[nets["i"]["bus"]][time >= REFILL].max())}, slowest


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

def transient(folder, stem, deck):
    """Run a transient deck at the first gmin of the ladder whose operating point holds."""
    for gmin in GMIN_LADDER:
        text, nodes = deck(gmin)
        (folder / f"{stem}.sp").write_text(text)
        try:
            run_ngspice(folder, f"{stem}.sp", f"{stem}.log")
        except BenchError:
            notes = (folder / f"{stem}.log.err").read_text(errors="replace")
            if "operating point could not be simulated" not in notes:
                raise
            continue
        print(f"{stem}_gmin = {gmin:g}")
        return nodes
    raise BenchError(f"no operating point for {stem}.sp with gmin {GMIN_LADDER}")


def main():
    header, netlist, folder, vdig = environment("header", "netlist", "dir", "vdig").values()
    folder, vdig = Path(folder), float(vdig)
    nets = inner_nets(netlist)

    levels, retries = all_levels(folder, header, netlist, nets, vdig)
    figures = level_figures(levels, vdig)
    figures["levels_retries"] = retries

    nodes = transient(folder, "sign", lambda gmin: sign_deck(header, netlist, nets, vdig, gmin))
    figures |= sign_figures(*read_waves(folder / "sign.txt", nodes), nets, vdig)

    nodes = transient(folder, "lines", lambda gmin: line_deck(header, netlist, nets, vdig, gmin))
    times, found, slowest = line_figures(*read_waves(folder / "lines.txt", nodes), nets, vdig)
    figures |= found
    for name, value in times.items():
        print(f"settle_{name}_ps = {1e12 * value:.4g}")
    print(f"slowest line: {slowest}")

    figures["thin_oxide_max_v"] = max(figures["thin_oxide_dc_v"], figures["thin_oxide_sign_v"],
                                      figures["thin_oxide_lines_v"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {children_cpu_s():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("steering", main)
