"""Cases of the logic bench: the lane logic closed around the word-level plant."""

import json
import os
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, ReadOnly, ReadWrite, RisingEdge, Timer

from model import plant
from model.cdr_filter import CdrFilter

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
REF_PS = 16000
FLL_TARGET = 390
FLL_WINDOW = 400
HANDOVER_WINDOW = 32768
SILENT_WORDS = 62500
FLL_WORDS = 8192
ACQUIRE_WORDS = 1024
# words of a silent partner's block, as tb_lane reads them
BLOCK_WORDS = 256

# sequencer states
IDLE, REF_CHECK, FLL, FEED, CALIBRATE, PRESET, ACQUIRE, TRACK, RELOCK = range(9)

# handover steps of the coarse low-pass
WATCH, LOW, HIGH, SCALE, PRODUCT, DIVIDE, APPLY = range(7)

# registers and control bits
CONTROL, LOCK_COUNT, STATUS, RAIL, TIMEOUTS, COARSE, FINE = range(7)
TRIMS = (7, 8, 9, 10)
PRBS_ERRORS, FLL_COUNT, FINE_GAIN = 11, 12, 13
START, RELOCK_REQUEST, PRBS_CLEAR = 1, 2, 4
FLL_LOCKED_BIT = 1 << 4
FROZEN_BIT = 1 << 6
TRAINED_BIT = 1 << 8
PRESET_MISSED_BIT = 1 << 9
FLL_TIMEOUT_BIT = 1 << 1
ACQUIRE_TIMEOUT_BIT = 1 << 4
RELOCK_TIMEOUT_BIT = 1 << 5

# idle line read through residual offsets of +-2 mV: data 1010, edges 0101
IDLE_LINE = (0x55555555, 0xAAAAAAAA)
# A fixed line that stands in for data at the locked phase: every data sampler reads one on half
# of its samples, the edges between equal bits agree with them, and the two transitions of each
# word vote once early and once late, so the loop holds its code.
STEADY_LINE = (0x0000FFFF, 0x8000FFFF)


def record(name, ok, detail):
    results = json.loads(RESULTS.read_text()) if RESULTS.exists() else []
    results.append(dict(name=name, ok=bool(ok), detail=detail))
    RESULTS.write_text(json.dumps(results, indent=1))
    cocotb.log.info(f"{name} {'pass' if ok else 'FAIL'}  {detail}")


def even_fs(period_s):
    return 2 * int(round(period_s * 1e15 / 2))


def handover_law(upward, low_hz, high_hz, fine, gain, slack=0.0):
    """Integrator shift in sixteenths of a fine step that a handover should apply, from the master's
    frequencies at the two codes of its boundary and the fine gain that the preset measured, scaled
    for the fine code's offset from 256. Returns the shift and its least and greatest values over a
    count of 1 + slack either way on each window."""
    exact = [HANDOVER_WINDOW * REF_PS * 1e-12 * hz / 8 for hz in (low_hz, high_hz)]
    offset = gain * abs(fine - 256)
    scale = (1 << 20) - offset if fine < 256 else (1 << 20) + offset

    def law(low, high):
        shift = 16 * scale * (high - low) / (gain * (high if upward else low))
        return -shift if upward else shift

    reach = 1 + slack
    spread = [law(exact[0] + a, exact[1] + b) for a in (-reach, reach) for b in (-reach, reach)]
    return law(*exact), min(spread), max(spread)


def judge_shift(move, gain):
    """A handover's integrator shift against the law at the master clock that each window counted,
    with one more sixteenth either way for the division's truncation. A ramp still running into the
    first window moves its count by at most the ramp's reach over those words, while one in the second
    window has no such bound and is refused."""
    needed = ("fine", "steps", "low_hz", "high_hz")
    if move is None or any(move.get(key) is None for key in needed) or gain <= 0:
        return False, "no handover with its counts, fine code and shift seen"
    if move["ramped_late"]:
        return False, f"the rings moved for {move['ramped_late']} words of the second count"
    (before, _), (after, _) = move["before"], move["after"]
    upward = after > before
    slack = move["ramped"] ** 2 * move["rate"]
    ideal, least, most = handover_law(upward, move["low_hz"], move["high_hz"], move["fine"], gain, slack)
    ok = abs(after - before) == 1 and least - 1 <= move["steps"] <= most + 1
    return ok, (f"shift {move['steps']} sixteenths against {ideal:+.1f} ({least:+.1f} to {most:+.1f}) "
                f"at fine {move['fine']}, gain {gain}, master/8 {move['low_hz'] / 8e6:.3f} and "
                f"{move['high_hz'] / 8e6:.3f} MHz")


class Handovers:
    """Every move of the slave's coarse code, watched a word at a time while the plant sends data, with
    the master clock of each count, the fine code that the counts were scaled for and the shift."""

    def __init__(self, lane):
        self.lane = lane
        self.moves = []
        self.last = None
        self.counts = {}
        self.ramped = 0
        self.ramped_late = 0
        self.rate = 0.0
        cocotb.start_soon(self.counted())

    async def counted(self):
        """Runs on the low-pass's own events, so it also sees a handover counted while the plant is quiet."""
        lane = self.lane
        dut = lane.dut
        low_pass = dut.dut.feed_forward
        while not lane.stopped:
            await First(RisingEdge(dut.dut.master_valid), low_pass.step.value_change)
            await ReadOnly()
            step = int(low_pass.step.value)
            valid = int(dut.dut.master_valid.value)
            if step == LOW and valid:
                self.counts["low_hz"] = 8e15 / lane.periods["clk_master"]
            if step == HIGH and valid:
                self.counts["high_hz"] = 8e15 / lane.periods["clk_master"]
                self.counts["fine"] = int(dut.fine.value)
            if step == APPLY:
                self.counts["steps"] = dut.dut.handover_steps.value.to_signed()

    def __call__(self):
        lane = self.lane
        dut = lane.dut
        step = int(dut.dut.feed_forward.step.value)
        if lane.ramp and step == LOW:
            self.ramped += 1
            self.rate = max(self.rate, abs(lane.ramp))
        elif lane.ramp and step == HIGH:
            self.ramped_late += 1
        now = (int(dut.slave_coarse.value), int(dut.dut.filter.integral.value) / 16)
        if self.last is not None and now[0] != self.last[0]:
            self.moves.append(dict(before=self.last, after=now, ramped=self.ramped, ramped_late=self.ramped_late,
                                   rate=self.rate, **self.counts))
            self.counts = {}
            self.ramped = self.ramped_late = 0
        self.last = now


class Lane:
    """The logic, its clocks and the plant that closes its loops."""

    def __init__(self, dut, corner, seed=1, parameters=None):
        self.dut = dut
        self.corner = corner
        self.parameters = plant.load(corner) if parameters is None else parameters
        self.rings = plant.Rings(self.parameters)
        self.samplers = plant.Samplers(self.parameters, seed=seed)
        self.data = plant.Data(seed=seed + 1)
        self.mode = "quiet"
        self.quiet_words = (0, 0)
        self.follow_slave = True
        self.twin = None
        self.twin_pending = False
        self.twin_words = 0
        self.twin_misses = 0
        self.watch = None
        self.ramp = 0.0
        self.ramp_words = 0
        self.first_miss = None
        self.master_alive = True
        self.retime = Event()
        self.wake = Event()
        self.clocks = {}
        self.periods = {}
        self.starts = {}
        self.stopped = False

    # clocks
    def _clock(self, name, period_fs):
        if self.periods.get(name) == period_fs:
            return
        if name in self.clocks:
            self.clocks[name].stop()
        self.clocks[name] = Clock(getattr(self.dut, name), period_fs, unit="fs", impl="gpi")
        self.clocks[name].start(start_high=False)
        self.periods[name] = period_fs
        self.starts[name] = cocotb.simtime.get_sim_time("fs")

    def slave_hz(self):
        return self.rings.slave_hz(int(self.dut.slave_coarse.value), int(self.dut.fine.value))

    def master_hz(self):
        return self.rings.master_hz(int(self.dut.master_coarse.value))

    def set_clocks(self):
        if self.master_alive:
            self._clock("clk_master", even_fs(8 / self.master_hz()))
        if self.follow_slave:
            self._clock("clk250", even_fs(2 / self.slave_hz()))

    async def follow(self):
        while not self.stopped:
            triggers = [self.dut.master_coarse.value_change, self.retime.wait()]
            if self.follow_slave:
                triggers += [self.dut.slave_coarse.value_change, self.dut.fine.value_change]
            await First(*triggers)
            self.retime.clear()
            self.set_clocks()

    # plant, one word at each fall of the word clock
    def trim_codes(self):
        trims = int(self.dut.trim.value)
        return [(trims >> (6 * k)) & 63 for k in range(8)]

    def idle_word(self):
        return self.samplers.idle_word(self.trim_codes())

    def idle_block(self, codes):
        """The silent partner's next BLOCK_WORDS words from the plant's idle mode, packed for the
        testbench's block input: word k at bit 64 k, its data below its edges."""
        packed = np.empty(2 * BLOCK_WORDS, dtype="<u4")
        for k in range(BLOCK_WORDS):
            packed[2 * k], packed[2 * k + 1] = self.samplers.idle_word(codes)
        return int.from_bytes(packed.tobytes(), "little")

    async def silent(self):
        """Idle mode a block at a time while the trained trims hold: the testbench reads one block
        while the other is filled with the next draws, so the words are those of idle mode."""
        dut = self.dut
        codes = self.trim_codes()
        dut.block_a.value = self.idle_block(codes)
        dut.block_b.value = self.idle_block(codes)
        dut.block_mode.value = 1
        self.twin = None
        while self.mode == "silent" and not self.stopped:
            await First(dut.block_side.value_change, self.wake.wait())
            if self.mode != "silent" or self.stopped:
                break
            if self.trim_codes() != codes:
                raise RuntimeError("the trims changed while the partner was silent")
            # the block that has just been read is filled again
            finished = dut.block_a if int(dut.block_side.value) else dut.block_b
            finished.value = self.idle_block(codes)
        dut.block_mode.value = 0
        # a word taken before the plant's next write is still the silent partner's
        dut.next_data.value, dut.next_edges.value = self.idle_word()

    def data_word(self):
        slave = self.slave_hz()
        data = edges = 0
        for byte in range(4):
            d, e = self.data.byte(slave)
            data |= d << (8 * byte)
            edges |= e << (8 * byte)
        return data, edges

    def check_twin(self):
        if self.twin is None and not self.twin_pending:
            return
        dut = self.dut
        load = bool(int(dut.snap_load.value))
        created = False
        if self.twin_pending and load:
            # the twin starts at a load, where its state is the RTL's
            self.twin = CdrFilter(int(dut.snap_preset.value))
            self.twin_pending = False
            created = True
        if self.twin is None:
            return
        # the snapshot of the load word holds the fine code from before the load, which can still
        # be the preset's last trial, so the comparison starts with the word after it
        if not created and int(dut.snap_fine.value) != self.twin.fine:
            self.twin_misses += 1
            if self.first_miss is None:
                self.first_miss = (self.twin_words, int(dut.snap_fine.value), self.twin.fine)
        self.twin.lock_count = int(dut.snap_lock_count.value)
        steps = dut.snap_steps.value.to_signed() if int(dut.snap_handover.value) else None
        self.twin.word(int(dut.snap_early.value), int(dut.snap_late.value), load=load,
                       handover_steps=steps, preset=int(dut.snap_preset.value),
                       stray=int(dut.snap_stray.value), unbalanced=bool(int(dut.snap_unbalanced.value)))
        self.twin_words += 1

    async def drive(self):
        next_data, next_edges, fall = self.dut.next_data, self.dut.next_edges, FallingEdge(self.dut.clk_word)
        while not self.stopped:
            if self.mode == "quiet":
                next_data.value, next_edges.value = self.quiet_words
                self.twin = None
                await self.wake.wait()
                continue
            if self.mode == "silent":
                await self.silent()
                continue
            await fall
            self.check_twin()
            if self.watch:
                self.watch()
            if self.ramp:
                # both rings drift a little every word, and the master clock follows every 64
                self.rings.scale *= 1 + self.ramp
                self.ramp_words += 1
                if self.ramp_words % 64 == 0:
                    self.retime.set()
            data, edges = self.idle_word() if self.mode == "idle" else self.data_word()
            next_data.value = data
            next_edges.value = edges

    def set_mode(self, mode, words=(0, 0)):
        self.mode = mode
        self.quiet_words = words
        wake, self.wake = self.wake, Event()
        wake.set()

    async def start(self, ref_delay_ps=1000, reference=True, master=True):
        dut = self.dut
        dut.rst_n.value = 1
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.next_data.value = 0
        dut.next_edges.value = 0
        dut.block_mode.value = 0
        self._clock("clk250", even_fs(2 / self.rings.slave_hz(0, 256)))
        self.master_alive = master
        if master:
            self._clock("clk_master", even_fs(8 / self.rings.master_hz(0)))
        await Timer(ref_delay_ps, unit="ps")
        if reference:
            self._clock("clk_ref", REF_PS * 1000)
        await Timer(10, unit="ns")
        dut.rst_n.value = 0
        await Timer(40, unit="ns")
        dut.rst_n.value = 1
        cocotb.start_soon(self.follow())
        cocotb.start_soon(self.drive())
        await ClockCycles(dut.clk_word, 4)

    async def stop(self):
        """Let the plant's tasks end, then stop the clocks for the next case's lane."""
        self.stopped = True
        self.retime.set()
        self.wake.set()
        await ClockCycles(self.dut.clk_word, 2)
        for clock in self.clocks.values():
            clock.stop()

    # register access on the word clock
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = address
        await RisingEdge(dut.clk_word)
        return int(dut.reg_read_data.value)

    async def state(self):
        return await self.read(STATUS) & 15

    def now_words(self):
        return cocotb.simtime.get_sim_time("ps") / REF_PS

    async def wait_step(self, wanted, words):
        """Wait for the coarse low-pass to reach a handover step within a number of words."""
        step = self.dut.dut.feed_forward.step
        deadline = self.now_words() + words
        while int(step.value) != wanted:
            remaining = deadline - self.now_words()
            if remaining <= 0:
                return False
            await First(step.value_change, Timer(int(remaining * REF_PS) + 1, unit="ps"))
        return True

    async def held_counts(self, runs):
        """Accepted FLL counts during the preset, when the rings hold still, in runs at one code."""
        dut = self.dut
        run = None
        while not self.stopped:
            await RisingEdge(dut.dut.master_valid)
            await ReadOnly()
            code = int(dut.master_coarse.value)
            held = (self.mode == "quiet" and not self.ramp and int(dut.dut.state.value) == PRESET
                    and not int(dut.dut.measuring.value))
            if not held or (run is not None and run["code"] != code):
                run = None
            if held:
                if run is None:
                    run = dict(code=code, counts=[], hz=self.master_hz())
                    runs.append(run)
                run["counts"].append(int(dut.dut.master_count.value))

    async def wait_state(self, wanted, words):
        """Wait for the sequencer to reach one of the wanted states within a number of words."""
        state = self.dut.dut.state
        deadline = self.now_words() + words
        while int(state.value) not in wanted:
            remaining = deadline - self.now_words()
            if remaining <= 0:
                return False
            await First(state.value_change, Timer(int(remaining * REF_PS) + 1, unit="ps"))
        return True

    async def relock(self):
        """Request a relock and return the words from the request to tracking, or None."""
        start = self.now_words()
        await self.write(CONTROL, RELOCK_REQUEST)
        if not await self.wait_state((RELOCK,), 16) or not await self.wait_state((TRACK,), 300):
            return None
        return round(self.now_words() - start)

    async def wait_words(self, words):
        # a timer, not a callback a word, while the slave clock holds its period
        await Timer(words * 4 * self.periods["clk250"], unit="fs")

    async def run_words(self, words):
        """Run with data for some words; return the slips and the lag range over them."""
        self.data.slips()
        await self.wait_words(words)
        low, high = self.data.low, self.data.high
        return self.data.slips(), low, high

    async def preset_quietly(self):
        """The preset's long windows run with fixed words and the slave clock following its code."""
        self.follow_slave = True
        self.retime.set()
        self.set_mode("quiet", (0, 0))
        ok = await self.wait_state((ACQUIRE, TRACK), 100000)
        self.follow_slave = False
        return ok

    async def train(self, start_lag):
        """Reset to tracking, with the partner idle until acquisition."""
        await self.write(CONTROL, START)
        if not await self.wait_state((CALIBRATE,), 20000):
            return False
        self.set_mode("idle")
        if not await self.wait_state((PRESET,), 2000):
            return False
        if not await self.preset_quietly():
            return False
        self.data.lag = start_lag
        self.set_mode("data")
        return True

    def fll_code(self):
        """Master code whose 400-cycle count is nearest the FLL's target."""
        counts = [400 * REF_PS * 1e-12 * self.rings.master_hz(c) / 8 for c in range(256)]
        return min(range(256), key=lambda c: abs(counts[c] - FLL_TARGET))

    async def trims(self):
        codes = []
        for address in TRIMS:
            value = await self.read(address)
            codes += [value & 63, (value >> 8) & 63]
        return codes


async def training(dut, corner, side, offsets=None):
    """Train on a corner's plant and record the case; returns the lane and its start figures.
    The data starts the corner's start phase early (side -1) or late (side +1)."""
    lane = Lane(dut, corner, seed=3)
    start_lag = side * lane.parameters["start_ui"]
    if offsets is not None:
        lane.samplers.offsets[:] = offsets
    await lane.start()
    runs = []
    cocotb.start_soon(lane.held_counts(runs))
    trained = await lane.train(start_lag)

    # the lane's own start, judged over its first 16 words at tracking gain
    lane.data.slips()
    if not int(dut.dut.filter.tracking.value):
        await First(RisingEdge(dut.dut.filter.tracking), Timer(300 * REF_PS, unit="ps"))
    start_slips = lane.data.slips()
    more, start_low, start_high = await lane.run_words(16)
    start_slips += more
    COUNTS.append((corner, runs))

    best = lane.fll_code()
    codes = await lane.read(COARSE)
    master, slave_coarse = codes & 255, codes >> 8
    rails = await lane.read(RAIL)
    trims = await lane.trims()
    residual = lane.samplers.residual(trims)
    step = (lane.samplers.high - lane.samplers.low) / 63
    in_range = all(abs(residual[k]) <= step for k in range(8) if not (rails >> k) & 1)
    preset = int(dut.dut.preset_code.value)
    error_ppm = (lane.rings.slave_hz(slave_coarse, preset) / 500e6 - 1) * 1e6
    fine_ppm = (lane.rings.slave_hz(slave_coarse, preset + 1) / lane.rings.slave_hz(slave_coarse, preset) - 1) * 1e6

    slips, low, high = await lane.run_words(500)
    await lane.write(CONTROL, PRBS_CLEAR)
    await ClockCycles(dut.clk_word, 64)
    errors = await lane.read(PRBS_ERRORS)
    status = await lane.read(STATUS)
    timeouts = await lane.read(TIMEOUTS)
    state = status & 15

    # preset residual within one count of 8192 and half a fine step
    ok = (trained and state == TRACK and abs(master - best) <= 1 and slave_coarse == master and in_range
          and abs(error_ppm) <= 122 + fine_ppm / 2 and slips == 0 and errors == 0 and timeouts == 0
          and not status & PRESET_MISSED_BIT)
    record(f"train_{corner}", ok,
           f"master coarse {master} (nearest {best}), slave coarse {slave_coarse}, trims {trims}, "
           f"rail flags {rails:#04x}, preset {preset} at {error_ppm:+.0f} ppm, slips {slips}, "
           f"lag {low:+.3f} to {high:+.3f} UI, prbs errors {errors}, status {status:#05x}, "
           f"time-outs {timeouts:#04x}")
    start = (start_slips == 0 and max(abs(start_low), abs(start_high)) <= 0.1,
             f"{corner} from {start_lag:+.2f} UI: slips {start_slips}, {start_low:+.3f} to {start_high:+.3f} UI "
             f"over the 16 words after the lock count")
    return lane, start, rails


STARTS = []
COUNTS = []


def judge_counts(counts, least=8, limit=0.2):
    """Mean FLL count of each run of at least `least` windows at one code against 400 f / 8 / f_ref.
    Back-to-back windows share their edges, so the mean of n of them is within 1/n of the answer."""
    ok = bool(counts)
    parts = []
    for corner, runs in counts:
        judged = [run for run in runs if len(run["counts"]) >= least]
        ok = ok and bool(judged)
        for run in judged:
            expected = FLL_WINDOW * REF_PS * 1e-12 * run["hz"] / 8
            mean = sum(run["counts"]) / len(run["counts"])
            ok = ok and abs(mean - expected) <= limit
            parts.append(f"{corner} code {run['code']}: {len(run['counts'])} windows, mean {mean:.3f} "
                         f"against {expected:.3f}")
        if not judged:
            parts.append(f"{corner}: no run of {least} windows at one code")
    return ok, "; ".join(parts)


@cocotb.test()
async def typical_sequence(dut):
    lane, start, _ = await training(dut, "typical", 1)
    offset_ppm = lane.parameters["data_ppm"]
    STARTS.append(start)

    # the filter twin follows the RTL filter's ports from the load of a relock on
    lane.twin_pending = True
    words = await lane.relock()
    record("relock_in_lock", words is not None and words <= 125,
           f"relock request with the partner sending, tracking after {words} words")

    # tracking +-300 ppm
    for ppm in (offset_ppm, -offset_ppm):
        lane.data.ppm = ppm
        slips, _, _ = await lane.run_words(1500)
        settled, low, high = await lane.run_words(500)
        record(f"track_{'plus' if ppm > 0 else 'minus'}_{offset_ppm:.0f}", slips + settled == 0 and high - low <= 0.1,
               f"slips {slips + settled}, dither {high - low:.3f} UI p-p over the last 500 words, "
               f"fine {int(dut.fine.value)}")
    lane.data.ppm = 0.0

    # handover at the worst boundary: the specification's largest coarse step above the
    # slave's code, 100 ppm wider on the slave, crossed by a warm-up of both rings
    rings = lane.rings
    coarse = int(dut.slave_coarse.value)
    lock_fine = int(dut.fine.value)
    rings.widen_step(coarse, 1.0, 100.0)
    lane.retime.set()
    handovers = Handovers(lane)
    lane.watch = handovers
    lane.ramp_words = 0
    lane.ramp = -4e-6
    slips = 0
    for _ in range(60):
        moved, _, _ = await lane.run_words(256)
        slips += moved
        if int(dut.dut.measuring.value):
            break
    lane.ramp = 0.0

    # the measurement takes two windows of 32768 reference cycles, and the division 70 words
    for _ in range(280):
        if handovers.moves or int(dut.dut.feed_forward.step.value) == WATCH:
            break
        moved, _, _ = await lane.run_words(256)
        slips += moved
    moved, low, high = await lane.run_words(500)
    slips += moved
    up = handovers.moves[0] if handovers.moves else None
    gain = int(dut.dut.fine_gain.value)
    shift_ok, shift_detail = judge_shift(up, gain)
    residual_ppm = float("nan")
    if up is not None:
        (c0, f0), (c1, f1) = up["before"], up["after"]
        residual_ppm = (rings.slave_hz(c1, f1) / rings.slave_hz(c0, f0) - 1) * 1e6
    record("handover_worst", len(handovers.moves) == 1 and int(dut.slave_coarse.value) == coarse + 1
           and shift_ok and abs(residual_ppm) <= 400 and slips == 0,
           f"slave coarse {coarse} to {int(dut.slave_coarse.value)} across a 1 % step with 100 ppm more "
           f"on the slave, after a warm-up of {(1 - rings.scale) * 100:.2f} %, {shift_detail}, "
           f"residual {residual_ppm:+.0f} ppm, slips {slips}, lag {low:+.3f} to {high:+.3f} UI after it")

    record("filter_twin", lane.twin_words >= 5000 and lane.twin_misses == 0,
           f"{lane.twin_words} words compared between the RTL filter and model.cdr_filter, "
           f"{lane.twin_misses} differ, first (word, rtl, twin) {lane.first_miss}")

    lane.watch = None

    # the partner falls silent for 1 ms with residual offsets of +-2 mV; a handover may
    # complete meanwhile, so the held code is judged by the slave frequency it gives
    before = int(dut.dut.filter.integral.value) / 16
    before_hz = rings.slave_hz(int(dut.slave_coarse.value), before)
    lane.set_mode("quiet", IDLE_LINE)
    await lane.wait_words(SILENT_WORDS)
    status = await lane.read(STATUS)
    held = int(dut.fine.value)
    held_ppm = (rings.slave_hz(int(dut.slave_coarse.value), held) / before_hz - 1) * 1e6
    record("silent_partner_1ms", bool(status & FROZEN_BIT) and abs(held_ppm) <= 700 and 0 < held < 511,
           f"fine {before:.1f} before, {held} after {SILENT_WORDS} silent words ({held_ppm:+.0f} ppm), "
           f"frozen {bool(status & FROZEN_BIT)}")

    # return, by itself and then through a wake's relock
    lane.data.lag = 0.35
    lane.set_mode("data")
    await lane.run_words(400)
    lane.data.recentre()
    slips, low, high = await lane.run_words(400)
    status = await lane.read(STATUS)
    lane.set_mode("quiet", IDLE_LINE)
    await lane.wait_words(200)
    lane.data.lag = -0.2
    lane.set_mode("data")
    words = await lane.relock()
    lane.data.recentre()
    relock_slips, relock_low, relock_high = await lane.run_words(400)
    record("warmup_loss_return", slips == 0 and not status & FROZEN_BIT and max(abs(low), abs(high)) <= 0.1
           and words is not None and relock_slips == 0,
           f"fine {lock_fine} at lock, {before:.1f} after the warm-up and handover, {held} held while silent; "
           f"back from +0.35 UI: lag {low:+.3f} to {high:+.3f} UI; wake relock from -0.2 UI in {words} words, "
           f"lag {relock_low:+.3f} to {relock_high:+.3f} UI after it")

    # a downward handover as the rings speed up, after any upward move still due
    handovers.last = None
    lane.watch = handovers
    start_coarse = int(dut.slave_coarse.value)
    moves = []
    slips = 0
    while len(moves) < 3 and not (moves and moves[-1]["after"][0] < moves[-1]["before"][0]):
        handovers.moves.clear()
        if int(dut.dut.feed_forward.step.value) == WATCH:
            lane.ramp_words = 0
            lane.ramp = 4e-6
            for _ in range(60):
                moved, _, _ = await lane.run_words(256)
                slips += moved
                if int(dut.dut.measuring.value):
                    break
            lane.ramp = 0.0

        # the partner sends the steady line while the master is counted, to save two windows of
        # plant words
        lane.set_mode("quiet", STEADY_LINE)
        await lane.wait_step(SCALE, 2 * HANDOVER_WINDOW + 2000)
        lane.set_mode("data")
        for _ in range(4):
            if handovers.moves or int(dut.dut.feed_forward.step.value) == WATCH:
                break
            moved, _, _ = await lane.run_words(64)
            slips += moved
        moved, low, high = await lane.run_words(500)
        slips += moved
        if not handovers.moves:
            break
        moves += handovers.moves
    lane.watch = None

    gain = int(dut.dut.fine_gain.value)
    ok = bool(moves) and moves[-1]["after"][0] < moves[-1]["before"][0] and slips == 0
    parts = []
    for move in moves:
        shift_ok, shift_detail = judge_shift(move, gain)
        (c0, f0), (c1, f1) = move["before"], move["after"]
        residual_ppm = (rings.slave_hz(c1, f1) / rings.slave_hz(c0, f0) - 1) * 1e6
        ok = ok and shift_ok and abs(residual_ppm) <= 400
        parts.append(f"{c0} to {c1}, {shift_detail}, residual {residual_ppm:+.0f} ppm")
    record("handover_down", ok,
           f"from slave coarse {start_coarse}: {'; '.join(parts) or 'no move'}; rings at "
           f"{(rings.scale - 1) * 100:+.2f} %, slips {slips}, "
           f"lag {low:+.3f} to {high:+.3f} UI after the last")

    # preset left 488 ppm fast with the data 300 ppm slow, from either side of the eye
    results = []
    sides = (lane.parameters["start_ui"], -lane.parameters["start_ui"])
    for lag in sides:
        now = lane.slave_hz()
        rings.scale *= 500e6 * (1 + 488e-6) / now
        lane.data.ppm = -offset_ppm
        lane.data.lag = lag
        await lane.relock()
        slips, _, _ = await lane.run_words(400)
        settled, low, high = await lane.run_words(128)
        results.append((slips + settled, low, high))
    record("preset_488_data_minus_300", all(s == 0 and max(abs(l), abs(h)) <= 0.1 for s, l, h in results),
           "; ".join(f"from {lag:+.2f} UI: slips {s}, last 128 words {l:+.3f} to {h:+.3f} UI"
                     for lag, (s, l, h) in zip(sides, results)))
    lane.data.ppm = 0.0

    # registers, read against the ports at the same word clock
    await lane.write(LOCK_COUNT, 0x1A5)
    lock_count = await lane.read(LOCK_COUNT)
    readings = {}
    for name, address, port in (("codes", COARSE, None), ("fine", FINE, dut.fine), ("status", STATUS, None),
                                ("unused", 15, None), ("gain", FINE_GAIN, None), ("count", FLL_COUNT, None)):
        readings[name] = await lane.read(address)
        if name == "codes":
            readings["codes_port"] = int(dut.slave_coarse.value) << 8 | int(dut.master_coarse.value)
        if port is not None:
            readings[name + "_port"] = int(port.value)
    ok = (lock_count == 0xA5 and readings["codes"] == readings["codes_port"]
          and readings["fine"] == readings["fine_port"] and readings["status"] & 15 == TRACK
          and readings["unused"] == 0 and readings["gain"] > 0 and abs(readings["count"] - FLL_TARGET) <= 3)
    record("register_access", ok, f"lock count {lock_count:#x} after writing 0x1a5, " + ", ".join(
        f"{name} {value}" for name, value in readings.items()))
    await lane.write(LOCK_COUNT, 32)

    # a change of 1 % while idle, beyond acquisition, so the relock times out
    lane.set_mode("quiet", IDLE_LINE)
    await lane.wait_words(200)
    rings.scale *= 0.99
    lane.retime.set()
    lane.data.lag = 0.1
    await lane.write(CONTROL, RELOCK_REQUEST)
    lane.set_mode("data")
    recovered = await lane.wait_state((PRESET,), 2000)
    recovered = recovered and await lane.preset_quietly()
    lane.data.lag = lane.parameters["start_ui"]
    lane.data.recentre()
    lane.set_mode("data")
    await lane.wait_words(200)
    slips, low, high = await lane.run_words(500)
    timeouts = await lane.read(TIMEOUTS)
    state = await lane.state()
    codes = await lane.read(COARSE)
    error_ppm = (lane.slave_hz() / 500e6 - 1) * 1e6
    record("relock_timeout_recovery", recovered and bool(timeouts & RELOCK_TIMEOUT_BIT) and state == TRACK and slips == 0,
           f"time-outs {timeouts:#04x}, state {state}, slips {slips}, lag {low:+.3f} to {high:+.3f} UI, "
           f"codes {codes:#06x}, preset {int(dut.dut.preset_code.value)}, fine {int(dut.fine.value)}, "
           f"slave {error_ppm:+.0f} ppm")
    await lane.stop()


@cocotb.test()
async def slow_training(dut):
    parameters = plant.load("slow")
    offsets = list(parameters["offsets_mv"])

    # sampler 5 beyond the top of its trim range
    offsets[5] = parameters["trim_high_mv"] + 40.0
    lane, start, rails = await training(dut, "slow", -1, offsets)
    STARTS.append(start)
    state = await lane.state()
    record("calibration_out_of_range", rails == 1 << 5 and state == TRACK,
           f"sampler 5 at {offsets[5]:.0f} mV against a range to {parameters['trim_high_mv']:.0f} mV: "
           f"rail flags {rails:#04x}, trim {(await lane.trims())[5]}, state {state}")
    await lane.stop()


@cocotb.test()
async def fast_training(dut):
    lane, start, _ = await training(dut, "fast", 1)
    STARTS.append(start)
    record("start_0p15_ui", len(STARTS) == 3 and all(ok for ok, _ in STARTS),
           "; ".join(detail for _, detail in STARTS))
    ok, detail = judge_counts(COUNTS)
    record("fll_counts", len(COUNTS) == 3 and ok, detail)
    await lane.stop()


@cocotb.test()
async def window_crossing(dut):
    """FLL search with every synchroniser input that changes within 0.5 ns of its capturing
    edge resolved at random, as a metastable flop may resolve either way."""
    lane = Lane(dut, "typical", seed=5)
    await lane.start(ref_delay_ps=200)
    rng = random.Random(9)
    counter = dut.dut.master_counter
    window = 500 * 1000
    accepted = []
    randomised = [0]
    last = {"word": (-1, 0, 0), "ref": (-1, 0, 0)}

    def master_edge(time_fs):
        """Signed distance from time_fs to the nearest rising edge of the master clock."""
        period = lane.periods["clk_master"]
        phase = (time_fs - lane.starts["clk_master"] - period // 2) % period
        return -phase if phase < period / 2 else period - phase

    async def reference_side():
        toggle = 0
        while not lane.stopped:
            await RisingEdge(dut.clk_ref)
            now = cocotb.simtime.get_sim_time("fs")
            await ReadWrite()

            # Gray count from the master clock
            distance = master_edge(now)
            if abs(distance) < window and rng.random() < 0.5:
                value = int(counter.source_count.value)
                other = (value + (1 if distance > 0 else -1)) & 0x7FFF
                counter.gray_capture.value = other ^ (other >> 1)
                randomised[0] += 1

            # restart toggle from the word domain
            time, old, new = last["word"]
            if old != new and 0 <= now - time < window and rng.random() < 0.5:
                counter.request_sync.capture.value = old
                randomised[0] += 1

            value = int(counter.result_toggle.value)
            last["ref"] = (now, toggle, value)
            toggle = value

    async def word_side():
        request = 0
        while not lane.stopped:
            await RisingEdge(dut.clk_word)
            now = cocotb.simtime.get_sim_time("fs")
            await ReadWrite()

            # window result toggle from the reference domain
            time, old, new = last["ref"]
            if old != new and 0 <= now - time < window and rng.random() < 0.5:
                counter.result_sync.capture.value = old
                randomised[0] += 1

            value = int(counter.request.value)
            last["word"] = (now, request, value)
            request = value
            if int(dut.dut.master_valid.value) and not int(dut.dut.measuring.value):
                accepted.append(int(dut.dut.master_count.value))

    cocotb.start_soon(reference_side())
    cocotb.start_soon(word_side())
    await lane.write(CONTROL, START)
    found = await lane.wait_state((CALIBRATE, PRESET), 20000)
    best = lane.fll_code()
    code = int(dut.master_coarse.value)
    record("window_crossing", found and abs(code - best) <= 1 and randomised[0] > 0 and len(accepted) >= 8,
           f"{randomised[0]} captures resolved at random, counts accepted {accepted}, "
           f"master coarse {code} (nearest {best})")
    await lane.stop()


@cocotb.test()
async def missing_reference(dut):
    lane = Lane(dut, "typical", seed=7)
    await lane.start(reference=False)
    await lane.write(CONTROL, START)
    await ClockCycles(dut.clk_word, 600)
    waiting = await lane.state()
    timeouts = await lane.read(TIMEOUTS)
    lane._clock("clk_ref", REF_PS * 1000)
    moved_on = await lane.wait_state((FLL,), 600)
    record("missing_reference", waiting == REF_CHECK and timeouts & 1 and moved_on,
           f"state {waiting} and time-outs {timeouts:#04x} after 600 words without the reference, "
           f"FLL {'entered' if moved_on else 'not entered'} once it runs")
    await lane.stop()


@cocotb.test()
async def dead_master(dut):
    """No master/8 clock until the FLL has timed out, then a slave ring beyond the fine range."""
    lane = Lane(dut, "typical", seed=11)
    await lane.start(master=False)
    await lane.write(CONTROL, START)
    await ClockCycles(dut.clk_word, FLL_WORDS + 1000)
    status = await lane.read(STATUS)
    timeouts = await lane.read(TIMEOUTS)
    codes = await lane.read(COARSE)
    count = await lane.read(FLL_COUNT)
    record("dead_master", status & 15 == FLL and timeouts & FLL_TIMEOUT_BIT and not status & FLL_LOCKED_BIT,
           f"state {status & 15}, FLL locked {bool(status & FLL_LOCKED_BIT)}, time-outs {timeouts:#04x}, "
           f"master coarse {codes & 255}, count {count} after {FLL_WORDS + 1000} words without master/8")

    # the master starts, and the slave runs 10 % fast, about twice what the fine code can take out
    lane.master_alive = True
    lane.rings.slave *= 1.10
    lane.retime.set()
    found = await lane.wait_state((CALIBRATE,), 2 * FLL_WORDS + 2000)
    lane.set_mode("idle")
    found = found and await lane.wait_state((PRESET,), 2000)
    found = found and await lane.preset_quietly()
    status = await lane.read(STATUS)
    preset = int(dut.dut.preset_code.value)
    error_ppm = (lane.slave_hz() / 500e6 - 1) * 1e6
    record("preset_out_of_reach", found and status & PRESET_MISSED_BIT and status & 15 == ACQUIRE,
           f"preset {preset} at {error_ppm:+.0f} ppm, missed flag {bool(status & PRESET_MISSED_BIT)}, "
           f"state {status & 15}, master coarse {int(dut.master_coarse.value)} (nearest {lane.fll_code()})")

    # acquisition with the slave still beyond reach
    lane.data.lag = 0.0
    lane.set_mode("data")
    slips, _, _ = await lane.run_words(ACQUIRE_WORDS + 64)
    status = await lane.read(STATUS)
    timeouts = await lane.read(TIMEOUTS)
    record("acquisition_out_of_reach", slips > 0 and timeouts & ACQUIRE_TIMEOUT_BIT and status & 15 == ACQUIRE
           and not status & TRAINED_BIT,
           f"slips {slips} in {ACQUIRE_WORDS + 64} words, time-outs {timeouts:#04x}, state {status & 15}, "
           f"trained {bool(status & TRAINED_BIT)}, fine {int(dut.fine.value)}")
    await lane.stop()


# The partner falls silent: zero differential at the pad, so each sampler decides on its residual
# offset after its trained trim plus 1 mV rms of noise, a new draw every sample (the plant's idle
# mode, which calibration uses). Before each silence the lane tracks PRBS7 at +300 ppm for 50 us;
# after it PRBS7 returns at +300 or -300 ppm, from a phase 0.35 UI off.
SILENCES = ((6250, 300.0, None), (6250, -300.0, None), (62500, 300.0, None), (62500, -300.0, None))
TRACK_WORDS = 3125
BACK_WORDS = 4096
COUNT_WORDS = 3125

# Residual offsets of a silent partner's samplers in mV, data samplers 0 to 3 then edge samplers
# 0 to 3 (edge k between data k and k + 1), positive where the sampler leans to one. a and b are
# draws at 1.9 mV rms a sampler, a spread whose worst of eight matches the lane's residual figure
# on transistors; c sits on the specification's 10 mV, with the data samplers reading 1010 and the
# two edge samplers that lean to one cancelling, so that the votes lean on the other two.
RESIDUALS = {
    "a": (3.12, -2.58, 3.23, -2.14, -0.22, -0.51, 2.49, 2.32),
    "b": (4.63, -1.92, 4.08, -1.56, -0.37, 2.61, 0.69, -0.61),
    "c": (10.0, -10.0, 10.0, -10.0, -0.3, -0.6, 10.0, 10.0),
}
# every pattern for 100 us and 1 ms, and back at +300 and -300 ppm
OFFSET_SILENCES = ((6250, 300.0, "a"), (62500, -300.0, "a"), (6250, -300.0, "b"), (62500, 300.0, "b"),
                   (6250, 300.0, "c"), (62500, -300.0, "c"))


async def silent_partner(dut, corner, name, silences):
    lane = Lane(dut, corner, seed=13)
    await lane.start()
    trained = await lane.train(lane.parameters["start_ui"])
    await lane.run_words(500)
    state = dut.dut.state
    frozen = dut.dut.filter.frozen
    parts = []
    ok = trained and await lane.state() == TRACK
    for silent, ppm, pattern in silences:
        lane.data.ppm = lane.parameters["data_ppm"]
        before_slips, _, _ = await lane.run_words(TRACK_WORDS)
        before = int(dut.fine.value)
        heading = f"{silent} words" + (f" on residuals {pattern}" if pattern else "")
        if pattern:
            lane.samplers.set_residuals(lane.trim_codes(), RESIDUALS[pattern])
        lane.set_mode("silent")
        await lane.wait_words(silent)
        held = int(dut.fine.value)
        held_frozen = bool(int(frozen.value))

        # data returns; the lane reports tracking again once the sequencer is in tracking and the
        # filter is not frozen, judged a word at a time
        lane.data.ppm = ppm
        lane.data.lag = 0.35 if ppm > 0 else -0.35
        lane.set_mode("data")
        back = None
        states = set()
        for word in range(BACK_WORDS):
            await FallingEdge(dut.clk_word)
            states.add(int(state.value))
            if int(state.value) == TRACK and not int(frozen.value):
                back = word
                break
        if back is None:
            ok = False
            parts.append(f"{heading}, back at {ppm:+.0f} ppm: fine {before} before, {held} at the end "
                         f"(frozen {held_frozen}), not tracking within {BACK_WORDS} words (states {sorted(states)})")
            continue
        lane.data.recentre()
        await lane.write(CONTROL, PRBS_CLEAR)
        slips, low, high = await lane.run_words(COUNT_WORDS)
        errors = await lane.read(PRBS_ERRORS)
        after = int(dut.fine.value)
        left = int(state.value)
        ok = ok and before_slips == 0 and slips == 0 and errors == 0
        parts.append(f"{heading}, back at {ppm:+.0f} ppm: fine {before} before, {held} at the end "
                     f"(frozen {held_frozen}), tracking {back} words after the return (states {sorted(states)}), "
                     f"then over {COUNT_WORDS} words slips {slips}, prbs errors {errors}, lag {low:+.3f} to "
                     f"{high:+.3f} UI, fine {after}, state {left}; slips {before_slips} in the {TRACK_WORDS} words before")
    record(f"{name}_{corner}", ok, f"{corner}: " + "; ".join(parts))
    await lane.stop()


@cocotb.test()
async def silent_noisy_typical(dut):
    await silent_partner(dut, "typical", "silent_noisy", SILENCES)


@cocotb.test()
async def silent_noisy_slow(dut):
    await silent_partner(dut, "slow", "silent_noisy", SILENCES)


@cocotb.test()
async def silent_noisy_fast(dut):
    await silent_partner(dut, "fast", "silent_noisy", SILENCES)


# The same with the silent partner's samplers on the residual offsets above, within the
# specification's 10 mV worst of eight.
@cocotb.test()
async def silent_offsets_typical(dut):
    await silent_partner(dut, "typical", "silent_offsets", OFFSET_SILENCES)


@cocotb.test()
async def silent_offsets_slow(dut):
    await silent_partner(dut, "slow", "silent_offsets", OFFSET_SILENCES)


@cocotb.test()
async def silent_offsets_fast(dut):
    await silent_partner(dut, "fast", "silent_offsets", OFFSET_SILENCES)
