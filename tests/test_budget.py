# ----------------------------------------------------------------------------
# test_budget.py  each budget mechanism against a known answer
# ----------------------------------------------------------------------------
import math

import pytest

from model import budget, weights


def test_quadrature_is_d_over_2_root2():
    for d in (1.0, 4.0):
        assert budget.quadrature(budget.EVERY, d) == pytest.approx(d / (2 * math.sqrt(2)), rel=0.03)


def test_quadrature_sign_does_not_matter():
    assert budget.quadrature(budget.EVERY, 2.0) == pytest.approx(budget.quadrature(budget.EVERY, -2.0), rel=0.02)


def test_imbalance_is_e_over_2_root2():
    error = 10 ** (0.5 / 20) - 1
    expected = math.degrees(error / (2 * math.sqrt(2)))
    assert budget.imbalance(budget.EVERY, 0.5) == pytest.approx(expected, rel=0.05)


def test_harmonic_is_h_over_root2_over_64_codes():
    assert budget.harmonic(budget.EVERY, 0.02) == pytest.approx(math.degrees(0.02 / math.sqrt(2)), rel=0.01)


def test_octant_codes_hide_nothing_of_quadrature():
    # octant codes see the full quadrature error, as do all 64
    assert budget.quadrature(budget.OCTANTS, 2.0) == pytest.approx(budget.quadrature(budget.EVERY, 2.0), rel=0.05)


def test_transconductance_vanishes_at_table_k():
    assert budget.without(budget.EVERY, k=weights.K_TT) == pytest.approx(0.0, abs=1e-9)


def test_transconductance_grows_with_k_error():
    small = budget.without(budget.EVERY, k=weights.K_TT + 0.05)
    large = budget.without(budget.EVERY, k=weights.K_TT + 0.2)
    assert 0 < small < large


def test_plain_sine_law_with_k_tt_is_several_degrees():
    # a table made for k = 0 meeting k = 1.1 (Nx = 1 at 1 mA) gives about 3 degrees
    assert budget.without(budget.EVERY, k=1.1, table_k=0.0) > 2.5


def test_rss():
    assert budget.rss([3.0, 4.0]) == pytest.approx(5.0)


def test_weights_reject_bad_code():
    with pytest.raises(ValueError):
        weights.entry(64)
    with pytest.raises(ValueError):
        weights.entry(3, k=1.5)
