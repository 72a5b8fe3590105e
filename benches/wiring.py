"""Estimated wiring inside the drawn ring pair, placed beside the schematic pair only.

A deck marks the place with $PAIR_WIRING after its ring_pair instance. The extracted pair is one flat
subcircuit that carries its own wiring, so the placeholder expands to nothing there.
"""

import re

# estimates per ring, fF, from the pair drawn at these sizes (layout branch commit a7183d7, Magic extraction,
# every capacitor on a net summed and lumped to ground, slave's figures)
PHASE_FF = (75.80, 82.44, 76.17, 89.10, 79.67, 91.33, 79.09, 83.52)
CONTROL_FF = 306.79
ENABLE_FF = 86.46
RAIL_FF = {"rail_p": (126.03, 114.33, 118.44, 122.51), "rail_n": (81.83, 70.59, 76.74, 78.16)}
# inner nets of the ring, by their path below the ring's instance
INNER_FF = {"vbn": 297.09, "en_b": 146.85, "xbias.copy_d": 200.23}

PLACEHOLDER = "$PAIR_WIRING"
CELL = "ring_pair"
STAGES = 4
HALVES = (("xmaster", "m", "pm"), ("xslave", "s", "ps"))
SCHEMATIC = re.compile(r"^\s*\.subckt\s+ring_stage\b", re.I | re.M)


class WiringError(ValueError):
    pass


def schematic_pair(cells):
    """True when the cell netlist holds the schematic pair, which defines ring_stage."""
    return bool(SCHEMATIC.search(cells))


def _statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def pair_ports(cells):
    for line in _statements(cells):
        fields = line.split("$", 1)[0].split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1].lower() == CELL:
            return [field.lower() for field in fields[2:]]
    raise WiringError(f"cell netlist defines no {CELL}")


def pair_instances(text):
    """(name, nodes) of every ring_pair instance in a deck, continuation lines joined."""
    found = []
    for line in _statements(text):
        fields = [field for field in line.split("$", 1)[0].split() if "=" not in field]
        if len(fields) > 1 and fields[0].lower().startswith("x") and fields[-1].lower() == CELL:
            found.append((fields[0], fields[1:-1]))
    return found


def capacitors(name, nodes, ports, ground):
    """Wire estimates of one ring pair instance, on the nodes it connects and on its inner rails."""
    if len(nodes) != len(ports):
        raise WiringError(f"{name}: {len(nodes)} nodes on a {CELL} of {len(ports)} ports")
    net = dict(zip(ports, nodes))
    lines = []
    for half, suffix, phase in HALVES:
        control = net[f"ictl_{suffix}"]
        if control != ground:
            lines.append(f"cw{name}_{half}_ictl {control} {ground} {CONTROL_FF:g}f")
        enable = net[f"en_{suffix}"]
        if enable != ground:
            lines.append(f"cw{name}_{half}_en {enable} {ground} {ENABLE_FF:g}f")
        for k in range(8):
            node = net[f"{phase}{k}"]
            if node != ground:
                lines.append(f"cw{name}_{half}_ph{k} {node} {ground} {PHASE_FF[k]:g}f")
        for k in range(STAGES):
            for rail, values in RAIL_FF.items():
                lines.append(f"cw{name}_{half}_s{k}_{rail} {name}.{half}.xstage{k}.{rail} {ground} {values[k]:g}f")
        for path, value in INNER_FF.items():
            label = path.replace(".", "_")
            lines.append(f"cw{name}_{half}_{label} {name}.{half}.{path} {ground} {value:g}f")
    return lines


def expand(text, cells):
    """The deck with $PAIR_WIRING replaced by the cell's inner wiring, or by nothing for an extracted pair."""
    if PLACEHOLDER not in text:
        return text
    if not schematic_pair(cells):
        return text.replace(PLACEHOLDER, "* wiring of the extracted pair is in the cell")
    ports = pair_ports(cells)
    instances = pair_instances(text)
    if len(instances) != 1:
        raise WiringError(f"{len(instances)} {CELL} instances beside {PLACEHOLDER}, expected one")
    name, nodes = instances[0]
    if len(nodes) != len(ports):
        raise WiringError(f"{name}: {len(nodes)} nodes on a {CELL} of {len(ports)} ports")
    ground = nodes[ports.index("vss")]
    lines = ["* wire estimates inside the schematic ring pair"] + capacitors(name, nodes, ports, ground)
    return text.replace(PLACEHOLDER, "\n".join(lines))
