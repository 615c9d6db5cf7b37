# ----------------------------------------------------------------------------
# test_steer.py  steering bench figures and the code-path cells
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import steering
from benches.ngspice import BenchError
from model import weights

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")


# ============================================================================
# cells
# ============================================================================
def devices(cell):
    """The MOS lines of one cell file, continuation lines joined."""
    lines = []
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line.lower().startswith("x") and MOS.search(line)]


@pytest.mark.parametrize("cell", ["steer", "lshift", "trimbit", "paf", "vmcore"])
def test_every_mos_carries_junctions(cell):
    for line in devices(cell):
        for key in ("as=", "ad=", "ps=", "pd="):
            assert key in line, line


def test_lshift_is_six_devices_or_fewer():
    assert 0 < len(devices("lshift")) <= 6


def test_steer_is_thin_oxide_only():
    found = devices("steer")
    assert found and all("sg13_lv_" in line for line in found)


def test_rotator_reaches_vmcore_only_through_steer():
    text = (ROOT / "cells" / "rotator.sp").read_text()
    vmcore = re.search(r"(?m)^xvmcore .*(\n\+.*)*", text).group(0).split()
    assert {"si", "sib", "sq", "sqb", "ci0", "cq8b"}.isdisjoint(vmcore)
    assert vmcore[7:11] == ["ysi", "ysib", "ysq", "ysqb"]


# ============================================================================
# settling and stress
# ============================================================================
def test_settle_time_of_a_ramp():
    time = np.linspace(0, 100e-12, 101)
    values = np.clip((time - 10e-12) / 40e-12, 0, 1)
    # within 0.1 of 1 from 46 ps on, 36 ps after a start at 10 ps
    assert steering.settle_time(time, values, 10e-12, 100e-12, 1.0, 0.1) == pytest.approx(36e-12)


def test_settle_time_of_a_line_that_never_arrives():
    time = np.linspace(0, 100e-12, 101)
    assert math.isinf(steering.settle_time(time, np.zeros_like(time), 0, 100e-12, 1.0, 0.1))


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 100e-12, 101)
    values = np.ones_like(time)
    values[80] = 0.5
    assert steering.settle_time(time, values, 0, 100e-12, 1.0, 0.1) == pytest.approx(81e-12)


def test_stress_takes_the_widest_pair_at_one_time():
    # 1.3 V on one terminal and -0.1 V on another, but never at the same time
    first = np.array([1.3, 0.6, 0.5])
    second = np.array([0.5, -0.1, 0.5])
    assert steering.stress(first, second) == pytest.approx(0.8)
    assert steering.stress(first, second, 0.0) == pytest.approx(1.3)


# ============================================================================
# levels
# ============================================================================
def printed(codes, count=22):
    text = []
    for code in codes:
        text.append(f"code {code}")
        text += [f"v(xvm.xpi.src{n}) = {0.4 + 0.001 * n:.6e}" for n in range(count)]
    return "\n".join(text) + "\n"


def test_read_levels_skips_a_failed_code():
    text = printed([0, 1]) + "code 2\nError: no operating point\n"
    levels = steering.read_levels(text, 22)
    assert sorted(levels) == [0, 1]
    assert levels[1][3] == pytest.approx(0.403)


def test_read_levels_rejects_a_short_code():
    with pytest.raises(BenchError):
        steering.read_levels(printed([0], count=21), 22)


def flat_levels(drain_i, drain_q, bus=0.5, empty=0.7):
    """Every code with equal drains on each path and a fixed bus level."""
    codes = {}
    for code in range(weights.CODES):
        values = []
        for drain in (drain_i, drain_q):
            values += [bus, empty] + [drain] * 9
        codes[code] = values
    return codes


def test_drain_spread_across_both_paths():
    figures = steering.level_figures(flat_levels(0.45, 0.43), 1.2)
    assert figures["drain_spread_mv"] == pytest.approx(20)
    assert figures["drain_min_v"] == pytest.approx(0.43)
    assert figures["thin_oxide_dc_v"] == pytest.approx(1.2)


def test_zero_weight_bus_is_read_at_cardinal_codes():
    codes = flat_levels(0.45, 0.45)
    cardinal = [code for code in range(weights.CODES) if weights.entry(code)[3] == 0]
    for code in cardinal:
        codes[code][11] = 1.25
    figures = steering.level_figures(codes, 1.2)
    assert figures["bus_zero_weight_v"] == pytest.approx(1.25)
    assert figures["thin_oxide_dc_v"] == pytest.approx(1.25)


# ============================================================================
# sign change
# ============================================================================
def sign_waves(left):
    """Pair currents that hand over linearly and leave `left` in the old device at each read."""
    time = np.linspace(0, steering.SIGN_STOP, 1201)
    total = 1e-3
    share = np.ones_like(time)
    flip = (time > steering.FLIP) & (time < steering.BACK)
    share[flip] = np.interp(time[flip], [steering.FLIP, steering.FLIP + steering.READ], [1, left])
    share[flip & (time > steering.FLIP + steering.READ)] = 0
    back = time >= steering.BACK
    share[back] = np.interp(time[back], [steering.BACK, steering.BACK + steering.READ], [0, 1 - left])
    share[back & (time > steering.BACK + steering.READ)] = 1
    nets = {"i": {"bus": "bus", "dbus": "dbus", "src": [f"src{n}" for n in range(9)]}}
    waves = {"ia": total * share, "ib": total * (1 - share), "bus": np.full_like(time, 0.5),
             "dbus": np.full_like(time, 0.6), "si": np.where(flip, 1.2, 0.0), "sib": np.where(flip, 0.0, 1.2),
             "ysi": np.where((time > steering.FLIP + 30e-12) & (time < steering.BACK), 1.2, 0.0),
             "ysib": np.where((time > steering.FLIP + 10e-12) & (time < steering.BACK), 0.0, 1.2)}
    waves |= {f"src{n}": np.full_like(time, 0.45) for n in range(9)}
    return time, waves, nets


def test_sign_share_left_in_the_old_device():
    figures = steering.sign_figures(*sign_waves(0.004), 1.2)
    assert figures["sign_old_flip_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["sign_old_back_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["sign_old_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["sign_make_lead_ps"] == pytest.approx(20, abs=2)


def test_sign_change_that_never_happens_fails():
    time, waves, nets = sign_waves(0.004)
    waves["ia"], waves["ib"] = np.full_like(time, 1e-3), np.zeros_like(time)
    with pytest.raises(BenchError):
        steering.sign_figures(time, waves, nets, 1.2)


# ============================================================================
# stimulus and nets
# ============================================================================
def test_step_inverts_at_each_time():
    line = steering.step("ci0", 1, [1e-10, 4.5e-10], 1.2)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()][1::2]
    assert values == [1.2, 1.2, 0.0, 0.0, 1.2]


def test_line_steps_empty_and_refill_the_i_path():
    start, refill = steering.line_start("i"), weights.cells(steering.REFILL_I)
    for cell in steering.CELLS:
        times = steering.line_steps("i", cell)
        assert (steering.EMPTY in times) == bool(start[cell])
        assert (steering.REFILL in times) == bool(refill[cell])
        assert steering.line_steps("q", cell) == [steering.TOGGLE, steering.RETURN]


def test_inner_nets_of_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vmcore_path a b\n.ends\n.subckt vmcore a b\n.ends\n")
    nets = steering.inner_nets(netlist)
    assert nets["q"]["src"][8] == "xvm.xpq.src8"
    assert nets["i"]["pair"][0] == "@q.xvm.xpi.xgil.xsa.qnpn13g2[ic]"


def test_inner_nets_of_an_extraction_without_labels_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vmcore a b\nx1 n1 n2 n3 vss npn13G2\n.ends\n")
    with pytest.raises(BenchError):
        steering.inner_nets(netlist)


def test_sign_pair_found_by_its_emitters():
    text = (".subckt vmcore a\n"
            "x7 eb bb bus_i vss npn13g2 nx=4\n"
            "x3 ea ba bus_i vss npn13g2 nx=4\n"
            "x9 on ip ea vss npn13g2 nx=3\n"
            ".ends\n")
    assert steering.sign_pair(text, "bus_i") == ["@q.xvm.x3.qnpn13g2[ic]", "@q.xvm.x7.qnpn13g2[ic]"]
    with pytest.raises(BenchError):
        steering.sign_pair(text, "bus_q")
