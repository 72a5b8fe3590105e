"""Master-to-slave free-running frequency mismatch at equal codes, one mismatch sample a run."""

import sys

from benches import measure_ring, rings, spice, wiring
from benches.measure import MeasureError, read_wrdata

DECK = spice.ROOT / "benches/match.sp"

# slave_coarse of the blocks bench on the extracted pair at each corner (signoff sim signoff/lane.toml blocks),
# for the match, dnl and wake benches. a few codes either way move the control current by under 2 %
SLAVE_COARSE = {"typical": 95, "slow": 97, "fast": 78}
TARGET_HZ = 500e6
# a code table this far off no longer compares the rings where they run
TARGET_TOLERANCE = 0.1

ENABLE_AT = 0.5e-9
GAP = 1e-9
SKIP = 2
PERIODS = 4


def run_length():
    """One period beyond the last edge read, for a ring down to 0.9 of the target.

    The last edge read lands less than half a period after SKIP + PERIODS periods from enable.
    """
    return (SKIP + PERIODS + 1) / (0.9 * TARGET_HZ)


def enable(start, stop, vdd):
    if stop is None:
        return f"pwl(0 0 {start:.5g} 0 {start + 50e-12:.5g} {vdd})"
    return (f"pwl(0 0 {start:.5g} 0 {start + 50e-12:.5g} {vdd} "
            f"{stop:.5g} {vdd} {stop + 50e-12:.5g} 0)")


def loads():
    """The capacitance that loads a phase like its two clock buffers, on both rings."""
    return "\n".join(f"cload_{ring}{k} p{ring}{k} 0 {rings.LOAD_FF}f" for ring in ("m", "s") for k in range(8))


def ring_frequency(wave, ring, start, stop):
    """Frequency of one ring from its ph0 and ph4 between its own enable and disable."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    phases = {"time": wave["time"][inside],
              "v(ph0)": wave[f"v(p{ring}0)"][inside],
              "v(ph4)": wave[f"v(p{ring}4)"][inside]}
    edges = measure_ring.phase_edges(phases, 0)
    return measure_ring.frequency(edges, SKIP, PERIODS)


def mismatch_percent(master_hz, slave_hz):
    """Master against slave in percent of the slave, signed."""
    if not (master_hz > 0 and slave_hz > 0):
        raise MeasureError(f"frequencies must be positive, got {master_hz} and {slave_hz}")
    return 100.0 * (master_hz / slave_hz - 1.0)


def mismatch_figure(cells_text):
    """The figure's name: the extracted pair's, or the schematic pair's where the run carries the schematic."""
    if "ring_pair" not in cells_text:
        raise MeasureError("the cell netlist defines no ring_pair")
    return "mismatch_schematic_pct" if wiring.schematic_pair(cells_text) else "mismatch_pct"


def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    vdd = spice.corner()["vdd"]
    coarse = SLAVE_COARSE[spice.corner_name()]

    master_stop = ENABLE_AT + run_length()
    slave_start = master_stop + GAP
    stop = slave_start + run_length()
    extra = {"CODES": rings._code_sources(coarse, rings.FINE_MID, vdd), "LOAD": loads(),
             "WAVE": "match.txt", "STOP": f"{stop:.5g}",
             "MASTER_ENABLE": enable(ENABLE_AT, master_stop, vdd),
             "SLAVE_ENABLE": enable(slave_start, None, vdd)}
    spice.run(DECK, folder, "match", extra=extra)

    wave = read_wrdata(folder / "match.txt", ["v(pm0)", "v(pm4)", "v(ps0)", "v(ps4)"])
    master = ring_frequency(wave, "m", ENABLE_AT, master_stop)
    slave = ring_frequency(wave, "s", slave_start, stop)
    if abs(slave / TARGET_HZ - 1.0) > TARGET_TOLERANCE:
        raise MeasureError(f"slave at coarse code {coarse} runs at {slave / 1e6:.1f} MHz, "
                           f"more than {100 * TARGET_TOLERANCE:.0f} % from {TARGET_HZ / 1e6:.0f} MHz")

    print(f"match_coarse = {coarse}")
    print(f"match_master_mhz = {master / 1e6:.4f}")
    print(f"match_slave_mhz = {slave / 1e6:.4f}")
    difference = mismatch_percent(master, slave)
    print(f"match_difference_pct = {difference:.4f}")
    print(f"{mismatch_figure(spice.cells_text(folder))} = {abs(difference):.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, KeyError) as error:
        print(f"match bench failed: {error}", file=sys.stderr)
        sys.exit(1)
