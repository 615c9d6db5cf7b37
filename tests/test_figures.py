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


def function_folder(tmp_path, error_at):
    settings = figures.FUNCTION
    frequency, first, length = settings["frequency"], settings["first"], settings["length"]
    time = np.arange(0, first + 8 * length + 0.1e-12, 0.25e-12)

    def phase_of(t):
        window = np.clip(((t - first) // length).astype(int), 0, 7)
        return 30.0 + window * 45.0 + np.where(window == error_at, 4.0, 0.0)

    write(tmp_path / "wave.txt", {"time": time, "vin": waveform(time, frequency, lambda t: 0.0 * t),
                                  "vout": waveform(time, frequency, phase_of),
                                  "vi": waveform(time, frequency, lambda t: 0.0 * t, lambda t: 0.03),
                                  "vq": waveform(time, frequency, lambda t: 90.0 + 0.0 * t, lambda t: 0.03)})
    return tmp_path


def test_function_finds_the_code_that_is_off(tmp_path, capsys):
    figures.function(function_folder(tmp_path, error_at=3))
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["octant_err_max_deg"]) == pytest.approx(3.5, abs=0.2)
    assert float(values["error_code24_deg"]) == pytest.approx(3.5, abs=0.2)
    assert float(values["quad_base_i_mvpp"]) == pytest.approx(60.0, rel=0.05)


def output_folder(tmp_path, swings, duties):
    settings = figures.OUTPUT
    frequency, first, length = settings["frequency"], settings["first"], settings["length"]
    time = np.arange(0, first + 2 * length + 0.1e-12, 0.2e-12)
    window = np.clip(((time - first) // length).astype(int), 0, 1)
    vout = waveform(time, frequency, lambda t: 0.0 * t, lambda t: np.asarray(swings)[window] / 2,
                    lambda t: np.asarray(duties)[window])
    vin = waveform(time, frequency, lambda t: 0.0 * t)
    vlimit = waveform(time, frequency, lambda t: 0.0 * t, lambda t: np.where(window == 1, 0.12, 0.15))
    write(tmp_path / "wave.txt", {"time": time, "vin": vin, "vout": vout, "vlimit": vlimit})
    return tmp_path


@pytest.mark.parametrize("swings, duties", [((0.30, 0.40), (0.47, 0.52)), ((0.40, 0.30), (0.52, 0.47))])
def test_output_worst_in_both_orders(tmp_path, capsys, swings, duties, monkeypatch):
    monkeypatch.setattr(figures, "vce", lambda *args: None)
    figures.output(output_folder(tmp_path, swings, duties))
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["swing_mvpp"]) == pytest.approx(300.0, rel=0.03)
    assert float(values["duty_min_pct"]) == pytest.approx(47.0, abs=0.5)
    assert float(values["duty_max_pct"]) == pytest.approx(52.0, abs=0.5)
    assert float(values["lim_in_peak_mv"]) == pytest.approx(120.0, rel=0.02)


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


def test_jitter_is_noise_over_slope(tmp_path, monkeypatch):
    frequency, amplitude, noise = 14e9, 0.3, 1.5e-3
    time = np.linspace(0, 12 / frequency, 12000)
    write(tmp_path / "slope.txt", {"time": time, "vout": amplitude * np.sin(2 * math.pi * frequency * time)})
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 * 57.0)
    (tmp_path / "run.log").write_text(f"r_ohm = 57\nnoise2.onoise_total = {noise}\nresistor_noise = {resistor}\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    shown = {}
    monkeypatch.setattr(figures, "show", lambda name, value: shown.__setitem__(name, value))
    figures.jitter(tmp_path)
    slope = 2 * math.pi * frequency * amplitude
    assert shown["additive_fs"] == pytest.approx(1e15 * noise / slope, rel=0.01)
    assert shown["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-3)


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
    assert figures.vce_saves(netlist, ["core"]) == "save v(vcc) v(xdut.xcore.xh_e)"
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
