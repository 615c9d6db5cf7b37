# ----------------------------------------------------------------------------
# test_stability.py  the stability bench's sweeps and figure
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import stability
from model import measure


def sweep(path, resistance):
    frequency = np.logspace(6, 11, 101)
    reactance = (frequency - 4e10) / 1e9
    rows = np.column_stack([frequency, resistance + 0 * frequency, reactance])
    path.write_text("frequency zre zim\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("first, second", [(12.0, -3.0), (-3.0, 12.0)])
def test_least_resistance_in_both_orders(tmp_path, first, second):
    sweep(tmp_path / "a.txt", first)
    sweep(tmp_path / "b.txt", second)
    least, by_sweep = stability.least_resistance(tmp_path, ["a.txt", "b.txt"])
    assert least == pytest.approx(-3.0)
    assert by_sweep == {"a.txt": pytest.approx(first), "b.txt": pytest.approx(second)}


def test_a_missing_sweep_fails(tmp_path):
    sweep(tmp_path / "a.txt", 5.0)
    with pytest.raises(measure.MeasureError, match="missing"):
        stability.least_resistance(tmp_path, ["a.txt", "b.txt"])


def test_no_reactance_zero_fails(tmp_path):
    frequency = np.logspace(6, 11, 11)
    rows = np.column_stack([frequency, 0 * frequency + 5, 0 * frequency + 1])
    (tmp_path / "a.txt").write_text("frequency zre zim\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError):
        stability.least_resistance(tmp_path, ["a.txt"])


def test_every_state_node_and_mode_is_expected():
    files = stability.expected_files()
    assert len(files) == len(stability.STATES) * (2 * len(stability.PAIRS) + len(stability.BIAS))
    bands = {band for band, _, _ in stability.STATES}
    codes = {code for _, code, _ in stability.STATES}
    trims = {trim for _, _, trim in stability.STATES}
    assert bands == {0, 1} and codes == {0, 8} and trims == {0, 15}


def test_deck_starts_each_sweep_from_its_state():
    text = stability.deck("header.spice", "cells.spice", 1.2)
    assert text.count("\nac ") == len(stability.expected_files())
    assert "alter @vband[dc] = 1.2" in text and "alter @vband[dc] = 0" in text
    assert "alter @vt3[dc] = 1.2" in text
