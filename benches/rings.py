"""Ring oscillator with its coarse and fine DACs at the present corner (SIGNOFF_CORNER)."""

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import measure_ring, spice
from benches.measure import MeasureError, read_wrdata

BENCHES = Path(__file__).resolve().parent

FINE_MID = 256
# parks the master 2.5 % below the slave at equal coarse codes
MASTER_FINE = 153
COARSE_CODES = 256
FINE_CODES = 512

SKIP = 2
PERIODS = 8
# the lane's largest step, shared by every deck whose ring frequency feeds another
LARGEST_STEP = 10e-12
ENABLE_AT = 0.5e-9
CURVE_POINTS = 4
# every code a search tries runs above this
SEARCH_FLOOR_HZ = 300e6
# a transient step that departs this much from the interpolated one means the curve is too coarse
MODEL_TOLERANCE = 0.25
# a ring runs within 0.1 % of the frequency its interpolated curve gives, so a run sized from that
# curve allows 2 %, and one at the lowest fine code allows the fine range below mid code to reach 10 %
MODEL_LOW = 0.98
FINE_BOTTOM_LOW = 0.9
# two clk_buf inputs on each phase load the typical ring near 525 MHz like 4.5 fF
# (526.8 MHz with the buffers, 537.1 and 515.4 MHz with 4 and 5 fF)
LOAD_FF = 4.5
# coarse step run: the step lands two periods after enable, and the error is read over a fixed count of periods
STEP_AT = 5e-9
STEP_PERIODS = 6
STEP_EDGE = 50e-12
UNIT_INTERVAL = 500e-12


def _bits(code, width):
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def _code_sources(coarse, fine, vdd):
    lines = []
    if coarse is not None:
        lines += [f"vc{k} c{k} 0 {vdd * bit}" for k, bit in enumerate(_bits(coarse, 8))]
    lines += [f"vf{k} f{k} 0 {vdd * bit}" for k, bit in enumerate(_bits(fine, 9))]
    return "\n".join(lines)


def _load(buffers=False):
    """Phase load: eight clock buffers, or the capacitance that gives the same frequency."""
    if buffers:
        # own supply, so ring_ma leaves the buffers out
        lines = ["vbuffer_supply vbuf 0 {vdd}"]
        for k in range(8):
            lines.append(f"xbuffer{k} ph{k} ph{(k + 4) % 8} vbuf clock{k} vbuf 0 clk_buf")
            lines.append(f"cclock{k} clock{k} 0 50f")  # sampler, demux and wire
        return "\n".join(lines)
    return "\n".join(f"cload{k} ph{k} 0 {LOAD_FF}f" for k in range(8))


def stop_time(seconds, step=LARGEST_STEP):
    """A stop time a quarter of a largest step off the grid of largest steps.

    ngspice 45 ended runs whose stop fell on that grid with a step too small or a repeated
    last time point, because steps limited by the largest step land on it. With a 10 ps step
    the enable breakpoint at 0.55 ns also puts steps on the half-step points, so half a step
    off the grid is not enough.
    """
    return (np.floor(seconds / step) + 0.25) * step


def _stop(guess_hz, periods=PERIODS, skip=SKIP, low=0.9, step=LARGEST_STEP):
    """One period beyond the last edge read, for a ring that may run as slow as low times the guess.

    The last edge read lands less than half a period later than skip + periods periods after
    enable, because the first period is a few percent long.
    """
    return stop_time(ENABLE_AT + (skip + periods + 1) / (low * guess_hz), step)


# control current of a typical ring near 500 mhz, only to size runs
GUESS_CURRENT = 1.6e-3


def _guess(current):
    """Rough frequency at a control current, only to size a run."""
    return 500e6 * (current / GUESS_CURRENT) ** 0.85


# at ss, 1.71 V and -40 C the ring ran 25 to 30 % below _guess, and a curve run sized from it ended
# before its last edge, so curve runs are sized for a ring this much slower
CURVE_GUESS = 0.65


def _figures(path, skip=SKIP, periods=PERIODS):
    names = [f"v(ph{k})" for k in range(8)] + ["i(vdd)"]
    wave = read_wrdata(path, names)
    edges = [measure_ring.phase_edges(wave, k) for k in range(8)]
    frequency = measure_ring.frequency(edges[0], skip, periods)
    spacings, period = measure_ring.phase_spacing(edges, skip, periods)
    chosen = measure_ring.window(edges[0], skip, periods)
    inside = (wave["time"] >= chosen[0]) & (wave["time"] <= chosen[-1])
    time = wave["time"][inside]
    supply = -wave["i(vdd)"][inside]
    phase = wave["v(ph0)"][inside]
    common = 0.5 * (wave["v(ph0)"][inside] + wave["v(ph4)"][inside])
    duration = time[-1] - time[0]
    return {
        "frequency": frequency,
        "spacing_error": measure_ring.spacing_error(spacings, period),
        "supply": float(np.trapezoid(supply, time) / duration),
        "high": float(phase.max()),
        "low": float(phase.min()),
        "common": float(np.trapezoid(common, time) / duration),
    }


def ring_run(folder, coarse, fine, name, guess_hz=500e6, buffers=False, skip=SKIP, periods=PERIODS, low=0.9,
             step=LARGEST_STEP):
    """One transient of the ring with both DACs at the given codes, measured over `periods` after `skip` edges.

    The run stops one period after the last edge read, for a ring as slow as low times guess_hz.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]
    wave = f"{name}.txt"
    extra = {"CODES": _code_sources(coarse, fine, vdd), "LOAD": _load(buffers), "WAVE": wave,
             "STOP": f"{_stop(guess_hz, periods, skip, low, step):.6g}", "LARGEST": f"{step:g}",
             "ENABLE": "pwl(0 0 0.5n 0 0.55n {vdd})"}
    spice.run(BENCHES / "ring_freq.sp", folder, name, extra=extra)
    return _figures(folder / wave, skip, periods)


def sweep_options():
    # below 0 c a point that gmin stepping cannot finish goes on to true gmin stepping, which under device bypass
    # keeps every bypassed device's stamp from a large gmin and ends on a false point (191 mA at fast), so bypass is off.
    bypass = 0 if spice.corner()["temp"] < 0 else 1
    return f"bypass={bypass} {spice.operating_point_options()}".strip()


def dac_currents(folder, fine, name):
    """Control current in A at every coarse code, with the fine DAC at one code."""
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    wave = f"{name}.txt"
    extra = {"CODES": _code_sources(None, fine, vdd), "VDD": str(vdd), "WAVE": wave,
             "SWEEP_OPTIONS": sweep_options()}
    spice.run(BENCHES / "ring_dac_sweep.sp", folder, name, extra=extra)
    return measure_ring.read_sweep(folder / wave, COARSE_CODES)


def curve(folder, currents):
    """Ring frequency at each control current, set by an ideal sink in place of the DACs."""
    folder = Path(folder)

    def one(index):
        current = currents[index]
        name = f"curve{index}"
        sweep = (f"alter isink dc = {current:.6g}\n"
                 f"tran 1p {_stop(CURVE_GUESS * _guess(current)):.6g} 0 {LARGEST_STEP:g}\n"
                 f"wrdata {name}.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vdd)")
        spice.run(BENCHES / "ring_curve.sp", folder, name, extra={"LOAD": _load(), "SWEEP": sweep})
        return _figures(folder / f"{name}.txt")["frequency"]

    return np.array(spice.parallel(*[lambda index=index: one(index) for index in range(len(currents))]))


def code_frequencies(folder, fines):
    """Frequency at every coarse code for each fine code, from DC control currents and an interpolated curve.

    The DAC's control current is found at all 256 codes by one DC sweep into the ring's own
    control diode, the ring held. The ring's frequency is found by transient at a few control
    currents spanning that range, and each code's frequency is read off a monotonic cubic in
    log frequency against log current. Steps picked from this are then rerun by transient.
    Returns a dict of (frequencies, currents) keyed by fine code.
    """
    swept = spice.parallel(*[lambda fine=fine: dac_currents(folder, fine, f"sweep_fine{fine}") for fine in fines])
    currents = dict(zip(fines, swept))
    low = min(c.min() for c in currents.values()) * 0.99
    high = max(c.max() for c in currents.values()) * 1.01
    points = np.geomspace(low, high, CURVE_POINTS)
    frequencies = curve(folder, points)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("ring frequency does not rise with control current")
    fit = PchipInterpolator(np.log(points), np.log(frequencies))
    return {fine: (np.exp(fit(np.log(c))), c) for fine, c in currents.items()}


def _confirm(runs, folder, fine, model, code, estimate, label):
    pair = []
    for c in (code, code + 1):
        if (c, fine) not in runs:
            runs[(c, fine)] = ring_run(folder, c, fine, f"coarse{c}_fine{fine}", guess_hz=model[c], low=MODEL_LOW)
        pair.append(runs[(c, fine)]["frequency"])
    step = 100.0 * (pair[1] / pair[0] - 1.0)
    if abs(step - estimate) > MODEL_TOLERANCE * abs(estimate):
        raise MeasureError(f"{label} step at code {code}: transient {step:.3f} %, "
                           f"interpolated {estimate:.3f} %")
    return step


def measure(folder):
    """Coarse, fine, phase and supply figures at the present corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)

    models = code_frequencies(folder, (MASTER_FINE, FINE_MID))

    # master, fine parked, at both ends and on both sides of the steps that the curve picks
    model, _ = models[MASTER_FINE]
    worst, worst_estimate = measure_ring.largest_step(model)
    least, least_estimate = measure_ring.smallest_step(model)
    codes = sorted({0, COARSE_CODES - 1, worst, worst + 1, least, least + 1})

    # slave, fine around the coarse code nearest 500 MHz at mid code
    slave_model, slave_currents = models[FINE_MID]
    slave_coarse = int(np.argmin(np.abs(slave_model - 500e6)))
    slave_hz = slave_model[slave_coarse]

    # every transient of this stage is known from the curve, so they run side by side
    jobs = [lambda code=code: ring_run(folder, code, MASTER_FINE, f"coarse{code}_fine{MASTER_FINE}",
                                       guess_hz=model[code], low=MODEL_LOW) for code in codes]
    jobs += [lambda: ring_run(folder, slave_coarse, FINE_MID, "slave_mid", guess_hz=slave_hz, low=MODEL_LOW),
             lambda: ring_run(folder, slave_coarse, FINE_CODES - 1, "slave_up", guess_hz=slave_hz, low=MODEL_LOW),
             lambda: ring_run(folder, slave_coarse, 0, "slave_down", guess_hz=slave_hz,
                              low=FINE_BOTTOM_LOW * MODEL_LOW),
             lambda: ring_run(folder, slave_coarse, MASTER_FINE, "master_parked", guess_hz=model[slave_coarse],
                              low=MODEL_LOW)]
    done = spice.parallel(*jobs)
    runs = {(code, MASTER_FINE): result for code, result in zip(codes, done)}
    centre, up, down, parked = done[len(codes):]
    step_max = _confirm(runs, folder, MASTER_FINE, model, worst, worst_estimate, "largest")
    step_min = _confirm(runs, folder, MASTER_FINE, model, least, least_estimate, "smallest")

    return {
        "coarse_min_mhz": runs[(0, MASTER_FINE)]["frequency"] / 1e6,
        "coarse_max_mhz": runs[(COARSE_CODES - 1, MASTER_FINE)]["frequency"] / 1e6,
        "coarse_step_pct": step_max,
        "coarse_step_code": worst,
        "coarse_step_min_pct": step_min,
        "coarse_step_min_code": least,
        "coarse_step_model_pct": worst_estimate,
        "coarse_step_min_model_pct": least_estimate,
        "slave_coarse": slave_coarse,
        "slave_mhz": centre["frequency"] / 1e6,
        "fine_up_pct": 100.0 * (up["frequency"] / centre["frequency"] - 1.0),
        "fine_down_pct": 100.0 * (1.0 - down["frequency"] / centre["frequency"]),
        "fine_step_pct": 100.0 * (up["frequency"] / down["frequency"] - 1.0) / (FINE_CODES - 1),
        "master_offset_pct": 100.0 * (parked["frequency"] / centre["frequency"] - 1.0),
        "ring_ma": centre["supply"] * 1e3,
        "ictl_ua": float(slave_currents[slave_coarse]) * 1e6,
        "phase_error_ps": centre["spacing_error"] * 1e12,
        "swing_high_v": centre["high"],
        "swing_low_v": centre["low"],
        "common_mode_v": centre["common"],
    }


def step_boundaries(slave_coarse):
    """The two one-code steps of the step run, as (lower, upper) codes.

    The first is the roll-over of the lower four bits nearest the slave's code, which turns one
    thermometer cell on and four binary cells off, and the second starts at the slave's own code.
    """
    if not 0 <= slave_coarse < COARSE_CODES:
        raise MeasureError(f"slave coarse code {slave_coarse} out of range")
    carry = int(np.clip(16 * round(slave_coarse / 16), 16, COARSE_CODES - 16))
    lower = slave_coarse if slave_coarse + 1 < COARSE_CODES else slave_coarse - 1
    if lower == carry - 1:
        lower = carry
    return (carry - 1, carry), (lower, lower + 1)


def _stepped_codes(start, end, fine, vdd):
    lines = []
    for k, (before, after) in enumerate(zip(_bits(start, 8), _bits(end, 8))):
        lines.append(f"vc{k} c{k} 0 pwl(0 {vdd * before} {STEP_AT:.6g} {vdd * before} "
                     f"{STEP_AT + STEP_EDGE:.6g} {vdd * after})")
    lines += [f"vf{k} f{k} 0 {vdd * bit}" for k, bit in enumerate(_bits(fine, 9))]
    return "\n".join(lines)


def coarse_kick(folder, slave_coarse, fine=FINE_MID):
    """Phase error of one-code coarse steps in the running ring against ideal steps, up and down at two boundaries.

    Returns (figures, curves), where curves maps each case to (seconds after the step, error in UI).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    vdd = spice.corner()["vdd"]
    stop = f"{stop_time(STEP_AT + (STEP_PERIODS + 1.5) / (0.95 * 500e6)):.6g}"

    def run(start, end):
        name = f"step{start}_{end}"
        extra = {"CODES": _stepped_codes(start, end, fine, vdd), "LOAD": _load(), "WAVE": f"{name}.txt",
                 "STOP": stop}
        spice.run(BENCHES / "ring_step.sp", folder, name, extra=extra)
        return measure_ring.phase_edges(read_wrdata(folder / f"{name}.txt", ["v(ph0)", "v(ph4)"]), 0)

    boundaries = step_boundaries(slave_coarse)
    cases = [(f"{boundary}_{direction}", start, end) for (low, high), boundary in zip(boundaries, ("carry", "slave"))
             for start, end, direction in ((low, high, "up"), (high, low, "down"))]
    # each code held and each step once, side by side; two boundaries may share a code or a step
    pairs = sorted({(c, c) for pair in boundaries for c in pair} | {(start, end) for _, start, end in cases})
    edges = dict(zip(pairs, spice.parallel(*[lambda pair=pair: run(*pair) for pair in pairs])))
    errors, curves = {}, {}
    for name, start, end in cases:
        stepped = edges[(start, end)]
        errors[name] = measure_ring.step_phase_error(stepped, edges[(start, start)], edges[(end, end)],
                                                     STEP_AT, STEP_PERIODS, UNIT_INTERVAL)
        later = stepped[stepped > STEP_AT][:STEP_PERIODS]
        curves[name] = (later - STEP_AT, errors[name])
    _, worst = measure_ring.worst_step(errors)
    figures = {"coarse_kick_ui": abs(worst), "coarse_kick_carry_code": boundaries[0][0],
               "coarse_kick_slave_code": boundaries[1][0]}
    for name, values in errors.items():
        figures[f"coarse_kick_{name}_ui"] = float(values[np.argmax(np.abs(values))])
    return figures, curves


def _search(width, frequency_of, target_hz):
    """Successive approximation from the top bit, then the nearer of the two codes around the target."""
    code = 0
    seen = {}
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        seen[trial] = frequency_of(trial)
        if seen[trial] <= target_hz:
            code = trial
    for c in (code, code + 1):
        if c < 1 << width and c not in seen:
            seen[c] = frequency_of(c)
    candidates = [c for c in (code, code + 1) if c in seen]
    return min(candidates, key=lambda c: abs(seen[c] - target_hz)), seen


def find_coarse(folder, target_mhz, fine_code):
    """Coarse code nearest target_mhz with the fine DAC held at fine_code, by transient runs."""
    folder = Path(folder)
    spice.prepare(folder)
    def frequency_of(code):
        return ring_run(folder, code, fine_code, f"search_coarse{code}", guess_hz=SEARCH_FLOOR_HZ)["frequency"]

    code, _ = _search(8, frequency_of, target_mhz * 1e6)
    return code


def start_repeat(folder, coarse=128, fine=FINE_MID):
    """Spread in ps of the first edges of ph0 after three enables that follow stops at unlike phases."""
    folder = Path(folder)
    spice.prepare(folder)
    vdd = spice.corner()["vdd"]
    enables = [0.5e-9, 14.5e-9, 28.5e-9]
    stops = [10.13e-9, 24.77e-9]
    points = ["0 0"]
    for k, start in enumerate(enables):
        points += [f"{start:.5g} 0", f"{start + 50e-12:.5g} {{vdd}}"]
        if k < len(stops):
            points += [f"{stops[k]:.5g} {{vdd}}", f"{stops[k] + 50e-12:.5g} 0"]
    extra = {"CODES": _code_sources(coarse, fine, vdd), "LOAD": _load(), "WAVE": "start.txt",
             "STOP": "36n", "LARGEST": f"{LARGEST_STEP:g}", "ENABLE": "pwl(" + " ".join(points) + ")"}
    spice.run(BENCHES / "ring_freq.sp", folder, "start", extra=extra)
    wave = read_wrdata(folder / "start.txt", ["v(ph0)", "v(ph4)"])
    edges = measure_ring.phase_edges(wave, 0)
    return measure_ring.start_spread([edges] * len(enables), enables, count=4) * 1e12


def main():
    folder = spice.ROOT / "build/dev/ring" / spice.corner_name()
    figures = measure(folder)
    figures["measure_cpu_s"] = spice.cpu_seconds()
    figures["start_spread_ps"] = start_repeat(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
