# ----------------------------------------------------------------------------
# loopgain.py  loop gain and phase margin of the bias loops
# ----------------------------------------------------------------------------
"""Command bench: each bias loop broken at one device terminal.

The whole rotator sits at its operating point (clock held at its crossing,
code 8, trim 8, band 1), with iref fed as from the chip's bias block: 100 uA
behind 100 kohm and 0.5 pF. A copy of the netlist splits the named terminal
with a 0 V probe source and a 0 A probe current, so the operating point is
the circuit's own; Middlebrook's voltage and current injections then give
the loop gain, whose phase margin is printed for each loop.

A differential loop is split on both sides and driven in antiphase, and the
half-difference of the two sides is used. One side alone leaves the other
side's loop closed and reads about T/2 / (1 + T/2), under 1 for any T.
"""

import cmath
import math
from pathlib import Path

import numpy as np

from benches import rotator
from benches.rotator import children_cpu_s
from benches.ngspice import BenchError, bench_main, environment, run as run_ngspice
from model import measure


# loop: (subcircuit, device or (true, complement) pair, word of its line split from its net)
LOOPS = {
    "beta":   ("bias",    "xmh",            2),     # helper gate on iref
    "vpaf":   ("bias",    "xm2",            2),     # pass device gate on nx
    "vsgn":   ("bias",    "xqs",            2),     # shunt base on nsb
    "gain":   ("limiter", ("xrrp", "xrrn"), 1),     # return resistors on gainn, gainp
    "offset": ("limiter", ("xrep", "xren"), 1),     # sense resistors on outp, outn
}
INSTANCES = {"bias": "xbias", "limiter": "xlimiter"}
SWEEP = "dec 20 1k 100g"

# DC loop gain each loop must keep, in dB. The schematic gave 29.7 to 30.6,
# 60.0 to 79.3 and 35.2 to 37.0 dB over the three corners; a probe outside
# the loop, or a loop that has lost a stage, reads far below these. The
# offset loop needs 14 dB to hold the limiting stage's output offset (28 mV at
# most over the ten samples at tt) under 5 mV, about 0.5 % of duty; it gave
# 21.2 to 24.2 dB. The gain loop needs 12 dB to hold the second stage's output
# within a fifth of its 205 mV offset in sample 5; it gave 16.3 to 22.0 dB.
DC_GAIN_MIN_DB = {
    "beta":   20.0,
    "vpaf":   40.0,
    "vsgn":   20.0,
    "gain":   12.0,
    "offset": 14.0,
}


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def split_terminal(netlist, cell, device, terminal, side="", phase=0):
    """Netlist with device's terminal moved to a new net, probe_y plus side.

    The probe sources carry side in their names and phase (degrees) in their
    AC values. Returns (text, net): the original net is the probe's x side.
    """
    lines = netlist.splitlines()
    inside, hits = False, []
    for n, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].lower() == device:
            hits.append(n)
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} devices named {device} in .subckt {cell}, one expected")
    words = lines[hits[0]].split()
    if terminal < 1 or terminal >= len(words) or "=" in words[terminal]:
        raise BenchError(f"{device} has no terminal {terminal}")
    net = words[terminal]
    words[terminal] = f"probe_y{side}"
    lines[hits[0]] = " ".join(words)
    # the probe sits inside the cell, beside the device
    ends = next(n for n in range(hits[0], len(lines)) if lines[n].split() and lines[n].split()[0].lower().startswith(".ends"))
    lines[ends:ends] = [f"vprobe{side} probe_y{side} {net} dc 0 ac 0 {phase}", f"iprobe{side} 0 {net} dc 0 ac 0 {phase}"]
    return "\n".join(lines) + "\n", net


def probe_sides(device):
    """[(device, side, phase)]: one probe, or two in antiphase for a pair."""
    if isinstance(device, str):
        return [(device, "", 0)]
    true, complement = device
    return [(true, "_p", 0), (complement, "_n", 180)]


def split_loop(netlist, cell, device, terminal):
    """Netlist with every probe of one loop in place, and the probes' sides."""
    sides = probe_sides(device)
    for name, side, phase in sides:
        netlist, _ = split_terminal(netlist, cell, name, terminal, side, phase)
    return netlist, [side for _, side, _ in sides]


def half_difference(template, sides):
    """ngspice expression of the loop's own signal: one side, or half of p less n."""
    if len(sides) == 1:
        return template.format(sides[0])
    return f"({template.format(sides[0])} - {template.format(sides[1])}) / 2"


def injections(probe, sides, sweep=SWEEP):
    """Control lines of the voltage and then the current injection at probe's sides."""
    return [
        *[f"alter @v.{probe}.vprobe{side}[acmag] = 1" for side in sides],
        f"ac {sweep}",
        f"let vy = {half_difference('v(' + probe + '.probe_y{})', sides)}",
        "let vyr = real(vy)", "let vyi = imag(vy)",
        "wrdata voltage.txt vyr vyi",
        *[f"alter @v.{probe}.vprobe{side}[acmag] = 0" for side in sides],
        *[f"alter @i.{probe}.iprobe{side}[acmag] = 1" for side in sides],
        f"ac {sweep}",
        f"let iv = {half_difference('i(v.' + probe + '.vprobe{})', sides)}",
        "let ivr = real(iv)", "let ivi = imag(iv)",
        "wrdata current.txt ivr ivi",
    ]


def deck(header, netlist, instance, sides=("",)):
    lines = rotator.deck_head("loop gain of one bias loop", header, netlist) + [
        "rref  vcc   iref 100k",
        "cref  iref  0 0.5p",
        "vsrcp srcp 0 {vdd}",
        "vsrcn srcn 0 {vdd}",
        "rsrcp srcp clk_in_p 50",
        "rsrcn srcn clk_in_n 50",
    ]
    # code 8, trim 8, band 1
    for pin, level in rotator.code_pins(8).items():
        lines.append(f"v{pin} {pin} 0 {{vdig * {level}}}")
    lines += ["vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 {vdig}", "vband band 0 {vdig}"]
    probe = f"xdut.{instance}"
    lines += rotator.dut_and_load()

    # 1 pS on every node: without it the vpaf deck found no operating point at
    # fast_hot (an HBT thermal node went to NaN), and with it the tt figures
    # are unchanged.
    lines += [".options rshunt=1e12"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *[f"print v({probe}.probe_y{side})" for side in sides],
        *injections(probe, sides),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# loop gain
# ----------------------------------------------------------------------------

def loop_gain(vy, i_probe):
    """Middlebrook's loop gain from the two injections.

    vy: the device side of the probe under a 1 V voltage injection, whose
    other side is then vy - 1; i_probe: the probe source's current (from y
    through it to x) under a 1 A current injection into x. T is positive
    real at DC for negative feedback.
    """
    vy, i_probe = (np.asarray(value, complex) for value in (vy, i_probe))
    t_voltage = -(vy - 1) / vy
    t_current = -(1 + i_probe) / i_probe
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, gain):
    """(margin in degrees, frequency in Hz) at the worst crossing of |T| through 1.

    A loop whose gain never reaches 1, or stays above 1 over the whole sweep,
    has no margin to give, and fails.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and gain must be of one length, two points at least")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise measure.MeasureError("frequency must be positive and increase")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise measure.MeasureError("the loop gain is not finite and non-zero everywhere")
    if np.all(magnitude > 1):
        raise measure.MeasureError("the loop gain stays above 1 over the whole sweep")
    above = magnitude > 1
    found = []
    for n in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = math.log(magnitude[n]) / (math.log(magnitude[n]) - math.log(magnitude[n + 1]))
        crossing = math.exp(math.log(frequency[n]) + fraction * math.log(frequency[n + 1] / frequency[n]))
        phase = math.degrees(cmath.phase(gain[n])) + fraction * measure.wrap_deg(
            math.degrees(cmath.phase(gain[n + 1]) - cmath.phase(gain[n])))
        found.append((180.0 - abs(measure.wrap_deg(phase)), crossing))
    if not found:
        raise measure.MeasureError(f"the loop gain never reaches 1 (at most {magnitude.max():.3g}), so no loop was measured")
    return min(found)


def loop_figures(loops, minimum_db=DC_GAIN_MIN_DB):
    """{name: value} of every loop's gain and margin, from {loop: (frequency, gain)}.

    A loop whose DC gain sits below its minimum fails, as a probe outside the
    loop or a loop that has lost its gain would.
    """
    if not loops:
        raise measure.MeasureError("no loop was measured")
    found, margins = {}, []
    for name, (frequency, gain) in loops.items():
        dc_db = 20 * math.log10(abs(gain[0]))
        if not dc_db >= minimum_db[name]:
            raise measure.MeasureError(f"{name}: DC loop gain {dc_db:.1f} dB, below its minimum of {minimum_db[name]} dB")
        margin, crossover = phase_margin(frequency, gain)
        found[f"dc_gain_{name}_db"] = dc_db
        found[f"crossover_{name}_hz"] = crossover
        found[f"pm_{name}_deg"] = margin
        margins.append(margin)
    found["pm_min_deg"] = min(margins)
    found["loops"] = len(margins)
    return found


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run_loop(settings, name):
    cell, device, terminal = LOOPS[name]
    folder = Path(settings["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    text, sides = split_loop(Path(settings["netlist"]).read_text(), cell, device, terminal)
    (folder / "cells.spice").write_text(text)
    (folder / "deck.sp").write_text(deck(settings["header"], folder / "cells.spice", INSTANCES[cell], sides))
    run_ngspice(folder, "deck.sp", "ngspice.log")
    return read_loop(folder, name)


def read_loop(folder, name):
    """(frequency, loop gain) from the two injections' files in folder."""
    voltage = measure.read_table(Path(folder) / "voltage.txt")
    current = measure.read_table(Path(folder) / "current.txt")
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or np.any(current["frequency"] != frequency):
        raise BenchError(f"{name}: the two sweeps differ")
    gain = loop_gain(voltage["vyr"] + 1j * voltage["vyi"], current["ivr"] + 1j * current["ivi"])
    return frequency, gain


def main():
    settings = environment("header", "netlist", "dir")
    for name, value in loop_figures({name: run_loop(settings, name) for name in LOOPS}).items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {children_cpu_s():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("loopgain", main, (measure.MeasureError,))
