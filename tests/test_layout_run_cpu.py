import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("run_cpu", ROOT / "layout/run_cpu.py")
run_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_cpu)


def test_total_analysis_time_not_the_transient_one():
    assert run_cpu.analysis_seconds((CASES / "rusage_trantime.log").read_text()) == pytest.approx(4.39192)


@pytest.mark.parametrize("text", [
    (CASES / "rusage_garbled.log").read_text(),
    "Total analysis time (seconds) = \n",
    "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.5\n",
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        run_cpu.analysis_seconds(text)


def test_command(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "rusage_trantime.log").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "layout/run_cpu.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, check=True)
    assert result.stdout.strip() == "cpu_s = 4.39"
    missing = subprocess.run([sys.executable, str(ROOT / "layout/run_cpu.py"), str(tmp_path / "none.log")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
