# ----------------------------------------------------------------------------
# test_benches.py  deck pieces that the command benches write
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import filterload, rotator
from model import measure, weights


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
    assert (down, up) == (pytest.approx(low), pytest.approx(high))


@pytest.mark.parametrize("low, high", [(7.5, 6.2), (-7.5, -6.2), (-6.2, 7.5)])
def test_trim_range_fails_when_the_excursions_do_not_oppose(low, high):
    # a trim MSB whose shifter outputs are swapped gives same-sign excursions
    with pytest.raises(measure.MeasureError, match="wrong way"):
        rotator.trim_excursions(low, 0.0, high)


def test_code_windows_settle_then_measure_two_halves():
    spans, stop = rotator.schedule([0, 16, 32, 48], 14e9, {"first": 1.0e-9, "settle": 0.3e-9, "half_periods": 2})
    period = 1 / 14e9
    assert spans[0][0] == 0.0
    assert spans[1][0] == pytest.approx(1.0e-9 + 4 * period)
    assert spans[2][0] - spans[1][0] == pytest.approx(0.3e-9 + 4 * period)
    for (switch, (first, second)), (following, _) in zip(spans, spans[1:] + [(stop, None)]):
        assert second[1] == pytest.approx(following) and first[1] == second[0]
        assert (second[1] - second[0]) == pytest.approx(2 * period)
        assert first[0] - switch >= 0.3e-9 - 1e-15
    short, end = rotator.schedule([0, 8], 10e9, {"first": 0.5e-9, "settle": 0.3e-9, "half_periods": 1})
    assert end == pytest.approx(0.5e-9 + 0.2e-9 + 0.3e-9 + 0.2e-9)


def test_word_sources_step_true_and_complement_together():
    lines = {line.split()[0]: line for line in rotator.word_sources([0, 16], [0.0, 1e-9])}
    assert lines["vci0"].endswith("pwl(0n {vdig} 1.005n {vdig} 1.035n 0)")
    assert lines["vci0b"].endswith("pwl(0n 0 1.005n 0 1.035n {vdig})")
    assert lines["vsi"].endswith("dc 0") and lines["vsib"].endswith("dc {vdig}")
    assert len(lines) == 40


def test_word_steps_miss_the_clock_breakpoints():
    # every switch time is a whole number of clock periods; the ramp must not start there
    period = 1 / 14e9
    lines = rotator.word_sources([0, 16, 32], [0.0, 9 * period, 17 * period])
    starts = [float(word[:-1]) * 1e-9 for word in lines[2].split("pwl(")[1].rstrip(")").split()[2::4]]
    assert starts and all(abs(start / period - round(start / period)) * period > 1e-12 for start in starts)


def test_deck_steps_every_code_in_one_transient():
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": "2.375", "vdig": "1.08"}
    text = rotator.deck(settings, 14e9, [0, 16], 8, nominal=True)
    assert text.count(".tran ") == 1 and "alter" not in text
    assert ".temp 27" in text and ".param vdig=1.2" in text
    assert "wrdata wave.txt vin vout vi vq" in text


def test_output_deck_sources_are_the_generators(tmp_path):
    deck = tmp_path / "output.sp"
    deck.write_text(rotator.OUTPUT_DECK.read_text())
    rotator.write_word_sources(deck, rotator.OUTPUT_CODES, rotator.OUTPUT_SWITCHES)
    assert deck.read_text() == rotator.OUTPUT_DECK.read_text()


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


# ----------------------------------------------------------------------------
# rotator figures from known waveforms
# ----------------------------------------------------------------------------

def rotator_table(codes, frequency, window, output_deg, angle_deg, third=0.0):
    """Waves of one rotator run: the output delayed by output_deg[code] and Q
    lagging I by 90 + angle_deg[code], each filter node with a third harmonic."""
    spans, stop = rotator.schedule(codes, frequency, window)
    time = np.linspace(0, stop, int(round(stop / 0.25e-12)) + 1)
    index = np.searchsorted([switch for switch, _ in spans], time, side="right") - 1
    output = np.asarray([output_deg[code] for code in codes])[index]
    angle = np.asarray([angle_deg[code] for code in codes])[index]
    x = 2 * math.pi * frequency * time

    def node(delay, harmonic_rad):
        theta = x - np.radians(delay)
        return 0.03 * (np.cos(theta) + third * np.cos(3 * theta + harmonic_rad))

    # The filter passes the third harmonic at another phase than three times the
    # fundamental's, so it moves the crossings of I and Q by different amounts.
    return {"time": time, "vin": np.tanh(8 * np.cos(x)), "vout": np.tanh(8 * np.cos(x - np.radians(output))),
            "vi": node(10.0, 1.0), "vq": node(100.0 + angle, -0.6)}


def test_rotator_output_phase_is_a_delay():
    codes = [0, 16]
    table = rotator_table(codes, 14e9, rotator.OUTPUT_WINDOW, {0: 40.0, 16: 130.0}, {0: 0.0, 16: 0.0})
    results, drift = rotator.analyse(table, 14e9, codes, rotator.OUTPUT_WINDOW, "toy")
    assert results[0][0] == pytest.approx(40.0, abs=0.1)
    assert results[16][0] == pytest.approx(130.0, abs=0.1)
    assert drift < 0.05


@pytest.mark.parametrize("window", [rotator.OUTPUT_WINDOW, rotator.FILTER_WINDOW])
def test_rotator_reads_the_filter_nodes_by_their_fundamentals(window):
    codes = [0, 8, 16]
    angles = {0: 1.5, 8: -2.5, 16: 0.5}
    table = rotator_table(codes, 14e9, window, {0: 0.0, 8: 45.0, 16: 90.0}, angles, third=0.08)
    results, _ = rotator.analyse(table, 14e9, codes, window, "toy")
    for code in codes:
        assert results[code][1] == pytest.approx(angles[code], abs=0.05)
    assert (results[0][0] is None) == (window is rotator.FILTER_WINDOW)


def test_rotator_fails_a_filter_angle_that_has_not_settled():
    codes = [0, 8]
    spans, stop = rotator.schedule(codes, 10e9, rotator.FILTER_WINDOW)
    table = rotator_table(codes, 10e9, rotator.FILTER_WINDOW, {0: 0.0, 8: 45.0}, {0: 0.0, 8: 0.0})
    (_, (_, second)) = spans[1]
    late = table["time"] > second[0]
    table["vq"] = np.where(late, 0.03 * np.cos(2 * math.pi * 10e9 * table["time"] - np.radians(101.0)), table["vq"])
    with pytest.raises(measure.MeasureError, match="not settled"):
        rotator.analyse(table, 10e9, codes, rotator.FILTER_WINDOW, "toy")


@pytest.mark.parametrize("step, fails", [(0.01, False), (-0.01, False), (0.05, True), (-0.05, True)])
def test_rotator_trim_window_holds_its_halves_to_the_trim_limit(step, fails):
    codes = [16]
    spans, _ = rotator.schedule(codes, 14e9, rotator.TRIM_WINDOW)
    table = rotator_table(codes, 14e9, rotator.TRIM_WINDOW, {16: 90.0}, {16: 0.0})
    (_, (_, second)) = spans[0]
    late = table["time"] >= second[0]
    shifted = np.tanh(8 * np.cos(2 * math.pi * 14e9 * table["time"] - np.radians(90.0 + step)))
    table["vout"] = np.where(late, shifted, table["vout"])
    # the toy waves' own sampling reads up to 0.007 degree of drift
    results, drift = rotator.analyse(table, 14e9, codes, rotator.TRIM_WINDOW, "toy")
    assert drift == pytest.approx(abs(step), abs=0.01)
    if fails:
        with pytest.raises(measure.MeasureError, match="code 16 has not settled"):
            rotator.analyse(table, 14e9, codes, rotator.TRIM_WINDOW, "toy", rotator.TRIM_SETTLED_DEG)
    else:
        results, _ = rotator.analyse(table, 14e9, codes, rotator.TRIM_WINDOW, "toy", rotator.TRIM_SETTLED_DEG)
        assert results[16][0] == pytest.approx(90.0 + step / 2, abs=0.02)


@pytest.mark.parametrize("unsettled, extended", [(0, 0), (2, 2), (3, None)])
def test_rotator_runs_an_unsettled_trim_window_again_longer(tmp_path, monkeypatch, unsettled, extended):
    """Each run that has not settled is repeated with a longer first window, at most TRIM_EXTENSIONS times."""
    firsts = []
    monkeypatch.setattr(rotator, "run_ngspice", lambda folder, deck, log: "")
    monkeypatch.setattr(measure, "read_table", lambda path: {})

    def analyse(table, frequency, codes, window, what, settled):
        firsts.append(window["first"])
        if len(firsts) <= unsettled:
            raise measure.NotSettled(f"{what}: code 0 has not settled")
        return {0: (12.0, 0.5)}, 0.01

    monkeypatch.setattr(rotator, "analyse", analyse)
    monkeypatch.setattr(rotator, "deck", lambda *args: "* toy\n")
    runner = rotator.Runner({"dir": str(tmp_path)})
    held = {"window": rotator.TRIM_WINDOW, "settled": rotator.TRIM_SETTLED_DEG,
            "extensions": rotator.TRIM_EXTENSIONS}
    if extended is None:
        with pytest.raises(measure.NotSettled):
            runner.run(14e9, [0], 8, **held)
        return
    assert runner.run(14e9, [0], 8, **held) == {0: (12.0, 0.5)}
    assert runner.extended == extended
    assert firsts == [rotator.TRIM_WINDOW["first"] + n * rotator.TRIM_EXTEND for n in range(extended + 1)]
    assert rotator.TRIM_WINDOW["first"] == 1.0e-9


def test_deck_integrates_with_the_given_largest_step():
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": "2.5", "vdig": "1.2"}
    for step, written in ((rotator.OCTANT_STEP, "1p"), (rotator.TRIM_STEP, "0.5p")):
        lines = rotator.deck(settings, 14e9, [0, 16], 8, nominal=True, step=step).splitlines()
        transients = [n for n, line in enumerate(lines) if line.startswith(".tran ")]
        assert len(transients) == 1 and lines[transients[0]].split()[-1] == written
        assert lines[transients[0] - 1] == ".options method=trap"


def test_rotator_trim_runs_take_the_finer_step(monkeypatch, capsys):
    # q at a trim code is 0.2 + (7 - trim) degree; code 0's angle follows the trim
    calls = []

    def run(self, frequency, codes, trim, nominal=False, temperature=None, window=rotator.OUTPUT_WINDOW,
            settled=measure.SETTLED_DEG, extensions=0, step=rotator.OCTANT_STEP):
        calls.append((window, step))
        self.count += 1
        self.drift[settled] = 0.0
        q = 0.2 + (7 - trim)
        phase = {0: 0.0, 16: 90.0 + q, 32: 180.0, 48: 270.0 + q}
        return {code: (phase.get(code, code * weights.STEP_DEG), 8.0 - trim if code == 0 else 0.0) for code in codes}

    for name, value in {"header": "h", "netlist": "n", "dir": "d", "vdd": "2.5", "temp": "27", "vdig": "1.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(rotator.Runner, "run", run)
    assert rotator.main() == 0
    assert "trim_code = 7" in capsys.readouterr().out
    trims = {step for window, step in calls if window is rotator.TRIM_WINDOW}
    others = {step for window, step in calls if window is not rotator.TRIM_WINDOW}
    assert trims == {0.5e-12} and others == {1e-12}


def test_rotator_fails_a_run_that_stopped_short():
    codes = [0, 8]
    table = rotator_table(codes, 14e9, rotator.OUTPUT_WINDOW, {0: 0.0, 8: 45.0}, {0: 0.0, 8: 0.0})
    keep = table["time"] < table["time"][-1] - 0.05e-9
    with pytest.raises(measure.MeasureError, match="stopped"):
        rotator.analyse({name: values[keep] for name, values in table.items()}, 14e9, codes,
                        rotator.OUTPUT_WINDOW, "toy")


@pytest.mark.parametrize("angles", [(1.2, -2.4, 0.3), (-2.4, 1.2, 0.3), (0.3, 2.4, -1.2), (2.4, 0.3, -1.2)])
def test_quadrature_worst_keeps_sign_in_any_order(angles, capsys):
    results = {code: (None, angle) for code, angle in zip([0, 8, 16], angles)}
    rotator.octant_figures(results, 20e9, "")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    worst = max(angles, key=abs)
    assert float(printed["quad_err_20g_signed_deg"]) == pytest.approx(worst)
    assert float(printed["quad_err_20g_deg"]) == pytest.approx(2.4)
    assert "rms_err_8_20g_deg" not in printed


def test_octant_figures_rms_from_the_output_phases(capsys):
    results = {code: (code * weights.STEP_DEG + (3.0 if code == 8 else 0.0), 0.0) for code in [0, 8, 16, 24]}
    errors = rotator.octant_figures(results, 14e9, "")
    assert errors[8] == pytest.approx(2.25) and errors[0] == pytest.approx(-0.75)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["rms_err_8_14g_deg"]) == pytest.approx(math.sqrt((2.25 ** 2 + 3 * 0.75 ** 2) / 4), rel=1e-5)
