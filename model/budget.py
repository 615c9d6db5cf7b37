# ----------------------------------------------------------------------------
# budget.py  phase error budget of the rotator
# ----------------------------------------------------------------------------
"""RMS phase error over codes, split by mechanism.

Each term is computed from its mechanism on the vector sum of the two
paths, over the eight octant codes at 14 GHz and over all 64 codes, and the
terms add in RSS. The inputs are design allocations; the block benches and
the model replace them with simulated figures.
"""

import cmath
import math
import sys

import numpy as np

from model import weights

OCTANTS = list(range(0, weights.CODES, weights.CODES // 8))
EVERY = list(range(weights.CODES))

# ----------------------------------------------------------------------------
# allocations
# ----------------------------------------------------------------------------
QUAD_14G_DEG      = 2.0     # quadrature error after trim, 14 GHz
QUAD_EDGE_DEG     = 4.0     # quadrature error after trim, 10 and 20 GHz
IMBALANCE_DB      = 0.3     # I/Q amplitude imbalance
K_CORNERS         = {"tt": 0.30, "slow_cold": 0.43, "fast_hot": 0.20}  # first-cut vmcore, block bench
H3_14G            = 0.012   # third harmonic at the summing node, 14 GHz
H3_10G            = 0.035   # third harmonic at the summing node, 10 GHz
UNIT_SIGMA        = 0.03    # DAC unit current, relative, one sigma
PATH_GAIN_SIGMA   = 0.008   # Gilbert cell gain, relative, one sigma
SIGN_ASYMMETRY    = 0.035   # path gain change when its sign flips (layout)
MISMATCH_SAMPLES  = 200
SEED              = 1


# ----------------------------------------------------------------------------
# vector sum
# ----------------------------------------------------------------------------

def output_phase_deg(code, k=weights.K_TT, table_k=weights.K_TT, quad_deg=0.0, q_gain=1.0,
                     unit_i=None, unit_q=None, sign_gain=0.0):
    """Delay phase of the summed fundamental for one code.

    The I path is cos(w t), the Q path cos(w t - 90 deg - quad_deg); a sinusoid
    cos(w t - phi) has the phasor exp(-j phi).
    """
    sign_i, sign_q, units_i, units_q = weights.entry(code, table_k)
    current_i = units_i if unit_i is None else sum(unit_i[:units_i])
    current_q = units_q if unit_q is None else sum(unit_q[:units_q])
    gain_i = weights.gain(current_i, k) * (-1 if sign_i else 1) * (1 + sign_gain * (1 if sign_i else -1) / 2)
    gain_q = weights.gain(current_q, k) * (-1 if sign_q else 1) * (1 + sign_gain * (1 if sign_q else -1) / 2) * q_gain
    phasor = gain_i + gain_q * cmath.exp(-1j * math.radians(90.0 + quad_deg))
    return math.degrees(-cmath.phase(phasor)) % 360.0


def rms_error_deg(codes, **effect):
    """RMS over codes of the error from the ideal step, common delay removed."""
    errors = [(output_phase_deg(code, **effect) - code * weights.STEP_DEG + 180.0) % 360.0 - 180.0 for code in codes]
    errors = np.array(errors) - np.mean(errors)
    return float(math.sqrt(np.mean(errors ** 2)))


def without(codes, **effect):
    """The part of the error that the effect adds to the table's own."""
    return math.sqrt(max(rms_error_deg(codes, **effect) ** 2 - rms_error_deg(codes) ** 2, 0.0))


# ----------------------------------------------------------------------------
# mechanisms
# ----------------------------------------------------------------------------

def quadrature(codes, degrees):
    return without(codes, quad_deg=degrees)


def imbalance(codes, decibels):
    return without(codes, q_gain=10 ** (decibels / 20))


def quantisation(codes):
    return rms_error_deg(codes)


def transconductance(codes):
    """Worst corner: the table is made for k at tt and meets another k."""
    return max(without(codes, k=k) for k in K_CORNERS.values())


def harmonic(codes, h3):
    """Crossing shift from a third harmonic at the summing node.

    With both paths carrying h3, the harmonic turns against the fundamental
    as the code turns (sin(4 theta + psi)); the worst psi is taken.
    """
    worst = 0.0
    for psi in np.radians(np.arange(0.0, 180.0, 5.0)):
        errors = [h3 * math.sin(4 * math.radians(code * weights.STEP_DEG) + psi) for code in codes]
        errors = np.array(errors) - np.mean(errors)
        worst = max(worst, math.degrees(math.sqrt(np.mean(errors ** 2))))
    return worst


def mismatch(codes):
    """Mean over fixed-seed samples of unit and path-gain mismatch."""
    generator = np.random.default_rng(SEED)
    results = []
    for _ in range(MISMATCH_SAMPLES):
        unit_i = generator.normal(1.0, UNIT_SIGMA, weights.UNITS) * generator.normal(1.0, PATH_GAIN_SIGMA)
        unit_q = generator.normal(1.0, UNIT_SIGMA, weights.UNITS) * generator.normal(1.0, PATH_GAIN_SIGMA)
        results.append(without(codes, unit_i=unit_i, unit_q=unit_q) ** 2)
    return math.sqrt(np.mean(results))


def sign_asymmetry(codes):
    return without(codes, sign_gain=SIGN_ASYMMETRY)


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------

def rows():
    return [
        ("quadrature error after trim",      quadrature(OCTANTS, QUAD_14G_DEG),      quadrature(EVERY, QUAD_EDGE_DEG)),
        ("I/Q amplitude imbalance",          imbalance(OCTANTS, IMBALANCE_DB),       imbalance(EVERY, IMBALANCE_DB)),
        ("weight quantisation, chosen table", quantisation(OCTANTS),                  quantisation(EVERY)),
        ("transconductance law over corners", transconductance(OCTANTS),             transconductance(EVERY)),
        ("harmonics",                        harmonic(OCTANTS, H3_14G),              harmonic(EVERY, H3_10G)),
        ("DAC and Gilbert mismatch",         mismatch(OCTANTS),                      mismatch(EVERY)),
        ("sign asymmetry",                   sign_asymmetry(OCTANTS),                sign_asymmetry(EVERY)),
    ]


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def main():
    table = rows()
    width = max(len(name) for name, _, _ in table) + 2
    print(f"{'contributor':<{width}}{'8 codes, 14 GHz':>18}{'64 codes, worst':>18}")
    for name, octants, every in table:
        print(f"{name:<{width}}{octants:>18.2f}{every:>18.2f}")
    print(f"{'RSS':<{width}}{rss(row[1] for row in table):>18.2f}{rss(row[2] for row in table):>18.2f}")
    print(f"{'limit':<{width}}{2.5:>18.2f}{3.5:>18.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
