import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure_pull, pull  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"
PERIOD = 2e-9
UI = 500e-12
START, STOP = 100e-9, 2300e-9


def edges(count=1300, first=0.5e-9, lag=None, period=PERIOD):
    """Rising edges at a steady period, each delayed by lag(t) seconds, the first period 4 % long."""
    times = first + np.arange(count) * period
    times[1:] += 0.04 * period
    return times + (lag(times) if lag else 0.0)


def beat(amplitude, beat_period=2e-6):
    return lambda t: amplitude * np.sin(2 * np.pi * t / beat_period)


# sampled waveforms

def wave_of(edge_times, stop=40e-9, step=3e-12):
    """A differential phase that rises through zero at each given edge."""
    time = np.arange(0, stop, step)
    index = np.clip(np.searchsorted(edge_times, time), 1, len(edge_times) - 1)
    previous, following = edge_times[index - 1], edge_times[index]
    fraction = np.clip((time - previous) / (following - previous), 0, 1)
    return {"time": time, "slave": np.sin(2 * np.pi * fraction), "master": np.zeros_like(time)}


def test_edges_from_a_wave():
    times = edges(count=15)
    found = measure_pull.ring_edges(wave_of(times), "slave")
    # the wave starts at zero, so the first edge is not a crossing
    assert found[:11] == pytest.approx(times[1:12], abs=0.05e-12)


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        measure_pull.ring_edges(wave_of(edges(count=15)), "ps0")


# wander

def test_wander_known_answer():
    # 10 ps of beat each way is 20 ps peak to peak, 0.04 ui
    assert measure_pull.wander(edges(lag=beat(10e-12)), edges(), START, STOP, UI) == pytest.approx(0.04, rel=0.01)


def test_difference_is_positive_where_the_pulled_ring_lags():
    difference = measure_pull.phase_difference(edges(lag=lambda t: 3e-12 + 0 * t), edges(), START, STOP)
    assert difference == pytest.approx(3e-12)
    difference = measure_pull.phase_difference(edges(lag=lambda t: -3e-12 + 0 * t), edges(), START, STOP)
    assert difference == pytest.approx(-3e-12)


def test_constant_offset_is_no_wander():
    assert measure_pull.wander(edges(lag=lambda t: 40e-12 + 0 * t), edges(), START, STOP, UI) < 1e-9


def test_pure_frequency_offset_is_no_wander():
    # 50 ppm slower: the phase falls behind by 50e-6 of the elapsed time
    slower = edges(period=PERIOD * (1 + 50e-6))
    base = edges()
    assert measure_pull.wander(slower, base, START, STOP, UI) == pytest.approx(50e-6 * (STOP - START) / UI, rel=0.01)
    assert measure_pull.detrended_wander(slower, base, START, STOP, UI, BEAT_HZ) < 1e-6
    assert measure_pull.detrended_wander(slower, base, START, STOP, UI, 0.0) < 1e-6
    assert measure_pull.shift_ppm(slower, base, START, STOP, BEAT_HZ) == pytest.approx(-50, rel=1e-3)
    assert measure_pull.shift_ppm(base, slower, START, STOP, BEAT_HZ) == pytest.approx(50, rel=1e-3)


# a 14 ppm shift under a beat of 10 ps each way, 1.1 beats in the window
BEAT_HZ = 0.5e6


def pulled_by(amplitude, shift_ppm=-14.0):
    return edges(lag=beat(amplitude, 1 / BEAT_HZ), period=PERIOD / (1 + shift_ppm * 1e-6))


def test_detrended_reads_the_beat_and_the_shift():
    pulled = pulled_by(10e-12)
    assert measure_pull.detrended_wander(pulled, edges(), START, STOP, UI, BEAT_HZ) == pytest.approx(0.04, rel=0.02)
    assert measure_pull.shift_ppm(pulled, edges(), START, STOP, BEAT_HZ) == pytest.approx(-14, rel=0.01)
    faster = pulled_by(10e-12, shift_ppm=14.0)
    assert measure_pull.shift_ppm(faster, edges(), START, STOP, BEAT_HZ) == pytest.approx(14, rel=0.01)


def test_twice_the_beat_reads_twice():
    once = measure_pull.detrended_wander(pulled_by(10e-12), edges(), START, STOP, UI, BEAT_HZ)
    twice = measure_pull.detrended_wander(pulled_by(20e-12), edges(), START, STOP, UI, BEAT_HZ)
    assert twice == pytest.approx(2 * once, rel=0.01)


def test_beat_read_two_percent_off_still_reads_the_amplitude():
    for beat_hz in (0.98 * BEAT_HZ, 1.02 * BEAT_HZ):
        wander = measure_pull.detrended_wander(pulled_by(10e-12), edges(), START, STOP, UI, beat_hz)
        assert wander == pytest.approx(0.04, rel=0.05)


def test_short_beat_in_a_short_window():
    # the 2.5 % case: 12.5 mhz, 1.05 beats, 42 edges
    stop = START + 1.05 / 12.5e6
    pulled = edges(lag=beat(10e-12, 1 / 12.5e6), period=PERIOD / (1 + 30e-6))
    assert measure_pull.detrended_wander(pulled, edges(), START, stop, UI, 12.5e6) == pytest.approx(0.04, rel=0.02)
    assert measure_pull.shift_ppm(pulled, edges(), START, stop, 12.5e6) == pytest.approx(30, rel=0.01)


def test_bad_beat_fails():
    for beat_hz in (-BEAT_HZ, float("nan")):
        with pytest.raises(MeasureError):
            measure_pull.detrended_wander(pulled_by(10e-12), edges(), START, STOP, UI, beat_hz)
    with pytest.raises(MeasureError):
        measure_pull.shift_ppm(pulled_by(10e-12), edges(), START, STOP, float("inf"))


def test_too_few_edges_for_the_fit_fails():
    with pytest.raises(MeasureError):
        measure_pull.detrended_wander(pulled_by(10e-12), edges(), START, START + 14e-9, UI, 40e6)


def test_lost_cycle_shows_as_a_period():
    # the pulled ring falls a whole period behind over 400 ns
    pulled = edges(lag=lambda t: PERIOD * np.clip((t - 1e-6) / 400e-9, 0, 1))
    assert measure_pull.wander(pulled, edges(), START, STOP, UI) == pytest.approx(PERIOD / UI, rel=1e-6)


def test_runt_in_the_window_fails():
    pulled = np.sort(np.append(edges(), 400e-9 + 0.3e-9))
    with pytest.raises(MeasureError):
        measure_pull.wander(pulled, edges(), START, STOP, UI)


def test_pulled_run_ending_early_fails():
    with pytest.raises(MeasureError):
        measure_pull.wander(edges(count=900), edges(), START, STOP, UI)


def test_reference_not_covering_the_window_fails():
    with pytest.raises(MeasureError):
        measure_pull.wander(edges(), edges(count=900), START, STOP, UI)


def test_bad_window_and_edges_fail():
    with pytest.raises(MeasureError):
        measure_pull.wander(edges(), edges(), STOP, START, UI)
    with pytest.raises(MeasureError):
        measure_pull.wander(edges()[::-1], edges(), START, STOP, UI)
    with pytest.raises(MeasureError):
        measure_pull.wander(edges(), edges(), START, STOP, 0)
    broken = edges()
    broken[700] = np.nan
    with pytest.raises(MeasureError):
        measure_pull.wander(broken, edges(), START, STOP, UI)


def test_frequency_known_answer_and_empty_window():
    assert measure_pull.frequency(edges(), START, STOP) == pytest.approx(1 / PERIOD, rel=1e-9)
    with pytest.raises(MeasureError):
        measure_pull.frequency(edges(), 3e-6, 4e-6)


# worst

def test_worst_in_both_orders():
    assert measure_pull.worst({"0p1": 0.03, "2p5": 0.01}) == ("0p1", 0.03)
    assert measure_pull.worst({"0p1": 0.01, "2p5": 0.03}) == ("2p5", 0.03)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        measure_pull.worst({})
    with pytest.raises(MeasureError):
        measure_pull.worst({"1": float("nan"), "2p5": 0.01})


# current search

def test_current_for_a_power_law():
    law = lambda current: 500e6 * (current / 51e-6) ** 0.8  # noqa: E731
    tried = [49e-6, 53e-6, 60e-6]
    found = measure_pull.current_for(497e6, tried, [law(c) for c in tried])
    assert law(found) == pytest.approx(497e6, rel=1e-9)


def test_current_for_falling_or_flat_fails():
    with pytest.raises(MeasureError):
        measure_pull.current_for(500e6, [50e-6, 52e-6], [510e6, 500e6])
    with pytest.raises(MeasureError):
        measure_pull.current_for(500e6, [50e-6, 52e-6], [500e6, 500e6])
    with pytest.raises(MeasureError):
        measure_pull.current_for(500e6, [50e-6], [500e6])


# bench inputs

def test_ideal_supply_replaces_the_package():
    text = pull.ideal_supply(pull.DECK.read_text())
    assert "lbond_vdd" not in text and "rgrid_slave" not in text and "cdecouple" not in text
    assert "vsupply_slave vdd_s 0 {vdd}" in text and "isink_slave" in text


def test_ideal_supply_without_the_section_fails():
    with pytest.raises(MeasureError):
        pull.ideal_supply(pull.DECK.read_text().replace(pull.PACKAGE_START, "* supply"))


def test_deck_states_the_package_once():
    text = pull.DECK.read_text()
    for line in ("lbond_vdd package_vdd bond_vdd 1n", "lbond_vss 0 bond_vss 1n", "rbond_vdd bond_vdd chip_vdd 0.1",
                 "cdecouple chip_vdd chip_vss 100p", "rgrid_slave chip_vdd vdd_s 1", "rgrid_vss chip_vss vss 0.5"):
        assert text.count(line) == 1


def test_wave_without_the_slave_fails():
    with pytest.raises(MeasureError):
        pull.read(CASES / "pull_wave_no_slave.txt")


def test_garbled_wave_fails():
    with pytest.raises(MeasureError):
        pull.read(CASES / "pull_wave_garbled.txt")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        pull.read(tmp_path / "none.txt")


def test_netlist_prefers_the_extracted_pair(tmp_path, monkeypatch):
    monkeypatch.delenv("PULL_NETLIST", raising=False)
    monkeypatch.setattr(pull, "EXTRACTED", tmp_path / "ring_pair.spice")
    assert pull.netlist() == (pull.SCHEMATIC, "schematic")
    (tmp_path / "ring_pair.spice").write_text(".subckt ring_pair\n.ends\n")
    assert pull.netlist() == (tmp_path / "ring_pair.spice", "extracted")


def test_missing_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PULL_NETLIST", raising=False)
    monkeypatch.setattr(pull, "EXTRACTED", tmp_path / "none.spice")
    monkeypatch.setattr(pull, "SCHEMATIC", tmp_path / "ring_pair.spice")
    with pytest.raises(MeasureError):
        pull.netlist()


def test_exponent_of_a_power_law():
    law = lambda current: 500e6 * (current / 51e-6) ** 0.8  # noqa: E731
    tried = [49e-6, 53e-6, 120e-6]
    assert measure_pull.exponent(tried, [law(c) for c in tried], 500e6) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(MeasureError):
        measure_pull.exponent([50e-6, float("nan")], [490e6, 500e6], 500e6)


def test_netlist_chosen_by_name(tmp_path, monkeypatch):
    extracted = tmp_path / "ring_pair.spice"
    monkeypatch.setattr(pull, "EXTRACTED", extracted)
    monkeypatch.setenv("PULL_NETLIST", "extracted")
    with pytest.raises(MeasureError):
        pull.netlist()
    extracted.write_text(".subckt ring_pair\n.ends\n")
    assert pull.netlist() == (extracted, "extracted")
    monkeypatch.setenv("PULL_NETLIST", "schematic")
    assert pull.netlist() == (pull.SCHEMATIC, "schematic")
    monkeypatch.setenv("PULL_NETLIST", "nokit")
    with pytest.raises(MeasureError):
        pull.netlist()


def test_windows_hold_their_beats():
    assert pull.window(0.1) == pytest.approx(2.1e-6)
    assert pull.window(2.5) == pytest.approx(84e-9)


def test_search_reaches_a_ring_twelve_times_larger(monkeypatch):
    law = lambda current: 500e6 * (current / 615e-6) ** 0.8  # noqa: E731
    tried = []
    monkeypatch.setattr(pull, "alone", lambda folder, name, ring, current, slave_a: tried.append(current) or law(current))
    current, hz, exponent = pull.search(None)
    assert hz == pytest.approx(500e6, rel=pull.SLAVE_TOLERANCE)
    assert exponent == pytest.approx(0.8, rel=1e-6)
    assert max(b / a for a, b in zip(tried, tried[1:])) <= pull.LARGEST_JUMP * (1 + 1e-9)


def test_search_keeps_a_first_current_that_lands(monkeypatch):
    law = lambda current: 500e6 * (current / pull.FIRST_CURRENT) ** 0.8  # noqa: E731
    monkeypatch.setattr(pull, "alone", lambda folder, name, ring, current, slave_a: law(current))
    assert pull.search(None)[0] == pull.FIRST_CURRENT


def test_search_without_a_ring_that_reaches_fails(monkeypatch):
    monkeypatch.setattr(pull, "alone", lambda folder, name, ring, current, slave_a: 300e6 * (current / 1e-3) ** 0.05)
    with pytest.raises(MeasureError):
        pull.search(None)


def deck_for(monkeypatch, tmp_path, path, kind):
    written = {}
    monkeypatch.setattr(pull, "netlist", lambda: (path, kind))
    monkeypatch.setattr(pull.spice, "run", lambda text, folder, name, extra=None: written.setdefault("deck", text))
    pull.simulate(tmp_path, "deck", 1e-3, 1e-3, True, True, 10e-9)
    return written["deck"]


def test_the_schematic_pair_carries_its_wire_estimates(monkeypatch, tmp_path):
    deck = deck_for(monkeypatch, tmp_path, pull.SCHEMATIC, "schematic")
    assert "wire estimates inside the schematic ring pair" in deck
    assert "$PAIR_WIRING" not in deck


def test_the_extracted_pair_carries_no_second_wiring(monkeypatch, tmp_path):
    extracted = tmp_path / "ring_pair.spice"
    extracted.write_text(".subckt ring_pair ictl_m vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 a vss 1f\n.ends\n")
    deck = deck_for(monkeypatch, tmp_path, extracted, "extracted")
    assert "wire estimates" not in deck
    assert "wiring of the extracted pair is in the cell" in deck
