"""Wiring capacitance of the ring pair's nets and the largest coupling between its two rings,
read from the extracted netlist ($SIGNOFF_NETLIST, or the path given)."""

import os
import re
import sys
import time
from collections import defaultdict

CELL = "ring_pair"
SHARED = {"vss"}
MASTER_PORTS = {"ictl_m", "en_m", "vdd_m"} | {f"pm{k}" for k in range(8)}
SLAVE_PORTS = {"ictl_s", "en_s", "vdd_s"} | {f"ps{k}" for k in range(8)}
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def ring_of(net):
    if net in SHARED:
        return None
    if net in MASTER_PORTS or net.startswith("xmaster_"):
        return "master"
    if net in SLAVE_PORTS or net.startswith("xslave_"):
        return "slave"
    raise ValueError(f"net {net} belongs to neither ring")


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def lines_of(path):
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


def read_capacitors(path):
    """Capacitors of the cell's subcircuit as (net, net, farads)."""
    capacitors = []
    inside = found = False
    for line in lines_of(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == CELL
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"capacitor line cut short: {line}")
            capacitors.append((fields[1], fields[2], farads(fields[3])))
    if not found:
        raise ValueError(f"{path} has no subcircuit {CELL}")
    if not capacitors:
        raise ValueError(f"{path} has no capacitor in {CELL}")
    return capacitors


def net_totals(capacitors):
    totals = defaultdict(float)
    for first, second, value in capacitors:
        totals[first] += value
        totals[second] += value
    return totals


def worst_coupling(capacitors, totals):
    """Largest capacitance between a master net and a slave net, as a share of the smaller of the two nets' totals."""
    worst = (0.0, None, None, 0.0)
    for first, second, value in capacitors:
        rings = {ring_of(first), ring_of(second)}
        if rings != {"master", "slave"}:
            continue
        ratio = value / min(totals[first], totals[second])
        if ratio > worst[0]:
            worst = (ratio, first, second, value)
    return worst


def counterpart(net):
    """The slave net drawn for a master net."""
    if net in MASTER_PORTS:
        return net[:-2] + "_s" if net.endswith("_m") else "ps" + net[2:]
    if net.startswith("xmaster_"):
        return "xslave_" + net[len("xmaster_"):]
    raise ValueError(f"net {net} is not a net of the master")


def mirror_pairs(totals):
    """Every master net with its slave counterpart, as (master, slave, master farads, slave farads)."""
    pairs = []
    matched = set()
    for net in sorted(totals):
        if ring_of(net) != "master":
            continue
        other = counterpart(net)
        if other not in totals:
            raise ValueError(f"master net {net} has no slave counterpart {other}")
        pairs.append((net, other, totals[net], totals[other]))
        matched.add(other)
    unmatched = [net for net in totals if ring_of(net) == "slave" and net not in matched]
    if unmatched:
        raise ValueError(f"slave nets without a master counterpart: {', '.join(sorted(unmatched))}")
    return pairs


def summary(path):
    capacitors = read_capacitors(path)
    totals = net_totals(capacitors)
    for net in ("ictl_m", "ictl_s"):
        if totals.get(net, 0.0) <= 0.0:
            raise ValueError(f"{path} gives no capacitance on {net}")
    ratio, first, second, value = worst_coupling(capacitors, totals)
    pairs = mirror_pairs(totals)
    widest = max(pairs, key=lambda pair: abs(pair[2] - pair[3]))
    figures = {
        "coupling_ppm": ratio * 1e6,
        "mirror_diff_ff": abs(widest[2] - widest[3]) * 1e15,
        "ictl_m_ff": totals["ictl_m"] * 1e15,
        "ictl_s_ff": totals["ictl_s"] * 1e15,
    }
    for prefix, ring in (("pm", "m"), ("ps", "s")):
        phases = [totals.get(f"{prefix}{k}", 0.0) * 1e15 for k in range(8)]
        if min(phases) <= 0.0:
            raise ValueError(f"{path} gives no capacitance on a phase of {prefix}0..{prefix}7")
        figures[f"phase_{ring}_min_ff"] = min(phases)
        figures[f"phase_{ring}_max_ff"] = max(phases)
        figures[f"phase_{ring}_spread_ff"] = max(phases) - min(phases)
        for k, phase in enumerate(phases):
            figures[f"{prefix}{k}_ff"] = phase
    return figures, (first, second, value), pairs, widest[:2]


def main(argv):
    start = time.process_time()
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        sys.exit("no netlist: give a path or set SIGNOFF_NETLIST")
    figures, (first, second, value), pairs, widest = summary(path)
    print(f"{'master net':<28} {'slave net':<28} {'master fF':>10} {'slave fF':>10} {'difference':>10}")
    for master, slave, master_farads, slave_farads in pairs:
        print(f"{master:<28} {slave:<28} {master_farads * 1e15:10.3f} {slave_farads * 1e15:10.3f} "
              f"{(master_farads - slave_farads) * 1e15:10.3f}")
    print(f"largest mirror difference: {widest[0]} against {widest[1]}")
    if first is None:
        print("largest coupling: no capacitor joins the two rings")
    else:
        print(f"largest coupling: {first} to {second}, {value * 1e18:.3f} aF")
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")
    print(f"cpu_s = {time.process_time() - start:.2f}")


if __name__ == "__main__":
    main(sys.argv)
