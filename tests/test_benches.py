# ----------------------------------------------------------------------------
# test_benches.py  deck pieces that the command benches write
# ----------------------------------------------------------------------------
import pytest

from benches import filterload, rotator
from model import weights


def test_clock_starts_at_crossing_and_repeats():
    text = rotator.clock(1 / 14e9, 25e-12, +1)
    assert text.startswith("pwl(0.00000e+00 {vdd} ") and text.endswith(") r=0")
    assert "{vdd+0.4}" in text.split()[3]
    assert "{vdd-0.4}" in rotator.clock(1 / 14e9, 25e-12, -1).split()[3]


def test_pin_levels_follow_the_table():
    levels = rotator.pin_levels(0)
    assert [levels[f"ci{n}"] for n in range(9)] == [1] * 9
    assert [levels[f"cq{n}"] for n in range(9)] == [0] * 9
    assert rotator.pin_levels(32)["si"] == 1 and rotator.pin_levels(32)["sq"] == 0
    assert rotator.pin_levels(48)["sq"] == 1


@pytest.mark.parametrize("units", [0, 1, 2, 3, 4, 17, 30, 31])
def test_cells_add_up(units):
    bits = weights.cells(units)
    assert sum(4 * bit for bit in bits[:7]) + 2 * bits[7] + bits[8] == units
    assert bits[:7] == sorted(bits[:7], reverse=True)


def test_cells_reject_out_of_range():
    with pytest.raises(ValueError):
        weights.cells(32)


def test_filterload_pins():
    levels = filterload.pins(1, 31)
    assert levels["si"] == 1 and levels["sq"] == 0
    assert sum(levels[f"wq{n}"] for n in range(7)) == 3


def test_decoder_word_layout():
    # code 0: I +31, Q 0
    assert weights.word(0) == 0b00_111111111_000000000
    sign_i, sign_q, units_i, units_q = weights.entry(40)
    assert (sign_i, sign_q) == (1, 1) and units_i == units_q


def test_ngspice_run_fails_on_an_error_line(tmp_path):
    from benches import ngspice
    (tmp_path / "bad.sp").write_text("* bad deck\nr1 a 0 1k\nq1 a b c nosuchmodel\n.op\n.end\n")
    with pytest.raises(ngspice.BenchError):
        ngspice.run(tmp_path, "bad.sp", "bad.log")


def test_ngspice_run_returns_the_log(tmp_path):
    from benches import ngspice
    (tmp_path / "good.sp").write_text("* good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in ngspice.run(tmp_path, "good.sp", "good.log")
