# ----------------------------------------------------------------------------
# test_loopgain.py  loop gain and phase margin of the loop-gain bench
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from benches import loopgain
from benches.ngspice import BenchError, run as run_ngspice
from model import measure

TOY = """\
.subckt bias in vss
eamp out vss inp vss -10
rout out in 1k
cfb  in vss 1n
rlink in inp 1k
rin  inp vss 10k
.ends bias
"""


def toy_gain(frequency):
    """Return ratio of the toy's amplifier: A times the passive path back to its input."""
    s = 2j * math.pi * np.asarray(frequency, float)
    z_back = 1 / (s * 1e-9 + 1 / 11e3)
    return 10 * z_back / (1e3 + z_back) * 10 / 11


def test_loop_gain_of_a_known_network():
    # A = 10, Zx = 1, Zy = 2 gives T = A Zy / (Zx + Zy)
    a, zx, zy = 10.0, 1.0, 2.0
    denominator = zy * (1 + a) + zx
    vy = 1 + -(a * zy + zx) / denominator
    i_probe = -zx / denominator
    assert loopgain.loop_gain([vy], [i_probe])[0] == pytest.approx(a * zy / (zx + zy))


def test_loop_gain_through_ngspice(tmp_path):
    text, net = loopgain.split_terminal(TOY, "bias", "rlink", 1)
    assert net == "in"
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "deck.sp").write_text("\n".join([
        "* toy loop", ".include cells.spice", "xbias node 0 bias", ".control",
        "set wr_singlescale", "set wr_vecnames", *loopgain.injections("xbias", [""], "dec 10 1k 1g"),
        ".endc", ".end", ""]))
    run_ngspice(tmp_path, "deck.sp", "deck.log")
    frequency, gain = loopgain.read_loop(tmp_path, "toy")
    expected = toy_gain(frequency)
    assert np.allclose(gain, expected, rtol=1e-3)

    # T(0) = 10 * 11/12 * 10/11; one pole, so the margin is 90 plus the rest
    margin, crossing = loopgain.phase_margin(frequency, gain)
    wanted = 180 - abs(math.degrees(cmath.phase(toy_gain([crossing])[0])))
    assert margin == pytest.approx(wanted, abs=0.5)
    assert 90 < margin < 180


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    s = 2j * math.pi * frequency
    gain = 1000 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e7)))
    margin, crossing = loopgain.phase_margin(frequency, gain)
    # |T| = 1 near 7.9 MHz, where the second pole adds about 38 degrees
    assert crossing == pytest.approx(7.86e6, rel=0.02)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossing / 1e7)), abs=0.3)


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    frequency = [1.0, 2.0, 3.0, 4.0]
    poor = cmath.rect(1, math.radians(-170))
    good = cmath.rect(1, math.radians(-100))
    # down through 1 at a good phase, back up, then down at a poor one; and reversed
    for first, second in ((good, poor), (poor, good)):
        gain = [2 * first, 0.5 * first, 2 * second, 0.5 * second]
        margin, crossing = loopgain.phase_margin(frequency, gain)
        assert margin == pytest.approx(10, abs=0.1)
        assert crossing == pytest.approx(1.5 if first is poor else 3.5, rel=0.1)


def test_phase_margin_without_a_crossing_fails():
    # a probe outside the loop, or a loop that has lost its gain, never reaches 1
    with pytest.raises(measure.MeasureError, match="never reaches 1"):
        loopgain.phase_margin([1.0, 2.0], [0.5, 0.2])


def one_pole(dc, pole, frequency):
    return dc / (1 + 1j * np.asarray(frequency) / pole)


def two_pole(dc, first, second, frequency):
    frequency = np.asarray(frequency)
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_take_the_smallest_margin_in_either_order(order):
    frequency = np.logspace(3, 11, 801)
    # beta is one pole (about 90 degrees); vpaf and vsgn have a second pole near the crossing
    gains = [one_pole(100, 1e5, frequency), two_pole(100, 1e5, 1e7, frequency), two_pole(100, 1e5, 3e7, frequency)]
    loops = {name: (frequency, gain) for name, gain in zip(["beta", "vpaf", "vsgn"], gains[::order])}
    found = loopgain.loop_figures(loops, {"beta": 20.0, "vpaf": 20.0, "vsgn": 20.0})
    margins = {name: found[f"pm_{name}_deg"] for name in loops}
    assert found["pm_min_deg"] == pytest.approx(min(margins.values()))
    assert found["pm_min_deg"] < 60 and max(margins.values()) > 85
    assert found["dc_gain_beta_db"] == pytest.approx(40.0, abs=0.01)
    assert found["loops"] == 3


def test_loop_figures_fail_a_loop_below_its_dc_gain():
    frequency = np.logspace(3, 11, 801)
    loops = {"beta": (frequency, one_pole(100, 1e5, frequency)), "vpaf": (frequency, one_pole(5, 1e5, frequency))}
    with pytest.raises(measure.MeasureError, match="vpaf: DC loop gain"):
        loopgain.loop_figures(loops, {"beta": 20.0, "vpaf": 20.0})


def test_loop_figures_fail_a_loop_with_no_crossing():
    frequency = np.logspace(3, 11, 801)
    loops = {"beta": (frequency, one_pole(100, 1e5, frequency)), "vsgn": (frequency, one_pole(0.8, 1e5, frequency))}
    with pytest.raises(measure.MeasureError):
        loopgain.loop_figures(loops, {"beta": 20.0, "vsgn": -10.0})


def test_every_loop_has_a_stated_minimum():
    assert set(loopgain.DC_GAIN_MIN_DB) == set(loopgain.LOOPS)
    assert all(minimum > 0 for minimum in loopgain.DC_GAIN_MIN_DB.values())


@pytest.mark.parametrize("gain", [[2.0, 3.0], [2.0, float("nan")], [2.0, 0.0]])
def test_phase_margin_fails_on_what_it_cannot_judge(gain):
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin([1.0, 2.0], gain)


def test_split_terminal_needs_one_device():
    with pytest.raises(BenchError):
        loopgain.split_terminal(TOY, "bias", "rnone", 1)
    with pytest.raises(BenchError):
        loopgain.split_terminal(TOY, "other", "rlink", 1)
    with pytest.raises(BenchError):
        loopgain.split_terminal(TOY, "bias", "rlink", 9)


TOY_PAIR = """\
.subckt pair vss
eampp outp vss ap an -5
eampn outn vss an ap -5
routp outp inp 1k
routn outn inn 1k
cfbp  inp vss 1n
cfbn  inn vss 1n
rlinkp inp ap 1k
rlinkn inn an 1k
rinp  ap vss 10k
rinn  an vss 10k
.ends pair
"""


def test_pair_probes_sit_in_antiphase():
    assert loopgain.probe_sides("xmh") == [("xmh", "", 0)]
    assert loopgain.probe_sides(("xa", "xb")) == [("xa", "_p", 0), ("xb", "_n", 180)]
    text, sides = loopgain.split_loop(TOY_PAIR, "pair", ("rlinkp", "rlinkn"), 1)
    assert sides == ["_p", "_n"]
    assert "vprobe_n probe_y_n inn dc 0 ac 0 180" in text
    assert "rlinkp probe_y_p ap 1k" in text
    assert loopgain.half_difference("v(y{})", sides) == "(v(y_p) - v(y_n)) / 2"
    assert loopgain.half_difference("v(y{})", [""]) == "v(y)"


def pair_deck(folder, sides):
    lines = ["* toy pair", ".include cells.spice", "xpair 0 pair", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [*loopgain.injections("xpair", sides, "dec 10 1k 1g"), ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    run_ngspice(folder, "deck.sp", "deck.log")
    return loopgain.read_loop(folder, "toy pair")


def test_differential_loop_gain_through_ngspice(tmp_path):
    # Each half is the toy loop with its amplifier fed by the difference, so
    # the differential loop gain is the toy's and the common mode has none.
    text, sides = loopgain.split_loop(TOY_PAIR, "pair", ("rlinkp", "rlinkn"), 1)
    (tmp_path / "cells.spice").write_text(text)
    frequency, gain = pair_deck(tmp_path, sides)
    assert np.allclose(gain, toy_gain(frequency), rtol=1e-3)

    # one side alone reads T/2 / (1 + T/2) at DC, under 1 for any T
    half = toy_gain(frequency[:1])[0] / 2
    frequency, gain = pair_deck(tmp_path, sides[:1])
    assert gain[0] == pytest.approx(half / (1 + half), rel=1e-3)
