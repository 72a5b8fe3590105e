"""Slave phase wander under ring pulling, from the edges of one ring's differential phase."""

import numpy as np

from benches.measure import MeasureError, crossings


def ring_edges(wave, column):
    """Rising zero crossings of a differential phase column (ps0 - ps4 or pm0 - pm4)."""
    if column not in wave:
        raise MeasureError(f"waveform has no {column!r}")
    return crossings(wave["time"], wave[column], 0.0, "rise")


def _checked(edges, label, start):
    """Edges as an array, in time order, with no runt or missed edge from start on."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{label}: edges must be a flat list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{label}: edges are not in time order")
    periods = np.diff(edges[edges >= start])
    if periods.size < 2:
        raise MeasureError(f"{label}: fewer than 3 edges after {start:g} s")
    # the first period after enable is a few percent long, so only the settled ones are checked
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise MeasureError(f"{label}: a period after {start:g} s departs from the median by more than 20 %")
    return edges


def frequency(edges, start, stop):
    """Mean frequency in Hz over the whole periods between the first and last edge inside start..stop."""
    edges = _checked(edges, "frequency", start)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges from {start:g} to {stop:g} s, need 3")
    return (inside.size - 1) / (inside[-1] - inside[0])


def phase_difference(pulled, reference, start, stop):
    """Time of each edge of the pulled run less the same edge of the reference run, in seconds.

    Both runs start the ring at the same instant, so edges are paired by their count from the
    start. Every edge of the reference run from start to stop is used, and a positive value means
    the pulled ring lags. A pulled ring that gains or loses a cycle shows as a whole period.
    """
    if not stop > start:
        raise MeasureError(f"window from {start:g} to {stop:g} s is empty")
    pulled = _checked(pulled, "pulled run", start)
    reference = _checked(reference, "reference run", start)
    if reference[0] > start or reference[-1] < stop:
        raise MeasureError(f"reference edges from {reference[0]:g} to {reference[-1]:g} s "
                           f"do not cover {start:g} to {stop:g} s")
    index = np.nonzero((reference >= start) & (reference <= stop))[0]
    if index.size < 2:
        raise MeasureError("fewer than two reference edges inside the window")
    if index[-1] >= pulled.size:
        raise MeasureError(f"pulled run has {pulled.size} edges, need {index[-1] + 1}")
    return pulled[index] - reference[index]


def wander(pulled, reference, start, stop, unit_interval):
    """Peak-to-peak phase difference of the pulled run against the reference, in unit intervals."""
    if not unit_interval > 0:
        raise MeasureError(f"unit interval must be positive, got {unit_interval}")
    difference = phase_difference(pulled, reference, start, stop)
    return float((difference.max() - difference.min()) / unit_interval)


# the beat's harmonics join the line only where the window holds this many of their periods, since a shorter
# one is hard to tell from the line itself
LEAST_PERIODS = 0.75
HARMONICS = 3


def beats_in(start, stop, beat_hz):
    """Beat periods inside the window."""
    if not np.isfinite(beat_hz) or beat_hz < 0:
        raise MeasureError(f"beat frequency must be finite and not negative, got {beat_hz}")
    return (stop - start) * beat_hz


def _trend(pulled, reference, start, stop, beat_hz):
    """Edge time difference, its position in the window from 0 to 1, and the line through it as its slope
    in seconds a second, its intercept and its rise over the window.

    The line is fitted together with the beat and its harmonics, so a pull that follows the beat
    leaves the slope alone even where the window holds about one beat.
    """
    difference = phase_difference(pulled, reference, start, stop)
    reference = np.asarray(reference, dtype=float)
    times = reference[(reference >= start) & (reference <= stop)]
    if times.size < 3:
        raise MeasureError("fewer than three reference edges inside the window")
    span = times[-1] - times[0]
    position = (times - times[0]) / span
    columns = [np.ones_like(position), position]
    for harmonic in range(1, HARMONICS + 1):
        periods = harmonic * beats_in(times[0], times[-1], beat_hz)
        if periods >= LEAST_PERIODS:
            columns += [np.cos(2 * np.pi * periods * position), np.sin(2 * np.pi * periods * position)]
    basis = np.column_stack(columns)
    if times.size < 2 * basis.shape[1]:
        raise MeasureError(f"{times.size} reference edges inside the window are too few for the fit")
    (intercept, rise, *_), *_ = np.linalg.lstsq(basis, difference, rcond=None)
    return difference, position, rise / span, intercept, rise


def detrended_wander(pulled, reference, start, stop, unit_interval, beat_hz):
    """Peak-to-peak edge time difference after the mean frequency difference is taken out, in unit intervals.

    The line taken out is the constant frequency change of the pulled ring, which shift_ppm gives.
    """
    if not unit_interval > 0:
        raise MeasureError(f"unit interval must be positive, got {unit_interval}")
    difference, position, _, intercept, rise = _trend(pulled, reference, start, stop, beat_hz)
    residual = difference - (intercept + rise * position)
    return float((residual.max() - residual.min()) / unit_interval)


def shift_ppm(pulled, reference, start, stop, beat_hz):
    """Mean frequency of the pulled ring against the reference over the window, in ppm, positive where faster."""
    _, _, slope, _, _ = _trend(pulled, reference, start, stop, beat_hz)
    return float(-slope * 1e6)


def worst(figures):
    """(name, value) of the largest figure in a dict."""
    if not figures:
        raise MeasureError("no figures")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a figure is not finite")
    name = max(values, key=values.get)
    return name, values[name]


def _nearest(target, currents, frequencies):
    """The two tried points nearest the target and the exponent of frequency against current between them."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.ndim != 1 or currents.size < 2:
        raise MeasureError("need at least two tried currents, each with its frequency")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("currents and frequencies must be finite")
    if np.any(currents <= 0) or np.any(frequencies <= 0) or not target > 0:
        raise MeasureError("currents and frequencies must be positive")
    order = np.argsort(np.abs(np.log(frequencies / target)))[:2]
    (i0, i1), (f0, f1) = currents[order], frequencies[order]
    if f0 == f1 or i0 == i1:
        raise MeasureError("the two nearest tries give no slope")
    slope = np.log(f1 / f0) / np.log(i1 / i0)
    if not slope > 0:
        raise MeasureError(f"frequency falls with current (exponent {slope:.3g})")
    return i0, f0, float(slope)


def exponent(currents, frequencies, target):
    """Exponent of frequency against current between the two tried points nearest the target."""
    return _nearest(target, currents, frequencies)[2]


def current_for(target, currents, frequencies):
    """Control current for the target frequency, by a line in log current against log frequency
    through the two tried points nearest the target."""
    current, hz, slope = _nearest(target, currents, frequencies)
    return float(current * (target / hz) ** (1.0 / slope))
