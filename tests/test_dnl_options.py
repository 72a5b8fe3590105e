import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dnl  # noqa: E402


@pytest.mark.parametrize("temperature", [-40, -0.5])
def test_cold_sweeps_shunt_every_node(temperature):
    assert dnl.shunt_option(temperature) == "rshunt=1e12"


@pytest.mark.parametrize("temperature", [0, 27, 110])
def test_other_sweeps_run_without_a_shunt(temperature):
    assert dnl.shunt_option(temperature) == ""


def test_the_deck_takes_the_shunt_on_its_options_line():
    options = [line for line in dnl.DECK.read_text().splitlines() if line.startswith(".option")]
    assert len(options) == 1 and options[0].endswith("$SHUNT")
