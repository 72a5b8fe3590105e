import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure_ring  # noqa: E402
from benches.measure import MeasureError, read_wrdata  # noqa: E402

CASES = ROOT / "tests/cases"
FREQUENCY = 487.5e6
PERIOD = 1 / FREQUENCY


def ring_wave(frequency=FREQUENCY, skew=None, duty=0.5, stop=30e-9, start=0.3e-9):
    """Eight phases of a ring with rising crossings of ph_k over ph_(k+4) at start + k T / 8.

    Each phase is a trapezoid high for duty of the period, so a falling crossing lands
    elsewhere than a rising one. skew maps a phase to an added delay in seconds.
    """
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(1e-12, 4e-12, int(stop / 2.5e-12)))
    period = 1 / frequency
    wave = {"time": time}
    for k in range(8):
        delay = start + k * period / 8 + (skew or {}).get(k, 0.0)
        phase = np.mod(time - delay + 0.05 * period, period) / period
        # rises through mid-rail at phase 0.05, falls at 0.05 + duty
        rise = np.clip(phase / 0.1, 0, 1)
        fall = np.clip((phase - duty) / 0.1, 0, 1)
        wave[f"v(ph{k})"] = 1.8 * (rise - fall)
    for k in range(8):
        wave[f"v(ph{k})"] = np.where(time < start - 0.1 * period, 0.0 if k < 4 else 1.8, wave[f"v(ph{k})"])
    return wave


def edges_of(wave):
    return [measure_ring.phase_edges(wave, k) for k in range(8)]


def test_frequency_known_answer():
    edges = edges_of(ring_wave())
    assert measure_ring.frequency(edges[0], 2, 10) == pytest.approx(FREQUENCY, rel=1e-5)


def test_first_edge_is_the_rising_crossing():
    # ph0 high for 30 % of the period against its complement, so a falling crossing lands 0.3 T late
    wave = ring_wave(duty=0.3)
    wave["v(ph4)"] = 1.8 - wave["v(ph0)"]
    edges = measure_ring.phase_edges(wave, 0)
    assert edges[1] == pytest.approx(0.3e-9 + PERIOD, abs=0.5e-12)
    assert edges[2] - edges[1] == pytest.approx(PERIOD, rel=1e-4)


def test_phase_spacing_even():
    spacings, period = measure_ring.phase_spacing(edges_of(ring_wave()), 2, 10)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    assert spacings == pytest.approx(np.full(8, PERIOD / 8), abs=0.3e-12)
    assert measure_ring.spacing_error(spacings, period) < 0.3e-12


def test_phase_spacing_finds_a_late_phase():
    # the pair ph3 and ph7 comes from one stage, so both move
    spacings, period = measure_ring.phase_spacing(edges_of(ring_wave(skew={3: 10e-12, 7: 10e-12})), 2, 10)
    assert spacings[2] == pytest.approx(PERIOD / 8 + 10e-12, abs=0.5e-12)
    assert spacings[3] == pytest.approx(PERIOD / 8 - 10e-12, abs=0.5e-12)
    assert spacings[6] == pytest.approx(PERIOD / 8 + 10e-12, abs=0.5e-12)
    assert measure_ring.spacing_error(spacings, period) == pytest.approx(10e-12, abs=0.5e-12)


def test_phases_out_of_order_fail():
    edges = edges_of(ring_wave())
    edges[2], edges[5] = edges[5], edges[2]
    with pytest.raises(MeasureError):
        measure_ring.phase_spacing(edges, 2, 10)


def test_steps_in_both_orders():
    rising = np.array([100.0, 101.0, 101.5, 101.7])
    assert measure_ring.largest_step(rising) == (0, pytest.approx(1.0))
    assert measure_ring.smallest_step(rising)[0] == 2
    assert measure_ring.smallest_step(rising)[1] == pytest.approx(100 * (101.7 / 101.5 - 1))

    late = np.array([100.0, 100.2, 100.7, 101.7])
    assert measure_ring.largest_step(late)[0] == 2
    assert measure_ring.largest_step(late)[1] == pytest.approx(100 * (101.7 / 100.7 - 1))
    assert measure_ring.smallest_step(late) == (0, pytest.approx(0.2))


def test_non_monotonic_step_is_negative():
    code, step = measure_ring.smallest_step(np.array([100.0, 100.5, 100.4, 101.0]))
    assert code == 1 and step < 0


def test_start_spread_known_answer():
    enables = [1e-9, 20e-9]
    edges = [np.array([1.3e-9, 3.3e-9, 5.3e-9]), np.array([20.3e-9, 22.31e-9, 24.3e-9])]
    assert measure_ring.start_spread(edges, enables, 3) == pytest.approx(10e-12, abs=1e-15)


def test_flat_waveform_fails():
    wave = ring_wave()
    wave["v(ph0)"] = np.full_like(wave["time"], 1.8)
    wave["v(ph4)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        measure_ring.frequency(measure_ring.phase_edges(wave, 0), 2, 10)


def test_too_few_periods_fail():
    edges = edges_of(ring_wave(stop=6e-9))
    with pytest.raises(MeasureError):
        measure_ring.frequency(edges[0], 2, 10)


def test_missed_edge_fails():
    edges = np.delete(edges_of(ring_wave())[0], 6)
    with pytest.raises(MeasureError):
        measure_ring.frequency(edges, 2, 10)


def test_missing_phase_fails():
    wave = ring_wave()
    del wave["v(ph5)"]
    with pytest.raises(MeasureError):
        measure_ring.phase_edges(wave, 1)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(ph0)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ring_wave_garbled.txt", ["v(ph0)", "v(ph4)"])
    with pytest.raises(MeasureError):
        measure_ring.read_sweep(tmp_path / "absent.txt", 256)
    with pytest.raises(MeasureError):
        measure_ring.read_sweep(CASES / "ring_sweep_short.txt", 3)


def test_sweep_reads_in_order(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f" {k:.10e} {1e-6 * (90 + k):.10e}" for k in range(4))
    path.write_text(" v-sweep total\n" + rows + "\n")
    assert measure_ring.read_sweep(path, 4) == pytest.approx([90e-6, 91e-6, 92e-6, 93e-6])


def test_figure_of_merit_known_answer():
    # 1 ps at 500 MHz and 1 mW: -10 log10(1e-24 * 5e8) = 153.01 dBc/Hz
    assert measure_ring.figure_of_merit(1e-12, 500e6, 1e-3) == pytest.approx(153.0103, abs=1e-3)
    assert measure_ring.figure_of_merit(2e-12, 500e6, 1e-3) == pytest.approx(153.0103 - 6.0206, abs=1e-3)
    assert measure_ring.figure_of_merit(1e-12, 500e6, 10e-3) == pytest.approx(143.0103, abs=1e-3)


@pytest.mark.parametrize("values", [(0.0, 5e8, 1e-3), (1e-12, -5e8, 1e-3), (1e-12, 5e8, float("nan"))])
def test_figure_of_merit_refuses_garbled_inputs(values):
    with pytest.raises(MeasureError):
        measure_ring.figure_of_merit(*values)
