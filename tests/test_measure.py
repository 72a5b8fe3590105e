import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.measure import (MeasureError, align_and_count, crossings, decode_code,  # noqa: E402
                             energy_per_bit, eye_height, eye_margin, frequency, frozen_drift,
                             mean_differential, common_mode, phase_error, prbs7_check, pulled_phase,
                             read_wrdata, sample, transitions)

CASES = ROOT / "tests/cases"
UI = 500e-12

RC_DECK = """rc step for wrdata
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 12n
wrdata rc.txt v(in) v(out) i(vin)
.endc
.end
"""


def near(value, rel=1e-6):
    # pytest.approx adds an absolute 1e-12 by default, which would hide any error in ps or pJ
    return pytest.approx(value, rel=rel, abs=0)


def prbs7(length, state=0x7F):
    bits = []
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(bits, shifts=None, edge=100e-12):
    # crossings sit 3.5 ps after each boundary, off the 1 ps search grid, so no instant lands on one
    shifts = shifts or {}
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        if levels[k] != levels[k - 1]:
            centre = k * UI + 3.5e-12 + shifts.get(k, 0.0)
            times += [centre - edge / 2, centre + edge / 2]
            values += [levels[k - 1], levels[k]]
    times.append((len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


# wrdata reader

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rc.txt"


def test_wrdata_reads_ngspice_rc_step(rc_run):
    data = read_wrdata(rc_run, ["v(out)", "I(VIN)"])
    assert set(data) == {"time", "v(out)", "I(VIN)"}
    tau = 1e-9
    step_at = 1e-9 + 5e-12
    assert sample(data["time"], data["v(out)"], [step_at + tau])[0] == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert sample(data["time"], data["v(out)"], [step_at + 3 * tau])[0] == pytest.approx(1 - math.exp(-3), rel=0.01)


def test_ngspice_source_current_is_negative_while_delivering(rc_run):
    data = read_wrdata(rc_run, ["v(in)", "i(vin)"])
    window = (1e-9, 6e-9)

    # charging 1 pF to 1 V through 1 kohm for 5 tau draws C V^2 (1 - e^-5) from the source
    expected = 1e-12 * (1 - math.exp(-5))
    energy, current = energy_per_bit(data["time"], -data["i(vin)"], data["v(in)"], *window, bit_time=5e-9)
    assert energy == near(expected, rel=0.01)
    assert current == pytest.approx(expected / 5e-9, rel=0.01)

    with pytest.raises(MeasureError, match="negative"):
        energy_per_bit(data["time"], data["i(vin)"], data["v(in)"], *window, bit_time=5e-9)


def test_wrdata_missing_column_raises(rc_run):
    with pytest.raises(MeasureError, match="v\\(nowhere\\)"):
        read_wrdata(rc_run, ["v(out)", "v(nowhere)"])


def test_wrdata_garbled_case_raises():
    with pytest.raises(MeasureError, match=":4: not a number"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(out_p)"])


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("body, message", [
    (" time v(a)\n 0 1\n 2e-12 1\n 1e-12 1\n", "time does not increase"),
    (" time v(a)\n 0 1\n 0 1\n", "time does not increase"),
    (" time v(a)\n 0 1\n", "need at least 2"),
    (" time v(a)\n", "need at least 2"),
    (" time v(a)\n 0 1\n 1e-12\n", "1 fields, expected 2"),
    (" time v(a)\n 0 1 5\n 1e-12 1 5\n", "3 fields, expected 2"),
    (" time v(a)\n 0 1\n 1e-12 nan\n", "non-finite"),
    (" v(a) time\n 1 0\n 1 1e-12\n", "not time"),
    ("", "empty"),
])
def test_wrdata_bad_body_raises(tmp_path, body, message):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["v(a)"])


# crossings and frequency

def test_crossings_of_square_wave_with_known_duty():
    period, high = 2e-9, 0.6e-9
    t = np.arange(0, 10e-9, 1e-12)
    v = np.where((t % period) < high, 1.8, 0.0)
    rising = crossings(t, v, 0.9, "rise")
    falling = crossings(t, v, 0.9, "fall")
    assert len(rising) == 4 and len(falling) == 5
    assert np.allclose(np.diff(rising), period)
    assert np.allclose(falling[1:] - rising, high, atol=2e-12)


def test_crossings_interpolate_a_sine():
    f = 500e6
    t = np.linspace(0.1e-9, 10e-9, 397)
    v = np.sin(2 * np.pi * f * t)
    assert np.allclose(crossings(t, v, 0.0, "rise"), np.arange(1, 5) / f, atol=2e-13)
    assert np.allclose(crossings(t, v, 0.0, "fall"), (np.arange(0, 5) + 0.5) / f, atol=2e-13)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_sine():
    f = 487e6
    t = np.linspace(0, 40e-9, 8001)
    v = 1.2 + 0.3 * np.sin(2 * np.pi * f * t + 0.4)
    assert frequency(t, v, 1.2, periods=12, skip=2) == pytest.approx(f, rel=1e-5)


def test_frequency_skips_the_start():
    t = np.linspace(0, 30e-9, 30001)
    slow, fast = 250e6, 500e6
    phase = np.where(t < 8e-9, 2 * np.pi * slow * t, 2 * np.pi * (slow * 8e-9 + fast * (t - 8e-9)))
    v = np.sin(phase + 0.1)
    assert frequency(t, v, 0.0, periods=8, skip=3) == pytest.approx(fast, rel=1e-4)
    assert frequency(t, v, 0.0, periods=1, skip=0) == pytest.approx(slow, rel=1e-4)


def test_frequency_with_too_few_periods_raises():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * np.pi * 500e6 * t)
    with pytest.raises(MeasureError, match="rising crossings"):
        frequency(t, v, 0.0, periods=4, skip=1)


# sampling and eye

def test_sample_interpolates_and_stays_inside():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert np.allclose(sample(t, v, [0.5e-9, 2e-9, 2.5e-9]), [0.5, 0.0, -0.5])
    with pytest.raises(MeasureError, match="outside"):
        sample(t, v, [3.1e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_takes_worst_one_and_worst_zero(order):
    values = np.array([0.30, -0.25, 0.12, -0.31, 0.28, -0.07, 0.22, -0.19])
    bits = np.array([1, 0, 1, 0, 1, 0, 1, 0])
    assert eye_height(values[::order], bits[::order]) == pytest.approx(0.12 - -0.07)


def test_eye_height_of_closed_eye_is_negative():
    assert eye_height([0.05, 0.2, -0.2, 0.1], [1, 1, 0, 0]) == pytest.approx(-0.05)


@pytest.mark.parametrize("values, bits", [
    ([0.1, 0.2], [1, 1]),
    ([0.1, 0.2, 0.3], [1, 0]),
    ([0.1, 0.2], [1, 2]),
])
def test_eye_height_bad_input_raises(values, bits):
    with pytest.raises(MeasureError):
        eye_height(values, bits)


EYE_BITS = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0])


def eye_centres(offset=150e-12):
    return np.arange(len(EYE_BITS)) * UI + offset


def test_eye_margin_of_clean_eye():
    t, v = nrz(EYE_BITS)
    early, late, total = eye_margin(t, v, eye_centres(), EYE_BITS, 0.0, 10e-12)
    assert early == near(140e-12)
    assert late == near(350e-12)
    assert total == near(490e-12)


@pytest.mark.parametrize("first, second", [(-37e-12, -21e-12), (-21e-12, -37e-12)])
def test_eye_margin_late_side_takes_earliest_edge(first, second):
    # edges 3 and 7 come early, which takes late margin from bits 2 and 6
    t, v = nrz(EYE_BITS, {3: first, 7: second})
    early, late, _ = eye_margin(t, v, eye_centres(), EYE_BITS, 0.0, 1e-12)
    assert early == near(146e-12)
    assert late == near(316e-12)


@pytest.mark.parametrize("first, second", [(26e-12, 61e-12), (61e-12, 26e-12)])
def test_eye_margin_early_side_takes_latest_edge(first, second):
    # edges 4 and 9 come late, which takes early margin from bits 4 and 9
    t, v = nrz(EYE_BITS, {4: first, 9: second})
    early, late, _ = eye_margin(t, v, eye_centres(), EYE_BITS, 0.0, 1e-12)
    assert early == near(85e-12)
    assert late == near(353e-12)


def test_eye_margin_threshold_and_polarity():
    t, v = nrz(EYE_BITS)
    v = v + 0.2

    # 0.5 V above the middle moves rising crossings 25 ps later and falling ones 25 ps earlier
    early, late, _ = eye_margin(t, v, eye_centres(), EYE_BITS, 0.7, 1e-12)
    assert early == near(121e-12)
    assert late == near(328e-12)
    assert eye_margin(t, v, eye_centres(), 1 - EYE_BITS, 0.2, 1e-12) == (0.0, 0.0, 0.0)


def test_eye_margin_bad_input_raises():
    t, v = nrz(EYE_BITS)
    with pytest.raises(MeasureError):
        eye_margin(t, v, eye_centres()[:-1], EYE_BITS, 0.0, 1e-12)
    with pytest.raises(MeasureError):
        eye_margin(t, v, eye_centres(), EYE_BITS, 0.0, 0.0)
    with pytest.raises(MeasureError):
        eye_margin(t, v, eye_centres() + 1e-9, EYE_BITS, 0.0, 1e-12)


# bit counting

@pytest.mark.parametrize("latency", [2, 11])
def test_align_finds_latency_and_injected_error(latency):
    sent = prbs7(300)
    received = np.concatenate((np.ones(latency, dtype=int), sent))
    received[latency + 100] ^= 1
    lag, compared, errors = align_and_count(received, sent, max_lag=12)
    assert lag == latency
    assert compared == min(len(received) - 12, len(sent))
    assert errors == 1


def test_align_counts_inverted_stream_as_errors():
    sent = prbs7(254)
    received = np.concatenate(([0, 0, 0], 1 - sent))
    lag, compared, errors = align_and_count(received, sent, max_lag=8, count=240)
    assert compared == 240
    assert errors > compared // 4
    assert align_and_count(received, 1 - sent, max_lag=8, count=240) == (3, 240, 0)


def test_align_with_too_few_bits_raises():
    sent = prbs7(100)
    with pytest.raises(MeasureError, match="can compare"):
        align_and_count(sent, sent, max_lag=10, count=95)
    with pytest.raises(MeasureError):
        align_and_count(sent[:5], sent, max_lag=10)
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        align_and_count([0, 1, 2, 1], [0, 1, 1, 1], max_lag=0)


def test_prbs7_reference_has_period_127():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs7_check_clean_and_with_errors():
    bits = prbs7(400)[37:]
    assert prbs7_check(bits) == (len(bits) - 7, 0)
    bits[50] ^= 1
    bits[200] ^= 1
    assert prbs7_check(bits) == (len(bits) - 7, 2)


def test_prbs7_check_counts_inverted_and_reversed_streams():
    bits = prbs7(254)
    compared, errors = prbs7_check(1 - bits)
    assert errors > compared // 4
    compared, errors = prbs7_check(bits[::-1].copy())
    assert errors > compared // 4
    assert prbs7_check(bits[::-1].copy(), taps=(7, 1))[1] == 0


def test_prbs7_check_bad_input_raises():
    with pytest.raises(MeasureError, match="all zero"):
        prbs7_check(np.zeros(100, dtype=int))
    with pytest.raises(MeasureError, match="at least 8"):
        prbs7_check([1, 0, 1])


# supply energy and mean

def uneven_grid(stop, count=4001):
    return stop * np.linspace(0, 1, count) ** 2


def test_energy_per_bit_of_known_current():
    t = uneven_grid(12e-9)
    current = 2e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    energy, mean = energy_per_bit(t, current, 1.8, 1e-9, 11e-9, UI)
    assert mean == pytest.approx(2e-3, rel=1e-3)
    assert energy == near(1.8 * 2e-3 * UI, rel=1e-3)


def test_energy_per_bit_with_supply_waveform():
    t = uneven_grid(10e-9)
    vdd = np.where(t < 5e-9, 1.8, 1.71)
    energy, mean = energy_per_bit(t, np.full_like(t, 1e-3), vdd, 2e-9, 8e-9, UI)
    assert mean == pytest.approx(1e-3)
    assert energy == near(1e-3 * UI * (1.8 + 1.71) / 2, rel=1e-3)


def test_energy_per_bit_bad_input_raises():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError, match="negative"):
        energy_per_bit(t, -current, 1.8, 1e-9, 9e-9, UI)
    with pytest.raises(MeasureError, match="window"):
        energy_per_bit(t, current, 1.8, 1e-9, 11e-9, UI)
    with pytest.raises(MeasureError):
        energy_per_bit(t, current[:-1], 1.8, 1e-9, 9e-9, UI)


def test_mean_differential_weights_by_time():
    t = np.concatenate((np.linspace(0, 5e-9, 1000), [5e-9 + 1e-15, 10e-9]))
    vp = np.where(t <= 5e-9, 1.30, 1.45)
    vn = np.full_like(t, 1.20)
    assert mean_differential(t, vp, vn, 0.0, 10e-9) == pytest.approx(0.175, rel=1e-4)
    assert mean_differential(t, vn, vp, 6e-9, 10e-9) == pytest.approx(-0.25)


def test_common_mode_weights_by_time_and_halves_the_sum():
    t = np.concatenate((np.linspace(0, 5e-9, 1000), [5e-9 + 1e-15, 10e-9]))
    vp = np.where(t <= 5e-9, 1.30, 1.50)
    vn = np.full_like(t, 1.10)
    assert common_mode(t, vp, vn, 0.0, 10e-9) == pytest.approx(1.25, rel=1e-4)
    assert common_mode(t, vn, vp, 6e-9, 10e-9) == pytest.approx(1.30)


def test_common_mode_bad_input_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="window"):
        common_mode(t, t, t, 0.5e-9, 0.2e-9)
    with pytest.raises(MeasureError, match="shapes"):
        common_mode(t, t, t[:-1], 0.0, 1e-9)


def test_mean_differential_bad_input_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="window"):
        mean_differential(t, t, t, 0.5e-9, 0.2e-9)
    with pytest.raises(MeasureError, match="shapes"):
        mean_differential(t, t, t[:-1], 0.0, 1e-9)


def test_transitions_ignore_ripple_and_keep_true_edges():
    t = np.linspace(0.0, 10e-9, 20001)
    # a slow 100 MHz sine with a fast small ripple that re-crosses zero many times
    v = 0.2 * np.sin(2 * np.pi * 100e6 * t) + 0.01 * np.sin(2 * np.pi * 7e9 * t)
    plain = crossings(t, v, 0.0, "rise")
    rising = transitions(t, v, 0.0, 0.05, "rise")
    falling = transitions(t, v, 0.0, 0.05, "fall")
    assert plain.size > rising.size
    assert rising.size == 0 and falling.size == 1
    assert abs(falling[0] - 5e-9) < 0.1e-9


def test_transitions_swapped_edge_and_offset_level():
    t = np.linspace(0.0, 4e-9, 4001)
    v = np.where(t < 1e-9, -0.3, np.where(t < 3e-9, 0.5, -0.3))
    v = np.convolve(v, np.ones(21) / 21, mode="same")
    rising = transitions(t[20:-20], v[20:-20], 0.1, 0.1, "rise")
    falling = transitions(t[20:-20], v[20:-20], 0.1, 0.1, "fall")
    assert rising.size == 1 and falling.size == 1
    assert rising[0] < 1.1e-9 and falling[0] > 2.9e-9


def test_transitions_reject_bad_arguments():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        transitions(t, np.zeros(11), 0.0, 0.0, "rise")
    with pytest.raises(MeasureError):
        transitions(t, np.zeros(11), 0.0, 0.1, "up")
    with pytest.raises(MeasureError):
        transitions(t, np.zeros(10), 0.0, 0.1, "rise")


# phase of sampling instants against data crossings

def test_phase_error_sign_and_size():
    bits = prbs7(64)
    t, v = nrz(bits)
    boundaries = np.arange(1, 64) * UI + 3.5e-12
    late, centre = phase_error(t, v, boundaries + 0.12 * UI, 0.0, 64 * UI, UI)
    early, _ = phase_error(t, v, boundaries - 0.2 * UI, 0.0, 64 * UI, UI)
    assert late == near(0.12, rel=1e-9)
    assert early == near(-0.2, rel=1e-9)
    crossings_at = boundaries[np.diff(bits) != 0]
    assert centre == near(float(np.mean(crossings_at)), rel=1e-9)


def test_phase_error_picks_the_nearer_instant():
    t, v = nrz(prbs7(64))
    boundaries = np.arange(1, 64) * UI + 3.5e-12
    # two instants a bit, 0.1 UI after and 0.4 UI before every boundary
    instants = np.concatenate([boundaries + 0.1 * UI, boundaries - 0.4 * UI])
    assert phase_error(t, v, instants, 0.0, 64 * UI, UI)[0] == near(0.1, rel=1e-9)
    assert phase_error(t, v, instants[::-1], 0.0, 64 * UI, UI)[0] == near(0.1, rel=1e-9)


def test_phase_error_bad_input_raises():
    t, v = nrz(prbs7(64))
    with pytest.raises(MeasureError, match="crossings"):
        phase_error(t, v, [1e-9, 2e-9], 0.0, 6 * UI, UI)
    with pytest.raises(MeasureError, match="instants"):
        phase_error(t, v, [1e-9], 0.0, 64 * UI, UI)
    with pytest.raises(MeasureError, match="flat"):
        phase_error(t, np.zeros_like(v), [1e-9, 2e-9], 0.0, 64 * UI, UI)
    with pytest.raises(MeasureError, match="no samples"):
        phase_error(t, v, [1e-9, 2e-9], 1.0, 2.0, UI)


def test_frozen_drift_of_a_fast_clock_is_negative():
    assert frozen_drift(500.05e6, 500e6, 400) == near(400 * (500 / 500.05 - 1), rel=1e-9)
    assert frozen_drift(500.05e6, 500e6, 400) == near(-0.04, rel=1e-3)
    assert frozen_drift(499.95e6, 500e6, 400) == near(0.04, rel=1e-3)
    with pytest.raises(MeasureError):
        frozen_drift(0.0, 500e6, 400)


@pytest.mark.parametrize("start, end, drift, pulled", [
    (0.15, 0.02, 0.0, 0.13),
    (-0.15, -0.02, 0.0, 0.13),
    (0.15, 0.02, -0.05, 0.08),
    (0.15, 0.02, 0.05, 0.13),
    (-0.15, 0.10, 0.05, 0.0),
    (0.15, 0.13, -0.02, 0.0),
    (0.15, 0.25, 0.0, -0.10),
])
def test_pulled_phase_takes_the_smaller_start(start, end, drift, pulled):
    assert pulled_phase(start, end, drift) == pytest.approx(pulled, abs=1e-12)


def test_pulled_phase_rejects_missing_figures():
    with pytest.raises(MeasureError, match="finite"):
        pulled_phase(0.15, float("nan"), 0.0)


def test_decode_code_least_significant_first():
    t = np.array([0.0, 1e-9, 2e-9])
    high, low = np.full(3, 1.8), np.zeros(3)
    rising = np.array([0.0, 0.0, 1.8])
    codes = decode_code(t, [high, low, rising], [0.5e-9, 1.9e-9], 0.9)
    assert list(codes) == [1, 5]
    assert list(decode_code(t, [low, high, high], [0.2e-9], 0.9)) == [6]
    assert list(decode_code(t, [high, high, low], [0.2e-9], 0.9)) == [3]


def test_decode_code_bad_input_raises():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="no bit"):
        decode_code(t, [], [0.5e-9], 0.9)
    with pytest.raises(MeasureError, match="outside"):
        decode_code(t, [np.zeros(2)], [2e-9], 0.9)


def test_failures_take_a_failed_source_stepping_as_a_failure():
    log = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
    assert spice.failures(log) == ["Warning: source stepping failed"]


def test_failures_pass_a_gmin_stepping_that_completes():
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: spice3 gmin stepping completed\n"
    assert spice.failures(log) == []


def test_failures_keep_plain_errors_and_skip_other_warnings():
    log = "Error: unknown subckt ring\nWarning: singular matrix hidden in a warning\nNo. of Data Rows : 12\n"
    assert spice.failures(log) == ["Error: unknown subckt ring"]


def test_run_logs_its_own_cpu(tmp_path, capsys):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    start = time.perf_counter()
    spice.run(RC_DECK, tmp_path, "rc")
    wall = time.perf_counter() - start
    last = (tmp_path / "rc.log").read_text().splitlines()[-1].split()
    assert last[0] == "run_cpu_s"
    # the log rounds to 10 ms, and the kernel counts CPU in ticks, so a short run may read a tick above its wall time
    assert 0.0 <= float(last[1]) <= wall + 0.02
    printed = capsys.readouterr().err.split()
    assert printed[0] == "run_cpu_s" and float(printed[1]) == pytest.approx(float(last[1]), abs=0.05)
    assert printed[2] == str(tmp_path / "rc.sp")
