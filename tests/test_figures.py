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
    """A rounded square wave whose phase, swing and duty follow time."""
    cycle = (frequency * time - phase_of(time) / 360.0 + duty_of(time) / 2) % 1.0
    square = np.where(cycle < duty_of(time), 1.0, -1.0)
    smooth = np.convolve(np.pad(square, 5, mode="edge"), np.ones(11) / 11, mode="valid")
    return amplitude_of(time) * smooth


def function_folder(tmp_path, error_at):
    settings = figures.FUNCTION
    frequency, first, length = settings["frequency"], settings["first"], settings["length"]
    time = np.arange(0, first + 8 * length, 0.25e-12)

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
    time = np.arange(0, first + 2 * length, 0.2e-12)
    second = time >= first + length
    vout = waveform(time, frequency, lambda t: 0.0 * t, lambda t: np.where(second, swings[1], swings[0]) / 2,
                    lambda t: np.where(second, duties[1], duties[0]))
    write(tmp_path / "wave.txt", {"time": time, "vin": vout, "vout": vout})
    return tmp_path


@pytest.mark.parametrize("swings, duties", [((0.30, 0.40), (0.47, 0.52)), ((0.40, 0.30), (0.52, 0.47))])
def test_output_worst_in_both_orders(tmp_path, capsys, swings, duties, monkeypatch):
    monkeypatch.setattr(figures, "vce", lambda *args: None)
    figures.output(output_folder(tmp_path, swings, duties))
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["swing_mvpp"]) == pytest.approx(300.0, rel=0.03)
    assert float(values["duty_min_pct"]) == pytest.approx(47.0, abs=0.5)
    assert float(values["duty_max_pct"]) == pytest.approx(52.0, abs=0.5)


def impedance_file(path, resistance):
    frequency = np.linspace(1e9, 100e9, 50)
    write(path, {"frequency": frequency, "zre": resistance + 0 * frequency, "zim": (frequency - 40e9) / 1e9})


@pytest.mark.parametrize("first, second", [(12.0, -3.0), (-3.0, 12.0)])
def test_stability_takes_the_smallest_in_both_orders(tmp_path, capsys, first, second):
    impedance_file(tmp_path / "impedance_a_odd.txt", first)
    impedance_file(tmp_path / "impedance_b_odd.txt", second)
    figures.stability(tmp_path)
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["min_re_ohm"]) == pytest.approx(-3.0)


def test_stability_without_files_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.stability(tmp_path)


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
