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
