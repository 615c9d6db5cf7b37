# ----------------------------------------------------------------------------
# test_faults.py  planted faults still apply to the tree
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_fault_says_it_is_deliberate_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    # a fault whose target has moved on would otherwise leave the copy unchanged
    done = subprocess.run(["git", "apply", "--check", "-p1", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
