from benches import lane, spice


def test_cold_corners_skip_the_direct_operating_point_attempt(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert spice.operating_point_options() == "noopiter"
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert spice.operating_point_options() == ""


def test_lane_and_master_decks_carry_the_options_placeholder():
    for deck in (lane.DECK, lane.MASTER_DECK):
        lines = [line for line in deck.read_text().splitlines() if line.startswith(".options")]
        assert lines == [".options klu $OPERATING_POINT_OPTIONS"]
