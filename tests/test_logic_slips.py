import pytest

from benches import logic_slips

CASES = logic_slips.ROOT / "tests/cases"


def test_misses_and_stopped_tests_read_from_the_bench():
    misses, stopped = logic_slips.parse_bench((CASES / "logic_slip_run.log").read_text())
    assert misses == ["handover_down"] and stopped == 1


def test_clean_run_catches_nothing():
    text = "# a: pass, x\n# b: pass, y\ncases = 2\nfailures = 0\n"
    assert logic_slips.parse_bench(text) == ([], 0)


def test_bench_output_refused_when_garbled_short_or_empty():
    with pytest.raises(logic_slips.SlipError):
        logic_slips.parse_bench((CASES / "logic_slip_run_garbled.log").read_text())
    with pytest.raises(logic_slips.SlipError):
        logic_slips.parse_bench("# a: MISS, x\ncases = 2\nfailures = 1\n")
    with pytest.raises(logic_slips.SlipError):
        logic_slips.parse_bench("# a: MISS, x\n# b: MISS, y\ncases = 2\nfailures = 1\n")
    with pytest.raises(logic_slips.SlipError):
        logic_slips.parse_bench("")


def test_every_slip_says_it_is_deliberate_and_applies(tmp_path):
    patches = sorted(logic_slips.SLIPS.glob("*.patch"))
    assert len(patches) == 6
    for patch in patches:
        assert patch.read_text().startswith("deliberate test bug: ")
        logic_slips.copy_tree(tmp_path / patch.stem)
        applied = logic_slips.subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)],
                                             cwd=tmp_path / patch.stem, capture_output=True)
        assert applied.returncode == 0, patch.name
