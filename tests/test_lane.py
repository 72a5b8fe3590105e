import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, spice  # noqa: E402

TOP = """.subckt lane a b en_bias en_slave en_master
+ vdd vss
xbias en_bias iref vcm ictle ics icm vdd vss lane_bias
xpair ictl_m en_master pm0 ictl_s en_slave ps0
+ vdd vdd vss ring_pair
xcds ics en_bias ictl_s vdd vss coarse_dac
xcdm icm en_bias ictl_m vdd vss coarse_dac $ master coarse
cwmctl ictl_m vss 20f $ wire
cwmck0 mck0 vss 40f $ wire
xdiv8 mck0 a b vdd vss div8
.ends lane
"""

# ports of a ring pair in another order than the schematic's, as an extracted cell may declare them
PAIR = """.subckt ring_pair vss ictl_s en_s ps0 vdd_s vdd_m ictl_m en_m pm0
.ends ring_pair
"""
PORTS = ["ictl_m", "en_m", "pm0", "ictl_s", "en_s", "ps0", "vdd_m", "vdd_s", "vss"]


def test_lane_without_master_keeps_the_bias_load_and_the_pair_only():
    names = [lane.instance(line) for line in lane.lane_without_master(TOP, PORTS).splitlines()]
    assert names == [".subckt", "xbias", "xpair", "xcds", "xcdm", ".ends"]


def test_lane_without_master_holds_the_master_half_unpowered():
    pair = lane.lane_without_master(TOP, PORTS).splitlines()[2]
    assert pair == "xpair vss vss pm0 ictl_s en_slave ps0 vss vdd vss ring_pair"


def test_master_path_holds_the_slave_half_unpowered():
    pair = next(line for line in lane.master_path(TOP, PORTS).splitlines() if line.startswith("xpair"))
    assert pair == "xpair ictl_m en_master pm0 vss vss ps0 vdd_master vss vss ring_pair"


def test_pair_ports_are_read_by_name():
    ports = lane.pair_ports(PAIR)
    assert ports == ["vss", "ictl_s", "en_s", "ps0", "vdd_s", "vdd_m", "ictl_m", "en_m", "pm0"]
    line = "xpair gnd a_s b_s c_s supply_s supply_m a_m b_m c_m ring_pair"
    assert lane.hold_half(line, ports, "m") == "xpair gnd a_s b_s c_s supply_s gnd gnd gnd c_m ring_pair"
    assert lane.hold_half(line, ports, "s") == "xpair gnd gnd gnd c_s gnd supply_m a_m b_m c_m ring_pair"


def test_a_garbled_pair_fails():
    with pytest.raises(spice.SimulationError):
        lane.pair_ports(PAIR.replace(" vdd_m", ""))
    with pytest.raises(spice.SimulationError):
        lane.pair_ports(PAIR.replace(".ends ring_pair", ""))
    with pytest.raises(spice.SimulationError):
        lane.hold_half("xpair a b ring_pair", PORTS, "m")
    with pytest.raises(spice.SimulationError):
        lane.lane_without_master(TOP.replace("xpair", "xother"), PORTS)
    with pytest.raises(spice.SimulationError):
        lane.lane_without_master(TOP.replace(".ends lane", "xpair a b c d e f g h i ring_pair\n.ends lane"), PORTS)


DAC = """.subckt coarse_dac iref en iout vdd vss
xcell sum iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 mult=4
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.8
+ l=20 m=64 mult=64 $ reference
xswitch iout en sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends coarse_dac
"""


def test_master_coarse_dac_stands_in_as_its_reference_diode():
    load = lane.reference_diode(DAC)
    lines = lane.lane_without_master(TOP, PORTS, load).splitlines()
    assert [lane.instance(line) for line in lines] == [".subckt", "xbias", "xpair", "xcds", "xcdm_reference", ".ends"]
    assert lines[4] == "xcdm_reference icm icm vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=64 mult=64"
    with pytest.raises(spice.SimulationError):
        lane.lane_without_master(TOP.replace("xcdm icm en_bias", "xcdm icm"), PORTS, load)


def test_reference_diode_must_be_one_device_on_the_ports():
    for garbled in ("", DAC.replace(".ends coarse_dac", ""), DAC.replace("xref iref iref", "xref iref sum"),
                    DAC.replace("xcell sum iref", "xcell iref iref"), DAC.replace("iref vss vss sky130_fd_pr__nfet_01v8 w=0.8\n",
                                                                                  "iref inner vss sky130_fd_pr__nfet_01v8 w=0.8\n")):
        with pytest.raises(spice.SimulationError):
            lane.reference_diode(garbled)


def test_master_path_moves_the_master_to_its_own_supply():
    lines = lane.master_path(TOP, PORTS).splitlines()
    assert lines[0] == ".subckt lane_master a b en_bias en_slave en_master vdd vss vdd_master"
    assert lines[1] == "xbias en_bias iref vcm ictle ics icm vdd vss lane_bias"
    assert "xcdm icm en_bias ictl_m vdd_master vss coarse_dac" in lines
    assert "cwmctl ictl_m vss 20f" in lines
    assert "xdiv8 mck0 a b vdd_master vss div8" in lines
    assert not any(line.startswith("xcds") for line in lines)
    assert lines[-1] == ".ends lane_master"


def test_master_path_of_a_top_without_the_pair_raises():
    with pytest.raises(spice.SimulationError, match="ring pair"):
        lane.master_path(TOP.replace("xpair", "xother"), PORTS)


def test_the_lane_top_splits():
    text = (ROOT / "circuits/lane.spice").read_text()
    ports = lane.pair_ports((ROOT / "circuits/ring_pair.spice").read_text())
    slave = lane.lane_without_master(text, ports)
    assert "xcdm " in slave and "xfdm " not in slave and "cwmctl " not in slave and "cwmph0 " not in slave
    assert "cwsctl ictl_s vss 20f" in slave and "cwsph7 ps7 vss 10f" in slave
    assert "xpair vss vss pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_slave ps0" in slave
    ports_dac, diode = lane.reference_diode((ROOT / "circuits/coarse_dac.spice").read_text())
    assert ports_dac[0] == "iref" and diode[1:5] == ["iref", "iref", "vss", "vss"] and "m=48" in diode
    slave = lane.lane_without_master(text, ports, (ports_dac, diode))
    assert "xcdm " not in slave and "xcdm_reference icoarse_m icoarse_m vss vss" in slave
    master = lane.master_path(text, ports)
    assert "ps6 ps7 vdd_master vss vss ring_pair" in master and "cwsctl" not in master and "cwmph7 pm7 vss 10f" in master


def test_the_behavioural_pair_has_the_schematic_ports():
    assert lane.pair_ports(lane.BEHAVIOURAL_CELLS.read_text()) == lane.pair_ports(
        (ROOT / "circuits/ring_pair.spice").read_text())


def sampler_log(tmp_path, case):
    (tmp_path / "training").mkdir()
    (tmp_path / "training" / "sampler.log").write_text((ROOT / "tests/cases" / case).read_text())
    return tmp_path


def test_sampler_load_is_eight_precharge_inputs(tmp_path):
    # the evaluate-phase figure in the same log is twice as large and must not be taken
    assert lane.sampler_load(sampler_log(tmp_path, "sampler_cin.log")) == pytest.approx(8 * 4.49806)


def test_sampler_load_refuses_a_garbled_or_missing_log(tmp_path):
    with pytest.raises(lane.measure.MeasureError):
        lane.sampler_load(tmp_path)
    with pytest.raises(lane.measure.MeasureError):
        lane.sampler_load(sampler_log(tmp_path, "sampler_cin_garbled.log"))


def test_read_pulse_halves_the_difference_from_the_bit_start(tmp_path):
    from benches import lane_model

    time = np.arange(0, 8e-9, 10e-12)
    bit = lane_model.FIRST_EDGE + lane_model.LEAD_BITS * lane.UI
    bump = 0.4 * ((time > bit + 1e-9) & (time < bit + 1.5e-9))
    columns = [time, 1.2 + 0 * time, 1.2 + 0 * time, 1.2 + bump, 1.2 - bump]
    header = "time v(outa_p) v(outa_n) v(outb_p) v(outb_n)"
    np.savetxt(tmp_path / "pulse.txt", np.column_stack(columns), header=header, comments="")
    response = lane_model.read_pulse(tmp_path / "pulse.txt")
    assert response.at(response.peak_time) == pytest.approx(0.4)
    assert 1e-9 < response.peak_time < 1.5e-9


def test_read_pulse_refuses_a_garbled_file():
    from benches import lane_model

    with pytest.raises(lane.measure.MeasureError):
        lane_model.read_pulse(ROOT / "tests/cases/wrdata_garbled.txt")


def test_held_logic_puts_the_preset_on_the_fine_pins(tmp_path):
    text = lane.cosim_logic(tmp_path, 0b100000110)(hold=True)
    muxes = [line.split() for line in text.splitlines() if line.startswith("xhold")]
    assert [fields[1] for fields in muxes] == ["lo", "hi", "hi", "lo", "lo", "lo", "lo", "lo", "hi"]
    assert [fields[2] for fields in muxes] == [f"fine_logic{k}" for k in range(9)]
    assert all(fields[3] == "cdr_rst_n" for fields in muxes)
    assert [fields[8] for fields in muxes] == [f"fs{k}" for k in range(9)]
    logic = next(line for line in text.splitlines() if line.startswith("xlogic")).split()
    assert logic[19:28] == ["lo", "hi", "hi", "lo", "lo", "lo", "lo", "lo", "hi"]
    assert logic[28:37] == [f"fine_logic{k}" for k in range(9)]


def test_fine_preset_outside_the_dac_fails(tmp_path):
    for preset in (-1, 512):
        with pytest.raises(lane.measure.MeasureError):
            lane.cosim_logic(tmp_path, preset)
