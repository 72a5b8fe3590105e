"""Bit-exact twin of rtl/cdr_filter.sv, one call per word clock."""

from dataclasses import dataclass

FINE_MAX = 511


@dataclass(frozen=True)
class Gains:
    fraction: int = 4
    acquire_proportional: int = 3
    acquire_integral: int = 4
    track_proportional: int = 1
    track_integral: int = 1
    track_weak: int = 8
    strong_votes: int = 15
    hold_words: int = 8
    run_limit: int = 128
    good_run: int = 16
    drift_limit: int = 16
    average_shift: int = 6
    delay_words: int = 256
    noise_limit: int = 32
    noise_top: int = 63


class CdrFilter:
    """Slave-loop filter: proportional plus integral on the fine code, with the acquisition
    hold and the lock guard of the RTL. Integral values carry `fraction` extra bits."""

    def __init__(self, preset, lock_count=32, gains=Gains()):
        self.gains = gains
        self.width = 9 + gains.fraction
        self.top = (1 << self.width) - 1
        self.lock_count = lock_count
        self.preset = preset
        self.loaded = False
        self.integral = 0
        self.fine_held = 0
        self.words = 0
        self.tracking = False
        self.holding = True
        self.first_sign = 0
        self.frozen = False
        self.run = 0
        self.run_sign = 0
        self.average = 0
        self.snapshot = 0
        self.reference = 0
        self.delay = 0
        self.noise = 0

    @property
    def fine(self):
        return self.fine_held if self.loaded else self.preset

    def _clamp(self, value):
        return min(max(value, 0), self.top)

    def _rounded(self, value):
        return (value + (1 << (self.gains.fraction - 1))) >> self.gains.fraction

    def _restart(self):
        self.words = 1
        self.tracking = self.lock_count <= 1
        self.holding = True
        self.first_sign = 0
        self.frozen = False
        self.run = 0
        self.run_sign = 0
        self.delay = 0

    def word(self, early, late, load=False, handover_steps=None, preset=None, stray=0, unbalanced=False):
        """Apply one word's votes at a word clock and return the fine code after it.

        stray counts the word's edge samples between equal bits that differ from them, and
        unbalanced is the flag of model/data_balance.py at the same clock.

        handover_steps, in 2^-fraction fine steps, moves the integrator in the same word.
        preset is the value on the preset port, which a load takes.
        """
        g = self.gains
        if preset is not None:
            if not 0 <= preset <= FINE_MAX:
                raise ValueError(f"preset {preset} does not fit 9 bits")
            self.preset = preset
        if not (0 <= early < 64 and 0 <= late < 64 and 0 <= stray < 64):
            raise ValueError(f"vote counts must fit 6 bits: early {early}, late {late}, stray {stray}")
        direction = (late > early) - (early > late)
        shift = 0 if handover_steps is None else int(handover_steps)
        if not -(1 << 12) <= shift < (1 << 12):
            raise ValueError(f"handover of {shift} does not fit 13 bits")
        proportional = g.track_proportional if self.tracking else g.acquire_proportional
        integral_gain = g.track_integral if self.tracking else g.acquire_integral
        scale = 1 << g.average_shift
        average_mask = (1 << (self.width + g.average_shift)) - 1

        # votes and gains
        release = (not self.holding or self.tracking
                   or (self.first_sign > 0 and direction < 0)
                   or (self.first_sign < 0 and direction > 0)
                   or self.words >= g.hold_words)
        total = self.integral + shift + (direction * integral_gain if release else 0)
        integral_next = self._clamp(total)
        if self.tracking and abs(late - early) < g.strong_votes:
            code = (integral_next + (1 << (g.fraction - 1)) + direction * g.track_weak) >> g.fraction
        else:
            code = self._rounded(integral_next) + direction * proportional
        fine_next = min(max(code, 0), FINE_MAX)

        # lock guard: strays add to a noise count that loses one a word, and a data sampler that
        # leans to one value sets the balance flag
        quiet = self.noise == 0 and not unbalanced
        noise_next = min(max(self.noise + stray - 1, 0), g.noise_top)
        reversed_ = (self.run_sign > 0 and direction < 0) or (self.run_sign < 0 and direction > 0)
        good = self.tracking and not self.frozen and self.run < g.good_run and quiet
        drift = self.integral - self.reference
        limit = g.drift_limit << g.fraction
        trip = (self.tracking and not self.frozen
                and (self.run >= g.run_limit or abs(drift) > limit or self.noise >= g.noise_limit
                     or unbalanced))
        self.noise = noise_next
        restored = self._clamp(self.reference + shift)
        average_next = (self.average + shift * scale) & average_mask
        if good:
            average_next = (average_next + self.integral - (self.average >> g.average_shift)) & average_mask
        moved_snapshot = self._clamp(self.snapshot + shift)

        if not self.loaded or load:
            self.loaded = True
            self.integral = self.preset << g.fraction
            self.fine_held = self.preset
            self.average = self.preset << (g.fraction + g.average_shift)
            self.snapshot = self.integral
            self.reference = self.integral
            self._restart()
        elif self.frozen and reversed_ and quiet:
            self.integral = restored
            self.fine_held = self._rounded(restored)
            self.average = average_next
            self.snapshot = moved_snapshot
            self.reference = restored
            self._restart()
        elif self.frozen or trip:
            self.frozen = True
            self.integral = restored
            self.fine_held = self._rounded(restored)
            self.average = average_next
            self.snapshot = moved_snapshot
            self.reference = restored
            if direction:
                self.run_sign = direction
        else:
            tracking = self.tracking
            words = self.words
            run_sign = self.run_sign
            self.integral = integral_next
            self.fine_held = fine_next
            self.average = average_next

            # acquisition
            if not tracking:
                self.words = (words + 1) & 0xFF
                self.tracking = words + 1 >= self.lock_count
            if release:
                self.holding = False
            if self.first_sign == 0 and direction:
                self.first_sign = direction

            # one-sided run
            if direction:
                self.run_sign = direction
                if reversed_ or run_sign == 0:
                    self.run = 1
                elif self.run < g.run_limit:
                    self.run += 1

            # delayed copy of the average while lock is good
            if good and self.delay == g.delay_words - 1:
                self.delay = 0
                self.reference = self._clamp(self.snapshot + shift)
                self.snapshot = self._clamp((average_next + (scale >> 1)) >> g.average_shift)
            else:
                if good:
                    self.delay += 1
                self.reference = self._clamp(self.reference + shift)
                self.snapshot = moved_snapshot
        return self.fine
