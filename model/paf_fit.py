# ----------------------------------------------------------------------------
# paf_fit.py  quadrature filter fitted on the front end at three corners
# ----------------------------------------------------------------------------
"""Fit of the filter's values on the front-end bench's circuit.

"python3 -m model.paf_fit fit" runs the bench paffit of benches/blocks.toml
at tt, slow_cold and fast_hot through signoff, which writes each corner's
header and netlist, and then varies the filter in those netlists with
scipy's Nelder-Mead. "python3 -m model.paf_fit corner" is that bench's
command: it keeps its corner's settings and prints the figures of the
filter as drawn.
"""

import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import frontend, rotator
from benches.ngspice import BenchError, bench_main, environment, run as run_ngspice
from model import measure

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
SETTINGS_FILE = "settings.json"

# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------
LIMITS = frontend.LIMITS
HELD_LIMIT = 2.0
RANGE_MIN = 6.0
RATIO_PLAN_DB = 0.3
HELD_TEMPERATURES = frontend.HELD_TEMPERATURES
TRIM_CODES = frontend.TRIM_CODES
MIDDLE_TRIM = frontend.MIDDLE_TRIM
CARDINALS = rotator.CARDINALS
RANGE_PLAN = 6.6
# The output's q sits below the filter angle at code 0 by an amount that a
# small-signal .ac does not show (0.03 degree there), so it is taken from
# transients of the four cardinal codes. The limiter's couplers settle for
# about 0.7 ns after the operating point at slow_cold.
# The offset follows the I/Q ratio (0.65 to 1.3 degree per dB between the
# drawn filter and the start at the three corners), so between calibrations
# it is moved by 1 degree per dB of the ratio at code 0.
Q_PER_DB = 1.0
Q_FREQUENCY = 14e9
Q_SETTLE = 1.0e-9
Q_PERIODS = 4
# Even and odd octants load the filter alike in pairs: the other six octant
# codes repeat codes 0 and 8 within 0.05 degree at 10, 14 and 20 GHz.
FIT_CODES = (0, 8)
# The whole circuit reads about 0.3 degree worse at 20 GHz than the front end.
ALLOWANCE_20G = 0.3
# small weights, so that the worst row leads and ties still move
SPREAD_WEIGHT = 0.1
RATIO_WEIGHT = 0.02
# A target within this of the point where the trim choice flips is a coin
# toss for the rotator bench, whose q differs from the fit's by 0.1 to 0.5.
CHOICE_MARGIN = 0.3
CHOICE_WEIGHT = 0.1

# ----------------------------------------------------------------------------
# kit geometry
# ----------------------------------------------------------------------------
# Sheet and end resistance at tt, and the width the r3_cmc model sees; both
# width offsets were read back from a DC operating point of each resistor.
RPPD_SHEET = 260.0
RPPD_END = 35e-6
RPPD_WIDTH_OFFSET = 0.01e-6
RHIGH_SHEET = 1360.0
RHIGH_END = 80e-6
RHIGH_WIDTH_OFFSET = -0.081e-6
CMIM_AREA = 1.5e-3        # F per m^2
CMIM_EDGE = 40e-12        # F per m of perimeter
GRID = 0.01e-6

# The arm is 10 um wide, so its two ends (-950 ppm/K) hold about 14 % of it
# and cancel the body's +170 ppm/K.
ARM_WIDTH = 10e-6
SHUNT_WIDTH = 2e-6

ARMS = {"xrip": ("ip", "inn"), "xrin": ("in", "inn"), "xrqp": ("qp", "inn"), "xrqn": ("qn", "inn")}
# the rsil halves' rhigh partners and the wire stubs of their middle nodes
DROPPED = ("xrhip", "xrhin", "xrhqp", "xrhqn", "xcwmip", "xcwmin", "xcwmqp", "xcwmqn")


@dataclass(frozen=True)
class Filter:
    arm_ohm: float
    l1_nh: float
    l3_nh: float
    c1_ff: float
    c3_ff: float
    shunt_ohm: float
    target_deg: float


# doc/failures.rst 2.9
START = Filter(arm_ohm=51.0, l1_nh=0.260, l3_nh=1.489, c1_ff=16.5, c3_ff=588.0, shunt_ohm=900.0, target_deg=0.65)
STEPS = Filter(arm_ohm=3.0, l1_nh=0.012, l3_nh=0.06, c1_ff=2.0, c3_ff=25.0, shunt_ohm=150.0, target_deg=0.15)
MAX_EVALUATIONS = 60
# run 42 of 60 from START, the filter that model/paf_window.py started from
FITTED = Filter(arm_ohm=51.02, l1_nh=0.2598, l3_nh=1.489, c1_ff=16.51, c3_ff=588.1, shunt_ohm=1013.0, target_deg=0.668)


# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------

def snap(length):
    return round(length / GRID) * GRID


def resistor_length(ohm, width, sheet, end, offset):
    """Body length giving ohm at tt, with both ends' resistance taken off."""
    body = ohm - 2 * end / width
    if body <= 0:
        raise ValueError(f"{ohm:g} ohm is less than the two ends of a {width * 1e6:g} um resistor")
    return snap(body * (width + offset) / sheet)


def resistor_ohm(length, width, sheet, end, offset):
    return sheet * length / (width + offset) + 2 * end / width


def cmim_side(farad):
    """Side of a square cap_cmim of the given capacitance."""
    # area A s^2 + edge 4 E s = C
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * farad)) / (2 * CMIM_AREA)
    return snap(side)


def cmim_farad(side):
    return CMIM_AREA * side ** 2 + 4 * CMIM_EDGE * side


def um(length):
    return f"{round(length * 1e6, 2):g}u"


def device_lines(values):
    """{instance: SPICE line} for every device the fit sizes."""
    arm = resistor_length(values.arm_ohm, ARM_WIDTH, RPPD_SHEET, RPPD_END, RPPD_WIDTH_OFFSET)
    shunt = resistor_length(values.shunt_ohm, SHUNT_WIDTH, RHIGH_SHEET, RHIGH_END, RHIGH_WIDTH_OFFSET)
    c1 = cmim_side(values.c1_ff * 1e-15)
    c3 = cmim_side(values.c3_ff * 1e-15)
    lines = {name: f"{name} {a} {b} vss rppd w={um(ARM_WIDTH)} l={um(arm)}" for name, (a, b) in ARMS.items()}
    lines |= {
        "xli": f"xli inp ip vss inductor l={values.l1_nh:.3f}n",
        "xlq": f"xlq inp qp vss inductor l={values.l3_nh:.3f}n",
        "xci": f"xci in inp cap_cmim w={um(c1)} l={um(c1)}",
        "xcq": f"xcq qn inp cap_cmim w={um(c3)} l={um(c3)}",
        "xrsq": f"xrsq qp qn vss rhigh w={um(SHUNT_WIDTH)} l={um(shunt)}",
    }
    return lines


def drawn(values):
    """The values as drawn, after the geometry's grid."""
    lines = device_lines(values)
    number = lambda line, key: float(re.search(rf"\b{key}=([0-9.]+)", line).group(1))
    arm = number(lines["xrip"], "l") * 1e-6
    shunt = number(lines["xrsq"], "l") * 1e-6
    return Filter(
        arm_ohm=resistor_ohm(arm, ARM_WIDTH, RPPD_SHEET, RPPD_END, RPPD_WIDTH_OFFSET),
        l1_nh=number(lines["xli"], "l"),
        l3_nh=number(lines["xlq"], "l"),
        c1_ff=cmim_farad(number(lines["xci"], "w") * 1e-6) * 1e15,
        c3_ff=cmim_farad(number(lines["xcq"], "w") * 1e-6) * 1e15,
        shunt_ohm=resistor_ohm(shunt, SHUNT_WIDTH, RHIGH_SHEET, RHIGH_END, RHIGH_WIDTH_OFFSET),
        target_deg=values.target_deg,
    )


# ----------------------------------------------------------------------------
# netlist text
# ----------------------------------------------------------------------------

def paf_block(netlist):
    """The paf subcircuit of a netlist, from .subckt to .ends."""
    found = re.search(r"(?ims)^\.subckt\s+paf\b.*?^\.ends\b[^\n]*\n?", netlist)
    if not found:
        raise ValueError("the netlist has no paf subcircuit")
    return found.group(0)


def substitute(block, values):
    """The paf block with the fitted devices replaced and the rhigh halves gone."""
    lines = device_lines(values)
    placed = set()
    kept = []
    for line in block.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if name in DROPPED:
            continue
        if name in lines:
            kept.append(lines[name])
            placed.add(name)
        else:
            kept.append(line)
    missing = sorted(set(lines) - placed)
    if missing:
        raise ValueError(f"the paf block has no {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def with_filter(netlist, values):
    block = paf_block(netlist)
    return netlist.replace(block, substitute(block, values))


# ----------------------------------------------------------------------------
# figures and objective
# ----------------------------------------------------------------------------

def output_q(phases):
    """The rotator bench's q, from the cardinal codes' output phases."""
    return measure.quadrature_deg(*(phases[code] for code in CARDINALS))


def nearest_trim(angles, target):
    """The trim code whose angle is nearest target, ties to the lower code."""
    return min(angles, key=lambda code: (abs(angles[code] - target), code))


def excursions(angles):
    """(down, up) at 14 GHz from the middle code to codes 0 and 15."""
    middle = angles[MIDDLE_TRIM]
    return angles[0] - middle, angles[TRIM_CODES - 1] - middle


def rows(figures):
    """Each row of one corner as a fraction of its limit (1 is the limit)."""
    down, up = figures["down"], figures["up"]
    reach = min(abs(down), abs(up)) if down * up < 0 else 0.0
    allowance = {20e9: ALLOWANCE_20G}
    found = {f"quad_{frequency / 1e9:g}g": (abs(figures["errors"][frequency]) + allowance.get(frequency, 0.0)) / limit
             for frequency, limit in LIMITS.items()}
    found["held"] = figures["held"] / HELD_LIMIT
    found["range"] = max(0.0, RANGE_PLAN - reach) / (RANGE_PLAN - RANGE_MIN)
    return found


def objective(by_corner):
    """Worst row over the corners, plus small terms for the rest and the I/Q ratio."""
    fractions = [value for figures in by_corner.values() for value in rows(figures).values()]
    ratio = max(figures["ratio_db"] for figures in by_corner.values()) / RATIO_PLAN_DB
    choice = sum(min(1.0, max(0.0, 1 - figures["margin"] / CHOICE_MARGIN)) for figures in by_corner.values())
    return (max(fractions) + SPREAD_WEIGHT * float(np.mean(np.square(fractions))) + RATIO_WEIGHT * ratio
            + CHOICE_WEIGHT * choice)


def choice_margin(q, trim, target):
    """How far target sits from the nearest point where the trim choice flips."""
    neighbours = [abs(q[code] - target) for code in (trim - 1, trim + 1) if code in q]
    if not neighbours:
        return math.inf
    return (min(neighbours) - abs(q[trim] - target)) / 2


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------

class Corner:
    """One corner's settings from signoff, with the candidate's netlist."""

    def __init__(self, settings, folder, slots):
        self.settings = settings
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.slots = slots
        self.netlist = Path(settings["netlist"]).read_text()
        self.guess = MIDDLE_TRIM
        self.offset = 0.0
        self.ratio = 0.0
        self.count = 0
        self.lock = threading.Lock()

    def ac(self, netlist, name, cases, **options):
        with self.lock:
            self.count += 1
            folder = self.folder / f"{self.count:04d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        settings = dict(self.settings, netlist=str(netlist), dir=str(folder))
        with self.slots:
            return frontend.run_ac(settings, folder, cases, **options)

    def calibrate(self, netlist, trim, angle, ratio):
        """Offset of the output's q from the filter angle at code 0, at one trim."""

        def phase(code):
            with self.lock:
                self.count += 1
                folder = self.folder / f"{self.count:04d}_tran{code}"
            folder.mkdir(parents=True, exist_ok=True)
            settings = dict(self.settings, netlist=str(netlist), dir=str(folder))
            (folder / "deck.sp").write_text(tran_deck(settings, code, trim))
            with self.slots:
                run_ngspice(folder, "deck.sp", "ngspice.log")
            return output_phase(folder / "tran.txt")

        with ThreadPoolExecutor(len(CARDINALS)) as pool:
            phases = dict(zip(CARDINALS, pool.map(phase, CARDINALS)))
        self.offset = output_q(phases) - angle
        self.ratio = ratio

    def figures(self, values, text=None, calibrate=False):
        """Trim choice at 27 C and 2.5 V, then the rows at the corner and held."""
        with self.lock:
            self.count += 1
            netlist = self.folder / f"{self.count:04d}_cells.spice"
        netlist.write_text(text if text is not None else with_filter(self.netlist, values))

        angles, ratios = {}, {}

        def measure_trims(codes):
            found = self.ac(netlist, "nominal", [(0, code, 1) for code in sorted(codes)], nominal=True)
            angles.update({code: found[(0, code)][14e9][0] for code in codes})
            ratios.update({code: found[(0, code)][14e9][1] for code in codes})

        def q(code):
            return angles[code] + self.offset + Q_PER_DB * (ratios[code] - self.ratio)

        window = {code for code in range(self.guess - 1, self.guess + 2) if 0 <= code < TRIM_CODES}
        measure_trims({0, MIDDLE_TRIM, TRIM_CODES - 1} | window)

        def choose():
            while True:
                trim = nearest_trim({code: q(code) for code in angles}, values.target_deg)
                missing = {code for code in (trim - 1, trim + 1) if 0 <= code < TRIM_CODES and code not in angles}
                if not missing:
                    return trim
                measure_trims(missing)

        trim = choose()
        if calibrate:
            self.calibrate(netlist, trim, angles[trim], ratios[trim])
            trim = choose()
        self.guess = trim

        jobs = [("corner", [(code, trim, band) for code in FIT_CODES for band in (0, 1)], {})]
        jobs += [(f"held{temperature:+.0f}", [(code, trim, 1) for code in FIT_CODES], {"temperature": temperature})
                 for temperature in HELD_TEMPERATURES]
        with ThreadPoolExecutor(len(jobs)) as pool:
            corner, *held = pool.map(lambda job: self.ac(netlist, job[0], job[1], **job[2]), jobs)

        worst = lambda found, frequency, column=0: measure.worst(found[(code, trim)][frequency][column]
                                                                 for code in FIT_CODES)
        down, up = excursions(angles)
        return {
            "trim": trim,
            "angle_14g": angles[trim],
            "q": q(trim),
            "q_offset": q(trim) - angles[trim],
            "margin": choice_margin({code: q(code) for code in angles}, trim, values.target_deg),
            "errors": {frequency: worst(corner, frequency) for frequency in LIMITS},
            "held": abs(measure.worst([worst(corner, 14e9)] + [worst(found, 14e9) for found in held])),
            "down": down,
            "up": up,
            "ratio_db": max(abs(corner[(code, trim)][frequency][1]) for code in FIT_CODES for frequency in LIMITS),
            "ratios_db": {frequency: worst(corner, frequency, 1) for frequency in LIMITS},
        }


def tran_deck(settings, code, trim, frequency=Q_FREQUENCY):
    """The front end at 27 C and 2.5 V with a static code, for the output phase."""
    lines = frontend.circuit(settings, f"output phase at code {code}, trim {trim}", nominal=True, frequency=frequency)
    stop = Q_SETTLE + Q_PERIODS / frequency
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save srcp srcn out_p out_n"]
    lines += frontend.set_pins(code, trim, 1, "2.5", "1.2")
    lines += [
        f"tran 0.5p {stop:.4e} 0 1p",
        "let vin  = v(srcp) - v(srcn)",
        "let vout = v(out_p) - v(out_n)",
        "wrdata tran.txt vin vout",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def output_phase(path, frequency=Q_FREQUENCY):
    """Output phase against the source over the last Q_PERIODS periods."""
    table = measure.read_table(path)
    time = table["time"]
    stop = time[-1]
    start = stop - Q_PERIODS / frequency
    output = measure.phase_deg(time, table["vout"], frequency, start, stop)
    reference = measure.phase_deg(time, table["vin"], frequency, start, stop)
    return (output - reference) % 360.0


def describe(values):
    return " ".join(f"{field.name}={getattr(values, field.name):.4g}" for field in fields(values))


def report(name, by_corner, out=sys.stdout):
    for corner, figures in by_corner.items():
        errors = " ".join(f"{figures['errors'][f]:+.2f}" for f in LIMITS)
        ratios = " ".join(f"{figures['ratios_db'][f]:+.2f}" for f in LIMITS)
        print(f"{name} {corner:9s} trim {figures['trim']:2d} q {figures['q']:+.2f} margin {figures['margin']:.2f} angle {figures['angle_14g']:+.2f}  "
              f"err 10/14/20 {errors}  held {figures['held']:.2f}  down {figures['down']:+.2f} "
              f"up {figures['up']:+.2f}  ratio 10/14/20 dB {ratios}", file=out)


# ----------------------------------------------------------------------------
# bench paffit: one corner
# ----------------------------------------------------------------------------

def corner_main():
    settings = environment("header", "netlist", "dir", "vdd", "temp", "vdig", "corner")
    settings["spice_userinit_dir"] = os.environ.get("SPICE_USERINIT_DIR", "")
    folder = Path(settings["dir"])
    (folder / SETTINGS_FILE).write_text(json.dumps(settings, indent=1) + "\n")

    # the filter as drawn, so that the bench's own figures are this netlist's
    corner = Corner(settings, folder / "drawn", threading.Semaphore(2))
    netlist = corner.netlist
    figures = corner.figures(replace(START, target_deg=rotator.Q_TARGET_DEG), text=netlist, calibrate=True)
    print(f"trim_code = {figures['trim']}")
    print(f"q_deg = {figures['q']:.6g}")
    print(f"q_offset_deg = {figures['q_offset']:.6g}")
    for frequency in LIMITS:
        tag = f"{frequency / 1e9:g}g"
        print(f"quad_err_{tag}_signed_deg = {figures['errors'][frequency]:.6g}")
        print(f"ratio_{tag}_db = {figures['ratios_db'][frequency]:.6g}")
    print(f"quad_err_14g_held_deg = {figures['held']:.6g}")
    print(f"trim_down_deg = {figures['down']:.6g}")
    print(f"trim_up_deg = {figures['up']:.6g}")
    return 0


# ----------------------------------------------------------------------------
# fit over the three corners
# ----------------------------------------------------------------------------

def corner_settings(out, reuse=False):
    """Run bench paffit at each corner through signoff and read back its settings."""
    paths = {name: Path(out) / "spec" / "paffit" / name / SETTINGS_FILE for name in CORNERS}
    if not (reuse and all(path.exists() for path in paths.values())):
        command = ["signoff", "sim", "benches/blocks.toml", "paffit", "--corner", ",".join(CORNERS),
                   "-j", "1", "--out", str(out)]
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            raise BenchError(f"{' '.join(command)} failed")
    found = {}
    for name, path in paths.items():
        if not path.exists():
            raise BenchError(f"signoff left no {path}")
        found[name] = json.loads(path.read_text())
    return found


def fit(out, max_evaluations=MAX_EVALUATIONS, reuse=False):
    out = Path(out).resolve()
    settings = corner_settings(out / "corners", reuse)
    os.environ["SPICE_USERINIT_DIR"] = settings[CORNERS[0]]["spice_userinit_dir"]
    slots = threading.Semaphore(2)
    corners = {name: Corner(settings[name], out / "runs" / name, slots) for name in CORNERS}
    log = open(out / "fit.log", "w")
    history = []
    seen = {}

    def say(text):
        for stream in (log, sys.stdout):
            print(text, file=stream)
            stream.flush()

    def evaluate(values, calibrate=False):
        if values in seen and not calibrate:
            return seen[values]
        with ThreadPoolExecutor(len(corners)) as pool:
            found = dict(zip(corners, pool.map(lambda corner: corner.figures(values, calibrate=calibrate),
                                               corners.values())))
        cost = objective(found)
        seen[values] = cost
        history.append((cost, values, found))
        say(f"run {len(history):3d} cost {cost:.4f}  {describe(values)}")
        for stream in (log, sys.stdout):
            report(f"    {len(history):3d}", found, out=stream)
            stream.flush()
        return cost

    # the output's offsets are taken once, at the start
    offsets = lambda: "q offsets " + " ".join(f"{name} {corner.offset:+.3f}" for name, corner in corners.items())
    evaluate(START, calibrate=True)
    say(offsets())

    # steps in units of STEPS, so the first simplex is the origin and one step along each axis
    scale = np.array(astuple(STEPS))
    start = np.array(astuple(START))
    dimensions = len(start)
    optimize.minimize(lambda x: evaluate(Filter(*(start + scale * x))), np.zeros(dimensions),
                      method="Nelder-Mead",
                      options={"maxfev": max_evaluations,
                               "initial_simplex": np.vstack([np.zeros(dimensions), np.eye(dimensions)]),
                               "xatol": 0.05, "fatol": 0.002})
    run, (cost, best, found) = min(enumerate(history, 1), key=lambda entry: entry[1][0])
    block = substitute(paf_block(corners[CORNERS[0]].netlist), best)
    (out / "paf_fitted.sp").write_text(block)
    say(f"best run {run} cost {cost:.4f}  {describe(best)}")
    say(f"drawn  {describe(drawn(best))}")

    # the output's offsets again, at the best values
    evaluate(best, calibrate=True)
    say(offsets())
    log.close()
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["corner"]:
        bench_main("paffit", corner_main, (measure.MeasureError, OSError, ValueError))
    elif sys.argv[1:2] == ["fit"]:
        # --reuse keeps the corners' settings of an earlier run in OUT
        reuse = "--reuse" in sys.argv
        arguments = [argument for argument in sys.argv[2:] if argument != "--reuse"]
        out = arguments[0] if arguments else ROOT / "build" / "paffit"
        evaluations = int(arguments[1]) if len(arguments) > 1 else MAX_EVALUATIONS
        sys.exit(fit(out, evaluations, reuse))
    else:
        print("usage: python3 -m model.paf_fit corner | fit [OUT [EVALUATIONS]] [--reuse]", file=sys.stderr)
        sys.exit(2)
