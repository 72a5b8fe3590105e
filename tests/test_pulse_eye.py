import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from model import eye, prbs
from model.pulse import PulseError, PulseResponse, from_runs

UI = 500e-12
STEP = 1e-12


def triangle(height=0.1, peak=2e-9, post=0.0, length=5e-9):
    """Triangle of base 2 UI, with an optional second triangle one UI later as a post-cursor."""
    time = np.arange(0.0, length, STEP)
    value = height * np.clip(1 - np.abs(time - peak) / UI, 0, None)
    value += post * np.clip(1 - np.abs(time - peak - UI) / UI, 0, None)
    return PulseResponse(time, value)


def width_where(error_of_phase, target=1e-12):
    edge = brentq(lambda phase: np.log(max(error_of_phase(phase), 1e-300)) - np.log(target), 0.0, UI)
    return 2 * edge / UI


# pulse response from two runs

def test_pulse_from_runs_halves_the_difference():
    time = np.arange(0, 4e-9, STEP)
    quiet = np.full(time.size, -0.4)
    bump = 0.8 * ((time > 2e-9) & (time < 2.5e-9))
    pulse = from_runs(time, quiet, quiet + bump, bit_start=1e-9)
    assert pulse.at(pulse.peak_time) == pytest.approx(0.4)
    assert pulse.peak_time == pytest.approx(1e-9 + STEP, abs=2 * STEP)


def test_pulse_from_runs_refuses_swapped_runs():
    time = np.arange(0, 4e-9, STEP)
    quiet = np.zeros(time.size)
    bump = 0.8 * ((time > 2e-9) & (time < 2.5e-9))
    with pytest.raises(PulseError):
        from_runs(time, bump, quiet, bit_start=1e-9)


def test_pulse_refuses_garbled_runs():
    time = np.arange(0, 4e-9, STEP)
    with pytest.raises(PulseError):
        from_runs(time, np.zeros(time.size), np.zeros(time.size - 1), bit_start=1e-9)
    with pytest.raises(PulseError):
        PulseResponse(time, np.full(time.size, np.nan))
    with pytest.raises(PulseError):
        from_runs(time, np.zeros(time.size), np.ones(time.size), bit_start=5e-9)


def test_cursors_and_superposition_of_a_triangle():
    pulse = triangle(height=0.1, post=0.02)
    assert pulse.cursors(0.0, before=1, after=2) == pytest.approx([0.0, 0.1, 0.02, 0.0], abs=1e-12)
    bits = [1, 0, 1, 1]
    instants = 1e-9 + 2e-9 + np.arange(4) * UI
    values = pulse.superpose(bits, 1e-9, instants)
    assert values == pytest.approx([0.1, -0.1 + 0.02, 0.1 - 0.02, 0.1 + 0.02])


def test_aperture_sets_the_ten_to_ninety_width():
    time = np.arange(0, 6e-9, STEP)
    value = np.where((time > 2e-9) & (time < 4e-9), 1.0, 0.0)
    seen = PulseResponse(time, value).weighted(75e-12)
    edge = (seen.time > 1.5e-9) & (seen.time < 3e-9)
    ten, ninety = np.interp([0.1, 0.9], seen.value[edge], seen.time[edge])
    assert ninety - ten == pytest.approx(75e-12, abs=2e-12)


# statistical eye

def test_isi_distribution_of_two_cursors():
    grid, pdf = eye.isi_distribution([0.03, 0.01], 0.001)
    assert pdf.sum() == pytest.approx(1.0)
    for level in (-0.04, -0.02, 0.02, 0.04):
        assert pdf[np.argmin(np.abs(grid - level))] == pytest.approx(0.25)
    assert np.sum(pdf * grid**2) == pytest.approx(0.03**2 + 0.01**2)


def test_eye_width_and_height_with_noise_alone():
    height, sigma = 0.1, 4e-3
    statistical = eye.statistical_eye(triangle(height), sigma, 0.0)

    def error(phase):
        main, isi = height * (1 - phase / UI), height * phase / UI
        return 0.25 * (ndtr(-(main + isi) / sigma) + ndtr(-(main - isi) / sigma)) * 2

    assert statistical.width() / UI == pytest.approx(width_where(error), abs=0.01)
    # at the centre only noise remains: 0.5 Q(x) = 1e-12
    assert statistical.height() == pytest.approx(2 * (height - 6.9336 * sigma), abs=1.5e-3)
    wider = eye.statistical_eye(triangle(height), sigma / 2, 0.0)
    assert wider.width() > statistical.width() + 0.1 * UI


def test_eye_width_with_jitter_alone():
    jitter = 5e-12
    statistical = eye.statistical_eye(triangle(), 0.0, jitter)

    def error(phase):
        return 0.5 * (ndtr(-(UI / 2 - phase) / jitter) + ndtr(-(UI / 2 + phase) / jitter))

    assert statistical.width() / UI == pytest.approx(width_where(error), abs=0.01)
    assert statistical.width() / UI < 1 - 0.1


def test_eye_offset_moves_the_best_phase_against_it():
    late = 40e-12
    shifted = eye.statistical_eye(triangle(), 2e-3, 0.0, offsets=[late])
    assert shifted.best_phase() == pytest.approx(-late, abs=3e-12)
    early = eye.statistical_eye(triangle(), 2e-3, 0.0, offsets=[-late])
    assert early.best_phase() == pytest.approx(late, abs=3e-12)


def test_eye_refuses_negative_noise():
    with pytest.raises(PulseError):
        eye.statistical_eye(triangle(), -1e-3, 0.0)


# pattern eye and the lane's figures

@pytest.mark.parametrize("post", [0.02, -0.02, 0.035])
def test_pattern_eye_height_is_main_less_post_cursor(post):
    height, width, best = eye.pattern_eye(triangle(0.1, post=post))
    assert height == pytest.approx(2 * (0.1 - abs(post)), rel=0.01)
    assert 0 < width < UI


def test_lane_figures_on_a_triangle():
    pulse = triangle(0.1)
    bits = prbs.bits(64)
    start = 1e-9
    instants = start + 2e-9 + np.arange(10, 60) * UI
    expected = np.array(bits[10:60])
    figures = eye.lane_figures(pulse, bits, start, instants, expected, step=2e-12)
    assert figures["eye_height"] == pytest.approx(0.2)
    assert figures["margin_early"] == pytest.approx(UI / 2, abs=4e-12)
    assert figures["margin_late"] == pytest.approx(UI / 2, abs=4e-12)
    wrong = expected.copy()
    wrong[5] ^= 1
    assert eye.lane_figures(pulse, bits, start, instants, wrong)["eye_height"] < 0


def test_lane_figures_refuse_unequal_inputs():
    with pytest.raises(PulseError):
        eye.lane_figures(triangle(), [1, 0, 1], 0.0, [1e-9, 2e-9], [1])


def test_error_pct_both_orders_and_bad_input():
    assert eye.error_pct(10.0, 8.0) == pytest.approx(25.0)
    assert eye.error_pct(8.0, 10.0) == pytest.approx(20.0)
    for transistor in (0.0, float("nan"), -3.0):
        with pytest.raises(PulseError):
            eye.error_pct(1.0, transistor)


def test_lane_figures_split_the_margin_by_the_instants_offset():
    pulse = triangle(0.1)
    bits = prbs.bits(64)
    start = 1e-9
    late = 60e-12
    instants = start + 2e-9 + late + np.arange(10, 60) * UI
    expected = np.array(bits[10:60])
    figures = eye.lane_figures(pulse, bits, start, instants, expected, step=2e-12)
    assert figures["margin_early"] == pytest.approx(UI / 2 + late, abs=4e-12)
    assert figures["margin_late"] == pytest.approx(UI / 2 - late, abs=4e-12)
    # the next bit reaches late / UI of the peak against the main cursor's 1 - late / UI
    assert figures["eye_height"] == pytest.approx(0.2 * (1 - 2 * late / UI), rel=1e-3)


def test_lane_figures_refuse_garbled_bits():
    with pytest.raises(PulseError):
        eye.lane_figures(triangle(), [1, 2, 0], 0.0, [1e-9, 2e-9], [1, 0])


def test_lane_figures_resolve_half_a_picosecond():
    pulse = triangle(0.1)
    bits = prbs.bits(64)
    start = 1e-9
    late = 61.25e-12
    instants = start + 2e-9 + late + np.arange(10, 60) * UI
    figures = eye.lane_figures(pulse, bits, start, instants, np.array(bits[10:60]))
    assert figures["margin_early"] == pytest.approx(UI / 2 + late, abs=0.5e-12)
    assert figures["margin_late"] == pytest.approx(UI / 2 - late, abs=0.5e-12)


def test_margin_agreement_known_answer():
    sides = eye.margin_agreement(220e-12, 200e-12, 210e-12, 210e-12)
    assert sides["early_error_pct"] == pytest.approx(100 * 10 / 210)
    assert sides["late_error_pct"] == pytest.approx(-100 * 10 / 210)
    assert sides["error_pct"] == pytest.approx(100 * 10 / 210)
    assert sides["centre_offset"] == pytest.approx(-10e-12)


@pytest.mark.parametrize("lead", [8e-12, -8e-12])
def test_margin_agreement_shows_a_lead_that_the_total_hides(lead):
    # the model's pulse peaks `lead` before the transistor's, on the same bits and instants
    bits = prbs.bits(64)
    start = 1e-9
    instants = start + 2e-9 + 20e-12 + np.arange(10, 60) * UI
    expected = np.array(bits[10:60])
    transistor = eye.lane_figures(triangle(0.1), bits, start, instants, expected)
    model = eye.lane_figures(triangle(0.1, peak=2e-9 - lead), bits, start, instants, expected)
    sides = eye.margin_agreement(model["margin_early"], model["margin_late"],
                                 transistor["margin_early"], transistor["margin_late"])
    assert eye.error_pct(model["margin"], transistor["margin"]) < 0.5
    assert np.sign(sides["early_error_pct"]) == np.sign(lead)
    assert np.sign(sides["late_error_pct"]) == -np.sign(lead)
    assert sides["centre_offset"] == pytest.approx(-lead, abs=0.5e-12)
    # the late side, 20 ps shorter, carries the larger error whichever way the model leads
    assert sides["error_pct"] == pytest.approx(100 * abs(lead) / (UI / 2 - 20e-12), abs=0.3)


def test_margin_agreement_takes_the_worse_side_in_both_orders():
    early_worse = eye.margin_agreement(210e-12, 194e-12, 200e-12, 200e-12)
    late_worse = eye.margin_agreement(206e-12, 190e-12, 200e-12, 200e-12)
    assert early_worse["error_pct"] == pytest.approx(5.0)
    assert late_worse["error_pct"] == pytest.approx(5.0)
    assert early_worse["early_error_pct"] == pytest.approx(5.0)
    assert late_worse["late_error_pct"] == pytest.approx(-5.0)


def test_margin_agreement_refuses_garbled_margins():
    for margins in ((200e-12, 200e-12, 0.0, 200e-12), (200e-12, 200e-12, 200e-12, 0.0),
                    (float("nan"), 200e-12, 200e-12, 200e-12), (-1e-12, 200e-12, 200e-12, 200e-12),
                    (200e-12, 200e-12, 200e-12, float("inf"))):
        with pytest.raises(PulseError):
            eye.margin_agreement(*margins)
