import json
import shutil

import numpy as np
import pytest

from model import plant, prbs

CORNERS = ("typical", "slow", "fast")


@pytest.fixture
def typical():
    return plant.load("typical")


def test_every_corner_loads_and_says_it_is_generated():
    for corner in CORNERS:
        parameters = plant.load(corner)
        assert parameters["corner"] == corner
        assert next(iter(parameters)) == "generated" and "make plant-cases" in parameters["generated"]


def test_load_refuses_missing_garbled_and_incomplete(tmp_path, typical):
    with pytest.raises(plant.PlantError):
        plant.load("nokit", tmp_path)
    text = (plant.CASES / "plant_typical.json").read_text()
    (tmp_path / "plant_garbled.json").write_text(text[:120])
    with pytest.raises(plant.PlantError):
        plant.load("garbled", tmp_path)
    incomplete = {key: value for key, value in typical.items() if key != "fine_ratio"}
    (tmp_path / "plant_incomplete.json").write_text(json.dumps(incomplete))
    with pytest.raises(plant.PlantError):
        plant.load("incomplete", tmp_path)
    falling = dict(typical, fine_ratio=list(reversed(typical["fine_ratio"])))
    (tmp_path / "plant_falling.json").write_text(json.dumps(falling))
    with pytest.raises(plant.PlantError):
        plant.load("falling", tmp_path)


def test_rings_read_their_curves(typical):
    rings = plant.Rings(dict(typical, mismatch_pct=2.0, dnl_lsb=0.0))
    assert rings.slave_hz(100, 256) == pytest.approx(typical["slave_hz"][100])
    assert rings.master_hz(100) == pytest.approx(typical["master_hz"][100] * 1.02)
    assert rings.slave_hz(100, 511) == pytest.approx(typical["slave_hz"][100] * typical["fine_ratio"][-1])
    # a higher fine code runs faster, and the scale moves both rings
    assert rings.slave_hz(100, 300) > rings.slave_hz(100, 299)
    rings.scale = 0.99
    assert rings.master_hz(100) == pytest.approx(typical["master_hz"][100] * 1.02 * 0.99)


def test_dnl_drops_every_code_above_the_carry(typical):
    plain = plant.Rings(dict(typical, dnl_lsb=0.0))
    gapped = plant.Rings(dict(typical, dnl_lsb=-0.5))
    assert gapped.slave_hz(120, 255) == plain.slave_hz(120, 255)
    step = plain.slave_hz(120, 256) - plain.slave_hz(120, 255)
    assert gapped.slave_hz(120, 256) - gapped.slave_hz(120, 255) == pytest.approx(0.5 * step, rel=0.05)


def test_widened_step_on_both_rings(typical):
    rings = plant.Rings(typical)
    rings.widen_step(120, 1.0, 100.0)
    assert rings.master_hz(121) / rings.master_hz(120) == pytest.approx(1.01, rel=1e-9)
    assert rings.slave_hz(121, 256) / rings.slave_hz(120, 256) == pytest.approx(1.01 * 1.0001, rel=1e-9)
    assert rings.master_hz(119) == pytest.approx(typical["master_hz"][119] * (1 + typical["mismatch_pct"] / 100))


def test_samplers_read_offset_less_trim(typical):
    samplers = plant.Samplers(dict(typical, offsets_mv=[30, -30, 30, -30, -30, 30, -30, 30]), noise_mv=0.0)
    assert samplers.trim_mv(0) == pytest.approx(typical["trim_low_mv"])
    assert samplers.trim_mv(63) == pytest.approx(typical["trim_high_mv"])
    middle = [31] * 8
    data, edges = samplers.idle_word(middle)
    level = samplers.residual(middle)
    # data samplers 0 to 3 and edge samplers 4 to 7, each on every fourth bit
    assert data == sum((1 << j) for j in range(32) if level[j % 4] > 0)
    assert edges == sum((1 << j) for j in range(32) if level[4 + j % 4] > 0)
    assert data != edges


def test_set_residuals_moves_the_idle_decisions(typical):
    samplers = plant.Samplers(typical, noise_mv=0.0)
    trims = [33, 34, 33, 25, 27, 40, 22, 32]
    before = samplers.idle_word(trims)
    residuals = [3.12, -2.58, 3.23, -2.14, -0.22, -0.51, 2.49, 2.32]
    samplers.set_residuals(trims, residuals)
    assert samplers.residual(trims) == pytest.approx(residuals, abs=1e-12)
    # the words decoded before are dropped: data 1010 from sampler 0 up, edges 2 and 3 at one
    assert samplers.idle_word(trims) == (0x55555555, 0xCCCCCCCC) != before
    samplers.set_residuals(trims, [-r for r in residuals])
    assert samplers.idle_word(trims) == (0xAAAAAAAA, 0x33333333)
    for bad in ([1.0] * 7, [1.0] * 7 + [float("nan")], "garbled"):
        with pytest.raises(plant.PlantError):
            samplers.set_residuals(trims, bad)


def test_idle_word_draws_a_byte_of_data_then_edges(typical):
    # the draws of earlier runs: 16 a clk250 byte, 8 data decisions and then 8 edge decisions
    samplers, draws = plant.Samplers(typical, seed=6), np.random.default_rng(6)
    trims = [31] * 8
    for word in range(600):
        if word in (100, 257, 258, 511):
            # trims that change inside a batch of draws, and on its edges
            trims[word % 8] = (trims[word % 8] + 7) % 64
        level = samplers.residual(trims)
        data = edges = 0
        for byte in range(4):
            noise = draws.normal(0, samplers.noise_mv, 16)
            for j in range(8):
                data |= int(level[j % 4] + noise[j] > 0) << (8 * byte + j)
                edges |= int(level[4 + j % 4] + noise[8 + j] > 0) << (8 * byte + j)
        assert samplers.idle_word(trims) == (data, edges), word
    # bit k of a word comes from data sampler k % 4 and edge sampler 4 + k % 4
    quiet = plant.Samplers(dict(typical, offsets_mv=[30, -30, 30, 30, -30, 30, -30, -30]), noise_mv=0.0)
    assert quiet.idle_word([31] * 8) == (0xDDDDDDDD, 0x22222222)


def test_data_sends_prbs7_at_the_eye_centre():
    data = plant.Data(seed=4)
    sent = prbs.bits(32)
    words = [data.byte(500e6) for _ in range(4)]
    bits = [(byte >> k) & 1 for byte, _ in words for k in range(8)]
    assert bits == sent
    assert data.lag == 0.0 and data.slips() == 0


def test_data_lag_sign_and_slips():
    # a slave 1000 ppm fast samples earlier every bit
    data = plant.Data()
    for _ in range(50):
        data.byte(500e6 * 1.001)
    assert data.lag == pytest.approx(-0.4, rel=1e-6)
    # data 1000 ppm fast against a nominal slave makes the clock late
    late = plant.Data(ppm=1000.0)
    for _ in range(100):
        late.byte(500e6)
    assert late.lag == pytest.approx(0.8, rel=1e-6)
    assert late.slips() == 1
    late.recentre()
    assert late.lag == pytest.approx(-0.2, rel=1e-6) and late.slips() == 0
