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
    ideal = paf_solve.ideal_values(10e9, 20e9, 50.0)
    values, score = paf_solve.resolve(corners=("tt",))

    assert score <= paf_solve.cost(ideal, paf_solve.Q_SHUNT, ("tt",)) + 1e-9
    assert score < 1.0


def test_shunt_across_q_lowers_q_only():
    values = paf_solve.ideal_values(10e9, 20e9, 50.0)
    loads = paf_solve.node_loads(values[2], values[3])
    plain = paf_solve.outputs(14e9, values, loads)
    shunted = paf_solve.outputs(14e9, values, loads, shunt=860.0)

    assert abs(shunted[0][0]) == pytest.approx(abs(plain[0][0]))
    assert abs(shunted[1][0]) < abs(plain[1][0])


def test_loads_are_read_from_printed_figures(tmp_path):
    lines = []
    for node, total in zip(paf_solve.NODES, (67.3, 126.9, 73.5, 66.1)):
        coil = {"ip": 1.2, "qp": 7.4}.get(node, 0.0)
        lines += [f"c_{node}_total_ff = {total}", f"c_{node}_coil_ff = {coil}", f"r_{node}_shunt_kohm = 1.11"]
    path = tmp_path / "filterload.txt"
    path.write_text("\n".join(lines) + "\n")

    c, g = paf_solve.read_loads(path)

    assert c[0] == pytest.approx(66.1e-15)
    assert c[2] == pytest.approx(66.1e-15)
    assert g[1] == pytest.approx(1 / 1110.0)


@pytest.mark.parametrize("f_low, f_high, r, message", [
    (20e9, 10e9, 50.0, "f_low < f_high"),
    (10e9, 20e9, 0.0, "must be positive"),
])
def test_bad_input_is_refused(f_low, f_high, r, message):
    with pytest.raises(ValueError, match=message):
        paf_solve.ideal_values(f_low, f_high, r)
