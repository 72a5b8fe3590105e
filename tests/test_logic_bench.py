import json

import pytest

from benches import logic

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
