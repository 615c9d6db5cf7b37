# ----------------------------------------------------------------------------
# test_paf_solve.py  checks of the quadrature filter solver
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import paf_solve  # noqa: E402


def test_ideal_values_for_10_to_20_ghz():
    c1, c3, l1, l3 = paf_solve.ideal_values(10e9, 20e9, 50.0)

    assert c1 == pytest.approx(91.3e-15, abs=0.05e-15)
    assert c3 == pytest.approx(555e-15, abs=0.5e-15)
    assert l1 == pytest.approx(0.228e-9, abs=0.0005e-9)
    assert l3 == pytest.approx(1.387e-9, abs=0.0005e-9)


def test_ideal_equiripple_error():
    values = paf_solve.ideal_values(10e9, 20e9, 50.0)
    errors = paf_solve.quadrature_error(paf_solve.band(2001), values, np.zeros(4), coil_q=np.inf)

    assert errors.max() == pytest.approx(1.69, abs=0.01)
    assert errors.min() == pytest.approx(-1.69, abs=0.01)


def test_loaded_resolve_beats_ideal_values():
    values, loads = paf_solve.resolve()
    ideal = paf_solve.ideal_values(10e9, 20e9, 50.0)
    ideal_loads = paf_solve.node_loads(ideal[2], ideal[3])

    assert paf_solve.peak_error(values, loads) < paf_solve.peak_error(ideal, ideal_loads)
    assert paf_solve.peak_error(values, loads) < 1.69


@pytest.mark.parametrize("f_low, f_high, r, message", [
    (20e9, 10e9, 50.0, "f_low < f_high"),
    (10e9, 20e9, 0.0, "must be positive"),
])
def test_bad_input_is_refused(f_low, f_high, r, message):
    with pytest.raises(ValueError, match=message):
        paf_solve.ideal_values(f_low, f_high, r)
