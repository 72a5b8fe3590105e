"""Fine DAC DNL at DC into the ring's control diode, one mismatch sample a run."""

import re
import sys

from benches import match, spice
from benches.measure import MeasureError
from benches.measure_dnl import dnl, read_code_sweep, worst

DECK = spice.ROOT / "benches/dnl.sp"
RING = spice.ROOT / "circuits/ring_pair.spice"
FIRST = 127
LAST = 384
MIDDLE = 256
BINARY_BITS = 5



def gray_path(first, last, bits=BINARY_BITS):
    """Every code from first to last once, with the binary bits in reflected Gray order inside each segment.

    A step then moves one binary cell or one thermometer cell, and the operating point of the
    last code is a close start for the next.
    """
    size = 1 << bits
    path = []
    low = first % size
    for segment in range(first // size, last // size + 1):
        for step in range(size):
            code = segment * size + ((step ^ (step >> 1)) ^ low)
            if first <= code <= last:
                path.append(code)
        low = path[-1] % size
    return path


def control_diode():
    """The ring's control diode as the schematic of the ring pair draws it, joined to ictl of the deck."""
    text = RING.read_text()
    match = re.search(r"^(xdiode\s+ictl\s+ictl\s+vdd\s+vdd\s+.*?)(\$.*)?$", text, re.M)
    if not match:
        raise MeasureError(f"{RING}: no control diode 'xdiode ictl ictl vdd vdd'")
    return match.group(1).strip()


def code_sources(name, code, width, vdd):
    return "\n".join(f"v{name}{k} {name}{k} 0 {vdd * ((code >> k) & 1)}" for k in range(width))


def shunt_option(temperature):
    """A shunt on every node for the cold corners, where the sweep's first point needs it to converge."""
    return "rshunt=1e12" if temperature < 0 else ""


def code_sweep(folder, coarse, name="dnl"):
    """Fine and control currents at every code from FIRST to LAST, at DC with the coarse DAC at `coarse`."""
    vdd = spice.corner()["vdd"]
    path = gray_path(FIRST, LAST)
    extra = {"COARSE": code_sources("c", coarse, 8, vdd), "VDD": str(vdd), "WAVE": f"{name}.txt",
             "PATH": ", ".join(f"{index},{code}" for index, code in enumerate(path)),
             "LAST": str(len(path) - 1), "DIODE": control_diode(), "SHUNT": shunt_option(spice.corner()["temp"])}
    spice.run(DECK, folder, name, extra=extra)
    return read_code_sweep(folder / f"{name}.txt", list(range(FIRST, LAST + 1)), ["fine", "control"])


def main():
    folder = spice.run_dir()
    spice.prepare(folder)
    coarse = match.SLAVE_COARSE[spice.corner_name()]

    codes = list(range(FIRST, LAST + 1))
    currents = code_sweep(folder, coarse)
    values, lsb = dnl(currents["fine"])
    (low, low_code), (high, high_code) = worst(codes[1:], values)
    middle = codes.index(MIDDLE)

    print(f"# coarse code {coarse}, steps from code {FIRST} to {LAST}")
    print(f"# worst negative DNL at the step to code {low_code}, worst positive at the step to code {high_code}")
    print(f"fine_dnl_min_lsb = {low:.4f}")
    print(f"fine_dnl_max_lsb = {high:.4f}")
    print(f"fine_dnl_min_code = {low_code}")
    print(f"fine_lsb_na = {lsb * 1e9:.4f}")
    print(f"fine_mid_ua = {currents['fine'][middle] * 1e6:.4f}")
    print(f"fine_lsb_ppm = {1e6 * lsb / currents['control'][middle]:.3f}")
    print(f"control_ua = {currents['control'][middle] * 1e6:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, KeyError) as error:
        print(f"dnl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
