#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# paf_solve.py  quadrature filter pole placement and loaded re-solve
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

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
BASE_LOAD   = 30e-15     # modulator and dummy bases, assumed
WIRE_LOAD   = 8e-15      # filter to modulator wire
ARM_END     = 4e-15      # rsil end and arm midpoint, from paf.sp
TRIM_LOAD   = 60.8e-15   # trim bank on in at code 8, from paf.sp
NODE_BUDGET = 60e-15
LIMIT_MID   = 2.0        # deg at 14 GHz
LIMIT_EDGE  = 4.0        # deg at 10 and 20 GHz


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


def node_voltage(freq, z_series, r, c_load):
    """Output node fed from inp through z_series and from inn through r."""
    y_series = 1 / z_series
    y_r = 1 / r
    y_load = 1j * TWO_PI * freq * c_load
    return (0.5 * y_series - 0.5 * y_r) / (y_series + y_r + y_load)


def node_loads(l1, l3, extra=0.0):
    """Capacitance to vss on ip, in, qp, qn."""
    common = BASE_LOAD + WIRE_LOAD + ARM_END + extra
    return np.array([
        common + COIL_END * l1,
        common + TRIM_LOAD,
        common + COIL_END * l3,
        common,
    ])


def outputs(freq, values, loads, r_scale=1.0, c_scale=1.0, coil_q=COIL_Q):
    """I = v(ip) - v(in), Q = v(qp) - v(qn) for 1 V across inp, inn."""
    c1, c3, l1, l3 = values
    r = R_BRIDGE * r_scale
    s = 1j * TWO_PI * freq
    v_ip = node_voltage(freq, coil_impedance(freq, l1, coil_q), r, loads[0])
    v_in = node_voltage(freq, 1 / (s * c1 * c_scale), r, loads[1])
    v_qp = node_voltage(freq, coil_impedance(freq, l3, coil_q), r, loads[2])
    v_qn = node_voltage(freq, 1 / (s * c3 * c_scale), r, loads[3])
    return v_ip - v_in, v_qp - v_qn


def quadrature_error(freq, values, loads, **scales):
    """Phase of I over Q less 90 deg; I leads Q."""
    i_out, q_out = outputs(freq, values, loads, **scales)
    return np.degrees(np.angle(i_out / q_out)) - 90.0


# ----------------------------------------------------------------------------
# Loaded re-solve
# ----------------------------------------------------------------------------
def band(points=201):
    return np.linspace(F_LOW, F_HIGH, points)


def peak_error(values, loads, **options):
    return np.max(np.abs(quadrature_error(band(), values, loads, **options)))


def nelder_mead(cost, start, steps, iterations=400):
    """Plain simplex search, fixed iteration count."""
    simplex = [np.array(start, float)]
    for index, step in enumerate(steps):
        point = np.array(start, float)
        point[index] += step
        simplex.append(point)
    scores = [cost(p) for p in simplex]

    for _ in range(iterations):
        order = np.argsort(scores)
        simplex = [simplex[k] for k in order]
        scores = [scores[k] for k in order]
        centroid = np.mean(simplex[:-1], axis=0)
        worst = simplex[-1]

        reflected = centroid + (centroid - worst)
        score_r = cost(reflected)
        if score_r < scores[0]:
            expanded = centroid + 2 * (centroid - worst)
            score_e = cost(expanded)
            simplex[-1], scores[-1] = (expanded, score_e) if score_e < score_r else (reflected, score_r)
        elif score_r < scores[-2]:
            simplex[-1], scores[-1] = reflected, score_r
        else:
            contracted = centroid + 0.5 * (worst - centroid)
            score_c = cost(contracted)
            if score_c < scores[-1]:
                simplex[-1], scores[-1] = contracted, score_c
            else:
                best = simplex[0]
                simplex = [best + 0.5 * (p - best) for p in simplex]
                scores = [cost(p) for p in simplex]

    best = int(np.argmin(scores))
    return simplex[best], scores[best]


def resolve(extra_load=0.0):
    """Re-place both poles with the load; every bridge keeps L = R^2 C."""
    ideal = ideal_values(F_LOW, F_HIGH, R_BRIDGE)

    def values_of(x):
        c1, c3 = np.exp(x)
        return c1, c3, R_BRIDGE**2 * c1, R_BRIDGE**2 * c3

    # Coil end capacitance follows L, so the loads are rebuilt at every step.
    def cost(x):
        values = values_of(x)
        return peak_error(values, node_loads(values[2], values[3], extra_load))

    start = np.log(ideal[:2])
    best, _ = nelder_mead(cost, start, [0.05, 0.05])
    values = values_of(best)
    return values, node_loads(values[2], values[3], extra_load)


# ----------------------------------------------------------------------------
# Trim target
# ----------------------------------------------------------------------------
def trim_slopes(values, loads, delta=1e-15):
    """Error change at 10, 14, 20 GHz per farad added to C1 (the trim bank)."""
    points = np.array([F_LOW, F_MID, F_HIGH])
    c1, c3, l1, l3 = values
    base = quadrature_error(points, values, loads)
    moved = quadrature_error(points, (c1 + delta, c3, l1, l3), loads)
    return (moved - base) / delta


def q_target(values, loads, steps=4001):
    """14 GHz error that puts mid and edge errors at equal fractions of their limits."""
    points = np.array([F_LOW, F_MID, F_HIGH])
    errors = quadrature_error(points, values, loads)
    slopes = trim_slopes(values, loads)
    limits = np.array([LIMIT_EDGE, LIMIT_MID, LIMIT_EDGE])

    shifts = np.linspace(-100e-15, 100e-15, steps)
    fractions = np.abs(errors[None, :] + shifts[:, None] * slopes[None, :]) / limits
    best = int(np.argmin(fractions.max(axis=1)))
    trimmed = errors + shifts[best] * slopes
    return trimmed[1], trimmed, fractions[best].max()


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def print_values(title, values):
    c1, c3, l1, l3 = values
    print(f"{title:<10} C1 {c1 * 1e15:7.1f} fF   C3 {c3 * 1e15:7.1f} fF   "
          f"L1 {l1 * 1e9:6.3f} nH   L3 {l3 * 1e9:6.3f} nH")


def print_errors(title, values, loads, **scales):
    points = np.array([F_LOW, F_MID, F_HIGH])
    errors = quadrature_error(points, values, loads, **scales)
    peak = np.max(np.abs(quadrature_error(band(), values, loads, **scales)))
    print(f"{title:<26} {errors[0]:+6.2f} {errors[1]:+6.2f} {errors[2]:+6.2f}   peak {peak:5.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quadrature filter pole placement and loaded re-solve.")
    parser.add_argument("--extra-load", type=float, default=0.0,
                        help="added capacitance on every output node, fF")
    args = parser.parse_args(argv)

    extra = args.extra_load * 1e-15
    ideal = ideal_values(F_LOW, F_HIGH, R_BRIDGE)
    ideal_ripple = peak_error(ideal, np.zeros(4), coil_q=np.inf)
    values, loads = resolve(extra)

    print_values("ideal", ideal)
    print(f"ideal equiripple error +-{ideal_ripple:.2f} deg")
    print_values("loaded", values)
    print("node loads (fF)  ip {:5.1f}  in {:5.1f}  qp {:5.1f}  qn {:5.1f}".format(*(loads * 1e15)))
    for name, load in zip(("ip", "in", "qp", "qn"), loads):
        if load > NODE_BUDGET:
            print(f"  {name} is over the {NODE_BUDGET * 1e15:.0f} fF node budget")
    print()

    print(f"{'error (deg)':<26} {'10G':>6} {'14G':>6} {'20G':>6}")
    print_errors("ideal, lossless coils", ideal, np.zeros(4), coil_q=np.inf)
    print_errors("ideal, lossy coils", ideal, np.zeros(4))
    print_errors("ideal, loaded", ideal, node_loads(ideal[2], ideal[3], extra))
    print_errors("re-solved, loaded", values, loads)

    # Process corners scale R and C; the coil and the bases stay.
    for name, r_scale, c_scale in (("R x1.16 C x1.1", 1.16, 1.10),
                                   ("R x0.84 C x0.9", 0.84, 0.90)):
        print_errors(f"re-solved, {name}", values, loads, r_scale=r_scale, c_scale=c_scale)
    print()

    target, trimmed, fraction = q_target(values, loads)
    slopes = trim_slopes(values, loads) * 1e-15
    print("trim slope (deg/fF on C1)  {:+.3f} {:+.3f} {:+.3f}".format(*slopes))
    print(f"q_target {target:+.2f} deg   trimmed {trimmed[0]:+.2f} {trimmed[1]:+.2f} "
          f"{trimmed[2]:+.2f}   {fraction:.2f} of limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
