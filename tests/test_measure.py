# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import measure


def clock(frequency, phase_deg, duty=0.5, amplitude=0.2, points=4000, periods=6):
    time = np.linspace(0, periods / frequency, points)
    cycle = (frequency * time - phase_deg / 360.0 + duty / 2) % 1.0
    square = np.where(cycle < duty, amplitude, -amplitude)
    # rounded edges, so crossings are interpolated
    kernel = np.ones(9) / 9
    return time, np.convolve(np.pad(square, 4, mode="edge"), kernel, mode="valid")


def sine(frequency, phase_deg, amplitude=0.1, points=3000, periods=5):
    time = np.linspace(0, periods / frequency, points)
    return time, amplitude * np.cos(2 * math.pi * frequency * time - math.radians(phase_deg))


# phase
@pytest.mark.parametrize("phase", [0.0, 33.0, 123.0, 290.0])
def test_phase_of_sine(phase):
    time, value = sine(14e9, phase)
    found = measure.phase_deg(time, value, 14e9, time[0], time[-1])
    assert abs(measure.wrap_deg(found - phase)) < 0.2


def test_phase_ignores_duty_cycle():
    time, value = clock(10e9, 60.0, duty=0.4)
    found = measure.phase_deg(time, value, 10e9, time[0], time[-1])
    assert abs(measure.wrap_deg(found - 60.0)) < 0.5


def test_phase_sign_is_delay():
    time, early = sine(14e9, 10.0)
    _, late = sine(14e9, 40.0)
    a = measure.phase_deg(time, early, 14e9, time[0], time[-1])
    b = measure.phase_deg(time, late, 14e9, time[0], time[-1])
    assert abs(measure.wrap_deg(b - a - 30.0)) < 0.2


def test_phase_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_deg(time, np.ones(100), 14e9, 0, 1e-9)


def test_window_outside_run_fails():
    time, value = sine(14e9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_deg(time, value, 14e9, 0, 2 * time[-1])


# duty and swing
@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty(duty):
    time, value = clock(20e9, 0.0, duty=duty, points=6000)
    assert abs(measure.duty_pct(time, value, time[0], time[-1]) - 100 * duty) < 0.5


def test_duty_inverted_signal():
    time, value = clock(20e9, 0.0, duty=0.3, points=6000)
    assert abs(measure.duty_pct(time, -value, time[0], time[-1]) - 70.0) < 0.5


def test_swing():
    time, value = sine(20e9, 15.0, amplitude=0.2)
    assert abs(measure.swing_pp(time, value, time[0], time[-1]) - 0.4) < 0.002


# rotation
def test_code_errors_remove_common_delay():
    phases = {code: (17.0 + code * 5.625) % 360 for code in range(0, 64, 8)}
    phases[24] += 3.0
    errors = measure.code_errors_deg(phases, 5.625)
    assert abs(errors[24] - (3.0 - 3.0 / 8)) < 1e-6
    assert abs(errors[0] + 3.0 / 8) < 1e-6


def test_code_errors_across_wrap():
    phases = {0: 350.0, 32: 170.0}
    errors = measure.code_errors_deg(phases, 5.625)
    assert max(abs(e) for e in errors.values()) < 1e-9


def test_worst_keeps_sign_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([-3.0, 1.0, 2.0]) == -3.0
    assert measure.worst([2.0, 4.0]) == 4.0
    assert measure.worst([4.0, 2.0]) == 4.0


def test_quadrature_known():
    # Q path 3 degrees late: steps 93, 87, 93, 87
    assert abs(measure.quadrature_deg(0.0, 93.0, 180.0, 273.0) - 3.0) < 1e-9
    assert abs(measure.quadrature_deg(0.0, 87.0, 180.0, 267.0) + 3.0) < 1e-9


def test_quadrature_wraps():
    assert abs(measure.quadrature_deg(300.0, 33.0, 120.0, 213.0) - 3.0) < 1e-9


def test_iq_angle():
    assert abs(measure.iq_angle_error_deg(10.0, 102.0) - 2.0) < 1e-9
    assert abs(measure.iq_angle_error_deg(350.0, 78.0) + 2.0) < 1e-9


# stability
def test_reactance_zero():
    frequency = np.linspace(1e9, 10e9, 10)
    impedance = 5.0 - 1e-9 * frequency + 1j * (frequency - 4.5e9) / 1e9
    ((f0, r0),) = measure.reactance_zeros(frequency, impedance)
    assert abs(f0 - 4.5e9) < 1e3 and abs(r0 - 0.5) < 1e-6


def test_reactance_zero_negative_resistance():
    frequency = np.linspace(1e9, 10e9, 10)
    impedance = -2.0 + 1j * (4.5e9 - frequency) / 1e9
    ((_, r0),) = measure.reactance_zeros(frequency, impedance)
    assert r0 == pytest.approx(-2.0)


def test_reactance_garbled():
    with pytest.raises(measure.MeasureError):
        measure.reactance_zeros([1.0, 0.5], [1j, -1j])


# trim
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("target", [-7.3, -0.2, 0.0, 3.49, 9.9])
@pytest.mark.parametrize("step", [0.7, 1.1, 1.5])
def test_trim_search(rising, target, step):
    slope = step if rising else -step
    q = lambda code: slope * (code - 8) + 0.4 + 0.01 * (code - 8) ** 2 * (1 if rising else -1)
    best, seen = measure.trim_search(q, target, rising=rising, slope=1.1 if rising else -1.1)
    expected = min(range(16), key=lambda code: (abs(q(code) - target), code))
    assert best == expected
    assert len(seen) <= 5
    assert 8 in seen


def test_trim_search_takes_three_evaluations_near_the_middle():
    # q falls 1.1 degrees a code; the target sits between codes 9 and 10
    q = lambda code: 3.0 - 1.1 * (code - 8)
    best, seen = measure.trim_search(q, 1.0, rising=False, slope=-1.1)
    assert best == 10 and len(seen) == 3


@pytest.mark.parametrize("end, target", [(0, 20.0), (15, -20.0)])
def test_trim_search_stops_at_the_end_of_the_range(end, target):
    best, seen = measure.trim_search(lambda code: 3.0 - 1.1 * (code - 8), target, rising=False, slope=-1.1)
    assert best == end and len(seen) <= 5


def test_trim_tie_goes_low():
    best, _ = measure.trim_search(lambda code: float(code), 4.5)
    assert best == 4


def test_trim_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.trim_search(lambda code: float("nan"), 0.0)


@pytest.mark.parametrize("q", [
    {8: 3.0, 10: 3.5},                      # moves the wrong way from the start
    {8: 3.0, 10: 0.8, 9: 0.5},              # out of order between two seen codes
    {8: 3.0, 10: 3.0},                      # a code that moves nothing
])
def test_trim_search_fails_when_q_is_not_monotonic(q):
    with pytest.raises(measure.MeasureError, match="monotonic"):
        measure.trim_search(lambda code: q.get(code, 0.0), 1.0, rising=False, slope=-1.1)


def test_trim_search_keeps_to_its_budget():
    q = lambda code: 3.0 - 1.1 * (code - 8)
    with pytest.raises(measure.MeasureError, match="more than 2"):
        measure.trim_search(q, 1.0, rising=False, slope=-1.1, budget=2)


# tables
def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"] and table["v(b)"][1] == 4


def test_read_table_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt")


# fundamental phase
@pytest.mark.parametrize("phase", [0.0, 47.0, 200.0])
def test_fundamental_ignores_harmonics(phase):
    time = np.linspace(0, 5 / 20e9, 4001)
    theta = 2 * math.pi * 20e9 * time - math.radians(phase)
    value = np.cos(theta) + 0.15 * np.cos(3 * theta + 1.0)
    found = measure.fundamental_phase_deg(time, value, 20e9, time[0], time[-1])
    crossing = measure.phase_deg(time, value, 20e9, time[0], time[-1])
    assert abs(measure.wrap_deg(found - phase)) < 0.05
    assert abs(measure.wrap_deg(crossing - phase)) > 1.0


def test_fundamental_needs_a_whole_period():
    time, value = sine(14e9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_phase_deg(time, value, 14e9, 0, 0.5 / 14e9)


def test_fundamental_of_flat_signal_fails():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_phase_deg(time, np.zeros(1000), 14e9, 0, 1e-9)


# rms, settling and run length
def test_rms_is_not_a_mean_of_magnitudes():
    assert measure.rms([1.0, -1.0, 1.0, 7.0]) == pytest.approx(math.sqrt(13.0))
    with pytest.raises(measure.MeasureError):
        measure.rms([])


@pytest.mark.parametrize("step", [0.0, 2.0, -3.0])
def test_phase_drift_between_halves(step):
    frequency = 14e9
    time = np.linspace(0, 8 / frequency, 8000)
    reference = np.cos(2 * math.pi * frequency * time)
    late = np.where(time >= 4 / frequency, math.radians(step), 0.0)
    value = 0.3 * np.cos(2 * math.pi * frequency * time - math.radians(40) - late)
    drift = measure.phase_drift_deg(time, value, reference, frequency, (0, 4 / frequency), (4 / frequency, 8 / frequency))
    assert drift == pytest.approx(step, abs=0.02)


def test_reached_fails_a_short_run():
    measure.reached([0.0, 1e-9, 2e-9], 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.reached([0.0, 1e-9, 1.9e-9], 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.reached([], 2e-9)


def test_subcircuits_drop_dollar_comments():
    cells = measure.subcircuits(".subckt a p q\nxr p q vss rppd w=1u l=2u   $ 5 kohm, holds the bias\n.ends a\n")
    assert cells["a"][1] == [("xr", ["p", "q", "vss"], "rppd")]


@pytest.mark.parametrize("step, fails", [(0.4, False), (-0.4, False), (0.6, True), (-0.6, True)])
def test_settled_drift_holds_the_window_to_its_limit(step, fails):
    frequency = 14e9
    time = np.linspace(0, 8 / frequency, 8000)
    reference = np.cos(2 * math.pi * frequency * time)
    late = np.where(time >= 4 / frequency, math.radians(step), 0.0)
    value = np.cos(2 * math.pi * frequency * time - late)
    halves = (0, 4 / frequency), (4 / frequency, 8 / frequency)
    if fails:
        with pytest.raises(measure.MeasureError, match="code 8 has not settled"):
            measure.settled_drift_deg(time, value, reference, frequency, *halves, "code 8")
    else:
        assert measure.settled_drift_deg(time, value, reference, frequency, *halves, "code 8") == pytest.approx(step, abs=0.02)
