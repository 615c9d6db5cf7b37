# ----------------------------------------------------------------------------
# vmphase.py  modulator phase error over the octant codes
# ----------------------------------------------------------------------------
"""Command bench: vmcore alone at 14 GHz, one run for each octant code.

I and Q come in quadrature from ideal sources behind 50 ohm, each side a
sine around 1.75 V, 60 mVppd. Steering lines and signs are DC levels at
vdig from the weight table. The DAC and keep-alive gates come from replica mirrors at 40 uA and
20 uA, and vsgn from an ideal source at the bias block's level.

The bench also prints the extracted wire loads of the I and Q buses and of
the steering lines, with their balance. A schematic netlist has no wire
loads and fails the bench.
"""

from pathlib import Path

from benches import wireload
from benches.ngspice import bench_main, environment, run as run_ngspice
from benches.rotator import pin_levels
from model import measure, weights

FREQUENCY = 14e9
BASE_V    = 1.75
SWING_VPP = 0.060     # differential
VSGN_V    = 1.35      # 1.7 Vbe, as the bias block's shunt gives
STOP_NS   = 2.0
WINDOW_NS = 1.0       # last whole periods before the stop
CODES     = list(range(0, weights.CODES, weights.CODES // 8))
BUS       = [f"w{path}{n}" for path in "iq" for n in range(9)]


def levels(code):
    """{pin: 0 or 1} for one code; each pin's complement takes the other level."""
    return pin_levels(code, "wi", "wq")


def deck(header, netlist, vdd, vdig):
    amplitude = SWING_VPP / 4
    lines = [
        "* vmcore phase error over the octant codes",
        f".include {header}",
        f".include {netlist}",
        f"vcc vcc 0 {vdd}",
        "",
        "* bias replicas",
        "igd  vcc vgdac 40u",
        "xngd vgdac vgdac 0 0 sg13_hv_nmos w=16u l=1u",
        "ika  vcc vka 20u",
        "xnka vka vka 0 0 sg13_hv_nmos w=4u l=1u",
        f"vsgn vsgn 0 {VSGN_V}",
        "",
        "* I as cosine, Q as sine, behind 50 ohm",
        f"vsip sip 0 sin({BASE_V} {amplitude} {FREQUENCY:g} 0 0 90)",
        f"vsin sin 0 sin({BASE_V} {-amplitude} {FREQUENCY:g} 0 0 90)",
        f"vsqp sqp 0 sin({BASE_V} {amplitude} {FREQUENCY:g} 0 0 0)",
        f"vsqn sqn 0 sin({BASE_V} {-amplitude} {FREQUENCY:g} 0 0 0)",
        "rip sip ip 50",
        "rin sin in 50",
        "rqp sqp qp 50",
        "rqn sqn qn 50",
        "",
        "* bits and signs",
    ]
    for pin in levels(CODES[0]):
        lines += [f"v{pin} {pin} 0 dc 0", f"v{pin}b {pin}b 0 dc 0"]
    bits = " ".join(f"{pin} {pin}b" for pin in BUS)
    lines += [
        "",
        f"xdut ip in qp qn outp outn si sib sq sqb {bits} vgdac vsgn vka vcc 0 vmcore",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        for pin, level in levels(code).items():
            lines += [f"alter v{pin} dc = {vdig * level}", f"alter v{pin}b dc = {vdig * (1 - level)}"]
        lines += [
            f"tran 1p {STOP_NS}n 0 1p",
            "let vin = v(ip) - v(in)",
            "let vout = v(outp) - v(outn)",
            f"wrdata code{code}.txt vin vout",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def phases(folder):
    """({code: output phase against I}, largest drift between the window's halves)."""
    stop = STOP_NS * 1e-9
    start = stop - WINDOW_NS * 1e-9
    middle = (start + stop) / 2
    found, drift = {}, 0.0
    for code in CODES:
        table = measure.read_table(folder / f"code{code}.txt")
        time = table["time"]
        measure.reached(time, stop)
        found[code] = (measure.fundamental_phase_deg(time, table["vout"], FREQUENCY, start, stop)
                       - measure.fundamental_phase_deg(time, table["vin"], FREQUENCY, start, stop)) % 360.0
        drift = max(drift, abs(measure.settled_drift_deg(time, table["vout"], table["vin"], FREQUENCY,
                                                         (start, middle), (middle, stop), f"code {code}")))
    return found, drift


def main():
    settings = environment("header", "netlist", "dir", "vdd", "vdig")
    folder = Path(settings["dir"])

    # wire balance
    balance = wireload.figures(settings["netlist"])
    for name, value in balance.items():
        print(f"{name} = {value:.4g}")

    (folder / "vmphase.sp").write_text(deck(settings["header"], settings["netlist"], float(settings["vdd"]),
                                            float(settings["vdig"])))
    run_ngspice(folder, "vmphase.sp", "vmphase.log")

    found, drift = phases(folder)
    errors = measure.code_errors_deg(found, weights.STEP_DEG)
    for code in CODES:
        print(f"phase_code{code}_deg = {found[code]:.6g}")
    for code in CODES:
        print(f"error_code{code}_deg = {errors[code]:.6g}")
    print(f"rms_8_deg = {measure.rms(errors.values()):.6g}")
    print(f"window_drift_max_deg = {drift:.6g}")
    print(f"transients = {len(CODES)}")
    return 0


if __name__ == "__main__":
    bench_main("vmphase", main, (measure.MeasureError, KeyError))
