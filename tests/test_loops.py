import math

import numpy as np
import pytest

from benches import lane_model
from benches.measure import MeasureError
from model import cdr, loops
from model.pulse import PulseResponse

UI = 500e-12
GAIN = 227e-6


def pulse(main=0.1, post=0.0):
    time = np.arange(0.0, 8e-9, 1e-12)
    value = main * np.clip(1 - np.abs(time - 2e-9) / UI, 0, None)
    value += post * np.clip(1 - np.abs(time - 2e-9 - UI) / UI, 0, None)
    return PulseResponse(time, value)


# slip counting

def test_slips_of_a_ramp_both_ways():
    assert cdr.count_slips(np.linspace(0.0, 3.2, 400), 0.0) == 3
    assert cdr.count_slips(np.linspace(0.0, -2.5, 400), 0.0) == 2


def test_no_slip_inside_a_unit_interval():
    wobble = 0.9 * np.sin(np.linspace(0, 20, 500))
    assert cdr.count_slips(wobble + 0.3, 0.3) == 0


def test_slip_and_return_count_twice():
    path = np.concatenate([np.linspace(0, 1.02, 50), np.full(50, 1.0), np.linspace(1.0, -0.05, 50)])
    assert cdr.count_slips(path, 0.0) == 2


def test_slips_refuse_garbled_paths():
    for bad in ([], [0.1, np.nan], [[0.0, 1.0]]):
        with pytest.raises(cdr.ModelError):
            cdr.count_slips(bad, 0.0)


# votes and samples

def test_votes_early_and_late():
    data = np.array([[0, 0, 1, 1, 0, 0] + [0] * 26], dtype=bool)
    edges = data.copy()
    # edges after bit 1 and bit 3 sit on the transitions: equal to the bit before means early
    early, late, stray = cdr.votes(data, edges, np.array([False]), np.array([False]))
    assert (early[0], late[0], stray[0]) == (2, 0, 0)
    edges[0, 1], edges[0, 3] = True, False
    early, late, stray = cdr.votes(data, edges, np.array([False]), np.array([False]))
    assert (early[0], late[0], stray[0]) == (0, 2, 0)


def test_votes_count_strays_between_equal_bits():
    data = np.array([[0, 0, 1, 1, 0, 0] + [0] * 26], dtype=bool)
    edges = data.copy()
    # edges 0 and 2 sit between equal bits (0, 0 and 1, 1); each one that differs is a stray
    edges[0, 0] = True
    early, late, stray = cdr.votes(data, edges, np.array([False]), np.array([False]))
    assert (early[0], late[0], stray[0]) == (2, 0, 1)
    edges[0, 2] = False
    early, late, stray = cdr.votes(data, edges, np.array([False]), np.array([False]))
    assert (early[0], late[0], stray[0]) == (2, 0, 2)


def test_votes_use_the_previous_word():
    data = np.ones((1, 32), dtype=bool)
    early, late, stray = cdr.votes(data, data, np.array([False]), np.array([True]))
    assert (early[0], late[0], stray[0]) == (0, 1, 0)


def test_samples_see_the_post_cursor_of_the_bit_before():
    sampling = cdr.Sampling(pulse(0.1, 0.02))
    bits = np.arange(5, 40)
    sent = 2.0 * sampling.sent(bits) - 1
    before = 2.0 * sampling.sent(bits - 1) - 1
    assert sampling(bits, quiet=True) == pytest.approx(0.1 * sent + 0.02 * before, abs=2e-4)


def test_lock_phase_of_a_triangle_is_its_peak():
    assert cdr.lock_phase(cdr.Sampling(pulse())) == pytest.approx(0.0, abs=0.01)


# ring and handover pieces

SWEPT = np.arange(127, 385)


def control(units):
    """Control currents whose log rises by one step a unit."""
    return 1e-4 * np.exp(2.5e-4 * np.asarray(units, dtype=float))


def test_dac_positions_follow_the_sweep_and_hold_the_carry():
    positions = cdr.dac_positions(SWEPT, control(SWEPT), 0.0, 1)
    assert positions == pytest.approx(np.arange(512))
    held = cdr.dac_positions(SWEPT, control(SWEPT), 0.0, 1, carry_dnl=-0.5)
    steps = np.diff(held)
    assert steps[255] == pytest.approx(0.5)
    assert np.delete(steps, 255) == pytest.approx(np.ones(510))


def test_dac_positions_keep_a_cell_on_the_wrong_bit():
    units = SWEPT.astype(float)
    units[(SWEPT >= 256) & (SWEPT < 288)] -= 32
    steps = np.diff(cdr.dac_positions(SWEPT, control(units), 0.0, 1))
    assert steps[255] == pytest.approx(-31)
    assert steps[287] == pytest.approx(33)
    assert steps[254] == pytest.approx(1) and steps[288] == pytest.approx(1)


def test_dac_mismatch_scales_with_the_unit_sigma():
    flat = np.arange(512)
    small = cdr.dac_positions(SWEPT, control(SWEPT), 0.01, 3) - flat
    large = cdr.dac_positions(SWEPT, control(SWEPT), 0.02, 3) - flat
    assert np.abs(small).max() > 0.01
    assert large == pytest.approx(2 * small)
    # a carry step draws a thermometer cell against the binary cells, a code with only bit 0 set one unit
    carries = np.diff(large)[31::32]
    odd = np.diff(large)[0::2]
    assert np.std(carries) > 3 * np.std(odd)


@pytest.mark.parametrize("codes, currents", [
    (np.array([127, 128, 130]), np.array([1.0, 2.0, 3.0])),
    (SWEPT, np.where(SWEPT == 200, np.nan, SWEPT * 1.0)),
    (SWEPT, 1.0 / SWEPT),
    (SWEPT, SWEPT - 200.0),
    (np.arange(260, 300), np.arange(260, 300) * 1.0),
    (SWEPT, (SWEPT * 1.0)[:-1]),
])
def test_dac_positions_refuse_garbled_sweeps(codes, currents):
    with pytest.raises(cdr.ModelError):
        cdr.dac_positions(codes, currents, 0.017, 7)


def test_dac_carry_must_turn_on_a_thermometer_cell():
    with pytest.raises(cdr.ModelError):
        cdr.dac_positions(SWEPT, control(SWEPT), 0.017, 7, carry_dnl=-0.5, carry=250)


def test_rate_between_codes():
    positions = np.arange(512.0)
    positions[256:] -= 0.5
    slave = cdr.Slave(GAIN, positions)
    assert slave.rate_at(255.5) == pytest.approx(-0.25 * GAIN)
    assert slave.rate_at(258) == pytest.approx(slave.rate(258)) and slave.rate(258) == pytest.approx(2 * GAIN)


def test_handover_residual_from_fractional_codes():
    coarse = cdr.Coarse(0.005, np.zeros(4))
    slave = cdr.Slave(GAIN)
    before = 300.0
    # the fine move that exactly takes up one coarse step up
    after = cdr.FINE_MID + ((1 + GAIN * (before - cdr.FINE_MID)) / 1.005 - 1) / GAIN
    assert cdr.handover_residual(coarse, 1, 0, before, after, slave) == pytest.approx(0.0, abs=1e-12)
    assert cdr.handover_residual(coarse, 1, 0, before, after + 0.25, slave) == pytest.approx(0.25 * GAIN * 1.005, rel=0.01)
    assert cdr.handover_residual(coarse, 1, 0, before, after - 0.25, slave) == pytest.approx(-0.25 * GAIN * 1.005, rel=0.01)


def test_coarse_factor_with_mismatch_at_the_worst_boundary():
    coarse = cdr.Coarse(0.005, np.array([0.0, 0.0, 3e-4, 0.0]))
    assert coarse.worst == pytest.approx(3e-4)
    assert coarse.factor(1) == pytest.approx(1.0053)
    assert coarse.factor(-1) == pytest.approx(1 / 1.005)
    with pytest.raises(cdr.ModelError):
        coarse.factor(3)


def test_handover_steps_sign_and_size():
    class Middle:
        def random(self):
            return 0.5

    coarse = cdr.Coarse(0.005, np.zeros(4))
    up = cdr.handover_steps(coarse, 1, cdr.FINE_MID, GAIN, Middle())
    down = cdr.handover_steps(coarse, -1, cdr.FINE_MID, GAIN, Middle())
    assert up == pytest.approx(-16 * 0.005 / 1.005 / GAIN, abs=2)
    assert down == pytest.approx(16 * 0.005 / GAIN, abs=2)


def test_ramp_sweeps_up_and_back():
    ramp = cdr.Ramp(low=-1.0, high=2.0, rate=0.01, cycles=1, start_word=10)
    assert ramp.position(10) == pytest.approx(-1.0)
    assert ramp.position(110) == pytest.approx(0.0)
    assert ramp.position(310) == pytest.approx(2.0)
    assert ramp.position(410) == pytest.approx(1.0)
    assert ramp.position(2000) == pytest.approx(-1.0)
    assert ramp.words() == 610


# closed loop

@pytest.mark.parametrize("offset", [300.0, -300.0])
def test_loop_tracks_and_a_dead_loop_slips(offset):
    sampling = cdr.Sampling(pulse(), noise_rms=2e-3, seed=2)
    anchor = cdr.lock_phase(sampling)
    good = cdr.simulate([cdr.Run(offset, 0.1, 0.0, 600)], sampling, cdr.Slave(GAIN), 80, anchor)[0]
    assert cdr.count_slips(good.phase, anchor) == 0
    assert abs(good.phase[-1] - anchor) < 0.1
    # data keeps every data sampler balanced and gives no run of strays, so the guard never freezes
    assert good.frozen_words == 0
    # a ring that does not answer the fine code drifts 0.0096 UI a word
    dead = cdr.simulate([cdr.Run(offset, 0.1, 0.0, 600)], sampling, cdr.Slave(GAIN * 1e-9), 80, anchor)[0]
    assert cdr.count_slips(dead.phase, anchor) == 5


# ring walk

def test_walk_per_bit_known_answer():
    assert lane_model.walk_per_bit(5.6e-12) == pytest.approx(5.6e-12 / UI / math.sqrt(32))


def ring_alone(walk, words=400):
    """A ring that does not answer the fine code, data on its frequency: only the walk moves the phase."""
    sampling = cdr.Sampling(pulse(), seed=2)
    run = cdr.Run(0.0, 0.0, 0.0, words)
    return cdr.simulate([run], sampling, cdr.Slave(GAIN * 1e-12), 80, 0.0, walk=walk)[0]


def test_walk_gives_the_bit_and_word_spread():
    run = ring_alone(0.002)
    steps = np.diff(run.bit_phase)
    assert run.bit_phase.size == 400 * cdr.BITS_PER_WORD
    assert np.std(steps) == pytest.approx(0.002, rel=0.05)
    words = np.diff(run.bit_phase[cdr.BITS_PER_WORD - 1::cdr.BITS_PER_WORD])
    assert np.std(words) == pytest.approx(0.002 * math.sqrt(cdr.BITS_PER_WORD), rel=0.1)
    assert np.array_equal(run.phase, run.bit_phase[cdr.BITS_PER_WORD - 1::cdr.BITS_PER_WORD])


def test_no_walk_leaves_the_phase_still_and_a_negative_walk_fails():
    run = ring_alone(0.0)
    assert np.ptp(run.bit_phase) < 1e-9
    with pytest.raises(cdr.ModelError):
        ring_alone(-0.001)


def test_mid_word_extremes_reach_the_dither():
    run = ring_alone(0.002)
    assert np.ptp(run.bit_phase) >= np.ptp(run.phase)


# linear figures

def test_slave_loop_figures():
    loop = loops.SlaveLoop(GAIN, 3)
    assert loop.phase_per_step == pytest.approx(32 * GAIN)
    assert loop.dither() == pytest.approx(2 * 32 * GAIN * 3.5)
    assert loop.hold() == pytest.approx(GAIN)
    assert loop.hold(tracking=False) == pytest.approx(3 * GAIN)
    assert loop.integral_slew() == pytest.approx(GAIN / 16)
    assert loop.pull_in(0.15, 500e-6) == pytest.approx(0.15 / (32 * (3 * GAIN - 500e-6)) + 3)
    assert math.isinf(loop.pull_in(0.15, 700e-6))
    with pytest.raises(ValueError):
        loops.SlaveLoop(-GAIN, 3)


def test_master_loop_figures():
    master = loops.MasterLoop(0.005, 487.5e6)
    assert master.window_s == pytest.approx(6.4e-6)
    assert master.resolution == pytest.approx(1 / 390)
    assert master.slew == pytest.approx(0.005 / 6.4e-6)
    assert master.search_s == pytest.approx(51.2e-6)


# noise spectrum

def write_spectrum(path, frequency, density, header=" frequency         onoise_spectrum  "):
    rows = "\n".join(f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, density))
    path.write_text(header + "\n" + rows + "\n")


def test_noise_of_a_flat_spectrum_through_the_aperture(tmp_path):
    frequency = np.logspace(3, 12, 2000)
    write_spectrum(tmp_path / "noise.txt", frequency, np.full(frequency.size, 1e-8))
    width = 75e-12
    sigma = width / 2.5631
    expected = 1e-8 * math.sqrt(math.sqrt(math.pi) / (2 * 2 * math.pi * sigma))
    assert lane_model.integrated_noise(tmp_path / "noise.txt", width) == pytest.approx(expected, rel=0.01)
    half = lane_model.integrated_noise(tmp_path / "noise.txt", width / 4)
    assert half == pytest.approx(2 * expected, rel=0.01)


def test_noise_refuses_garbled_spectra(tmp_path):
    with pytest.raises(MeasureError):
        lane_model.integrated_noise(tmp_path / "none.txt", 75e-12)
    frequency = np.logspace(6, 10, 20)
    write_spectrum(tmp_path / "reversed.txt", frequency[::-1], np.full(20, 1e-8))
    write_spectrum(tmp_path / "header.txt", frequency, np.full(20, 1e-8), header="time v(out)")
    (tmp_path / "words.txt").write_text(" frequency onoise_spectrum\n 1e6 lots\n")
    for name in ("reversed.txt", "header.txt", "words.txt"):
        with pytest.raises(MeasureError):
            lane_model.integrated_noise(tmp_path / name, 75e-12)


# measured transient of a handover

def test_step_kick_per_bit():
    kick = cdr.step_kick([1e-9, 2e-9], [0.02, 0.04], UI)
    assert kick == pytest.approx([0.01, 0.02, 0.03, 0.04])


@pytest.mark.parametrize("times, errors", [
    ([1e-9, 2e-9], [0.02]),
    ([1e-9, np.nan], [0.02, 0.04]),
    ([2e-9, 1e-9], [0.02, 0.04]),
    ([0.0, 1e-9], [0.0, 0.04]),
    ([], []),
])
def test_step_kick_refuses_garbled_runs(times, errors):
    with pytest.raises(cdr.ModelError):
        cdr.step_kick(times, errors, UI)


def test_handover_takes_the_measured_lead():
    anchor = cdr.lock_phase(cdr.Sampling(pulse(), noise_rms=2e-3, seed=2))
    coarse = cdr.Coarse(0.005, np.zeros(8))
    ramp = cdr.Ramp(low=0.0, high=3.0, rate=1 / 1000, cycles=1, start_word=0)

    def run(kicks):
        case = cdr.Run(0.0, 0.0, 0.0, 2600, ramp=ramp)
        sampling = cdr.Sampling(pulse(), noise_rms=2e-3, seed=2)
        return cdr.simulate([case], sampling, cdr.Slave(GAIN), 80, anchor, coarse=coarse, kicks=kicks)[0]

    plain = run(None)
    kicked = run({1: np.full(8, 0.25), -1: np.full(8, -0.25)})
    word, before, after, _ = kicked.handovers[0]
    assert after == before + 1
    assert plain.handovers[0][0] == word
    # the level reaches the ring 16 bits into the word after the latency, and a lead lowers the phase
    reached = word + 1 + 80 // cdr.BITS_PER_WORD
    assert np.allclose(kicked.phase[:reached], plain.phase[:reached])
    assert kicked.phase[reached] - plain.phase[reached] == pytest.approx(-0.25, abs=1e-9)


def test_handover_kicks_take_the_worse_boundary_each_way():
    times = np.array([1e-9, 2e-9])
    curves = {"carry_up": (times, np.array([-0.01, -0.02])), "slave_up": (times, np.array([0.01, 0.005])),
              "carry_down": (times, np.array([0.01, 0.01])), "slave_down": (times, np.array([0.02, 0.03]))}
    for order in (curves, dict(reversed(list(curves.items())))):
        kicks = lane_model.handover_kicks(order)
        assert kicks[1][-1] == pytest.approx(-0.02)
        assert kicks[-1][-1] == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        lane_model.handover_kicks({"carry_up": curves["carry_up"]})
