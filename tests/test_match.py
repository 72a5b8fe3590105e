import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import match  # noqa: E402
from benches.measure import MeasureError  # noqa: E402


def two_rings(master_hz, slave_hz, master_stop, slave_start, stop):
    """ph0 and ph4 of a master that runs until master_stop and a slave that starts at slave_start."""
    time = np.arange(0, stop, 2e-12)
    wave = {"time": time}
    for ring, frequency, start, end in (("m", master_hz, match.ENABLE_AT, master_stop),
                                        ("s", slave_hz, slave_start, stop)):
        running = (time >= start) & (time <= end)
        phase = np.sin(2 * np.pi * frequency * (time - start))
        wave[f"v(p{ring}0)"] = np.where(running, 0.9 + 0.8 * phase, 0.0)
        wave[f"v(p{ring}4)"] = np.where(running, 0.9 - 0.8 * phase, 1.8)
    return wave


def test_each_ring_is_read_in_its_own_window():
    master_stop = match.ENABLE_AT + match.run_length()
    slave_start = master_stop + match.GAP
    stop = slave_start + match.run_length()
    wave = two_rings(490e6, 510e6, master_stop, slave_start, stop)
    master = match.ring_frequency(wave, "m", match.ENABLE_AT, master_stop)
    slave = match.ring_frequency(wave, "s", slave_start, stop)
    assert master == pytest.approx(490e6, rel=1e-4)
    assert slave == pytest.approx(510e6, rel=1e-4)


def test_a_ring_that_does_not_run_fails():
    master_stop = match.ENABLE_AT + match.run_length()
    wave = two_rings(500e6, 500e6, master_stop, master_stop + match.GAP, master_stop + match.GAP + 2e-9)
    with pytest.raises(MeasureError):
        match.ring_frequency(wave, "s", master_stop + match.GAP, master_stop + match.GAP + 2e-9)


@pytest.mark.parametrize("master, slave, expected", [(505e6, 500e6, 1.0), (500e6, 505e6, -0.990099)])
def test_mismatch_is_signed_against_the_slave(master, slave, expected):
    assert match.mismatch_percent(master, slave) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("master, slave", [(0.0, 500e6), (500e6, -1.0), (float("nan"), 500e6)])
def test_mismatch_needs_two_frequencies(master, slave):
    with pytest.raises(MeasureError):
        match.mismatch_percent(master, slave)


@pytest.mark.parametrize("frequency", [0.9 * match.TARGET_HZ, 1.1 * match.TARGET_HZ])
def test_run_holds_the_edges_read_at_either_end_of_the_target_range(frequency):
    # the first edge half a period after enable, later than any ring run has shown
    start = match.ENABLE_AT + 0.5 / frequency
    stop = match.ENABLE_AT + match.run_length()
    time = np.arange(0, stop, 2e-12)
    phase = np.sin(2 * np.pi * frequency * (time - start))
    running = time >= start
    wave = {"time": time, "v(pm0)": np.where(running, 0.9 + 0.8 * phase, 0.0),
            "v(pm4)": np.where(running, 0.9 - 0.8 * phase, 1.8)}
    assert match.ring_frequency(wave, "m", match.ENABLE_AT, stop) == pytest.approx(frequency, rel=1e-4)


def test_run_is_too_short_for_a_ring_at_three_quarters_of_the_target():
    frequency = 0.75 * match.TARGET_HZ
    stop = match.ENABLE_AT + match.run_length()
    time = np.arange(0, stop, 2e-12)
    phase = np.sin(2 * np.pi * frequency * (time - match.ENABLE_AT))
    wave = {"time": time, "v(pm0)": 0.9 + 0.8 * phase, "v(pm4)": 0.9 - 0.8 * phase}
    with pytest.raises(MeasureError):
        match.ring_frequency(wave, "m", match.ENABLE_AT, stop)


def test_the_extracted_pair_prints_the_figure_of_the_drawn_rings():
    extracted = ".subckt ring_pair ictl_m en_m vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert match.mismatch_figure(extracted) == "mismatch_pct"


def test_the_schematic_pair_prints_the_schematic_figure():
    schematic = (".subckt ring_stage in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring_stage\n"
                 ".subckt ring_pair ictl_m en_m vss\nxmaster a b ring\n.ends ring_pair\n")
    assert match.mismatch_figure(schematic) == "mismatch_schematic_pct"


def test_a_cell_netlist_without_the_pair_fails():
    with pytest.raises(MeasureError):
        match.mismatch_figure(".subckt coarse_dac a b\n.ends\n")
