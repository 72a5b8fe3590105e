import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure_ring, ring_noise  # noqa: E402
from benches.measure import MeasureError, read_wrdata  # noqa: E402

CASES = ROOT / "tests/cases"
PERIOD = 2e-9
WORD = 16e-9


def white_frequency_edges(sigma, count=20000, seed=3):
    """Edges whose periods are independent: the phase walks, and over n periods by sigma sqrt(n)."""
    periods = PERIOD + np.random.default_rng(seed).normal(0.0, sigma, count)
    return 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def white_phase_edges(sigma, count=20000, seed=3):
    """Edges on an ideal grid, each moved on its own: no walk beyond one edge's spread."""
    grid = 1e-9 + PERIOD * np.arange(count + 1)
    return grid + np.random.default_rng(seed).normal(0.0, sigma, count + 1)


# jitter and walk
def test_white_frequency_noise_known_answer():
    period, walk = measure_ring.jitter(white_frequency_edges(1e-12), 0, WORD)
    assert period == pytest.approx(1e-12, rel=0.03)
    assert walk == pytest.approx(1e-12 * np.sqrt(8), rel=0.06)


def test_doubled_noise_doubles_both_figures():
    single = measure_ring.jitter(white_frequency_edges(1e-12), 0, WORD)
    double = measure_ring.jitter(white_frequency_edges(2e-12), 0, WORD)
    assert double[0] / single[0] == pytest.approx(2.0, rel=1e-6)
    assert double[1] / single[1] == pytest.approx(2.0, rel=1e-6)


def test_phase_noise_does_not_walk():
    period, walk = measure_ring.jitter(white_phase_edges(1e-12), 0, WORD)
    assert period == pytest.approx(np.sqrt(2) * 1e-12, rel=0.03)
    assert walk == pytest.approx(np.sqrt(2) * 1e-12, rel=0.06)


def test_walk_grows_with_the_span():
    edges = white_frequency_edges(1e-12)
    _, word = measure_ring.jitter(edges, 0, WORD)
    _, half = measure_ring.jitter(edges, 0, WORD / 2)
    assert word / half == pytest.approx(np.sqrt(2), rel=0.08)


def test_frequency_offset_and_skipped_start_are_left_out():
    edges = white_frequency_edges(1e-12) * (1 + 300e-6)
    start = 1e-9 + 0.9 * PERIOD * np.arange(20)
    joined = np.concatenate([start, edges + start[-1] + PERIOD])
    period, walk = measure_ring.jitter(joined, 20, WORD)
    assert period == pytest.approx(1e-12 * (1 + 300e-6), rel=0.03)
    assert walk == pytest.approx(1e-12 * np.sqrt(8), rel=0.06)


@pytest.mark.parametrize("edges", [
    np.array([1e-9, 3e-9]),
    white_frequency_edges(1e-12, count=200),
    np.concatenate([white_frequency_edges(1e-12)[:100], [np.nan]]),
    white_frequency_edges(1e-12)[::-1],
    np.delete(white_frequency_edges(1e-12), 500),
    white_frequency_edges(1e-12).reshape(-1, 1),
])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        measure_ring.jitter(edges, 0, WORD)


def test_negative_skip_or_span_fails():
    edges = white_frequency_edges(1e-12)
    with pytest.raises(MeasureError):
        measure_ring.jitter(edges, -1, WORD)
    with pytest.raises(MeasureError):
        measure_ring.jitter(edges, 0, 0.0)


# spectrum and its fit
def test_fit_recovers_white_and_pole_terms():
    frequency = np.geomspace(1e5, 2e10, 60)
    power = 4e-23 + 3e-21 / (1 + (frequency / ring_noise.POLES_HZ[0]) ** 2)
    white, amplitudes, worst = ring_noise.fit(frequency, np.sqrt(power), 1e6, 1e10)
    assert white == pytest.approx(4e-23, rel=1e-3)
    assert amplitudes[0] == pytest.approx(3e-21, rel=1e-3)
    assert worst < 1e-3


def test_fit_recovers_a_rise_above_the_poles():
    frequency = np.geomspace(1e5, 2e10, 60)
    corner = ring_noise.RISES_HZ[0]
    power = 4e-23 + 6e-23 * (frequency / corner) ** 2 / (1 + (frequency / corner) ** 2)
    white, amplitudes, worst = ring_noise.fit(frequency, np.sqrt(power), 1e6, 1e10)
    assert white == pytest.approx(4e-23, rel=1e-3)
    assert amplitudes[len(ring_noise.POLES_HZ)] == pytest.approx(6e-23, rel=1e-3)
    assert worst < 1e-3


def test_rise_is_a_high_pass_and_pole_a_low_pass():
    lines = ring_noise.source_lines("t", "node", 0.0, [1e-22] + [0.0] * (len(ring_noise.POLES_HZ) - 1) + [1e-22])
    low = [line for line in lines if line.split()[0] in ("rt_pole0", "ct_pole0")]
    high = [line for line in lines if line.split()[0].endswith(f"t_pole{len(ring_noise.POLES_HZ)}")]
    assert low[0].split()[1:3] == ["t_pole0_raw", "t_pole0_shaped"] and low[1].split()[2] == "0"
    rise = f"t_pole{len(ring_noise.POLES_HZ)}"
    capacitor = [line for line in high if line.startswith("c")][0].split()
    resistor = [line for line in high if line.startswith("r")][0].split()
    assert capacitor[1:3] == [f"{rise}_raw", f"{rise}_shaped"] and resistor[1:3] == [f"{rise}_shaped", "0"]


def test_fit_reports_a_shape_it_cannot_follow():
    frequency = np.geomspace(1e5, 2e10, 60)
    rising = 1e-12 * (frequency / 1e6) ** 2
    _, _, worst = ring_noise.fit(frequency, rising, 1e6, 1e10)
    assert worst > ring_noise.FIT_TOLERANCE


def test_garbled_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(CASES / "ring_noise_garbled.txt", "onoise_spectrum")
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(tmp_path / "missing.txt", "onoise_spectrum")
    short = tmp_path / "short.txt"
    short.write_text(" frequency onoise_spectrum\n 1e5 1e-11\n 2e5 1e-11\n")
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(short, "onoise_spectrum")
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(CASES / "ring_noise_garbled.txt", "inoise_spectrum")


# sources in ngspice
SOURCE_DECK = """seeded noise current into one ohm
{lines}
rload node 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setseed 5
tran 20p 401.01n 0 20p
wrdata {wave} v(node)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_white_source_has_the_fitted_density(tmp_path):
    density = 2e-11
    lines = ring_noise.source_lines("test", "node", density**2, [])
    (tmp_path / "source.sp").write_text(SOURCE_DECK.format(lines="\n".join(lines), wave="source.txt"))
    subprocess.run(["ngspice", "-b", "source.sp"], cwd=tmp_path, check=True, capture_output=True)
    wave = read_wrdata(tmp_path / "source.txt", ["v(node)"])
    late = wave["time"] > 2 * ring_noise.START
    held = np.std(wave["v(node)"][late])
    expected = ring_noise.AMPLITUDE * density / np.sqrt(2 * ring_noise.STEP)
    assert held == pytest.approx(expected, rel=0.05)


# replica stage and the nets the sources reach
def test_bias_replica_is_the_schematic_branch_under_its_own_name():
    schematic = ring_noise.SCHEMATIC.read_text()
    replica = ring_noise.replicas(schematic)
    assert ".subckt ring_bias_replica ictl en_b vbn vdd vss" in replica.splitlines()
    assert replica.count(".subckt ") == 2
    branch = schematic.split(".subckt ring_bias ", 1)[1].split(".ends ring_bias", 1)[0]
    assert [line for line in branch.splitlines() if line.startswith("x")] == [
        line for line in replica.split(".subckt ring_bias_replica", 1)[1].splitlines() if line.startswith("x")]


def test_supply_power_is_the_mean_over_the_window():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    wave = {"time": time, "i(vdd)": current}
    assert ring_noise.supply_power(wave, 5e-9, 10e-9, 1.8) == pytest.approx(5.4e-3)
    assert ring_noise.supply_power(wave, 0.0, 4.9e-9, 1.8) == pytest.approx(1.8e-3)
    with pytest.raises(MeasureError):
        ring_noise.supply_power(wave, 11e-9, 12e-9, 1.8)



def test_replica_is_the_schematic_stage_under_its_own_name():
    schematic = ring_noise.SCHEMATIC.read_text()
    replica = ring_noise.replica_stage(schematic).splitlines()
    assert replica[0] == ".subckt ring_stage_replica in_p in_n out_p out_n ictl vbn vdd vss"
    assert replica[-1] == ".ends ring_stage_replica"
    stage = schematic.split(".subckt ring_stage ", 1)[1].split(".ends ring_stage", 1)[0]
    devices = [line for line in stage.splitlines() if line.startswith("x")]
    assert len(devices) == 10
    assert [line for line in replica if line.startswith("x")] == devices
    assert not any(line.split()[-1] in ("ring_stage", "ring") for line in replica if line.startswith("x"))


@pytest.mark.parametrize("garbled", [
    ".subckt ring in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring\n",
    ".subckt ring_stage in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt ring_stage in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.subckt ring b\n.ends ring\n",
    ".subckt ring_stage in a\n* no devices\n.ends ring_stage\n",
    ".subckt ring_stage in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring\n",
    ".subckt ring_stage a\nx1 a b c d m w=1\n.ends\n.subckt ring_stage a\nx1 a b c d m w=1\n.ends\n",
])
def test_a_schematic_without_one_whole_stage_fails(garbled):
    with pytest.raises(MeasureError):
        ring_noise.replica_stage(garbled)


SCHEMATIC_CELLS = ".subckt ring_stage in a\nx1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring_stage\n"
EXTRACTED_NETS = ["xslave_vbn"] + [f"xslave_xstage{k}_rail_{rail}" for k in range(4) for rail in "pn"]


def extracted_cells(nets=EXTRACTED_NETS):
    devices = "\n".join(f"X{k} {net} ps0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" for k, net in enumerate(nets))
    return f".subckt ring_pair ictl_s ps0 vss\n{devices}\n.ends\n"


def flat_spectra():
    frequency = np.geomspace(1e5, 2e10, 60)
    density = np.sqrt(4e-23 + 3e-21 / (1 + (frequency / ring_noise.POLES_HZ[0]) ** 2))
    return {key: (frequency, density) for key in ("control", "pull_up", "pull_down", "bias")}


def test_stage_sources_reach_the_slave_rails_by_their_schematic_path():
    lines, _ = ring_noise.sources(flat_spectra(), SCHEMATIC_CELLS)
    nodes = {line.split()[1] for line in lines if line.startswith("g")}
    expected = {"ictl", "xpair.xslave.vbn"} | {f"xpair.xslave.xstage{k}.rail_{rail}" for k in range(4) for rail in "pn"}
    assert nodes == expected


def test_stage_sources_reach_the_slave_rails_of_the_extracted_pair_by_their_flat_names():
    lines, _ = ring_noise.sources(flat_spectra(), extracted_cells())
    nodes = {line.split()[1] for line in lines if line.startswith("g")}
    assert nodes == {"ictl"} | {f"xpair.{net}" for net in EXTRACTED_NETS}


@pytest.mark.parametrize("cells", [
    extracted_cells(EXTRACTED_NETS[1:]),
    extracted_cells([net.replace("xslave", "xmaster") for net in EXTRACTED_NETS]),
    extracted_cells([net + "_x" for net in EXTRACTED_NETS]),
    "",
])
def test_an_extracted_pair_without_a_slave_net_fails(cells):
    with pytest.raises(MeasureError):
        ring_noise.sources(flat_spectra(), cells)
