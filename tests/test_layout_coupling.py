import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/ring_pair_coupling.spice"

spec = importlib.util.spec_from_file_location("coupling", ROOT / "layout/coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

# the case's worst pair: 6 aF between the master's vbn (14.006 fF in all) and ictl_s (60.006 fF)
WORST_PPM = 6e-18 / 14.006e-15 * 1e6


def rewritten(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "case.spice"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def capacitor_lines_reversed(lines):
    head = [line for line in lines if not line.startswith("Cw") and not line.startswith(".ends")]
    capacitors = [line for line in lines if line.startswith("Cw")]
    return head + capacitors[::-1] + [".ends ring_pair"]


def test_known_case():
    figures, pair = coupling.summary(CASE)[:2]
    assert figures["coupling_ppm"] == pytest.approx(WORST_PPM, rel=1e-6)
    assert set(pair[:2]) == {"xmaster_xstage1_vbn", "ictl_s"}
    assert figures["ictl_m_ff"] == pytest.approx(100.003, rel=1e-6)
    assert figures["ictl_s_ff"] == pytest.approx(60.006, rel=1e-6)
    assert figures["phase_m_min_ff"] == pytest.approx(20.0)
    assert figures["phase_s_max_ff"] == pytest.approx(30.003, rel=1e-6)


def test_each_phase_and_the_spread(tmp_path):
    # pm3 at 25 fF against 20 fF on the other master phases, ps6 at 28 fF against 30 fF
    def unequal(lines):
        return [line.replace("Cw10 pm3 vss 2e-14", "Cw10 pm3 vss 2.5e-14").replace("Cw21 ps6 vss 3e-14", "Cw21 ps6 vss 2.8e-14")
                for line in lines]

    figures = coupling.summary(rewritten(tmp_path, unequal))[0]
    assert figures["pm3_ff"] == pytest.approx(25.0)
    assert figures["pm2_ff"] == pytest.approx(20.0)
    assert figures["phase_m_spread_ff"] == pytest.approx(5.0)
    assert figures["ps6_ff"] == pytest.approx(28.0)
    assert figures["ps3_ff"] == pytest.approx(30.003, rel=1e-6)
    assert figures["phase_s_spread_ff"] == pytest.approx(2.003, rel=1e-4)


def test_order_of_lines_and_nodes(tmp_path):
    reversed_path = rewritten(tmp_path, capacitor_lines_reversed)
    assert coupling.summary(reversed_path)[0]["coupling_ppm"] == pytest.approx(WORST_PPM, rel=1e-6)

    def swap_nodes(lines):
        return [line.replace("Cw6 xmaster_xstage1_vbn ictl_s", "Cw6 ictl_s xmaster_xstage1_vbn") for line in lines]

    assert coupling.summary(rewritten(tmp_path, swap_nodes))[0]["coupling_ppm"] == pytest.approx(WORST_PPM, rel=1e-6)


def test_worst_is_the_larger_share_not_the_larger_capacitor(tmp_path):
    # 9 aF onto ps3 (30 fF) is 300 ppm, below the 6 aF onto the 14 fF vbn
    def larger_capacitor(lines):
        return [line.replace("Cw5 ps3 ictl_m 3e-18", "Cw5 ps3 ictl_m 9e-18") for line in lines]

    figures, pair = coupling.summary(rewritten(tmp_path, larger_capacitor))[:2]
    assert figures["coupling_ppm"] == pytest.approx(WORST_PPM, rel=1e-3)
    assert set(pair[:2]) == {"xmaster_xstage1_vbn", "ictl_s"}


def test_doubled_coupling_doubles_the_ratio(tmp_path):
    def doubled(lines):
        return [line.replace("ictl_s 6e-18", "ictl_s 12e-18") for line in lines]

    ratio = coupling.summary(rewritten(tmp_path, doubled))[0]["coupling_ppm"]
    assert ratio == pytest.approx(12e-18 / 14.012e-15 * 1e6, rel=1e-6)


def test_same_ring_coupling_is_not_counted(tmp_path):
    def master_only(lines):
        return [line.replace("Cw6 xmaster_xstage1_vbn ictl_s", "Cw6 xmaster_xstage1_vbn ictl_m") for line in lines]

    assert coupling.summary(rewritten(tmp_path, master_only))[0]["coupling_ppm"] == pytest.approx(3e-18 / 30.003e-15 * 1e6, rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda lines: [line.replace("Cw5 ps3 ictl_m 3e-18", "Cw5 ps3 ictl_m three") for line in lines],
    lambda lines: [line.replace("Cw5 ps3 ictl_m 3e-18", "Cw5 ps3 ictl_m") for line in lines],
    lambda lines: [line.replace("Cw5 ps3 ictl_m", "Cw5 ps3 clock") for line in lines],
    lambda lines: [line.replace(".subckt ring_pair", ".subckt ring") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("Cw")],
    lambda lines: [line for line in lines if "ictl_s" not in line or line.startswith(".subckt") or line.startswith("+")],
    lambda lines: [line for line in lines if not line.startswith("Cw21 ")],
])
def test_garbled_netlist_fails(tmp_path, edit):
    with pytest.raises(ValueError):
        coupling.summary(rewritten(tmp_path, edit))


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    empty = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py")], capture_output=True, text=True,
                           env={"PATH": "/usr/bin:/bin"})
    assert empty.returncode != 0


def test_command_prints_figures():
    result = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py"), str(CASE)],
                            capture_output=True, text=True, check=True)
    assert f"coupling_ppm = {WORST_PPM:.4g}" in result.stdout
    assert "largest coupling: xmaster_xstage1_vbn to ictl_s, 6.000 aF" in result.stdout
    assert "pm7_ff = 20\n" in result.stdout
    assert "cpu_s = " in result.stdout


MIRROR = ROOT / "tests/cases/ring_pair_mirror.spice"


def mirror_rewritten(tmp_path, edit):
    path = tmp_path / "mirror.spice"
    path.write_text("\n".join(edit(MIRROR.read_text().splitlines())) + "\n")
    return path


def test_mirror_known_case():
    figures, _, pairs, widest = coupling.summary(MIRROR)
    assert figures["mirror_diff_ff"] == pytest.approx(0.4, rel=1e-6)
    assert widest == ("xmaster_xstage2_rail_p", "xslave_xstage2_rail_p")
    assert len(pairs) == 20
    by_master = {pair[0]: pair for pair in pairs}
    assert by_master["ictl_m"][1] == "ictl_s"
    assert by_master["pm5"][1] == "ps5"
    assert by_master["vdd_m"][1] == "vdd_s"
    assert (by_master["pm5"][2] - by_master["pm5"][3]) * 1e15 == pytest.approx(-0.3, rel=1e-6)


def test_mirror_worst_in_either_ring(tmp_path):
    # the slave larger by 0.5 fF on ps5, then the master's and the slave's rail_p of stage 2 swapped
    def slave_larger(lines):
        return [line.replace("ps5 vss 12.8f", "ps5 vss 13.0f") for line in lines]

    figures, _, _, widest = coupling.summary(mirror_rewritten(tmp_path, slave_larger))
    assert figures["mirror_diff_ff"] == pytest.approx(0.5, rel=1e-6)
    assert widest == ("pm5", "ps5")

    def swapped(lines):
        return [line.replace("xmaster_xstage2_rail_p vss 20.4f", "xmaster_xstage2_rail_p vss 20.0f")
                .replace("xslave_xstage2_rail_p vss 20.0f", "xslave_xstage2_rail_p vss 20.4f") for line in lines]

    figures, _, _, widest = coupling.summary(mirror_rewritten(tmp_path, swapped))
    assert figures["mirror_diff_ff"] == pytest.approx(0.4, rel=1e-6)
    assert widest == ("xmaster_xstage2_rail_p", "xslave_xstage2_rail_p")


def test_mirror_counts_coupling_on_both_nets(tmp_path):
    # 0.2 fF from the master's rail_n of stage 1 to vss and 0.2 fF more to en_b of its own ring
    def extra(lines):
        return lines[:-1] + ["Cx1 xmaster_xstage1_rail_n vss 0.2f", "Cx2 xmaster_xstage1_rail_n xmaster_en_b 0.2f", lines[-1]]

    figures, _, _, widest = coupling.summary(mirror_rewritten(tmp_path, extra))
    assert figures["mirror_diff_ff"] == pytest.approx(0.4, rel=1e-6)
    pairs = {pair[0]: pair for pair in coupling.summary(mirror_rewritten(tmp_path, extra))[2]}
    assert (pairs["xmaster_xstage1_rail_n"][2] - pairs["xmaster_xstage1_rail_n"][3]) * 1e15 == pytest.approx(0.4, rel=1e-6)
    assert (pairs["xmaster_en_b"][2] - pairs["xmaster_en_b"][3]) * 1e15 == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if "xslave_xstage2_rail_p" not in line],
    lambda lines: [line for line in lines if "xmaster_xstage3_rail_n" not in line],
    lambda lines: [line for line in lines if " en_m vss" not in line],
    lambda lines: [line.replace("xslave_en_b", "xslave_en_bar") for line in lines],
])
def test_net_without_counterpart_fails(tmp_path, edit):
    with pytest.raises(ValueError):
        coupling.summary(mirror_rewritten(tmp_path, edit))


def test_command_names_the_widest_pair():
    result = subprocess.run([sys.executable, str(ROOT / "layout/coupling.py"), str(MIRROR)],
                            capture_output=True, text=True, check=True)
    assert "mirror_diff_ff = 0.4\n" in result.stdout
    assert "largest mirror difference: xmaster_xstage2_rail_p against xslave_xstage2_rail_p" in result.stdout
    assert "pm5" in result.stdout and "-0.300" in result.stdout
