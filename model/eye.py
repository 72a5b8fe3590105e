"""Statistical and pattern eyes from a pulse response."""

from dataclasses import dataclass

import numpy as np
from scipy.ndimage import convolve1d
from scipy.special import ndtr

from benches import measure
from model import prbs
from model.pulse import PulseError

TARGET = 1e-12
PRE_CURSORS = 2
MARGIN_STEP = 0.5e-12


@dataclass(frozen=True)
class Eye:
    """Bit error probability against sampling phase (s, from the pulse peak) and threshold (V)."""

    phases: np.ndarray
    thresholds: np.ndarray
    error: np.ndarray
    unit_interval: float

    def _centre_row(self):
        return int(np.argmin(np.abs(self.thresholds)))

    def best_phase(self, target=TARGET):
        """Middle of the widest open run of phases at the zero threshold, else the least error."""
        row = self.error[:, self._centre_row()]
        open_ = row <= target
        if not np.any(open_):
            return float(self.phases[int(np.argmin(row))])
        edges = np.diff(np.concatenate([[0], open_.astype(int), [0]]))
        starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
        widest = int(np.argmax(stops - starts))
        return float(0.5 * (self.phases[starts[widest]] + self.phases[stops[widest]]))

    def _best_index(self, target=TARGET):
        return int(np.argmin(np.abs(self.phases - self.best_phase(target))))

    def width(self, target=TARGET):
        """Width in seconds of the open run of phases around the best one, at the zero threshold."""
        row = np.log10(np.maximum(self.error[:, self._centre_row()], 1e-300))
        return _open_span(self.phases, row, np.log10(target), around=self._best_index(target))

    def height(self, target=TARGET):
        """Vertical opening in volts at the best phase."""
        best = self._best_index(target)
        column = np.log10(np.maximum(self.error[best], 1e-300))
        return _open_span(self.thresholds, column, np.log10(target), around=self._centre_row())


def _open_span(axis, log_error, log_target, around=None):
    """Length of the run of axis around `around` (default: the lowest point) where log_error is at or below
    log_target, with its ends interpolated between grid points."""
    centre = int(np.argmin(log_error)) if around is None else around
    if log_error[centre] > log_target:
        return 0.0
    low = centre
    while low > 0 and log_error[low - 1] <= log_target:
        low -= 1
    high = centre
    while high < axis.size - 1 and log_error[high + 1] <= log_target:
        high += 1

    def edge(inside, outside):
        if outside == inside:
            return axis[inside]
        share = (log_target - log_error[inside]) / (log_error[outside] - log_error[inside])
        return axis[inside] + share * (axis[outside] - axis[inside])

    start = edge(low, low - 1) if low > 0 else axis[0]
    stop = edge(high, high + 1) if high < axis.size - 1 else axis[-1]
    return float(stop - start)


def isi_distribution(cursors, resolution):
    """Probability on a voltage grid of sum_k s_k c_k over independent, equally likely symbols s_k = +-1.

    Each shifted copy is shared between the two nearest grid points, which keeps the mean exact.
    """
    cursors = np.asarray(cursors, dtype=float)
    if resolution <= 0:
        raise PulseError(f"resolution must be positive, got {resolution}")
    half = int(np.ceil(np.abs(cursors).sum() / resolution)) + cursors.size + 2
    grid = np.arange(-half, half + 1) * resolution
    pdf = np.zeros(grid.size)
    pdf[half] = 1.0
    for cursor in cursors:
        pdf = 0.5 * (_shifted(pdf, cursor / resolution) + _shifted(pdf, -cursor / resolution))
    return grid, pdf


def _shifted(pdf, bins):
    whole = int(np.floor(bins))
    share = bins - whole
    return (1 - share) * np.roll(pdf, whole) + share * np.roll(pdf, whole + 1)


def _gaussian(step, sigma):
    if sigma <= 0:
        return np.ones(1)
    half = int(np.ceil(8 * sigma / step))
    offsets = np.arange(-half, half + 1) * step
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    return kernel / kernel.sum()


def _jitter_kernel(step, jitter_rms, offsets):
    """Phase distribution on the phase grid: gaussian jitter convolved with equally likely offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0:
        offsets = np.zeros(1)
    if not np.all(np.isfinite(offsets)):
        raise PulseError("phase offsets must be finite")
    centred = offsets - offsets.mean()
    half = int(np.ceil(np.abs(centred).max() / step))
    histogram = np.bincount(np.round(centred / step).astype(int) + half, minlength=2 * half + 1)
    kernel = np.convolve(histogram / histogram.sum(), _gaussian(step, jitter_rms))
    return kernel, offsets.mean()


def statistical_eye(pulse, noise_rms, jitter_rms, offsets=(), resolution=0.5e-3, span=0.75,
                    phase_step=None, thresholds=201):
    """Error probability over phase and threshold at the sampler.

    noise_rms (V) is gaussian and added at the decision, jitter_rms (s) is gaussian on the
    sampling instant, and offsets (s) are further equally likely shifts of the instant (tracking
    dither, phase spacing). span is the half-width of the phase range in unit intervals.
    """
    if noise_rms < 0 or jitter_rms < 0:
        raise PulseError("noise and jitter must not be negative")
    unit = pulse.unit_interval
    if phase_step is None:
        phase_step = unit / 256 if jitter_rms == 0 else min(unit / 256, max(jitter_rms / 3, unit / 1024))
    kernel, mean_offset = _jitter_kernel(phase_step, jitter_rms, offsets)
    reach = span * unit + (kernel.size // 2) * phase_step
    fine = np.arange(-reach, reach + phase_step / 2, phase_step)
    peak = pulse.at(pulse.peak_time)
    levels = np.linspace(-peak, peak, thresholds)

    # The error is found on a grid of 256 phases a UI and interpolated in its logarithm, which
    # is smooth, on to the finer grid that the jitter needs.
    coarse = np.arange(-reach - unit / 256, reach + unit / 128, unit / 256)
    noise = _gaussian(resolution, noise_rms)
    error = np.empty((coarse.size, levels.size))
    for i, phase in enumerate(coarse + mean_offset):
        cursors = pulse.cursors(phase, before=PRE_CURSORS)
        main = cursors[PRE_CURSORS]
        _, pdf = isi_distribution(np.delete(cursors, PRE_CURSORS), resolution)
        pdf = np.convolve(pdf, noise)
        grid = (np.arange(pdf.size) - pdf.size // 2) * resolution
        cdf = np.cumsum(pdf)
        ones_wrong = np.interp(levels - main, grid, cdf, left=0.0, right=1.0)
        zeros_wrong = np.interp(-levels - main, grid, cdf, left=0.0, right=1.0)
        error[i] = 0.5 * (ones_wrong + zeros_wrong)

    logarithm = np.log(np.maximum(error, 1e-300))
    spread = np.array([np.interp(fine, coarse, column) for column in logarithm.T]).T
    error = convolve1d(np.exp(spread), kernel[::-1], axis=0, mode="nearest")
    inside = slice(kernel.size // 2, fine.size - kernel.size // 2)
    return Eye(fine[inside], levels, np.clip(error[inside], 0.0, 1.0), unit)


def pattern_eye(pulse, bits=None, phase_step=None):
    """Noise-free eye of a periodic pattern (PRBS7 by default), as (height V, width s, best phase s)."""
    bits = np.asarray(prbs.bits(prbs.PERIOD) if bits is None else bits)
    symbols = 2.0 * bits - 1.0
    unit = pulse.unit_interval
    phase_step = unit / 256 if phase_step is None else phase_step
    phases = np.arange(-unit, unit + phase_step / 2, phase_step)
    heights = np.empty(phases.size)
    for i, phase in enumerate(phases):
        cursors = pulse.cursors(phase, before=PRE_CURSORS)
        values = np.zeros(symbols.size)
        for k, cursor in enumerate(cursors):
            values += cursor * np.roll(symbols, k - PRE_CURSORS)
        heights[i] = measure.eye_height(values, bits)
    best = int(np.argmax(heights))
    open_ = np.where(heights > 0, -1.0, 1.0)
    width = _open_span(phases, open_, 0.0, around=best) if heights[best] > 0 else 0.0
    return float(heights[best]), width, float(phases[best])


def lane_figures(pulse, bits, start, instants, expected, step=MARGIN_STEP):
    """Eye height and margin of the model on the transistor run's bits, instants and window, noise off.

    bits are those sent from `start`, instants the sampling instants (clock crossing plus the
    aperture delay), expected the bit each instant should decide. Returns a dict in volts and seconds.
    """
    instants = np.asarray(instants, dtype=float)
    expected = np.asarray(expected)
    if instants.ndim != 1 or instants.size == 0 or instants.shape != expected.shape:
        raise PulseError("one expected bit is needed for each sampling instant")
    values = pulse.superpose(bits, start, instants)
    reach = pulse.unit_interval
    time = np.arange(instants.min() - reach, instants.max() + reach, step)
    wave = pulse.superpose(bits, start, time)
    early, late, total = measure.eye_margin(time, wave, instants, expected, 0.0, step)
    return {"eye_height": measure.eye_height(values, expected), "margin_early": early,
            "margin_late": late, "margin": total}


def signed_error_pct(model, transistor):
    """Model less transistor in percent of the transistor figure."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise PulseError(f"cannot compare {model} with a transistor figure of {transistor}")
    return 100.0 * (model - transistor) / transistor


def error_pct(model, transistor):
    """Model against transistor in percent of the transistor figure, unsigned."""
    return abs(signed_error_pct(model, transistor))


def margin_agreement(model_early, model_late, transistor_early, transistor_late):
    """Each side's model margin against the transistor margin, the worse of the two, and the centre offset.

    A model eye that leads the transistor eye gains on the early side what it loses on the late
    side, so the sides are judged apart and never summed. The centre offset (s) is the model's eye
    centre less the transistor's, negative where the model leads.
    """
    margins = (model_early, model_late, transistor_early, transistor_late)
    if not all(np.isfinite(margin) and margin >= 0 for margin in margins):
        raise PulseError(f"margins must be finite and not negative, got {margins}")
    early = signed_error_pct(model_early, transistor_early)
    late = signed_error_pct(model_late, transistor_late)
    offset = 0.5 * ((model_late - model_early) - (transistor_late - transistor_early))
    return {"early_error_pct": early, "late_error_pct": late, "error_pct": max(abs(early), abs(late)),
            "centre_offset": offset}
