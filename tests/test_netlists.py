import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
MULTIPLIER = re.compile(r"(?<=\s)(m|mult)=(\S+)", re.I)


def unmatched_multipliers(text):
    """Device lines whose m= has no equal mult=, as (line number, line)."""
    faults = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        body = line.split("$", 1)[0]
        if not body.strip() or body.lstrip().startswith("*"):
            continue
        values = {key.lower(): value for key, value in MULTIPLIER.findall(body)}
        if "m" in values and values.get("mult") != values["m"]:
            faults.append((number, line))
    return faults


def test_every_m_device_carries_its_mult():
    files = sorted(CIRCUITS.glob("*.spice"))
    assert files, "no circuits found"
    faults = [f"{path.name}:{number}: {line}" for path in files
              for number, line in unmatched_multipliers(path.read_text())]
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("line, bad", [
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8", False),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8", True),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=4", True),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 mult=8 m=8", False),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 $ mult=8 in a comment only", True),
    ("* m=8 in a comment line", False),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1", False),
])
def test_multiplier_rule(line, bad):
    assert bool(unmatched_multipliers(line)) is bad


BENCHES = CIRCUITS.parent / "benches"
# subcircuits that the drawn ring pair holds, which an extracted cell no longer defines
INSIDE_PAIR = {"ring", "ring_stage", "ring_bias"}


def instantiated(text):
    """Subcircuit names of the X lines of a netlist, continuation lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    names = []
    for line in statements:
        fields = [field for field in line.split("$", 1)[0].split() if "=" not in field]
        if len(fields) > 1 and fields[0].lower().startswith("x"):
            names.append(fields[-1].lower())
    return names


def test_no_deck_instantiates_a_subcircuit_inside_the_ring_pair():
    decks = sorted(BENCHES.glob("*.sp")) + [CIRCUITS / "lane.spice"]
    found = [f"{path.name}: {name}" for path in decks for name in instantiated(path.read_text())
             if name in INSIDE_PAIR]
    assert not found, "\n".join(found)
    assert any("ring_pair" in instantiated(path.read_text()) for path in decks)


def test_no_deck_reaches_into_the_pair_by_an_old_path():
    decks = sorted(BENCHES.glob("*.sp")) + sorted(BENCHES.glob("*.py")) + [CIRCUITS / "lane.spice"]
    found = [path.name for path in decks if re.search(r"\bxring[_a-z]*\.|circuits/ring(_stage)?\.spice", path.read_text())]
    assert not found, found


@pytest.mark.parametrize("text, names", [
    ("xpair a b c ring_pair", ["ring_pair"]),
    ("xstage a b\n+ c d ring_stage m=2 mult=2 $ comment ring", ["ring_stage"]),
    ("* xring a b ring\nxa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1", ["sky130_fd_pr__nfet_01v8"]),
])
def test_instantiated_reads_the_subcircuit_name(text, names):
    assert instantiated(text) == names
