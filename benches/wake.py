"""Control current of both rings after a long idle, against its value before idle."""

import sys
from pathlib import Path

import numpy as np

from benches import match, measure_ring, rings, spice
from benches.measure import MeasureError, read_wrdata

DECK = spice.ROOT / "benches/wake.sp"

IDLE_AT = 0.1e-6
IDLE = 20e-6
# the bias time of the relock budget, after which the rings restart
BIAS_TIME = 0.4e-6
WINDOW = 20e-9
# room for the edges read after restart with a ring down to 430 MHz
RUN = 16e-9
EDGE = 100e-12


def pulse_low(start, stop, vdd):
    return f"pwl(0 {vdd} {start:.6g} {vdd} {start + EDGE:.6g} 0 {stop:.6g} 0 {stop + EDGE:.6g} {vdd})"


def step_high(at, vdd):
    return f"pwl(0 0 {at:.6g} 0 {at + EDGE:.6g} {vdd})"


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform between start and stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def error_percent(current, settled):
    if not settled > 0:
        raise MeasureError(f"settled current must be positive, got {settled}")
    return 100.0 * (current / settled - 1.0)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasureError("no errors to compare")
    return max(errors, key=abs)


def loads():
    lines = ["vbuffer_supply vbuf 0 {vdd}"]
    for ring in ("m", "s"):
        for k in range(8):
            lines.append(f"xbuffer_{ring}{k} p{ring}{k} p{ring}{(k + 4) % 8} en_ring clock_{ring}{k} vbuf 0 clk_buf")
            lines.append(f"cclock_{ring}{k} clock_{ring}{k} 0 50f")
    return "\n".join(lines)


def codes(coarse, vdd):
    lines = []
    for prefix, fine in (("s", rings.FINE_MID), ("m", rings.MASTER_FINE)):
        lines += [f"v{prefix}c{k} c{prefix}{k} 0 {vdd * bit}" for k, bit in enumerate(rings._bits(coarse, 8))]
        lines += [f"v{prefix}f{k} f{prefix}{k} 0 {vdd * bit}" for k, bit in enumerate(rings._bits(fine, 9))]
    return "\n".join(lines)


def measure(folder, coarse):
    """Wake figures of both rings with the slave's coarse code on both coarse dacs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    vdd = spice.corner()["vdd"]
    wake = IDLE_AT + IDLE
    restart = wake + BIAS_TIME
    stop = restart + RUN
    extra = {"CODES": codes(coarse, vdd), "LOAD": loads(), "WAVE": "wake.txt",
             "BIAS_ENABLE": pulse_low(IDLE_AT, wake, vdd), "RING_ENABLE": step_high(restart, vdd),
             "STEP": "100n", "STOP": f"{stop:.6g}", "MAX_STEP": "100n"}
    spice.run(DECK, folder, "wake", extra=extra)

    wave = read_wrdata(folder / "wake.txt", ["control_s", "control_m", "v(ps0)", "v(ps4)", "v(pm0)", "v(pm4)"])
    figures = {}
    errors = []
    # the operating point before idle is the settled state. the rings stay held until the bias time has passed, as in the wake sequence.
    for ring, name in (("s", "slave"), ("m", "master")):
        current = wave[f"control_{ring}"]
        settled = window_mean(wave["time"], current, IDLE_AT - WINDOW, IDLE_AT)
        woken = window_mean(wave["time"], current, restart - WINDOW, restart)
        errors.append(error_percent(woken, settled))
        figures[f"wake_{name}_ictl_ua"] = woken * 1e6
        figures[f"wake_{name}_settled_ua"] = settled * 1e6

        # the ring must restart on the held codes
        after = wave["time"] >= restart
        phases = {"time": wave["time"][after], "v(ph0)": wave[f"v(p{ring}0)"][after],
                  "v(ph4)": wave[f"v(p{ring}4)"][after]}
        edges = measure_ring.phase_edges(phases, 0)
        figures[f"wake_{name}_mhz"] = measure_ring.frequency(edges, match.SKIP, match.PERIODS) / 1e6

    figures["wake_ictl_error_pct"] = abs(worst(errors))
    return figures


def main():
    figures = measure(spice.run_dir(), match.SLAVE_COARSE[spice.corner_name()])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, KeyError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
