"""Slave phase wander from the running master, both rings of the pair on one package and grid supply."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure_pull, rings, spice
from benches.measure import MeasureError, read_wrdata

DECK = spice.ROOT / "benches/pull.sp"
SCHEMATIC = spice.ROOT / "circuits/ring_pair.spice"
EXTRACTED = spice.ROOT / "build/extracted/ring_pair.spice"

SLAVE_HZ = 500e6
# master below the slave, as the parked fine code puts it
OFFSETS_PCT = (0.1, 0.3, 1.0, 2.5)
UNIT_INTERVAL = rings.UNIT_INTERVAL
ENABLE_AT = 0.5e-9

# current search: short runs of one ring with the other held
SEARCH_START = 40e-9
SEARCH_STOP = 140e-9
SEARCH_TRIES = 6
# 20 ppm on the slave, and 2 % of each offset on the master
SLAVE_TOLERANCE = 20e-6
OFFSET_TOLERANCE = 0.02
# f rises as about the 0.8 power of the control current near 500 mhz
FIRST_CURRENT = 51.25e-6
SECOND_STEP = 1.003

# long runs: the package tank has settled after five of its 20 ns time constants, and the window
# holds 1.05 beat periods of the smallest offset
SETTLE = 100e-9
WINDOW = 1.05 / (min(OFFSETS_PCT) / 100 * SLAVE_HZ)
JOBS = 2
# the ring decks' 20 ps largest step moved the slave by -13 ppm with the master on ideal supplies and by
# +76 ppm on the package, where 5 ps reads the -14 ppm that the supply drop gives. 0.02 ui over one beat
# is 5 ppm, so this bench runs at 5 ps, and none of its frequencies feeds another deck
LARGEST_STEP = 5e-12

PACKAGE_START = "* package and grid"
PACKAGE_END = "* control currents"
IDEAL_SUPPLY = """* each ring on its own ideal supply, which leaves the simulator's own share
vsupply_master vdd_m 0 {vdd}
vsupply_slave vdd_s 0 {vdd}
vground vss 0 0

"""


def netlist():
    """The extracted pair where one was written, else the schematic."""
    if EXTRACTED.is_file():
        return EXTRACTED, "extracted"
    if not SCHEMATIC.is_file():
        raise MeasureError(f"missing {SCHEMATIC}")
    return SCHEMATIC, "schematic"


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
    """Half a largest step off the grid of largest steps, as the ring decks stop."""
    return (np.floor(seconds / LARGEST_STEP) + 0.5) * LARGEST_STEP


def simulate(folder, name, master_a, slave_a, master_on, slave_on, stop, ideal=False):
    """One transient of the pair; returns the wrdata path."""
    vdd = spice.corner()["vdd"]
    path, _ = netlist()
    text = DECK.read_text()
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
    return measure_pull.frequency(edges, SEARCH_START, SEARCH_STOP)


def search(folder, label, ring, target, tolerance, first, slave_a=None):
    """Control current that puts one ring within tolerance of the target, by secant steps in log-log."""
    currents, frequencies = [], []
    current = first
    for attempt in range(SEARCH_TRIES):
        hz = alone(folder, f"{label}_try{attempt}", ring, current, slave_a if slave_a else current)
        currents.append(current)
        frequencies.append(hz)
        print(f"search {label}: {current * 1e6:.4f} uA gives {hz / 1e6:.4f} MHz", file=sys.stderr)
        if abs(hz / target - 1) <= tolerance:
            return current, hz
        if len(currents) == 1:
            current = first * SECOND_STEP
        else:
            current = measure_pull.current_for(target, currents, frequencies)
    raise MeasureError(f"{label}: no current within {tolerance:.2g} of {target / 1e6:.4f} MHz "
                       f"after {SEARCH_TRIES} runs")


def compare(pulled, reference, start, stop):
    """Wander, detrended wander and static shift of the slave in one run against its reference."""
    slave = measure_pull.ring_edges(pulled, "slave")
    base = measure_pull.ring_edges(reference, "slave")
    return {"wander": measure_pull.wander(slave, base, start, stop, UNIT_INTERVAL),
            "detrended": measure_pull.detrended_wander(slave, base, start, stop, UNIT_INTERVAL),
            "shift_ppm": measure_pull.shift_ppm(slave, base, start, stop)}


def name_of(offset):
    return f"{offset:g}".replace(".", "p")


def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    path, kind = netlist()
    print(f"netlist {kind} {path}")
    print(f"pull_extracted = {int(kind == 'extracted')}")

    # currents
    slave_a, slave_hz = search(folder, "slave", "slave", SLAVE_HZ, SLAVE_TOLERANCE, FIRST_CURRENT)
    print(f"pull_slave_ua = {slave_a * 1e6:.4f}")
    print(f"pull_slave_alone_mhz = {slave_hz / 1e6:.4f}")
    masters = {}
    for offset in OFFSETS_PCT:
        target = slave_hz * (1 - offset / 100)
        first = slave_a * (1 - offset / 100) ** 1.25
        masters[offset] = search(folder, f"master_{name_of(offset)}", "master", target,
                                 OFFSET_TOLERANCE * offset / 100, first, slave_a)
        current, hz = masters[offset]
        print(f"pull_master_ua_{name_of(offset)} = {current * 1e6:.4f}")
        print(f"pull_master_alone_pct_{name_of(offset)} = {100 * (hz / slave_hz - 1):.4f}")

    # the window must hold one beat of the smallest offset as the short runs found it
    beat = 1 / (slave_hz - masters[min(OFFSETS_PCT)][1])
    if not 0 < beat <= WINDOW:
        raise MeasureError(f"beat period {beat:g} s does not fit the {WINDOW:g} s window")
    start, stop = SETTLE, SETTLE + WINDOW
    length = stop + 2 / SLAVE_HZ
    print(f"pull_window_ns = {WINDOW * 1e9:.1f}")

    # long runs, the master held or running on the package, and the smallest offset on ideal supplies
    # for the simulator's own share
    smallest = min(OFFSETS_PCT)
    runs = {("off", False): (masters[smallest][0], False, False),
            ("off", True): (masters[smallest][0], False, True),
            (smallest, True): (masters[smallest][0], True, True)}
    for offset in OFFSETS_PCT:
        runs[(offset, False)] = (masters[offset][0], True, False)

    def one(key):
        current, master_on, ideal = runs[key]
        label = "ideal" if ideal else "package"
        name = f"{label}_{'off' if key[0] == 'off' else name_of(key[0])}"
        return key, read(simulate(folder, name, current, slave_a, master_on, True, length, ideal))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        waves = dict(pool.map(one, runs))

    wanders, detrended = {}, {}
    for offset in OFFSETS_PCT:
        label = name_of(offset)
        pulled = compare(waves[(offset, False)], waves[("off", False)], start, stop)
        wave = waves[(offset, False)]
        master_hz = measure_pull.frequency(measure_pull.ring_edges(wave, "master"), start, stop)
        slave_hz_pulled = measure_pull.frequency(measure_pull.ring_edges(wave, "slave"), start, stop)
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        ripple = np.ptp(wave["slave_supply"][inside])
        wanders[label] = pulled["wander"]
        detrended[label] = pulled["detrended"]
        print(f"pull_wander_ui_{label} = {pulled['wander']:.5f}")
        print(f"pull_wander_detrended_ui_{label} = {pulled['detrended']:.5f}")
        print(f"pull_shift_ppm_{label} = {pulled['shift_ppm']:.2f}")
        print(f"pull_master_pct_{label} = {100 * (master_hz / slave_hz_pulled - 1):.4f}")
        print(f"pull_supply_ripple_mv_{label} = {1e3 * ripple:.3f}")

    floor = compare(waves[(smallest, True)], waves[("off", True)], start, stop)
    label = name_of(smallest)
    print(f"pull_floor_wander_ui_{label} = {floor['wander']:.5f}")
    print(f"pull_floor_detrended_ui_{label} = {floor['detrended']:.5f}")
    print(f"pull_floor_shift_ppm_{label} = {floor['shift_ppm']:.2f}")

    name, value = measure_pull.worst(wanders)
    print(f"pull_wander_ui_worst = {value:.5f}")
    print(f"pull_wander_ui_worst_offset = {float(name.replace('p', '.')):g}")
    name, value = measure_pull.worst(detrended)
    print(f"pull_wander_detrended_ui_worst = {value:.5f}")
    print(f"pull_wander_detrended_ui_worst_offset = {float(name.replace('p', '.')):g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"pull failed: {error}", file=sys.stderr)
        sys.exit(1)
