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
