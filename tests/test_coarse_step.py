import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure_ring, rings  # noqa: E402
from benches.measure import MeasureError, read_wrdata  # noqa: E402

CASES = ROOT / "tests/cases"
UI = 500e-12
STEP = 5e-9
BEFORE = 2.0e-9
AFTER = 1.99e-9
FIRST = 0.7e-9


def held(period, count=20):
    return FIRST + period * np.arange(count)


def stepped(lead=0.0, count=20):
    """Edges that follow BEFORE up to STEP and AFTER from the same phase, `lead` seconds early after the step."""
    old = held(BEFORE, count)
    phase = (STEP - FIRST) / BEFORE
    later = STEP + (np.arange(int(np.floor(phase)) + 1, count) - phase) * AFTER - lead
    return np.concatenate([old[old <= STEP], later])


def test_ideal_step_reads_zero():
    errors = measure_ring.step_phase_error(stepped(), held(BEFORE), held(AFTER), STEP, 8, UI)
    assert len(errors) == 8
    assert np.max(np.abs(errors)) < 1e-9


def test_known_lead_in_ui():
    # 10 ps early is 0.02 UI at 500 ps, not 0.005 of a period
    errors = measure_ring.step_phase_error(stepped(lead=10e-12), held(BEFORE), held(AFTER), STEP, 8, UI)
    assert errors == pytest.approx(np.full(8, 0.02), abs=1e-4)


def test_lag_is_negative():
    errors = measure_ring.step_phase_error(stepped(lead=-10e-12), held(BEFORE), held(AFTER), STEP, 8, UI)
    assert errors == pytest.approx(np.full(8, -0.02), abs=1e-4)


def test_swapped_held_runs_show():
    # an ideal step judged against the codes the wrong way round drifts by the whole step
    errors = measure_ring.step_phase_error(stepped(), held(AFTER), held(BEFORE), STEP, 8, UI)
    assert abs(errors[-1]) > 0.1


def test_worst_in_both_orders():
    first = {"carry_up": [0.01, -0.03], "slave_up": [0.02, 0.025]}
    second = dict(reversed(list(first.items())))
    assert measure_ring.worst_step(first) == ("carry_up", -0.03)
    assert measure_ring.worst_step(second) == ("carry_up", -0.03)
    assert measure_ring.worst_step({"a": [0.04], "b": [-0.01]}) == ("a", 0.04)
    assert measure_ring.worst_step({"b": [-0.01], "a": [0.04]}) == ("a", 0.04)


def test_short_and_garbled_runs_fail():
    with pytest.raises(MeasureError):
        measure_ring.step_phase_error(stepped(count=4), held(BEFORE), held(AFTER), STEP, 8, UI)
    with pytest.raises(MeasureError):
        measure_ring.step_phase_error(stepped(), held(BEFORE), held(AFTER, count=5), STEP, 8, UI)
    garbled = stepped()
    garbled[6] = np.nan
    with pytest.raises(MeasureError):
        measure_ring.step_phase_error(garbled, held(BEFORE), held(AFTER), STEP, 8, UI)
    with pytest.raises(MeasureError):
        measure_ring.step_phase_error(stepped(), held(BEFORE)[::-1], held(AFTER), STEP, 8, UI)
    with pytest.raises(MeasureError):
        measure_ring.worst_step({})
    with pytest.raises(MeasureError):
        measure_ring.worst_step({"carry_up": [np.nan]})


def test_stepped_wave_cut_short_fails():
    wave = read_wrdata(CASES / "ring_step_short.txt", ["v(ph0)", "v(ph4)"])
    edges = measure_ring.phase_edges(wave, 0)
    with pytest.raises(MeasureError):
        measure_ring.step_phase_error(edges, held(BEFORE), held(AFTER), STEP, 8, UI)


@pytest.mark.parametrize("slave, boundaries", [
    (141, ((143, 144), (141, 142))),
    (148, ((143, 144), (148, 149))),
    (128, ((127, 128), (128, 129))),
    (143, ((143, 144), (144, 145))),
    (255, ((239, 240), (254, 255))),
])
def test_step_boundaries(slave, boundaries):
    assert rings.step_boundaries(slave) == boundaries


def test_step_boundaries_out_of_range():
    with pytest.raises(MeasureError):
        rings.step_boundaries(256)


@pytest.mark.parametrize("low", [0.9, 0.98])
def test_ring_run_stops_after_the_last_edge_read(low):
    guess = 500e6
    period = 1 / (low * guess)
    edges = rings.SKIP + rings.PERIODS
    stop = rings._stop(guess, low=low)
    # the last edge read lands up to 0.47 periods late, and the crossing needs the point after it
    assert rings.ENABLE_AT + (edges + 0.5) * period < stop < rings.ENABLE_AT + (edges + 1.05) * period
