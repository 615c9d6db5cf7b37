# ----------------------------------------------------------------------------
# test_paf_window.py  known answers of the trim window and its sweep file
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import frontend
from model import paf_fit, paf_window

DESIGN = paf_fit.Filter(arm_ohm=50.9, l1_nh=0.249, l3_nh=1.264, c1_ff=16.5, c3_ff=664.2, shunt_ohm=1121.8,
                        target_deg=0.88)
HOT = (100.0, 2.625, 1.32)


def linear_curve(offset_10g, offset_20g):
    """Errors that follow the 14 GHz angle with fixed offsets at 10 and 20 GHz."""
    angle = np.linspace(-10.0, 10.0, 2001)
    offsets = {10e9: offset_10g, 20e9: offset_20g}
    errors = np.stack([angle + offsets.get(frequency, 0.0) for frequency in paf_window.CHECKED], axis=1)
    return paf_window.Curve(angle, errors, np.zeros_like(errors), np.ones_like(errors))


def correction(drift_10g, step=1.0):
    drift = {condition: np.zeros(3) for condition in paf_window.CONDITIONS}
    drift[HOT] = np.array([drift_10g, 0.0, 0.0])
    return paf_window.Correction(np.zeros(3), drift, 0.0, step, (7, 8))


def sweep_rows(model, picks, conditions=paf_window.CONDITIONS):
    """Rows of a sweep whose trim codes are points of the model, the same at every condition."""
    rows = []
    for trim, index in enumerate(picks):
        for temperature, vdd, vdig in conditions:
            for code in paf_window.CODES:
                for column, frequency in enumerate(paf_window.CHECKED):
                    rows.append(("tt", temperature, vdd, vdig, code, trim, frequency,
                                 float(model.errors[index, column]), float(model.ratios[index, column])))
    return rows


# ----------------------------------------------------------------------------
# window
# ----------------------------------------------------------------------------

# 10 GHz limit 3.9 with the margin, 14 GHz 1.9, 20 GHz 3.9 less the 0.3 allowance
@pytest.mark.parametrize("offset_10g, offset_20g, drift_10g, low, high", [
    (-3.0, +2.5, -0.5, -0.4, +1.1),
    (-3.0, +2.5, +0.5, -0.9, +1.1),
    (+3.0, -2.5, +0.5, -1.1, +0.4),
])
def test_window_of_linear_curves(offset_10g, offset_20g, drift_10g, low, high):
    found = paf_window.window(linear_curve(offset_10g, offset_20g), correction(drift_10g), "tt")

    assert found.angle_low == pytest.approx(low, abs=0.006)
    assert found.angle_high == pytest.approx(high, abs=0.006)
    # tt: -0.09 degree at -0.12 dB, 0.62 degree per dB
    assert found.offset == pytest.approx(-0.09 + 0.62 * 0.12, abs=1e-9)
    assert found.q_low == pytest.approx(low + found.offset, abs=0.006)


def test_no_window_when_a_condition_never_holds():
    assert paf_window.window(linear_curve(-6.0, +6.0), correction(0.0), "tt") is None


def test_longest_run_of_holding_angles():
    assert paf_window.longest_run([False, True, False, True, True, True, False, True, True]) == (3, 5)
    assert paf_window.longest_run([True, True]) == (0, 1)
    assert paf_window.longest_run([False, False]) is None


# ----------------------------------------------------------------------------
# guaranteed interval
# ----------------------------------------------------------------------------

def test_guaranteed_interval_either_order():
    wide = paf_window.Window(angle_low=-0.5, angle_high=1.7, ratio_db=0.0, offset=0.1, step=1.0)
    narrow = paf_window.Window(angle_low=0.8, angle_high=2.7, ratio_db=0.0, offset=-0.8, step=0.6)
    # q -0.4..1.8 with step 1.0, and q 0.0..1.9 with step 0.6
    for windows in ({"tt": wide, "slow": narrow}, {"tt": narrow, "slow": wide}):
        low, high = paf_window.guaranteed(windows)
        assert low == pytest.approx(0.3)
        assert high == pytest.approx(1.3)
        assert paf_window.width(windows) == pytest.approx(1.0)


def test_no_width_without_every_window():
    wide = paf_window.Window(angle_low=-0.5, angle_high=1.7, ratio_db=0.0, offset=0.1, step=1.0)
    assert paf_window.width({"tt": wide, "slow": None}) == paf_window.NO_WINDOW


# ----------------------------------------------------------------------------
# corrections
# ----------------------------------------------------------------------------

def test_corrections_vanish_on_the_model_itself(tmp_path):
    model = paf_window.curve(DESIGN, "tt", np.linspace(70e-15, 110e-15, 9))
    # trim codes rise as the angle falls
    picks = [index for index in range(len(model.angle))[::-1]
             if paf_window.CORRECTION_SPAN[0] <= model.angle[index] <= paf_window.CORRECTION_SPAN[1]]
    assert len(picks) >= 3
    paf_window.save_sweep(tmp_path / "sweep.json", DESIGN, paf_window.CODES, sweep_rows(model, picks))

    found = paf_window.corrections(paf_window.load_sweep(tmp_path / "sweep.json"), DESIGN, "tt")

    assert found.trims == tuple(range(len(picks)))
    assert found.shape == pytest.approx(np.zeros(3), abs=0.02)
    assert found.ratio_db == pytest.approx(0.0, abs=0.005)
    for drift in found.drift.values():
        assert drift == pytest.approx(np.zeros(3), abs=1e-12)
    assert found.step == pytest.approx(abs(np.mean(np.diff(model.angle[picks]))))


def test_missing_condition_fails(tmp_path):
    model = paf_window.curve(DESIGN, "tt", np.linspace(70e-15, 110e-15, 9))
    rows = sweep_rows(model, [5, 4, 3], paf_window.CONDITIONS[:-1])
    paf_window.save_sweep(tmp_path / "sweep.json", DESIGN, paf_window.CODES, rows)

    with pytest.raises(paf_window.SweepError, match="no figure for tt at 100 C 2.625 V"):
        paf_window.corrections(paf_window.load_sweep(tmp_path / "sweep.json"), DESIGN, "tt")


# ----------------------------------------------------------------------------
# sweep file and decks
# ----------------------------------------------------------------------------

def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(paf_window.SweepError, match="no sweep file"):
        paf_window.load_sweep(tmp_path / "sweep.json")


@pytest.mark.parametrize("text, message", [
    ('{"format": "paf_window sweep 1", "rows": [', "is not a sweep file"),
    ('{"rows": []}', "is not a sweep file of format"),
    ('{"format": "paf_window sweep 1", "design": {}, "codes": [0, 8], "rows": []}', "unreadable sweep"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    (tmp_path / "sweep.json").write_text(text)
    with pytest.raises(paf_window.SweepError, match=message):
        paf_window.load_sweep(tmp_path / "sweep.json")


def test_unreadable_row_fails(tmp_path):
    paf_window.save_sweep(tmp_path / "sweep.json", DESIGN, (0,), [("tt", 27.0, 2.5, 1.2, 0, 8, 14e9, 0.5, 0.1)])
    text = (tmp_path / "sweep.json").read_text().replace('"error_deg": 0.5', '"error_deg": "nan"')
    (tmp_path / "sweep.json").write_text(text)
    with pytest.raises(paf_window.SweepError, match="not finite"):
        paf_window.load_sweep(tmp_path / "sweep.json")


def test_design_read_from_a_netlist():
    lines = "\n".join(paf_fit.device_lines(DESIGN).values())
    found = paf_window.design_of(f".subckt paf inp inn ip in qp qn\n{lines}\n.ends paf\n")
    drawn = paf_fit.drawn(DESIGN)

    for name in ("arm_ohm", "l1_nh", "l3_nh", "c1_ff", "c3_ff", "shunt_ohm"):
        assert getattr(found, name) == pytest.approx(getattr(drawn, name), rel=1e-9)


def test_ac_deck_supply_override():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": "2.5", "vdig": "1.2"}
    plain = frontend.ac_deck(settings, [(0, 15, 1)], temperature=100.0)
    deck = frontend.ac_deck(settings, [(0, 15, 1)], temperature=100.0, supply=(2.375, 1.08)).splitlines()

    assert ".param vdd=2.375" not in plain
    assert deck.index(".param vdd=2.375") > deck.index(".include header.spice")
    assert ".param vdig=1.08" in deck
    assert "alter @vt0[dc] = 1.08 * 1" in deck
    assert "alter @vband[dc] = 2.375 * 1" in deck


def test_committed_filter_is_the_chosen_one():
    found = paf_window.design_of((paf_window.ROOT / "cells" / "paf.sp").read_text())
    drawn = paf_fit.drawn(paf_window.CHOSEN)

    for name in ("arm_ohm", "l1_nh", "l3_nh", "c1_ff", "c3_ff", "shunt_ohm"):
        assert getattr(found, name) == pytest.approx(getattr(drawn, name), rel=1e-9)
