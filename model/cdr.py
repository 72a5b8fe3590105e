"""Word-level time-domain model of the slave loop, with the master FLL, coarse low-pass and handover."""

from dataclasses import dataclass, field

import numpy as np

from model import prbs
from model.cdr_filter import CdrFilter
from model.data_balance import DataBalance

BITS_PER_WORD = 32
FINE_CODES = 512
FINE_MID = 256
# fine DAC cells: binary cells of 1 to 16 units below thermometer cells of 32
BINARY_BITS = 5
THERMOMETER_UNITS = 32
# the FLL's window and the handover's count, in reference cycles (one reference cycle is one word)
WINDOW_WORDS = 400
STEP_COUNT_CYCLES = 32768
MASTER_TARGET_HZ = 487.5e6
REFERENCE_HZ = 62.5e6
# coarse low-pass as in the RTL: the master code averaged over 4 windows, and a handover once the
# average is more than 1.5 codes from the slave's
LOWPASS_SHIFT = 2
HANDOVER_CODES = 1.5


class ModelError(ValueError):
    pass


def dac_positions(codes, control, unit_sigma, seed, carry_dnl=None, carry=FINE_MID):
    """Position of every fine code in mean steps, from a DC sweep of the DAC and a seeded draw of cell mismatch.

    codes are consecutive codes of the sweep and control the ring's control current at each.
    Steps are taken in the log of the control current, since the ring's frequency follows a power
    of it. Codes outside the sweep go on at one mean step a code. Every cell of n units draws an error of
    unit_sigma * sqrt(n) units. carry_dnl, when given, replaces the mismatch of the step into
    `carry`, which must turn on a thermometer cell, so that step is the swept one plus carry_dnl.
    """
    codes = np.asarray(codes)
    control = np.asarray(control, dtype=float)
    if codes.ndim != 1 or codes.shape != control.shape or codes.size < 3:
        raise ModelError("a fine sweep needs equal flat lists of at least three codes and currents")
    if not (np.all(np.isfinite(control)) and np.array_equal(codes, np.arange(codes[0], codes[0] + codes.size))):
        raise ModelError("a fine sweep must hold finite currents at consecutive codes")
    if np.any(control <= 0):
        raise ModelError("a control current of the fine sweep is not positive")
    level = np.log(control)
    first, last = int(codes[0]), int(codes[-1])
    if first < 0 or last >= FINE_CODES or not first < carry <= last:
        raise ModelError(f"a fine sweep from {first} to {last} must lie inside the DAC and hold code {carry}")
    if carry % THERMOMETER_UNITS:
        raise ModelError(f"code {carry} turns on no thermometer cell")
    lsb = (level[-1] - level[0]) / (last - first)
    if not lsb > 0:
        raise ModelError("the fine sweep does not rise with the code")

    # swept steps, one mean step a code beyond them
    positions = np.arange(FINE_CODES, dtype=float)
    positions[first:last + 1] = first + (level - level[0]) / lsb
    positions[last + 1:] = positions[last] + np.arange(1, FINE_CODES - last)
    positions[:first] = positions[first] - np.arange(first, 0, -1)

    # cell mismatch
    rng = np.random.default_rng(seed)
    binary = rng.normal(0.0, unit_sigma * np.sqrt(2.0 ** np.arange(BINARY_BITS)))
    thermometer = rng.normal(0.0, unit_sigma * np.sqrt(THERMOMETER_UNITS), FINE_CODES // THERMOMETER_UNITS - 1)
    every = np.arange(FINE_CODES)
    bits = (every[:, None] >> np.arange(BINARY_BITS)) & 1
    error = bits @ binary + np.concatenate([[0.0], np.cumsum(thermometer)])[every // THERMOMETER_UNITS]
    if carry_dnl is not None:
        error[carry:] += carry_dnl - (error[carry] - error[carry - 1])
    return positions + error


@dataclass(frozen=True)
class Slave:
    """Slave ring: fractional frequency against its setting at mid fine code."""

    fine_gain: float
    positions: np.ndarray = field(default_factory=lambda: np.arange(FINE_CODES, dtype=float))

    def rate(self, fine):
        return self.fine_gain * (self.positions[fine] - self.positions[FINE_MID])

    def rate_at(self, code):
        """Rate at a fractional code, between the positions of the codes on either side."""
        position = np.interp(code, np.arange(self.positions.size), self.positions)
        return self.fine_gain * (position - self.positions[FINE_MID])

    def code_for(self, rate):
        """Continuous fine code at which the ring runs at 1 + rate times its mid-code frequency."""
        return FINE_MID + rate / self.fine_gain


class Sampling:
    """Samples of a PRBS7 stream through the pulse response, at positions counted in bits.

    Position n + r samples bit n at r unit intervals after the pulse peak. The stream is
    periodic, so every sample is read from a table of the noise-free waveform over one period.
    """

    def __init__(self, pulse, noise_rms=0.0, jitter_rms=0.0, phases_per_ui=1024, before=2, seed=1):
        unit = pulse.unit_interval
        after = int((pulse.time[-1] - pulse.peak_time) / unit) - 1
        if after < 2:
            raise ModelError("pulse response too short for the loop model")
        offsets = np.arange(-before, after + 1)
        fractions = (np.arange(phases_per_ui) + 0.5) / phases_per_ui - 0.5
        cursors = pulse.at(pulse.peak_time + (fractions[:, None] + offsets[None, :]) * unit)
        self.symbols = 2.0 * np.asarray(prbs.bits(prbs.PERIOD), dtype=float) - 1.0
        period = self.symbols.size
        window = self.symbols[(np.arange(period)[:, None] - offsets[None, :]) % period]
        self.waveform = window @ cursors.T
        self.rows = phases_per_ui
        self.noise = noise_rms
        self.jitter = jitter_rms / unit
        self.rng = np.random.default_rng(seed)

    def __call__(self, positions, quiet=False):
        positions = np.asarray(positions, dtype=float)
        if self.jitter and not quiet:
            positions = positions + self.rng.normal(0.0, self.jitter, positions.shape)
        whole = np.floor(positions + 0.5)
        row = np.minimum(((positions - whole + 0.5) * self.rows).astype(int), self.rows - 1)
        values = self.waveform[whole.astype(np.int64) % self.symbols.size, row]
        if self.noise and not quiet:
            values = values + self.rng.normal(0.0, self.noise, values.shape)
        return values

    def sent(self, bit):
        return self.symbols[np.asarray(bit) % self.symbols.size] > 0


def votes(data, edges, last_data, last_edge):
    """Alexander early and late counts of one word for each run, and its strays.

    data and edges are (runs, 32) decisions, edges[:, k] taken between data[:, k] and data[:, k + 1].
    An edge sample equal to the bit before a transition means the clock is early. A stray is an
    edge sample between two equal bits that differs from them, which the filter's guard counts.
    """
    before = np.concatenate([last_data[:, None], data[:, :-1]], axis=1)
    between = np.concatenate([last_edge[:, None], edges[:, :-1]], axis=1)
    transition = before != data
    early = np.count_nonzero(transition & (between == before), axis=1)
    late = np.count_nonzero(transition & (between != before), axis=1)
    stray = np.count_nonzero(~transition & (between != before), axis=1)
    return early, late, stray


def lock_phase(sampling, spacing=0.0, points=512):
    """Data sampling phase (UI from the pulse peak) at which the edge votes balance on PRBS7."""
    bits = np.arange(prbs.PERIOD)
    sent = sampling.sent(bits)
    transition = sent != sampling.sent(bits + 1)
    phases = np.linspace(-0.5, 0.5, points)
    balance = []
    for phase in phases:
        edge = sampling(bits + phase + 0.5 + spacing, quiet=True) > 0
        late = np.count_nonzero(transition & (edge == sampling.sent(bits + 1)))
        balance.append(late - np.count_nonzero(transition) / 2)
    balance = np.array(balance)
    # votes turn from early to late as the clock moves later
    turn = np.nonzero((balance[:-1] < 0) & (balance[1:] >= 0))[0]
    if turn.size == 0:
        raise ModelError("the edge votes never balance over a unit interval")
    return float(phases[turn[0]])


def count_slips(phase, anchor):
    """Whole-UI excursions of a phase path (UI) from its lock point, each moving the lock point on by one UI."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0:
        raise ModelError("a phase path must be a flat, non-empty list")
    if not (np.all(np.isfinite(phase)) and np.isfinite(anchor)):
        raise ModelError("a phase path must be finite")
    slips = 0
    for value in phase:
        while value - anchor >= 1.0:
            anchor += 1.0
            slips += 1
        while anchor - value >= 1.0:
            anchor -= 1.0
            slips += 1
    return slips


@dataclass
class Run:
    """One case of the loop: data offset, start phase and, for handovers, a temperature ramp."""

    offset_ppm: float
    start_ui: float
    preset_error_ppm: float
    words: int
    ramp: object = None
    phase: np.ndarray = None
    fine: np.ndarray = None
    coarse: np.ndarray = None
    bit_phase: np.ndarray = None
    handovers: list = field(default_factory=list)
    # strays the detector counted, and words that the filter's guard held frozen
    strays: int = 0
    frozen_words: int = 0


@dataclass(frozen=True)
class Coarse:
    """Coarse step of the rings around the handover boundary with the largest step mismatch.

    mismatches holds the slave's step less the master's at boundaries -span to span - 1, where
    boundary j lies between slave levels j and j + 1 and boundary 0 is the worst of the draw.
    """

    step: float
    mismatches: np.ndarray
    gain_error: float = 0.0
    seed: int = 5

    @classmethod
    def from_draw(cls, step, sigma, seed, span=4, gain_error=0.0, boundaries=255):
        draw = np.random.default_rng(seed).normal(0.0, sigma, boundaries)
        worst = int(np.argmax(np.abs(draw)))
        index = np.clip(worst + np.arange(-span, span), 0, boundaries - 1)
        return cls(step, draw[index], gain_error, seed)

    @property
    def span(self):
        return self.mismatches.size // 2

    @property
    def worst(self):
        return float(self.mismatches[self.span])

    def factor(self, level):
        """Slave frequency at a level against level 0, at equal fine code."""
        steps = np.log1p(self.step + self.mismatches)
        if not -self.span <= level <= self.span:
            raise ModelError(f"slave coarse level {level} is outside the modelled boundaries")
        if level >= 0:
            return float(np.exp(steps[self.span:self.span + level].sum()))
        return float(np.exp(-steps[self.span + level:self.span].sum()))


@dataclass(frozen=True)
class Ramp:
    """Master code position over time: starts at `low`, sweeps to `high` and back, `cycles` times.

    Positions are in coarse codes above the worst boundary's lower code, rate in codes per word.
    """

    low: float
    high: float
    rate: float
    cycles: int
    start_word: int

    def position(self, word):
        run = self.high - self.low
        elapsed = np.clip((np.asarray(word) - self.start_word) * self.rate, 0.0, 2 * run * self.cycles)
        within = elapsed % (2 * run)
        return self.low + np.where(within <= run, within, 2 * run - within)

    def words(self):
        return self.start_word + int(np.ceil(2 * (self.high - self.low) * self.cycles / self.rate))


def step_kick(times, errors, unit_interval):
    """Lead of the ring in UI at the end of each bit after a coarse step, from a measured step run.

    times are seconds after the step and errors the phase lead against an ideal step at those times.
    The phase lead rises from zero at the step and holds its last value beyond the run.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size == 0:
        raise ModelError("a step kick needs as many errors as times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise ModelError("step kick times must be finite, positive and rising")
    bits = int(np.ceil(times[-1] / unit_interval))
    ends = unit_interval * np.arange(1, bits + 1)
    return np.interp(ends, np.append(0.0, times), np.append(0.0, errors))


def simulate(runs, sampling, slave, latency_bits, anchor, coarse=None, spacing=0.0, lock_count=32, kicks=None,
             walk=0.0, walk_seed=13):
    """Run every case together, word by word. Fills phase (UI at each word end), bit_phase (UI at
    every bit), fine and coarse codes.

    anchor is the lock phase in UI. Positive offset_ppm is data faster than the reference. A code
    decided at the end of a word reaches the ring latency_bits later. kicks maps a coarse move of
    +1 and -1 to the ring's lead in UI at each bit after it reaches the ring (step_kick), added
    to the ideal step at every handover. walk is the ring's own random walk in UI rms over one
    bit, drawn afresh for every bit of every run.
    """
    if walk < 0:
        raise ModelError(f"the ring's walk must not be negative, got {walk}")
    count = len(runs)
    words = max(run.words for run in runs)
    every_word = np.arange(words + 1)
    offsets = np.array([run.offset_ppm for run in runs]) * 1e-6
    phase = np.array([anchor + run.start_ui for run in runs], dtype=float)

    # temperature ramp as a common factor on both rings
    drift = np.ones((count, words + 1))
    position = np.zeros((count, words + 1))
    for i, run in enumerate(runs):
        if run.ramp is not None:
            position[i] = run.ramp.position(every_word)
            drift[i] = (1.0 + coarse.step) ** -(position[i] - position[i, 0])
    ring_offset = (1.0 + coarse.step) ** -position[:, 0] - 1.0 if coarse else np.zeros(count)

    # The preset code is the nearest to the reference, and the ring's own offset is then trimmed
    # so that the slave sits exactly preset_error_ppm from the reference at that code.
    presets = []
    for i, run in enumerate(runs):
        ideal = slave.code_for(1.0 / (1.0 + ring_offset[i]) - 1.0)
        presets.append(int(np.clip(np.round(ideal), 0, FINE_CODES - 1)))
        ring_offset[i] = (1.0 + run.preset_error_ppm * 1e-6) / (1.0 + slave.rate(presets[-1])) - 1.0
    filters = [CdrFilter(preset, lock_count=lock_count) for preset in presets]
    fine = np.array(presets)
    level = np.zeros(count, dtype=int)
    master = np.zeros(count, dtype=int)
    average = np.zeros(count)
    counted = np.zeros(count)
    rng = np.random.default_rng(coarse.seed if coarse else 0)
    ring_noise = np.random.default_rng(walk_seed)
    levels = {0: 1.0}

    def ring_rates(word):
        factors = np.array([levels.setdefault(k, coarse.factor(k)) for k in level]) if coarse else 1.0
        return (1.0 + ring_offset) * (1.0 + slave.rate(fine)) * drift[:, word] * factors - 1.0

    # code history: row w holds the ring rate decided at the end of word w
    decided = np.empty((words, count))
    initial = ring_rates(0)
    lag, split = divmod(latency_bits, BITS_PER_WORD)
    early_bits = np.arange(BITS_PER_WORD) < split
    phases = np.empty((count, words))
    bit_phases = np.empty((count, words * BITS_PER_WORD))
    fines = np.empty((count, words), dtype=int)
    coarses = np.empty((count, words), dtype=int)

    last_data = np.zeros(count, dtype=bool)
    last_edge = np.zeros(count, dtype=bool)
    strays = np.zeros(count, dtype=int)
    balance = DataBalance(count)
    frozen_words = np.zeros(count, dtype=int)
    offset_in_word = np.arange(BITS_PER_WORD)
    started = [[] for _ in range(count)]
    lead = np.zeros(count)
    target = MASTER_TARGET_HZ / 8 * WINDOW_WORDS / REFERENCE_HZ
    for word in range(words):
        bits = word * BITS_PER_WORD + offset_in_word

        # phase of every bit, from the codes that have reached the ring
        before = decided[word - 2 - lag] if word - 2 - lag >= 0 else initial
        after = decided[word - 1 - lag] if word - 1 - lag >= 0 else initial
        rate = np.where(early_bits, before[:, None], after[:, None])
        advance = (1.0 + offsets[:, None]) / (1.0 + rate) - 1.0
        if walk:
            advance = advance + ring_noise.normal(0.0, walk, advance.shape)
        path = phase[:, None] + np.cumsum(advance, axis=1)

        # measured departure from the ideal step after each handover, a lead of the ring being a negative phase
        if kicks:
            now = np.zeros((count, BITS_PER_WORD))
            for i in range(count):
                for start, curve in started[i]:
                    since = bits - start
                    now[i] += np.where(since < 0, 0.0, curve[np.clip(since, 0, len(curve) - 1)])
            path -= now - lead[:, None]
            lead = now[:, -1]
        phase = path[:, -1]
        bit_phases[:, bits] = path

        # samples and votes
        both = sampling(np.concatenate([bits + path, bits + path + 0.5 + spacing], axis=1)) > 0
        data, edges = both[:, :BITS_PER_WORD], both[:, BITS_PER_WORD:]
        early, late, stray = votes(data, edges, last_data, last_edge)
        unbalanced = balance.word(data)
        last_data, last_edge = data[:, -1], edges[:, -1]

        # master FLL, coarse low-pass and handover, once a window
        shifts = [None] * count
        if word % WINDOW_WORDS == 0:
            for i, run in enumerate(runs):
                if run.ramp is None:
                    continue
                # master/8 cycles counted in one window, the fraction carried over
                frequency = MASTER_TARGET_HZ * (1.0 + coarse.step) ** (master[i] - position[i, word])
                total = counted[i] + frequency / 8 * WINDOW_WORDS / REFERENCE_HZ
                cycles = np.floor(total) - np.floor(counted[i])
                counted[i] = total
                if word > 0:
                    master[i] += int(cycles < target) - int(cycles > target)
                average[i] += (master[i] - average[i]) / (1 << LOWPASS_SHIFT)
                move = int(average[i] > level[i] + HANDOVER_CODES) - int(average[i] < level[i] - HANDOVER_CODES)
                if move:
                    shifts[i] = handover_steps(coarse, move, filters[i].fine, slave.fine_gain, rng)
                    held = filters[i].integral
                    scale = 1 << filters[i].gains.fraction
                    residual = handover_residual(coarse, move, int(level[i]), _code(held, scale),
                                                 _code(held + shifts[i], scale), slave)
                    run.handovers.append((word, int(level[i]), int(level[i] + move), residual))
                    level[i] += move
                    if kicks:
                        # the new level reaches the ring with the late bits of the word after the latency
                        started[i].append(((word + 1 + lag) * BITS_PER_WORD + split, kicks[move]))

        # filters, then the ring rate that their codes will give
        for i in range(count):
            fine[i] = filters[i].word(int(min(early[i], 63)), int(min(late[i], 63)), handover_steps=shifts[i],
                                      stray=int(stray[i]), unbalanced=bool(unbalanced[i]))
            strays[i] += int(stray[i])
            frozen_words[i] += int(filters[i].frozen)
        decided[word] = ring_rates(word)
        phases[:, word] = phase
        fines[:, word] = fine
        coarses[:, word] = level

    for i, run in enumerate(runs):
        run.phase = phases[i, :run.words]
        run.bit_phase = bit_phases[i, :run.words * BITS_PER_WORD]
        run.fine = fines[i, :run.words]
        run.coarse = coarses[i, :run.words]
        run.strays = int(strays[i])
        run.frozen_words = int(frozen_words[i])
    return runs


def handover_steps(coarse, move, fine_code, fine_gain, rng):
    """Integrator shift, in sixteenths of a fine step, for a coarse move of +1 or -1.

    The master's step is counted over two runs of STEP_COUNT_CYCLES reference cycles and scaled
    for the slave's fine offset. The ramp is far faster than any real temperature change, so the
    count is taken at the temperature of the handover.
    """
    cycles = MASTER_TARGET_HZ / 8 * STEP_COUNT_CYCLES / REFERENCE_HZ
    low = np.floor(rng.random() + cycles)
    high = np.floor(rng.random() + cycles * (1.0 + coarse.step))
    measured = high / low - 1.0
    gain = fine_gain * (1.0 + coarse.gain_error)
    scale = 1.0 + gain * (fine_code - FINE_MID)
    steps = scale * measured / ((1.0 + measured) if move > 0 else 1.0) / gain
    return int(np.round(-move * 16 * steps))


def _code(integral, scale):
    return float(np.clip(integral / scale, 0, FINE_CODES - 1))


def handover_residual(coarse, move, from_level, fine_before, fine_after, slave):
    """Slave frequency step left by one handover, as a fraction: coarse step less the fine codes' move.

    fine_before and fine_after are the integrator's values in codes, fraction kept, because the
    proportional term dithers the code about the integrator and the ring follows their mean.
    """
    ratio = coarse.factor(from_level + move) / coarse.factor(from_level)
    return ratio * (1.0 + slave.rate_at(fine_after)) / (1.0 + slave.rate_at(fine_before)) - 1.0
