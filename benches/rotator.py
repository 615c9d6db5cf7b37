# ----------------------------------------------------------------------------
# rotator.py  production trim search and octant-code phase bench
# ----------------------------------------------------------------------------
"""Command bench: the whole rotator on transistors at one corner and sample.

The trim search runs at 27 C and 2.5 V on the corner's process. The octant
codes then run at the corner's own supply and temperature with the chosen
trim, with the middle trim (untrimmed), and with the chosen trim at -20 C
and 100 C. Each code is a transient of its own from that code's operating
point, with the level-shifter inputs held at the decoder's word for it from
the model's weight table, which is the table the decoder is built from; the
slow level shifters then add nothing to the run.
"""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.ngspice import BenchError, run as run_ngspice
from model import measure, weights

ROOT = Path(__file__).resolve().parent.parent
OCTANTS = list(range(0, weights.CODES, weights.CODES // 8))
CARDINALS = [0, 16, 32, 48]
BANDS = {10e9: 0, 14e9: 1, 20e9: 1}
MIDDLE_TRIM = 8
TRIM_CODES = 16

# q falls as the trim code rises (the bank adds to C1, which delays I)
TRIM_RISING = False
# q at tt that puts the worst of the 10, 14 and 20 GHz errors at the smallest
# fraction of its limit (rotator bench at tt, trim codes 8 to 12)
Q_TARGET_DEG = -0.3

# one transient a code, started from that code's operating point
SETTLE = 0.45e-9
PERIODS = 3
WORKERS = 3


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp", "vdig")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def pin_levels(code):
    sign_i, sign_q, units_i, units_q = weights.entry(code)
    levels = {"si": sign_i, "sq": sign_q}
    levels |= {f"ci{n}": bit for n, bit in enumerate(weights.cells(units_i))}
    levels |= {f"cq{n}": bit for n, bit in enumerate(weights.cells(units_q))}
    return levels


def clock(period, edge, sign):
    """Trapezoid of 800 mVpp about vdd, starting at its crossing."""
    high, low = f"{{vdd{'+' if sign > 0 else '-'}0.4}}", f"{{vdd{'-' if sign > 0 else '+'}0.4}}"
    times = [0, edge / 2, period / 2 - edge / 2, period / 2 + edge / 2, period - edge / 2, period]
    values = ["{vdd}", high, high, low, low, "{vdd}"]
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in zip(times, values)) + ") r=0"


def deck(settings, frequency, codes, trim, nominal, temperature=None):
    """One ngspice session: a transient for each code, each written to its own file."""
    vdd, vdig = ("2.5", "1.2") if nominal else (settings["vdd"], settings["vdig"])
    lines = [f"* rotator bench: {frequency / 1e9:g} GHz, trim {trim}, codes {codes}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {ROOT}/cells/rotator.sp"]
    if nominal:
        lines += [".temp 27", ".param vdd=2.5", ".param vdig=1.2"]
    elif temperature is not None:
        lines.append(f".temp {temperature:g}")
    period, edge = 1 / frequency, 20e-12 / 0.8
    lines += [
        "vcc   vcc   0 {vdd}",
        "vdig  vdig  0 {vdig}",
        "iref  vcc   iref 100u",
        f"vsrcp srcp 0 {clock(period, edge, +1)}",
        f"vsrcn srcn 0 {clock(period, edge, -1)}",
        "rsrcp srcp clk_in_p 50",
        "rsrcn srcn clk_in_n 50",
    ]
    high = float(vdig)
    levels = [pin_levels(code) for code in codes]
    for pin, level in levels[0].items():
        lines.append(f"v{pin} {pin} 0 dc {level * high:g}")
    for bit in range(4):
        lines.append(f"vt{bit} t{bit} 0 dc {high * (trim >> bit & 1):g}")
    lines.append(f"vband band 0 dc {high * BANDS[frequency]:g}")
    ci = " ".join(f"ci{n}" for n in range(9))
    cq = " ".join(f"cq{n}" for n in range(9))
    stop = SETTLE + PERIODS / frequency
    lines += [
        f"xdut clk_in_p clk_in_n clk_out_p clk_out_n si sq {ci} {cq} t0 t1 t2 t3 band iref vdig vcc 0 rotator",
        "vnext nvcc 0 {vdd}",
        "cwp   clk_out_p 0 20f",
        "cwn   clk_out_n 0 20f",
        "xnq1  ncp clk_out_p ntail 0 npn13G2 Nx=2",
        "xnq2  ncn clk_out_n ntail 0 npn13G2 Nx=2",
        "itail ntail 0 2m",
        "xnr1  nvcc ncp 0 rsil w=2e-6 l=40e-6",
        "xnr2  nvcc ncn 0 rsil w=2e-6 l=40e-6",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_in_p) v(clk_in_n) v(clk_out_p) v(clk_out_n) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)",
    ]
    for code, level in zip(codes, levels):
        lines += [f"alter @v{pin}[dc] = {value * high:g}" for pin, value in level.items()]
        lines += [
            f"tran 1p {stop:.4e} 0 2p",
            "let vin  = v(clk_in_p) - v(clk_in_n)",
            "let vout = v(clk_out_p) - v(clk_out_n)",
            "let vi   = v(xdut.ip) - v(xdut.in)",
            "let vq   = v(xdut.qp) - v(xdut.qn)",
            f"wrdata code{code}.txt vin vout vi vq",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def analyse(folder, frequency, codes):
    """Per code: output phase against the input, and Q's lag behind I less 90."""
    results = {}
    for code in codes:
        table = measure.read_table(Path(folder) / f"code{code}.txt")
        time = table["time"]
        stop = time[-1]
        start = stop - PERIODS / frequency

        # output against input by crossings; the filter nodes by their fundamentals
        output = measure.phase_deg(time, table["vout"], frequency, start, stop)
        reference = measure.phase_deg(time, table["vin"], frequency, start, stop)
        i, q = (measure.fundamental_phase_deg(time, table[name], frequency, start, stop) for name in ("vi", "vq"))
        results[code] = ((output - reference) % 360.0, measure.iq_angle_error_deg(i, q))
    return results


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.count = 0
        self.transients = 0
        self.lock = threading.Lock()

    def run(self, frequency, codes, trim, nominal=False, temperature=None):
        with self.lock:
            self.count += 1
            self.transients += len(codes)
            folder = Path(self.settings["dir"]) / f"run{self.count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(self.settings, frequency, codes, trim, nominal, temperature))
        run_ngspice(folder, "deck.sp", "ngspice.log")
        return analyse(folder, frequency, codes)

    def many(self, jobs):
        """Independent runs, a few at a time; each job is (args, kwargs)."""
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = [pool.submit(self.run, *args, **kwargs) for args, kwargs in jobs]
            return [future.result() for future in futures]


def show(name, value):
    print(f"{name} = {value:.6g}")


def octant_figures(results, frequency, tag):
    gigahertz = f"{frequency / 1e9:g}g"
    quad = measure.worst(angle for _, angle in results.values())
    show(f"quad_err_{gigahertz}{tag}_signed_deg", quad)
    show(f"quad_err_{gigahertz}{tag}_deg", abs(quad))
    errors = measure.code_errors_deg({code: phase for code, (phase, _) in results.items()}, weights.STEP_DEG)
    show(f"rms_err_8_{gigahertz}{tag}_deg", measure.rms(errors.values()))
    return errors


def main():
    settings = environment()
    runner = Runner(settings)
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # production trim at 27 C and 2.5 V
    def q_of(trim):
        phases = runner.run(14e9, CARDINALS, trim, nominal=True)
        q = measure.quadrature_deg(*(phases[code][0] for code in CARDINALS))
        show(f"q_trim{trim}_deg", q)
        return q

    trim, seen = measure.trim_search(q_of, Q_TARGET_DEG, TRIM_CODES, TRIM_RISING)
    show("q_target_deg", Q_TARGET_DEG)
    show("trim_code", trim)
    show("q_chosen_deg", seen[trim])
    show("trim_evaluations", len(seen))

    # A mismatch sample needs only the 14 GHz rows; a corner runs everything.
    frequencies = [14e9] if sample else list(BANDS)
    jobs = [((frequency, OCTANTS, trim), {}) for frequency in frequencies]
    if not sample:
        jobs += [((frequency, OCTANTS, MIDDLE_TRIM), {}) for frequency in frequencies]
        jobs += [((14e9, OCTANTS, trim), {"temperature": temperature}) for temperature in (-20.0, 100.0)]
        jobs += [((14e9, [0], code), {}) for code in (0, TRIM_CODES - 1)]
    results = runner.many(jobs)
    trimmed = dict(zip(frequencies, results))

    for frequency in frequencies:
        errors = octant_figures(trimmed[frequency], frequency, "")
        if frequency == 14e9:
            show("rms_err_8_deg", measure.rms(errors.values()))
    if not sample:
        untrimmed = dict(zip(frequencies, results[len(frequencies):2 * len(frequencies)]))
        for frequency in frequencies:
            octant_figures(untrimmed[frequency], frequency, "_untrimmed")

        # held trim at both ends of the temperature range
        held = [angle for _, angle in trimmed[14e9].values()]
        for hot_or_cold in results[2 * len(frequencies):2 * len(frequencies) + 2]:
            held += [angle for _, angle in hot_or_cold.values()]
        show("quad_err_14g_held_deg", abs(measure.worst(held)))

        # trim excursions at 14 GHz, code 0
        low, high = (result[0][1] for result in results[-2:])
        middle = untrimmed[14e9][0][1]
        down, up = abs(low - middle), abs(high - middle)
        show("trim_down_deg", down)
        show("trim_up_deg", up)
        show("trim_step_deg", abs(high - low) / (TRIM_CODES - 1))
        show("trim_range_deg", min(down, up))
    show("runs", runner.count)
    show("transients", runner.transients)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"rotator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
