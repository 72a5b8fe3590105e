from pathlib import Path

import pytest

from benches import wiring

ROOT = Path(__file__).resolve().parent.parent

PAIR = """.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss
.ends ring_pair
"""
SCHEMATIC = ".subckt ring_stage in_p in_n out_p out_n ictl vbn vdd vss\n.ends ring_stage\n" + PAIR
EXTRACTED = PAIR.replace(".ends ring_pair", "x0 ps0 ps4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends ring_pair")

DECK = """ring
xpair 0 0 held0 held1 held2 held3 held4 held5 held6 held7 ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ 0 vdd 0 ring_pair
$PAIR_WIRING
.end
"""


def capacitors(text, prefix="cw"):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith(prefix)}


def test_schematic_pair_gets_every_estimate_once():
    placed = capacitors(wiring.expand(DECK, SCHEMATIC))
    assert placed["ictl"] == f"{wiring.CONTROL_FF:g}f"
    assert placed["en"] == f"{wiring.ENABLE_FF:g}f"
    assert [placed[f"ph{k}"] for k in range(8)] == [f"{value:g}f" for value in wiring.PHASE_FF]
    inner = [node for node in placed if node.startswith("xpair.")]
    assert len(inner) == 2 * (8 + 3)
    assert placed["xpair.xslave.xstage3.rail_n"] == f"{wiring.RAIL_FF['rail_n'][3]:g}f"
    assert placed["xpair.xmaster.xstage0.rail_p"] == f"{wiring.RAIL_FF['rail_p'][0]:g}f"
    assert placed["xpair.xslave.vbn"] == f"{wiring.INNER_FF['vbn']:g}f"
    assert placed["xpair.xslave.xbias.copy_d"] == f"{wiring.INNER_FF['xbias.copy_d']:g}f"
    # the held master's control node and enable sit on ground and take none, its floating phases do
    assert "0" not in placed
    assert placed["held5"] == f"{wiring.PHASE_FF[5]:g}f"
    assert len(placed) == 2 + 16 + 2 * (8 + 3)


def test_extracted_pair_gets_none():
    text = wiring.expand(DECK, EXTRACTED)
    assert "$PAIR_WIRING" not in text
    assert not capacitors(text)


def test_both_halves_on_their_own_nets():
    deck = DECK.replace("xpair 0 0 held0 held1 held2 held3 held4 held5 held6 held7",
                        "xpair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7")
    placed = capacitors(wiring.expand(deck, SCHEMATIC))
    assert placed["ictl_m"] == placed["ictl"] == f"{wiring.CONTROL_FF:g}f"
    assert len(placed) == 2 * (2 + 8 + 8 + 3)


def test_deck_without_placeholder_is_unchanged():
    deck = DECK.replace("$PAIR_WIRING\n", "")
    assert wiring.expand(deck, SCHEMATIC) == deck


@pytest.mark.parametrize("deck, cells", [
    (DECK.replace("+ 0 vdd 0 ring_pair", "+ 0 vdd ring_pair"), SCHEMATIC),
    (DECK.replace("xpair", "* xpair"), SCHEMATIC),
    (DECK + DECK, SCHEMATIC),
    (DECK, ".subckt ring_stage a b\n.ends ring_stage\n"),
])
def test_garbled_deck_or_cells_fail(deck, cells):
    with pytest.raises(wiring.WiringError):
        wiring.expand(deck, cells)


def test_both_lane_decks_carry_the_wiring_of_their_running_half():
    from benches import lane

    cells = (ROOT / "circuits/ring_pair.spice").read_text()
    ports = lane.pair_ports(cells)
    text = (ROOT / "circuits/lane.spice").read_text()
    slave = capacitors(wiring.expand(lane.lane_without_master(text, ports), cells), "cwxpair")
    master = capacitors(wiring.expand(lane.master_path(text, ports), cells), "cwxpair")
    assert slave["ictl_s"] == master["ictl_m"] == f"{wiring.CONTROL_FF:g}f"
    # each deck holds the other half on vss, which takes no estimate
    assert "ictl_m" not in slave and "ictl_s" not in master
    assert slave["ps3"] == master["pm3"] == f"{wiring.PHASE_FF[3]:g}f"
