# ----------------------------------------------------------------------------
# test_layout.py  argument checks of the vmcore layout script
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "vmcore.py"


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
