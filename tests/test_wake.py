import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import wake  # noqa: E402
from benches.measure import MeasureError  # noqa: E402


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    current = 100e-6 + 10e-6 * time / 1e-6
    # a ramp averages to its value at the middle of the window, between samples too
    assert wake.window_mean(time, current, 0.2e-6, 0.305e-6) == pytest.approx(102.525e-6, rel=1e-9)


def test_window_mean_sees_a_step_inside_the_window():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 4e-9])
    current = np.array([100e-6, 100e-6, 200e-6, 200e-6])
    assert wake.window_mean(time, current, 0.0, 2e-9) == pytest.approx(150e-6, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (3e-9, 5e-9), (2e-9, 2e-9), (2e-9, 1e-9)])
def test_window_outside_or_empty_fails(start, stop):
    time = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasureError):
        wake.window_mean(time, np.ones(5), start, stop)


def test_error_sign_and_scale():
    assert wake.error_percent(99.0e-6, 100e-6) == pytest.approx(-1.0)
    assert wake.error_percent(100.02e-6, 100e-6) == pytest.approx(0.02)


@pytest.mark.parametrize("settled", [0.0, -1e-6, float("nan")])
def test_error_needs_a_positive_settled_current(settled):
    with pytest.raises(MeasureError):
        wake.error_percent(1e-6, settled)


@pytest.mark.parametrize("errors", [[0.01, -0.03], [-0.03, 0.01]])
def test_worst_keeps_the_largest_magnitude_in_either_order(errors):
    assert wake.worst(errors) == -0.03


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        wake.worst([])
