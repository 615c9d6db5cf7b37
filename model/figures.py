# ----------------------------------------------------------------------------
# figures.py  bench figures from the waveforms the decks write
# ----------------------------------------------------------------------------
"""Reads what a deck wrote in $SIGNOFF_DIR and prints 'name = value' lines.

Any missing file, column or crossing stops with a message and a non-zero
exit, so that no figure is printed from a run that did not give it.
"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import measure, weights

ROOT = Path(__file__).resolve().parent.parent
OCTANT_CODES = list(range(0, weights.CODES, weights.CODES // 8))


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(place)


def column(table, name, path="wave.txt"):
    if name not in table:
        raise measure.MeasureError(f"{path}: no column {name}")
    return table[name]


def show(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def show_all(found):
    for name, value in found.items():
        show(name, value)


CPU_LINE = re.compile(r"ngspice CPU time: ([0-9.]+) s")


def deck_cpu_s(place):
    """The CPU time that benches/cputime.sh printed at the end of the deck's run."""
    path = place / "run.log"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = CPU_LINE.findall(path.read_text(errors="replace"))
    if not found:
        raise measure.MeasureError(f"{path}: no CPU time printed")
    return float(found[-1])


# ----------------------------------------------------------------------------
# code windows
# ----------------------------------------------------------------------------

def code_spans(codes, frequency, first, length, periods, guard=0.02e-9):
    """(first half, second half) of the measured part of each code's window.

    Code n is registered at first + n * length; its measured part is the last
    whole periods before the next code, split in two for the settling check.
    """
    spans = {}
    for n, code in enumerate(codes):
        stop = first + (n + 1) * length - guard
        middle = stop - periods / 2 / frequency
        spans[code] = ((middle - periods / 2 / frequency, middle), (middle, stop))
    return spans


def code_phases(table, codes, frequency, first, length, periods):
    """Output phase less input phase over the measured part of each window.

    A window whose halves differ by more than measure.SETTLED_DEG fails, and so does
    a run that stopped before the last window's end.
    """
    time = column(table, "time")
    vin, vout = column(table, "vin"), column(table, "vout")
    spans = code_spans(codes, frequency, first, length, periods)
    measure.reached(time, first + len(codes) * length)
    phases, drifts = {}, {}
    for code, (early, late) in spans.items():
        start, stop = early[0], late[1]
        phases[code] = (measure.phase_deg(time, vout, frequency, start, stop)
                        - measure.phase_deg(time, vin, frequency, start, stop)) % 360.0
        drifts[code] = measure.settled_drift_deg(time, vout, vin, frequency, early, late, f"code {code}")
    return phases, drifts


# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------

FUNCTION = {"frequency": 14e9, "first": 0.3e-9, "length": 1e-9, "periods": 4}


def function_figures(table):
    """{name: value} of the function bench from its wave table, in print order."""
    phases, drifts = code_phases(table, OCTANT_CODES, **FUNCTION)
    errors = measure.code_errors_deg(phases, weights.STEP_DEG)
    found = {f"phase_code{code}_deg": phases[code] for code in OCTANT_CODES}
    found |= {f"error_code{code}_deg": errors[code] for code in OCTANT_CODES}
    found["octant_err_max_deg"] = abs(measure.worst(errors.values()))
    found["rms_err_8_deg"] = measure.rms(errors.values())
    found["window_drift_max_deg"] = max(abs(drift) for drift in drifts.values())

    # quad-base level in the first code's window
    time = column(table, "time")
    (start, _), (_, stop) = code_spans(OCTANT_CODES, **FUNCTION)[0]
    found["quad_base_i_mvpp"] = 1e3 * measure.swing_pp(time, column(table, "vi"), start, stop)
    found["quad_base_q_mvpp"] = 1e3 * measure.swing_pp(time, column(table, "vq"), start, stop)
    return found


def function(place):
    show_all(function_figures(measure.read_table(place / "wave.txt")))
    show("cpu_s", deck_cpu_s(place))


OUTPUT = {"frequency": 20e9, "first": 0.1e-9, "length": 1.1e-9, "periods": 4}
OUTPUT_CODES = [0, 6, 8]


def output_figures(table):
    """{name: value} of the output bench's waveforms, Vce apart, in print order."""
    time, vout = column(table, "time"), column(table, "vout")
    _, drifts = code_phases(table, OUTPUT_CODES, **OUTPUT)
    vlimit = column(table, "vlimit")
    found, swings, duties, levels = {}, [], [], []
    for code, (early, late) in code_spans(OUTPUT_CODES, **OUTPUT).items():
        start, stop = early[0], late[1]
        swings.append(1e3 * measure.swing_pp(time, vout, start, stop))
        duties.append(measure.duty_pct(time, vout, start, stop))
        levels.append(1e3 * measure.swing_pp(time, vlimit, start, stop) / 2)
        found[f"swing_code{code}_mvpp"] = swings[-1]
        found[f"duty_code{code}_pct"] = duties[-1]
        found[f"lim_in_peak_code{code}_mv"] = levels[-1]
    found["lim_in_peak_mv"] = min(levels)
    found["swing_mvpp"] = min(swings)
    found["duty_min_pct"] = min(duties)
    found["duty_max_pct"] = max(duties)
    found["window_drift_max_deg"] = max(abs(drift) for drift in drifts.values())
    return found


def output(place):
    show_all(output_figures(measure.read_table(place / "wave.txt")))
    vce(place, OUTPUT["first"] + 0.5 * OUTPUT["length"], OUTPUT["first"] + len(OUTPUT_CODES) * OUTPUT["length"])
    show("cpu_s", deck_cpu_s(place))


def npn_devices(netlist):
    """[(path, nodes)] of every npn13G2 in the rotator instance xdut; netlist is
    text or the subcircuits already read from it."""
    cells = measure.subcircuits(netlist) if isinstance(netlist, str) else netlist
    if "rotator" not in cells:
        raise measure.MeasureError("no .subckt rotator in the netlist")
    ports = cells["rotator"][0]
    devices = measure.device_nodes(cells, "rotator", "xdut", [port if port != "vss" else "0" for port in ports], "npn13g2")
    if not devices:
        raise measure.MeasureError("no npn13G2 found in the rotator")
    return devices


def flattened(cells, name):
    """cells with one subcircuit flat, its inner nodes named as the extraction
    names them (x1/n becomes x1_n)."""
    ports, devices = cells[name][0], []

    def walk(cell, prefix, nodes):
        inner_ports, children = cells[cell]
        mapping = dict(zip(inner_ports, nodes))
        for child, child_nodes, sub in children:
            flat = [mapping.get(node, node if node in ("0", "gnd") else f"{prefix}{node}") for node in child_nodes]
            if sub in cells:
                walk(sub, f"{prefix}{child}_", flat)
            else:
                devices.append((f"{prefix}{child}", flat, sub))

    walk(name, "", ports)
    return {**cells, name: (ports, devices)}


def drawn_cells(config=ROOT / "signoff" / "rotator.toml"):
    """Cells that the configuration simulates from their extracted layout."""
    entries = tomllib.loads(config.read_text()).get("cell", [])
    return sorted(entry["name"] for entry in entries if entry.get("layout"))


def vce_saves(netlist, drawn=()):
    """The save lines of the output deck: every npn13G2 collector and emitter.

    A drawn cell's nodes are saved under both its schematic and its extracted
    names, since ngspice passes over a save of a node that does not exist.
    """
    schematic = measure.subcircuits(netlist)
    cells = schematic
    for name in drawn:
        if name not in cells:
            raise measure.MeasureError(f"no .subckt {name} in the netlist")
        cells = flattened(cells, name)
    nodes = sorted({node for netlist_cells in (schematic, cells)
                    for _, (collector, _, emitter, *_) in npn_devices(netlist_cells)
                    for node in (collector, emitter)} - {"0"})
    words = [f"v({node})" for node in nodes]
    return "\n".join("save " + " ".join(words[n:n + 6]) for n in range(0, len(words), 6))


def vce_by_block(waves, devices, start, stop):
    """{block: largest collector-emitter voltage} between start and stop."""
    time = column(waves, "time", "output.raw")
    keep = (time >= start) & (time <= stop)
    if not np.any(keep):
        raise measure.MeasureError("output.raw: nothing inside the Vce window")

    def volts(node):
        if node == "0":
            return np.zeros_like(time)
        return column(waves, f"v({node})", "output.raw")

    by_block = {}
    for path, (collector, _, emitter, *_) in devices:
        worst = float(np.max((volts(collector) - volts(emitter))[keep]))
        block = path.split(".")[1]
        by_block[block] = max(by_block.get(block, -math.inf), worst)
    return by_block


SAVES_BEGIN = "* npn13G2 collectors and emitters, written by python3 -m model.figures vce-saves;"
SAVES_END = "* waves and supplies"


def write_vce_saves(deck):
    """Rewrite the save lines of a deck between its two marker comments."""
    netlist = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    lines = deck.read_text().splitlines()
    if lines.count(SAVES_BEGIN) != 1 or lines.count(SAVES_END) != 1:
        raise measure.MeasureError(f"{deck}: the save markers must each stand once")
    begin, end = lines.index(SAVES_BEGIN), lines.index(SAVES_END)
    if end < begin:
        raise measure.MeasureError(f"{deck}: the save markers are out of order")
    lines[begin + 2:end] = vce_saves(netlist, drawn_cells()).splitlines()
    deck.write_text("\n".join(lines) + "\n")


def vce(place, start, stop):
    """Largest collector-emitter voltage of every npn13G2 in the rotator, by block."""
    waves = measure.read_raw(place / "output.raw")
    devices = npn_devices((place / "cells.spice").read_text() + "\n" + (ROOT / "cells" / "rotator.sp").read_text())
    by_block = vce_by_block(waves, devices, start, stop)
    for block, worst in sorted(by_block.items()):
        show(f"vce_max_{block}_v", worst)
    show("npn_devices", len(devices))
    show("vce_max_v", max(by_block.values()))


def logged(place, names):
    """Values that the deck printed as 'name = number' in run.log."""
    path = place / "run.log"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise measure.MeasureError(f"{path}: no value printed for {', '.join(missing)}")
    return found


JITTER_FREQUENCY = 14e9


def jitter_figures(values, table, kelvin):
    """Output noise over the band divided by the crossing slope: an estimate.

    values holds what the deck printed, table its slope transient. The slope
    is read over the last four periods, after the outputs have settled.
    """
    time, vout = column(table, "time", "slope.txt"), column(table, "vout", "slope.txt")
    start, stop = time[-1] - 4 / JITTER_FREQUENCY, time[-1]
    t, v = measure.window(time, vout, start, stop)
    slope = np.abs(np.gradient(v, t))
    rising, falling = measure.crossings(t, v)
    if len(rising) < 2 or len(falling) < 2:
        raise measure.MeasureError("slope.txt: too few crossings")
    at_crossings = float(np.mean([np.interp(moment, t, slope) for moment in np.concatenate([rising, falling])]))
    thermal = math.sqrt(4 * 1.380649e-23 * kelvin * values["r_ohm"])
    return {"output_noise_uv": 1e6 * values["onoise_total"],
            "slope_v_per_ns": 1e-9 * at_crossings,
            "additive_fs": 1e15 * values["onoise_total"] / at_crossings,
            "resistor_noise_ratio": values["resistor_noise"] / thermal}


def jitter(place):
    values = logged(place, ["onoise_total", "r_ohm", "resistor_noise"])
    table = measure.read_table(place / "slope.txt")
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    show_all(jitter_figures(values, table, float(os.environ["SIGNOFF_TEMP"]) + 273.15))
    show("cpu_s", deck_cpu_s(place))


BENCHES = {"function": function, "output": output, "jitter": jitter}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["vce-saves"] and len(argv) == 2:
        try:
            write_vce_saves(Path(argv[1]))
        except measure.MeasureError as error:
            print(f"figures failed: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m model.figures {{{'|'.join(BENCHES)}}}, or vce-saves DECK", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder())
    except measure.MeasureError as error:
        print(f"figures failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
