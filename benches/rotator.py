# ----------------------------------------------------------------------------
# rotator.py  production trim search and octant-code phase bench
# ----------------------------------------------------------------------------
"""Command bench: the whole rotator on transistors at one corner and sample.

The trim search runs at 27 C and 2.5 V on the corner's process. The octant
codes then run at the corner's own supply and temperature with the chosen
trim, and with the chosen trim at -20 C and 100 C. The middle trim
(untrimmed) runs at 14 GHz only. Each code is a transient of its own from
that code's operating point, with the level-shifter inputs held at the
decoder's word for it from the model's weight table, which is the table the
decoder is built from; the slow level shifters then add nothing to the run.
Each window is checked for settling, first half against second half.
"""

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.ngspice import bench_main, environment, run as run_ngspice
from model import measure, weights

ROOT = Path(__file__).resolve().parent.parent
OCTANTS = list(range(0, weights.CODES, weights.CODES // 8))
CARDINALS = [0, 16, 32, 48]
BANDS = {10e9: 0, 14e9: 1, 20e9: 1}
MIDDLE_TRIM = 8
TRIM_CODES = 16

# q falls as the trim code rises (the bank adds to C1, which delays I)
TRIM_RISING = False
# q at tt that picks the trim code whose worst 10, 14 and 20 GHz errors sit
# at the smallest fraction of their limits (code 9 on the front-end bench);
# the output q reads about 0.4 degrees below the filter nodes' angle
Q_TARGET_DEG = 1.0

# one transient a code, started from that code's operating point; the
# limiter's couplers move the output phase for about 0.7 ns at slow_cold
SETTLE = 0.6e-9
HALF_PERIODS = 2
WORKERS = 3


def dut_and_load():
    """The rotator instance and its next stage, an npn13G2 pair at 2 mA."""
    code = " ".join(code_pins(0))
    return [
        f"xdut clk_in_p clk_in_n clk_out_p clk_out_n {code} t0 t1 t2 t3 band iref vdig vcc 0 rotator",
        "vnext nvcc 0 {vdd}",
        "cwp   clk_out_p 0 20f",
        "cwn   clk_out_n 0 20f",
        "xnq1  ncp clk_out_p ntail 0 npn13G2 Nx=2",
        "xnq2  ncn clk_out_n ntail 0 npn13G2 Nx=2",
        "itail ntail 0 2m",
        "xnr1  nvcc ncp 0 rsil w=2e-6 l=40e-6",
        "xnr2  nvcc ncn 0 rsil w=2e-6 l=40e-6",
    ]


# ----------------------------------------------------------------------------
# code window
# ----------------------------------------------------------------------------

def window_length(frequency):
    """Settling from the operating point, then two halves of whole periods."""
    return SETTLE + 2 * HALF_PERIODS / frequency


def measured(frequency, stop):
    """The two halves of a window's measured part: whole periods at its end."""
    middle = stop - HALF_PERIODS / frequency
    return (middle - HALF_PERIODS / frequency, middle), (middle, stop)


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def pin_levels(code, i="ci", q="cq"):
    """Sign and steering-cell bits of one code, named with the given prefixes."""
    sign_i, sign_q, units_i, units_q = weights.entry(code)
    levels = {"si": sign_i, "sq": sign_q}
    levels |= {f"{i}{n}": bit for n, bit in enumerate(weights.cells(units_i))}
    levels |= {f"{q}{n}": bit for n, bit in enumerate(weights.cells(units_q))}
    return levels


def code_pins(code):
    """The decoder's registered word for one code, true bits then complements,
    in the rotator's pin order."""
    levels = pin_levels(code)
    return levels | {f"{pin}b": 1 - level for pin, level in levels.items()}


def deck_head(title, header, netlist):
    """Title, models, cells and the supplies of a whole-rotator deck."""
    return [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT}/cells/rotator.sp",
            "vcc   vcc   0 {vdd}", "vdig  vdig  0 {vdig}", "iref  vcc   iref 100u"]


def clock(period, edge, sign):
    """Trapezoid of 400 mVpp about vdd, starting at its crossing."""
    high, low = f"{{vdd{'+' if sign > 0 else '-'}0.2}}", f"{{vdd{'-' if sign > 0 else '+'}0.2}}"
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
    levels = [code_pins(code) for code in codes]
    for pin, level in levels[0].items():
        lines.append(f"v{pin} {pin} 0 dc {level * high:g}")
    for bit in range(4):
        lines.append(f"vt{bit} t{bit} 0 dc {high * (trim >> bit & 1):g}")
    lines.append(f"vband band 0 dc {high * BANDS[frequency]:g}")
    lines += dut_and_load()
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_in_p) v(clk_in_n) v(clk_out_p) v(clk_out_n) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)",
    ]
    for code, level in zip(codes, levels):
        lines += [f"alter @v{pin}[dc] = {value * high:g}" for pin, value in level.items()]
        lines += [
            f"tran 1p {window_length(frequency):.9e} 0 2p",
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
    """Per code: output phase against the input, and Q's lag behind I less 90.

    Each window's two halves must agree within measure.SETTLED_DEG, and each run
    must reach its planned end, or the bench fails.
    """
    results, drifts = {}, []
    for code in codes:
        table = measure.read_table(Path(folder) / f"code{code}.txt")
        time = table["time"]
        measure.reached(time, window_length(frequency))
        first, second = measured(frequency, time[-1])
        start, stop = first[0], second[1]

        # output against input by crossings; the filter nodes by their fundamentals
        output = measure.phase_deg(time, table["vout"], frequency, start, stop)
        reference = measure.phase_deg(time, table["vin"], frequency, start, stop)
        i, q = (measure.fundamental_phase_deg(time, table[name], frequency, start, stop) for name in ("vi", "vq"))
        results[code] = ((output - reference) % 360.0, measure.iq_angle_error_deg(i, q))

        drifts.append(measure.settled_drift_deg(time, table["vout"], table["vin"], frequency, first, second,
                                                f"{folder}: code {code}"))
    return results, drifts


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.count = 0
        self.transients = 0
        self.drift = 0.0
        self.lock = threading.Lock()

    def run(self, frequency, codes, trim, nominal=False, temperature=None):
        with self.lock:
            self.count += 1
            self.transients += len(codes)
            folder = Path(self.settings["dir"]) / f"run{self.count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(self.settings, frequency, codes, trim, nominal, temperature))
        run_ngspice(folder, "deck.sp", "ngspice.log")
        results, drifts = analyse(folder, frequency, codes)
        with self.lock:
            self.drift = max([self.drift] + [abs(drift) for drift in drifts])
        return results

    def many(self, jobs):
        """Independent runs, a few at a time; each job is (args, kwargs)."""
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = [pool.submit(self.run, *args, **kwargs) for args, kwargs in jobs]
            return [future.result() for future in futures]


def held_error(*runs):
    """Worst quadrature error over every code of every run, as a magnitude."""
    return abs(measure.worst(angle for run in runs for _, angle in run.values()))


def trim_excursions(low, middle, high):
    """(down, up, mean step, range) from the angles at trim 0, 8 and 15.

    The range is the smaller excursion, since the trim must reach both ways.
    """
    down, up = abs(low - middle), abs(high - middle)
    return down, up, abs(high - low) / (TRIM_CODES - 1), min(down, up)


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
    settings = environment("header", "netlist", "dir", "vdd", "temp", "vdig")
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
        jobs += [((14e9, OCTANTS, MIDDLE_TRIM), {})]
        jobs += [((14e9, OCTANTS, trim), {"temperature": temperature}) for temperature in (-20.0, 100.0)]
        jobs += [((14e9, [0], code), {}) for code in (0, TRIM_CODES - 1)]
    results = runner.many(jobs)
    trimmed = dict(zip(frequencies, results))

    for frequency in frequencies:
        errors = octant_figures(trimmed[frequency], frequency, "")
        if frequency == 14e9:
            show("rms_err_8_deg", measure.rms(errors.values()))
    if not sample:
        untrimmed = results[len(frequencies)]
        octant_figures(untrimmed, 14e9, "_untrimmed")

        # held trim at both ends of the temperature range
        cold, hot = results[len(frequencies) + 1:len(frequencies) + 3]
        show("quad_err_14g_held_deg", held_error(trimmed[14e9], cold, hot))

        # trim excursions at 14 GHz, code 0
        low, high = (result[0][1] for result in results[-2:])
        down, up, step, reach = trim_excursions(low, untrimmed[0][1], high)
        show("trim_down_deg", down)
        show("trim_up_deg", up)
        show("trim_step_deg", step)
        show("trim_range_deg", reach)
    show("runs", runner.count)
    show("transients", runner.transients)
    show("window_drift_max_deg", runner.drift)
    return 0


if __name__ == "__main__":
    bench_main("rotator", main, (measure.MeasureError,))
