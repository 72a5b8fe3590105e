import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dnl as bench  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.measure_dnl import dnl, read_code_sweep, worst  # noqa: E402

CASES = ROOT / "tests/cases"
LSB = 20e-9
CODES = np.arange(127, 385)


def ladder(steps, start=5e-6):
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def test_even_ladder_has_no_dnl():
    values, lsb = dnl(2.5e-6 + LSB * (CODES - 127))
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert np.max(np.abs(values)) < 1e-9


def test_scale_sets_the_lsb_not_the_dnl():
    steps = np.ones(len(CODES) - 1)
    steps[50] = 1.4
    values, lsb = dnl(ladder(LSB * steps))
    double, lsb_double = dnl(ladder(2 * LSB * steps))
    assert lsb_double == pytest.approx(2 * lsb, rel=1e-9)
    assert double == pytest.approx(values, abs=1e-9)
    assert lsb == pytest.approx(LSB * (len(steps) + 0.4) / len(steps), rel=1e-9)


@pytest.mark.parametrize("gap, reversal", [(73, 129), (129, 73)])
def test_gap_and_reversal_are_found_in_either_order(gap, reversal):
    steps = np.ones(len(CODES) - 1)
    steps[gap] = 2.0
    steps[reversal] = -0.5
    values, lsb = dnl(ladder(LSB * steps))
    mean = (len(steps) + 1.0 - 1.5) / len(steps)
    (low, low_code), (high, high_code) = worst(CODES[1:], values)
    assert lsb == pytest.approx(LSB * mean, rel=1e-9)
    assert low == pytest.approx(-0.5 / mean - 1.0, abs=1e-9)
    assert high == pytest.approx(2.0 / mean - 1.0, abs=1e-9)
    assert low_code == CODES[1 + reversal]
    assert high_code == CODES[1 + gap]


def test_a_point_off_the_curve_fails():
    currents = 2.5e-6 + LSB * (CODES - 127)
    currents[72] = 60e-3
    with pytest.raises(MeasureError):
        dnl(currents)
    currents[72] = 2.5e-6 + LSB * (72 - 40)
    values, lsb = dnl(currents)
    assert values.min() == pytest.approx(-40.0, abs=0.1)
    assert values.max() == pytest.approx(40.0, abs=0.1)


def test_output_that_falls_with_code_fails():
    with pytest.raises(MeasureError):
        dnl(5e-6 - LSB * (CODES - 127))


@pytest.mark.parametrize("currents", [[1e-6, 2e-6], [1e-6, float("nan"), 3e-6, 4e-6], [[1e-6, 2e-6, 3e-6]]])
def test_short_or_broken_lists_fail(currents):
    with pytest.raises(MeasureError):
        dnl(currents)


def test_sweep_is_read_in_code_order():
    sweep = read_code_sweep(CASES / "dnl_sweep_short.txt", [3, 4, 5, 6, 7], ["fine", "control"])
    assert sweep["fine"] == pytest.approx([66e-9, 88e-9, 110e-9, 132e-9, 154e-9], rel=1e-12)
    assert sweep["control"][0] == pytest.approx(90.066e-6, rel=1e-12)
    values, lsb = dnl(sweep["fine"])
    assert lsb == pytest.approx(22e-9, rel=1e-9)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        read_code_sweep(CASES / "dnl_sweep_garbled.txt", [3, 4, 5, 6, 7], ["fine"])


def test_missing_file_code_or_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_code_sweep(tmp_path / "absent.txt", [3, 4], ["fine"])
    with pytest.raises(MeasureError):
        read_code_sweep(CASES / "dnl_sweep_short.txt", [3, 4, 5, 6, 7, 8], ["fine"])
    with pytest.raises(MeasureError):
        read_code_sweep(CASES / "dnl_sweep_short.txt", [3, 4], ["iout"])
    lines = (CASES / "dnl_sweep_short.txt").read_text().splitlines()
    twice = tmp_path / "twice.txt"
    twice.write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(MeasureError):
        read_code_sweep(twice, [3, 4, 5, 6, 7], ["fine"])


def test_gray_path_visits_every_code_once_one_cell_at_a_time():
    path = bench.gray_path(127, 384)
    assert sorted(path) == list(range(127, 385))
    inside = [(a, b) for a, b in zip(path, path[1:]) if a // 32 == b // 32]
    assert len(inside) > 240
    assert all(bin(a ^ b).count("1") == 1 for a, b in inside)


def test_control_diode_is_taken_from_the_ring(tmp_path, monkeypatch):
    line = bench.control_diode()
    assert line.startswith("xdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt")
    assert "$" not in line
    ring = tmp_path / "ring_pair.spice"
    ring.write_text(".subckt ring ictl en vdd vss\n.ends ring\n")
    monkeypatch.setattr(bench, "RING", ring)
    with pytest.raises(MeasureError):
        bench.control_diode()
