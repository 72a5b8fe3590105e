import pytest

from benches import rings

# ring alone at ss, 1.71 V and -40 C with the drawn wiring as estimates (ring design notes), the slowest ring met
SLOW_COLD_CURVE = [(863e-6, 229e6), (1166e-6, 299e6), (1575e-6, 387e6), (2128e-6, 494e6)]


@pytest.mark.parametrize("current, frequency", SLOW_COLD_CURVE)
def test_curve_runs_last_past_the_edges_they_read_on_the_slow_cold_ring(current, frequency):
    stop = rings._stop(rings.CURVE_GUESS * rings._guess(current))
    assert stop - rings.ENABLE_AT >= (rings.SKIP + rings.PERIODS + 1) / frequency


def test_curve_runs_sized_from_the_plain_guess_end_too_early_on_the_slow_cold_ring():
    current, frequency = SLOW_COLD_CURVE[-1]
    assert rings._stop(rings._guess(current)) - rings.ENABLE_AT < (rings.SKIP + rings.PERIODS + 1) / frequency
