# ----------------------------------------------------------------------------
# rotator.py  production trim search and octant-code phase bench
# ----------------------------------------------------------------------------
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.ngspice import bench_main, environment, run as run_ngspice
from model import figures, measure, weights

ROOT = Path(__file__).resolve().parent.parent
OCTANTS = list(range(0, weights.CODES, weights.CODES // 8))
CARDINALS = [0, 16, 32, 48]
BANDS = {10e9: 0, 14e9: 1, 20e9: 1}
MIDDLE_TRIM = 8
TRIM_CODES = 16

# q falls as the trim code rises (the bank adds to C1, which delays I)
TRIM_RISING = False
# the search's first step assumes the mean trim step at 14 GHz
TRIM_SLOPE_DEG = -1.1
# q at 27 C and 2.5 V. On each process the trim codes whose every quadrature
# row holds over -20 to 100 C and both supplies form a window (doc/failures.rst
# 2.11). This target sits 0.58 and 0.60 degree from the points where the slow
# process would take trim 6 or 8 and 0.20 degree from the point where the fast
# process would take trim 6, each outside its process's window; at tt it sits
# 0.05 degree from trim 7, and trims 6 and 7 both hold there (5.25).
Q_TARGET_DEG = 0.2

# ----------------------------------------------------------------------------
# code windows
# ----------------------------------------------------------------------------
# Codes are stepped inside one transient from the first code's operating
# point. The limiter's couplers move the output phase for about 0.7 ns at
# slow_cold after the operating point, so the first window settles longer.
# A quadrant crossing at slow_cold takes about 0.4 ns at the sign bases and
# kicks the summing node, and the couplers then hold the output phase off for
# about 0.4 ns more, so each later code settles 0.9 ns (0.3 ns left code 32
# 20 degrees off).
OUTPUT_WINDOW = {"first": 1.0e-9, "settle": 0.9e-9, "half_periods": 2}
# Rows read at the filter nodes wait for no limiter, so their first window is
# shorter and each half is one period. A code step still kicks the filter
# nodes through the quads; with the slow models at 100 C a sign change moved
# the angle by 0.57 degree after 0.6 ns, so later codes settle 0.8 ns.
FILTER_WINDOW = {"first": 0.5e-9, "settle": 0.8e-9, "half_periods": 1}
# The trim reads each cardinal code in a run of its own, from that code's
# operating point, as a held code is read in production. A code stepped inside
# a transient still drifts 1 to 3 ns after its step (0.1 to 0.3 degree at
# slow_cold, with or without the HBTs' self-heating), which read q 0.1 to 0.2
# degree high and moved the pick by one code. Each window's halves must agree
# within TRIM_SETTLED_DEG.
TRIM_WINDOW = {"first": 1.0e-9, "settle": 0.0, "half_periods": 2}
TRIM_SETTLED_DEG = 0.02
# The clock's start disturbs vbn, and the beta helper's loop moves every tail
# for several ns after it: at the fast process the output phase still drifts
# by about 0.1 degree a ns at 1 ns. A trim run whose window has not settled is
# run again with its first window TRIM_EXTEND longer, at most TRIM_EXTENSIONS
# times.
TRIM_EXTEND = 1.0e-9
TRIM_EXTENSIONS = 2
# Integration. The output's crossings come from the limiter's fast edges,
# whose timing needs a fine step: gear at 2 ps read q up to 0.62 degree off.
# Every run integrates with the trapezoidal rule, which reads at a given step
# about as close as gear at half of it. The trim runs take 0.5 ps, where q has
# converged, and the octant runs 1 ps, for CI time (doc/failures.rst 5.25).
METHOD = "trap"
TRIM_STEP = 0.5e-12
OCTANT_STEP = 1e-12
CODE_EDGE = 30e-12
# Each step starts a little after its window's boundary. A step that starts
# within a femtosecond of one of the clock source's own breakpoints stalled
# the timestep in a clkbuf HBT (slow models at 100 C).
CODE_DELAY = 5e-12
WORKERS = 2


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


def window_lengths(frequency, first, settle, half_periods):
    """(first window, each later window) in seconds."""
    measured = 2 * half_periods / frequency
    return first + measured, settle + measured


def schedule(codes, frequency, window):
    """Per code: (switch time, (first half, second half)); and the stop time.

    Code n is applied at its switch time, and its measured halves are the
    whole periods just before the next switch.
    """
    head, later = window_lengths(frequency, **window)
    half = window["half_periods"] / frequency
    spans, start = [], 0.0
    for n in range(len(codes)):
        stop = head + n * later
        spans.append((start, ((stop - 2 * half, stop - half), (stop - half, stop))))
        start = stop
    return spans, start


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


def word_sources(codes, switch_times, high="{vdig}", edge=CODE_EDGE):
    """One source a rotator pin, stepping the decoder's word through codes.

    Each level holds from its switch time until the next code's, and moves in
    a ramp of edge seconds; a pin that never changes gets a DC source.
    """
    words = [code_pins(code) for code in codes]
    lines = []
    for pin in words[0]:
        levels = [high if word[pin] else "0" for word in words]
        if len(set(levels)) == 1:
            lines.append(f"v{pin:<5} {pin:<5} 0 dc {levels[0]}")
            continue
        points = [(0.0, levels[0])]
        for moment, before, after in zip(switch_times[1:], levels, levels[1:]):
            if after != before:
                points += [(moment + CODE_DELAY, before), (moment + CODE_DELAY + edge, after)]
        lines.append(f"v{pin:<5} {pin:<5} 0 pwl(" + " ".join(f"{t * 1e9:.6g}n {v}" for t, v in points) + ")")
    return lines


SOURCES_BEGIN = "* decoder word, written by python3 -m benches.rotator word-sources"
SOURCES_END = "* static pins"


def write_word_sources(deck_path, codes, switch_times):
    """Rewrite a plain deck's word sources between its two marker comments."""
    lines = Path(deck_path).read_text().splitlines()
    ends = [n for n, line in enumerate(lines) if line.startswith(SOURCES_END)]
    if lines.count(SOURCES_BEGIN) != 1 or len(ends) != 1:
        raise measure.MeasureError(f"{deck_path}: the source markers must each stand once")
    begin, end = lines.index(SOURCES_BEGIN), ends[0]
    if end < begin:
        raise measure.MeasureError(f"{deck_path}: the source markers are out of order")
    lines[begin + 1:end] = word_sources(codes, switch_times) + [""]
    Path(deck_path).write_text("\n".join(lines) + "\n")


def deck(settings, frequency, codes, trim, nominal, temperature=None, window=OUTPUT_WINDOW, step=OCTANT_STEP):
    """One transient that steps through codes, written to wave.txt, with
    time steps of at most step seconds."""
    vdig = "1.2" if nominal else settings["vdig"]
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
    spans, stop = schedule(codes, frequency, window)
    lines += word_sources(codes, [moment for moment, _ in spans])
    for bit in range(4):
        lines.append(f"vt{bit} t{bit} 0 dc {high * (trim >> bit & 1):g}")
    lines.append(f"vband band 0 dc {high * BANDS[frequency]:g}")
    lines += dut_and_load()
    lines += [
        f".options method={METHOD}",
        f".tran 1p {stop:.9e} 0 {step * 1e12:g}p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_in_p) v(clk_in_n) v(clk_out_p) v(clk_out_n) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)",
        "run",
        "let vin  = v(clk_in_p) - v(clk_in_n)",
        "let vout = v(clk_out_p) - v(clk_out_n)",
        "let vi   = v(xdut.ip) - v(xdut.in)",
        "let vq   = v(xdut.qp) - v(xdut.qn)",
        "wrdata wave.txt vin vout vi vq",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def analyse(table, frequency, codes, window, what, settled=measure.SETTLED_DEG):
    """Per code: (output phase against the input, Q's lag behind I less 90).

    The output phase is None on a filter window, whose output has not
    settled. Each measured window's halves must agree within settled
    degrees, and the run must reach its planned end. Returns the results and
    the largest drift.
    """
    time = table["time"]
    spans, stop = schedule(codes, frequency, window)
    measure.reached(time, stop)
    results, drifts = {}, []
    for code, (_, (first, second)) in zip(codes, spans):
        start, end = first[0], second[1]
        i, q = (measure.fundamental_phase_deg(time, table[name], frequency, start, end) for name in ("vi", "vq"))
        angle = measure.iq_angle_error_deg(i, q)
        if window is FILTER_WINDOW:
            drifts.append(measure.settled_drift_deg(time, table["vq"], table["vi"], frequency, first, second,
                                                    f"{what}: filter angle at code {code}", settled))
            results[code] = (None, angle)
            continue
        output = measure.phase_deg(time, table["vout"], frequency, start, end)
        reference = measure.phase_deg(time, table["vin"], frequency, start, end)
        drifts.append(measure.settled_drift_deg(time, table["vout"], table["vin"], frequency, first, second,
                                                f"{what}: code {code}", settled))
        results[code] = ((output - reference) % 360.0, angle)
    return results, max(abs(drift) for drift in drifts)


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.count = 0
        self.simulated = 0.0
        self.drift = {}
        self.extended = 0
        self.lock = threading.Lock()

    def run(self, frequency, codes, trim, nominal=False, temperature=None, window=OUTPUT_WINDOW,
            settled=measure.SETTLED_DEG, extensions=0, step=OCTANT_STEP):
        """One run's results; a window that has not settled is run again with
        its first window TRIM_EXTEND longer, at most extensions times."""
        while True:
            with self.lock:
                self.count += 1
                self.simulated += schedule(codes, frequency, window)[1]
                folder = Path(self.settings["dir"]) / f"run{self.count:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            text = deck(self.settings, frequency, codes, trim, nominal, temperature, window, step)
            (folder / "deck.sp").write_text(text)
            run_ngspice(folder, "deck.sp", "ngspice.log")
            table = measure.read_table(folder / "wave.txt")
            try:
                results, drift = analyse(table, frequency, codes, window, str(folder), settled)
            except measure.NotSettled:
                if extensions == 0:
                    raise
                extensions -= 1
                window = {**window, "first": window["first"] + TRIM_EXTEND}
                with self.lock:
                    self.extended += 1
                continue
            with self.lock:
                self.drift[settled] = max(self.drift.get(settled, 0.0), drift)
            return results

    def many(self, jobs):
        """Independent runs, a few at a time; each job is (args, kwargs)."""
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = [pool.submit(self.run, *args, **kwargs) for args, kwargs in jobs]
            return [future.result() for future in futures]


def held_error(*runs):
    """Worst quadrature error over every code of every run, as a magnitude."""
    return abs(measure.worst(angle for run in runs for _, angle in run.values()))


def trim_excursions(low, middle, high, rising=TRIM_RISING):
    """(down, up, mean step, range) from the angles at trim 0, 8 and 15.

    down and up keep their signs and must oppose each other in the trim's
    known direction. The range is the smaller excursion, since the trim must
    reach both ways.
    """
    down, up = low - middle, high - middle
    direction = 1 if rising else -1
    if not (down * direction < 0 < up * direction):
        raise measure.MeasureError(f"the trim moves the angle the wrong way: {down:+.3f} deg towards code 0 and "
                                   f"{up:+.3f} deg towards code {TRIM_CODES - 1} from code {MIDDLE_TRIM}")
    return down, up, abs(high - low) / (TRIM_CODES - 1), min(abs(down), abs(up))


def show(name, value):
    print(f"{name} = {value:.6g}")


def octant_figures(results, frequency, tag):
    """Worst quadrature error, and the output's code errors where it was read."""
    gigahertz = f"{frequency / 1e9:g}g"
    quad = measure.worst(angle for _, angle in results.values())
    show(f"quad_err_{gigahertz}{tag}_signed_deg", quad)
    show(f"quad_err_{gigahertz}{tag}_deg", abs(quad))
    if any(phase is None for phase, _ in results.values()):
        return None
    errors = measure.code_errors_deg({code: phase for code, (phase, _) in results.items()}, weights.STEP_DEG)
    show(f"rms_err_8_{gigahertz}{tag}_deg", measure.rms(errors.values()))
    return errors


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    settings = environment("header", "netlist", "dir", "vdd", "temp", "vdig")
    runner = Runner(settings)
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # production trim at 27 C and 2.5 V, each cardinal code held
    def q_of(trim):
        held = {"nominal": True, "window": TRIM_WINDOW, "settled": TRIM_SETTLED_DEG, "extensions": TRIM_EXTENSIONS,
                "step": TRIM_STEP}
        runs = runner.many([((14e9, [code], trim), held) for code in CARDINALS])
        phases = {code: run[code][0] for code, run in zip(CARDINALS, runs)}
        q = measure.quadrature_deg(*(phases[code] for code in CARDINALS))
        show(f"q_trim{trim}_deg", q)
        return q

    trim, seen = measure.trim_search(q_of, Q_TARGET_DEG, TRIM_CODES, TRIM_RISING, slope=TRIM_SLOPE_DEG)
    show("q_target_deg", Q_TARGET_DEG)
    show("trim_code", trim)
    show("q_chosen_deg", seen[trim])
    show("trim_evaluations", len(seen))

    # A mismatch sample needs only the 14 GHz rows; a corner runs everything.
    short = {"window": FILTER_WINDOW}
    jobs = [((14e9, OCTANTS, trim), {})]
    if not sample:
        jobs += [((14e9, OCTANTS, MIDDLE_TRIM), {})]
        jobs += [((frequency, OCTANTS, trim), short) for frequency in (10e9, 20e9)]
        jobs += [((14e9, OCTANTS, trim), {"temperature": temperature, **short}) for temperature in (-20.0, 100.0)]
        jobs += [((14e9, [0], code), short) for code in (0, TRIM_CODES - 1)]
    results = runner.many(jobs)

    trimmed = results[0]
    errors = octant_figures(trimmed, 14e9, "")
    show("rms_err_8_deg", measure.rms(errors.values()))
    if not sample:
        untrimmed, low_band, high_band, cold, hot, lowest, highest = results[1:]
        octant_figures(untrimmed, 14e9, "_untrimmed")
        octant_figures(low_band, 10e9, "")
        octant_figures(high_band, 20e9, "")

        # held trim at both ends of the temperature range
        show("quad_err_14g_held_deg", held_error(trimmed, cold, hot))

        # trim excursions at 14 GHz, code 0
        down, up, step, reach = trim_excursions(lowest[0][1], untrimmed[0][1], highest[0][1])
        show("trim_down_deg", down)
        show("trim_up_deg", up)
        show("trim_step_deg", step)
        show("trim_range_deg", reach)
    show("runs", runner.count)
    show("simulated_ns", 1e9 * runner.simulated)
    show("trim_extended_runs", runner.extended)
    show("trim_drift_max_deg", runner.drift[TRIM_SETTLED_DEG])
    show("window_drift_max_deg", runner.drift[measure.SETTLED_DEG])
    show("cpu_s", children_cpu_s())
    return 0


# the output bench's codes and switch times, from the windows its figures read
OUTPUT_DECK = ROOT / "benches" / "output.sp"
OUTPUT_CODES = figures.OUTPUT_CODES
OUTPUT_SWITCHES = [0.0] + [figures.OUTPUT["first"] + n * figures.OUTPUT["length"] for n in range(1, len(OUTPUT_CODES))]

if __name__ == "__main__":
    if sys.argv[1:] == ["word-sources"]:
        write_word_sources(OUTPUT_DECK, OUTPUT_CODES, OUTPUT_SWITCHES)
        sys.exit(0)
    bench_main("rotator", main, (measure.MeasureError,))
