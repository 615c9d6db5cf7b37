# ----------------------------------------------------------------------------
# measure.py  phase, duty, swing and impedance from simulated waveforms
# ----------------------------------------------------------------------------
"""Measurements taken from ngspice output.

Phase is that of the fundamental, from the mean of the rising and the
falling crossings, so a duty-cycle error does not move it. A signal
cos(w t - phi) has phase phi: a larger phase is a longer delay.
"""

import cmath
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


class NotSettled(MeasureError):
    """A code window whose halves still disagree by more than their limit."""


# ----------------------------------------------------------------------------
# input
# ----------------------------------------------------------------------------

SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")
SPICE_SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15, "a": 1e-18}


def spice_value(text):
    """A SPICE number with its scale suffix (2.5f, 1meg, 3e-15); ValueError if unreadable."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Leading lines that begin with # are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    # a committed test case names its generator on leading lines of its own
    while lines and lines[0][0].startswith("#"):
        lines.pop(0)
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def window(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of one length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if start < time[0] - 1e-18 or stop > time[-1] + 1e-18 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def crossings(time, value, level=0.0):
    """Times of rising and falling crossings of a level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    below = value < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    fraction = value[index] / (value[index] - value[index + 1])
    moments = time[index] + fraction * (time[index + 1] - time[index])
    rising = below[index]
    return moments[rising], moments[~rising]


def phase_deg(time, value, frequency, start, stop):
    """Phase of the fundamental in degrees, in [0, 360)."""
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    time, value = window(time, value, start, stop)
    rising, falling = crossings(time, value)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError(f"fewer than two rising and two falling crossings between {start:.4g} and {stop:.4g} s")
    estimates = np.concatenate([360.0 * frequency * rising + 90.0, 360.0 * frequency * falling - 90.0])
    return circular_mean_deg(estimates)


def fundamental_phase_deg(time, value, frequency, start, stop, points=4000):
    """Phase of the fundamental in degrees, in [0, 360), by a DFT over whole periods.

    A signal's harmonics move its crossings but not this phase, so it is the
    one to use on a linear network's nodes. The window is cut to a whole
    number of periods from its start and resampled uniformly.
    """
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    periods = int(math.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds no whole period")
    stop = start + periods / frequency
    time, value = window(time, value, start, stop)
    grid = np.linspace(start, stop, points, endpoint=False)
    sampled = np.interp(grid, time, value)
    component = np.sum(sampled * np.exp(-2j * math.pi * frequency * grid))
    if abs(component) < 1e-12 * max(1.0, float(np.max(np.abs(sampled)))) * points:
        raise MeasureError(f"no component at {frequency:.4g} Hz between {start:.4g} and {stop:.4g} s")
    return math.degrees(-cmath.phase(component)) % 360.0


def phase_drift_deg(time, value, reference, frequency, first, second):
    """Change of value's fundamental phase against reference from one span to the next.

    first and second are (start, stop) spans; a settled window gives zero.
    """
    def relative(span):
        return (fundamental_phase_deg(time, value, frequency, *span)
                - fundamental_phase_deg(time, reference, frequency, *span))

    return wrap_deg(relative(second) - relative(first))


SETTLED_DEG = 0.5


def settled_drift_deg(time, value, reference, frequency, first, second, what, limit=SETTLED_DEG):
    """phase_drift_deg of a code window, which must stay within limit degrees.

    what names the window in the error.
    """
    drift = phase_drift_deg(time, value, reference, frequency, first, second)
    if abs(drift) > limit:
        raise NotSettled(f"{what} has not settled ({drift:+.3f} deg between the halves of its window, against {limit:g})")
    return drift


def reached(time, stop, tolerance=1e-12):
    """Fail when a transient ended before its planned stop."""
    time = np.asarray(time, float)
    if time.size == 0 or time[-1] < stop - tolerance:
        end = time[-1] if time.size else float("nan")
        raise MeasureError(f"the transient stopped at {end:.4g} s, short of its planned {stop:.4g} s")


def circular_mean_deg(angles):
    angles = np.radians(np.asarray(angles, float))
    mean = math.degrees(math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))))
    return mean % 360.0


def wrap_deg(angle):
    """An angle folded into [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def duty_pct(time, value, start, stop):
    """High time over period, averaged over the whole cycles in the window."""
    time, value = window(time, value, start, stop)
    rising, falling = crossings(time, value)
    highs = [falling[falling > edge][0] - edge for edge in rising[:-1] if np.any(falling > edge)]
    periods = np.diff(rising)
    if len(periods) < 1 or len(highs) < 1:
        raise MeasureError(f"no whole cycle between {start:.4g} and {stop:.4g} s")
    return 100.0 * np.mean(highs[:len(periods)]) / np.mean(periods)


def swing_pp(time, value, start, stop):
    """Peak-to-peak over each whole cycle, averaged; cycles run rising edge to rising edge."""
    time, value = window(time, value, start, stop)
    rising, _ = crossings(time, value)
    if len(rising) < 2:
        raise MeasureError(f"no whole cycle between {start:.4g} and {stop:.4g} s")
    swings = []
    for first, last in zip(rising[:-1], rising[1:]):
        cycle = value[(time >= first) & (time <= last)]
        swings.append(cycle.max() - cycle.min())
    return float(np.mean(swings))


# ----------------------------------------------------------------------------
# rotation
# ----------------------------------------------------------------------------

def code_errors_deg(phases, step_deg):
    """Error of each code's phase from its ideal step, less the mean error.

    phases maps code to output phase (degrees); the common delay is taken out.
    """
    if len(phases) < 2:
        raise MeasureError("need the phases of at least two codes")
    codes = sorted(phases)
    first = codes[0]
    raw = {code: wrap_deg(phases[code] - phases[first] - (code - first) * step_deg) for code in codes}
    offset = float(np.mean(list(raw.values())))
    return {code: wrap_deg(raw[code] - offset) for code in codes}


def rms(values):
    values = np.asarray(list(values), float)
    if values.size == 0:
        raise MeasureError("nothing to take the RMS of")
    return float(math.sqrt(np.mean(values ** 2)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def quadrature_deg(p0, p16, p32, p48):
    """Quadrature figure q from the four cardinal codes' output phases.

    Each quarter step is taken in [0, 360); q is zero for equal steps of 90.
    """
    steps = [(b - a) % 360.0 for a, b in ((p0, p16), (p16, p32), (p32, p48), (p48, p0 + 360.0))]
    return (steps[0] - steps[1] + steps[2] - steps[3]) / 4.0


def iq_angle_error_deg(phase_i, phase_q):
    """Q's lag behind I, less 90 degrees."""
    return wrap_deg(phase_q - phase_i - 90.0)


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------

def reactance_zeros(frequency, impedance):
    """(frequency, resistance) wherever the reactance changes sign, by interpolation."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.shape != impedance.shape or frequency.size < 2:
        raise MeasureError("frequency and impedance must be of one length, two points at least")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must increase")
    reactance, resistance = impedance.imag, impedance.real
    found = []
    for n in np.nonzero(np.signbit(reactance[:-1]) != np.signbit(reactance[1:]))[0]:
        fraction = reactance[n] / (reactance[n] - reactance[n + 1])
        found.append((frequency[n] + fraction * (frequency[n + 1] - frequency[n]),
                      resistance[n] + fraction * (resistance[n + 1] - resistance[n])))
    return found


# ----------------------------------------------------------------------------
# production trim
# ----------------------------------------------------------------------------

def trim_search(evaluate, target, codes=16, rising=True, budget=5, slope=None):
    """The trim code whose q is nearest target, ties to the lower code.

    The search starts at the middle code and steps by the slope, the given
    one at first and then the measured one, until two neighbouring codes
    bracket target; a bracket wider than that is bisected. q must be
    monotonic in the code, rising or falling as given, over every code seen.
    Returns the code and {code: q} of every evaluation.
    """
    direction = 1 if rising else -1
    slope = direction * 1.0 if slope is None else slope
    if slope * direction <= 0:
        raise MeasureError(f"a starting slope of {slope:+.3g} per code opposes the trim's direction")
    seen = {}

    def q(code):
        if len(seen) >= budget:
            raise MeasureError(f"trim search needed more than {budget} evaluations (saw {sorted(seen)})")
        value = float(evaluate(code))
        if not math.isfinite(value):
            raise MeasureError(f"q at trim code {code} is not finite")
        seen[code] = value
        ordered = sorted(seen)
        for lower, upper in zip(ordered, ordered[1:]):
            if (seen[upper] - seen[lower]) * direction <= 0:
                raise MeasureError(f"q is not monotonic in the trim code: {seen[lower]:+.3f} deg at code {lower}, "
                                   f"{seen[upper]:+.3f} deg at code {upper}")
        return value

    code = codes // 2
    while True:
        q(code)
        before = [known for known in seen if (seen[known] - target) * direction < 0]
        past = [known for known in seen if (seen[known] - target) * direction >= 0]
        low = max(before) if before else None
        high = min(past) if past else None
        if high == 0:
            return 0, dict(sorted(seen.items()))
        if low == codes - 1:
            return low, dict(sorted(seen.items()))
        if low is not None and high is not None:
            if high - low == 1:
                best = min((low, high), key=lambda known: (abs(seen[known] - target), known))
                return best, dict(sorted(seen.items()))
            code = (low + high) // 2
            continue

        # not yet bracketed: step by the slope, measured once two codes are known
        nearest = sorted(seen, key=lambda known: abs(seen[known] - target))[:2]
        if len(nearest) == 2:
            slope = (seen[nearest[0]] - seen[nearest[1]]) / (nearest[0] - nearest[1])
        start = nearest[0]
        # one code past the predicted crossing, so that the next code brackets it
        distance = (target - seen[start]) / slope
        step = int(math.copysign(math.floor(abs(distance)) + 1, distance))
        lowest = 0 if low is None else low + 1
        highest = codes - 1 if high is None else high - 1
        code = min(max(start + step, lowest), highest)


# ----------------------------------------------------------------------------
# raw files and netlists
# ----------------------------------------------------------------------------

def read_raw(path):
    """Real vectors of an ngspice binary raw file: {name in lower case: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points:")))
        start = header.index("Variables:") + 1
        flags = next(line for line in header if line.startswith("Flags:"))
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: garbled header") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data is not read here")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if body.size < count * points:
        raise MeasureError(f"{path}: {body.size} values for {count} vectors of {points} points")
    body = body[:count * points].reshape(points, count)
    return {name: body[:, n] for n, name in enumerate(names)}


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell)])} of the .subckt blocks in a netlist."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            found[current][1].append((head, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def device_nodes(cells, top, instance, nodes, device):
    """Flat node names of every instance of a device below one instance of top.

    Returns [(path, nodes)], with ngspice's names: a port takes its parent's
    node, an inner node is path.node.
    """
    if top not in cells:
        raise MeasureError(f"no .subckt {top} in the netlist")
    found = []
    ports, children = cells[top]
    if len(ports) != len(nodes):
        raise MeasureError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))
    for child, child_nodes, cell in children:
        flat = [mapping.get(node, node if node in ("0", "gnd") else f"{instance}.{node}") for node in child_nodes]
        if cell == device:
            found.append((f"{instance}.{child}", flat))
        elif cell in cells:
            found += device_nodes(cells, cell, f"{instance}.{child}", flat, device)
    return found
