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


# ----------------------------------------------------------------------------
# code windows
# ----------------------------------------------------------------------------

def code_phases(table, codes, frequency, first, length, periods):
    """Output phase less input phase over the last whole periods of each window."""
    time = column(table, "time")
    vin, vout = column(table, "vin"), column(table, "vout")
    phases = {}
    for n, code in enumerate(codes):
        stop = first + (n + 1) * length - 0.05e-9
        start = stop - periods / frequency
        phases[code] = (measure.phase_deg(time, vout, frequency, start, stop)
                        - measure.phase_deg(time, vin, frequency, start, stop)) % 360.0
    return phases


# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------

FUNCTION = {"frequency": 14e9, "first": 0.5e-9, "length": 2e-9, "periods": 6}


def function(place):
    table = measure.read_table(place / "wave.txt")
    phases = code_phases(table, OCTANT_CODES, **FUNCTION)
    errors = measure.code_errors_deg(phases, weights.STEP_DEG)
    for code in OCTANT_CODES:
        show(f"phase_code{code}_deg", phases[code])
    for code in OCTANT_CODES:
        show(f"error_code{code}_deg", errors[code])
    show("octant_err_max_deg", abs(measure.worst(errors.values())))
    show("rms_err_8_deg", measure.rms(errors.values()))

    # quad-base level in the first code's window
    time = column(table, "time")
    stop = FUNCTION["first"] + 0.975 * FUNCTION["length"]
    start = stop - FUNCTION["periods"] / FUNCTION["frequency"]
    show("quad_base_i_mvpp", 1e3 * measure.swing_pp(time, column(table, "vi"), start, stop))
    show("quad_base_q_mvpp", 1e3 * measure.swing_pp(time, column(table, "vq"), start, stop))


OUTPUT = {"frequency": 20e9, "first": 0.5e-9, "length": 2e-9, "periods": 10, "codes": [0, 8]}


def output(place):
    table = measure.read_table(place / "wave.txt")
    time, vout = column(table, "time"), column(table, "vout")
    swings, duties = [], []
    for n, code in enumerate(OUTPUT["codes"]):
        stop = OUTPUT["first"] + (n + 1) * OUTPUT["length"] - 0.05e-9
        start = stop - OUTPUT["periods"] / OUTPUT["frequency"]
        swings.append(1e3 * measure.swing_pp(time, vout, start, stop))
        duties.append(measure.duty_pct(time, vout, start, stop))
        show(f"swing_code{code}_mvpp", swings[-1])
        show(f"duty_code{code}_pct", duties[-1])
    show("swing_mvpp", min(swings))
    show("duty_min_pct", min(duties))
    show("duty_max_pct", max(duties))
    vce(place, OUTPUT["first"] + 0.5 * OUTPUT["length"], OUTPUT["first"] + len(OUTPUT["codes"]) * OUTPUT["length"])


def vce(place, start, stop):
    """Largest collector-emitter voltage of every npn13G2 in the rotator, by block."""
    waves = measure.read_raw(place / "output.raw")
    netlist = (place / "cells.spice").read_text() + "\n" + (ROOT / "cells" / "rotator.sp").read_text()
    cells = measure.subcircuits(netlist)
    ports = cells["rotator"][0]
    devices = measure.device_nodes(cells, "rotator", "xdut", [port if port != "vss" else "0" for port in ports], "npn13g2")
    if not devices:
        raise measure.MeasureError("no npn13G2 found in the rotator")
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
        by_block[block] = max(by_block.get(block, -1e9), worst)
    for block, worst in sorted(by_block.items()):
        show(f"vce_max_{block}_v", worst)
    show("npn_devices", len(devices))
    show("vce_max_v", max(by_block.values()))


def stability(place):
    """Smallest resistance where a node's odd- or even-mode reactance crosses zero."""
    found = []
    files = sorted(place.glob("impedance_*.txt"))
    if not files:
        raise measure.MeasureError(f"{place}: no impedance_*.txt written")
    for path in files:
        table = measure.read_table(path)
        frequency = column(table, "frequency", path.name)
        impedance = column(table, "zre", path.name) + 1j * column(table, "zim", path.name)
        zeros = measure.reactance_zeros(frequency, impedance)
        name = path.stem.removeprefix("impedance_")
        show(f"zero_crossings_{name}", len(zeros))
        if zeros:
            show(f"min_re_{name}_ohm", min(resistance for _, resistance in zeros))
        found += [resistance for _, resistance in zeros]
        show(f"min_re_band_{name}_ohm", float(np.min(impedance.real)))
    if not found:
        raise measure.MeasureError("no reactance zero at any node, so the figure has nothing to judge")
    show("min_re_ohm", min(found))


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


def jitter(place):
    """Output noise over the band divided by the crossing slope: an estimate."""
    values = logged(place, ["onoise_total", "r_ohm", "resistor_noise"])
    table = measure.read_table(place / "slope.txt")
    time, vout = column(table, "time", "slope.txt"), column(table, "vout", "slope.txt")
    start, stop = time[-1] - 4 / 14e9, time[-1]
    t, v = measure.window(time, vout, start, stop)
    slope = np.abs(np.gradient(v, t))
    rising, falling = measure.crossings(t, v)
    if len(rising) < 2 or len(falling) < 2:
        raise measure.MeasureError("slope.txt: too few crossings")
    at_crossings = float(np.mean([np.interp(moment, t, slope) for moment in np.concatenate([rising, falling])]))
    show("output_noise_uv", 1e6 * values["onoise_total"])
    show("slope_v_per_ns", 1e-9 * at_crossings)
    show("additive_fs", 1e15 * values["onoise_total"] / at_crossings)
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    show("resistor_noise_ratio", values["resistor_noise"] / math.sqrt(4 * 1.380649e-23 * kelvin * values["r_ohm"]))


BENCHES = {"function": function, "output": output, "stability": stability, "jitter": jitter}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m model.figures {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder())
    except measure.MeasureError as error:
        print(f"figures failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
