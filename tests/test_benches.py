# ----------------------------------------------------------------------------
# test_benches.py  deck pieces that the command benches write
# ----------------------------------------------------------------------------
import pytest

from benches import filterload, rotator
from model import weights


def test_clock_starts_at_crossing_and_repeats():
    text = rotator.clock(1 / 14e9, 25e-12, +1)
    assert text.startswith("pwl(0.00000e+00 {vdd} ") and text.endswith(") r=0")
    assert "{vdd+0.2}" in text.split()[3]
    assert "{vdd-0.2}" in rotator.clock(1 / 14e9, 25e-12, -1).split()[3]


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


def test_held_error_sees_the_cold_and_the_hot_run():
    own = {0: (10.0, 0.5), 8: (55.0, -0.8)}
    for cold, hot in (({0: (0, 2.4)}, {0: (0, 0.1)}), ({0: (0, 0.1)}, {0: (0, -2.4)})):
        assert rotator.held_error(own, cold, hot) == pytest.approx(2.4)
    assert rotator.held_error(own, {0: (0, 0.1)}, {0: (0, 0.2)}) == pytest.approx(0.8)


@pytest.mark.parametrize("low, high", [(7.5, -6.2), (6.2, -7.5)])
def test_trim_range_is_the_smaller_excursion(low, high):
    down, up, step, reach = rotator.trim_excursions(low, 0.0, high)
    assert reach == pytest.approx(6.2)
    assert step == pytest.approx(13.7 / 15)
    assert sorted([down, up]) == [pytest.approx(6.2), pytest.approx(7.5)]


def test_window_ends_in_two_halves_of_whole_periods():
    stop = rotator.window_length(14e9)
    first, second = rotator.measured(14e9, stop)
    assert second[1] == stop and first[1] == second[0]
    assert first[0] == pytest.approx(rotator.SETTLE)
    assert (second[1] - second[0]) * 14e9 == pytest.approx(rotator.HALF_PERIODS)


def test_deck_runs_each_code_from_its_own_levels():
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": "2.375", "vdig": "1.08"}
    text = rotator.deck(settings, 14e9, [0, 16], 8, nominal=True)
    assert text.count("\ntran ") == 2
    assert "alter @vci0[dc] = 1.2" in text and "alter @vcq0[dc] = 1.2" in text
    assert ".temp 27" in text and "wrdata code16.txt" in text


def test_environment_names_what_is_missing(monkeypatch):
    from benches import ngspice
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ngspice.environment("dir") == {"dir": "/tmp/run"}
    with pytest.raises(ngspice.BenchError, match="SIGNOFF_HEADER"):
        ngspice.environment("dir", "header")


def test_bench_main_exits_1_with_a_message(capsys):
    from benches import ngspice

    def broken():
        raise ngspice.BenchError("no run")

    with pytest.raises(SystemExit) as stop:
        ngspice.bench_main("toy", broken)
    assert stop.value.code == 1
    assert "toy bench failed: no run" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_filter_load_span_is_the_largest(order):
    by_node = {"ip": [50e-15, 50.2e-15, 50.1e-15][::order], "in": [52e-15, 52.9e-15, 52.5e-15][::order]}
    means, spans = filterload.node_spans(by_node)
    assert spans["ip"] == pytest.approx(0.2e-15) and spans["in"] == pytest.approx(0.9e-15)
    assert max(spans.values()) == pytest.approx(0.9e-15)
    assert means["in"] == pytest.approx(52.466667e-15)


def test_filter_load_fails_on_a_missing_node():
    from benches.ngspice import BenchError
    with pytest.raises(BenchError):
        filterload.node_spans({"ip": [50e-15], "in": []})
    with pytest.raises(BenchError):
        filterload.node_spans({"ip": [float("nan")]})


def test_filter_wire_counts_estimates_and_extracted_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt paf a b ip in qp qn\n"
        "xcw ip vss cparasitic c=8f\n"
        "l1 a qp inductor l=1n\n"
        ".ends paf\n"
        ".subckt vmcore ip in qp qn vss\n"
        "c1 ip vss 5f\n"
        "c2 in ip 0.5f\n"
        "c3 qn outp 2e-15\n"
        ".ends vmcore\n")
    parts = filterload.netlist_parts(netlist)
    assert parts["ip"]["vmcore"] == pytest.approx(5.5e-15)
    assert parts["in"]["vmcore"] == pytest.approx(0.5e-15)
    assert parts["qn"]["vmcore"] == pytest.approx(2e-15)
    assert parts["qp"]["vmcore"] == 0.0
    assert parts["ip"]["paf"] == pytest.approx(8e-15)
    assert parts["qp"]["coil"] > 0.0 and parts["ip"]["coil"] == 0.0
