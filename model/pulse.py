"""Pulse response of the front end and the waveforms built from it by superposition."""

from dataclasses import dataclass

import numpy as np

UNIT_INTERVAL = 500e-12
# share of a gaussian between its 10 % and 90 % points, in sigmas
TEN_NINETY_SIGMAS = 2.5631


class PulseError(ValueError):
    pass


@dataclass(frozen=True)
class PulseResponse:
    """Response to one bit of +amplitude against a stream of -amplitude, halved.

    time is measured from the centre of the bit's leading edge at the driver, so a stream of
    symbols s_k (+1 or -1) sent from `start` gives sum_k s_k value(t - start - k UI).
    """

    time: np.ndarray
    value: np.ndarray
    unit_interval: float = UNIT_INTERVAL

    def __post_init__(self):
        time = np.asarray(self.time, dtype=float)
        value = np.asarray(self.value, dtype=float)
        if time.ndim != 1 or time.shape != value.shape or time.size < 16:
            raise PulseError("a pulse response needs two equal one-dimensional arrays of 16 points or more")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise PulseError("pulse response holds values that are not finite")
        if np.any(np.diff(time) <= 0):
            raise PulseError("pulse response time does not increase")
        if value.max() <= 0 or value.max() < -value.min():
            raise PulseError("pulse response has no positive main cursor")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "value", value)

    @property
    def peak_time(self):
        return float(self.time[np.argmax(self.value)])

    def at(self, t):
        """Value at times t, zero outside the record."""
        return np.interp(t, self.time, self.value, left=0.0, right=0.0)

    def cursors(self, phase, before=2, after=None):
        """Cursors at peak + phase + k UI for k from -before to after (default: to the end of the record)."""
        if after is None:
            after = int((self.time[-1] - self.peak_time - phase) / self.unit_interval)
        if after < 1:
            raise PulseError("pulse response too short for one post-cursor")
        offsets = np.arange(-before, after + 1) * self.unit_interval
        return self.at(self.peak_time + phase + offsets)

    def weighted(self, width):
        """Response seen by a sampler whose aperture is a gaussian with this 10-90 % width.

        The aperture's delay is left out: a caller that names a sampling instant adds it.
        """
        if width < 0:
            raise PulseError(f"aperture width must not be negative, got {width}")
        if width == 0:
            return self
        sigma = width / TEN_NINETY_SIGMAS
        step = float(np.min(np.diff(self.time)))
        step = max(step, sigma / 20)
        grid = np.arange(self.time[0], self.time[-1], step)
        resampled = np.interp(grid, self.time, self.value)
        span = np.arange(-int(np.ceil(5 * sigma / step)), int(np.ceil(5 * sigma / step)) + 1) * step
        kernel = np.exp(-0.5 * (span / sigma) ** 2)
        kernel /= kernel.sum()
        return PulseResponse(grid, np.convolve(resampled, kernel, mode="same"), self.unit_interval)

    def superpose(self, bits, start, instants):
        """Noise-free waveform of a bit stream sent from `start`, at the given instants."""
        symbols = 2.0 * _bits(bits) - 1.0
        instants = np.asarray(instants, dtype=float)
        if not np.all(np.isfinite(instants)):
            raise PulseError("sampling instants must be finite")
        total = np.zeros_like(instants)
        # only bits whose response overlaps an instant contribute
        first = np.floor((instants.min() - start - self.time[-1]) / self.unit_interval)
        last = np.ceil((instants.max() - start - self.time[0]) / self.unit_interval)
        for k in range(max(int(first), 0), min(int(last) + 1, symbols.size)):
            total += symbols[k] * self.at(instants - start - k * self.unit_interval)
        return total


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise PulseError("bits must be a flat, non-empty list")
    if not np.all((bits == 0) | (bits == 1)):
        raise PulseError("bits hold values other than 0 and 1")
    return bits.astype(float)


def from_runs(time, quiet, pulsed, bit_start):
    """Pulse response from two runs on one time grid: a stream of zeros, and the same with one bit of one.

    quiet and pulsed are the differential outputs, bit_start is the time at which the one bit's
    leading edge is centred at the driver.
    """
    time = np.asarray(time, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    pulsed = np.asarray(pulsed, dtype=float)
    if not (time.shape == quiet.shape == pulsed.shape) or time.ndim != 1:
        raise PulseError("the two runs and their time must be equal one-dimensional arrays")
    after = time >= bit_start
    if np.count_nonzero(after) < 16:
        raise PulseError("the runs end before the pulse")
    return PulseResponse(time[after] - bit_start, 0.5 * (pulsed[after] - quiet[after]))

