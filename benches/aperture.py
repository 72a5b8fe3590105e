"""Aperture of the StrongARM sampler: the share of a small input step that its decision sees,
against the time of the step after the clock's mid-rail crossing."""

import sys
from pathlib import Path

import numpy as np

from benches import spice
from benches.measure import MeasureError
from benches.measure_offset import threshold_from_bisection

DECK = Path(__file__).resolve().parent / "aperture.sp"
RECORD = "aperture_record.txt"

AMPLITUDE = 10e-3
EDGE = 10e-12
SPAN = 30e-3
TRIALS_REFERENCE = 13
# read as the clock starts to fall, since the sr latch holds the decision from there on
FINISH = 0.85e-9

# a coarse pass finds where the share falls, and a fine pass measures it there
COARSE_OFFSETS = np.arange(-100e-12, 451e-12, 50e-12)
COARSE_TRIALS = 6
COARSE_EARLY = 0.97
COARSE_LATE = 0.03
FINE_POINTS = 10
TRIALS = 9


def deck_values(offsets, trials, common, reference=None, record=RECORD):
    if not (np.isfinite(common) and 0.3 < common < 1.8):
        raise MeasureError(f"input common mode {common} V is outside the sampler's range")
    lines = [f"let offsets[{k}] = {value:.6g}" for k, value in enumerate(offsets)]
    cases = range(0 if reference is None else 1, len(offsets) + 1)
    return {
        "OFFSETS": "\n".join(lines),
        "CASES": " ".join(str(k) for k in cases),
        "COUNT": str(len(offsets)),
        "REFERENCE": f"{0.0 if reference is None else reference:.9g}",
        "AMPLITUDE": f"{AMPLITUDE:g}",
        "EDGE": f"{EDGE:g}",
        "SPAN": f"{SPAN:g}",
        "TRIALS_REFERENCE": str(TRIALS_REFERENCE),
        "TRIALS": str(trials),
        "FINISH": f"{FINISH:g}",
        "RECORD": record,
        "COMMON": f"{common:.6g}",
    }


def read_record(path):
    """Bisection trials written by the deck, as {case: (offset_s, [(level_v, out_v), ...])}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no trials")
    cases = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            case = int(fields[0])
            offset, level, out = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite((offset, level, out))):
            raise MeasureError(f"{path}:{number}: non-finite value")
        known = cases.setdefault(case, (offset, []))
        if known[0] != offset:
            raise MeasureError(f"{path}:{number}: case {case} changes its step time")
        known[1].append((level, out))
    return cases


def thresholds(cases, vdd):
    """Threshold of every case from its bisection, as {case: (offset_s, threshold_v)}."""
    result = {}
    for case, (offset, trials) in cases.items():
        record = [(level, out > vdd / 2) for level, out in trials]
        try:
            result[case] = (offset, threshold_from_bisection(record))
        except MeasureError as error:
            raise MeasureError(f"case {case}: {error}") from None
    return result


def share_curve(found, reference, amplitude):
    """Step times and the share of the step that each decision sees, early steps first.

    found maps each case with a step to (offset_s, threshold_v), and reference is the
    threshold without the step. A share of 1 means the threshold moved down by the whole step.
    """
    if amplitude <= 0:
        raise MeasureError(f"step amplitude must be positive, got {amplitude}")
    points = sorted(found.values())
    if len(points) < 3:
        raise MeasureError(f"{len(points)} step times, need at least 3")
    offsets = np.array([offset for offset, _ in points])
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two cases share a step time")
    shares = np.array([(reference - threshold) / amplitude for _, threshold in points])
    return offsets, shares


def _falling(offsets, shares, level, which):
    above = shares >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise MeasureError(f"the share never falls through {level:.0%}")
    k = index[0] if which == "first" else index[-1]
    fraction = (shares[k] - level) / (shares[k] - shares[k + 1])
    return offsets[k] + fraction * (offsets[k + 1] - offsets[k])


def aperture(offsets, shares):
    """Aperture delay and width in seconds from a share curve.

    The share falls from 1 for a step well before the decision to 0 for one after it.
    Delay is where it falls through 50 %, width the time from its first fall through 90 %
    to its last fall through 10 %.
    """
    offsets = np.asarray(offsets, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if offsets.ndim != 1 or offsets.shape != shares.shape or len(offsets) < 3:
        raise MeasureError(f"step times and shares differ or are too few: {offsets.shape}, {shares.shape}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shares))):
        raise MeasureError("non-finite step time or share")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("step times do not increase")
    if shares[0] < 0.9 or shares[-1] > 0.1:
        raise MeasureError(f"step times miss the aperture: share {shares[0]:.3f} at the first, "
                           f"{shares[-1]:.3f} at the last")
    delay = _falling(offsets, shares, 0.5, "first")
    if _falling(offsets, shares, 0.5, "last") != delay:
        raise MeasureError("the share falls through 50 % more than once")
    width = _falling(offsets, shares, 0.1, "last") - _falling(offsets, shares, 0.9, "first")
    return delay, width


def fine_span(offsets, shares):
    """Step times around the fall of a coarse share curve: the last early point before it
    and the first late point after it."""
    offsets = np.asarray(offsets, dtype=float)
    shares = np.asarray(shares, dtype=float)
    early = np.nonzero(shares >= COARSE_EARLY)[0]
    late = np.nonzero(shares <= COARSE_LATE)[0]
    if early.size == 0 or late.size == 0 or late[-1] <= early[0]:
        raise MeasureError("the coarse step times miss the aperture: "
                           + " ".join(f"{share:.2f}" for share in shares))
    stop = late[late > early[0]][0]
    start = early[early < stop][-1]
    return offsets[start], offsets[stop]


def _pass(folder, name, offsets, trials, common, reference=None):
    record = folder / f"{name}_{RECORD}"
    record.write_text("case offset_s level_v out_p_v\n")
    spice.run(DECK, folder, name, extra=deck_values(offsets, trials, common, reference, record.name),
              expect=["aperture_crossing_ns"])
    return thresholds(read_record(record), spice.corner()["vdd"])


def measure(folder, common):
    """Aperture delay and width of the sampler at the present corner, from two deck runs, with the input
    at the equaliser's output common mode (volts)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)

    coarse = _pass(folder, "aperture_coarse", COARSE_OFFSETS, COARSE_TRIALS, common)
    if 0 not in coarse:
        raise MeasureError("coarse pass has no threshold without the step")
    reference = coarse.pop(0)[1]
    start, stop = fine_span(*share_curve(coarse, reference, AMPLITUDE))

    fine = _pass(folder, "aperture_fine", np.linspace(start, stop, FINE_POINTS), TRIALS, common, reference)
    offsets, shares = share_curve(fine, reference, AMPLITUDE)
    delay, width = aperture(offsets, shares)
    return {
        "delay_s": delay,
        "width_s": width,
        "offsets_s": offsets,
        "shares": shares,
        "sampler_aperture_delay_ps": delay * 1e12,
        "sampler_aperture_width_ps": width * 1e12,
    }


def main():
    # the equaliser's output common mode in volts, as the blocks bench's front-end run prints it
    if len(sys.argv) != 2:
        raise MeasureError("usage: python -m benches.aperture COMMON_MODE_V")
    result = measure(spice.run_dir() / "aperture", float(sys.argv[1]))
    for offset, share in zip(result["offsets_s"], result["shares"]):
        print(f"# step at {offset * 1e12:+.1f} ps, share {share:.3f}")
    print(f"sampler_aperture_delay_ps = {result['sampler_aperture_delay_ps']:.2f}")
    print(f"sampler_aperture_width_ps = {result['sampler_aperture_width_ps']:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        sys.exit(1)
