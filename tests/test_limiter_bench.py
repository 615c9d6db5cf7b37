# ----------------------------------------------------------------------------
# test_limiter_bench.py  limiter bench pins and figures
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import limiter_figures
from model import weights

DECK = Path(__file__).resolve().parent.parent / "benches" / "limiter.sp"


def deck_levels(code8):
    """Pin levels of the deck's steering sources in units of vdig, for one value of code8."""
    levels = {}
    for line in DECK.read_text().splitlines():
        match = re.match(r"v(s[iq]b?|w[iq]\d+b?)\s+(\S+)\s+0\s+(\S+|\{.*\})\s*$", line)
        if match:
            expression = match[3].strip("{}")
            levels[match[2]] = eval(expression, {}, {"vdd": 2, "vdig": 1, "code8": code8})
    return levels


@pytest.mark.parametrize("code8, code", [(0, 0), (1, 8)])
def test_pins_follow_the_table(code8, code):
    sign_i, sign_q, units_i, units_q = weights.entry(code)
    wanted = {"si": sign_i, "sq": sign_q}
    wanted |= {f"wi{n}": bit for n, bit in enumerate(weights.cells(units_i))}
    wanted |= {f"wq{n}": bit for n, bit in enumerate(weights.cells(units_q))}
    levels = deck_levels(code8)
    for pin, level in wanted.items():
        assert levels[pin] == level, pin
        assert levels[f"{pin}b"] == 1 - level, pin


def test_code_figures_known_answer(tmp_path):
    frequency = limiter_figures.FREQUENCY
    time = np.arange(0, 2e-9, 0.2e-12)
    phase = 2 * math.pi * frequency * time
    vsum = 0.050 + 0.030 * np.sin(phase)
    vlimit = 0.120 * np.sin(phase)
    vout = 0.250 * np.tanh(8 * (np.sin(phase) - math.sin(math.pi * 0.1)))
    isup = np.full_like(time, 8.5e-3)
    rows = np.column_stack([time, vsum, vlimit, vout, isup])
    lines = ["time vsum vlimit vout isup"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (tmp_path / "wave_code0.txt").write_text("\n".join(lines) + "\n")

    start = limiter_figures.STOP - limiter_figures.PERIODS / frequency
    figures = limiter_figures.code_figures(tmp_path, 0, start, limiter_figures.STOP)
    assert figures["sum_peak_mv"] == pytest.approx(30, abs=0.1)
    assert figures["lim_in_peak_mv"] == pytest.approx(120, abs=0.3)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.2)
    assert figures["swing_mvpp"] == pytest.approx(500, abs=5)
    assert figures["i_limiter_ma"] == pytest.approx(8.5)
