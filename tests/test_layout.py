# ----------------------------------------------------------------------------
# test_layout.py  checks of the vmcore layout script
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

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
# channel tracks
# ----------------------------------------------------------------------------
def test_guarded_nets_take_the_nearest_tracks_alone():
    spans = {"wi0": (-5.0, 10.0), "vgdac": (0.0, 80.0), "wi0b": (20.0, 30.0), "vss": (0.0, 80.0), "wq1": (50.0, 60.0)}
    tracks, count = vmcore.assign_tracks(spans, ("vgdac", "vss"))
    assert tracks["vgdac"] == 0 and tracks["vss"] == 1
    assert all(tracks[net] >= 2 for net in ("wi0", "wi0b", "wq1"))
    assert count == 3


def test_tracks_are_packed_without_overlap():
    spans = {"a": (0.0, 10.0), "b": (10.5, 20.0), "c": (12.0, 30.0), "d": (40.0, 50.0)}
    tracks, count = vmcore.assign_tracks(spans)
    assert count == 2
    assert tracks["a"] != tracks["b"]
    assert tracks["b"] != tracks["c"]
    for one in spans:
        for other in spans:
            if one < other and tracks[one] == tracks[other]:
                low, high = sorted((spans[one], spans[other]))
                assert low[1] + vmcore.TRACK_GAP < high[0]
