# ----------------------------------------------------------------------------
# test_paf_fit.py  known answers of the filter fit's pure functions
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from model import paf_fit

ROOT = Path(__file__).resolve().parents[1]

# the case file opens with a title line, which the block itself has not
BLOCK = (ROOT / "tests" / "cases" / "paf_first_cut.sp").read_text().split("\n", 1)[1]


def corner(errors=(-2.0, 1.0, 3.0), held=1.0, down=10.0, up=-6.3, ratio=0.6, margin=0.4):
    return {
        "errors": dict(zip((10e9, 14e9, 20e9), errors)),
        "held": held,
        "down": down,
        "up": up,
        "ratio_db": ratio,
        "margin": margin,
    }


# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------

def test_device_lines_of_the_start():
    lines = paf_fit.device_lines(paf_fit.START)

    assert lines["xrip"] == "xrip ip inn vss rppd w=10u l=1.69u"
    assert lines["xrqn"] == "xrqn qn inn vss rppd w=10u l=1.69u"
    assert lines["xli"] == "xli inp ip vss inductor l=0.260n"
    assert lines["xlq"] == "xlq inp qp vss inductor l=1.489n"
    assert lines["xci"] == "xci in inp cap_cmim w=3.26u l=3.26u"
    assert lines["xcq"] == "xcq qn inp cap_cmim w=19.75u l=19.75u"
    assert lines["xrsq"] == "xrsq qp qn vss rhigh w=2u l=1.16u"


def test_kit_values_known():
    # the drawn filter's C1 and C3, and 55.57 ohm read from a wcs operating point
    assert paf_fit.cmim_farad(3.21e-6) == pytest.approx(15.97e-15, abs=0.01e-15)
    assert paf_fit.cmim_farad(19.86e-6) == pytest.approx(594.8e-15, abs=0.1e-15)
    wcs = paf_fit.resistor_ohm(1.7e-6, 10e-6, 286.0, paf_fit.RPPD_END, paf_fit.RPPD_WIDTH_OFFSET)
    assert wcs == pytest.approx(55.57, abs=0.02)


def test_geometry_round_trip():
    drawn = paf_fit.drawn(paf_fit.START)

    assert drawn.arm_ohm == pytest.approx(50.90, abs=0.01)
    assert drawn.c1_ff == pytest.approx(16.46, abs=0.01)
    assert drawn.c3_ff == pytest.approx(588.25, abs=0.01)
    assert drawn.shunt_ohm == pytest.approx(paf_fit.START.shunt_ohm, abs=6.0)
    assert drawn.target_deg == paf_fit.START.target_deg


def test_short_arm_refused():
    with pytest.raises(ValueError):
        paf_fit.resistor_length(5.0, 10e-6, paf_fit.RPPD_SHEET, paf_fit.RPPD_END, paf_fit.RPPD_WIDTH_OFFSET)


# ----------------------------------------------------------------------------
# netlist text
# ----------------------------------------------------------------------------

def test_substitute_replaces_arms_and_drops_halves():
    text = paf_fit.substitute(BLOCK, paf_fit.START)
    names = [line.split()[0] for line in text.splitlines()]

    assert names == [".subckt", "xli", "xci", "xrip", "xrin", "xlq", "xcq", "xrqp", "xrqn", "xrsq", "xrfp",
                     "xcwip", ".ends"]
    assert "xrip ip inn vss rppd w=10u l=1.69u" in text
    assert "xrfp vpaf inp vss rppd w=2u l=3.5u" in text


def test_substitute_keeps_the_rest_of_the_netlist():
    netlist = "* cells\n.subckt other a b\nr1 a b 1\n.ends other\n" + BLOCK + ".subckt last a\n.ends last\n"
    text = paf_fit.with_filter(netlist, paf_fit.START)

    assert text.startswith("* cells\n.subckt other a b\nr1 a b 1\n.ends other\n.subckt paf ")
    assert text.endswith(".ends paf\n.subckt last a\n.ends last\n")
    assert "rsil" not in text


def test_substitute_needs_every_device():
    with pytest.raises(ValueError):
        paf_fit.substitute(BLOCK.replace("xrsq", "xrother"), paf_fit.START)


# ----------------------------------------------------------------------------
# trim choice and objective
# ----------------------------------------------------------------------------

def test_nearest_trim_ties_to_lower_code():
    assert paf_fit.nearest_trim({9: 1.4, 10: 0.4, 11: -0.6}, 0.9) == 9
    assert paf_fit.nearest_trim({9: 1.5, 10: 0.5, 11: -0.5}, 0.6) == 10


def test_excursions_from_the_middle_code():
    angles = {0: 10.0, 8: 0.5, 15: -6.2}
    assert paf_fit.excursions(angles) == (9.5, -6.7)


def test_rows_known_answer():
    found = paf_fit.rows(corner())

    # 20 GHz carries the whole circuit's 0.3 degree
    assert found == pytest.approx({"quad_10g": 0.5, "quad_14g": 0.5, "quad_20g": 0.825, "held": 0.5, "range": 0.5})


def test_range_row_is_zero_at_the_plan_and_one_at_the_limit():
    assert paf_fit.rows(corner(up=-6.6))["range"] == pytest.approx(0.0)
    assert paf_fit.rows(corner(up=-7.5))["range"] == 0.0
    assert paf_fit.rows(corner(up=-6.0))["range"] == pytest.approx(1.0)
    assert paf_fit.rows(corner(down=-1.0, up=-6.6))["range"] == pytest.approx(11.0)


def test_objective_known_answer():
    # worst 0.825, mean square 0.336125, ratio 2 of the plan's 0.3 dB
    assert paf_fit.objective({"tt": corner()}) == pytest.approx(0.825 + 0.1 * 0.336125 + 0.02 * 2.0)


def test_objective_takes_the_worst_corner():
    found = {"tt": corner(), "slow_cold": corner(errors=(-4.4, 1.0, 3.0), ratio=0.9)}
    fractions = [0.5, 0.5, 0.825, 0.5, 0.5, 1.1, 0.5, 0.825, 0.5, 0.5]
    expected = 1.1 + 0.1 * sum(x * x for x in fractions) / len(fractions) + 0.02 * 3.0
    assert paf_fit.objective(found) == pytest.approx(expected)


def test_objective_charges_a_close_trim_choice():
    close = paf_fit.objective({"tt": corner(margin=0.075)})
    assert close - paf_fit.objective({"tt": corner()}) == pytest.approx(0.1 * 0.75)


def test_choice_margin():
    q = {9: 1.4, 10: 0.4, 11: -0.6}
    assert paf_fit.choice_margin(q, 10, 0.65) == pytest.approx(0.25)
    assert paf_fit.choice_margin(q, 10, 0.4) == pytest.approx(0.5)
    assert paf_fit.choice_margin({10: 0.4}, 10, 0.65) == float("inf")
