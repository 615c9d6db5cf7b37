# ----------------------------------------------------------------------------
# paf_window.py  filter shape for the widest common trim window
# ----------------------------------------------------------------------------
import json
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import frontend, rotator
from benches.ngspice import BenchError
from model import measure, paf_fit, paf_solve

ROOT = Path(__file__).resolve().parent.parent
SWEEP_FILE = "sweep.json"
SWEEP_FORMAT = "paf_window sweep 1"

# ----------------------------------------------------------------------------
# processes and conditions
# ----------------------------------------------------------------------------
# Each process runs from its sign-off corner's header; the temperature and
# supply are then set by the deck.
PROCESSES = {"tt": "tt", "slow": "slow_cold", "fast": "fast_hot"}
# temperature (C), vdd (V), vdig (V)
NOMINAL    = (27.0, 2.5, 1.2)
CONDITIONS = (NOMINAL,
              (-20.0, 2.375, 1.08),
              (-20.0, 2.625, 1.32),
              (100.0, 2.375, 1.08),
              (100.0, 2.625, 1.32))
CODES = paf_fit.FIT_CODES
SWEEP_TRIMS = range(3, 13)
SLOTS = 3

# The filter in cells/paf.sp: two rounds of the fit from paf_fit.FITTED, each
# on a transistor sweep of the round before, with C1's fixed part kept.
CHOSEN = paf_fit.Filter(arm_ohm=51.02, l1_nh=0.2486, l3_nh=1.2641, c1_ff=16.51, c3_ff=664.1, shunt_ohm=1125.0,
                        target_deg=0.2)

# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------
FREQUENCIES = (10e9, 14e9, 20e9)
CHECKED = (10e9, 12e9, 14e9, 17e9, 20e9)
LIMITS = frontend.LIMITS
ALLOWANCE_20G = paf_fit.ALLOWANCE_20G
MARGIN = 0.1

# The output's q less the filter angle at code 0, and the I/Q ratio at
# 14 GHz it was read at, from the rotator bench with gear at 2 ps, before its
# converged step (doc/failures.rst 5.25). The offset moves 0.62 degree per dB
# of the ratio.
#                 q - angle (deg)  ratio (dB)
OFFSETS = {"tt":   (-0.09,          -0.12),
           "slow": (-0.75,          -0.60),
           "fast": (-0.57,          +0.38)}
Q_PER_DB = 0.62

# ----------------------------------------------------------------------------
# nodal model
# ----------------------------------------------------------------------------
# node loads (F) on ip, in, qp, qn less the coil ends, and the bank's loss (S)
# on in; the transistor corrections take up what these miss
LOADS = (66.0e-15, 100e-15, 66.3e-15, 66.3e-15)
CONDUCTANCE = (0.0, 0.4e-3, 0.0, 0.0)
# process spreads at 27 C, so without the temperature terms of paf_solve.MEASURED
#                 r_scale  c_scale  shunt_scale
SCALES = {"tt":   (1.00,    1.00,    1.00),
          "slow": (1.10,    1.10,    1.25),
          "fast": (0.90,    0.90,    0.75)}
C1_GRID = np.linspace(10e-15, 400e-15, 391)
ANGLE_GRID = np.linspace(-3.0, 3.0, 601)

# Corrections are averaged over the trim codes whose 14 GHz angle at 27 C
# falls in this span, around the windows, because the model's shape error
# changes along the trim range.
CORRECTION_SPAN = (-1.0, 2.6)

# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------
SHAPE = ("l1_nh", "l3_nh", "c3_ff", "shunt_ohm")
BOUND = 0.25              # each value within 25 % of its start, log scale
FIRST_STEP = 0.06         # first simplex, log scale
MAX_EVALUATIONS = 150
OUT_OF_BOUNDS = 10.0
NO_WINDOW = -5.0          # guaranteed width when a process has no window
# shape checks, read where the trim lands (near +1 degree at 14 GHz)
CHECK_ANGLE = 1.0
RATIO_FLOOR_DB = 0.6
LEVEL_SHARE = 0.97
MID_LIMIT = 3.5           # deg at 12 and 17 GHz
RATIO_WEIGHT = 5.0
LEVEL_WEIGHT = 50.0
MID_WEIGHT = 2.0


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """Model figures over C1, ordered by the 14 GHz error."""
    angle: np.ndarray
    errors: np.ndarray
    ratios: np.ndarray
    levels: np.ndarray


@dataclass(frozen=True)
class Correction:
    shape: np.ndarray
    drift: dict
    ratio_db: float
    step: float
    trims: tuple


@dataclass(frozen=True)
class Window:
    angle_low: float
    angle_high: float
    ratio_db: float
    offset: float
    step: float

    @property
    def q_low(self):
        return self.angle_low + self.offset

    @property
    def q_high(self):
        return self.angle_high + self.offset


# ----------------------------------------------------------------------------
# sweep file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    design: paf_fit.Filter
    codes: tuple
    figures: dict

    def figure(self, process, condition, code, trim, frequency):
        """(angle error, I/Q ratio) of one .ac point."""
        key = (process, condition[0], condition[1], code, trim, frequency)
        if key not in self.figures:
            raise SweepError(f"the sweep has no figure for {process} at {condition[0]:g} C {condition[1]:g} V, "
                             f"code {code}, trim {trim}, {frequency / 1e9:g} GHz")
        return self.figures[key]

    def trims(self, process):
        return sorted({key[4] for key in self.figures if key[0] == process})


def save_sweep(path, design, codes, rows):
    """rows are (process, temperature, vdd, vdig, code, trim, frequency, error, ratio)."""
    names = ("process", "temperature", "vdd", "vdig", "code", "trim", "frequency_ghz", "error_deg", "ratio_db")
    records = [dict(zip(names, row[:6] + (row[6] / 1e9,) + row[7:])) for row in rows]
    head = {"format": SWEEP_FORMAT, "design": asdict(design), "codes": list(codes)}

    # one row a line, so that the file can be read and compared by eye
    lines = [f"{json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    lines += ['"rows": [', ",\n".join(json.dumps(record) for record in records), "]"]
    Path(path).write_text("{\n" + "\n".join(lines) + "\n}\n")


def load_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file {path}; run 'python3 -m model.paf_window sweep' first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path} is not a sweep file: {error}") from None
    if not isinstance(data, dict) or data.get("format") != SWEEP_FORMAT:
        raise SweepError(f"{path} is not a sweep file of format '{SWEEP_FORMAT}'")

    try:
        design = paf_fit.Filter(**{field.name: float(data["design"][field.name]) for field in fields(paf_fit.Filter)})
        codes = tuple(int(code) for code in data["codes"])
        figures = {}
        for index, row in enumerate(data["rows"]):
            key = (str(row["process"]), float(row["temperature"]), float(row["vdd"]), int(row["code"]),
                   int(row["trim"]), round(float(row["frequency_ghz"])) * 1e9)
            value = (float(row["error_deg"]), float(row["ratio_db"]))
            if not all(math.isfinite(number) for number in value):
                raise ValueError(f"row {index} holds a value that is not finite")
            figures[key] = value
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{path}: unreadable sweep ({type(error).__name__}: {error})") from None
    if not figures:
        raise SweepError(f"{path} holds no figures")
    return Sweep(design, codes, figures)


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def design_of(netlist):
    """The filter's values as drawn in a netlist's paf block."""
    devices = {}
    for line in paf_fit.paf_block(netlist).splitlines():
        words = line.split("$")[0].split()
        if words:
            devices[words[0].lower()] = {key: value for key, _, value in
                                         (word.partition("=") for word in words[1:] if "=" in word)}

    def size(name, key):
        try:
            text = devices[name][key].lower()
        except KeyError:
            raise SweepError(f"the paf block has no {key}= on {name}") from None
        scale = {"u": 1e-6, "n": 1e-9}.get(text[-1], 1.0)
        return float(text.rstrip("un")) * scale

    return paf_fit.Filter(
        arm_ohm=paf_fit.resistor_ohm(size("xrip", "l"), paf_fit.ARM_WIDTH, paf_fit.RPPD_SHEET, paf_fit.RPPD_END,
                                     paf_fit.RPPD_WIDTH_OFFSET),
        l1_nh=size("xli", "l") * 1e9,
        l3_nh=size("xlq", "l") * 1e9,
        c1_ff=paf_fit.cmim_farad(size("xci", "w")) * 1e15,
        c3_ff=paf_fit.cmim_farad(size("xcq", "w")) * 1e15,
        shunt_ohm=paf_fit.resistor_ohm(size("xrsq", "l"), paf_fit.SHUNT_WIDTH, paf_fit.RHIGH_SHEET,
                                       paf_fit.RHIGH_END, paf_fit.RHIGH_WIDTH_OFFSET),
        target_deg=rotator.Q_TARGET_DEG,
    )


# ----------------------------------------------------------------------------
# transistor sweep
# ----------------------------------------------------------------------------

def sweep(out, processes=tuple(PROCESSES), trims=SWEEP_TRIMS, reuse=False):
    out = Path(out).resolve()
    settings = paf_fit.corner_settings(out / "corners", reuse)
    userinit = settings[PROCESSES[processes[0]]].get("spice_userinit_dir")
    if not userinit:
        raise SweepError("signoff gave no spice_userinit_dir, so ngspice would run without its .spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = userinit

    designs = {design_of(Path(settings[PROCESSES[process]]["netlist"]).read_text()) for process in processes}
    if len(designs) != 1:
        raise SweepError(f"the corners' netlists hold different filters: {designs}")
    design = designs.pop()

    cases = [(code, trim, band) for code in CODES for trim in trims for band in (0, 1)]
    jobs = [(process, condition) for process in processes for condition in CONDITIONS]
    slots = threading.Semaphore(SLOTS)

    def run(job):
        process, (temperature, vdd, vdig) = job
        folder = out / "runs" / f"{process}_{temperature:g}c_{vdd:g}v"
        folder.mkdir(parents=True, exist_ok=True)
        corner = dict(settings[PROCESSES[process]], dir=str(folder))
        with slots:
            found = frontend.run_ac(corner, folder, cases, temperature=temperature, supply=(vdd, vdig))
        print(f"{process:4s} {temperature:+5.0f} C {vdd:.3f} V  done", flush=True)
        return found

    with ThreadPoolExecutor(SLOTS) as pool:
        results = list(pool.map(run, jobs))

    rows = []
    for (process, condition), found in zip(jobs, results):
        for (code, trim), entry in sorted(found.items()):
            for frequency, (error, ratio) in sorted(entry.items()):
                rows.append((process, *condition, code, trim, frequency, error, ratio))
    save_sweep(out / SWEEP_FILE, design, CODES, rows)
    return load_sweep(out / SWEEP_FILE)


# ----------------------------------------------------------------------------
# nodal model
# ----------------------------------------------------------------------------

def curve(design, process, c1_values=C1_GRID):
    r_scale, c_scale, shunt_scale = SCALES[process]
    l1, l3, c3 = design.l1_nh * 1e-9, design.l3_nh * 1e-9, design.c3_ff * 1e-15
    loads = paf_solve.node_loads(l1, l3, LOADS)
    options = {"r_scale": design.arm_ohm / paf_solve.R_BRIDGE * r_scale, "c_scale": c_scale,
               "shunt": design.shunt_ohm, "shunt_scale": shunt_scale, "conductance": CONDUCTANCE}
    errors, ratios, levels = [], [], []
    for c1 in c1_values:
        i_out, q_out = paf_solve.outputs(CHECKED, (c1, c3, l1, l3), loads, **options)
        errors.append(np.degrees(np.angle(i_out / q_out)) - 90.0)
        ratios.append(20 * np.log10(np.abs(i_out / q_out)))
        levels.append(np.minimum(np.abs(i_out), np.abs(q_out)))
    errors, ratios, levels = np.array(errors), np.array(ratios), np.array(levels)
    angle = errors[:, CHECKED.index(14e9)]
    order = np.argsort(angle)
    return Curve(angle[order], errors[order], ratios[order], levels[order])


def at_angle(model, angles, values):
    """values of the model, one column per checked frequency, at 14 GHz angles."""
    angles = np.atleast_1d(angles)
    if angles.min() < model.angle[0] or angles.max() > model.angle[-1]:
        raise ValueError(f"14 GHz angle {angles.min():+.2f}..{angles.max():+.2f} is outside the model's "
                         f"C1 range ({model.angle[0]:+.2f}..{model.angle[-1]:+.2f})")
    return np.stack([np.interp(angles, model.angle, column) for column in values.T], axis=-1)


def tilts(model, angles):
    """Errors at 10, 14 and 20 GHz less the 14 GHz one."""
    columns = [CHECKED.index(frequency) for frequency in FREQUENCIES]
    errors = at_angle(model, angles, model.errors[:, columns])
    return errors - errors[:, [1]]


# ----------------------------------------------------------------------------
# corrections
# ----------------------------------------------------------------------------

def worst_errors(sweep, process, trim):
    """{condition: errors at 10, 14, 20 GHz}, each the worst over the codes."""
    return {condition: np.array([measure.worst(sweep.figure(process, condition, code, trim, frequency)[0]
                                               for code in sweep.codes) for frequency in FREQUENCIES])
            for condition in CONDITIONS}


def nominal_figure(sweep, process, trim):
    return sweep.figure(process, NOMINAL, CODES[0], trim, 14e9)


def correction_trims(sweep, process):
    if not sweep.trims(process):
        raise SweepError(f"the sweep has no figures for {process}")
    low, high = CORRECTION_SPAN
    trims = [trim for trim in sweep.trims(process) if low <= nominal_figure(sweep, process, trim)[0] <= high]
    if len(trims) < 2:
        raise SweepError(f"{process}: {len(trims)} swept trim codes have a 14 GHz angle within "
                         f"{low:+g}..{high:+g} degree, and the corrections need two")
    return trims


def corrections(sweep, design, process, trims=None):
    """Transistor less model at the swept filter, averaged over trim codes."""
    trims = correction_trims(sweep, process) if trims is None else list(trims)
    model = curve(design, process)
    ratio_column = CHECKED.index(14e9)
    shapes, drifts, ratios, angles = [], [], [], []
    for trim in trims:
        errors = worst_errors(sweep, process, trim)
        angle, ratio = nominal_figure(sweep, process, trim)
        base = errors[NOMINAL]
        shapes.append(base - base[1] - tilts(model, angle)[0])
        drifts.append({condition: found - base for condition, found in errors.items()})
        ratios.append(ratio - at_angle(model, angle, model.ratios)[0, ratio_column])
        angles.append(angle)
    return Correction(
        shape=np.mean(shapes, axis=0),
        drift={condition: np.mean([drift[condition] for drift in drifts], axis=0) for condition in CONDITIONS},
        ratio_db=float(np.mean(ratios)),
        step=float(abs(np.mean(np.diff(angles)))),
        trims=tuple(trims),
    )


# ----------------------------------------------------------------------------
# windows
# ----------------------------------------------------------------------------

def holds(model, correction, grid=ANGLE_GRID):
    """For each 14 GHz angle of grid at 27 C: whether every condition holds."""
    shape = tilts(model, grid) + correction.shape
    ok = np.ones(len(grid), bool)
    for condition, drift in correction.drift.items():
        errors = grid[:, None] + shape + drift
        for column, frequency in enumerate(FREQUENCIES):
            error = errors[:, column]
            if frequency == 20e9:
                error = error + np.copysign(ALLOWANCE_20G, error)
            ok &= np.abs(error) <= LIMITS[frequency] - MARGIN
    return ok


def longest_run(ok):
    """(first, last) index of the longest run of True, or None."""
    best, start = None, None
    for index, value in enumerate(list(ok) + [False]):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return best


def window(model, correction, process, grid=ANGLE_GRID):
    run = longest_run(holds(model, correction, grid))
    if run is None:
        return None
    if run[0] == 0 or run[1] == len(grid) - 1:
        raise ValueError(f"{process}: the window reaches the end of the angle grid")
    low, high = grid[run[0]], grid[run[1]]
    ratio = at_angle(model, (low + high) / 2, model.ratios)[0, CHECKED.index(14e9)] + correction.ratio_db
    q_minus_angle, ratio_read = OFFSETS[process]
    return Window(float(low), float(high), float(ratio), q_minus_angle + Q_PER_DB * (ratio - ratio_read),
                  correction.step)


def guaranteed(windows):
    """The q_target interval over which every process's nearest trim code stays in its window."""
    low = max(found.q_low + found.step / 2 for found in windows.values())
    high = min(found.q_high - found.step / 2 for found in windows.values())
    return low, high


def windows_of(design, correction_by_process):
    models = {process: curve(design, process) for process in correction_by_process}
    found = {process: window(models[process], correction, process)
             for process, correction in correction_by_process.items()}
    return models, found


def width(found):
    if any(value is None for value in found.values()):
        return NO_WINDOW
    low, high = guaranteed(found)
    return high - low


# ----------------------------------------------------------------------------
# shape checks
# ----------------------------------------------------------------------------

def checks(model):
    """(worst |I/Q ratio| dB, smaller level of I and Q, errors at CHECKED) at CHECK_ANGLE."""
    errors = at_angle(model, CHECK_ANGLE, model.errors)[0]
    ratios = at_angle(model, CHECK_ANGLE, model.ratios)[0]
    levels = at_angle(model, CHECK_ANGLE, model.levels)[0]
    return float(np.max(np.abs(ratios))), float(np.min(levels)), errors


def penalty(found, start):
    total = 0.0
    for process, (ratio, level, errors) in found.items():
        start_ratio, start_level, _ = start[process]
        middle = max(abs(errors[CHECKED.index(12e9)]), abs(errors[CHECKED.index(17e9)]))
        total += RATIO_WEIGHT * max(0.0, ratio - max(RATIO_FLOOR_DB, start_ratio))
        total += LEVEL_WEIGHT * max(0.0, LEVEL_SHARE * start_level - level)
        total += MID_WEIGHT * max(0.0, middle - MID_LIMIT)
    return total


# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------

def shaped(start, x):
    return replace(start, **dict(zip(SHAPE, np.exp(x))))


def describe(design):
    return (f"L1 {design.l1_nh:.4f} nH  L3 {design.l3_nh:.4f} nH  C3 {design.c3_ff:.1f} fF  "
            f"shunt {design.shunt_ohm:.0f} ohm  (arm {design.arm_ohm:.2f} ohm, C1 fixed {design.c1_ff:.2f} fF)")


def show(design, correction_by_process, out=sys.stdout):
    models, found = windows_of(design, correction_by_process)
    for process, value in found.items():
        if value is None:
            print(f"  {process:4s}  no window", file=out)
            continue
        print(f"  {process:4s}  angle {value.angle_low:+.2f}..{value.angle_high:+.2f} "
              f"(width {value.angle_high - value.angle_low:.2f}, step {value.step:.2f})  "
              f"ratio {value.ratio_db:+.2f} dB  offset {value.offset:+.2f}  q {value.q_low:+.2f}..{value.q_high:+.2f}",
              file=out)
    for process, model in models.items():
        ratio, level, errors = checks(model)
        print(f"  {process:4s}  at {CHECK_ANGLE:+g}: ratio {ratio:.2f} dB  level {level:.3f}  "
              f"error 10/12/14/17/20 {' '.join(f'{error:+.2f}' for error in errors)}", file=out)
    if width(found) == NO_WINDOW:
        print("  guaranteed q_target: none", file=out)
    else:
        low, high = guaranteed(found)
        print(f"  guaranteed q_target {low:+.2f}..{high:+.2f} (width {high - low:+.2f})", file=out)


def fit(out, max_evaluations=MAX_EVALUATIONS):
    out = Path(out)
    swept = load_sweep(out / SWEEP_FILE)
    start = swept.design
    correction_by_process = {process: corrections(swept, start, process) for process in PROCESSES}

    print(f"swept filter: {describe(start)}")
    for process, correction in correction_by_process.items():
        drift = max(abs(value).max() for value in correction.drift.values())
        print(f"  {process:4s}  trims {','.join(map(str, correction.trims))}  shape 10/14/20 "
              f"{' '.join(f'{value:+.2f}' for value in correction.shape)}  ratio {correction.ratio_db:+.2f} dB  "
              f"worst drift {drift:.2f}  step {correction.step:.2f}")
    print("current windows")
    show(start, correction_by_process)

    start_checks = {process: checks(curve(start, process)) for process in PROCESSES}
    x0 = np.log([getattr(start, name) for name in SHAPE])

    def cost(x):
        if np.any(np.abs(x - x0) > BOUND):
            return OUT_OF_BOUNDS
        design = shaped(start, x)
        models, found = windows_of(design, correction_by_process)
        return -width(found) + penalty({process: checks(model) for process, model in models.items()}, start_checks)

    simplex = np.vstack([x0, x0 + FIRST_STEP * np.eye(len(SHAPE))])
    found = optimize.minimize(cost, x0, method="Nelder-Mead",
                              options={"maxfev": max_evaluations, "xatol": 2e-3, "fatol": 2e-3,
                                       "initial_simplex": simplex})
    best = shaped(start, found.x)
    print(f"fitted in {found.nfev} evaluations, cost {found.fun:+.3f}: {describe(best)}")
    show(best, correction_by_process)

    drawn = paf_fit.drawn(best)
    print(f"drawn: {describe(drawn)}")
    show(drawn, correction_by_process)
    print("device lines for cells/paf.sp")
    for name in ("xli", "xlq", "xcq", "xrsq"):
        print(f"  {paf_fit.device_lines(drawn)[name]}")
    return 0


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

USAGE = ("usage: python3 -m model.paf_window sweep OUT [--process NAME ...] [--trims FIRST-LAST] [--reuse]\n"
         "       python3 -m model.paf_window fit OUT [EVALUATIONS]")


def main(argv):
    if len(argv) < 2 or argv[0] not in ("sweep", "fit"):
        print(USAGE, file=sys.stderr)
        return 2
    command, out, rest = argv[0], argv[1], argv[2:]
    try:
        if command == "fit":
            return fit(out, int(rest[0]) if rest else MAX_EVALUATIONS)

        processes, trims, reuse = [], SWEEP_TRIMS, False
        while rest:
            option = rest.pop(0)
            if option == "--reuse":
                reuse = True
            elif option == "--process" and rest:
                processes.append(rest.pop(0))
            elif option == "--trims" and rest:
                first, _, last = rest.pop(0).partition("-")
                trims = range(int(first), int(last) + 1)
            else:
                print(USAGE, file=sys.stderr)
                return 2
        unknown = set(processes) - set(PROCESSES)
        if unknown:
            print(f"unknown process {', '.join(sorted(unknown))}; the processes are {', '.join(PROCESSES)}",
                  file=sys.stderr)
            return 2
        found = sweep(out, tuple(processes) or tuple(PROCESSES), trims, reuse)
        print(f"{len(found.figures)} figures in {Path(out) / SWEEP_FILE}")
        return 0
    except (ValueError, BenchError) as error:
        print(f"paf_window: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
