"""Word-level plant of the lane logic: rings, samplers and data, from a corner's parameter set."""

import json
import math
import random
from pathlib import Path

import numpy as np

from model import prbs

CASES = Path(__file__).resolve().parent.parent / "tests/cases"
REQUIRED = ("corner", "master_hz", "slave_hz", "fine_codes", "fine_ratio", "trim_low_mv",
            "trim_high_mv", "mismatch_pct", "dnl_code", "dnl_lsb", "offsets_mv", "data_ppm", "start_ui")
SLAVE_HZ = 500e6
# share of a UI around a data crossing in which a sample reads at random
JITTER_UI = 0.02
# the sampler of each of a word's 64 idle draws, four bytes of 8 data then 8 edge decisions
IDLE_SAMPLERS = np.tile(np.arange(16) % 4 + 4 * (np.arange(16) >= 8), 4)
IDLE_BATCH = 256


class PlantError(ValueError):
    pass


def check(parameters, where="parameter set"):
    """The parameter set itself, once every key is there with usable values."""
    if not isinstance(parameters, dict):
        raise PlantError(f"{where}: not a table of parameters")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise PlantError(f"{where}: missing {', '.join(missing)}")
    try:
        if len(parameters["master_hz"]) != 256 or len(parameters["slave_hz"]) != 256:
            raise PlantError(f"{where}: coarse curves need 256 codes")
        if len(parameters["offsets_mv"]) != 8:
            raise PlantError(f"{where}: need 8 sampler offsets")
        fine_codes = np.asarray(parameters["fine_codes"], dtype=float)
        fine_ratio = np.asarray(parameters["fine_ratio"], dtype=float)
        if fine_codes.shape != fine_ratio.shape or np.any(np.diff(fine_ratio) <= 0) or np.any(np.diff(fine_codes) <= 0):
            raise PlantError(f"{where}: fine curve must rise with the code")
        for key in ("master_hz", "slave_hz"):
            curve = np.asarray(parameters[key], dtype=float)
            if not np.all(np.isfinite(curve)) or curve.min() <= 0:
                raise PlantError(f"{where}: {key} holds a value that is not a positive number")
        numbers = [parameters[key] for key in ("trim_low_mv", "trim_high_mv", "mismatch_pct", "dnl_lsb",
                                               "data_ppm", "start_ui")]
        numbers += list(parameters["offsets_mv"]) + list(fine_ratio)
        if not np.all(np.isfinite(np.asarray(numbers, dtype=float))):
            raise PlantError(f"{where}: a figure is not a finite number")
    except (TypeError, ValueError) as error:
        raise PlantError(f"{where}: {error}") from None
    if parameters["trim_high_mv"] <= parameters["trim_low_mv"]:
        raise PlantError(f"{where}: trim range must rise with the code")
    return parameters


def load(corner, folder=CASES):
    """Parameter set of one corner from folder/plant_CORNER.json."""
    path = Path(folder) / f"plant_{corner}.json"
    if not path.is_file():
        raise PlantError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlantError(f"{path}: {error}") from None
    return check(parameters, path)


def slave_scaled(parameters, ratio):
    """The parameter set with the slave ring faster by `ratio` at every code, as a count of the
    transistor slave against the model's at the same codes asks."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and 0.5 < ratio < 2.0):
        raise PlantError(f"slave scale {ratio!r} is not a usable ratio")
    return dict(parameters, slave_hz=[float(hz) * ratio for hz in parameters["slave_hz"]])


class Rings:
    """Master and slave frequencies at their codes. `scale` stands for a temperature drift of both."""

    def __init__(self, parameters):
        self.master = np.asarray(parameters["master_hz"], dtype=float) * (1 + parameters["mismatch_pct"] / 100)
        self.slave = np.asarray(parameters["slave_hz"], dtype=float)
        self.fine_codes = np.asarray(parameters["fine_codes"], dtype=float)
        self.fine_ratio = np.asarray(parameters["fine_ratio"], dtype=float)
        self.dnl_code = parameters["dnl_code"]
        self.dnl_lsb = parameters["dnl_lsb"]
        self.scale = 1.0
        self.ratios = {}

    def ratio(self, fine):
        if fine not in self.ratios:
            # the carry at dnl_code moves every code above it by dnl_lsb
            position = fine + (self.dnl_lsb if fine >= self.dnl_code else 0.0)
            self.ratios[fine] = float(np.interp(position, self.fine_codes, self.fine_ratio))
        return self.ratios[fine]

    def master_hz(self, coarse):
        return self.scale * self.master[coarse]

    def slave_hz(self, coarse, fine):
        return self.scale * self.slave[coarse] * self.ratio(fine)

    def widen_step(self, boundary, step_pct, mismatch_ppm):
        """Make the step from boundary to boundary + 1 step_pct on the master and mismatch_ppm more
        on the slave, by scaling every code above the boundary."""
        master_factor = (1 + step_pct / 100) * self.master[boundary] / self.master[boundary + 1]
        slave_factor = (1 + step_pct / 100) * (1 + mismatch_ppm * 1e-6) * self.slave[boundary] / self.slave[boundary + 1]
        self.master[boundary + 1:] *= master_factor
        self.slave[boundary + 1:] *= slave_factor


class Samplers:
    """Offsets, trims and decisions of the four data and four edge samplers at zero differential."""

    def __init__(self, parameters, noise_mv=1.0, seed=1):
        self.offsets = np.asarray(parameters["offsets_mv"], dtype=float)
        self.low = parameters["trim_low_mv"]
        self.high = parameters["trim_high_mv"]
        self.noise_mv = noise_mv
        self.rng = np.random.default_rng(seed)
        self.idle_noise = np.empty((0, 64))
        self.idle_next = 0
        self.idle_key = None
        self.idle_words = ([], [])
        self.idle_first = 0

    def trim_mv(self, code):
        return self.low + code * (self.high - self.low) / 63

    def residual(self, trims):
        return np.array([self.offsets[k] - self.trim_mv(trims[k]) for k in range(8)])

    def set_residuals(self, trims, residual_mv):
        """Move the offsets so that at these trims each sampler sits on residual_mv, in the order of
        residual(), for a silent partner's decisions. Idle words decoded before are dropped."""
        try:
            residual_mv = np.asarray(residual_mv, dtype=float)
        except ValueError as error:
            raise PlantError(f"residual offsets: {error}") from None
        if residual_mv.shape != (8,) or not np.all(np.isfinite(residual_mv)):
            raise PlantError(f"need 8 finite residual offsets, not {residual_mv!r}")
        self.offsets = residual_mv + np.array([self.trim_mv(trims[k]) for k in range(8)])
        self.idle_key = None

    def idle_word(self, trims):
        """One word of data and edge decisions with the pad at zero differential: a 32-bit word of
        each, bit k from sampler k % 4 (data) and 4 + k % 4 (edges), every sample its residual
        offset plus a new draw of noise. A word takes 64 draws, four clk250 bytes of 8 data and then
        8 edge decisions. The draws come IDLE_BATCH words ahead, and the words are decoded again
        whenever the trims change."""
        key = tuple(trims)
        if self.idle_next == len(self.idle_noise):
            self.idle_noise = self.rng.normal(0, self.noise_mv, (IDLE_BATCH, 64))
            self.idle_next = 0
            self.idle_key = None
        if key != self.idle_key:
            level = self.residual(trims)[IDLE_SAMPLERS]
            bits = (self.idle_noise[self.idle_next:] + level > 0).reshape(-1, 4, 2, 8)
            packed = [np.packbits(bits[:, :, side, :].reshape(-1, 32), axis=1, bitorder="little")
                      for side in (0, 1)]
            self.idle_words = [[int(v) for v in words.view("<u4").ravel()] for words in packed]
            self.idle_first = self.idle_next
            self.idle_key = key
        k = self.idle_next - self.idle_first
        self.idle_next += 1
        return self.idle_words[0][k], self.idle_words[1][k]


class Data:
    """PRBS7 from the partner and the sampling phase of the slave against it.

    lag is the sampling instant less the eye centre in UI, positive when the clock is late.
    """

    def __init__(self, ppm=0.0, lag=0.0, seed=2):
        self.pattern = prbs.bits(prbs.PERIOD)
        self.ppm = ppm
        self.lag = lag
        self.bit = 0
        self.rng = random.Random(seed)
        self.low = 0.0
        self.high = 0.0

    def sent(self, m):
        return self.pattern[m % prbs.PERIOD]

    def decide(self, x):
        m = math.floor(x)
        fraction = x - m
        if fraction < JITTER_UI and self.sent(m - 1) != self.sent(m):
            return self.rng.getrandbits(1)
        if fraction > 1 - JITTER_UI and self.sent(m) != self.sent(m + 1):
            return self.rng.getrandbits(1)
        return self.sent(m)

    def byte(self, slave_hz):
        """Eight data and eight edge decisions, the lag moving by the rate difference each bit."""
        drift = self.ppm * 1e-6 - (slave_hz / SLAVE_HZ - 1)
        data = edges = 0
        decide = self.decide
        for k in range(8):
            data |= decide(self.bit + 0.5 + self.lag) << k
            edges |= decide(self.bit + 1.0 + self.lag) << k
            self.lag += drift
            self.bit += 1
        self.low = min(self.low, self.lag)
        self.high = max(self.high, self.lag)
        return data, edges

    def slips(self):
        """Whole UI that the phase has moved since the last call, which a locked loop never does."""
        moved = math.floor(self.high + 0.5) - math.floor(self.low + 0.5)
        self.low = self.high = self.lag
        return moved

    def recentre(self):
        """Count the lag from the nearest eye, as after a loss of signal any eye will do."""
        self.lag -= math.floor(self.lag + 0.5)
        self.low = self.high = self.lag
