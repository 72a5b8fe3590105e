import json
import sys

import pytest

from benches import logic
from model import cdr
from model.cdr_filter import CdrFilter
from model.data_balance import DataBalance, decisions

CASES = logic.ROOT / "tests/cases"


def test_unknown_count_read_from_the_reset_test():
    assert logic.parse_unknowns(0, (CASES / "tb_reset.log").read_text()) == 3
    assert logic.parse_unknowns(0, "reset_unknown_outputs = 0\n") == 0


def test_unknown_count_refuses_garbled_failed_or_missing():
    with pytest.raises(logic.BenchError):
        logic.parse_unknowns(0, (CASES / "tb_reset_garbled.log").read_text())
    with pytest.raises(logic.BenchError):
        logic.parse_unknowns(1, (CASES / "tb_reset.log").read_text())
    with pytest.raises(logic.BenchError):
        logic.parse_unknowns(0, "")


def test_results_read_with_failed_tests(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps([dict(name="a", ok=True, detail=""), dict(name="b", ok=False, detail="x")]))
    cases, failed = logic.read_results(path, 3, 1)
    assert [case["name"] for case in cases] == ["a", "b"] and failed == 1


def test_results_refused_when_missing_garbled_or_empty(tmp_path):
    path = tmp_path / "results.json"
    with pytest.raises(logic.BenchError):
        logic.read_results(path, 1, 0)
    path.write_text('[{"name": "a", "ok": true, "detail": ""}, {"name": "b", "ok"')
    with pytest.raises(logic.BenchError):
        logic.read_results(path, 1, 0)
    path.write_text("[]")
    with pytest.raises(logic.BenchError):
        logic.read_results(path, 1, 0)
    path.write_text(json.dumps([dict(name="a", ok=True, detail="")]))
    with pytest.raises(logic.BenchError):
        logic.read_results(path, 0, 0)


sys.path.insert(0, str(logic.HERE))
import logic_cases  # noqa: E402


def hz_for(count, window=logic_cases.HANDOVER_WINDOW):
    """Master frequency whose window count is exactly `count`."""
    return count * 8 / (window * logic_cases.REF_PS * 1e-12)


def move(before, after, steps, fine=380, low=31950, high=32270, **extra):
    return dict(before=(before, 300.0), after=(after, 300.0), steps=steps, fine=fine, low_hz=hz_for(low),
                high_hz=hz_for(high), ramped=0, ramped_late=0, rate=0.0, **extra)


def test_handover_law_known_answer():
    # at fine 256 the scale is 2^20, so the shift is 16 * 2^20 / gain * (high - low) / divisor
    up, _, _ = logic_cases.handover_law(True, hz_for(31950), hz_for(32270), 256, 256)
    down, _, _ = logic_cases.handover_law(False, hz_for(31950), hz_for(32270), 256, 256)
    assert up == pytest.approx(-16 * 4096 * 320 / 32270)
    assert down == pytest.approx(16 * 4096 * 320 / 31950)


def test_handover_law_spread_covers_one_count():
    ideal, least, most = logic_cases.handover_law(True, hz_for(31950), hz_for(32270), 256, 256)
    assert least < ideal < most
    # both counts a count apart in opposite directions, the divisor moving with the higher
    assert most - least == pytest.approx(16 * 4096 * (4 / 32270 - 640 / 32270 ** 2), rel=1e-3)


def test_shift_at_the_law_passes_and_slips_fail():
    gain = 236
    scale = (1 << 20) + gain * (380 - 256)
    right = -int(16 * scale * 320 / (gain * 32270))
    lower_count = -int(16 * scale * 320 / (gain * 31950))
    assert logic_cases.judge_shift(move(136, 137, right), gain)[0]
    assert not logic_cases.judge_shift(move(136, 137, -right), gain)[0]
    assert not logic_cases.judge_shift(move(136, 137, lower_count), gain)[0]
    down = int(16 * scale * 320 / (gain * 31950))
    assert logic_cases.judge_shift(move(137, 136, down), gain)[0]
    assert not logic_cases.judge_shift(move(137, 136, -down), gain)[0]


def test_shift_refused_when_incomplete_or_counted_while_moving():
    gain = 236
    assert not logic_cases.judge_shift(None, gain)[0]
    incomplete = move(136, 137, -722)
    del incomplete["high_hz"]
    assert not logic_cases.judge_shift(incomplete, gain)[0]
    assert not logic_cases.judge_shift(move(136, 137, -722, fine=None), gain)[0]
    late = move(136, 137, -722)
    late["ramped_late"] = 5
    assert not logic_cases.judge_shift(late, gain)[0]
    assert not logic_cases.judge_shift(move(136, 138, -722), gain)[0]


def fll_run(code, mean, windows=10, hz=None):
    """Window counts alternating about a mean, with the frequency whose count is exactly 389.6."""
    hz = hz_for(389.6, logic_cases.FLL_WINDOW) if hz is None else hz
    counts = [int(mean), int(mean) + 1] * (windows // 2)
    return dict(code=code, counts=counts, hz=hz)


def test_fll_counts_against_the_window():
    good = [("typical", [fll_run(136, 389.5)])]
    assert logic_cases.judge_counts(good)[0]
    # a window of 401 reference cycles counts 401/400 as many edges
    long = [("typical", [fll_run(136, 389.6 * 401 / 400 - 0.5)])]
    assert not logic_cases.judge_counts(long)[0]


def test_fll_counts_worst_run_in_either_order():
    good, bad = fll_run(136, 389.5), fll_run(137, 388.5)
    assert not logic_cases.judge_counts([("typical", [good, bad])])[0]
    assert not logic_cases.judge_counts([("typical", [bad, good])])[0]
    assert not logic_cases.judge_counts([("slow", [good]), ("fast", [bad])])[0]
    assert not logic_cases.judge_counts([("fast", [bad]), ("slow", [good])])[0]


def test_fll_counts_refused_without_a_long_run():
    assert not logic_cases.judge_counts([])[0]
    assert not logic_cases.judge_counts([("typical", [])])[0]
    assert not logic_cases.judge_counts([("typical", [fll_run(136, 389.5, windows=6)])])[0]


def test_steady_line_holds_the_loop_with_balanced_samplers():
    # every word votes once early and once late with no stray, and no block leans, as data at the
    # locked phase; the idle line leans and votes one way
    for line, steady in ((logic_cases.STEADY_LINE, True), (logic_cases.IDLE_LINE, False)):
        data, edges = (decisions(word)[None] for word in line)
        early, late, stray = cdr.votes(data, edges, data[:, -1], edges[:, -1])
        balance, twin = DataBalance(), CdrFilter(300, lock_count=2)
        flags = [balance.word(line[0]) for _ in range(200)]
        for flag in flags:
            twin.word(int(early[0]), int(late[0]), stray=int(stray[0]), unbalanced=flag)
        if steady:
            assert (early[0], late[0], stray[0]) == (1, 1, 0)
            assert not any(flags) and not twin.frozen and twin.fine == 300
        else:
            assert early[0] != late[0] and all(flags[32:]) and twin.frozen
