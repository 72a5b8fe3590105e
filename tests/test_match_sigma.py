import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import match_sigma  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

STAGE = """.subckt ring_stage in_p in_n out_p out_n ictl vbn vdd vss
xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xtail_n rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ring_stage
.subckt other a b
xtail_n a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_sigma_follows_the_kit_area_law():
    _, gate, sigma = match_sigma.device(STAGE.splitlines()[1])
    assert gate == "ictl"
    assert sigma == pytest.approx(1.089e-2 / math.sqrt(16))


def test_nmos_gate_is_lowered_and_pmos_gate_raised():
    text, sigmas = match_sigma.shift(STAGE, "ring_stage", ["xtail_p", "xtail_n"])
    lines = text.splitlines()
    assert "xtail_p rail_p ictl_xtail_p_shift vdd" in text
    assert "xtail_n rail_n vbn_xtail_n_shift vss" in text
    pmos = next(line for line in lines if line.startswith("vxtail_p_shift"))
    nmos = next(line for line in lines if line.startswith("vxtail_n_shift"))
    assert pmos.split()[1:3] == ["ictl_xtail_p_shift", "ictl"]
    assert float(pmos.split()[3]) == pytest.approx(2.7225e-3, rel=1e-4)
    assert float(nmos.split()[3]) == pytest.approx(-3.356e-3 / 2, rel=1e-4)
    assert sigmas["xtail_n"] == pytest.approx(3.356e-3 / 2)


def test_only_the_named_subcircuit_is_shifted():
    text, _ = match_sigma.shift(STAGE, "ring_stage", ["xtail_n"])
    assert "xtail_n a b 0 0" in text
    assert sum(line.startswith("v") for line in text.splitlines()) == 1


def test_share_scales_with_the_root_of_the_draws():
    one = match_sigma.share(500e6, 505e6, 1)
    four = match_sigma.share(500e6, 505e6, 4)
    assert one == pytest.approx(100 * 0.01 * math.sqrt(2))
    assert four == pytest.approx(one / 2)
    assert match_sigma.share(500e6, 495e6, 1) == pytest.approx(-one)


def test_root_sum():
    assert match_sigma.root_sum([0.3, -0.4]) == pytest.approx(0.5)


def test_a_missing_instance_fails():
    with pytest.raises(MeasureError):
        match_sigma.shift(STAGE, "ring_stage", ["xtail_p", "xkeep_na"])


def test_a_garbled_device_fails():
    with pytest.raises(MeasureError):
        match_sigma.device("xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 m=4 mult=4")
    with pytest.raises(MeasureError):
        match_sigma.device("xtail_p rail_p ictl vdd vdd nokit_pfet w=4 l=1")
    with pytest.raises(MeasureError):
        match_sigma.device("xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4")


def test_a_dead_ring_fails():
    with pytest.raises(MeasureError):
        match_sigma.share(500e6, 0.0, 1)


def test_every_group_is_found_in_the_leaf_cells():
    cells = match_sigma._sources()
    for label, cell, instances in match_sigma.GROUPS:
        text, sigmas = match_sigma.shift(cells, cell, instances)
        assert sorted(sigmas) == sorted(instances), label
        sources = [line for line in text.splitlines() if line.startswith("v") and line.split()[0].endswith("_shift")]
        assert len(sources) == len(instances), label
