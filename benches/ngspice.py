# ----------------------------------------------------------------------------
# ngspice.py  one batch ngspice run for the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted")


class BenchError(RuntimeError):
    pass


def run(folder, deck, log):
    """Run folder/deck in folder and return what it printed on its output.

    The output goes to folder/log and the error stream to folder/log.err,
    apart, because ngspice's notes on the error stream would otherwise land
    inside a printed value's line. A non-zero exit or any error line in
    either fails the run.
    """
    folder = Path(folder)
    with open(folder / log, "w") as output, open(folder / f"{log}.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=errors)
    text = (folder / log).read_text(errors="replace")
    notes = (folder / f"{log}.err").read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text) or FAILED.search(notes):
        raise BenchError(f"ngspice failed in {folder}; see {log} and {log}.err")
    return text


def environment(*names):
    """The SIGNOFF_ settings a command bench needs, by lower-case name."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def bench_main(name, main, errors=()):
    """Run a command bench's main, turning its errors into a message and exit 1."""
    try:
        sys.exit(main())
    except (BenchError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
