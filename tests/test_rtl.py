import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import logic, logic_cosim, spice
from model import cdr
from model.cdr_filter import CdrFilter
from model.data_balance import DataBalance

# the logic bench's cases, for the residual offsets of their silent partners
sys.path.insert(0, str(logic.HERE))
import logic_cases  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RTL = ["deser8to32.sv", "bbpd.sv", "data_balance.sv", "cdr_filter.sv", "slave_loop.sv"]
TALLY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def tally(text):
    match = TALLY.search(text)
    if not match:
        raise ValueError("no 'N passed, M failed' line")
    return int(match.group(1)), int(match.group(2))


def run_testbench(folder, rtl_folder):
    target = folder / "tb_cdr.vvp"
    sources = [str(ROOT / "tests/rtl/tb_cdr.sv")] + [str(rtl_folder / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_cdr", *sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_tally_reads_counts():
    assert tally("lock_late_fast  pass\n14 passed, 1 failed\n") == (14, 1)
    assert tally("3 passed, 12 failed") == (3, 12)


def test_tally_refuses_missing_line():
    with pytest.raises(ValueError):
        tally("lock_late_fast  pass\n")


def test_testbench_passes(tmp_path):
    code, text = run_testbench(tmp_path, ROOT / "rtl")
    passed, failed = tally(text)
    assert code == 0, text
    assert failed == 0 and passed >= 15, text


def test_testbench_catches_swapped_votes(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in RTL:
        shutil.copy(ROOT / "rtl" / name, tmp_path / "rtl" / name)
    patch = ROOT / "tests/faults/bbpd_votes_swapped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    assert (tmp_path / "rtl/bbpd.sv").read_text() != (ROOT / "rtl/bbpd.sv").read_text()
    code, output = run_testbench(tmp_path, tmp_path / "rtl")
    passed, failed = tally(output)
    assert code != 0
    assert failed >= 10


def test_cpu_seconds_reads_transient_time():
    log = (CASES / "rusage_trantime.log").read_text()
    assert logic_cosim.cpu_seconds(log) == pytest.approx(4.38087)


def test_cpu_seconds_refuses_garbled_log():
    with pytest.raises(spice.SimulationError):
        logic_cosim.cpu_seconds((CASES / "rusage_garbled.log").read_text())
    with pytest.raises(spice.SimulationError):
        logic_cosim.cpu_seconds("")


def test_build_writes_outside_sources(tmp_path):
    target = logic_cosim.build(tmp_path / "cosim", lock_count=8)
    assert target.parent == tmp_path / "cosim" and target.stat().st_size > 0
    assert not list((ROOT / "rtl").glob("*.vvp"))
    assert not list((ROOT / "benches").glob("*.vvp"))


def test_cosim_smoke(tmp_path):
    figures = logic_cosim.smoke(tmp_path)
    assert figures["code_reset"] == logic_cosim.PRESET
    assert figures["code_loaded"] == logic_cosim.PRESET
    # late votes only: +3 on the first decision, then the integral held for 8 words
    # and 1/4 step a word after, which rounds to one step more by 198 ns
    assert figures["code_first"] == logic_cosim.PRESET + 3
    assert figures["code_end"] == logic_cosim.PRESET + 4
    assert 40.9e-9 < figures["first_move"] < 41.6e-9
    assert figures["cpu_s_per_ns"] > 0


def filter_votes(seed, preset=301, lock_count=32):
    """Votes of a crude closed loop through acquisition, handovers, signal loss, return and a load,
    then a noisy silence whose votes lean one way with strays in every word, a silence whose votes
    lean with no strays and the balance flag set after a block, and wild votes."""
    rng = np.random.default_rng(seed)
    twin = CdrFilter(preset, lock_count)
    lag, ppm, rows = 0.3, 250.0, []
    for word in range(3200):
        silent = 1200 <= word < 1500
        noisy = 2300 <= word < 2480
        leaning = 2700 <= word < 2900
        unbalanced = int(2732 <= word < 2900)
        stray = int(rng.integers(2, 9)) if noisy else 0 if leaning else int(rng.random() < 0.05)
        if word in (500, 900):
            ppm += 150.0 if word == 500 else -300.0
        step = {500: 72, 900: -40, 1700: 23}.get(word)
        load = word == 2000
        new_preset = 200 if word >= 2000 else preset
        if silent:
            early, late = 32, 0
        elif noisy or leaning:
            late = int(rng.binomial(16, 0.6))
            early = int(rng.binomial(16, 0.4))
        elif word >= 2900:
            early, late = (int(v) for v in rng.integers(0, 40, 2) % 33)
        else:
            transitions = int(rng.integers(10, 20))
            share = min(max(0.5 + 4.0 * lag, 0.0), 1.0)
            late = int(rng.binomial(transitions, share))
            early = transitions - late
        rows.append((early, late, int(load), int(step is not None), step or 0, new_preset, stray, unbalanced))
        twin.word(early, late, load=load, handover_steps=step, preset=new_preset, stray=stray,
                  unbalanced=bool(unbalanced))
        lag += ppm * 32e-6 - (twin.fine - (new_preset if word < 2000 else 200)) * 0.0058
        lag -= round(lag)
    return rows


def run_filter(folder, rows, preset=301, lock_count=32, source=ROOT / "rtl/cdr_filter.sv"):
    target = folder / "tb_filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_filter",
                    str(ROOT / "tests/rtl/tb_filter.sv"), str(source)],
                   check=True, capture_output=True, text=True)
    votes = folder / "votes.txt"
    codes = folder / "codes.txt"
    lines = [f"{preset} {lock_count}"] + [" ".join(str(v) for v in row) for row in rows]
    votes.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(target), f"+votes={votes}", f"+codes={codes}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [tuple(int(v) for v in line.split()) for line in codes.read_text().splitlines()]


def twin_codes(rows, preset=301, lock_count=32):
    twin = CdrFilter(preset, lock_count)
    codes = [(twin.fine, int(twin.tracking), int(twin.frozen))]
    for early, late, load, handover, steps, new_preset, stray, unbalanced in rows:
        twin.word(early, late, load=bool(load), handover_steps=steps if handover else None,
                  preset=new_preset, stray=stray, unbalanced=bool(unbalanced))
        codes.append((twin.fine, int(twin.tracking), int(twin.frozen)))
    return codes


def test_filter_twin_matches_rtl(tmp_path):
    rows = filter_votes(5)
    rtl = run_filter(tmp_path, rows)
    twin = twin_codes(rows)
    assert len(rtl) == len(twin) == len(rows) + 1
    mismatches = [k for k in range(len(rtl)) if rtl[k] != twin[k]]
    assert not mismatches, f"first mismatch at word {mismatches[0]}: rtl {rtl[mismatches[0]]}, twin {twin[mismatches[0]]}"
    # the sequence reaches tracking, freezes on the silent stretch and recovers
    states = {(t, f) for _, t, f in rtl}
    assert (1, 1) in states and (1, 0) in states and (0, 0) in states
    # the noisy silence freezes the loop within 40 words and holds it to its end
    noisy = [frozen for _, _, frozen in rtl[2301:2481]]
    assert not noisy[0] and all(noisy[40:])
    # the leaning silence with no strays freezes at the word that sees the balance flag, and holds
    leaning = [frozen for _, _, frozen in rtl[2700:2901]]
    assert not any(leaning[:32]) and all(leaning[33:])


def test_filter_twin_catches_changed_gain(tmp_path):
    rows = filter_votes(5)
    source = (ROOT / "rtl/cdr_filter.sv").read_text()
    changed = source.replace("ACQUIRE_PROPORTIONAL = 3", "ACQUIRE_PROPORTIONAL = 2")
    assert changed != source
    (tmp_path / "cdr_filter.sv").write_text(changed)
    assert run_filter(tmp_path, rows, source=tmp_path / "cdr_filter.sv") != twin_codes(rows)


def test_twin_holds_integral_until_reversal():
    twin = CdrFilter(300, lock_count=200)
    codes = [twin.word(0, 20) for _ in range(7)]
    # the first word clock after reset loads the preset, and the hold lasts 8 words
    assert codes == [300] + [303] * 6
    # the reversal releases the integral: 300 - 1/4 rounds to 300, less 3
    assert twin.word(20, 0) == 297
    assert twin.word(0, 20) == 303


def test_twin_weak_votes_step_beside_integral():
    twin = CdrFilter(300, lock_count=1)
    twin.word(0, 0)
    assert twin.tracking
    # weak words reach the codes either side of the integrator, strong ones a whole step
    assert twin.word(5, 10) == 301
    assert twin.word(10, 5) == 300
    assert twin.word(0, 20) == 301
    assert twin.word(20, 0) == 299


def locked_twin(preset, pairs):
    """A twin past its lock count, after pairs of balanced words."""
    twin = CdrFilter(preset, lock_count=2)
    for _ in range(pairs):
        twin.word(10, 11)
        twin.word(11, 10)
    return twin


def test_twin_guard_restores_reference():
    twin = locked_twin(300, 20)
    start = twin.integral
    for _ in range(200):
        twin.word(32, 0)
    assert twin.frozen
    assert abs(twin.integral - start) <= 16
    assert twin.word(0, 32) == twin.fine and not twin.frozen


def test_twin_guard_freezes_on_strays():
    twin = locked_twin(300, 300)
    held = twin.integral
    # a word with one stray adds nothing to the noise count, so data with a rare stray never trips
    for _ in range(200):
        twin.word(9, 10, stray=1)
        twin.word(10, 9)
    assert not twin.frozen and twin.noise == 0
    # votes that alternate with 3 strays a word: the count gains 2 a word and trips at 32
    for word in range(16):
        twin.word(8, 9, stray=3)
        assert not twin.frozen
    twin.word(9, 8, stray=3)
    assert twin.frozen and abs(twin.integral - held) <= 16
    held = twin.integral
    # strays hold the loop frozen through reversals; once they are gone, the count falls by
    # one a word and the first reversal with the count at zero releases it at the held value
    for _ in range(100):
        twin.word(0, 9, stray=4)
        twin.word(9, 0, stray=4)
        assert twin.frozen and twin.integral == held
    words = 0
    while twin.frozen:
        twin.word(*((0, 9) if words % 2 else (9, 0)))
        words += 1
    assert words == 64 and twin.integral == held


# a word that gives every data sampler four ones in eight
BALANCED = 0x0F0F0F0F


def silent_votes(residual_mv, words, seed):
    """Early, late and stray counts and the data decisions of a silent partner: each sampler decides
    on its residual offset plus 1 mV rms of noise, as the logic bench plant's idle mode does."""
    rng = np.random.default_rng(seed)
    sampler = np.arange(32) % 4
    last_data, last_edge = np.zeros(1, dtype=bool), np.zeros(1, dtype=bool)
    for _ in range(words):
        data = (residual_mv[sampler] + rng.normal(0.0, 1.0, 32) > 0)[None]
        edges = (residual_mv[4 + sampler] + rng.normal(0.0, 1.0, 32) > 0)[None]
        early, late, stray = cdr.votes(data, edges, last_data, last_edge)
        last_data, last_edge = data[:, -1], edges[:, -1]
        yield int(early[0]), int(late[0]), int(stray[0]), data


def test_twin_guard_holds_a_silent_partner():
    # residual offsets within +-1.6 mV, half the fast corner's trim step with some room for the
    # calibration's rounding, in 40 draws: the guard freezes within 40 words and holds the
    # value that it saved before the silence
    rng = np.random.default_rng(11)
    for draw in range(40):
        twin = locked_twin(256, 400)
        balance = DataBalance()
        saved = twin.reference
        frozen_at = None
        for word, (early, late, stray, data) in enumerate(silent_votes(rng.uniform(-1.6, 1.6, 8), 400, draw)):
            twin.word(min(early, 63), min(late, 63), stray=min(stray, 63), unbalanced=bool(balance.word(data)[0]))
            if twin.frozen and frozen_at is None:
                frozen_at = word
            if frozen_at is not None:
                assert twin.frozen and twin.integral == saved, draw
        assert frozen_at is not None and frozen_at < 40, draw


def offset_draws(count, seed):
    """The logic bench's three patterns, then residual offsets within the specification's 10 mV
    worst of eight: draws at 1.9 mV rms a sampler (worst of eight about as the lane's figure on
    transistors), and uniform within +-4.81 mV and within +-10 mV, a third each."""
    rng = np.random.default_rng(seed)
    draws = [np.array(pattern) for pattern in logic_cases.RESIDUALS.values()]
    for k in range(count):
        if k % 3 == 0:
            draws.append(np.clip(rng.normal(0.0, 1.9, 8), -10.0, 10.0))
        else:
            draws.append(rng.uniform(-1.0, 1.0, 8) * (4.81 if k % 3 == 1 else 10.0))
    return draws


def test_twin_guard_holds_residual_offsets():
    # a silent partner on residual offsets anywhere within the specification's 10 mV: the guard
    # freezes within 70 words and holds the value that it saved before the silence to its end;
    # the silence starts at every place in the balance flag's block in turn
    walked = []
    for draw, residual in enumerate(offset_draws(60, 32)):
        twin = locked_twin(256, 400)
        balance = DataBalance()
        for _ in range(draw % 32):
            balance.word(BALANCED)
        saved = twin.reference
        frozen_at = None
        for word, (early, late, stray, data) in enumerate(silent_votes(residual, 1500, 100 + draw)):
            twin.word(min(early, 63), min(late, 63), stray=min(stray, 63), unbalanced=bool(balance.word(data)[0]))
            if twin.frozen and frozen_at is None:
                frozen_at = word
            if frozen_at is not None and not (twin.frozen and twin.integral == saved):
                break
        if frozen_at is None or frozen_at >= 70 or not twin.frozen or twin.integral != saved:
            walked.append((draw, frozen_at, twin.fine - (saved >> 4)))
    assert not walked, f"{len(walked)} of 63 draws not held (draw, word frozen, codes moved): {walked[:8]}"


def balance_block(counts):
    """32 data words whose data sampler k reads one on its first counts[k] of 256 samples."""
    words = []
    for w in range(32):
        word = 0
        for k in range(4):
            for j in range(8):
                if 8 * w + j < counts[k]:
                    word |= 1 << (4 * j + k)
        words.append(word)
    return words


def run_balance(folder, words, restarts=()):
    target = folder / "tb_balance.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_balance",
                    str(ROOT / "tests/rtl/tb_balance.sv"), str(ROOT / "rtl/data_balance.sv")],
                   check=True, capture_output=True, text=True)
    (folder / "words.txt").write_text("".join(f"{word} {int(k in restarts)}\n" for k, word in enumerate(words)))
    result = subprocess.run(["vvp", "-n", str(target), f"+words={folder / 'words.txt'}",
                             f"+flags={folder / 'flags.txt'}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [bool(int(v)) for v in (folder / "flags.txt").read_text().split()]


def twin_flags(words, restarts=()):
    balance = DataBalance()
    return [balance.word(word, restart=k in restarts) for k, word in enumerate(words)] + [bool(balance.unbalanced[0])]


def test_balance_flags_a_leaning_sampler(tmp_path):
    # each block's verdict, seen from the word after its last until the next block ends: a
    # quarter and three quarters of 256 samples are still balanced, one sample beyond is not,
    # on the first and the last sampler in both orders, and a block with half of every word at
    # one but samplers 0 and 1 at one and at zero throughout is not balanced either
    blocks = [((128, 128, 128, 128), False), ((64, 128, 128, 192), False), ((63, 128, 128, 192), True),
              ((192, 128, 128, 64), False), ((193, 128, 128, 64), True), ((128, 128, 128, 128), False),
              ((64, 128, 128, 193), True), ((192, 128, 128, 63), True), ((256, 0, 128, 128), True),
              ((0, 0, 0, 0), True), ((100, 150, 120, 140), False)]
    words = [word for counts, _ in blocks for word in balance_block(counts)]
    flags = twin_flags(words)
    assert flags[:33] == [False] * 33
    for number, (counts, verdict) in enumerate(blocks):
        held = flags[32 * number + 32: 32 * number + 64]
        assert set(held) == {verdict}, (number, counts)
    assert run_balance(tmp_path, words) == flags
    # random words with stretches of a silent line, RTL against twin
    rng = np.random.default_rng(32)
    words = [int(v) for v in rng.integers(0, 1 << 32, 700, dtype=np.uint64)]
    words[100:260] = [0x5A5A5A5A ^ int(v) for v in (rng.random((160, 32)) < 0.03) @ (1 << np.arange(32, dtype=np.uint64))]
    words[400:480] = [0xFFFFFFFF] * 80
    flags = twin_flags(words)
    assert run_balance(tmp_path, words) == flags
    assert any(flags) and not all(flags)


def test_balance_restart_clears_the_flag_and_begins_a_block(tmp_path):
    # a leaning block sets the flag; a restart 10 words into the next clears it at once, and the
    # block after the restart word, leaning again, ends 32 words later
    words = (balance_block((0, 128, 128, 128)) + balance_block((128,) * 4)[:11]
             + balance_block((256, 128, 128, 128)))
    flags = twin_flags(words, restarts={42})
    assert flags[32:43] == [True] * 11
    assert flags[43:75] == [False] * 32 and flags[75] is True
    assert run_balance(tmp_path, words, restarts={42}) == flags


def test_balance_twin_refuses_bad_words():
    balance = DataBalance()
    for bad in (1 << 32, -1, 1.5, "0"):
        with pytest.raises(ValueError):
            balance.word(bad)
    with pytest.raises(ValueError):
        DataBalance(2).word(np.zeros((1, 32), dtype=bool))
    with pytest.raises(ValueError):
        balance.word(np.zeros((1, 31), dtype=bool))


def test_twin_refuses_bad_votes():
    twin = CdrFilter(300)
    with pytest.raises(ValueError):
        twin.word(64, 0)
    with pytest.raises(ValueError):
        twin.word(0, 0, handover_steps=5000)
