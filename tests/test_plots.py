# ----------------------------------------------------------------------------
# test_plots.py  the phase plot on the committed function case
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure, plots, weights

CASES = Path(__file__).resolve().parent / "cases"


def case_module():
    spec = importlib.util.spec_from_file_location("function_case", CASES / "function_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_case_is_its_generators(tmp_path):
    case = case_module()
    case.main(tmp_path / "wave.txt")
    assert (tmp_path / "wave.txt").read_text() == (CASES / "function" / "wave.txt").read_text()


def test_rotation_of_the_committed_case():
    case = case_module()
    codes, relative, errors = plots.rotation(measure.read_table(CASES / "function" / "wave.txt"))
    raw = np.asarray(case.ERRORS_DEG)
    expected = raw - raw.mean()
    assert codes == [0, 8, 16, 24, 32, 40, 48, 56]
    assert errors == pytest.approx(list(expected), abs=0.05)
    assert relative == pytest.approx([(8 * n * weights.STEP_DEG + raw[n] - raw[0]) % 360 for n in range(8)], abs=0.05)


def test_phase_plot_is_drawn(tmp_path, capsys):
    output = tmp_path / "plot" / "phase.png"
    assert plots.main(["phase", str(CASES / "function"), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert printed.count("code ") == 8 and "wrote" in printed


def test_phase_plot_without_a_run_fails(tmp_path, capsys):
    assert plots.main(["phase", str(tmp_path), str(tmp_path / "phase.png")]) == 1
    assert not (tmp_path / "phase.png").exists()
    assert "plot failed" in capsys.readouterr().err


def test_phase_plot_of_a_garbled_run_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time vin vout\n0 1\n")
    assert plots.main(["phase", str(tmp_path), str(tmp_path / "phase.png")]) == 1
