"""Linear figures of the two loops: the slave's bang-bang loop and the master's FLL."""

from dataclasses import dataclass

from model.cdr import BITS_PER_WORD, REFERENCE_HZ, WINDOW_WORDS
from model.cdr_filter import Gains


@dataclass(frozen=True)
class SlaveLoop:
    """fine_gain is the ring's fractional frequency step per fine code, latency in words from the
    middle of the word that votes to the ring's change of frequency."""

    fine_gain: float
    latency: float
    gains: Gains = Gains()

    def __post_init__(self):
        if self.fine_gain <= 0 or self.latency < 0:
            raise ValueError("the fine gain must be positive and the latency not negative")

    @property
    def phase_per_step(self):
        """Phase in UI moved in one word by one fine step."""
        return BITS_PER_WORD * self.fine_gain

    def proportional(self, tracking=True):
        return self.gains.track_proportional if tracking else self.gains.acquire_proportional

    def integral(self, tracking=True):
        """Integral gain in fine steps per word of one-sided votes."""
        raw = self.gains.track_integral if tracking else self.gains.acquire_integral
        return raw / (1 << self.gains.fraction)

    def slew(self, tracking=True):
        """Phase in UI that the proportional path moves in one word."""
        return self.proportional(tracking) * self.phase_per_step

    def dither(self, tracking=True):
        """Peak-to-peak limit cycle in UI: the phase runs on for the latency and half the word that votes."""
        return 2 * self.slew(tracking) * (self.latency + 0.5)

    def hold(self, tracking=True):
        """Largest frequency offset that the proportional path alone holds, as a fraction."""
        return self.proportional(tracking) * self.fine_gain

    def integral_slew(self, tracking=True):
        """Frequency, as a fraction, that the integrator moves in one word."""
        return self.integral(tracking) * self.fine_gain

    def pull_in(self, offset, frequency_error, tracking=False):
        """Words to pull in a phase offset (UI) against a frequency error (fraction) by the proportional path."""
        net = self.hold(tracking) - abs(frequency_error)
        if net <= 0:
            return float("inf")
        return abs(offset) / (BITS_PER_WORD * net) + self.latency

    def stability(self, tracking=True):
        """Proportional over integral gain per word of loop delay; a second-order bang-bang loop wants it well above 1."""
        return self.proportional(tracking) / (self.integral(tracking) * (self.latency + 0.5))


@dataclass(frozen=True)
class MasterLoop:
    """FLL counting master/8 against the reference over one window; coarse_step as a fraction."""

    coarse_step: float
    master_hz: float
    search_bits: int = 8

    @property
    def window_s(self):
        return WINDOW_WORDS / REFERENCE_HZ

    @property
    def resolution(self):
        """One count of a window as a fraction of the master's frequency."""
        return 1.0 / (self.master_hz / 8 * self.window_s)

    @property
    def slew(self):
        """Fastest frequency change, as a fraction a second, that one code a window follows."""
        return self.coarse_step / self.window_s

    @property
    def search_s(self):
        return self.search_bits * self.window_s
