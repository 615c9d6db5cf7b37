# ----------------------------------------------------------------------------
# ngspice.py  one batch ngspice run for the command benches
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted")


class BenchError(RuntimeError):
    pass


def run(folder, deck, log):
    """Run folder/deck in folder, log to folder/log, and return the log's text.

    A non-zero exit or any error line in the log fails the run.
    """
    folder = Path(folder)
    with open(folder / log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed in {folder}; see {log}")
    return text
