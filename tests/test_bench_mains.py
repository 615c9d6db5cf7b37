# ----------------------------------------------------------------------------
# test_bench_mains.py  printed figures of command benches from known runs
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from benches import filterload, vmphase
from model import weights


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def bench_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt paf a b ip in qp qn\n.ends paf\n.subckt vmcore ip in qp qn\n.ends vmcore\n")
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / value))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.2")
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_filterload_span_is_the_largest_node_span(tmp_path, monkeypatch, capsys, order):
    bench_folder(tmp_path, monkeypatch)
    # the in node moves by 1.2 fF over the settings, the others by 0.1 to 0.3 fF
    spread = {"ip": 0.1, "in": 1.2, "qp": 0.3, "qn": 0.2}
    count = len(filterload.SETTINGS)
    ramp = np.linspace(0.0, 1.0, count)[::order]
    capacitance = "\n".join(f"c_{node} = {(60 + spread[node] * fraction) * 1e-15:.6e}"
                            for fraction in ramp for node in filterload.NODES)
    ground = "\n".join(f"{part}(y_{node}_{trim}) = {value:.6e}" for node in filterload.NODES
                       for trim in filterload.TRIMS for part, value in (("real", 1e-4), ("imag", 2e-3)))

    def fake(folder, deck, log):
        return capacitance if deck == "filterload.sp" else ground

    monkeypatch.setattr(filterload, "run_ngspice", fake)
    assert filterload.main() == 0
    values = printed(capsys.readouterr().out)
    assert values["span_ff"] == pytest.approx(1.2, rel=1e-3)
    assert values["c_in_span_ff"] == pytest.approx(1.2, rel=1e-3)
    assert values["c_ip_span_ff"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_vmphase_rms_of_known_code_errors(tmp_path, monkeypatch, capsys, sign):
    bench_folder(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path(__file__).parent / "cases" / "vmcore_wires.spice"))
    offsets = {code: 0.0 for code in vmphase.CODES}
    offsets[16] = 2.0 * sign

    def fake(folder, deck, log):
        time = np.linspace(0, vmphase.STOP_NS * 1e-9, 8001)
        x = 2 * math.pi * vmphase.FREQUENCY * time
        for code in vmphase.CODES:
            delay = math.radians(20.0 + code * weights.STEP_DEG + offsets[code])
            rows = np.column_stack([time, np.cos(x), np.cos(x - delay)])
            Path(folder, f"code{code}.txt").write_text(
                "time vin vout\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
        return ""

    monkeypatch.setattr(vmphase, "run_ngspice", fake)
    assert vmphase.main() == 0
    values = printed(capsys.readouterr().out)
    errors = np.array([offsets[code] for code in vmphase.CODES])
    errors -= errors.mean()
    assert values["error_code16_deg"] == pytest.approx(errors[2], abs=0.01)
    assert values["rms_8_deg"] == pytest.approx(math.sqrt(np.mean(errors ** 2)), abs=0.01)
    assert values["bus_balance_worst_pct"] == pytest.approx(1.6, rel=1e-3)
    assert values["line_balance_pct"] == pytest.approx(3.922, rel=1e-3)
