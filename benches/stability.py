# ----------------------------------------------------------------------------
# stability.py  odd- and even-mode node impedance in every state
# ----------------------------------------------------------------------------
"""Command bench: node impedance of the whole rotator from 1 MHz to 100 GHz.

In each state (band, code, trim) the circuit sits at its operating point
with the clock held at its crossing. A 1 A test current goes into each node
pair, equal (even mode) or opposed (odd mode), one pair at a time, and into
each bias node alone. Wherever a reactance crosses zero its resistance must
be positive; the smallest such resistance is the figure. Every expected
sweep must be there, or the bench fails.
"""

from pathlib import Path

from benches import rotator
from benches.rotator import children_cpu_s
from benches.ngspice import bench_main, environment, run as run_ngspice
from model import measure

SWEEP = "dec 20 1meg 100g"

# state: band, code, trim
# Each sweep costs a fresh operating point, so two states hold every band,
# code and trim once between them.
STATES = [(0, 0, 0), (1, 8, 15)]

# pair name: (positive node, negative node)
PAIRS = {
    "fbase": ("xdut.xclkbuf.basep", "xdut.xclkbuf.basen"),
    "ef": ("xdut.xclkbuf.folp", "xdut.xclkbuf.foln"),
    "fin": ("xdut.fin_p", "xdut.fin_n"),
    "ibase": ("xdut.ip", "xdut.in"),
    "qbase": ("xdut.qp", "xdut.qn"),
    "sum": ("xdut.sum_p", "xdut.sum_n"),
    "limin": ("xdut.xlimiter.ina", "xdut.xlimiter.inb"),
    "gain1": ("xdut.xlimiter.gain1p", "xdut.xlimiter.gain1n"),
    "gain2": ("xdut.xlimiter.gainp", "xdut.xlimiter.gainn"),
    "limit": ("xdut.xlimiter.limp", "xdut.xlimiter.limn"),
    "out": ("clk_out_p", "clk_out_n"),
}
BIAS = {name: f"xdut.{name}" for name in ("vbn", "vpaf", "vlim", "vgdac", "vsgn", "vka")}


def state_name(band, code, trim):
    return f"band{band}_code{code}_trim{trim}"


def expected_files():
    """{file name: node name} of every sweep the deck writes."""
    files = {}
    for state in STATES:
        files |= {f"{state_name(*state)}_{pair}_{mode}.txt": pair for pair in PAIRS for mode in ("odd", "even")}
        files |= {f"{state_name(*state)}_{node}.txt": node for node in BIAS}
    return files


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def deck(header, netlist, vdig):
    lines = rotator.deck_head("node impedance of the whole rotator in every state", header, netlist) + [
        "vsrcp srcp 0 {vdd}",
        "vsrcn srcn 0 {vdd}",
        "rsrcp srcp clk_in_p 50",
        "rsrcn srcn clk_in_n 50",
    ]
    pins = list(rotator.code_pins(0))
    lines += [f"v{pin} {pin} 0 dc 0" for pin in pins]
    lines += [f"vt{bit} t{bit} 0 dc 0" for bit in range(4)]
    lines.append("vband band 0 dc 0")
    lines += rotator.dut_and_load()

    # test currents, off until the control block sets them
    for pair, (positive, negative) in PAIRS.items():
        lines += [f"i{pair}p 0 {positive} dc 0 ac 0", f"i{pair}n 0 {negative} dc 0 ac 0"]
    lines += [f"i{name} 0 {node} dc 0 ac 0" for name, node in BIAS.items()]

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, code, trim in STATES:
        state = state_name(band, code, trim)
        levels = rotator.code_pins(code)
        lines += [f"alter @v{pin}[dc] = {vdig * levels[pin]:g}" for pin in pins]
        lines += [f"alter @vt{bit}[dc] = {vdig * (trim >> bit & 1):g}" for bit in range(4)]
        lines.append(f"alter @vband[dc] = {vdig * band:g}")
        for pair, (positive, negative) in PAIRS.items():
            for mode, phase, sign in (("odd", 180, "-"), ("even", 0, "+")):
                lines += [
                    f"alter @i{pair}p[acmag] = 1",
                    f"alter @i{pair}n[acmag] = 1",
                    f"alter @i{pair}n[acphase] = {phase}",
                    f"ac {SWEEP}",
                    f"let z = (v({positive}) {sign} v({negative})) / 2",
                    "let zre = real(z)",
                    "let zim = imag(z)",
                    f"wrdata {state}_{pair}_{mode}.txt zre zim",
                    "destroy all",
                ]
            lines += [f"alter @i{pair}p[acmag] = 0", f"alter @i{pair}n[acmag] = 0", f"alter @i{pair}n[acphase] = 0"]
        for name, node in BIAS.items():
            lines += [
                f"alter @i{name}[acmag] = 1",
                f"ac {SWEEP}",
                f"let zre = real(v({node}))",
                f"let zim = imag(v({node}))",
                f"wrdata {state}_{name}.txt zre zim",
                "destroy all",
                f"alter @i{name}[acmag] = 0",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# figure
# ----------------------------------------------------------------------------

def least_resistance(folder, names):
    """Smallest resistance at any reactance zero over the named sweeps, by sweep."""
    found, by_sweep = [], {}
    missing = [name for name in names if not (Path(folder) / name).is_file()]
    if missing:
        raise measure.MeasureError(f"{len(missing)} expected sweeps are missing, the first {missing[0]}")
    for name in names:
        table = measure.read_table(Path(folder) / name)
        for column in ("frequency", "zre", "zim"):
            if column not in table:
                raise measure.MeasureError(f"{name}: no column {column}")
        zeros = measure.reactance_zeros(table["frequency"], table["zre"] + 1j * table["zim"])
        by_sweep[name] = min((resistance for _, resistance in zeros), default=None)
        found += [resistance for _, resistance in zeros]
    if not found:
        raise measure.MeasureError("no reactance zero in any sweep, so the figure has nothing to judge")
    return min(found), by_sweep


def main():
    header, netlist, folder, vdig = environment("header", "netlist", "dir", "vdig").values()
    (Path(folder) / "stability.sp").write_text(deck(header, netlist, float(vdig)))
    run_ngspice(folder, "stability.sp", "stability.log")
    files = expected_files()
    least, by_sweep = least_resistance(folder, list(files))

    # worst of each node over its modes and states
    for node in list(PAIRS) + list(BIAS):
        values = [value for name, value in by_sweep.items() if files[name] == node and value is not None]
        if values:
            print(f"min_re_{node}_ohm = {min(values):.6g}")
    print(f"sweeps = {len(by_sweep)}")
    print(f"states = {len(STATES)}")
    print(f"min_re_ohm = {least:.6g}")
    print(f"cpu_s = {children_cpu_s():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("stability", main, (measure.MeasureError,))
