"""Slave phase wander from the running master, both rings of the pair on one package and grid supply."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure_pull, rings, spice, wiring
from benches.measure import MeasureError, read_wrdata

DECK = spice.ROOT / "benches/pull.sp"
SCHEMATIC = spice.ROOT / "circuits/ring_pair.spice"
EXTRACTED = spice.ROOT / "build/extracted/ring_pair.spice"

SLAVE_HZ = 500e6
# master below the slave, as the parked fine code puts it
OFFSETS_PCT = (0.1, 0.3, 1.0, 2.5)
FLOOR_OFFSET_PCT = 1.0
UNIT_INTERVAL = rings.UNIT_INTERVAL
ENABLE_AT = 0.5e-9

# current search: short runs of one ring with the other held, read over 50 periods after 20
SEARCH_START = 20 / SLAVE_HZ
SEARCH_STOP = 70 / SLAVE_HZ
SEARCH_TRIES = 8
SLAVE_TOLERANCE = 100e-6
FIRST_CURRENT = rings.GUESS_CURRENT
SECOND_STEP = 1.02
# a resized ring can sit far from the first current, so one secant step moves the current by at most this factor
LARGEST_JUMP = 4.0

# long runs: the package tank has settled after 50 periods (five of its 20 ns time constants), and each window
# holds 1.05 beats of its own offset
SETTLE = 50 / SLAVE_HZ
WINDOW_BEATS = 1.05
JOBS = 2
# the lane's largest step. the master's edges steer the slave's time steps at the beat, which shifts the
# slave's mean frequency, and the wander is judged with that shift taken out. at 5 ps the extracted pair's
# runs would take about two hours of cpu
LARGEST_STEP = rings.LARGEST_STEP

PACKAGE_START = "* package and grid"
PACKAGE_END = "* control currents"
IDEAL_SUPPLY = """* each ring on its own ideal supply, which leaves the simulator's own share
vsupply_master vdd_m 0 {vdd}
vsupply_slave vdd_s 0 {vdd}
vground vss 0 0

"""


def netlist():
    """The extracted pair where one was written and PULL_NETLIST does not ask for the schematic, else the schematic."""
    choice = os.environ.get("PULL_NETLIST", "")
    if choice not in ("", "schematic", "extracted"):
        raise MeasureError(f"PULL_NETLIST must be schematic or extracted, not {choice!r}")
    if choice == "extracted" and not EXTRACTED.is_file():
        raise MeasureError(f"missing {EXTRACTED}")
    if choice != "schematic" and EXTRACTED.is_file():
        return EXTRACTED, "extracted"
    if not SCHEMATIC.is_file():
        raise MeasureError(f"missing {SCHEMATIC}")
    return SCHEMATIC, "schematic"


def window(offset_pct):
    return WINDOW_BEATS / (offset_pct / 100 * SLAVE_HZ)


def enable(on, vdd):
    return f"pwl(0 0 {ENABLE_AT:.5g} 0 {ENABLE_AT + 50e-12:.5g} {vdd})" if on else "0"


def loads():
    return "\n".join(f"c{ring}{k} p{ring}{k} vss {rings.LOAD_FF}f" for ring in ("m", "s") for k in range(8))


def ideal_supply(text):
    """The deck with its package and grid replaced by one ideal source for each ring."""
    start = text.find(PACKAGE_START)
    end = text.find(PACKAGE_END)
    if start < 0 or end < start:
        raise MeasureError("deck has no package and grid section")
    return text[:start] + IDEAL_SUPPLY + text[end:]


def stop_time(seconds):
    """Off the grid of largest steps, as the ring decks stop."""
    return rings.stop_time(seconds, LARGEST_STEP)


def simulate(folder, name, master_a, slave_a, master_on, slave_on, stop, ideal=False):
    """One transient of the pair; returns the wrdata path."""
    vdd = spice.corner()["vdd"]
    path, _ = netlist()
    # the wire estimates follow the pair that the deck includes, not the run folder's cells
    text = wiring.expand(DECK.read_text(), path.read_text())
    if ideal:
        text = ideal_supply(text)
    wave = f"{name}.txt"
    extra = {"NETLIST": str(path), "LOAD": loads(), "WAVE": wave,
             "MASTER_CURRENT": f"{master_a:.9g}", "SLAVE_CURRENT": f"{slave_a:.9g}",
             "MASTER_ENABLE": enable(master_on, vdd), "SLAVE_ENABLE": enable(slave_on, vdd),
             "STOP": f"{stop_time(stop):.6g}", "LARGEST": f"{LARGEST_STEP:g}"}
    spice.run(text, folder, name, extra=extra)
    return folder / wave


def read(path):
    return read_wrdata(path, ["slave", "master", "slave_supply"])


def alone(folder, name, ring, current, slave_a):
    """Free-running frequency of one ring with the other held, on the package supply."""
    master = ring == "master"
    path = simulate(folder, name, current if master else slave_a, slave_a if master else current,
                    master, not master, SEARCH_STOP + 2 / SLAVE_HZ)
    edges = measure_pull.ring_edges(read(path), ring)
    hz = measure_pull.frequency(edges, SEARCH_START, SEARCH_STOP)
    print(f"{name}: {ring} at {current * 1e6:.4f} uA runs at {hz / 1e6:.4f} MHz", file=sys.stderr)
    return hz


def search(folder):
    """Slave control current within tolerance of 500 MHz, by secant steps in log current against log frequency.

    Returns the current, its frequency and the exponent of frequency against current from the two nearest tries.
    """
    currents, frequencies = [], []
    current = FIRST_CURRENT
    for attempt in range(SEARCH_TRIES):
        hz = alone(folder, f"slave_try{attempt}", "slave", current, current)
        currents.append(current)
        frequencies.append(hz)
        if len(currents) == 1:
            current *= SECOND_STEP
            continue
        exponent = measure_pull.exponent(currents, frequencies, SLAVE_HZ)
        best = int(np.argmin(np.abs(np.log(np.array(frequencies) / SLAVE_HZ))))
        if abs(frequencies[best] / SLAVE_HZ - 1) <= SLAVE_TOLERANCE:
            return currents[best], frequencies[best], exponent
        following = measure_pull.current_for(SLAVE_HZ, currents, frequencies)
        current = float(np.clip(following, current / LARGEST_JUMP, current * LARGEST_JUMP))
    raise MeasureError(f"slave: no current within {SLAVE_TOLERANCE:.2g} of {SLAVE_HZ / 1e6:g} MHz "
                       f"after {SEARCH_TRIES} runs")


def compare(pulled, reference, start, stop):
    """Wander as judged, the mean shift taken out, and the raw wander of the slave against its reference."""
    slave = measure_pull.ring_edges(pulled, "slave")
    base = measure_pull.ring_edges(reference, "slave")
    slave_hz = measure_pull.frequency(slave, start, stop)
    master_hz = measure_pull.frequency(measure_pull.ring_edges(pulled, "master"), start, stop)
    beat_hz = abs(slave_hz - master_hz)
    return {"wander": measure_pull.detrended_wander(slave, base, start, stop, UNIT_INTERVAL, beat_hz),
            "shift_ppm": measure_pull.shift_ppm(slave, base, start, stop, beat_hz),
            "raw": measure_pull.wander(slave, base, start, stop, UNIT_INTERVAL),
            "beats": measure_pull.beats_in(start, stop, beat_hz),
            "master_pct": 100 * (master_hz / slave_hz - 1)}


def name_of(offset):
    return f"{offset:g}".replace(".", "p")


def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    path, kind = netlist()
    print(f"netlist {kind} {path}")
    print(f"pull_extracted = {int(kind == 'extracted')}")

    # currents: the slave's search, then the master once at the slave's current, and every offset from the
    # slave's exponent, so the rings' own mismatch is taken out of the offsets
    slave_a, slave_hz, exponent = search(folder)
    print(f"pull_slave_ua = {slave_a * 1e6:.4f}")
    print(f"pull_slave_alone_mhz = {slave_hz / 1e6:.4f}")
    print(f"pull_exponent = {exponent:.4f}")
    master_hz = alone(folder, "master_same", "master", slave_a, slave_a)
    print(f"pull_master_alone_ppm = {1e6 * (master_hz / slave_hz - 1):.1f}")
    masters = {offset: slave_a * (slave_hz * (1 - offset / 100) / master_hz) ** (1 / exponent)
               for offset in OFFSETS_PCT}
    for offset, current in masters.items():
        print(f"pull_master_ua_{name_of(offset)} = {current * 1e6:.4f}")

    # long runs, longest first: the master held and running on the package, and one offset on ideal supplies
    # for the simulator's own share
    smallest = min(OFFSETS_PCT)
    runs = {("off", False): (masters[smallest], False, False, window(smallest)),
            ("off", True): (masters[FLOOR_OFFSET_PCT], False, True, window(FLOOR_OFFSET_PCT)),
            (FLOOR_OFFSET_PCT, True): (masters[FLOOR_OFFSET_PCT], True, True, window(FLOOR_OFFSET_PCT))}
    for offset in OFFSETS_PCT:
        runs[(offset, False)] = (masters[offset], True, False, window(offset))
    order = sorted(runs, key=lambda key: -runs[key][3])

    def one(key):
        current, master_on, ideal, length = runs[key]
        label = "ideal" if ideal else "package"
        name = f"{label}_{'off' if key[0] == 'off' else name_of(key[0])}"
        stop = SETTLE + length + 2 / SLAVE_HZ
        return key, read(simulate(folder, name, current, slave_a, master_on, True, stop, ideal))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        waves = dict(pool.map(one, order))

    judged = {}
    for offset in OFFSETS_PCT:
        label = name_of(offset)
        start, stop = SETTLE, SETTLE + window(offset)
        wave = waves[(offset, False)]
        pulled = compare(wave, waves[("off", False)], start, stop)
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        judged[label] = pulled["wander"]
        print(f"pull_window_ns_{label} = {(stop - start) * 1e9:.1f}")
        print(f"pull_wander_ui_{label} = {pulled['wander']:.5f}")
        print(f"pull_shift_ppm_{label} = {pulled['shift_ppm']:.2f}")
        print(f"pull_wander_raw_ui_{label} = {pulled['raw']:.5f}")
        print(f"pull_beats_{label} = {pulled['beats']:.3f}")
        print(f"pull_master_pct_{label} = {pulled['master_pct']:.4f}")
        print(f"pull_supply_ripple_mv_{label} = {1e3 * np.ptp(wave['slave_supply'][inside]):.3f}")

    label = name_of(FLOOR_OFFSET_PCT)
    start, stop = SETTLE, SETTLE + window(FLOOR_OFFSET_PCT)
    floor = compare(waves[(FLOOR_OFFSET_PCT, True)], waves[("off", True)], start, stop)
    print(f"pull_floor_wander_ui_{label} = {floor['wander']:.5f}")
    print(f"pull_floor_shift_ppm_{label} = {floor['shift_ppm']:.2f}")
    print(f"pull_floor_wander_raw_ui_{label} = {floor['raw']:.5f}")

    name, value = measure_pull.worst(judged)
    print(f"pull_wander_ui_worst = {value:.5f}")
    print(f"pull_wander_ui_worst_offset = {float(name.replace('p', '.')):g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"pull failed: {error}", file=sys.stderr)
        sys.exit(1)
