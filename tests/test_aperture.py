import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.aperture import (aperture, deck_values, fine_span, read_record,  # noqa: E402
                              share_curve, thresholds)
from benches.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 1.8
AMPLITUDE = 10e-3


def linear_share(offsets, start, stop):
    """Share falling linearly from 1 at start to 0 at stop."""
    return np.clip((stop - np.asarray(offsets)) / (stop - start), 0.0, 1.0)


def bisection_lines(case, offset, threshold, low, high, trials):
    lines = []
    for _ in range(trials):
        middle = (low + high) / 2
        out = VDD if middle > threshold else 0.0
        lines.append(f"{case} {offset:g} {middle:.9g} {out:g}")
        if out > VDD / 2:
            high = middle
        else:
            low = middle
    return lines


def test_linear_share_known_delay_and_width():
    offsets = np.arange(-50e-12, 301e-12, 10e-12)
    delay, width = aperture(offsets, linear_share(offsets, 20e-12, 220e-12))
    assert delay == pytest.approx(120e-12, abs=1e-15)
    assert width == pytest.approx(160e-12, abs=1e-15)


def test_delay_keeps_its_sign():
    offsets = np.arange(-300e-12, 51e-12, 10e-12)
    delay, width = aperture(offsets, linear_share(offsets, -220e-12, -20e-12))
    assert delay == pytest.approx(-120e-12, abs=1e-15)
    assert width == pytest.approx(160e-12, abs=1e-15)


def test_rising_share_is_refused():
    offsets = np.arange(-50e-12, 301e-12, 10e-12)
    with pytest.raises(MeasureError):
        aperture(offsets, 1.0 - linear_share(offsets, 20e-12, 220e-12))


def test_share_outside_the_step_times_is_refused():
    offsets = np.arange(0.0, 101e-12, 10e-12)
    with pytest.raises(MeasureError, match="miss"):
        aperture(offsets, linear_share(offsets, 20e-12, 220e-12))


def test_share_falling_twice_through_half_is_refused():
    offsets = np.arange(7) * 10e-12
    shares = np.array([1.0, 0.95, 0.4, 0.6, 0.3, 0.05, 0.0])
    with pytest.raises(MeasureError, match="more than once"):
        aperture(offsets, shares)


def test_record_gives_share_of_known_curve(tmp_path):
    reference = 2.4e-3
    offsets = np.arange(0.0, 201e-12, 20e-12)
    expected = linear_share(offsets, 30e-12, 150e-12)
    lines = ["case offset_s level_v out_p_v"]
    lines += bisection_lines(0, 0.0, reference, -30e-3, 30e-3, 16)
    for k, (offset, share) in enumerate(zip(offsets, expected), start=1):
        lines += bisection_lines(k, offset, reference - share * AMPLITUDE,
                                 reference - 1.25 * AMPLITUDE, reference + 0.25 * AMPLITUDE, 14)
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")

    found = thresholds(read_record(path), VDD)
    measured = found.pop(0)[1]
    assert measured == pytest.approx(reference, abs=2e-6)
    got_offsets, shares = share_curve(found, measured, AMPLITUDE)
    assert np.allclose(got_offsets, offsets)
    assert np.allclose(shares, expected, atol=2e-3)
    delay, width = aperture(got_offsets, shares)
    assert delay == pytest.approx(90e-12, abs=1e-12)
    assert width == pytest.approx(96e-12, abs=1e-12)


def test_fine_span_brackets_the_fall():
    offsets = np.arange(0.0, 451e-12, 50e-12)
    shares = linear_share(offsets, 60e-12, 190e-12)
    assert fine_span(offsets, shares) == (pytest.approx(50e-12), pytest.approx(200e-12))


def test_fine_span_refuses_a_curve_that_never_falls():
    offsets = np.arange(0.0, 451e-12, 50e-12)
    with pytest.raises(MeasureError, match="miss"):
        fine_span(offsets, np.ones_like(offsets))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_record(tmp_path / "absent.txt")


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_record(CASES / "aperture_record_garbled.txt")


def test_bisection_without_a_flip_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("case offset_s level_v out_p_v\n1 5e-11 0.01 1.8\n1 5e-11 0.005 1.8\n")
    with pytest.raises(MeasureError, match="case 1"):
        thresholds(read_record(path), VDD)


def test_deck_takes_the_common_mode_given():
    assert deck_values([0.0, 1e-11], 3, 1.134)["COMMON"] == "1.134"
    assert deck_values([0.0], 3, 1.3227)["COMMON"] == "1.3227"


@pytest.mark.parametrize("common", [float("nan"), 0.0, 1.9])
def test_deck_refuses_a_common_mode_off_the_supply(common):
    with pytest.raises(MeasureError):
        deck_values([0.0], 3, common)
