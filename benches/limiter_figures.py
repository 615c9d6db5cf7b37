# ----------------------------------------------------------------------------
# limiter_figures.py  figures of the limiter block bench
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np

from model import measure
from model.figures import column, folder, show

FREQUENCY = 20e9
CODES = [0, 8]
STOP = 1.95e-9
PERIODS = 10
PORTS = ["sum_p", "sum_n", "out_p", "out_n", "band", "bandb", "vbn", "vlim", "lvcc", "0"]


def code_figures(place, code, start, stop):
    table = measure.read_table(place / f"wave_code{code}.txt")
    time = column(table, "time")

    # Half of the window's peak-to-peak, with no crossings needed, because an
    # offset ahead of the couplers can keep the summing node from crossing zero.
    def peak_mv(name):
        _, value = measure.window(time, column(table, name), start, stop)
        return 500 * float(np.max(value) - np.min(value))

    figures = {
        "sum_peak_mv": peak_mv("vsum"),
        "lim_in_peak_mv": peak_mv("vlimit"),
        "swing_mvpp": 1e3 * measure.swing_pp(time, column(table, "vout"), start, stop),
        "duty_pct": measure.duty_pct(time, column(table, "vout"), start, stop),
    }
    _, current = measure.window(time, column(table, "isup"), start, stop)
    figures["i_limiter_ma"] = 1e3 * float(np.mean(current))
    return figures


def worst_vce(place, code, start, stop):
    waves = measure.read_raw(place / f"limiter_code{code}.raw")
    cells = measure.subcircuits((place / "cells.spice").read_text())
    devices = measure.device_nodes(cells, "limiter", "xlim", PORTS, "npn13g2")
    if not devices:
        raise measure.MeasureError("no npn13G2 found in the limiter")
    time = column(waves, "time", "raw file")
    keep = (time >= start) & (time <= stop)

    def volts(node):
        if node == "0":
            return np.zeros_like(time)
        return column(waves, f"v({node})", "raw file")

    worst = {}
    for path, (collector, _, emitter, *_) in devices:
        worst[path] = float(np.max((volts(collector) - volts(emitter))[keep]))
    return worst


def main():
    place = folder()
    start = STOP - PERIODS / FREQUENCY
    by_code = {code: code_figures(place, code, start, STOP) for code in CODES}
    for code, figures in by_code.items():
        for name, value in figures.items():
            quantity, unit = name.rsplit("_", 1)
            show(f"{quantity}_code{code}_{unit}", value)

    duties = [figures["duty_pct"] for figures in by_code.values()]
    show("sum_peak_mv", min(figures["sum_peak_mv"] for figures in by_code.values()))
    show("lim_in_peak_mv", min(figures["lim_in_peak_mv"] for figures in by_code.values()))
    show("swing_mvpp", min(figures["swing_mvpp"] for figures in by_code.values()))
    show("duty_pct", max(duties, key=lambda duty: abs(duty - 50)))
    show("duty_min_pct", min(duties))
    show("duty_max_pct", max(duties))
    show("i_limiter_ma", max(figures["i_limiter_ma"] for figures in by_code.values()))

    # Vce over the measured periods of both codes
    worst = {}
    for code in CODES:
        for path, value in worst_vce(place, code, start, STOP).items():
            worst[path] = max(worst.get(path, -math.inf), value)
    hottest = max(worst, key=worst.get)
    print(f"worst Vce at {hottest.removeprefix('xlim.')}", file=sys.stderr)
    show("npn_devices", len(worst))
    show("vce_max_v", worst[hottest])


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"limiter figures failed: {error}", file=sys.stderr)
        sys.exit(1)
