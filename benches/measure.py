"""Waveform and bit-stream measurements on numpy arrays taken from ngspice runs."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by 'time' and by each requested name. Names are
    matched without regard to case, as ngspice lowers them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    columns = [name.lower() for name in header]
    if columns[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(columns)) != len(columns):
        raise MeasureError(f"{path}: repeated column names")
    wanted = {}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(header)})")
        wanted[name] = columns.index(name.lower())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{number}: time does not increase")

    result = {"time": time}
    for name, index in wanted.items():
        result[name] = data[:, index]
    return result


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("waveform has fewer than 2 points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge ('rise' or 'fall'), linearly interpolated."""
    t, v = _waveform(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def transitions(t, v, level, hysteresis, edge):
    """Crossings of level on full transitions only: from beyond level - hysteresis to beyond
    level + hysteresis (rise) or the reverse (fall). Ripple that re-crosses the level without
    leaving the band gives none, and a transition that does gives its last crossing."""
    if hysteresis <= 0:
        raise MeasureError(f"hysteresis must be positive, got {hysteresis}")
    sign = {"rise": 1.0, "fall": -1.0}.get(edge)
    if sign is None:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v)
    starts = crossings(t, v, level - sign * hysteresis, edge)
    ends = crossings(t, v, level + sign * hysteresis, edge)
    middle = crossings(t, v, level, edge)
    found = []
    for end in ends:
        opened = starts[starts < end]
        if opened.size == 0 or (found and opened[-1] < found[-1]):
            continue
        inside = middle[(middle >= opened[-1]) & (middle <= end)]
        if inside.size:
            found.append(inside[-1])
    return np.array(found)


def frequency(t, v, level, periods, skip=0):
    """Mean frequency in Hz over exactly `periods` whole periods after `skip` rising crossings."""
    if periods < 1 or skip < 0:
        raise MeasureError(f"need periods >= 1 and skip >= 0, got {periods} and {skip}")
    rising = crossings(t, v, level, "rise")
    if len(rising) < skip + periods + 1:
        raise MeasureError(f"{len(rising)} rising crossings, need {skip + periods + 1}")
    return periods / (rising[skip + periods] - rising[skip])


def sample(t, v, instants):
    """Values of v at the instants, linearly interpolated; every instant must lie inside the run."""
    t, v = _waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasureError(f"instants outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(instants, t, v)


def _bits(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasureError(f"{name} must be a flat list")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} hold values other than 0 and 1")
    return bits.astype(np.int8)


def eye_height(values, bits):
    """Smallest value among ones minus largest among zeros, in the unit of values.

    Negative when the eye is closed.
    """
    values = np.asarray(values, dtype=float)
    bits = _bits(bits)
    if values.shape != bits.shape:
        raise MeasureError(f"{values.shape[0]} values for {bits.shape[0]} bits")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("eye height needs both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


def _decided_right(t, v, instants, bits, threshold):
    return np.all((np.interp(instants, t, v) > threshold) == (bits == 1))


def eye_margin(t, v, centre_instants, bits, threshold, step):
    """Horizontal sampling margin around the given instants, as (early, late, total) in seconds.

    A bit is decided as 1 when v is above threshold. The instants move together in
    steps of `step`, and each side reports the largest shift at which every bit is
    still right, so the result is a multiple of step. The search on a side stops
    where an instant would leave the waveform. Returns zeros when a bit is already
    wrong at the given instants.
    """
    t, v = _waveform(t, v)
    centre = np.asarray(centre_instants, dtype=float)
    bits = _bits(bits)
    if centre.shape != bits.shape or len(bits) == 0:
        raise MeasureError(f"{centre.shape[0]} instants for {bits.shape[0]} bits")
    if step <= 0:
        raise MeasureError(f"step must be positive, got {step}")
    if centre.min() < t[0] or centre.max() > t[-1]:
        raise MeasureError("sampling instants outside the waveform")
    if not _decided_right(t, v, centre, bits, threshold):
        return 0.0, 0.0, 0.0

    margins = []
    for direction, room in ((-1, centre.min() - t[0]), (1, t[-1] - centre.max())):
        good = 0
        for k in range(1, int(np.floor(room / step + 1e-9)) + 1):
            if not _decided_right(t, v, centre + direction * k * step, bits, threshold):
                break
            good = k
        margins.append(good * step)
    early, late = margins
    return early, late, early + late


def align_and_count(received, sent, max_lag, count=None):
    """Latency and errors of a received bit list against the sent one.

    received[lag + j] is compared with sent[j] for j below count, at every lag from 0
    to max_lag, and the lag with the fewest errors wins (the smallest on a tie).
    Returns (lag, compared, errors). count defaults to the most bits that every lag
    can compare.
    """
    received = _bits(received, "received bits")
    sent = _bits(sent, "sent bits")
    if max_lag < 0:
        raise MeasureError(f"max_lag must not be negative, got {max_lag}")
    room = min(len(received) - max_lag, len(sent))
    if count is None:
        count = room
    if count < 1 or count > room:
        raise MeasureError(f"can compare {max(room, 0)} bits at every lag, asked for {count}")

    # same count at every lag, so that error counts are comparable
    errors = [int(np.count_nonzero(received[lag:lag + count] != sent[:count]))
              for lag in range(max_lag + 1)]
    lag = int(np.argmin(errors))
    return lag, count, errors[lag]


def prbs7_check(received, taps=(7, 6)):
    """Count errors in a PRBS7 stream without the sent list, as (compared, errors).

    A local generator (x^7 + x^6 + 1 by default) is loaded with the first seven
    received bits and runs free, so each wrong bit after them counts once. A wrong
    bit among the first seven shows as about half the stream wrong. An inverted
    stream is counted as wrong, never inverted back.
    """
    received = _bits(received, "received bits")
    if len(received) < 8:
        raise MeasureError(f"{len(received)} bits, need at least 8")
    if not np.any(received[:7]):
        # an all-zero register stays at zero and would pass a stuck-at-zero line
        raise MeasureError("first seven bits are all zero, which is not a PRBS7 state")

    first, second = taps
    expected = np.empty_like(received)
    expected[:7] = received[:7]
    for n in range(7, len(received)):
        expected[n] = expected[n - first] ^ expected[n - second]
    compared = len(received) - 7
    errors = int(np.count_nonzero(expected[7:] != received[7:]))
    return compared, errors


def _window(t, y, t_start, t_stop):
    t, y = _waveform(t, y)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s not inside {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, y)


def _integral(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bit_time):
    """Supply energy per bit in joules and mean supply current in amperes over a window.

    i_supply is the current drawn from the supply, positive into the circuit. ngspice
    gives i(vdd) of a voltage source as the current flowing into its positive
    terminal, which is negative while the source delivers power, so pass -i(vdd).
    vdd may be a number or a waveform in volts.
    """
    if bit_time <= 0:
        raise MeasureError(f"bit_time must be positive, got {bit_time}")
    t = np.asarray(t, dtype=float)
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    times, current = _window(t, i_supply, t_start, t_stop)
    _, voltage = _window(t, supply, t_start, t_stop)

    duration = t_stop - t_start
    mean_current = _integral(times, current) / duration
    # a net current back into the supply means the sign convention was missed
    if mean_current < 0:
        raise MeasureError(f"mean supply current {mean_current:.4g} A is negative; pass -i(vdd)")
    energy = _integral(times, voltage * current)
    return energy / (duration / bit_time), mean_current


def mean_differential(t, vp, vn, t_start, t_stop):
    """Time-weighted mean of vp - vn over a window, in volts."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise MeasureError(f"vp and vn shapes differ: {vp.shape} and {vn.shape}")
    # ngspice steps are uneven, so a plain mean of the samples would be biased
    times, difference = _window(t, vp - vn, t_start, t_stop)
    return _integral(times, difference) / (t_stop - t_start)


def common_mode(t, vp, vn, t_start, t_stop):
    """Time-weighted mean of (vp + vn) / 2 over a window, in volts."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise MeasureError(f"vp and vn shapes differ: {vp.shape} and {vn.shape}")
    times, average = _window(t, (vp + vn) / 2, t_start, t_stop)
    return _integral(times, average) / (t_stop - t_start)


def phase_error(t, v, instants, t_start, t_stop, unit_interval, band=0.3):
    """Mean of each data crossing's nearest sampling instant minus that crossing, in unit intervals.

    Positive when the instants are late. Crossings are full transitions of v through zero,
    with a hysteresis of `band` times the largest swing inside the window. Returns
    (phase, mean crossing time) so that a drift can be scaled between two windows.
    """
    t, v = _waveform(t, v)
    instants = np.sort(np.asarray(instants, dtype=float))
    if instants.size < 2:
        raise MeasureError(f"{instants.size} sampling instants, need at least 2")
    if unit_interval <= 0:
        raise MeasureError(f"unit interval must be positive, got {unit_interval}")
    inside = (t > t_start) & (t < t_stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {t_start:g} and {t_stop:g} s")
    swing = float(np.max(np.abs(v[inside])))
    if swing <= 0:
        raise MeasureError("flat waveform, no data crossings")
    cross = np.sort(np.concatenate([transitions(t, v, 0.0, band * swing, "rise"),
                                    transitions(t, v, 0.0, band * swing, "fall")]))
    cross = cross[(cross > t_start) & (cross < t_stop)]
    if cross.size < 8:
        raise MeasureError(f"{cross.size} data crossings in the window, need at least 8")
    after = np.clip(np.searchsorted(instants, cross), 1, instants.size - 1)
    later, earlier = instants[after], instants[after - 1]
    nearest = np.where(np.abs(later - cross) < np.abs(earlier - cross), later, earlier)
    return float(np.mean(nearest - cross) / unit_interval), float(np.mean(cross))


def frozen_drift(frequency, target, bits):
    """Phase in unit intervals that a clock at `frequency` gains on data at `target` over `bits`.

    Negative when the clock is fast, in the sign of phase_error.
    """
    if frequency <= 0 or target <= 0:
        raise MeasureError(f"frequencies must be positive, got {frequency} and {target}")
    return bits * (target / frequency - 1.0)


def pulled_phase(start, end, drift):
    """Phase error that the loop removed, in unit intervals.

    The error at the end is set against the smaller of the start error and the error that
    a frozen code would have drifted to, so drift towards lock earns nothing, and a dead
    or inverted loop gives zero or less.
    """
    values = np.array([start, end, drift], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"phase figures must be finite, got {start}, {end} and {drift}")
    return float(min(abs(start), abs(start + drift)) - abs(end))


def decode_code(t, bit_waves, instants, level):
    """Binary code at each instant from one waveform a bit, least significant first."""
    if len(bit_waves) == 0:
        raise MeasureError("no bit waveforms")
    code = np.zeros(np.asarray(instants).shape, dtype=int)
    for weight, wave in enumerate(bit_waves):
        code += (sample(t, wave, instants) > level).astype(int) << weight
    return code
