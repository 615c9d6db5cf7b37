#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# paf_solve.py  quadrature filter pole placement and loaded re-solve
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

TWO_PI = 2 * np.pi

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
F_LOW       = 10e9
F_HIGH      = 20e9
F_MID       = 14e9
R_BRIDGE    = 50.0
COIL_Q      = 10.0       # at COIL_Q_FREQ
COIL_Q_FREQ = 14e9
COIL_END    = 5e-6       # F per H at each end, half of 10 fF/nH
Q_SHUNT     = 860.0      # rhigh across qp and qn in paf.sp
NODE_BUDGET = 60e-15
LIMIT_MID   = 2.0        # deg at 14 GHz
LIMIT_EDGE  = 4.0        # deg at 10 and 20 GHz
RATIO_LIMIT = 0.3        # dB of I over Q
NODES       = ("ip", "in", "qp", "qn")

# Node loads with the bank at code 8, from the filterload bench: total
# capacitance (F) less the coil end, which the solver adds from L, and the
# shunt conductance (S) of the residue. Each arm is 18.4 ohm of rsil and 31.2
# ohm of rhigh; the scales carry the kit's corner spread and each film's
# TC1 at the corner's temperature (rsil +3100 ppm/K, rhigh -2300 ppm/K).
MEASURED = {
    "tt":        {"c": (66.0e-15, 126.9e-15, 66.3e-15, 66.3e-15), "g": (1.51e-6, 0.899e-3, 1.53e-6, 1.53e-6),
                  "r_scale": 1.00, "c_scale": 1.00, "shunt_scale": 1.00},
    "slow_cold": {"c": (73.1e-15, 136.5e-15, 73.4e-15, 73.4e-15), "g": (1.83e-6, 0.932e-3, 1.85e-6, 1.85e-6),
                  "r_scale": 1.23, "c_scale": 1.10, "shunt_scale": 1.39},
    "fast_hot":  {"c": (58.6e-15, 117.6e-15, 58.9e-15, 58.9e-15), "g": (1.10e-6, 0.918e-3, 1.12e-6, 1.12e-6),
                  "r_scale": 0.78, "c_scale": 0.90, "shunt_scale": 0.62},
}
PRINTED = re.compile(r"(c|r)_(ip|in|qp|qn)_(total_ff|coil_ff|shunt_kohm)\s*=\s*([-+0-9.eE]+|inf)")


# ----------------------------------------------------------------------------
# Ideal pole placement
# ----------------------------------------------------------------------------
def ideal_values(f_low, f_high, r):
    """C1, C3, L1, L3 of the unloaded equiripple second-order filter."""
    if not (0 < f_low < f_high):
        raise ValueError(f"band must satisfy 0 < f_low < f_high, got {f_low} and {f_high}")
    if r <= 0:
        raise ValueError(f"bridge resistance must be positive, got {r}")

    w_low, w_high = TWO_PI * f_low, TWO_PI * f_high
    w_mid = np.sqrt(w_low * w_high)

    # R (C3 - C1) = sqrt(2 (wl + wh) / wm^3) and R^2 C1 C3 = 1 / wm^2
    difference = np.sqrt(2 * (w_low + w_high) / w_mid**3) / r
    product = 1 / (w_mid * r) ** 2
    c1 = (-difference + np.sqrt(difference**2 + 4 * product)) / 2
    c3 = c1 + difference
    return c1, c3, r * r * c1, r * r * c3


# ----------------------------------------------------------------------------
# Loaded bridge response
# ----------------------------------------------------------------------------
def coil_impedance(freq, inductance, coil_q=COIL_Q):
    series_r = TWO_PI * COIL_Q_FREQ * inductance / coil_q
    return 1j * TWO_PI * freq * inductance + series_r


def outputs(freq, values, loads, r_scale=1.0, c_scale=1.0, coil_q=COIL_Q, shunt=None, conductance=None,
            shunt_scale=1.0):
    """I = v(ip) - v(in), Q = v(qp) - v(qn) for 1 V across inp, inn.

    loads are the four node capacitances to vss, conductance the four shunt
    conductances, shunt a resistor across qp and qn.
    """
    freq = np.atleast_1d(np.asarray(freq, float))
    c1, c3, l1, l3 = values
    conductance = np.zeros(4) if conductance is None else np.asarray(conductance, float)
    r = R_BRIDGE * r_scale
    i_out, q_out = [], []
    for f in freq:
        s = 1j * TWO_PI * f
        series = [1 / coil_impedance(f, l1, coil_q), s * c1 * c_scale,
                  1 / coil_impedance(f, l3, coil_q), s * c3 * c_scale]
        matrix = np.diag([series[k] + 1 / r + s * loads[k] + conductance[k] for k in range(4)])
        drive = np.array([0.5 * series[k] - 0.5 / r for k in range(4)])
        if shunt:
            g = 1 / (shunt * shunt_scale)
            matrix[2:, 2:] += np.array([[g, -g], [-g, g]])
        v = np.linalg.solve(matrix, drive)
        i_out.append(v[0] - v[1])
        q_out.append(v[2] - v[3])
    return np.array(i_out), np.array(q_out)


def quadrature_error(freq, values, loads, **options):
    """Phase of I over Q less 90 deg; I leads Q."""
    i_out, q_out = outputs(freq, values, loads, **options)
    return np.degrees(np.angle(i_out / q_out)) - 90.0


def ratio_db(freq, values, loads, **options):
    i_out, q_out = outputs(freq, values, loads, **options)
    return 20 * np.log10(np.abs(i_out / q_out))


def band(points=201):
    return np.linspace(F_LOW, F_HIGH, points)


def peak_error(values, loads, **options):
    return np.max(np.abs(quadrature_error(band(), values, loads, **options)))


def node_loads(l1, l3, measured=None):
    """Capacitance to vss on ip, in, qp, qn: the measured load and the coil ends."""
    measured = MEASURED["tt"]["c"] if measured is None else measured
    return np.array(measured) + COIL_END * np.array([l1, 0.0, l3, 0.0])


# ----------------------------------------------------------------------------
# Trim and loaded re-solve
# ----------------------------------------------------------------------------
POINTS = np.array([F_LOW, F_MID, F_HIGH])
LIMITS = np.array([LIMIT_EDGE, LIMIT_MID, LIMIT_EDGE])


def trimmed(values, loads, shifts=np.linspace(-80e-15, 80e-15, 161), **options):
    """Errors at 10, 14, 20 GHz after the C1 shift that minimises the worst fraction of limit."""
    c1, c3, l1, l3 = values
    best = None
    for shift in shifts:
        errors = quadrature_error(POINTS, (c1 + shift, c3, l1, l3), loads, **options)
        fraction = np.max(np.abs(errors) / LIMITS)
        if best is None or fraction < best[0]:
            best = (fraction, shift, errors)
    return best


def corner_options(corner, shunt):
    data = MEASURED[corner]
    return {"r_scale": data["r_scale"], "c_scale": data["c_scale"], "shunt": shunt,
            "shunt_scale": data["shunt_scale"], "conductance": data["g"]}


def cost(values, shunt, corners):
    """Worst trimmed fraction of limit over the corners, plus any I/Q ratio past its limit."""
    worst = 0.0
    for corner in corners:
        loads = node_loads(values[2], values[3], MEASURED[corner]["c"])
        options = corner_options(corner, shunt)
        fraction, shift, _ = trimmed(values, loads, **options)
        c1, c3, l1, l3 = values
        ratio = np.max(np.abs(ratio_db(POINTS, (c1 + shift, c3, l1, l3), loads, **options)))
        worst = max(worst, fraction + max(0.0, ratio - RATIO_LIMIT))
    return worst


def resolve(start=None, shunt=Q_SHUNT, corners=("tt", "slow_cold", "fast_hot")):
    """C3, L1, L3 and C1 re-placed with the measured loads; the trim takes up C1 at each corner."""
    start = ideal_values(F_LOW, F_HIGH, R_BRIDGE) if start is None else start

    def values_of(x):
        return tuple(np.exp(x))

    found = optimize.minimize(lambda x: cost(values_of(x), shunt, corners), np.log(start),
                              method="Nelder-Mead", options={"xatol": 1e-3, "fatol": 1e-3, "maxiter": 400})
    return values_of(found.x), found.fun


# ----------------------------------------------------------------------------
# Measured loads from a filterload run
# ----------------------------------------------------------------------------
def read_loads(path):
    """Capacitance less coil end and shunt conductance per node, from the printed figures."""
    text = Path(path).read_text()
    found = {}
    for kind, node, name, number in PRINTED.findall(text.replace(",", "\n")):
        found[(node, name)] = float(number)
    try:
        c = tuple((found[(node, "total_ff")] - found[(node, "coil_ff")]) * 1e-15 for node in NODES)
        g = tuple(1e-3 / found[(node, "shunt_kohm")] for node in NODES)
    except KeyError as missing:
        raise ValueError(f"{path}: no figure for {missing.args[0]}") from None
    return c, g


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def print_values(title, values):
    c1, c3, l1, l3 = values
    print(f"{title:<10} C1 {c1 * 1e15:7.1f} fF   C3 {c3 * 1e15:7.1f} fF   "
          f"L1 {l1 * 1e9:6.3f} nH   L3 {l3 * 1e9:6.3f} nH")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quadrature filter pole placement and loaded re-solve.")
    parser.add_argument("--loads", nargs=2, action="append", metavar=("CORNER", "FILE"), default=[],
                        help="filterload output of a corner, replacing the stored loads")
    parser.add_argument("--shunt", type=float, default=Q_SHUNT, help="resistor across qp and qn, ohm")
    args = parser.parse_args(argv)

    for corner, path in args.loads:
        if corner not in MEASURED:
            parser.error(f"unknown corner {corner}")
        MEASURED[corner]["c"], MEASURED[corner]["g"] = read_loads(path)

    ideal = ideal_values(F_LOW, F_HIGH, R_BRIDGE)
    ideal_ripple = peak_error(ideal, np.zeros(4), coil_q=np.inf)
    values, score = resolve(shunt=args.shunt)

    print_values("ideal", ideal)
    print(f"ideal equiripple error +-{ideal_ripple:.2f} deg")
    print_values("loaded", values)
    print(f"worst fraction of limit {score:.2f}")
    print()
    print(f"{'corner':<10} {'load ip/in/qp/qn (fF)':<26} {'trimmed 10G/14G/20G (deg)':<28} ratio (dB)  C1 shift")
    for corner in MEASURED:
        loads = node_loads(values[2], values[3], MEASURED[corner]["c"])
        options = corner_options(corner, args.shunt)
        fraction, shift, errors = trimmed(values, loads, **options)
        c1, c3, l1, l3 = values
        ratios = ratio_db(POINTS, (c1 + shift, c3, l1, l3), loads, **options)
        over = [name for name, load in zip(NODES, loads) if load > NODE_BUDGET]
        print(f"{corner:<10} {' '.join(f'{1e15 * c:5.1f}' for c in loads):<26} "
              f"{' '.join(f'{e:+6.2f}' for e in errors):<28} "
              f"{' '.join(f'{r:+5.2f}' for r in ratios)}  {shift * 1e15:+5.1f} fF"
              + (f"  over budget: {', '.join(over)}" if over else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
