import json
import math

import numpy as np
import pytest

from benches import training
from benches.measure import MeasureError
from model import plant


@pytest.fixture
def typical():
    return plant.load("typical")


def test_offsets_sit_half_a_step_above_the_searched_code():
    codes = [0, 30, 63, 31, 32, 5, 58, 17]
    offsets = training.trim_offsets(codes, -63.0, 63.0)
    assert offsets[:3] == pytest.approx([-62.0, -2.0, 64.0])
    samplers = plant.Samplers(dict(offsets_mv=offsets, trim_low_mv=-63.0, trim_high_mv=63.0), noise_mv=0.0)
    at_code = samplers.residual(codes)
    above = samplers.residual([min(code + 1, 63) for code in codes])
    # a one at the searched code and a zero at the next, as the offset deck's search left them
    assert np.all(at_code == pytest.approx(1.0))
    assert np.all(above[np.array(codes) < 63] == pytest.approx(-1.0))


def test_offsets_refuse_garbled_codes_and_range():
    with pytest.raises(MeasureError):
        training.trim_offsets([30] * 7, -70.0, 100.0)
    with pytest.raises(MeasureError):
        training.trim_offsets([30] * 7 + [64], -70.0, 100.0)
    with pytest.raises(MeasureError):
        training.trim_offsets([30] * 8, 100.0, -70.0)


def test_slave_ratio_sign_and_size():
    # a transistor slave 300 ppm slower than the model scales the model down by 300 ppm
    assert (training.slave_ratio(500e6 * (1 - 300e-6), 500e6) - 1) * 1e6 == pytest.approx(-300, abs=1e-6)
    assert (training.slave_ratio(500e6, 499.5e6) - 1) * 1e6 == pytest.approx(1001.0, abs=0.01)
    for measured, model in ((0.0, 500e6), (500e6, -1.0), (math.nan, 500e6)):
        with pytest.raises(MeasureError):
            training.slave_ratio(measured, model)


def test_count_error_sign_and_size():
    assert training.count_error_ppm(500e6 * (1 + 53.3e-6), 500e6) == pytest.approx(53.3, abs=1e-6)
    assert training.count_error_ppm(500e6 * (1 - 8.2e-6), 500e6) == pytest.approx(-8.2, abs=1e-6)
    for measured, model in ((0.0, 500e6), (500e6, 0.0), (math.nan, 500e6), (500e6, math.inf)):
        with pytest.raises(MeasureError):
            training.count_error_ppm(measured, model)


def test_count_error_is_taken_at_the_counted_codes(typical):
    rings = plant.Rings(typical)
    first = {"slave_coarse": 140, "fine": 258}
    assert training.model_slave_hz(typical, first) == rings.slave_hz(140, 258)
    # a count that matches the model one fine step up is one step off at the counted codes
    step_ppm = (rings.slave_hz(140, 259) / rings.slave_hz(140, 258) - 1) * 1e6
    counted = rings.slave_hz(140, 259)
    assert training.count_error_ppm(counted, training.model_slave_hz(typical, first)) == pytest.approx(step_ppm)
    assert step_ppm > 100
    # the model scaled to the count reads it as zero, which is why the count is judged unscaled
    scaled = plant.slave_scaled(typical, counted / rings.slave_hz(140, 258))
    assert training.count_error_ppm(counted, training.model_slave_hz(scaled, first)) == pytest.approx(0, abs=1e-6)
    with pytest.raises(KeyError):
        training.model_slave_hz(typical, {"fine": 258})


def test_scaled_plant_moves_the_slave_alone(typical):
    scaled = plant.slave_scaled(typical, 0.999)
    assert scaled["slave_hz"][117] == pytest.approx(typical["slave_hz"][117] * 0.999, rel=1e-12)
    assert scaled["master_hz"] == typical["master_hz"]
    assert typical["slave_hz"] == plant.load("typical")["slave_hz"]
    for ratio in (0.0, -1.0, math.nan, 3.0, "1"):
        with pytest.raises(plant.PlantError):
            plant.slave_scaled(typical, ratio)


def test_garbled_parameter_sets_fail(typical):
    plant.check(typical)
    broken = [
        [],
        {key: value for key, value in typical.items() if key != "offsets_mv"},
        dict(typical, slave_hz=typical["slave_hz"][:255]),
        dict(typical, master_hz=typical["master_hz"][:-1] + [math.nan]),
        dict(typical, offsets_mv=typical["offsets_mv"][:-1] + ["x"]),
        dict(typical, offsets_mv=typical["offsets_mv"][:-1] + [math.inf]),
        dict(typical, fine_codes=list(reversed(typical["fine_codes"]))),
        dict(typical, trim_low_mv=typical["trim_high_mv"] + 1),
    ]
    for parameters in broken:
        with pytest.raises(plant.PlantError):
            plant.check(parameters)


def test_ring_curve_reads_between_its_points():
    currents = np.geomspace(40e-6, 160e-6, 4)
    curve = training.ring_curve(currents, 500e6 * (currents / 100e-6) ** 0.8)
    assert curve(100e-6) == pytest.approx(500e6, rel=1e-9)
    assert curve([50e-6, 150e-6]) == pytest.approx(500e6 * np.array([0.5, 1.5]) ** 0.8, rel=1e-9)
    for outside in (39e-6, 161e-6):
        with pytest.raises(MeasureError):
            curve(outside)
    with pytest.raises(MeasureError):
        training.ring_curve(currents, 500e6 * (currents / 100e-6) ** -0.8)
    with pytest.raises(MeasureError):
        training.ring_curve(currents[::-1], 500e6 * (currents[::-1] / 100e-6) ** 0.8)
    with pytest.raises(MeasureError):
        training.ring_curve(currents[:3], [400e6, 500e6])


def test_results_refused_when_missing_garbled_or_untrained(tmp_path):
    good = dict(trained=True, state=6, master_coarse=117, slave_coarse=117, fine=309, trims=[30] * 8,
                rails=0, timeouts=0, master_hz=487.7e6, slave_hz=500.05e6)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(good))
    assert training.read_results(path)["fine"] == 309
    with pytest.raises(training.TrainingError):
        training.read_results(tmp_path / "none.json")
    path.write_text(json.dumps(good)[:40])
    with pytest.raises(training.TrainingError):
        training.read_results(path)
    for change in (dict(trained=False), dict(timeouts=8), dict(trims=[30] * 7), dict(slave_hz=math.nan)):
        path.write_text(json.dumps(dict(good, **change)))
        with pytest.raises(training.TrainingError):
            training.read_results(path)
    path.write_text(json.dumps({key: value for key, value in good.items() if key != "fine"}))
    with pytest.raises(training.TrainingError):
        training.read_results(path)


def test_retrain_moves_the_preset_by_the_counted_error(tmp_path, typical):
    first = training.train(tmp_path, typical)
    rings = plant.Rings(typical)
    coarse, fine = first["slave_coarse"], first["fine"]
    step_ppm = (rings.slave_hz(coarse, fine + 1) / rings.slave_hz(coarse, fine) - 1) * 1e6

    # a transistor slave 2000 ppm slower than the model needs that much more fine code
    measured = first["slave_hz"] * (1 - 2000e-6)
    again = training.retrain(tmp_path, typical, measured, first)
    assert again["ratio"] == pytest.approx(1 - 2000e-6, rel=1e-9)
    assert again["fine"] - fine == pytest.approx(2000 / step_ppm, abs=1.5)
    assert abs(again["slave_hz"] / 500e6 - 1) * 1e6 <= 122 + step_ppm / 2


def sweep_text(codes, currents):
    rows = [" v-sweep           total"] + [f" {code:.10e}  {current:.10e}" for code, current in zip(codes, currents)]
    return "\n".join(rows) + "\n"


def test_fine_sweep_read_at_its_codes(tmp_path):
    codes = list(range(0, 513, 32))
    currents = [88e-6 + 25e-9 * min(code, 511) for code in codes]
    path = tmp_path / "fine.txt"
    path.write_text(sweep_text(codes, currents))
    read = training.read_fine_sweep(path)
    assert len(read) == len(training.FINE_POINTS) == 17
    assert read[8] == pytest.approx(88e-6 + 25e-9 * 256)
    assert read[-1] == pytest.approx(88e-6 + 25e-9 * 511)


def test_fine_sweep_refuses_missing_short_and_garbled(tmp_path):
    codes = list(range(0, 513, 32))
    currents = [88e-6 + 25e-9 * code for code in codes]
    path = tmp_path / "fine.txt"
    with pytest.raises(MeasureError):
        training.read_fine_sweep(path)
    for text in (sweep_text(codes[:-1], currents[:-1]), sweep_text(codes, currents).replace("e-05", "x-05", 1),
                 sweep_text([code + 16 for code in codes], currents), sweep_text(codes, [-1.0] * 17)):
        path.write_text(text)
        with pytest.raises(MeasureError):
            training.read_fine_sweep(path)


def test_trim_search_stops_before_the_ramp():
    deck = training.offset.DECK.read_text()
    search = training.trim_search(deck)
    assert search.endswith(".endc\n.end\n")
    assert "echo \"trim_code_$s = $&final\"" in search
    assert "ramp_trimmed" not in search and "ramp_trimmed" in deck
    for garbled in ("", deck.replace(training.RAMP_MARK, "* ramp"), deck.replace("trim_code_", "code_")):
        with pytest.raises(training.spice.SimulationError):
            training.trim_search(garbled)
