import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, spice  # noqa: E402

TOP = """.subckt lane a b en_bias en_master
+ vdd vss
xbias en_bias iref vcm ictle ics icm vdd vss lane_bias
xcds ics en_bias ictl_s vdd vss coarse_dac
xcdm icm en_bias ictl_m vdd vss coarse_dac $ master coarse
xringm ictl_m en_master pm0 vdd vss ring
cwmck0 mck0 vss 40f $ wire
xdiv8 mck0 a b vdd vss div8
.ends lane
"""


def test_lane_without_master_keeps_the_bias_load_only():
    names = [lane.instance(line) for line in lane.lane_without_master(TOP).splitlines()]
    assert names == [".subckt", "xbias", "xcds", "xcdm", ".ends"]


DAC = """.subckt coarse_dac iref en iout vdd vss
xcell sum iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 mult=4
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.8
+ l=20 m=64 mult=64 $ reference
xswitch iout en sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends coarse_dac
"""


def test_master_coarse_dac_stands_in_as_its_reference_diode():
    load = lane.reference_diode(DAC)
    lines = lane.lane_without_master(TOP, load).splitlines()
    assert [lane.instance(line) for line in lines] == [".subckt", "xbias", "xcds", "xcdm_reference", ".ends"]
    assert lines[3] == "xcdm_reference icm icm vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=64 mult=64"
    with pytest.raises(spice.SimulationError):
        lane.lane_without_master(TOP.replace("xcdm icm en_bias", "xcdm icm"), load)


def test_reference_diode_must_be_one_device_on_the_ports():
    for garbled in ("", DAC.replace(".ends coarse_dac", ""), DAC.replace("xref iref iref", "xref iref sum"),
                    DAC.replace("xcell sum iref", "xcell iref iref"), DAC.replace("iref vss vss sky130_fd_pr__nfet_01v8 w=0.8\n",
                                                                                  "iref inner vss sky130_fd_pr__nfet_01v8 w=0.8\n")):
        with pytest.raises(spice.SimulationError):
            lane.reference_diode(garbled)


def test_master_path_moves_the_master_to_its_own_supply():
    lines = lane.master_path(TOP).splitlines()
    assert lines[0] == ".subckt lane_master a b en_bias en_master vdd vss vdd_master"
    assert lines[1] == "xbias en_bias iref vcm ictle ics icm vdd vss lane_bias"
    assert "xcdm icm en_bias ictl_m vdd_master vss coarse_dac" in lines
    assert "xdiv8 mck0 a b vdd_master vss div8" in lines
    assert not any(line.startswith("xcds") for line in lines)
    assert lines[-1] == ".ends lane_master"


def test_master_path_of_a_top_without_master_raises():
    with pytest.raises(spice.SimulationError, match="master"):
        lane.master_path(TOP.replace("xringm", "xrings"))


def test_the_lane_top_splits():
    text = (ROOT / "circuits/lane.spice").read_text()
    slave = lane.lane_without_master(text)
    assert "xrings " in slave and "xringm " not in slave and "xcdm " in slave
    ports, diode = lane.reference_diode((ROOT / "circuits/coarse_dac.spice").read_text())
    assert ports[0] == "iref" and diode[1:5] == ["iref", "iref", "vss", "vss"] and "m=56" in diode
    slave = lane.lane_without_master(text, (ports, diode))
    assert "xcdm " not in slave and "xcdm_reference icoarse_m icoarse_m vss vss" in slave
    assert "xringm " in lane.master_path(text)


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
