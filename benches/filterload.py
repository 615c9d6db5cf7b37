# ----------------------------------------------------------------------------
# filterload.py  filter-node capacitance of the modulator against code
# ----------------------------------------------------------------------------
"""Command bench: the capacitance that each filter output node sees.

The modulator, its bias and its limiter load sit at their operating point,
with each input node held at vpaf through a 0 V source that also carries the
1 V AC test signal, one node at a time. The I weight sweeps 0 to 31 with
the I sign positive, then 0, 15 and 31 with it negative, at a fixed Q
weight of 15; the span of each node's capacitance is the figure.

A second deck holds the filter alone with its inputs and the other outputs
at AC ground, and takes the current that a node returns to ground (not
through the filter's own arms, coils and capacitors) at trim codes 0, 8 and
15. With the modulator's part this gives each node's total load, printed
by part: modulator bases, wire, coil end and residue (trim bank and
resistor bodies), and the residue's shunt loss.
"""

import math
import re
from pathlib import Path

from benches.ngspice import BenchError, bench_main, environment, run as run_ngspice
from benches.rotator import children_cpu_s
from benches.wireload import cell_lines
from model import weights
from model.measure import spice_value

ROOT = Path(__file__).resolve().parent.parent
NODES = ["ip", "in", "qp", "qn"]
FREQUENCY = 14e9
Q_UNITS = 15
SETTINGS = [(0, units) for units in range(weights.UNITS + 1)] + [(1, units) for units in (0, 15, 31)]
VALUE = re.compile(r"(?m)^\s*(c_\w+)\s*=\s*([-+0-9.eE]+)\s*$")
GROUND = re.compile(r"(?m)^\s*(real|imag)\((y_\w+)\)\s*=\s*([-+0-9.eE]+)\s*$")
TRIMS = [0, 8, 15]
COIL = re.compile(r"(?m)^\.param\s+cend\s*=\s*\{\s*([0-9.eE+-]+)\s*\*\s*l\s*\}")


def pins(sign_i, units_i):
    levels = {"si": sign_i, "sq": 0}
    levels |= {f"wi{n}": bit for n, bit in enumerate(weights.cells(units_i))}
    levels |= {f"wq{n}": bit for n, bit in enumerate(weights.cells(Q_UNITS))}
    return levels


def deck(header, netlist, vdig):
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
        lines.append(f"v{pin}  {pin}  0 dc {{vdig * {level}}}")
        lines.append(f"v{pin}b {pin}b 0 dc {{vdig * {1 - level}}}")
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
            lines += [f"alter @v{pin}[dc] = {vdig} * {level}", f"alter @v{pin}b[dc] = {vdig} * {1 - level}"]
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


# ----------------------------------------------------------------------------
# filter alone
# ----------------------------------------------------------------------------

def filter_deck(header, netlist, vdig):
    """Each output driven in turn; every other filter port held at AC ground."""
    lines = [
        "* ground admittance of each filter output node",
        f".include {header}",
        f".include {netlist}",
        "vpaf  vpaf 0 {vdd - 0.45}",
        "vfp   inp  vpaf dc 0",
        "vfn   inn  vpaf dc 0",
    ]
    for node in NODES:
        lines.append(f"vt{node} {node} vpaf dc 0 ac 0")
    for bit in range(4):
        lines.append(f"vt{bit}  t{bit}  0 dc 0")
        lines.append(f"vt{bit}b t{bit}b 0 dc {{vdig}}")
    lines += ["xpaf inp inn ip in qp qn vpaf t0 t0b t1 t1b t2 t2b t3 t3b vcc 0 paf",
              "vcc vcc 0 {vdd}", ".control"]
    for trim in TRIMS:
        for bit in range(4):
            level = trim >> bit & 1
            lines += [f"alter @vt{bit}[dc] = {vdig} * {level}", f"alter @vt{bit}b[dc] = {vdig} * {1 - level}"]
        for node in NODES:
            others = " - ".join(f"i(vt{other})" for other in NODES if other != node)
            lines += [
                f"alter @vt{node}[acmag] = 1",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let y_{node}_{trim} = -i(vt{node}) - i(vfp) - i(vfn) - {others}",
                f"print real(y_{node}_{trim}), imag(y_{node}_{trim})",
                f"alter @vt{node}[acmag] = 0",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def netlist_parts(netlist):
    """Per node: wire capacitance in each of vmcore and paf (estimates or extracted), and the coil end in paf."""
    cells = {cell: [words for _, words in cell_lines(netlist, cell)] for cell in ("vmcore", "paf")}
    match = COIL.search((ROOT / "models" / "coil.sp").read_text())
    if not match:
        raise BenchError("the coil model lacks cend")
    per_henry = float(match.group(1))
    parts = {node: {"vmcore": 0.0, "paf": 0.0, "coil": 0.0} for node in NODES}
    for cell in ("vmcore", "paf"):
        for words in cells[cell]:
            options = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if words[-1 - len(options)].lower() == "cparasitic" and words[1].lower() in parts:
                parts[words[1].lower()][cell] += spice_value(options["c"])

            # an extracted cell's wiring: plain capacitors, couplings counted at both ends
            if words[0][0].lower() == "c" and len(words) >= 4:
                for node in {words[1].lower(), words[2].lower()} & parts.keys():
                    parts[node][cell] += spice_value(words[3])
            if cell == "paf" and words[-1 - len(options)].lower() == "inductor":
                for node in (words[1].lower(), words[2].lower()):
                    if node in parts:
                        parts[node]["coil"] += per_henry * spice_value(options["l"].rstrip("h"))
    return parts


def node_spans(by_node):
    """({node: mean}, {node: largest less smallest}) of each node's capacitances."""
    means, spans = {}, {}
    for node, values in by_node.items():
        if not values or not all(map(math.isfinite, values)):
            raise BenchError(f"the capacitances at {node} are missing or not finite")
        means[node] = sum(values) / len(values)
        spans[node] = max(values) - min(values)
    return means, spans


def main():
    header, netlist, folder, vdig = environment("header", "netlist", "dir", "vdig").values()
    (Path(folder) / "filterload.sp").write_text(deck(header, netlist, vdig))
    output = run_ngspice(folder, "filterload.sp", "filterload.log")
    found = VALUE.findall(output)
    if len(found) != len(SETTINGS) * len(NODES):
        raise BenchError(f"{len(found)} capacitances printed for {len(SETTINGS) * len(NODES)} asked")
    by_node = {node: [] for node in NODES}
    for name, value in found:
        by_node[name.removeprefix("c_")].append(float(value))
    means, spans = node_spans(by_node)
    for node in NODES:
        print(f"c_{node}_mean_ff = {1e15 * means[node]:.4g}")
        print(f"c_{node}_span_ff = {1e15 * spans[node]:.4g}")
    print(f"span_ff = {1e15 * max(spans.values()):.4g}")
    print(f"settings = {len(SETTINGS)}")

    # filter's own ground load, then the total by part
    (Path(folder) / "filter.sp").write_text(filter_deck(header, netlist, vdig))
    output = run_ngspice(folder, "filter.sp", "filter.log")
    admittance = {}
    for part, name, number in GROUND.findall(output):
        admittance[name] = admittance.get(name, 0) + float(number) * (1j if part == "imag" else 1)
    if len(admittance) != len(TRIMS) * len(NODES):
        raise BenchError(f"{len(admittance)} ground admittances printed for {len(TRIMS) * len(NODES)} asked")
    parts = netlist_parts(netlist)
    omega = 2 * math.pi * FREQUENCY
    for node in NODES:
        modulator = sum(by_node[node]) / len(by_node[node])
        part = parts[node]
        print(f"c_{node}_bases_ff = {1e15 * (modulator - part['vmcore']):.4g}")
        print(f"c_{node}_wire_ff = {1e15 * (part['vmcore'] + part['paf']):.4g}")
        print(f"c_{node}_coil_ff = {1e15 * part['coil']:.4g}")
        for trim in TRIMS:
            ground = admittance[f"y_{node}_{trim}"]
            filter_c = ground.imag / omega
            tag = node if trim == 8 else f"{node}_trim{trim}"
            print(f"c_{tag}_residue_ff = {1e15 * (filter_c - part['coil'] - part['paf']):.4g}")
            print(f"c_{tag}_total_ff = {1e15 * (modulator + filter_c):.4g}")
            print(f"r_{tag}_shunt_kohm = {1e-3 / ground.real if ground.real > 0 else float('inf'):.4g}")
    print(f"cpu_s = {children_cpu_s():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("filterload", main)
