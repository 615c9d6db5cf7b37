# ----------------------------------------------------------------------------
# frontend.py  buffer, quadrature filter and modulator load
# ----------------------------------------------------------------------------
"""Command bench: clkbuf, paf and vmcore with bias and limiter at one corner.

The modulator's code pins and the trim and band pins are driven at their
level-shifted levels, so each octant code presents its own load. An .ac
analysis at the operating point gives the filter's angle error (Q's lag
behind I less 90 degrees) and the I/Q ratio at the quad bases. The trim
code is chosen at 27 C and 2.5 V on the corner's process, then held at
the corner's own supply and temperature and at -20 C and 100 C. A transient
at 14 GHz confirms the angle by the fundamentals, and gives the levels,
the buffer's third harmonic and the buffer pair's Vbc and Vce.

With the argument "quick" only the transients run (crossed corners).
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import rotator
from benches.ngspice import BenchError, bench_main, environment, run as run_ngspice
from model import measure, weights

OCTANTS = list(range(0, weights.CODES, weights.CODES // 8))
TRIM_CODES = 16
MIDDLE_TRIM = 8
LIMITS = {10e9: 4.0, 14e9: 2.0, 20e9: 4.0}
BAND_FREQUENCIES = {0: [10e9, 11e9, 12e9, 13e9], 1: [14e9, 15e9, 16e9, 17e9, 18e9, 19e9, 20e9]}
HELD_TEMPERATURES = (-20.0, 100.0)
WORKERS = 2

# transient: settle from the operating point, then whole periods
SETTLE = 0.6e-9
PERIODS = 4
EDGE = 20e-12 / 0.8
SWING = 0.2


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def supply(pin):
    """The modulator's steering and sign lines and the trim lines swing to vdig; band to vdd."""
    return "vdig" if pin[0] in "swt" else "vdd"


def static_levels(code, trim, band):
    levels = rotator.pin_levels(code, "wi", "wq")
    levels |= {f"t{bit}": trim >> bit & 1 for bit in range(4)}
    levels["band"] = band
    return levels


def clock(frequency, sign):
    """Trapezoid about vdd, SWING a side, starting at its crossing."""
    period = 1 / frequency
    high = f"{{vdd{'+' if sign > 0 else '-'}{SWING}}}"
    low = f"{{vdd{'-' if sign > 0 else '+'}{SWING}}}"
    times = [0, EDGE / 2, period / 2 - EDGE / 2, period / 2 + EDGE / 2, period - EDGE / 2, period]
    values = ["{vdd}", high, high, low, low, "{vdd}"]
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in zip(times, values)) + ") r=0"


def circuit(settings, title, nominal=False, temperature=None, frequency=None):
    """Header, supplies, source and the four blocks; pins start at code 0, trim 8, band 1."""
    lines = [f"* {title}", f".include {settings['header']}", f".include {settings['netlist']}"]
    if nominal:
        lines += [".temp 27", ".param vdd=2.5", ".param vdig=1.2"]
    elif temperature is not None:
        lines.append(f".temp {temperature:g}")
    if frequency is None:
        sources = ["vsrcp srcp 0 dc {vdd} ac 0.5", "vsrcn srcn 0 dc {vdd} ac 0.5 180"]
    else:
        sources = [f"vsrcp srcp 0 {clock(frequency, +1)}", f"vsrcn srcn 0 {clock(frequency, -1)}"]
    lines += [
        "vcc   vcc  0 {vdd}",
        "iref  vcc  iref 100u",
        *sources,
        "rsrcp srcp clk_p 50",
        "rsrcn srcn clk_n 50",
    ]
    for pin, level in static_levels(0, MIDDLE_TRIM, 1).items():
        lines.append(f"v{pin}  {pin}  0 dc {{{supply(pin)} * {level}}}")
        lines.append(f"v{pin}b {pin}b 0 dc {{{supply(pin)} * {1 - level}}}")
    wi = " ".join(f"wi{n} wi{n}b" for n in range(9))
    wq = " ".join(f"wq{n} wq{n}b" for n in range(9))
    lines += [
        "xbias iref vbn vpaf vlim vgdac vsgn vka vcc 0 bias",
        "xclk  clk_p clk_n fin_p fin_n band bandb vbn vcc 0 clkbuf",
        "xpaf  fin_p fin_n ip in qp qn vpaf t0 t0b t1 t1b t2 t2b t3 t3b vcc 0 paf",
        f"xvm   ip in qp qn sum_p sum_n si sib sq sqb {wi} {wq} vgdac vsgn vka vcc 0 vmcore",
        "xlim  sum_p sum_n out_p out_n band bandb vbn vlim vcc 0 limiter",
        "vnext nvcc 0 {vdd}",
        "cwp   out_p 0 20f",
        "cwn   out_n 0 20f",
        "xnq1  ncp out_p ntail 0 npn13G2 Nx=2",
        "xnq2  ncn out_n ntail 0 npn13G2 Nx=2",
        "itail ntail 0 2m",
        "xnr1  nvcc ncp 0 rsil w=2e-6 l=40e-6",
        "xnr2  nvcc ncn 0 rsil w=2e-6 l=40e-6",
    ]
    return lines


def set_pins(code, trim, band, vdd, vdig):
    rails = {"vdd": vdd, "vdig": vdig}
    lines = []
    for pin, level in static_levels(code, trim, band).items():
        rail = rails[supply(pin)]
        lines += [f"alter @v{pin}[dc] = {rail} * {level}", f"alter @v{pin}b[dc] = {rail} * {1 - level}"]
    return lines


def ac_deck(settings, cases, nominal=False, temperature=None, supply=None):
    """One .ac per (code, trim, band) case, each written to its own file."""
    vdd, vdig = ("2.5", "1.2") if nominal else (settings["vdd"], settings["vdig"])
    lines = circuit(settings, "frontend .ac", nominal, temperature)

    # after the header's own .param lines, because ngspice keeps the last value of a name
    if supply is not None:
        if nominal:
            raise ValueError("a supply override conflicts with the nominal supply")
        vdd, vdig = (f"{value:g}" for value in supply)
        lines += [f".param vdd={vdd}", f".param vdig={vdig}"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code, trim, band in cases:
        points = BAND_FREQUENCIES[band]
        lines += set_pins(code, trim, band, vdd, vdig)
        lines += [
            f"ac lin {len(points)} {points[0]:g} {points[-1]:g}",
            "let vi = v(ip) - v(in)",
            "let vq = v(qp) - v(qn)",
            "let vo = v(out_p) - v(out_n)",
            f"wrdata ac_{code}_{trim}_{band}.txt vi vq vo",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBES = ["fin_p", "fin_n", "ip", "in", "qp", "qn",
          "xclk.folp", "xclk.foln", "xclk.colp", "xclk.coln", "xclk.emp", "xclk.emn"]


def tran_deck(settings, frequency, code, trim, band):
    lines = circuit(settings, f"frontend transient at {frequency / 1e9:g} GHz", frequency=frequency)
    stop = SETTLE + PERIODS / frequency
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({node})" for node in PROBES)]
    lines += set_pins(code, trim, band, settings["vdd"], settings["vdig"])
    lines += [
        f"tran 0.5p {stop:.4e} 0 1p",
        "let vfin = v(fin_p) - v(fin_n)",
        "let vi   = v(ip) - v(in)",
        "let vq   = v(qp) - v(qn)",
        # pair devices: xqap has folp and coln, xqan has foln and colp
        "let vbc_a = v(xclk.folp) - v(xclk.coln)",
        "let vbc_b = v(xclk.foln) - v(xclk.colp)",
        "let vce_a = v(xclk.coln) - v(xclk.emp)",
        "let vce_b = v(xclk.colp) - v(xclk.emn)",
        "wrdata tran.txt vfin vi vq vbc_a vbc_b vce_a vce_b",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# analysis
# ----------------------------------------------------------------------------

def read_ac(path):
    """frequency, vi and vq from a wrdata file of complex vectors (vo follows)."""
    rows = np.loadtxt(path, skiprows=1)
    frequency = rows[:, 0]
    vi = rows[:, 1] + 1j * rows[:, 2]
    vq = rows[:, 3] + 1j * rows[:, 4]
    return frequency, vi, vq


def angle_error(vi, vq):
    """Q's lag behind I less 90 degrees, for phasors."""
    return (np.degrees(np.angle(vi / vq)) - 90.0 + 180.0) % 360.0 - 180.0


def ac_results(folder, cases):
    """{(code, trim): {frequency: (error, ratio_db)}} over both bands."""
    results = {}
    for code, trim, band in cases:
        frequency, vi, vq = read_ac(Path(folder) / f"ac_{code}_{trim}_{band}.txt")
        entry = results.setdefault((code, trim), {})
        for f, i, q in zip(frequency, vi, vq):
            entry[round(f / 1e9) * 1e9] = (float(angle_error(i, q)), float(20 * np.log10(abs(i) / abs(q))))
    return results


def harmonic(time, value, frequency, order, start, stop):
    periods = int(math.floor((stop - start) * frequency + 1e-6))
    stop = start + periods / frequency
    grid = np.linspace(start, stop, 4000, endpoint=False)
    sampled = np.interp(grid, time, value)
    return abs(np.mean(sampled * np.exp(-2j * math.pi * order * frequency * grid))) * 2


def tran_results(folder, frequency):
    table = measure.read_table(Path(folder) / "tran.txt")
    time = table["time"]
    stop = time[-1]
    start = stop - PERIODS / frequency
    found = {}
    i, q = (measure.fundamental_phase_deg(time, table[name], frequency, start, stop) for name in ("vi", "vq"))
    found["angle"] = measure.iq_angle_error_deg(i, q)
    amplitude = {name: harmonic(time, table[name], frequency, 1, start, stop) for name in ("vfin", "vi", "vq")}
    found["ratio_db"] = 20 * math.log10(amplitude["vi"] / amplitude["vq"])
    found["fin_mvppd"] = 2e3 * amplitude["vfin"]
    found["quad_mvppd"] = 1e3 * (amplitude["vi"] + amplitude["vq"])
    found["fin_h3_pct"] = 100 * harmonic(time, table["vfin"], frequency, 3, start, stop) / amplitude["vfin"]
    keep = time >= start
    found["vbc_max"] = max(table["vbc_a"][keep].max(), table["vbc_b"][keep].max())
    found["vce_max"] = max(table["vce_a"][keep].max(), table["vce_b"][keep].max())
    found["vce_min"] = min(table["vce_a"][keep].min(), table["vce_b"][keep].min())
    return found


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run_ac(settings, folder, cases, **options):
    """The .ac deck of cases in folder, simulated and read back."""
    (folder / "deck.sp").write_text(ac_deck(settings, cases, **options))
    run_ngspice(folder, "deck.sp", "ngspice.log")
    return ac_results(folder, cases)


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.count = 0

    def folder(self, name):
        self.count += 1
        folder = Path(self.settings["dir"]) / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def ac(self, name, cases, **options):
        return run_ac(self.settings, self.folder(name), cases, **options)

    def tran(self, name, frequency, code, trim, band):
        folder = self.folder(name)
        (folder / "deck.sp").write_text(tran_deck(self.settings, frequency, code, trim, band))
        run_ngspice(folder, "deck.sp", "ngspice.log")
        return tran_results(folder, frequency)


def show(name, value):
    print(f"{name} = {value:.6g}")


def score(errors):
    """Worst fraction of its limit over 10, 14 and 20 GHz."""
    return max(abs(errors[f][0]) / limit for f, limit in LIMITS.items())


def octant_cases(trim, bands=(0, 1)):
    return [(code, trim, band) for code in OCTANTS for band in bands]


def worst_over_codes(results, trim, frequency, column=0):
    return measure.worst(results[(code, trim)][frequency][column] for code in OCTANTS)


def transients(runner, trim, workers=WORKERS):
    jobs = [("tran14", 14e9, 0, trim, 1), ("tran10", 10e9, 0, trim, 0), ("tran20", 20e9, 0, trim, 1)]
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda job: runner.tran(*job), jobs))
    for (name, frequency, *_), values in zip(jobs, found):
        tag = f"{frequency / 1e9:g}g"
        show(f"tran_angle_{tag}_deg", values["angle"])
        show(f"tran_ratio_{tag}_db", values["ratio_db"])
        show(f"fin_{tag}_mvppd", values["fin_mvppd"])
        show(f"quad_{tag}_mvppd", values["quad_mvppd"])
        show(f"fin_h3_{tag}_pct", values["fin_h3_pct"])
    show("pair_vbc_max_v", max(values["vbc_max"] for values in found))
    show("pair_vce_max_v", max(values["vce_max"] for values in found))
    show("pair_vce_min_v", min(values["vce_min"] for values in found))


def main(argv):
    settings = environment("header", "netlist", "dir", "vdd", "temp", "vdig")
    runner = Runner(settings)
    if "quick" in argv:
        found = runner.ac("untrimmed", octant_cases(MIDDLE_TRIM))
        for frequency in LIMITS:
            tag = f"{frequency / 1e9:g}g"
            show(f"quad_err_{tag}_untrimmed_deg", worst_over_codes(found, MIDDLE_TRIM, frequency))
            show(f"ratio_{tag}_untrimmed_db", worst_over_codes(found, MIDDLE_TRIM, frequency, 1))
        # one simulation at a time, so that a crossed corner can run beside another bench
        transients(runner, MIDDLE_TRIM, workers=1)
        return 0

    # trim choice at 27 C and 2.5 V, code 0
    nominal = runner.ac("nominal", [(0, trim, band) for trim in range(TRIM_CODES) for band in (0, 1)], nominal=True)
    scores = {trim: score(nominal[(0, trim)]) for trim in range(TRIM_CODES)}
    trim = min(scores, key=lambda code: (scores[code], code))
    show("trim_code", trim)
    for code in range(TRIM_CODES):
        show(f"angle_14g_trim{code}_nominal_deg", nominal[(0, code)][14e9][0])
    middle = nominal[(0, MIDDLE_TRIM)][14e9][0]
    angles = [nominal[(0, code)][14e9][0] for code in range(TRIM_CODES)]
    show("trim_down_deg", abs(angles[0] - middle))
    show("trim_up_deg", abs(angles[-1] - middle))
    show("trim_step_deg", max(abs(b - a) for a, b in zip(angles[:-1], angles[1:])))

    # the corner's own supply and temperature, trimmed and untrimmed, then held
    jobs = [("corner", octant_cases(trim) + octant_cases(MIDDLE_TRIM), {})]
    jobs += [(f"held{temperature:+.0f}", octant_cases(trim, (1,)), {"temperature": temperature})
             for temperature in HELD_TEMPERATURES]
    with ThreadPoolExecutor(WORKERS) as pool:
        corner, *held = pool.map(lambda job: runner.ac(job[0], job[1], **job[2]), jobs)
    for frequency in LIMITS:
        tag = f"{frequency / 1e9:g}g"
        show(f"quad_err_{tag}_deg", abs(worst_over_codes(corner, trim, frequency)))
        show(f"quad_err_{tag}_signed_deg", worst_over_codes(corner, trim, frequency))
        show(f"quad_err_{tag}_untrimmed_deg", worst_over_codes(corner, MIDDLE_TRIM, frequency))
        show(f"ratio_{tag}_db", worst_over_codes(corner, trim, frequency, 1))
    band_worst = max(abs(corner[(code, trim)][f][0]) for code in OCTANTS for f in corner[(code, trim)])
    show("quad_err_band_worst_deg", band_worst)
    show("ratio_band_worst_db", max(abs(corner[(code, trim)][f][1]) for code in OCTANTS for f in corner[(code, trim)]))
    held_worst = [worst_over_codes(corner, trim, 14e9)] + [worst_over_codes(found, trim, 14e9) for found in held]
    for temperature, found in zip(HELD_TEMPERATURES, held):
        show(f"quad_err_14g_at{temperature:+.0f}c_deg", worst_over_codes(found, trim, 14e9))
    show("quad_err_14g_held_deg", abs(measure.worst(held_worst)))

    transients(runner, trim)
    show("runs", runner.count)
    return 0


if __name__ == "__main__":
    bench_main("frontend", lambda: main(sys.argv[1:]), (measure.MeasureError, OSError, ValueError))
