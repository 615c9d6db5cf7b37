# ----------------------------------------------------------------------------
# test_layout.py  checks of the vmcore layout script
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "vmcore.py"
spec = importlib.util.spec_from_file_location("vmcore_layout", SCRIPT)
vmcore = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vmcore)


def draw(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


def test_unknown_kit_writes_nothing(tmp_path):
    output = tmp_path / "vmcore.gds"
    done = draw("--kit", "nokit", str(output))
    assert done.returncode != 0
    assert "kit 'nokit' is not supported" in done.stderr
    assert not output.exists()


def test_missing_folder_writes_nothing(tmp_path):
    output = tmp_path / "absent" / "vmcore.gds"
    done = draw(str(output))
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert not output.parent.exists()


# ----------------------------------------------------------------------------
# array matching
# ----------------------------------------------------------------------------
def drawn_origins():
    return {(row, column): (vmcore.ARRAY_X0 + column * vmcore.SITE_X + vmcore.DEVICE_DX,
                            vmcore.ARRAY_Y0 + row * vmcore.SITE_Y + vmcore.DEVICE_DY)
            for row in range(vmcore.SIDE) for column in range(vmcore.SIDE)}


def test_array_plan_passes_its_own_check():
    vmcore.check_array(vmcore.array_plan(), drawn_origins())


def test_moved_unit_fails():
    plan = vmcore.array_plan()
    spare = next(site for site, owner in plan.items() if owner == (None, None))
    moved = next(site for site, owner in plan.items() if owner == ("i", 0))
    plan[spare], plan[moved] = plan[moved], plan[spare]
    with pytest.raises(ValueError, match="not mirrored"):
        vmcore.check_array(plan, drawn_origins())


def test_unit_swapped_between_paths_fails():
    plan = vmcore.array_plan()
    i_site = next(site for site, owner in plan.items() if owner == ("i", 0))
    q_site = next(site for site, owner in plan.items() if owner == ("q", 0))
    plan[i_site], plan[q_site] = plan[q_site], plan[i_site]
    with pytest.raises(ValueError):
        vmcore.check_array(plan, drawn_origins())


def test_shifted_row_fails():
    origins = drawn_origins()
    origins = {site: (x, y + (0.05 if site[0] == 4 else 0.0)) for site, (x, y) in origins.items()}
    with pytest.raises(ValueError, match="pitch"):
        vmcore.check_array(vmcore.array_plan(), origins)


# ----------------------------------------------------------------------------
# supplies
# ----------------------------------------------------------------------------
def test_vss_mesh_meets_its_limits():
    drop, density, _where = vmcore.vss_mesh(vmcore.array_plan())
    assert 0.0 < drop <= vmcore.DROP_LIMIT_MV
    assert 0.0 < density <= 1.0


def test_narrow_strap_fails_the_drop(monkeypatch):
    monkeypatch.setattr(vmcore, "EDGE_WIDTH", 0.5)
    drop, _density, _where = vmcore.vss_mesh(vmcore.array_plan())
    assert drop > vmcore.DROP_LIMIT_MV


def test_solver_known_answer():
    # two 1 ohm resistors in series to ground, 1 mA into the far node
    conductance = [[1.0, 0.0, 0.0], [-1.0, 2.0, -1.0], [0.0, -1.0, 1.0]]
    volts = vmcore.solve(conductance, [0.0, 0.0, 1.0])
    assert volts == pytest.approx([0.0, 1.0, 2.0])
