# ----------------------------------------------------------------------------
# decoder.py  decoder bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Command benches for the decoder: 'bench' checks every code against the
model's table, 'reset' counts unknown outputs under reset.

Each compiles the RTL afresh in $SIGNOFF_DIR and prints the testbench's own
figures; a compile error, a missing figure or an error line fails the run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from model import weights

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "decoder.sv"]
BENCHES = {"bench": ("decoder_tb", ["failures", "checks"]), "reset": ("reset_tb", ["unknown_outputs"])}


class BenchError(RuntimeError):
    pass


def run(kind, folder):
    top, names = BENCHES[kind]
    folder = Path(folder)
    table = folder / "expected.hex"
    table.write_text("".join(f"{weights.word(code):05x}\n" for code in range(weights.CODES)))
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(binary),
                               str(ROOT / "benches" / f"{top}.sv"), *map(str, RTL)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+table={table}"], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^error", output):
        raise BenchError(f"vvp failed; see {folder}/{top}.log")
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", output))
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    for line in output.splitlines():
        if ":" in line and not line.startswith("VCD"):
            print(f"# {line}")
    for name in names:
        print(f"{name} = {found[name]}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m benches.decoder {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decoder bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        run(argv[0], folder)
    except BenchError as error:
        print(f"decoder bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
