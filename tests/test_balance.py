# ----------------------------------------------------------------------------
# test_balance.py  extracted bus and steering-line balance of vmcore
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import vmphase, wireload
from benches.ngspice import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "vmcore_wires.spice"


def variant(tmp_path, *edits):
    text = CASE.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "vmcore.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_totals_count_every_capacitor_of_the_cell():
    totals = wireload.net_totals(CASE)
    assert totals["xpi_bus"] == pytest.approx(52e-15)
    assert totals["xpq_bus"] == pytest.approx(51.5e-15)
    assert totals["xpi_dbus"] == pytest.approx(62e-15)
    assert totals["xpq_dbus"] == pytest.approx(63e-15)


def test_coupling_counts_on_both_nets():
    totals = wireload.net_totals(CASE)
    assert totals["wi5"] == pytest.approx(10e-15)
    assert totals["wi5b"] == pytest.approx(10e-15)


def test_figures_of_the_case():
    found = wireload.figures(CASE)
    assert found["wire_bus_i_ff"] == pytest.approx(52.0)
    assert found["wire_bus_q_ff"] == pytest.approx(51.5)
    assert found["bus_balance_pct"] == pytest.approx(100 * 0.5 / 51.75)
    assert found["dbus_balance_pct"] == pytest.approx(100 * 1.0 / 62.5)
    assert found["bus_balance_worst_pct"] == pytest.approx(1.6)
    assert found["steering_balance_pct"] == pytest.approx(100 * 0.4 / 10.2)
    assert found["sign_balance_pct"] == pytest.approx(100 * 0.1 / 7.05)
    assert found["line_balance_pct"] == pytest.approx(100 * 0.4 / 10.2)
    assert found["wire_wq3b_ff"] == pytest.approx(10.4)


@pytest.mark.parametrize("larger", ["i", "q"])
def test_bus_imbalance_either_side(tmp_path, larger):
    added = "xpi_bus" if larger == "i" else "xpq_bus"
    path = variant(tmp_path, (".ends vmcore", f"Cw60 {added} vss 4f\n.ends vmcore"))
    found = wireload.figures(path)
    i_bus, q_bus = (56.0, 51.5) if larger == "i" else (52.0, 55.5)
    assert found["wire_bus_i_ff"] == pytest.approx(i_bus)
    assert found["wire_bus_q_ff"] == pytest.approx(q_bus)
    assert found["bus_balance_pct"] == pytest.approx(100 * abs(i_bus - q_bus) / ((i_bus + q_bus) / 2))
    assert found["bus_balance_worst_pct"] == pytest.approx(max(found["bus_balance_pct"], 1.6))


@pytest.mark.parametrize("larger", ["true", "complement"])
def test_line_imbalance_either_side(tmp_path, larger):
    line = "Cw50 si" if larger == "true" else "Cw51 sib"
    path = variant(tmp_path, (f"{line} vss 7f", f"{line} vss 7.7f"))
    found = wireload.figures(path)
    assert found["sign_balance_pct"] == pytest.approx(100 * 0.7 / 7.35)
    assert found["line_balance_pct"] == pytest.approx(100 * 0.7 / 7.35)
    assert found["steering_balance_pct"] == pytest.approx(100 * 0.4 / 10.2)


def test_dummy_bus_sets_the_worst_bus_figure(tmp_path):
    path = variant(tmp_path, ("Cw6 xpq_dbus vss\n+ 3f", "Cw6 xpq_dbus vss\n+ 2f"))
    found = wireload.figures(path)
    assert found["dbus_balance_pct"] == pytest.approx(0.0)
    assert found["bus_balance_worst_pct"] == pytest.approx(found["bus_balance_pct"])


# ----------------------------------------------------------------------------
# what must fail
# ----------------------------------------------------------------------------

def test_missing_line_fails(tmp_path):
    path = variant(tmp_path, ("Cw53 sqb vss 7f\n", ""))
    with pytest.raises(BenchError, match="sqb"):
        wireload.figures(path)


@pytest.mark.parametrize("line", ["Cw53 sqb vss 7x", "Cw53 sqb vss", "Cw53 sqb vss -7f", "xcw53 sqb vss cparasitic"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = variant(tmp_path, ("Cw53 sqb vss 7f", line))
    with pytest.raises(BenchError, match="line"):
        wireload.net_totals(path)


def test_schematic_fails():
    with pytest.raises(BenchError, match="schematic"):
        wireload.figures(ROOT / "cells" / "vmcore.sp")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(BenchError, match="no .subckt vmcore"):
        wireload.figures(path)


def test_vmphase_stops_on_a_schematic_before_simulating(tmp_path, monkeypatch):
    for name, value in {"HEADER": tmp_path / "header.spice", "NETLIST": ROOT / "cells" / "vmcore.sp",
                        "DIR": tmp_path, "VDD": 2.5, "VDIG": 1.2}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    def simulate(*arguments):
        raise AssertionError("ngspice ran on a schematic netlist")

    monkeypatch.setattr(vmphase, "run_ngspice", simulate)
    with pytest.raises(BenchError, match="schematic"):
        vmphase.main()
