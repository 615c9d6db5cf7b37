# ----------------------------------------------------------------------------
# filterload.py  filter-node capacitance of the modulator against code
# ----------------------------------------------------------------------------
"""Command bench: the capacitance that each filter output node sees.

The modulator, its bias and its limiter load sit at their operating point,
with each input node held at vpaf through a 0 V source that also carries the
1 V AC test signal, one node at a time. The I weight sweeps 0 to 31 with
the I sign positive, then 0, 15 and 31 with it negative, at a fixed Q
weight of 15; the span of each node's capacitance is the figure.
"""

import math
import os
import re
import sys
from pathlib import Path

from benches.ngspice import BenchError, run as run_ngspice
from model import weights

ROOT = Path(__file__).resolve().parent.parent
NODES = ["ip", "in", "qp", "qn"]
FREQUENCY = 14e9
Q_UNITS = 15
SETTINGS = [(0, units) for units in range(weights.UNITS + 1)] + [(1, units) for units in (0, 15, 31)]
VALUE = re.compile(r"(?m)^\s*(c_\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def pins(sign_i, units_i):
    levels = {"si": sign_i, "sq": 0}
    levels |= {f"wi{n}": bit for n, bit in enumerate(weights.cells(units_i))}
    levels |= {f"wq{n}": bit for n, bit in enumerate(weights.cells(Q_UNITS))}
    return levels


def deck(header, netlist, vdd):
    lines = [
        "* filter-node capacitance of vmcore against the I weight",
        f".include {header}",
        f".include {netlist}",
        "vcc   vcc  0 {vdd}",
        "iref  vcc  iref 100u",
        "xbias iref vbn vpaf vlim vgdac vsgn vka vcc 0 bias",
    ]
    for node in NODES:
        lines.append(f"vt{node} {node} vpaf dc 0 ac 0")
    first = pins(*SETTINGS[0])
    for pin, level in first.items():
        lines.append(f"v{pin}  {pin}  0 dc {{vdd * {level}}}")
        lines.append(f"v{pin}b {pin}b 0 dc {{vdd * {1 - level}}}")
    wi = " ".join(f"wi{n} wi{n}b" for n in range(9))
    wq = " ".join(f"wq{n} wq{n}b" for n in range(9))
    lines += [
        f"xvm ip in qp qn sum_p sum_n si sib sq sqb {wi} {wq} vgdac vsgn vka vcc 0 vmcore",
        "vband band 0 dc {vdd}",
        "vbandb bandb 0 dc 0",
        "xlim sum_p sum_n out_p out_n band bandb vbn vlim vcc 0 limiter",
        ".control",
    ]
    for sign, units in SETTINGS:
        for pin, level in pins(sign, units).items():
            lines += [f"alter @v{pin}[dc] = {vdd} * {level}", f"alter @v{pin}b[dc] = {vdd} * {1 - level}"]
        for node in NODES:
            lines += [
                f"alter @vt{node}[acmag] = 1",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let c_{node} = -imag(i(vt{node})) / (2 * pi * {FREQUENCY:g})",
                f"print c_{node}",
                f"alter @vt{node}[acmag] = 0",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header, netlist, folder, vdd = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD"))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    (Path(folder) / "filterload.sp").write_text(deck(header, netlist, vdd))
    output = run_ngspice(folder, "filterload.sp", "filterload.log")
    found = VALUE.findall(output)
    if len(found) != len(SETTINGS) * len(NODES):
        raise BenchError(f"{len(found)} capacitances printed for {len(SETTINGS) * len(NODES)} asked")
    by_node = {node: [] for node in NODES}
    for name, value in found:
        by_node[name.removeprefix("c_")].append(float(value))
    spans = []
    for node in NODES:
        values = by_node[node]
        if not all(map(math.isfinite, values)):
            raise BenchError(f"a capacitance at {node} is not finite")
        print(f"c_{node}_mean_ff = {1e15 * sum(values) / len(values):.4g}")
        print(f"c_{node}_span_ff = {1e15 * (max(values) - min(values)):.4g}")
        spans.append(max(values) - min(values))
    print(f"span_ff = {1e15 * max(spans):.4g}")
    print(f"settings = {len(SETTINGS)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"filterload bench failed: {error}", file=sys.stderr)
        sys.exit(1)
