"""Lane model at the present corner, parameterised from block runs of the same corner."""

from pathlib import Path

import numpy as np

from benches import dnl, rings, spice
from benches.lane import TMAX
from benches.measure import MeasureError, read_wrdata
from benches.measure_dnl import dnl as step_dnl, worst
from model import cdr, driver, eye, loops, pulse

BENCHES = Path(__file__).resolve().parent
UI = pulse.UNIT_INTERVAL

# pulse deck: a stream of zeros in both copies, one bit of one in copy b
LEAD_BITS = 6
TAIL_BITS = 42
FIRST_EDGE = 0.2e-9
PULSE_TMAX = 10e-12

# stated until the sampler has a noise bench of its own, input-referred
SAMPLER_NOISE = 1.5e-3

# fine DAC mismatch: one unit's current inside the DAC, one sigma, and the 255 to 256 carry held at
# the floor of the DNL row, where the slave dithers
UNIT_MISMATCH = 0.017
CARRY_DNL = -0.5
FINE_SEED = 7

# coarse step mismatch between the rings, one sigma, and the error of the fine gain that the
# handover logic applies
STEP_MISMATCH = 100e-6
GAIN_ERROR = 0.01
COARSE_SEED = 5

LATENCY_WORDS = 3
START_UI = 0.15
OFFSET_PPM = 300.0
PRESET_COUNT_PPM = 122.0
TRACK_BITS = 500_000
SETTLE_WORDS = 64
TRACK_FROM_WORDS = 256
# the lane counts 510 bits after its data start
PULL_WORDS = 16
RAMP = dict(low=-2.5, high=3.5, rate=1 / 1600, cycles=2, start_word=256)
RAMP_TAIL_WORDS = 1024
PHASE_SKIP = 4
PHASE_PERIODS = 8


def pulse_run(folder, sampler_load):
    """Pulse response at the CTLE output from the transistor front end."""
    count = LEAD_BITS + 1 + TAIL_BITS
    quiet = [0] * count
    pulsed = [0] * count
    pulsed[LEAD_BITS] = 1
    sources = (driver.sources(quiet, FIRST_EDGE, nodes=("a_p", "a_n"))
               + driver.sources(pulsed, FIRST_EDGE, nodes=("b_p", "b_n")))
    extra = {"SOURCES": sources, "SAMPLER_LOAD": f"{sampler_load:.4g}f", "WAVE": "pulse.txt",
             "STOP": f"{FIRST_EDGE + count * UI:.4e}", "TMAX": f"{PULSE_TMAX:.3e}"}
    spice.run(BENCHES / "pulse.sp", folder, "pulse", extra=extra)
    return read_pulse(folder / "pulse.txt")


def read_pulse(path):
    """Pulse response from the waveforms that pulse_run wrote."""
    names = ["v(outa_p)", "v(outa_n)", "v(outb_p)", "v(outb_n)"]
    wave = read_wrdata(path, names)
    return pulse.from_runs(wave["time"], wave["v(outa_p)"] - wave["v(outa_n)"],
                           wave["v(outb_p)"] - wave["v(outb_n)"], FIRST_EDGE + LEAD_BITS * UI)


def noise_run(folder, sampler_load, aperture_width):
    """RMS differential noise at the CTLE output, seen through the sampler's gaussian aperture."""
    spice.run(BENCHES / "noise.sp", folder, "noise",
              extra={"SAMPLER_LOAD": f"{sampler_load:.4g}f", "WAVE": "noise.txt"})
    return integrated_noise(folder / "noise.txt", aperture_width)


def integrated_noise(path, aperture_width):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"{path}: not a noise spectrum written by wrdata")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 8 or table.shape[1] < 2:
        raise MeasureError(f"{path}: no noise spectrum")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(frequency) > 0) and np.all(density >= 0)):
        raise MeasureError(f"{path}: noise spectrum not finite, not positive or out of order")
    sigma = aperture_width / pulse.TEN_NINETY_SIGMAS
    weight = np.exp(-(2 * np.pi * frequency * sigma) ** 2)
    return float(np.sqrt(np.trapezoid(density**2 * weight, frequency)))


def ring_lane_run(folder, coarse, fine, name, guess_hz=500e6, low=0.9):
    """Ring with its eight clock buffers, at the lane deck's largest step, sized for a ring as slow as low times guess_hz."""
    deck = (BENCHES / "ring_freq.sp").read_text()
    vdd = spice.corner()["vdd"]
    stop = rings._stop(guess_hz, periods=PHASE_PERIODS, skip=PHASE_SKIP, low=low)
    extra = {"CODES": rings._code_sources(coarse, fine, vdd), "LOAD": rings._load(buffers=True),
             "WAVE": f"{name}.txt", "STOP": f"{stop:.6g}", "LARGEST": f"{TMAX:g}",
             "ENABLE": "pwl(0 0 0.5n 0 0.55n {vdd})"}
    spice.run(deck, folder, name, extra=extra)
    return rings._figures(folder / f"{name}.txt", skip=PHASE_SKIP, periods=PHASE_PERIODS)


def ring_parameters(folder, blocks):
    """Slave at its coarse code and mid fine code with the clock buffers on its phases, against the
    blocks' run of the same codes with the equivalent capacitance."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    # the buffers load the ring within 1 % of the equivalent capacitance
    loaded = ring_lane_run(folder, int(blocks["slave_coarse"]), cdr.FINE_MID, "slave_buffers",
                           guess_hz=blocks["slave_mhz"] * 1e6, low=0.95)
    return {
        "slave_hz": loaded["frequency"],
        "load_error": blocks["slave_mhz"] * 1e6 / loaded["frequency"] - 1.0,
        "fine_gain": blocks["fine_step_pct"] / 100,
        "coarse_step": blocks["coarse_step_pct"] / 100,
        "spacing": loaded["spacing_error"],
    }


def fine_sweep(folder, coarse):
    """Fine DAC output and the ring's control current at DC over the codes of the DNL bench, at the slave's coarse code."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    currents = dnl.code_sweep(folder, coarse, "fine_sweep")
    return np.arange(dnl.FIRST, dnl.LAST + 1), currents["fine"], currents["control"]


def handover_kicks(curves):
    """Per-bit lead after a coarse move up (+1) and down (-1), each from the worse of the measured boundaries.

    curves maps each case of the step run (carry_up, slave_down and so on) to (seconds after the step,
    lead in UI).
    """
    kicks = {}
    for move, direction in ((1, "up"), (-1, "down")):
        cases = [curve for name, curve in curves.items() if name.endswith(f"_{direction}")]
        if not cases:
            raise MeasureError(f"step run has no {direction} case")
        times, errors = max(cases, key=lambda curve: float(np.max(np.abs(curve[1]))))
        kicks[move] = cdr.step_kick(times, errors, UI)
    return kicks


def walk_per_bit(walk_word):
    """Ring walk over one bit in UI rms, from its walk over one word in seconds, as a random walk."""
    return walk_word / UI / np.sqrt(cdr.BITS_PER_WORD)


def loop_runs(sampling, slave, coarse, anchor, spacing, kicks=None, walk=0.0):
    """Tracking at +-300 ppm and handovers over a temperature ramp, each started 0.15 UI off lock."""
    preset = PRESET_COUNT_PPM * 1e-6 + slave.fine_gain / 2
    track_words = int(np.ceil(TRACK_BITS / cdr.BITS_PER_WORD))
    ramp = cdr.Ramp(**RAMP)
    runs = []
    for sign in (1, -1):
        # the preset residual adds to the data offset, and the start lies on the side it drifts to
        runs.append(cdr.Run(sign * OFFSET_PPM, sign * START_UI, -sign * preset * 1e6, track_words))
        runs.append(cdr.Run(sign * OFFSET_PPM, sign * START_UI, -sign * preset * 1e6,
                            ramp.words() + RAMP_TAIL_WORDS, ramp=ramp))
    # the latency runs from the middle of the word that votes, and the model counts it from the word's end
    latency_bits = int(round((LATENCY_WORDS - 0.5) * cdr.BITS_PER_WORD))
    return cdr.simulate(runs, sampling, slave, latency_bits, anchor, coarse=coarse, spacing=spacing, kicks=kicks,
                        walk=walk)


def pull_runs(sampling, slave, anchor, spacing, walk=0.0):
    """The lane's case: data on the reference, preset residual at its budget, start 0.15 UI off."""
    preset = PRESET_COUNT_PPM * 1e-6 + slave.fine_gain / 2
    runs = [cdr.Run(0.0, sign * START_UI, -sign * preset * 1e6, PULL_WORDS) for sign in (1, -1)]
    latency_bits = int(round((LATENCY_WORDS - 0.5) * cdr.BITS_PER_WORD))
    cdr.simulate(runs, sampling, slave, latency_bits, anchor, spacing=spacing, walk=walk)
    return max(abs(run.phase[-1] - anchor) for run in runs)


def measure(folder, blocks, step_curves):
    """Model figures from its own runs, the block figures of this corner and the coarse step run's curves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    figures = {}
    started = spice.cpu_seconds()
    sampler_load = 8 * blocks["sampler_cin_ff"]
    aperture = blocks["sampler_aperture_width_ps"] * 1e-12

    # the model's four simulator runs need only the blocks' figures, so they run side by side
    response, front_noise, ring, (codes, fine, control) = spice.parallel(
        lambda: pulse_run(folder, sampler_load),
        lambda: noise_run(folder, sampler_load, aperture),
        lambda: ring_parameters(folder / "rings", blocks),
        lambda: fine_sweep(folder / "fine", int(blocks["slave_coarse"])))

    # front end
    seen = response.weighted(aperture)
    noise = float(np.hypot(front_noise, SAMPLER_NOISE))
    figures["model_pulse_peak_mv"] = seen.at(seen.peak_time) * 1e3
    figures["model_pulse_delay_ns"] = seen.peak_time * 1e9
    figures["model_ctle_noise_mv_rms"] = front_noise * 1e3
    figures["model_sampler_noise_mv_rms"] = SAMPLER_NOISE * 1e3
    figures["model_noise_mv_rms"] = noise * 1e3
    jitter = blocks["ring_period_jitter_ps"] * 1e-12
    walk = walk_per_bit(blocks["ring_walk_word_ps"] * 1e-12)
    figures["model_jitter_ps_rms"] = jitter * 1e12
    figures["model_walk_word_ps_rms"] = blocks["ring_walk_word_ps"]

    # rings with their buffers
    figures["model_slave_mhz"] = ring["slave_hz"] / 1e6
    figures["model_load_error_ppm"] = ring["load_error"] * 1e6
    figures["model_fine_gain_ppm"] = ring["fine_gain"] * 1e6
    figures["model_coarse_step_pct"] = ring["coarse_step"] * 100
    figures["model_spacing_ps"] = ring["spacing"] * 1e12

    # loops, linear
    linear = loops.SlaveLoop(ring["fine_gain"], LATENCY_WORDS)
    master = loops.MasterLoop(ring["coarse_step"], cdr.MASTER_TARGET_HZ)
    preset = PRESET_COUNT_PPM * 1e-6 + ring["fine_gain"] / 2
    figures["model_latency_words"] = LATENCY_WORDS
    figures["model_phase_per_step_ui"] = linear.phase_per_step
    figures["model_dither_ui_pp"] = linear.dither()
    figures["model_hold_ppm"] = linear.hold() * 1e6
    figures["model_acquire_hold_ppm"] = linear.hold(tracking=False) * 1e6
    figures["model_integral_ppm_per_word"] = linear.integral_slew() * 1e6
    figures["model_pull_in_words"] = linear.pull_in(START_UI, OFFSET_PPM * 1e-6 + preset)
    figures["model_stability_ratio"] = linear.stability()
    figures["model_fll_resolution_ppm"] = master.resolution * 1e6
    figures["model_fll_slew_pct_per_ms"] = master.slew * 100 * 1e-3
    figures["model_fll_search_us"] = master.search_s * 1e6

    # fine DAC steps from its own sweep, cell mismatch drawn on top
    values, _ = step_dnl(fine)
    (low, low_code), (high, _) = worst(codes[1:], values)
    figures["model_fine_dnl_min_lsb"] = low
    figures["model_fine_dnl_min_code"] = low_code
    figures["model_fine_dnl_max_lsb"] = high
    positions = cdr.dac_positions(codes, control, UNIT_MISMATCH, FINE_SEED, carry_dnl=CARRY_DNL)
    figures["model_fine_unit_mismatch_pct"] = UNIT_MISMATCH * 100

    # word-level loop
    slave = cdr.Slave(ring["fine_gain"], positions)
    coarse = cdr.Coarse.from_draw(ring["coarse_step"], STEP_MISMATCH, COARSE_SEED, gain_error=GAIN_ERROR)
    sampling = cdr.Sampling(seen, noise, jitter)
    spacing = ring["spacing"] / UI
    anchor = cdr.lock_phase(sampling, spacing)
    kicks = handover_kicks(step_curves)
    figures["model_handover_kick_up_ui"] = float(kicks[1][np.argmax(np.abs(kicks[1]))])
    figures["model_handover_kick_down_ui"] = float(kicks[-1][np.argmax(np.abs(kicks[-1]))])
    runs = loop_runs(sampling, slave, coarse, anchor, spacing, kicks, walk)
    figures["model_pull_end_ui"] = pull_runs(sampling, slave, anchor, spacing, walk)
    tracking = [run for run in runs if run.ramp is None]
    ramps = [run for run in runs if run.ramp is not None]
    figures.update(loop_figures(tracking, ramps, anchor, coarse))
    used = np.concatenate([run.fine for run in runs])
    figures["model_fine_code_min"] = int(used.min())
    figures["model_fine_code_max"] = int(used.max())

    # eyes: the tracked phase at every bit after lock, the phase spacing on both sides, and the
    # ring's period jitter, which the word-level walk does not resolve
    first = TRACK_FROM_WORDS * cdr.BITS_PER_WORD
    settled = np.concatenate([_wrapped(run.bit_phase[first:] - anchor) for run in tracking])
    offsets = np.add.outer(settled * UI, np.array([-0.5, 0.5]) * ring["spacing"]).ravel()
    statistical = eye.statistical_eye(seen, noise, jitter, offsets=offsets)
    height, width, best = eye.pattern_eye(seen)
    figures["model_eye_width_ui"] = statistical.width() / UI
    figures["model_eye_height_mv"] = statistical.height() * 1e3
    figures["model_pattern_eye_height_mv"] = height * 1e3
    figures["model_pattern_eye_width_ui"] = width / UI
    figures["model_lock_phase_ui"] = anchor - statistical.best_phase() / UI
    figures["model_cpu_s"] = spice.cpu_seconds() - started
    return figures


def _wrapped(phase):
    """Phase from the nearest lock point, so that a slip leaves the dither histogram as it was."""
    return phase - np.round(phase)


def loop_figures(tracking, ramps, anchor, coarse):
    figures = {}
    slips = [cdr.count_slips(run.phase, anchor) for run in tracking]
    figures["model_slips"] = sum(slips)
    figures["model_track_bits"] = sum(run.words for run in tracking) * cdr.BITS_PER_WORD
    settle, first = SETTLE_WORDS * cdr.BITS_PER_WORD, TRACK_FROM_WORDS * cdr.BITS_PER_WORD
    figures["model_track_peak_ui"] = max(float(np.max(np.abs(run.bit_phase[settle:] - anchor))) for run in tracking)
    figures["model_track_dither_ui_pp"] = max(float(np.ptp(run.bit_phase[first:])) for run in tracking)
    figures["model_track_rms_ps"] = max(float(np.std(run.bit_phase[first:])) for run in tracking) * UI * 1e12
    figures["model_track_pull_end_ui"] = max(abs(run.phase[PULL_WORDS - 1] - anchor) for run in tracking)

    worst = [h for run in ramps for h in run.handovers if min(h[1], h[2]) == 0]
    figures["model_handover_slips"] = sum(cdr.count_slips(run.phase, anchor) for run in ramps)
    figures["model_handovers"] = len(worst)
    figures["model_handovers_up"] = sum(1 for h in worst if h[2] > h[1])
    figures["model_handovers_down"] = sum(1 for h in worst if h[2] < h[1])
    figures["model_handover_mismatch_ppm"] = coarse.worst * 1e6
    figures["model_handover_residual_ppm"] = max((abs(h[3]) * 1e6 for h in worst), default=float("nan"))
    figures["model_handover_peak_ui"] = max(float(np.max(np.abs(run.bit_phase[settle:] - anchor)))
                                            for run in ramps)
    figures["model_loop_bits"] = sum(run.words for run in tracking + ramps) * cdr.BITS_PER_WORD
    # the lock guard's strays and the words it held the filter frozen, which data never asks for
    figures["model_strays"] = sum(run.strays for run in tracking + ramps)
    figures["model_frozen_words"] = sum(run.frozen_words for run in tracking + ramps)
    return figures

