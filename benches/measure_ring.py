"""Frequency, phase spacing and code steps of the ring oscillator from ngspice waveforms."""

import numpy as np

from benches.measure import MeasureError, crossings

PHASES = 8


def phase_edges(wave, phase):
    """Rising crossings of ph_k over ph_(k+4), the edge a clock buffer turns into its clock."""
    try:
        plus = wave[f"v(ph{phase % PHASES})"]
        minus = wave[f"v(ph{(phase + 4) % PHASES})"]
    except KeyError as missing:
        raise MeasureError(f"waveform has no {missing}") from None
    return crossings(wave["time"], np.asarray(plus) - np.asarray(minus), 0.0, "rise")


def window(edges, skip, periods):
    """The periods + 1 edges after the first skip, checked for a steady period."""
    if periods < 1 or skip < 0:
        raise MeasureError(f"need periods >= 1 and skip >= 0, got {periods} and {skip}")
    edges = np.asarray(edges, dtype=float)
    if len(edges) < skip + periods + 1:
        raise MeasureError(f"{len(edges)} rising edges, need {skip + periods + 1}")
    chosen = edges[skip:skip + periods + 1]
    intervals = np.diff(chosen)
    # a runt or a missed edge shows as one interval far from the rest
    if np.any(np.abs(intervals / np.median(intervals) - 1) > 0.2):
        raise MeasureError("period varies by more than 20 % inside the window")
    return chosen


def frequency(edges, skip, periods):
    """Mean frequency in Hz over exactly `periods` periods after `skip` edges."""
    chosen = window(edges, skip, periods)
    return periods / (chosen[-1] - chosen[0])


def phase_spacing(edge_lists, skip, periods):
    """Mean delay from each phase's edge to the next phase's, in seconds, and the period.

    edge_lists holds the rising edges of ph0..ph7 in order. Returns (spacings, period)
    where spacings[k] runs from ph_k to ph_(k+1), and spacings[7] from ph7 to the next ph0.
    """
    if len(edge_lists) != PHASES:
        raise MeasureError(f"{len(edge_lists)} phases, need {PHASES}")
    reference = window(edge_lists[0], skip, periods)
    period = (reference[-1] - reference[0]) / periods
    starts = reference[:-1]

    # each phase's first edge after the reference, averaged over the window
    delays = []
    for k in range(PHASES):
        edges = np.asarray(edge_lists[k], dtype=float)
        after = []
        for start in starts:
            later = edges[edges >= start]
            if len(later) == 0:
                raise MeasureError(f"ph{k} has no edge after {start:g} s")
            after.append(later[0] - start)
        delays.append(np.mean(after))
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("phases are not in order of time")
    spacings = np.diff(np.append(delays, period))
    return spacings, period


def spacing_error(spacings, period):
    """Largest departure of a phase spacing from an eighth of the period, in seconds."""
    spacings = np.asarray(spacings, dtype=float)
    return float(np.max(np.abs(spacings - period / PHASES)))


def steps_percent(frequencies):
    """Frequency step from each code to the next, in percent of the lower code's frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 2:
        raise MeasureError("need at least two frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive and finite")
    return 100.0 * (frequencies[1:] / frequencies[:-1] - 1.0)


def largest_step(frequencies):
    """(code, percent) of the largest step, from code to code + 1."""
    steps = steps_percent(frequencies)
    code = int(np.argmax(steps))
    return code, float(steps[code])


def smallest_step(frequencies):
    """(code, percent) of the smallest step, negative where the codes are not monotonic."""
    steps = steps_percent(frequencies)
    code = int(np.argmin(steps))
    return code, float(steps[code])


def start_spread(edge_lists, enables, count):
    """Largest difference, over restarts, of the delay from an enable to each of the first edges.

    edge_lists are the rising edges of one phase in each restart's run, or of one run
    with enables holding each restart's enable time. Returns seconds.
    """
    if len(enables) < 2:
        raise MeasureError("need at least two restarts")
    delays = []
    for edges, enable in zip(edge_lists, enables):
        edges = np.asarray(edges, dtype=float)
        later = edges[edges > enable]
        if len(later) < count:
            raise MeasureError(f"{len(later)} edges after the enable at {enable:g} s, need {count}")
        delays.append(later[:count] - enable)
    delays = np.array(delays)
    return float(np.max(delays.max(axis=0) - delays.min(axis=0)))


def read_sweep(path, count):
    """Codes and values of a DC sweep written by wrdata with wr_singlescale and wr_vecnames.

    The sweep must hold codes 0 to count - 1 once each, in order.
    """
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if len(lines) != count + 1 or any(len(fields) != 2 for fields in lines):
        raise MeasureError(f"{path}: expected a header and {count} rows of two columns")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    codes = np.rint(data[:, 0]).astype(int)
    if not np.array_equal(codes, np.arange(count)) or not np.all(np.isfinite(data[:, 1])):
        raise MeasureError(f"{path}: sweep does not hold codes 0 to {count - 1} once each")
    return data[:, 1]


def _cycles(edges, times, label):
    """Phase in cycles of a run at the given times, counted from its first edge."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{label}: edges must be finite and rising")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise MeasureError(f"{label}: edges from {edges[0]:g} to {edges[-1]:g} s do not cover "
                           f"{times.min():g} to {times.max():g} s")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def step_phase_error(stepped, before, after, step_time, periods, unit_interval):
    """Phase error of a code step against an ideal frequency step, in units of unit_interval.

    stepped, before and after are the rising edges of one phase in three runs of one deck
    started together: stepped at step_time, and held at the old and at the new code. The ideal
    run follows the old code's phase up to step_time and the new code's phase advance after it.
    Returns the error at each of the first `periods` edges of the stepped run after step_time,
    positive where the stepped ring leads.
    """
    if periods < 1:
        raise MeasureError(f"need periods >= 1, got {periods}")
    stepped = np.asarray(stepped, dtype=float)
    later = stepped[stepped > step_time]
    if len(later) < periods:
        raise MeasureError(f"{len(later)} edges after the step at {step_time:g} s, need {periods}")
    later = later[:periods]
    count = _cycles(stepped, later, "stepped")
    start = _cycles(before, [step_time], "held at the old code")[0]
    advance = _cycles(after, later, "held at the new code") - _cycles(after, [step_time], "held at the new code")[0]
    window = np.asarray(after, dtype=float)
    inside = window[(window >= step_time) & (window <= later[-1])]
    if len(inside) < 2:
        raise MeasureError("held run has fewer than two edges inside the window")
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    return (count - start - advance) * period / unit_interval


def worst_step(errors):
    """(name, signed error) of the case with the largest error magnitude, from a dict of error arrays."""
    if not errors:
        raise MeasureError("no step cases")
    peaks = {}
    for name, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"step case {name}: no finite errors")
        peaks[name] = float(values[np.argmax(np.abs(values))])
    name = max(peaks, key=lambda key: abs(peaks[key]))
    return name, peaks[name]


def jitter(edges, skip, span_s):
    """Period jitter and random walk over span_s, in seconds rms, from the rising edges of one phase.

    The edges after the first skip are compared with a line through them, so the walk over n
    periods is the spread of the time error's change over every run of n consecutive periods,
    n being the whole number of mean periods nearest span_s.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a flat list of finite times")
    if skip < 0 or not span_s > 0:
        raise MeasureError(f"need skip >= 0 and a positive span, got {skip} and {span_s}")
    chosen = edges[skip:]
    periods = np.diff(chosen)
    if periods.size < 2 or np.any(periods <= 0):
        raise MeasureError(f"{chosen.size} edges in time order after {skip}, need at least 3")
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise MeasureError("a period departs from the median by more than 20 %, a runt or a missed edge")
    count = int(round(span_s / np.mean(periods)))
    # at least 32 independent spans, so the walk is read to about 13 %
    if count < 1 or periods.size < 32 * count:
        raise MeasureError(f"{periods.size} periods cannot give the walk over {count} periods")
    index = np.arange(chosen.size)
    error = chosen - np.polyval(np.polyfit(index, chosen, 1), index)
    walk = error[count:] - error[:-count]
    return float(np.std(periods)), float(np.sqrt(np.mean(walk**2)))


def figure_of_merit(period_jitter_s, frequency_hz, power_w):
    """Oscillator figure of merit in dBc/Hz from period jitter, frequency and supply power.

    FoM = -10 log10(sigma_T^2 f0 / 1 s) - 10 log10(P / 1 mW)
    """
    if not (period_jitter_s > 0 and frequency_hz > 0 and power_w > 0):
        raise MeasureError(f"no figure of merit from {period_jitter_s} s, {frequency_hz} Hz and {power_w} W")
    return float(-10.0 * np.log10(period_jitter_s**2 * frequency_hz) - 10.0 * np.log10(power_w / 1e-3))
