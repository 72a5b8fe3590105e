import pytest

from benches import spice


def test_locked_corners_unchanged(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert spice.corner() == dict(name="slow", process="ss", vdd=1.71, temp=110, res="high", cap="high")


def test_crossed_corner_stays_in_range(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, values in spice.CROSSED.items():
        monkeypatch.setenv("SIGNOFF_CORNER", name)
        assert spice.corner()["process"] == values["process"]
        assert 1.71 <= values["vdd"] <= 1.89
        assert -40 <= values["temp"] <= 110


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.corner()


def test_cpu_seconds_counts_own_work_and_waited_children():
    import subprocess
    import sys

    from benches.spice import cpu_seconds

    before = cpu_seconds()
    total = sum(k * k for k in range(2_000_000))
    own = cpu_seconds()
    assert total > 0 and own > before
    subprocess.run([sys.executable, "-c", "sum(k * k for k in range(4_000_000))"], check=True)
    assert cpu_seconds() - own > 0.5 * (own - before)
