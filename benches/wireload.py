# ----------------------------------------------------------------------------
# wireload.py  extracted wire loads and balance of vmcore
# ----------------------------------------------------------------------------
import math
from pathlib import Path

from benches.ngspice import BenchError
from model.measure import spice_value

CELL     = "vmcore"
BUSES    = {"bus": ("xpi_bus", "xpq_bus"), "dbus": ("xpi_dbus", "xpq_dbus")}
STEERING = [(f"w{path}{n}", f"w{path}{n}b") for path in "iq" for n in range(9)]
SIGNS    = [("si", "sib"), ("sq", "sqb")]
def cell_lines(netlist, cell=CELL):
    """(line number, words) of each element line in the cell's .subckt body."""
    body, inside, last, seen = [], False, None, False
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if last is not None:
                last.extend(" ".join(words)[1:].split())
            continue

        head, last = words[0].lower(), None
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen = seen or inside
        elif head.startswith(".ends"):
            inside = False
        elif inside and not head.startswith("."):
            last = words
            body.append((number, words))
    if not seen:
        raise BenchError(f"{netlist} holds no .subckt {cell}")
    return body


def net_totals(netlist, cell=CELL):
    """{net: total capacitance in F} from every capacitor of the cell.

    A capacitor between two nets counts on both. Capacitors are C lines or
    cparasitic instances, and an unreadable one fails the bench.
    """
    totals = {}
    for number, words in cell_lines(netlist, cell):
        options = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word.lower() for word in words if "=" not in word]
        if plain[0].startswith("c"):
            text = plain[3] if len(plain) >= 4 else None
        elif plain[-1] == "cparasitic":
            text = options.get("c")
            plain = plain[:3] if len(plain) == 4 else []
        else:
            continue
        try:
            value = spice_value(text or "")
            if len(plain) < 3 or value < 0 or not math.isfinite(value):
                raise ValueError(text)
        except ValueError:
            raise BenchError(f"{netlist}, line {number}: unreadable capacitor '{' '.join(words)}'") from None
        for net in {plain[1], plain[2]}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def balance_pct(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


def figures(netlist, cell=CELL):
    """{name: value} of the bus totals, line loads and their imbalances."""
    totals = net_totals(netlist, cell)
    wanted = [net for pair in [*BUSES.values(), *STEERING, *SIGNS] for net in pair]
    missing = [net for net in wanted if totals.get(net, 0.0) <= 0]
    if missing:
        raise BenchError(f"no extracted capacitance on {', '.join(missing[:6])}"
                         f"{' and more' if len(missing) > 6 else ''} in {cell}; the wire balance needs"
                         " the extracted netlist, so this bench cannot run on the schematic")

    found = {}
    for name, (i_net, q_net) in BUSES.items():
        found[f"wire_{name}_i_ff"] = 1e15 * totals[i_net]
        found[f"wire_{name}_q_ff"] = 1e15 * totals[q_net]
        found[f"{name}_balance_pct"] = balance_pct(totals[i_net], totals[q_net])
    found["bus_balance_worst_pct"] = max(found["bus_balance_pct"], found["dbus_balance_pct"])

    for true, complement in [*STEERING, *SIGNS]:
        found[f"wire_{true}_ff"] = 1e15 * totals[true]
        found[f"wire_{complement}_ff"] = 1e15 * totals[complement]
    found["steering_balance_pct"] = max(balance_pct(totals[a], totals[b]) for a, b in STEERING)
    found["sign_balance_pct"] = max(balance_pct(totals[a], totals[b]) for a, b in SIGNS)
    found["line_balance_pct"] = max(found["steering_balance_pct"], found["sign_balance_pct"])
    return found
