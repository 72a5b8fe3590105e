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


def test_coarse_sweep_drops_device_bypass_only_below_zero(monkeypatch):
    from benches import rings
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert rings.sweep_options() == "bypass=0 noopiter"
    for corner in ("typical", "slow"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert rings.sweep_options() == "bypass=1"


def test_current_sweeps_pin_each_phase_at_its_held_level():
    from benches import rings
    for deck in ("ring_dac_sweep.sp", "fine_currents.sp"):
        lines = (rings.BENCHES / deck).read_text().splitlines()
        pins = {line.split()[1]: line.split()[3] for line in lines if line.startswith("vpin")}
        assert pins == {**{f"ph{index}": "0" for index in range(4)},
                        **{f"ph{index}": "{vdd}" for index in range(4, 8)}}
        assert ".option klu $SWEEP_OPTIONS" in lines
