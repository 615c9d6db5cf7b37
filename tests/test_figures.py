# ----------------------------------------------------------------------------
# test_figures.py  bench figures from synthetic run folders
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import figures, measure, weights


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def waveform(time, frequency, phase_of, amplitude_of=lambda t: 0.2, duty_of=lambda t: 0.5):
    """A limited cosine whose phase, swing and duty follow time.

    It is high while cos(x) exceeds cos(pi duty), so the high part is
    centred on the phase; tanh keeps the edges smooth and exact in time.
    """
    x = 2 * math.pi * (frequency * time - phase_of(time) / 360.0)
    return amplitude_of(time) * np.tanh(12 * (np.cos(x) - np.cos(math.pi * duty_of(time))))


def values_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def function_folder(tmp_path, error_at, error=4.0, cpu=True):
    settings = figures.FUNCTION
    frequency, first, length = settings["frequency"], settings["first"], settings["length"]
    time = np.arange(0, first + 8 * length + 0.1e-12, 0.25e-12)

    def phase_of(t):
        window = np.clip(((t - first) // length).astype(int), 0, 7)
        return 30.0 + window * 45.0 + np.where(window == error_at, error, 0.0)

    write(tmp_path / "wave.txt", {"time": time, "vin": waveform(time, frequency, lambda t: 0.0 * t),
                                  "vout": waveform(time, frequency, phase_of),
                                  "vi": waveform(time, frequency, lambda t: 0.0 * t, lambda t: 0.03),
                                  "vq": waveform(time, frequency, lambda t: 90.0 + 0.0 * t, lambda t: 0.03)})
    if cpu:
        (tmp_path / "run.log").write_text("No. of Data Rows : 8301\nngspice CPU time: 151.20 s\n")
    return tmp_path


@pytest.mark.parametrize("error", [4.0, -4.0])
def test_function_finds_the_code_that_is_off_with_either_sign(tmp_path, error):
    found = figures.function_figures(measure.read_table(function_folder(tmp_path, 3, error) / "wave.txt"))
    # the mean error is taken out, so the code that is off keeps 7/8 of it
    assert found["error_code24_deg"] == pytest.approx(3.5 * error / 4, abs=0.2)
    assert found["error_code0_deg"] == pytest.approx(-0.5 * error / 4, abs=0.2)
    assert found["octant_err_max_deg"] == pytest.approx(3.5, abs=0.2)
    assert found["rms_err_8_deg"] == pytest.approx(math.sqrt((3.5 ** 2 + 7 * 0.5 ** 2) / 8), abs=0.1)
    assert found["quad_base_i_mvpp"] == pytest.approx(60.0, rel=0.05)


def test_function_phase_is_a_delay(tmp_path):
    found = figures.function_figures(measure.read_table(function_folder(tmp_path, None) / "wave.txt"))
    assert found["phase_code0_deg"] == pytest.approx(30.0, abs=0.2)
    assert found["phase_code8_deg"] == pytest.approx(75.0, abs=0.2)


def test_function_prints_every_figure_and_its_cpu_time(tmp_path, capsys):
    figures.function(function_folder(tmp_path, 3))
    values = values_of(capsys.readouterr().out)
    assert values["cpu_s"] == pytest.approx(151.2)
    assert {"octant_err_max_deg", "rms_err_8_deg", "window_drift_max_deg", "quad_base_q_mvpp"} <= set(values)


def test_function_without_its_cpu_time_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="run.log"):
        figures.function(function_folder(tmp_path, 3, cpu=False))


def output_table(tmp_path, swings, duties, levels):
    settings = figures.OUTPUT
    frequency, first, length = settings["frequency"], settings["first"], settings["length"]
    count = len(figures.OUTPUT_CODES)
    time = np.arange(0, first + count * length + 0.1e-12, 0.2e-12)
    window = np.clip(((time - first) // length).astype(int), 0, count - 1)
    vout = waveform(time, frequency, lambda t: 0.0 * t, lambda t: np.asarray(swings)[window] / 2,
                    lambda t: np.asarray(duties)[window])
    vin = waveform(time, frequency, lambda t: 0.0 * t)
    vlimit = waveform(time, frequency, lambda t: 0.0 * t, lambda t: np.asarray(levels)[window])
    write(tmp_path / "wave.txt", {"time": time, "vin": vin, "vout": vout, "vlimit": vlimit})
    return measure.read_table(tmp_path / "wave.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_output_worst_in_both_orders(tmp_path, order):
    swings, duties, levels = (0.30, 0.40, 0.36), (0.47, 0.52, 0.50), (0.15, 0.12, 0.14)
    found = figures.output_figures(output_table(tmp_path, swings[::order], duties[::order], levels[::order]))
    assert found["swing_mvpp"] == pytest.approx(300.0, rel=0.03)
    assert found["duty_min_pct"] == pytest.approx(47.0, abs=0.5)
    assert found["duty_max_pct"] == pytest.approx(52.0, abs=0.5)
    assert found["lim_in_peak_mv"] == pytest.approx(120.0, rel=0.02)
    code = figures.OUTPUT_CODES[1]
    assert found[f"lim_in_peak_code{code}_mv"] == pytest.approx(120.0, rel=0.02)


def test_function_fails_a_window_that_has_not_settled(tmp_path):
    folder = function_folder(tmp_path, error_at=None)
    table = measure.read_table(folder / "wave.txt")
    settings = figures.FUNCTION
    frequency, first, length = settings["frequency"], settings["first"], settings["length"]
    time = table["time"]

    # the fifth code drifts 2 degrees across its measured part
    (_, middle), _ = figures.code_spans(figures.OCTANT_CODES, **settings)[32]
    drifting = np.where((time > middle) & (time < first + 5 * length), 2.0, 0.0)
    window = np.clip(((time - first) // length).astype(int), 0, 7)
    write(folder / "wave.txt", {"time": time, "vin": table["vin"],
                                "vout": waveform(time, frequency, lambda t: 30.0 + window * 45.0 + drifting),
                                "vi": table["vi"], "vq": table["vq"]})
    with pytest.raises(measure.MeasureError, match="not settled"):
        figures.function(folder)


def test_function_fails_a_run_that_stopped_short(tmp_path):
    folder = function_folder(tmp_path, error_at=None)
    table = measure.read_table(folder / "wave.txt")
    keep = table["time"] < table["time"][-1] - 0.1e-9
    write(folder / "wave.txt", {name: values[keep] for name, values in table.items()})
    with pytest.raises(measure.MeasureError, match="stopped"):
        figures.function(folder)


def test_vce_reads_collector_and_emitter_not_base():
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "v(c1)": 1.4 + 0 * time, "v(b1)": 2.3 + 0 * time, "v(e1)": 0.2 + 0 * time,
             "v(c2)": 0.9 + 0.1 * np.sin(time * 1e10), "v(e2)": 0 * time}
    devices = [("xdut.xlim.xq1", ["c1", "b1", "e1", "0"]), ("xdut.xbuf.xq2", ["c2", "b1", "e2", "0"]),
               ("xdut.xbuf.xq3", ["c1", "b1", "0", "0"])]
    found = figures.vce_by_block(waves, devices, 0, 1e-9)
    assert found["xlim"] == pytest.approx(1.2)
    assert found["xbuf"] == pytest.approx(1.4)
    with pytest.raises(measure.MeasureError):
        figures.vce_by_block(waves, [("xdut.x.xq", ["nowhere", "b1", "e1", "0"])], 0, 1e-9)


def test_vce_saves_cover_every_collector_and_emitter():
    line = figures.vce_saves(".subckt rotator a vcc vss\nxp a b e vss npn13G2 Nx=1\nxq vcc a vss vss npn13G2 Nx=1\n.ends rotator\n")
    assert line.split() == ["save", "v(a)", "v(vcc)", "v(xdut.e)"]


def test_jitter_is_noise_over_the_last_periods_slope(tmp_path):
    frequency, amplitude, noise = 14e9, 0.3, 1.5e-3
    time = np.linspace(0, 12 / frequency, 12000)
    # the output grows for eight periods before it settles at its amplitude
    envelope = amplitude * np.minimum(1.0, 0.3 + 0.7 * time * frequency / 8)
    write(tmp_path / "slope.txt", {"time": time, "vout": envelope * np.sin(2 * math.pi * frequency * time)})
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 * 57.0)
    values = {"r_ohm": 57.0, "onoise_total": noise, "resistor_noise": resistor}
    found = figures.jitter_figures(values, measure.read_table(tmp_path / "slope.txt"), 300.15)
    slope = 2 * math.pi * frequency * amplitude
    assert found["slope_v_per_ns"] == pytest.approx(1e-9 * slope, rel=0.01)
    assert found["additive_fs"] == pytest.approx(1e15 * noise / slope, rel=0.01)
    assert found["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_jitter_reads_the_deck_log(tmp_path, monkeypatch, capsys):
    frequency = 14e9
    time = np.linspace(0, 12 / frequency, 12000)
    write(tmp_path / "slope.txt", {"time": time, "vout": 0.3 * np.sin(2 * math.pi * frequency * time)})
    (tmp_path / "run.log").write_text("r_ohm = 57\nnoise2.onoise_total = 1.5e-3\nresistor_noise = 1e-9\n"
                                      "ngspice CPU time: 12.00 s\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures.jitter(tmp_path)
    values = values_of(capsys.readouterr().out)
    assert values["output_noise_uv"] == pytest.approx(1500.0)
    assert values["cpu_s"] == pytest.approx(12.0)


def test_function_without_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.function(tmp_path)


def test_logged_needs_every_name(tmp_path):
    (tmp_path / "run.log").write_text("r_ohm = 5.7e+01\nnoise2.onoise_total = 1e-3\n")
    assert figures.logged(tmp_path, ["r_ohm", "onoise_total"]) == {"r_ohm": 57.0, "onoise_total": 1e-3}
    with pytest.raises(measure.MeasureError):
        figures.logged(tmp_path, ["r_ohm", "resistor_noise"])


# netlist walking for Vce
NETLIST = """
.subckt pair a b c vss
xq1 c a e vss npn13G2 Nx=2
xq2 c b e vss npn13G2 Nx=2
xr e vss vss rsil w=1u l=2u
.ends pair
.subckt top p n out vss
xp p n out vss pair
xn out vss vss vss npn13G2 Nx=1
.ends top
"""


def test_device_nodes_are_flat_names():
    cells = measure.subcircuits(NETLIST)
    found = dict(measure.device_nodes(cells, "top", "xdut", ["inp", "inn", "out", "0"], "npn13g2"))
    assert found["xdut.xp.xq1"] == ["out", "inp", "xdut.xp.e", "0"]
    assert found["xdut.xn"] == ["out", "0", "0", "0"]
    assert len(found) == 3


def test_device_nodes_wrong_port_count():
    with pytest.raises(measure.MeasureError):
        measure.device_nodes(measure.subcircuits(NETLIST), "top", "xdut", ["a"], "npn13g2")


def test_read_raw(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    data = np.array([0.0, 1.0, 1e-12, 2.0, 2e-12, 3.0], dtype="<f8").tobytes()
    (tmp_path / "w.raw").write_bytes(header.encode() + data)
    waves = measure.read_raw(tmp_path / "w.raw")
    assert list(waves["v(a)"]) == [1.0, 2.0, 3.0]
    (tmp_path / "short.raw").write_bytes(header.encode() + data[:16])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "short.raw")


def test_octant_codes():
    assert figures.OCTANT_CODES == [0, 8, 16, 24, 32, 40, 48, 56]
    assert math.isclose(weights.STEP_DEG, 5.625)


def test_vce_saves_name_a_drawn_cell_as_its_extraction_does():
    netlist = (".subckt rotator a vcc vss\nxcore a vcc vss core\n.ends rotator\n"
               ".subckt core a vcc vss\nxh a vcc vss half\n.ends core\n"
               ".subckt half a vcc vss\nxq vcc a e vss npn13G2 Nx=1\n.ends half\n")
    assert figures.vce_saves(netlist) == "save v(vcc) v(xdut.xcore.xh.e)"
    assert figures.vce_saves(netlist, ["core"]) == "save v(vcc) v(xdut.xcore.xh.e) v(xdut.xcore.xh_e)"
    with pytest.raises(measure.MeasureError):
        figures.vce_saves(netlist, ["nothere"])


def test_drawn_cells_read_the_layout_key(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\n\n[[cell]]\nname = "other"\n')
    assert figures.drawn_cells(config) == ["core"]


def test_vce_saves_need_both_markers(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.control\nrun\n.endc\n")
    with pytest.raises(measure.MeasureError):
        figures.write_vce_saves(deck)
    deck.write_text(f"* deck\n.control\n{figures.SAVES_BEGIN}\n* note\nsave v(old)\n{figures.SAVES_END}\nrun\n.endc\n")
    figures.write_vce_saves(deck)
    text = deck.read_text()
    assert "v(old)" not in text and "v(xdut.xclkbuf.colp)" in text
    assert text.index(figures.SAVES_BEGIN) < text.index("save v(") < text.index(figures.SAVES_END)


# ----------------------------------------------------------------------------
# missing and garbled files
# ----------------------------------------------------------------------------

GARBLED = {
    "no file": None,
    "empty": "",
    "header only": "time vin vout vi vq\n",
    "a word for a number": "time vin vout vi vq\n0 1 2 3 4\n1e-12 1 2 x 4\n",
    "a short row": "time vin vout vi vq\n0 1 2 3 4\n1e-12 1 2 3\n",
    "not finite": "time vin vout vi vq\n0 1 2 3 4\n1e-12 1 nan 3 4\n",
}


@pytest.mark.parametrize("bench", ["function", "output"])
@pytest.mark.parametrize("case", list(GARBLED))
def test_a_missing_or_garbled_wave_file_fails(tmp_path, bench, case):
    if GARBLED[case] is not None:
        (tmp_path / "wave.txt").write_text(GARBLED[case])
    (tmp_path / "run.log").write_text("ngspice CPU time: 1.00 s\n")
    with pytest.raises(measure.MeasureError):
        getattr(figures, bench)(tmp_path)


def test_a_wave_file_without_a_column_fails(tmp_path):
    folder = function_folder(tmp_path, None)
    table = measure.read_table(folder / "wave.txt")
    del table["vq"]
    write(folder / "wave.txt", table)
    with pytest.raises(measure.MeasureError, match="no column vq"):
        figures.function(folder)


@pytest.mark.parametrize("log", ["", "r_ohm = 57\nnoise2.onoise_total = 1e-3\n",
                                 "r_ohm = 57\nnoise2.onoise_total = 1e-3\nresistor_noise = garbled\n"])
def test_jitter_with_a_missing_value_fails(tmp_path, log, monkeypatch):
    frequency = 14e9
    time = np.linspace(0, 12 / frequency, 1200)
    write(tmp_path / "slope.txt", {"time": time, "vout": 0.3 * np.sin(2 * math.pi * frequency * time)})
    (tmp_path / "run.log").write_text(log + "ngspice CPU time: 1.00 s\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(measure.MeasureError):
        figures.jitter(tmp_path)


def test_main_exits_1_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["function"]) == 1
    assert "figures failed" in capsys.readouterr().err
    assert figures.main(["nobench"]) == 2
