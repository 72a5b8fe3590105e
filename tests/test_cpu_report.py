import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.cpu_report import ReportError, fault_runs, main_runs, report  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_rows_summed_by_name():
    runs = main_runs(CASES / "cpu_values.csv")
    assert runs["lane_cpu"] == (2, pytest.approx(1200.5))
    assert runs["blocks_cpu"] == (1, pytest.approx(60.0))
    assert "prbs_errors" not in runs


def test_fault_logs_summed():
    faults = fault_runs(CASES / "cpu_faults")
    assert faults["trim"] == (2, pytest.approx(50.0))
    assert faults["votes"] == (1, pytest.approx(7.5))


def test_total_adds_runs_and_faults(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "cpu_values.csv").read_text())
    (tmp_path / "faults").symlink_to(CASES / "cpu_faults")
    text = report(tmp_path)
    assert "cpu_s_signoff = 1320" in text
    assert "cpu_min_signoff = 22.0" in text


@pytest.mark.parametrize("name", ["cpu_values_garbled.csv", "cpu_values_none.csv", "missing.csv"])
def test_bad_table_fails(name):
    with pytest.raises(ReportError):
        main_runs(CASES / name)


def test_fault_log_without_cpu_fails():
    with pytest.raises(ReportError):
        fault_runs(CASES / "cpu_faults_silent")
